* bias_slowramp unit deck: the bias block's start-up with its real load alone, the supplies ramped over 1 us
* and iref arriving after them
* Run: benches/unit/run.sh bias_slowramp [tt|slow|slow_cold|fast]   (make unit NAME=bias_slowramp CORNER=...)
*
* Stimulus: vcc and vdd ramp from 0 V to the corner's values over 1 us (ideal sources, vcc behind 0.2 ohm).
*   iref comes from the chip's bias block's PMOS source (benches/models/iref.sp, iref_ramp on vcc), switched
*   on at 1.2 us over 50 ns: the chip's bias block makes its own reference from the same supply, so its
*   current can only follow the supplies, and it arrives here 200 ns after vcc is complete (the latest that a
*   chip's power-on sequence of a few hundred ns would give it). Until then the bias block has vcc and no
*   iref, the state that it must leave cleanly.
* Load (as benches/unit/bias_loop.sp): 47 mA of rule tails (Nx=10, Re 200 ohm, m=47), the four rotators'
*   256 unit cells (32 on, 32 and 192 off as a code leaves them), collectors at a supply ramped with vcc to
*   1.2 V; the vb line's four sections (25 ohm, 100 fF each); vtt's load: rx_term's centre-tap capacitor
*   (2.4 pF) and 5 uA.
* Prints (times from the moment iref's source starts, t_on = 1.2 us):
*   vb_noiref_v, vtt_noiref_v     vb and vtt at 1.19 us (supplies up, no iref)
*   vb_final_v, vtt_final_v       means over 1.9 .. 2.0 us
*   vb_max_v, vtt_max_v           highest values over the whole run
*   t_vb1pct_ns, t_vb01pct_ns     last time vb is outside 1 % / 0.1 % of vb_final, from t_on
*   t_vtt1pct_ns                  the same for vtt, 1 %
*   (.option warn=1: any safe-operating-area excursion of the kit's models is in run.log)
* Largest step 0.2 ns: with 1 ns the transient stopped at slow at 1.2435 us, as Qref turned on ("timestep
*   too small ... xbias.xqref"; docs/failures/bias-qref-selfheating-stop.md).
.include $ROOT/benches/models/iref.sp
.option warn=1
.param t_on=1.2u

Vvcc vcc_s 0 dc {vcc} pwl(0 0 1u {vcc})
Rvcc vcc_s vcc 0.2
Vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Xiref iref vcc 0 iref_ramp tstart={t_on} tr=50n

Xbias iref vb vtt vcc vdd 0 bias

XCtap vtt 0 cap_cmim w=40u l=40u
Ivtt_load vtt 0 5u

Rl1 vb vb1 25
Cl1 vb1 0 100f
Rl2 vb1 vb2 25
Cl2 vb2 0 100f
Rl3 vb2 vb3 25
Cl3 vb3 0 100f
Rl4 vb3 vb4 25
Cl4 vb4 0 100f
Vc_load c_load 0 dc 1.2 pwl(0 0 1u 1.2)
.subckt vbload_r vbn c vdd nt=12
XQt c vbn e 0 npn13G2 Nx=10 m={nt}
XRe e 0 0 rppd w=4u l=2.81u m={nt}
Xon c 0 0 vbn vdd 0 rotator_cell m=8
Xwoff c 0 vdd vbn vdd 0 rotator_cell m=8
Xsoff c vdd 0 vbn vdd 0 rotator_cell m=48
.ends vbload_r
Xld1 vb1 c_load vdd vbload_r
Xld2 vb2 c_load vdd vbload_r
Xld3 vb3 c_load vdd vbload_r
Xld4 vb4 c_load vdd vbload_r nt=11

.control
set num_threads=1
tran 0.1n 2u 0 0.2n
meas tran vb_noiref_v find v(vb) at=1.19u
meas tran vtt_noiref_v find v(vtt) at=1.19u
meas tran vb_final_v avg v(vb) from=1.9u to=2u
meas tran vtt_final_v avg v(vtt) from=1.9u to=2u
meas tran vb_max_v max v(vb) from=0 to=2u
meas tran vtt_max_v max v(vtt) from=0 to=2u
* the last crossing of each band edge after t_on (a band edge never crossed after t_on counts as t_on)
let t_on_s = 1.2e-6
let dev1 = abs(v(vb) - vb_final_v) - 0.01*vb_final_v
let dev01 = abs(v(vb) - vb_final_v) - 0.001*vb_final_v
let devt = abs(v(vtt) - vtt_final_v) - 0.01*vtt_final_v
meas tran t1 when dev1=0 cross=last from=1.2u to=2u
meas tran t01 when dev01=0 cross=last from=1.2u to=2u
meas tran tt1 when devt=0 cross=last from=1.2u to=2u
let t_vb1pct_ns = (t1 - t_on_s)*1e9
let t_vb01pct_ns = (t01 - t_on_s)*1e9
let t_vtt1pct_ns = (tt1 - t_on_s)*1e9
print t_vb1pct_ns t_vb01pct_ns t_vtt1pct_ns
.endc
.end
