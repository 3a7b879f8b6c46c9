* bias_startup: the bias block's power-up as in the lane, for circuits/bias.sp's start-up figures
*
* Run: benches/lane/bias_startup.sh CORNER (writes the corner's kit lines, includes circuits/bias.sp and this
* deck, and prints the measures below).
* Stimulus: vcc ramps from 0 V over 1 ns and iref's source (benches/models/iref.sp, iref_ramp, on vcc) is
*   switched on over the same 1 ns, as in benches/lane/lane.sp (vcc an ideal source behind 0.2 ohm as in the
*   lane).
* Loads: vb carries the slice's tails, 50 mA of rule tails (Nx=10, Re 200 ohm, 1 mA each, m=50; collectors
*   ramped to 1.2 V with vcc), as in benches/unit/bias.sp; vtt carries rx_term's centre-tap capacitor
*   (2.4 pF) and the pads, which the far end pulls toward vtt through the channel (25 ohm from a source at
*   vcc - 0.45 V ramped with vcc: the lane's far end, AC coupled, leaves the pads at vtt).
* Measures: vb_final (mean over 30..40 ns); t_vb99, t_vb999 (the last crossing of 99 % and 99.9 % of it);
*   vb_max (overshoot). bias_startup.sh adds isu_max (Qsu's peak current) and isu_end (its mean over
*   30..40 ns), read through a 0 V source that it puts in series with Qsu in its copy of the subcircuit.
.param tup=1n
.option warn=1
Vvcc vcc_s 0 PWL(0 0 {tup} {vcc})
Rvcc vcc_s vcc 0.2
Xiref iref vcc 0 iref_ramp tr={tup}
Xbias iref vb vtt vcc 0 0 bias
Vc_load c_load 0 PWL(0 0 {tup} 1.2)
XQload c_load vb e_load 0 npn13G2 Nx=10 m=50
XRload e_load 0 0 rppd w=4u l=2.81u m=50
XCtap vtt 0 cap_cmim w=40u l=40u
Vfe fe 0 PWL(0 0 {tup} {vcc - 0.45})
Rfe fe vtt 25
.control
set num_threads=1
tran 10p 40n 0 20p
meas tran vb_final avg v(vb) from=30n to=40n
let vb99 = 0.99 * vb_final
let vb999 = 0.999 * vb_final
meas tran t_vb99 when v(vb)=$&vb99 cross=last
meas tran t_vb999 when v(vb)=$&vb999 cross=last
meas tran vb_max max v(vb) from=0 to=40n
echo "bias_vb_final_v = $&vb_final"
echo "bias_t_vb99_s = $&t_vb99"
echo "bias_t_vb999_s = $&t_vb999"
echo "bias_vb_max_v = $&vb_max"
.endc
.end
