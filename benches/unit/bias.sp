* bias unit deck: vb, vtt, test tails' currents, vtt and vb impedance, start-up and load-step transient
* Run: benches/unit/run.sh bias [tt|slow|slow_cold|fast]

* ---- supplies and the reference current (bench) ----
* vcc ramps up over 10 ns in the transient (its dc value holds for op and ac)
Vvcc vcc 0 dc {vcc} pwl(0 0 10n {vcc})
Vvdd vdd 0 {vdd}
* iref: 100 uA into the iref pin from the chip's bias block's PMOS mirror on vcc (benches/models/iref.sp;
* its reference ramped up with vcc in the transient, 100 uA for op and ac)
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_ramp tr=10n

* ---- DUT ----
Xbias iref vb vtt vcc vdd 0 bias

* ---- loads ----
* the slice's tails: 50 mA of rule tails (Nx=10, Re 200 ohm, 1 mA each, m=50) loading vb with their
* base currents; their collectors at a bench 1.2 V
Vc_load c_load 0 1.2
XQload c_load vb e_load 0 npn13G2 Nx=10 m=50
XRload e_load 0 0 rppd w=4u l=2.81u m=50
* vtt's DC load: the CTLE's two base currents, about 5 uA (bench sink)
Ivtt_load vtt 0 5u
* test tails at the reference density (rule: Nx = I / 100 uA, Re = 0.2 V / I), collectors at 1.0 V
Vc_r0p25 c_r0p25 0 1.0
XQr0p25 c_r0p25 vb e_r0p25 0 npn13G2 Nx=2
XRr0p25 e_r0p25 0 0 rppd w=1u l=2.741u
Vc_r0p5 c_r0p5 0 1.0
XQr0p5 c_r0p5 vb e_r0p5 0 npn13G2 Nx=5
XRr0p5 e_r0p5 0 0 rppd w=1u l=1.279u
Vc_r1 c_r1 0 1.0
Vb_r1 vb b_r1 0
XQr1 c_r1 b_r1 e_r1 0 npn13G2 Nx=10
XRr1 e_r1 0 0 rppd w=4u l=2.81u
Vc_r2 c_r2 0 1.0
XQr2 c_r2 vb e_r2 0 npn13G2 Nx=10 m=2
XRr2 e_r2 0 0 rppd w=4u l=2.81u m=2
* compact test tails (Nx=1 up to 0.5 mA, 0.5 mA per Nx above), collectors at 1.0 V
Vc_c0p25 c_c0p25 0 1.0
XQc0p25 c_c0p25 vb e_c0p25 0 npn13G2 Nx=1
XRc0p25 e_c0p25 0 0 rppd w=1u l=2.385u
Vc_c0p5 c_c0p5 0 1.0
XQc0p5 c_c0p5 vb e_c0p5 0 npn13G2 Nx=1
XRc0p5 e_c0p5 0 0 rppd w=1u l=0.864u
Vc_c1 c_c1 0 1.0
XQc1 c_c1 vb e_c1 0 npn13G2 Nx=2
XRc1 e_c1 0 0 rppd w=4u l=1.995u
Vc_c2 c_c2 0 1.0
XQc2 c_c2 vb e_c2 0 npn13G2 Nx=4
XRc2 e_c2 0 0 rppd w=8u l=1.997u

* ---- impedance probes (ac only) ----
Iz_vtt 0 vtt dc 0 ac 0
Iz_vb 0 vb dc 0 ac 0
* load steps (transient only): 100 uA more sunk from vtt at 100 ns, 100 uA more from vb at 250 ns
Istep_vtt vtt 0 dc 0 pulse(0 100u 100n 1n 1n 100n 1)
Istep_vb vb 0 dc 0 pulse(0 100u 250n 1n 1n 100n 1)

