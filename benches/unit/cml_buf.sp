* cml_buf unit deck: rise/fall time and swing into the data bus (eight real samplers plus the wire estimate)
* Run: benches/unit/run.sh cml_buf [tt|slow|slow_cold|fast]

* ---- supplies, reference current, bias ----
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias

* ---- stimulus: far end (bench) straight into the pads (no channel): 800 mVppd into 100 ohm, 50 ohm a
* side, 30 ps edges, 200 fF pads, ac-coupled (1 uF, bench); pattern (10 Gb/s, 60 bits):
* 00000000 11111111 01010101 00110011 00000000 11111111 01010101 0000
Vs_p s_p 0 dc 0 ac 0.5 pwl(
+ 0p 0 50p 0 80p -0.4 850p -0.4 880p 0.4 1650p 0.4 1680p -0.4 1750p -0.4 1780p 0.4 1850p 0.4
+ 1880p -0.4 1950p -0.4 1980p 0.4 2050p 0.4 2080p -0.4 2150p -0.4 2180p 0.4 2250p 0.4 2280p -0.4
+ 2350p -0.4 2380p 0.4 2450p 0.4 2480p -0.4 2650p -0.4 2680p 0.4 2850p 0.4 2880p -0.4 3050p -0.4
+ 3080p 0.4 3250p 0.4 3280p -0.4 4050p -0.4 4080p 0.4 4850p 0.4 4880p -0.4 4950p -0.4 4980p 0.4
+ 5050p 0.4 5080p -0.4 5150p -0.4 5180p 0.4 5250p 0.4 5280p -0.4 5350p -0.4 5380p 0.4 5450p 0.4
+ 5480p -0.4 5550p -0.4 5580p 0.4 5650p 0.4 5680p -0.4 7050p -0.4)
Vs_n s_n 0 dc 0 ac 0.5 180 pwl(
+ 0p -0 50p -0 80p 0.4 850p 0.4 880p -0.4 1650p -0.4 1680p 0.4 1750p 0.4 1780p -0.4 1850p -0.4
+ 1880p 0.4 1950p 0.4 1980p -0.4 2050p -0.4 2080p 0.4 2150p 0.4 2180p -0.4 2250p -0.4 2280p 0.4
+ 2350p 0.4 2380p -0.4 2450p -0.4 2480p 0.4 2650p 0.4 2680p -0.4 2850p -0.4 2880p 0.4 3050p 0.4
+ 3080p -0.4 3250p -0.4 3280p 0.4 4050p 0.4 4080p -0.4 4850p -0.4 4880p 0.4 4950p 0.4 4980p -0.4
+ 5050p -0.4 5080p 0.4 5150p 0.4 5180p -0.4 5250p -0.4 5280p 0.4 5350p 0.4 5380p -0.4 5450p -0.4
+ 5480p 0.4 5550p 0.4 5580p -0.4 5650p -0.4 5680p 0.4 7050p 0.4)
Rs_p s_p st_p 50
Rs_n s_n st_n 50
Ctx_p st_p 0 200f
Ctx_n st_n 0 200f
Cac_p st_p padp 1u
Cac_n st_n padn 1u

* ---- the real front end: pads and CTLE drive the DUT ----
Xterm padp padn vtt vcc 0 rx_term
* the CTLE at setting 2 (pk1, pk2 high through 1 kohm, as a CMOS driver holds them); its vdd on its own node
* vddc (a top-level node named vdd passed two levels down becomes a node "{vdd}": docs/failures/lane-vdd-node-name.md)
Vvddc vddc 0 {vdd}
Rpk1 pk1 vddc 1k
Rpk2 pk2 vddc 1k
Rpk3 pk3 0 1k
Xctle padp padn cp cn pk1 pk2 pk3 vb vcc vddc 0 ctle

* ---- DUT, supplied through its own ammeter ----
Vm_buf vcc vcc_buf 0
Xbuf cp cn dp dn vb vcc_buf 0 cml_buf

* ---- load: the data bus. Wire estimate 80 fF a side (lumped at the far end, bench) and the eight real
* samplers (circuits/sampler.sp). Their clocks are static, at emitter-follower level made by bench
* followers from vcc - 0.15 V +- 0.15 V (so the common mode tracks Vbe, about 1.5 V at tt): samplers
* 0..3 with ckp high (master holding, slave open), 4..7 with ckn high (master open).
Cwire_p dp 0 80f
Cwire_n dn 0 80f
Vckh ckh_b 0 {vcc}
Vckl ckl_b 0 {vcc-0.3}
XQckh vcc ckh_b ckh 0 npn13G2 Nx=1
XQckl vcc ckl_b ckl 0 npn13G2 Nx=1
Ickh ckh 0 0.5m
Ickl ckl 0 0.5m
* ammeters between the bus and the samplers (for their input admittance), and a bench ac probe (off
* except in its own ac run)
Vam_p dp ds_p 0
Vam_n dn ds_n 0
Iprobe_p 0 dp dc 0 ac 0
Iprobe_n 0 dn dc 0 ac 0
Xs0 ds_p ds_n ckh ckl q0p q0n vb vcc 0 sampler
Xs1 ds_p ds_n ckh ckl q1p q1n vb vcc 0 sampler
Xs2 ds_p ds_n ckh ckl q2p q2n vb vcc 0 sampler
Xs3 ds_p ds_n ckh ckl q3p q3n vb vcc 0 sampler
Xs4 ds_p ds_n ckl ckh q4p q4n vb vcc 0 sampler
Xs5 ds_p ds_n ckl ckh q5p q5n vb vcc 0 sampler
Xs6 ds_p ds_n ckl ckh q6p q6n vb vcc 0 sampler
Xs7 ds_p ds_n ckl ckh q7p q7n vb vcc 0 sampler

