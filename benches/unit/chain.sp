* chain unit deck: the slice's path from div2 and the data samplers' outputs to the words, as wired in
* circuits/slice.sp, for the timing budget of the c2mos-to-deser5 interface (run: benches/unit/run.sh chain
* CORNER; VDD=1.14 benches/unit/run.sh chain tt for vdd 5 % low at tt)
*
* What is in it (schematic, the blocks of circuits/):
*   vb by the bias block's rule (below) for every tail;
*   a bench emitter follower (1 mA ideal tail) standing in for rotator 0's clkbuf: 2.5 GHz, 512 mVppd;
*   div2 loaded by the eight demux12 clock inputs and a 60 fF wire a side, as in the slice; three of the
*   demux12 carry data, each at its clock phase of the slice: D0 on (Q, /Q), D1 on (/I, I), D3 on (/Q, Q);
*   the other five (D2 and the four edge demuxes) hold static data and stand as load;
*   data from sampler-like sources: each side the Thevenin of a sampler's output (vcc or vcc - 0.25 V behind
*   its slave latch's 833 ohm collector load), 25 ps ramps, through a 20 fF wire; sampler Dj's output moves at
*   T0 + 100 j ps + its clock-to-Q at this corner (the sampler unit deck: 27.7, 33.7, 30.6, 22.9 ps at tt,
*   slow, slow_cold, fast), T0 being ck0p's rising crossing, 400 ps a bit;
*   each demux12 output pair into a c2mos and a 50 fF wire a side; each data c2mos into a deser5 d pin and
*   a 10 fF local wire; six deser5 (D0a, D0b, D1a, D1b, D3a, D3b);
*   the clock c2mos on div2's I (cip, cin) driving cks: the six deser5, div5, ten further deser5 ck pins
*   (their first two inverters and 10 fF on each node, as in the c2mos unit deck) and the 150 fF wire;
*   div5 driving ck5: the six deser5, ten further ck5 pins, the 150 fF wire and 20 fF for ck250;
*   rstn from a 1 kohm source, released at 2 ns with a 50 ps edge (asynchronous to every clock).
*
* What it prints:
*   ck_high_v, ck_low_v, ck_duty_pct   the shift clock at the deser5 pins
*   For each stream s (D0a ... D3b), with x = the time from a cks rising crossing (vdd/2) to the next
*   crossing of the deser5 d pin (vdd/2), over every d crossing from 8 ns on:
*     s_hold_avail_ps = min x (d moves this long after the edge it was captured on; the earlier bit's hold)
*     s_setup_avail_ps = min (800 ps - x) (d is there this long before the edge that captures it)
*   These are compared with deser5's own aperture at the same corner (its unit deck) in the budget table
*   of circuits/deser5.sp.
*   s_errors: over every ck5 rising edge from 7 ns on whose word is read 2 ns after it before the end,
*     the deser5 word (q0 oldest ... q4 newest) against the values d held at the five cks rising edges
*     before that ck5 edge (each probed 400 ps before d's next change: in the middle of its bit);
*     words_checked, chain_errors (sum over the six streams; a stream with fewer than 3 words checked
*     or with no d crossing counts 99)
*   ck5_delay_ps: ck5 rising (div5 pin) after the cks rising crossing 300 to 1100 ps before it (the one
*     that moved div5's divider: div5 puts ck5 half a period plus a gate path after it); ck5_first_ns: the
*     first ck5 rising crossing after the release

.option warn=1
* supplies ramped from 0 over the first ns from the unpowered operating point: the deck's powered
* operating point does not converge (tried, tt: gmin and source stepping fail), and a start from all nodes
* at 0 (uic) stopped at 1 ps at fast (time step too small in the clock c2mos's tail). The bench sources
* (clock, data, the follower tails, iref) ride on vcc or ramp with it.
Vcc vcc 0 PWL(0 0 1n {vcc})
Vdd vdd 0 PWL(0 0 1n {vdd})
Vddl vddl 0 PWL(0 0 1n {vdd})
* vb: the bias block's rule (circuits/bias.sp): Vbe of a reference npn13G2 (Nx=1) at iref = 100 uA plus
* iref x Rref (2.0 kohm rppd), buffered by an ideal source standing for the bias block's beta helper, as in
* the div2 and demux12 unit decks; it moves over the corners as the bias block's vb does (the bias block
* itself, with this deck's 3,000 devices, gives no operating point: tried, tt)
.include $ROOT/benches/models/iref.sp
Xiref ref vcc 0 iref_ramp tr=1n
XQref ref ref eref 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1u l=7.515u b=0
Evb vb 0 ref 0 1

*** clock in: 2.5 GHz, CML-level pulse (250 mV a side), 100 ohm a side, 25 ps edges, into the bench
*** emitter follower; ck0p rises through the crossing at T0 = 115 ps (112.5 ps at the source)
vckp cks_p vcc PULSE(-0.25 0 100p 25p 25p 175p 400p)
vckn cks_n vcc PULSE(0 -0.25 100p 25p 25p 175p 400p)
Rckp cks_p ckb_p 100
Rckn cks_n ckb_n 100
XQefp vcc ckb_p ck0p 0 npn13G2 Nx=1
XQefn vcc ckb_n ck0n 0 npn13G2 Nx=1
Iefp ck0p 0 PWL(0 0 1n 1m)
Iefn ck0n 0 PWL(0 0 1n 1m)

*** div2 and its load, as in the slice
Xdiv2 ck0p ck0n cip cin cqp cqn vb vcc 0 div2
Cwip cip 0 60f
Cwin cin 0 60f
Cwqp cqp 0 60f
Cwqn cqn 0 60f

*** data: sampler-like sources (see the header), each side 0 or -0.25 V from vcc; 16 bits at 2.5 Gb/s,
*** repeated. The PWL points follow from the bit lists (each bit 400 ps, the ramp over the first 25 ps
*** of its bit; p side high for a 1);
*** the crossing of bit 0 falls at td + 12.5 ps = T0 + 100 j + clock-to-Q.
*   D0: 1011001110001010   D1: 0111010011000010   D3: 1101000110111000
.param tcq={cnr == 0 ? 27.7p : cnr == 1 ? 33.7p : cnr == 2 ? 30.6p : 22.9p}
.param tD0={102.5p+tcq} tD1={202.5p+tcq} tD3={402.5p+tcq}
VD0p sD0p vcc pwl( 0p -0.25 25p 0 400p 0 425p -0.25 800p -0.25 825p 0
+ 1600p 0 1625p -0.25 2400p -0.25 2425p 0 3600p 0 3625p -0.25 4800p -0.25
+ 4825p 0 5200p 0 5225p -0.25 5600p -0.25 5625p 0 6000p 0 6025p -0.25
+ 6400p -0.25 r=0 td={tD0} )
VD0n sD0n vcc pwl( 0p 0 25p -0.25 400p -0.25 425p 0 800p 0 825p -0.25
+ 1600p -0.25 1625p 0 2400p 0 2425p -0.25 3600p -0.25 3625p 0 4800p 0
+ 4825p -0.25 5200p -0.25 5225p 0 5600p 0 5625p -0.25 6000p -0.25 6025p 0
+ 6400p 0 r=0 td={tD0} )
VD1p sD1p vcc pwl( 0p -0.25 400p -0.25 425p 0 1600p 0 1625p -0.25 2000p -0.25
+ 2025p 0 2400p 0 2425p -0.25 3200p -0.25 3225p 0 4000p 0 4025p -0.25
+ 5600p -0.25 5625p 0 6000p 0 6025p -0.25 6400p -0.25 r=0 td={tD1} )
VD1n sD1n vcc pwl( 0p 0 400p 0 425p -0.25 1600p -0.25 1625p 0 2000p 0
+ 2025p -0.25 2400p -0.25 2425p 0 3200p 0 3225p -0.25 4000p -0.25 4025p 0
+ 5600p 0 5625p -0.25 6000p -0.25 6025p 0 6400p 0 r=0 td={tD1} )
VD3p sD3p vcc pwl( 0p -0.25 25p 0 800p 0 825p -0.25 1200p -0.25 1225p 0
+ 1600p 0 1625p -0.25 2800p -0.25 2825p 0 3600p 0 3625p -0.25 4000p -0.25
+ 4025p 0 5200p 0 5225p -0.25 6400p -0.25 r=0 td={tD3} )
VD3n sD3n vcc pwl( 0p 0 25p -0.25 800p -0.25 825p 0 1200p 0 1225p -0.25
+ 1600p -0.25 1625p 0 2800p 0 2825p -0.25 3600p -0.25 3625p 0 4000p 0
+ 4025p -0.25 5200p -0.25 5225p 0 6400p 0 r=0 td={tD3} )
RD0p sD0p dD0p 833
RD0n sD0n dD0n 833
RD1p sD1p dD1p 833
RD1n sD1n dD1n 833
RD3p sD3p dD3p 833
RD3n sD3n dD3n 833
CwD0p dD0p 0 20f
CwD0n dD0n 0 20f
CwD1p dD1p 0 20f
CwD1n dD1n 0 20f
CwD3p dD3p 0 20f
CwD3n dD3n 0 20f
* static data for the five load demuxes
vdh dh vcc 0
vdl dl vcc -0.25

*** demux12: clock choice and polarity as in circuits/slice.sp
XmD0 dD0p dD0n cqp cqn mD0ap mD0an mD0bp mD0bn vb vcc 0 demux12
XmD1 dD1p dD1n cin cip mD1ap mD1an mD1bp mD1bn vb vcc 0 demux12
XmD3 dD3p dD3n cqn cqp mD3ap mD3an mD3bp mD3bn vb vcc 0 demux12
XmD2 dh dl cin cip l2a l2b l2c l2d vb vcc 0 demux12
XmE0 dh dl cqp cqn l4a l4b l4c l4d vb vcc 0 demux12
XmE1 dh dl cin cip l5a l5b l5c l5d vb vcc 0 demux12
XmE2 dh dl cin cip l6a l6b l6c l6d vb vcc 0 demux12
XmE3 dh dl cqn cqp l7a l7b l7c l7d vb vcc 0 demux12
CwmD0ap mD0ap 0 50f
CwmD0an mD0an 0 50f
CwmD0bp mD0bp 0 50f
CwmD0bn mD0bn 0 50f
CwmD1ap mD1ap 0 50f
CwmD1an mD1an 0 50f
CwmD1bp mD1bp 0 50f
CwmD1bn mD1bn 0 50f
CwmD3ap mD3ap 0 50f
CwmD3an mD3an 0 50f
CwmD3bp mD3bp 0 50f
CwmD3bn mD3bn 0 50f

*** CML to CMOS
XcD0a mD0ap mD0an cD0a vb vcc vdd 0 c2mos
XcD0b mD0bp mD0bn cD0b vb vcc vdd 0 c2mos
XcD1a mD1ap mD1an cD1a vb vcc vdd 0 c2mos
XcD1b mD1bp mD1bn cD1b vb vcc vdd 0 c2mos
XcD3a mD3ap mD3an cD3a vb vcc vdd 0 c2mos
XcD3b mD3bp mD3bn cD3b vb vcc vdd 0 c2mos
XcCk cip cin cks vb vcc vdd 0 c2mos
CwD0a cD0a 0 10f
CwD0b cD0b 0 10f
CwD1a cD1a 0 10f
CwD1b cD1b 0 10f
CwD3a cD3a 0 10f
CwD3b cD3b 0 10f
Cwck cks 0 150f

*** div5 and the deser5s
Vrst rstn_s 0 PWL(0 0 2n 0 2.05n {vdd})
Rrst rstn_s rstn 1k
Xdiv5 cks rstn ck5 vdd 0 div5
Cwck5 ck5 0 150f
Cck250 ck5 0 20f
XdD0a cD0a cks ck5 qD0a0 qD0a1 qD0a2 qD0a3 qD0a4 vdd 0 deser5
XdD0b cD0b cks ck5 qD0b0 qD0b1 qD0b2 qD0b3 qD0b4 vdd 0 deser5
XdD1a cD1a cks ck5 qD1a0 qD1a1 qD1a2 qD1a3 qD1a4 vdd 0 deser5
XdD1b cD1b cks ck5 qD1b0 qD1b1 qD1b2 qD1b3 qD1b4 vdd 0 deser5
XdD3a cD3a cks ck5 qD3a0 qD3a1 qD3a2 qD3a3 qD3a4 vdd 0 deser5
XdD3b cD3b cks ck5 qD3b0 qD3b1 qD3b2 qD3b3 qD3b4 vdd 0 deser5
* the ten other deser5's ck and ck5 pins: their first two inverters, 10 fF on each node (estimate)
.subckt ckpin in vddl
Xa in b vddl 0 deser5_inv wn=0.4u wp=0.8u
Xb b c vddl 0 deser5_inv wn=1u wp=2u
Cb b 0 10f
Cc c 0 10f
.ends ckpin
XLc1 cks vddl ckpin
XLc2 cks vddl ckpin
XLc3 cks vddl ckpin
XLc4 cks vddl ckpin
XLc5 cks vddl ckpin
XLc6 cks vddl ckpin
XLc7 cks vddl ckpin
XLc8 cks vddl ckpin
XLc9 cks vddl ckpin
XLc10 cks vddl ckpin
XL51 ck5 vddl ckpin
XL52 ck5 vddl ckpin
XL53 ck5 vddl ckpin
XL54 ck5 vddl ckpin
XL55 ck5 vddl ckpin
XL56 ck5 vddl ckpin
XL57 ck5 vddl ckpin
XL58 ck5 vddl ckpin
XL59 ck5 vddl ckpin
XL510 ck5 vddl ckpin
* the words' loads: 5 fF each (a logic input and a short wire, estimate)
.subckt qload a b c d e
Ca a 0 5f
Cb b 0 5f
Cc c 0 5f
Cd d 0 5f
Ce e 0 5f
.ends qload
XqD0a qD0a0 qD0a1 qD0a2 qD0a3 qD0a4 qload
XqD0b qD0b0 qD0b1 qD0b2 qD0b3 qD0b4 qload
XqD1a qD1a0 qD1a1 qD1a2 qD1a3 qD1a4 qload
XqD1b qD1b0 qD1b1 qD1b2 qD1b3 qD1b4 qload
XqD3a qD3a0 qD3a1 qD3a2 qD3a3 qD3a4 qload
XqD3b qD3b0 qD3b1 qD3b2 qD3b3 qD3b4 qload

.control
set num_threads=1
tran 1p 20n 0 3p
* vdd/2 as a global variable (the deck's vdd parameter is not a vector)
let vhv = vecmax(v(vdd))/2
set vh = "$&vhv"
set tstop = 24e-9
* shift clock at the deser5 pins
meas tran ck_high_v max v(cks) from=8n to=19n
meas tran ck_low_v min v(cks) from=8n to=19n
meas tran tcr1 when v(cks)=$vh rise=1 td=8n
meas tran tcf1 when v(cks)=$vh fall=1 from=$&tcr1
meas tran tcr2 when v(cks)=$vh rise=2 td=8n
let ck_duty_pct = 100*(tcf1-tcr1)/(tcr2-tcr1)
print ck_high_v ck_low_v ck_duty_pct
* div5: first ck5 edge after the release, and ck5's place against cks
meas tran t5first when v(ck5)=$vh rise=1 td=2n
let ck5_first_ns = t5first*1e9
meas tran t5a when v(ck5)=$vh rise=2 td=2n
let tq = t5a - 1100p
meas tran tcb when v(cks)=$vh rise=1 from=$&tq
let ck5_delay_ps = (t5a - tcb)*1e12
print ck5_first_ns ck5_delay_ps
* streams
let chain_errors = 0
let words_checked = 0
foreach s D0a D0b D1a D1b D3a D3b
  let hmin = 1
  let smin = 1
  let xs = 0
  let k = 1
  let go = 1
  while go > 0
    let tdx = -1
    meas tran tdx when v(c{$s})=$vh cross=$&k td=8n
    if tdx > 0
      let tq = tdx - 800p
      meas tran tcp when v(cks)=$vh rise=1 from=$&tq
      let x = tdx - tcp
      if x < hmin
        let hmin = x
        let xs = x
      end
      if 800p - x < smin
        let smin = 800p - x
      end
      let k = k + 1
      if tdx > 18.5n
        let go = 0
      end
    else
      let go = 0
    end
  end
  let {$s}_hold_avail_ps = hmin*1e12
  let {$s}_setup_avail_ps = smin*1e12
  print {$s}_hold_avail_ps {$s}_setup_avail_ps
  * words: ck5 rising edges from 5 ns, read 2 ns after
  let err = 0
  let j = 1
  let go = 1
  while go > 0
    let t5 = -1
    meas tran t5 when v(ck5)=$vh rise=$&j td=7n
    if t5 > 0
      if t5 + 2n < 19.9n
        let tq = t5 - 800p
        meas tran tc5 when v(cks)=$vh rise=1 from=$&tq
        let tr = t5 + 2n
        let w = 0
        let we = 0
        let i = 0
        while i < 5
          meas tran vq find v(q{$s}$&i) at=$&tr
          let tp = tc5 - (4-i)*800p + xs - 400p
          meas tran vd find v(c{$s}) at=$&tp
          let w = 2*w + (vq > vhv)
          let we = 2*we + (vd > vhv)
          let i = i + 1
        end
        if w ne we
          let err = err + 1
        end
        let words_checked = words_checked + 1
        let j = j + 1
      else
        let go = 0
      end
    else
      let go = 0
    end
  end
  * a stream with fewer than 3 words checked, or with no d crossing, counts 99 errors
  if j < 4
    let err = err + 99
  end
  if hmin > 0.9
    let err = err + 99
  end
  let {$s}_errors = err
  print {$s}_errors
  let chain_errors = chain_errors + err
end
print words_checked chain_errors
.endc
.end
