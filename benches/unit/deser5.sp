* deser5 unit deck: 30-bit pattern at 1.25 Gb/s, 5 words on ck5, ck5 and d timing swept
* (benches/unit/run.sh deser5 CORNER)
* ---- stimulus: sources through 100 ohm; d with 40 ps edges, ck and ck5 with the edges below ----
* d: the 30-bit pattern below, bit n valid from 1.0 ns + (n - 1/2) x 0.8 ns for one 0.8 ns bit time,
*    i.e. centred on ck rising edge n (ck rises through vdd/2 at 1.0 ns + n x 0.8 ns).
* ck: 1.25 GHz square wave, 0-100% edges trck: 195 ps at vdd < 1.19 V (slow, slow_cold), else 120 ps, i.e.
*    the c2mos clock output's 10-90% rise (155 ps slow, 95 ps tt; fast taken as tt, slower than its own).
* ck5: 250 MHz, 40% high, rising through vdd/2 dl ps after ck rising edge 4 + 5 j (dl swept below); 0-100%
*    edges trc5: 265 ps at vdd < 1.19 V, else 160 ps (div5's 10-90% rise 212 ps slow, 128 ps tt).
*    The word loaded there must be bits 5j .. 5j+4 (q0 = bit 5j, the oldest; q4 = bit 5j+4, the newest).
* pattern (bits 0..24 are checked): 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 0 1 1 0 1 1 1 1 0 1 0 0 0 1
.param dl=400 dsh=0
.param trck={vdd < 1.19 ? 195p : 120p} trc5={vdd < 1.19 ? 265p : 160p}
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
* ---- analysis: one transient per ck5 delay dl (ps after ck rising edge at the pins); 5 words checked;
*      window_lo_ps / window_hi_ps: the first and last dl of the sweep with no wrong word; at dl = 400 ps
*      the words are printed as the decimal digits q0 q1 q2 q3 q4 (leading zeros dropped), with the
*      wanted word beside each ----
.control
compose bits values 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 0 1 1 0 1 1 1 1 0 1 0 0 0 1
let lo = 1e9
let hi = -1e9
foreach dl 100 125 140 150 175 200 225 250 275 300 350 400 600 800 900 925 950 975 1000 1025 1050 1100
  alterparam dl=$dl
  reset
  tran 5p 24n
  let err = 0
  let j = 0
  while j < 5
    let k = 4 + 5*j
    let ts = 1n + k*800p + $dl*1e-12 + 2n
    meas tran v0 find v(q0) at=$&ts
    meas tran v1 find v(q1) at=$&ts
    meas tran v2 find v(q2) at=$&ts
    meas tran v3 find v(q3) at=$&ts
    meas tran v4 find v(q4) at=$&ts
    let w = 10000*(v0 gt 0.6)+1000*(v1 gt 0.6)+100*(v2 gt 0.6)+10*(v3 gt 0.6)+(v4 gt 0.6)
    let we = 10000*bits[k-4]+1000*bits[k-3]+100*bits[k-2]+10*bits[k-1]+bits[k]
    if w ne we
      let err = err + 1
    end
    if $dl eq 400
      echo "word$&j = $&w"
      echo "wanted$&j = $&we"
    end
    let j = j + 1
  end
  echo "errors_at_dl_$dl = $&err"
  if err eq 0
    if $dl lt lo
      let lo = $dl
    end
    if $dl gt hi
      let hi = $dl
    end
  end
  if $dl eq 400
    meas tran idd_avg avg i(Vdd) from=4n to=24n
    let idd_ua = -idd_avg*1e6
    meas tran tl when v(ck5)=0.6 rise=1 td=5n
    meas tran tq when v(q0)=0.6 fall=1 td=$&tl
    let ck5_to_q_ps = (tq-tl)*1e12
    print idd_ua ck5_to_q_ps
  end
end
let window_lo_ps = lo
let window_hi_ps = hi
print window_lo_ps window_hi_ps
* ---- d against ck: the pattern delayed by dsh, so that d changes x = dsh - 400 ps after each ck rising
*      edge (ck5 at dl = 500 ps); words 1..4 checked against the bits of edges k-4..k (d changed early
*      enough: "new") and against those of edges k-5..k-1 (d changed too late: "old") ----
alterparam dl=500
* (defined in the const plot, so that they outlive each transient's plot, as lo and hi do)
setplot const
let xnew = -1e9
let xold = 1e9
foreach dsh 200 225 250 275 300 325 350 375 400 425 450 500 600
  alterparam dsh=$dsh
  reset
  tran 5p 24n
  let en = 0
  let eo = 0
  let j = 1
  while j < 5
    let k = 4 + 5*j
    let ts = 1n + k*800p + 500p + 2n
    meas tran v0 find v(q0) at=$&ts
    meas tran v1 find v(q1) at=$&ts
    meas tran v2 find v(q2) at=$&ts
    meas tran v3 find v(q3) at=$&ts
    meas tran v4 find v(q4) at=$&ts
    let w = 10000*(v0 gt 0.6)+1000*(v1 gt 0.6)+100*(v2 gt 0.6)+10*(v3 gt 0.6)+(v4 gt 0.6)
    let wn = 10000*bits[k-4]+1000*bits[k-3]+100*bits[k-2]+10*bits[k-1]+bits[k]
    let wo = 10000*bits[k-5]+1000*bits[k-4]+100*bits[k-3]+10*bits[k-2]+bits[k-1]
    if w ne wn
      let en = en + 1
    end
    if w ne wo
      let eo = eo + 1
    end
    let j = j + 1
  end
  echo "errors_new_dsh_$dsh = $&en"
  echo "errors_old_dsh_$dsh = $&eo"
  if en eq 0
    if $dsh - 400 gt xnew
      let xnew = $dsh - 400
    end
  end
  if eo eq 0
    if $dsh - 400 lt xold
      let xold = $dsh - 400
    end
  end
end
* d may change up to d_new_latest_ps after a ck rising edge and still count for that edge (negative:
* before it), and from d_old_earliest_ps on it no longer does; between the two the bit is not defined
let d_new_latest_ps = xnew
let d_old_earliest_ps = xold
print d_new_latest_ps d_old_earliest_ps
.endc
.end
