* phases: spacing, period, levels and edges of the eight bench phases, nominal and at +300 ppm
*
* DUT: phases A (tshift 0, ppm 0) and phases B (tshift 13 ps, ppm +300), from vcc.
* Load: 20 fF per line to vss, a stated equivalent of the rotators' input bases on each phase line
*   (until the rotator's own figure is known), on top of the model's own 30 fF wire.
* Figures (A unless named): ph01_ps ph12_ps ph23_ps ph30_ps, the spacing of consecutive differential
*   crossings ph0 -> ph1 -> ph2 -> ph3 -> ph0 inverted (45 deg, 50 ps at 2.5 GHz); period_ps over 8 periods;
*   ph0_first_ps, the first rising crossing of ph0 (0 deg: at tshift + m T); vhigh_v and vlow_v of ph0p
*   below vcc; swing_mvppd of ph0; rise_20_80_ps of ph0p; B: period_ppm300_ps (399.88 expected) and
*   tshift_ps, B's first crossing of ph0 after 0.2 ns minus A's (13 ps less one period's 0.12 ps at 300 ppm).
*   ph0_first_ps is A's first rising crossing of ph0: T plus the 100 ohm source's lag into 50 fF (the ramp
*   at t = 0 counts as done, so the first rising crossing is the one at T).

*** includes
.include "$ROOT/benches/models/phases.sp"

*** supply
Vcc vcc 0 dc {vcc}

*** DUT and load
Xa a0p a0n a1p a1n a2p a2n a3p a3n vcc 0 phases tshift=0 ppm=0
Xb b0p b0n b1p b1n b2p b2n b3p b3n vcc 0 phases tshift=13p ppm=300
Ca0p a0p 0 20f
Ca0n a0n 0 20f
Ca1p a1p 0 20f
Ca1n a1n 0 20f
Ca2p a2p 0 20f
Ca2n a2n 0 20f
Ca3p a3p 0 20f
Ca3n a3n 0 20f
Cb0p b0p 0 20f
Cb0n b0n 0 20f
Cb1p b1p 0 20f
Cb1n b1n 0 20f
Cb2p b2p 0 20f
Cb2n b2n 0 20f
Cb3p b3p 0 20f
Cb3n b3n 0 20f

*** analysis and figures (each measure starts at a sentinel and is checked, so a failed one prints nothing)
.control
set num_threads=1
tran 0.1p 4.2n 0 0.1p
let d0 = v(a0p) - v(a0n)
let d1 = v(a1p) - v(a1n)
let d2 = v(a2p) - v(a2n)
let d3 = v(a3p) - v(a3n)
let e0 = v(b0p) - v(b0n)
let vtop = v(vcc)
let ok = 1
let c0 = -1
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let cfirst = -1
let c0end = -1
let b0 = -1
let b0end = -1
let bfirst = -1
let hi = -99
let lo = -99
let vcc_v = -99
meas tran cfirst when d0=0 rise=1
meas tran c0 when d0=0 rise=2
meas tran c1 when d1=0 rise=1 from=$&c0
meas tran c2 when d2=0 rise=1 from=$&c1
meas tran c3 when d3=0 rise=1 from=$&c2
meas tran c4 when d0=0 fall=1 from=$&c3
meas tran c0end when d0=0 rise=10
meas tran bfirst when e0=0 rise=1 from=0.2n
meas tran b0 when e0=0 rise=2
meas tran b0end when e0=0 rise=10
meas tran hi avg v(a0p) from=0.05n to=0.15n
meas tran lo avg v(a0p) from=0.25n to=0.35n
meas tran vcc_v avg vtop from=0 to=4n
if c0 < 0 | c1 < 0 | c2 < 0 | c3 < 0 | c4 < 0 | c0end < 0 | cfirst < 0
  let ok = 0
end
if b0 < 0 | b0end < 0 | bfirst < 0 | hi < -90 | lo < -90 | vcc_v < -90
  let ok = 0
end
if ok > 0
  let afirst = -1
  meas tran afirst when d0=0 rise=1 from=0.2n
  let l20 = lo + 0.2 * (hi - lo)
  let l80 = lo + 0.8 * (hi - lo)
  let r20 = -1
  let r80 = -1
  meas tran r20 when v(a0p)=l20 rise=1
  meas tran r80 when v(a0p)=l80 rise=1
  if afirst > 0 & r20 > 0 & r80 > 0
    let ph01_ps = 1e12 * (c1 - c0)
    let ph12_ps = 1e12 * (c2 - c1)
    let ph23_ps = 1e12 * (c3 - c2)
    let ph30_ps = 1e12 * (c4 - c3)
    let period_ps = 1e12 * (c0end - c0) / 8
    let ph0_first_ps = 1e12 * cfirst
    let vhigh_v = vcc_v - hi
    let vlow_v = vcc_v - lo
    let swing_mvppd = 2000 * (hi - lo)
    let rise_20_80_ps = 1e12 * (r80 - r20)
    let period_ppm300_ps = 1e12 * (b0end - b0) / 8
    let tshift_ps = 1e12 * (bfirst - afirst)
    print ph01_ps ph12_ps ph23_ps ph30_ps period_ps ph0_first_ps vhigh_v vlow_v swing_mvppd rise_20_80_ps
    print period_ppm300_ps tshift_ps
  else
    echo phases: a measure failed
  end
else
  echo phases: a measure failed
end
.endc
.end
