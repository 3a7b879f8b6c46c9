* deser5 unit deck: 30-bit pattern at 1.25 Gb/s, 4 words on ck5, ck5 and d timing searched
* (benches/unit/run.sh deser5 CORNER)
* ---- stimulus: sources through 100 ohm; d with 40 ps edges, ck and ck5 with the edges below ----
* d: the 30-bit pattern below, bit n valid from 1.0 ns + (n - 1/2) x 0.8 ns for one 0.8 ns bit time,
*    i.e. centred on ck rising edge n (ck rises through vdd/2 at 1.0 ns + n x 0.8 ns).
* ck: 1.25 GHz square wave, 0-100% edges trck by the corner (cnr, from benches/unit/run.sh): 120 ps at tt,
*    195 ps at slow and slow_cold, 90 ps at fast: the clock c2mos's 10-90 % rise in its unit deck
*    (95 ps tt, 155 ps slow; fast about 70 ps) over 0.8.
* ck5: 250 MHz, 40% high, rising through vdd/2 dl ps after ck rising edge 4 + 5 j; 0-100% edges trc5:
*    125 ps at tt, 190 ps at slow and slow_cold, 95 ps at fast (div5's 10-90 % rise over 0.8).
*    The word loaded there must be bits 5j .. 5j+4 (q0 = bit 5j, the oldest; q4 = bit 5j+4, the newest).
* pattern (bits 0..14 are checked): 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 0 1 1 0 1 1 1 1 0 1 0 0 0 1
.param dl=600 dsh=0
.param trck={cnr == 1 || cnr == 2 ? 195p : cnr == 3 ? 90p : 120p} trc5={cnr == 1 || cnr == 2 ? 190p : cnr == 3 ? 95p : 125p}
Vdd vdd 0 {vdd}
Vd ds 0 pwl(
+ 0p {0*vdd} 600p {0*vdd} 640p {1*vdd} 1400p {1*vdd} 1440p {0*vdd} 2200p {0*vdd} 2240p {1*vdd}
+ 3000p {1*vdd} 3040p {1*vdd} 3800p {1*vdd} 3840p {0*vdd} 4600p {0*vdd} 4640p {0*vdd} 5400p {0*vdd}
+ 5440p {1*vdd} 6200p {1*vdd} 6240p {1*vdd} 7000p {1*vdd} 7040p {1*vdd} 7800p {1*vdd} 7840p {0*vdd}
+ 8600p {0*vdd} 8640p {0*vdd} 9400p {0*vdd} 9440p {0*vdd} 10200p {0*vdd} 10240p {1*vdd}
+ 11000p {1*vdd} 11040p {0*vdd} 11800p {0*vdd} 11840p {1*vdd} 12600p {1*vdd} 12640p {0*vdd}
+ 13400p {0*vdd} 13440p {0*vdd} 14200p {0*vdd} 14240p {1*vdd} 15000p {1*vdd} 15040p {1*vdd}
+ 15800p {1*vdd} 15840p {0*vdd} 16600p {0*vdd} 16640p {1*vdd} 17400p {1*vdd} 17440p {1*vdd}
+ 18200p {1*vdd} 18240p {1*vdd} 19000p {1*vdd} 19040p {1*vdd} 19800p {1*vdd} 19840p {0*vdd}
+ 20600p {0*vdd} 20640p {1*vdd} 21400p {1*vdd} 21440p {0*vdd} 22200p {0*vdd} 22240p {0*vdd}
+ 23000p {0*vdd} 23040p {0*vdd} 23800p {0*vdd} 23840p {1*vdd} td={dsh*1e-12} )
Rd ds d 100
Vck cks 0 pulse(0 {vdd} {1n-trck/2} {trck} {trck} {400p-trck} 800p)
Rck cks ck 100
Vc5 c5s 0 pulse(0 {vdd} {1n+4*800p+dl*1e-12-trc5/2} {trc5} {trc5} {1600p-trc5} 4000p)
Rc5 c5s ck5 100
* ---- DUT; each q loaded with 5 fF (a logic input and a short wire, estimate) ----
X1 d ck ck5 q0 q1 q2 q3 q4 vdd 0 deser5
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
* ---- analysis: one transient of 16 ns per point, 3 words (bits 0..14) checked in each.
* ck5 window: window_lo_ps / window_hi_ps, the earliest and latest ck5 delay dl (ps after ck rising edge
*   4 + 5 j at the pins) with all 3 words right, by bisection to 5 ps between points that fail and pass
*   (lo between 50 and 600 ps, hi between 600 and 1400 ps: checked first); assumes one window (the
*   points in between pass: dl = 600 is checked).
* d aperture: the pattern delayed by dsh, so that d changes x = dsh - 400 ps after each ck rising edge
*   (ck5 at dl = 600 ps); words 1 and 2 checked against the bits of edges k-4..k (d changed early enough:
*   "new") and against those of edges k-5..k-1 (d changed too late: "old"): d_new_latest_ps, the latest x
*   at which the words are the new ones (bisection between -300 and +100 ps), d_old_earliest_ps, the
*   earliest x at which they are the old ones (between -200 and +250 ps), both to 5 ps; between the two
*   the bit is not defined. At dl = 600 the words are printed as decimal digits q0 q1 q2 q3 q4 (leading
*   zeros dropped) with the wanted word beside each, the vdd current and the ck5-to-q delay are measured
*   and the run's node voltages go to the terminal-voltage check (tools/mosv on each device, tools/vterm
*   on the nodes, by run.sh) ----
.control
compose bits values 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 0 1 1 0 1 1 1 1 0 1 0 0 0 1
setplot const
let checks = 0
* job list: 0 the dl = 600 point, 1 window lo, 2 window hi, 3 d new, 4 d old; each search keeps a
* (passing side) and b (failing side) and ends when they are 5 ps apart
let job = 0
let a = 0
let b = 0
let ok_a = 0
let ok_b = 0
let window_lo_ps = -1
let window_hi_ps = -1
let d_new_latest_ps = -1
let d_old_earliest_ps = -1
let pt = 600
let st = 0
let bad_ends = 0
while job < 5
  * choose the point: st 0 = the passing end, 1 = the failing end, 2 = bisection
  if job eq 0
    let pt = 600
  end
  if job eq 1
    if st eq 0
      let a = 600
      let b = 50
    end
  end
  if job eq 2
    if st eq 0
      let a = 600
      let b = 1400
    end
  end
  if job eq 3
    if st eq 0
      let a = -300
      let b = 100
    end
  end
  if job eq 4
    if st eq 0
      let a = 250
      let b = -200
    end
  end
  if job > 0
    if st eq 0
      let pt = a
    end
    if st eq 1
      let pt = b
    end
    if st eq 2
      let pt = floor((a + b)/2)
    end
  end
  if job < 3
    alterparam dl=$&pt
    alterparam dsh=0
  else
    let dshv = pt + 400
    alterparam dl=600
    alterparam dsh=$&dshv
  end
  reset
  tran 5p 16n
  let checks = checks + 1
  * the words: job 0..2 checks words 0..2 against edges k-4..k; job 3 words 1, 2 against the new bits,
  * job 4 against the old
  let err = 0
  let j = 0
  if job > 2
    let j = 1
  end
  while j < 3
    let k = 4 + 5*j
    if job < 3
      let ts = 1n + k*800p + pt*1e-12 + 2n
    else
      let ts = 1n + k*800p + 600p + 2n
    end
    meas tran v0 find v(q0) at=$&ts
    meas tran v1 find v(q1) at=$&ts
    meas tran v2 find v(q2) at=$&ts
    meas tran v3 find v(q3) at=$&ts
    meas tran v4 find v(q4) at=$&ts
    let w = 10000*(v0 gt 0.6)+1000*(v1 gt 0.6)+100*(v2 gt 0.6)+10*(v3 gt 0.6)+(v4 gt 0.6)
    if job eq 4
      let we = 10000*bits[k-5]+1000*bits[k-4]+100*bits[k-3]+10*bits[k-2]+bits[k-1]
    else
      let we = 10000*bits[k-4]+1000*bits[k-3]+100*bits[k-2]+10*bits[k-1]+bits[k]
    end
    if w ne we
      let err = err + 1
    end
    if job eq 0
      echo "word$&j = $&w"
      echo "wanted$&j = $&we"
    end
    let j = j + 1
  end
  echo "point job $&job at $&pt ps: $&err wrong words"
  if job eq 0
    write vterm.raw
    echo "x1.*" > vterm.nodes
    listing e > vterm.listing
    echo "x1.*" > vterm.devices
    meas tran idd_avg avg i(Vdd) from=4n to=16n
    let idd_ua = -idd_avg*1e6
    meas tran tl when v(ck5)=0.6 rise=1 td=5n
    meas tran tq when v(q0)=0.6 fall=1 td=$&tl
    let ck5_to_q_ps = (tq-tl)*1e12
    let errors_at_600 = err
    print idd_ua ck5_to_q_ps errors_at_600
    let job = 1
    let st = 0
  else
    if st eq 0
      * the passing end must pass
      if err ne 0
        let bad_ends = bad_ends + 1
      end
      let st = 1
    else
      if st eq 1
        * the failing end must fail
        if err eq 0
          let bad_ends = bad_ends + 1
        end
        let st = 2
      else
        if err eq 0
          let a = pt
        else
          let b = pt
        end
      end
    end
    if st eq 2
      if abs(a - b) <= 5
        if job eq 1
          let window_lo_ps = a
        end
        if job eq 2
          let window_hi_ps = a
        end
        if job eq 3
          let d_new_latest_ps = a
        end
        if job eq 4
          let d_old_earliest_ps = a
        end
        let job = job + 1
        let st = 0
      end
    end
  end
end
* bad_ends: search ends that did not pass or fail as assumed (then the figure is not a boundary)
print window_lo_ps window_hi_ps d_new_latest_ps d_old_earliest_ps bad_ends checks
.endc
.end
