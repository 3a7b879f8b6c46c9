* iref unit deck: the bench model of the chip's bias block's current source (benches/models/iref.sp,
* iref_src) alone: its output current, output resistance and headroom
* Run: benches/unit/run.sh iref [tt|slow|slow_cold|fast]
* Stimulus: vcc ideal at the corner's value; the output held by a swept ideal source Vout (0 to 2.6 V).
* Prints: iref_ua_at_1p8 (the current into Vout with vout = 1.8 V), rout_mohm_at_1p8 and rout_mohm_at_1p96
*   (dvout / di at vout 1.8 V and 1.96 V, the iref pin's voltage at tt and slow_cold), headroom_v (vcc - vout
*   at the highest vout where the current is still 1 % below its value at 1.0 V across the source), vsg_ref_v.
.include $ROOT/benches/models/iref.sp
Vcc vcc 0 {vcc}
Xsrc out vcc 0 iref_src
Vout out 0 1.8
.control
dc Vout 0 2.6 0.002
let io = i(Vout)
let ro = -1/deriv(io)
let vsd = v(vcc) - v(out)
meas dc i_1v find io when vsd=1.0
let inorm = io/i_1v
meas dc vout_99 when inorm=0.99 cross=last
meas dc i18 find io at=1.8
meas dc ro18 find ro at=1.8
meas dc ro196 find ro at=1.96
let vsgref = v(vcc) - v(xsrc.g)
meas dc vsg_ref_v find vsgref at=1.8
let headroom_v = v(vcc)[0] - vout_99
let iref_ua_at_1p8 = i18*1e6
let rout_mohm_at_1p8 = ro18*1e-6
let rout_mohm_at_1p96 = ro196*1e-6
print headroom_v iref_ua_at_1p8 rout_mohm_at_1p8 rout_mohm_at_1p96
.endc
.end
