* rx_term unit deck: termination resistance, pad capacitance, differential input impedance and return loss
* Run: benches/unit/run.sh rx_term [tt|slow|slow_cold|fast]
* Two copies share one bias block: A is rx_term alone, B is rx_term loaded by the CTLE (and the CTLE by
* cml_buf with the data-bus estimate), as in the lane. Each is driven by a 100 ohm differential port
* (50 ohm a side, bench), ac-coupled so that the pads sit at vtt.

* ---- supplies, reference current, bias ----
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias

* ---- port A: rx_term alone ----
Va_p sa_p 0 dc 0 ac 0.5
Va_n sa_n 0 dc 0 ac 0.5 180
Ra_p sa_p ra_p 50
Ra_n sa_n ra_n 50
Ca_p ra_p pa_p 1u
Ca_n ra_n pa_n 1u
Xterm_a pa_p pa_n vtt vcc 0 rx_term

* ---- port B: rx_term with the CTLE and cml_buf behind it ----
Vb_p sb_p 0 dc 0 ac 0.5
Vb_n sb_n 0 dc 0 ac 0.5 180
Rb_p sb_p rb_p 50
Rb_n sb_n rb_n 50
Cb_p rb_p pb_p 1u
Cb_n rb_n pb_n 1u
Xterm_b pb_p pb_n vtt vcc 0 rx_term
* the CTLE at setting 2 (pk1, pk2 high through 1 kohm, as a CMOS driver holds them); its vdd on its own node
* vddc (a top-level node named vdd passed two levels down becomes a node "{vdd}": docs/failures/lane-vdd-node-name.md)
Vvddc vddc 0 {vdd}
Rpk1 pk1 vddc 1k
Rpk2 pk2 vddc 1k
Rpk3 pk3 0 1k
Xctle pb_p pb_n cp cn pk1 pk2 pk3 vb vcc vddc 0 ctle
Xbuf cp cn bp bn vb vcc 0 cml_buf
Cbus_p bp 0 176f
Cbus_n bn 0 176f

.option warn=1
.control
op
let pad_dc_v = v(pa_p)
let vcc_minus_pad = v(vcc) - v(pa_p)
print pad_dc_v vcc_minus_pad
ac dec 50 1meg 20g
* differential admittance Yd = Id / Vd; per side Y = 2 Yd (to the virtual ground at the tap)
let yd_a = ((v(sa_p) - v(ra_p))/50) / (v(pa_p) - v(pa_n))
let yd_b = ((v(sb_p) - v(rb_p))/50) / (v(pb_p) - v(pb_n))
let rside_a = 1/(2*real(yd_a))
let cside_a_ff = 2*imag(yd_a)/(2*pi*frequency)*1e15
let cside_b_ff = 2*imag(yd_b)/(2*pi*frequency)*1e15
meas ac r_term_side find rside_a at=10meg
meas ac c_pad_side_1g_ff find cside_a_ff at=1g
meas ac c_pad_side_5g_ff find cside_a_ff at=5g
meas ac c_pad_ctle_side_1g_ff find cside_b_ff at=1g
* differential return loss into a 100 ohm reference
let zd_a = 1/yd_a
let zd_b = 1/yd_b
let rl_a = -db((zd_a - 100)/(zd_a + 100))
let rl_b = -db((zd_b - 100)/(zd_b + 100))
let zdmag_a = mag(zd_a)
let zdmag_b = mag(zd_b)
meas ac rl_dd_dc_db find rl_a at=10meg
meas ac rl_dd_2g5_db find rl_a at=2.5g
meas ac rl_dd_5g_db find rl_a at=5g
meas ac rl_dd_10g_db find rl_a at=10g
meas ac zd_5g_ohm find zdmag_a at=5g
meas ac rl_dd_ctle_dc_db find rl_b at=10meg
meas ac rl_dd_ctle_5g_db find rl_b at=5g
meas ac rl_dd_ctle_10g_db find rl_b at=10g
meas ac zd_ctle_5g_ohm find zdmag_b at=5g
* common-mode impedance of the pads (both sides of port A driven in phase; port B's source resistors
* opened so that its termination does not load the shared vtt)
alter @va_n[acphase] = 0
alter Rb_p = 1e12
alter Rb_n = 1e12
ac dec 50 1meg 20g
let zcm = mag((v(pa_p)+v(pa_n))/2 / ((v(sa_p)-v(ra_p))/50 + (v(sa_n)-v(ra_n))/50))
meas ac zcm_1meg_ohm find zcm at=1meg
meas ac zcm_100meg_ohm find zcm at=100meg
meas ac zcm_5g_ohm find zcm at=5g
.endc
.end
