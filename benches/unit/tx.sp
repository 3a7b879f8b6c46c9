* tx: far-end model into a matched 100 ohm differential load: swing and 20-80% edges at the pads
*
* Stimulus: din from an ideal PWL in the lane driver's form (+-1 V, 50 ps 0-100% ramps), starting at 0 V
*   for the operating point: 0 -> -1 V at 0.1 ns, -1 -> +1 V at 1.2 ns, +1 -> -1 V at 2.4 ns.
* Load: 50 ohm a side to a 2.0 V centre tap (vcc - 0.5 V, the receiver's vtt): a matched 100 ohm
*   differential load with a DC path for the AC-coupled pads.
* Figures: swing_mvppd (settled high minus settled low of padp - padn), rise_20_80_ps and fall_20_80_ps
*   of padp - padn, cm_v (the pads' common mode, set by the load's tap).

*** includes
.include "$ROOT/benches/models/tx.sp"

*** stimulus
Vdin din 0 pwl(0 0 0.1n 0 0.125n -1 1.2n -1 1.25n 1 2.4n 1 2.45n -1 3.6n -1)

*** DUT and load
Xtx din padp padn 0 tx
Vtt vtt 0 dc {vcc-0.5}
Rload_p padp vtt 50
Rload_n padn vtt 50

*** analysis and figures (each measure starts at a sentinel and is checked, so a failed one prints nothing)
.control
set num_threads=1
tran 0.1p 3.6n 0 0.1p
let vd = v(padp) - v(padn)
let vc = (v(padp) + v(padn)) / 2
let vhigh = -99
let vlow = -99
let vcm = -99
meas tran vhigh avg vd from=2.2n to=2.4n
meas tran vlow avg vd from=1.0n to=1.2n
meas tran vcm avg vc from=1.0n to=2.4n
if vhigh > -90 & vlow > -90 & vcm > -90
  let swing = vhigh - vlow
  let v20r = vlow + 0.2 * swing
  let v80r = vlow + 0.8 * swing
  let v20f = vhigh - 0.2 * swing
  let v80f = vhigh - 0.8 * swing
  let tr20 = -1
  let tr80 = -1
  let tf20 = -1
  let tf80 = -1
  meas tran tr20 when vd=v20r rise=1 from=1.1n
  meas tran tr80 when vd=v80r rise=1 from=1.1n
  meas tran tf20 when vd=v20f fall=1 from=2.3n
  meas tran tf80 when vd=v80f fall=1 from=2.3n
  if tr20 > 0 & tr80 > 0 & tf20 > 0 & tf80 > 0
    let swing_mvppd = 1000 * swing
    let rise_20_80_ps = 1e12 * (tr80 - tr20)
    let fall_20_80_ps = 1e12 * (tf80 - tf20)
    let cm_v = vcm
    print swing_mvppd rise_20_80_ps fall_20_80_ps cm_v
  else
    echo tx: an edge measure failed
  end
else
  echo tx: a level measure failed
end
.endc
.end
