* bias_loop unit deck: the loop gain of the bias block's vb loop (iref pin -> Qbh -> vb -> Qref -> iref pin),
* broken at Qref's base by double injection, with the real source on iref and the slice's tails on vb
*
* Run: benches/unit/bias_loop.sh [tt|slow|slow_cold|fast]. That script writes bias_brk.inc, a copy of
*   circuits/bias.sp (subcircuit bias_brk) in which Qref's base is taken off vb onto a new port brk_x, into
*   build/unit/bias_loop/CORNER/, runs this deck there through benches/unit/run.sh (the corner's kit lines
*   and every leaf block), checks the known-answer loop below and prints the figures. Run alone
*   (`make unit NAME=bias_loop`) the deck fails: bias_brk.inc is written only by the script, which deletes it.
*
* ---- the method (Middlebrook's double injection; the same loop gain as Tian's one-probe form) ----
* At the break a 0 V source Vinj runs from node x (Qref's base: the side that feeds the loop's input) to node
*   y (vb: the side that the loop drives), so v(x) - v(y) = Vinj; a current source Iinj injects into x.
*   Run 1, voltage injection (Vinj ac 1, Iinj ac 0):   Tv = -v(y) / v(x)
*   Run 2, current injection (Iinj ac 1, Vinj ac 0):   iy = i(Vinj) (from x through Vinj into the y side),
*                                                      ix = 1 - i(Vinj) (into the x side),  Ti = iy / ix
*   Loop gain:  1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti),   i.e.  T = (Tv Ti - 1) / (Tv + Ti + 2).
*   Derivation on the simplest loop: a controlled source gm (control on x, its current pulled out of y),
*   admittance Yy to ground at y and Yx at x, y and x joined through the break. Run 1: the current through
*   the break is v(x) Yx, so v(y) Yy = -(gm + Yx) v(x) and Tv = (gm + Yx) / Yy. Run 2 (v(x) = v(y)):
*   iy = (gm + Yy) v(x), ix = Yx v(x), Ti = (gm + Yy) / Yx. Then 1/(1 + Tv) + 1/(1 + Ti) =
*   (Yy + Yx) / (gm + Yx + Yy), so T = gm / (Yx + Yy): the source's return ratio, exactly. T is the return ratio of a negative-feedback
*   loop: closed-loop sensitivity 1 / (1 + T), T real and positive at low frequency.
*   Phase margin = 180 deg + phase(T) where |T| falls through 1 (the phase is unwrapped from 0 at 1 kHz);
*   gain margin = -|T| in dB where the phase first falls through -180 deg.
*
* ---- known-answer check (its own nodes, run in the same two analyses) ----
* A controlled source Gchk (10 mS, control ck2, pulling current out of cy) into 1 kohm || 1 pF at cy; cy joins
*   cx through the break Vchk (cx the x side, Ichk the injection); cx has 3 kohm || 0.5 pF and drives two RC
*   sections (1 kohm, 1 pF; 2 kohm, 0.5 pF) to ck2. Its return ratio is read from a copy with the loop cut
*   at the controlled source itself (Gref controlled by an ac 1 V source, T = -v(r2)): three poles, so the
*   phase passes -180 deg and both margins are checked. The script fails unless the injected T matches it
*   within 0.1 % in magnitude and 0.1 deg in phase over the whole sweep, and unless the check's crossover,
*   phase margin and gain margin agree within 0.1 %.
*
* ---- stimulus and DUT ----
* Supplies ideal at the corner's values (ac ground); iref from the chip's bias block's PMOS source
*   (benches/models/iref.sp, iref_src: its output resistance and drain and wire capacitance are on the pin).
* ---- the load on vb (the slice's, as circuits/slice.sp wires it) ----
*   - 47 mA of rule tails at the reference density (Nx=10, Re 200 ohm rppd, 1 mA each, m=47; the 50 mA of
*     tails of circuits/bias.sp's header less the rotators' share below), collectors held at 1.2 V. At the
*     reference density these carry more junction capacitance than the slice's compact tails would;
*   - the four rotators' unit cells (circuits/rotator.sp, rotator_cell: two PMOS switches from vb to the
*     unit's base, NMOS pull-downs, the Nx=1 unit and its Re): 32 on (8 per rotator: the code's weight),
*     32 with the first switch on and the second off (the rest of the two selected pairs), 192 with the
*     first switch off (the six unselected pairs), collectors at 1.2 V; and each drawn rotator's local
*     decoupling on vb (Cd_vb, 8 x 8 um of cap_cmim, about 96 fF), one at each section end;
*   - the line: an estimated 2 mm route from the bias block across the slice, four sections of 25 ohm
*     (0.5 mm of 2 um wide metal at about 0.1 ohm/sq) and 100 fF (0.2 fF/um), the loads split equally over
*     the four section ends (Cvb, the line's decoupling, is inside the bias block at the near end);
*   - vtt: rx_term's centre-tap capacitor (2.4 pF, 40 x 40 um cap_cmim) and 5 uA of CTLE base current.
* ---- analysis and prints ----
* op (vb, the iref pin), then two ac sweeps 1 kHz to 100 GHz, 50 points a decade.
*   loop_t_1k_db        |T| at 1 kHz
*   loop_fc_hz          crossover (|T| = 1)
*   loop_pm_deg         phase margin
*   loop_f180_hz        first frequency where the phase falls through -180 deg (the script prints
*                       loop_gm_db only when this exists in the sweep, else it says that there is none)
*   loop_gm_db          gain margin
*   chk_*               the known-answer check's errors and figures
.include $ROOT/benches/models/iref.sp
.include bias_brk.inc

Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Xiref iref vcc 0 iref_src

* DUT: the bias block with its loop broken at Qref's base (x = brk_x, y = vb)
Xbias iref vb vtt vcc vdd 0 brk_x bias_brk
Vinj brk_x vb dc 0 ac 0
Iinj 0 brk_x dc 0 ac 0

* vtt's load
XCtap vtt 0 cap_cmim w=40u l=40u
Ivtt_load vtt 0 5u

* the vb line: four sections from the bias block (vb) to vb1 .. vb4
Rl1 vb vb1 25
Cl1 vb1 0 100f
Rl2 vb1 vb2 25
Cl2 vb2 0 100f
Rl3 vb2 vb3 25
Cl3 vb3 0 100f
Rl4 vb3 vb4 25
Cl4 vb4 0 100f
.subckt vbload vbn vdd nt=12
* a quarter of the slice's tails on vb (nt rule tails)
Vc c 0 1.2
XQt c vbn e 0 npn13G2 Nx=10 m={nt}
XRe e 0 0 rppd w=4u l=2.81u m={nt}
Xon c 0 0 vbn vdd 0 rotator_cell m=8
Xwoff c 0 vdd vbn vdd 0 rotator_cell m=8
Xsoff c vdd 0 vbn vdd 0 rotator_cell m=48
* the drawn rotator's local decoupling on vb (circuits/rotator.sp, Cd_vb: 8 x 8 um of cap_cmim to vss), one
* rotator a section end
XCd_vb vbn 0 cap_cmim w=8u l=8u
.ends vbload
Xld1 vb1 vdd vbload
Xld2 vb2 vdd vbload
Xld3 vb3 vdd vbload
Xld4 vb4 vdd vbload nt=11

* ---- known-answer loop ----
Gchk cy 0 ck2 0 10m
Rchk1 cy 0 1k
Cchk1 cy 0 1p
Vchk cx cy dc 0 ac 0
Ichk 0 cx dc 0 ac 0
Rchk2 cx 0 3k
Cchk2 cx 0 0.5p
Rchk3 cx ck1 1k
Cchk3 ck1 0 1p
Rchk4 ck1 ck2 2k
Cchk4 ck2 0 0.5p
* the same loop cut at its controlled source: the return ratio by definition
Vu u 0 dc 0 ac 1
Gref ry 0 u 0 10m
Rref1 ry 0 1k
Cref1 ry 0 1p
Rref2 ry 0 3k
Cref2 ry 0 0.5p
Rref3 ry r1 1k
Cref3 r1 0 1p
Rref4 r1 r2 2k
Cref4 r2 0 0.5p

.control
set num_threads=1
op
let vb_v = v(vb)
let iref_pin_v = v(iref)
let vb_far_v = v(vb4)
print vb_v vb_far_v iref_pin_v
* run 1: voltage injection
alter Vinj ac = 1
alter Vchk ac = 1
ac dec 50 1k 100g
let tv = -v(vb)/v(brk_x)
let tvc = -v(cy)/v(cx)
let tref = -v(r2)
* run 2: current injection
alter Vinj ac = 0
alter Vchk ac = 0
alter Iinj ac = 1
alter Ichk ac = 1
ac dec 50 1k 100g
let ti = i(Vinj)/(1 - i(Vinj))
let tic = i(Vchk)/(1 - i(Vchk))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tc = (ac1.tvc*tic - 1)/(ac1.tvc + tic + 2)
let tr = ac1.tref
* magnitude (dB) and unwrapped phase (deg)
let t_db = db(tl)
let t_ph = 180/pi*cph(tl)
let c_db = db(tc)
let c_ph = 180/pi*cph(tc)
let r_db = db(tr)
let r_ph = 180/pi*cph(tr)
* the check: error of the injected loop gain against the cut one over the sweep
let chk_err_mag = 100*abs(mag(tc)/mag(tr) - 1)
let chk_err_ph = abs(c_ph - r_ph)
meas ac chk_mag_err_pct max chk_err_mag
meas ac chk_ph_err_deg max chk_err_ph
meas ac chk_fc_hz when c_db=0 fall=1
meas ac chk_ref_fc_hz when r_db=0 fall=1
meas ac chk_phc find c_ph when c_db=0 fall=1
meas ac chk_ref_phc find r_ph when r_db=0 fall=1
let chk_pm_deg = 180 + chk_phc
let chk_ref_pm_deg = 180 + chk_ref_phc
meas ac chk_g180 find c_db when c_ph=-180 fall=1
meas ac chk_ref_g180 find r_db when r_ph=-180 fall=1
let chk_gm_db = -chk_g180
let chk_ref_gm_db = -chk_ref_g180
print chk_pm_deg chk_ref_pm_deg chk_gm_db chk_ref_gm_db
* the bias loop
meas ac loop_t_1k_db find t_db at=1k
meas ac loop_ph_1k_deg find t_ph at=1k
meas ac loop_fc_hz when t_db=0 fall=1
meas ac loop_phc find t_ph when t_db=0 fall=1
let loop_pm_deg = 180 + loop_phc
print loop_pm_deg
meas ac loop_ph_min_deg min t_ph
meas ac loop_f180_hz when t_ph=-180 fall=1
meas ac loop_g180 find t_db when t_ph=-180 fall=1
let loop_gm_db = -loop_g180
print loop_gm_db
* the loop gain every decade, for the header's table
meas ac t_db_1meg find t_db at=1meg
meas ac t_db_10meg find t_db at=10meg
meas ac t_db_100meg find t_db at=100meg
meas ac t_db_1g find t_db at=1g
meas ac t_ph_10meg find t_ph at=10meg
meas ac t_ph_100meg find t_ph at=100meg
meas ac t_ph_1g find t_ph at=1g
wrdata loop.txt t_db t_ph
.endc
.end