.option warn=1
.control
op
let buf_out_cm = (v(dp)+v(dn))/2
let vcc_minus_out_cm = v(vcc) - buf_out_cm
let buf_in_cm = (v(cp)+v(cn))/2
let i_buf_ma = i(Vm_buf)*1e3
let ck_cm = (v(ckh)+v(ckl))/2
print buf_in_cm buf_out_cm vcc_minus_out_cm i_buf_ma ck_cm
* Vce of the buffer's HBTs at the operating point (off sides at vcc)
let vce_q1_op = v(xbuf.m_n) - v(xbuf.e1)
let vce_q2_op = v(dn) - v(xbuf.e2)
let vce_qt1_op = v(xbuf.e1) - v(xbuf.et1)
let vce_qt2_op = v(xbuf.e2) - v(xbuf.et2)
print vce_q1_op vce_q2_op vce_qt1_op vce_qt2_op
* small-signal bandwidth of the buffer alone (its input driven by the CTLE, gain from the CTLE output)
ac dec 50 10meg 100g
let gb = db((v(dp)-v(dn))/(v(cp)-v(cn)))
meas ac buf_gain_dc_db find gb at=10meg
meas ac buf_gain_5g_db find gb at=5g
let glim = buf_gain_dc_db - 3
meas ac buf_f3db when gb=glim fall=1
* the bus capacitance a side: all of it, and the eight samplers' share (differential probe at the bus)
alter @vs_p[acmag] = 0
alter @vs_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac lin 5 1g 5g
let vside = (v(dp) - v(dn))/2
let ybus = 1/vside
let cbus_side = imag(ybus)/(2*pi*frequency)*1e15
let ysamp = ((i(Vam_p) - i(Vam_n))/2)/vside
let csamp8_side = imag(ysamp)/(2*pi*frequency)*1e15
meas ac c_bus_side_ff find cbus_side at=3g
meas ac c_8samplers_side_ff find csamp8_side at=3g
tran 0.5p 6.2n
let vd = v(dp) - v(dn)
* levels at the ends of the second 8-bit runs
meas tran vd_low find vd at=4.05n
meas tran vd_high find vd at=4.85n
let v20r = vd_low + 0.2*(vd_high - vd_low)
let v80r = vd_low + 0.8*(vd_high - vd_low)
let v80f = vd_high - 0.2*(vd_high - vd_low)
let v20f = vd_high - 0.8*(vd_high - vd_low)
meas tran t_rise trig vd val=v20r rise=1 from=4.0n targ vd val=v80r rise=1 from=4.0n
meas tran t_fall trig vd val=v80f fall=1 from=4.8n targ vd val=v20f fall=1 from=4.8n
let t_rise_ps = t_rise*1e12
let t_fall_ps = t_fall*1e12
let swing_vppd = vd_high - vd_low
print t_rise_ps t_fall_ps swing_vppd
* single-ended levels: high and low of dp over the second half
meas tran dp_max max v(dp) from=3.5n to=6n
meas tran dp_min min v(dp) from=3.5n to=6n
let vcc_minus_dp_max = v(vcc)[0] - dp_max
let vcc_minus_dp_min = v(vcc)[0] - dp_min
print vcc_minus_dp_max vcc_minus_dp_min
* amplitude of the 0101 run (5 GHz) at the bus
meas tran vd_1010_pp pp vd from=5.05n to=5.75n
* the CTLE output edge, for reference
let vc = v(cp) - v(cn)
meas tran ctle_pp pp vc from=3.5n to=6n
* largest Vce over the run
let vce_q1a = v(xbuf.m_n) - v(xbuf.e1)
let vce_q1b = v(xbuf.m_p) - v(xbuf.e1)
let vce_q2a = v(dn) - v(xbuf.e2)
let vce_q2b = v(dp) - v(xbuf.e2)
meas tran vce_q1a_max max vce_q1a from=1n to=6n
meas tran vce_q1b_max max vce_q1b from=1n to=6n
meas tran vce_q2a_max max vce_q2a from=1n to=6n
meas tran vce_q2b_max max vce_q2b from=1n to=6n
meas tran vce_q2a_min min vce_q2a from=1n to=6n
let vce_qt2 = v(xbuf.e2) - v(xbuf.et2)
meas tran vce_qt2_min min vce_qt2 from=1n to=6n
.endc
.end