.option warn=1
.control
op
print v(vb) v(vtt) v(vcc)-v(vtt) v(iref)
let vb_v = v(vb)
let vtt_v = v(vtt)
let vcc_minus_vtt = v(vcc) - v(vtt)
let iref_pin_v = v(iref)
print vb_v vtt_v vcc_minus_vtt iref_pin_v
* bias supply current from vcc (iref counted separately; the iref source's reference branch has its own supply)
let ivcc_bias_ma = -i(Vvcc)*1e3 - 0.1
let iload_tails_ma = -i(Vc_load)*1e3
print ivcc_bias_ma iload_tails_ma
* test tails
let i_r0p25_ma = -i(Vc_r0p25)*1e3
let i_r0p5_ma = -i(Vc_r0p5)*1e3
let i_r1_ma = -i(Vc_r1)*1e3
let i_r2_ma = -i(Vc_r2)*1e3
let i_c0p25_ma = -i(Vc_c0p25)*1e3
let i_c0p5_ma = -i(Vc_c0p5)*1e3
let i_c1_ma = -i(Vc_c1)*1e3
let i_c2_ma = -i(Vc_c2)*1e3
print i_r0p25_ma i_r0p5_ma i_r1_ma i_r2_ma i_c0p25_ma i_c0p5_ma i_c1_ma i_c2_ma
* Vce of every HBT in bias
let vce_qref = v(xbias.c_ref) - v(xbias.e_ref)
let vce_qbh = v(xbias.c_bh) - v(vb)
let vce_qr = v(xbias.c_r) - v(xbias.e_r)
let vce_qa = v(vtt) - v(xbias.e_tt)
let vce_qb = v(vcc) - v(xbias.e_tt)
let vce_qt = v(xbias.e_tt) - v(xbias.e_t)
let vcb_qbh = v(xbias.c_bh) - v(iref)
print vce_qref vce_qbh vce_qr vce_qa vce_qb vce_qt vcb_qbh
* a 1 mA rule tail's collector voltage at which its current falls 1 % below its value at 1.0 V
dc Vc_r1 0.1 1.2 0.005
let ir1 = -i(Vc_r1)
meas dc i_r1_at1v find ir1 at=1.0
let ir1n = ir1 / i_r1_at1v
let ib1 = i(Vb_r1)
meas dc ib_r1_at1v find ib1 at=1.0
let ib1n = ib1 / ib_r1_at1v
meas dc vc_min_ic when ir1n=0.99 cross=1
meas dc vc_min_ib when ib1n=2 cross=last
* output impedances of vtt and vb
alter Iz_vtt ac = 1
ac dec 10 1k 10g
let zvtt = mag(v(vtt))
meas ac zvtt_1k find zvtt at=1k
meas ac zvtt_100meg find zvtt at=100meg
meas ac zvtt_5g find zvtt at=5g
alter Iz_vtt ac = 0
alter Iz_vb ac = 1
ac dec 10 1k 10g
let zvb = mag(v(vb))
meas ac zvb_1k find zvb at=1k
meas ac zvb_100meg find zvb at=100meg
alter Iz_vb ac = 0
* start-up from zero with the vcc and iref ramps (10 ns), then the load steps. While vcc passes 1.6 to
* 1.9 V, before vb is up, Qr (vtt's 100 uA tail) carries no current and its collector follows vcc: the
* model reports Vce above 1.6 V there for about 1 ns (warn=1 lines in run.log); from vcc = 1.9 V on, and
* at every operating point, every Vce is below 1.6 V.
tran 50p 400n
meas tran vb_settled find v(vb) at=95n
meas tran vtt_settled find v(vtt) at=95n
meas tran vb_startup_max max v(vb) from=0 to=95n
meas tran vtt_step_min min v(vtt) from=100n to=200n
meas tran vtt_step_end find v(vtt) at=199n
meas tran vb_step_min min v(vb) from=250n to=350n
meas tran vb_step_end find v(vb) at=349n
let dvtt_step_mv = (vtt_settled - vtt_step_end)*1e3
let dvb_step_mv = (vb_settled - vb_step_end)*1e3
print dvtt_step_mv dvb_step_mv
.endc
.end
