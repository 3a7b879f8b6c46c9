* ctle unit deck: at each of the four peaking settings (s = 0..3, pk1..pk3 a thermometer code): the operating
* point, the ac gain at DC, 2.5, 5 and 10 GHz and the boost over DC, and the PRBS7 transient through the 7 dB
* stand-in below (Vce extremes of every HBT of the block, the eye at the CTLE's and at cml_buf's output); then
* one transient that steps the lines through the settings 0, 1, 2, 3 (the terminal-voltage check of every
* sg13_lv device, tools/mosv; each step's sel edges and the output common mode's departure and recovery).
* rx_term at the input and cml_buf as load. About 250 to 330 CPU s a corner.
* Figures carry the suffix _sK for setting K. Run: benches/unit/run.sh ctle [tt|slow|slow_cold|fast]

* ---- supplies, reference current, bias ----
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias

* ---- peaking lines: each a DC level through 1 kohm, as a CMOS driver of the logic holds it. ps is the setting
* (alterparam below); with stp = 1 the lines instead step through the settings 0, 1, 2, 3 at 0, 3.5, 7 and
* 10.5 ns (50 ps edges) for the terminal-voltage run. lvk(j) is line k's level in slot j.
.param ps=2 stp=0
.func lv(k,j) {vdd*(((stp*j)+(1-stp)*ps) >= k)}
Vpk1 pk1s 0 pwl(0 {lv(1,0)} 3.5n {lv(1,0)} 3.55n {lv(1,1)} 7n {lv(1,1)} 7.05n {lv(1,2)} 10.5n {lv(1,2)} 10.55n {lv(1,3)})
Vpk2 pk2s 0 pwl(0 {lv(2,0)} 3.5n {lv(2,0)} 3.55n {lv(2,1)} 7n {lv(2,1)} 7.05n {lv(2,2)} 10.5n {lv(2,2)} 10.55n {lv(2,3)})
Vpk3 pk3s 0 pwl(0 {lv(3,0)} 3.5n {lv(3,0)} 3.55n {lv(3,1)} 7n {lv(3,1)} 7.05n {lv(3,2)} 10.5n {lv(3,2)} 10.55n {lv(3,3)})
Rpk1 pk1s pk1 1k
Rpk2 pk2s pk2 1k
Rpk3 pk3s pk3 1k

* ---- stimulus: far end (bench): 800 mVppd into 100 ohm (+-0.4 V open circuit a side), 50 ohm a side,
* 30 ps edges, PRBS7 at 10 Gb/s (140 bits, x^7 + x^6 + 1 from the state 1111111), 200 fF pads; ac-coupled (1 uF,
* bench) so that the pads sit at vtt. The same source carries the ac analysis (0.5 V a side).
Vs_p s_p 0 dc 0 ac 0.5 pwl(
+ 0p 0 50p 0 80p -0.4 650p -0.4 680p 0.4 750p 0.4 780p -0.4 1250p -0.4 1280p 0.4 1450p 0.4
+ 1480p -0.4 1850p -0.4 1880p 0.4 1950p 0.4 1980p -0.4 2050p -0.4 2080p 0.4 2150p 0.4 2180p -0.4
+ 2450p -0.4 2480p 0.4 2850p 0.4 2880p -0.4 3050p -0.4 3080p 0.4 3150p 0.4 3180p -0.4 3450p -0.4
+ 3480p 0.4 3550p 0.4 3580p -0.4 3650p -0.4 3680p 0.4 3850p 0.4 3880p -0.4 4050p -0.4 4080p 0.4
+ 4350p 0.4 4380p -0.4 4450p -0.4 4480p 0.4 4550p 0.4 4580p -0.4 4650p -0.4 4680p 0.4 4750p 0.4
+ 4780p -0.4 4950p -0.4 4980p 0.4 5450p 0.4 5480p -0.4 5550p -0.4 5580p 0.4 5650p 0.4 5680p -0.4
+ 6050p -0.4 6080p 0.4 6350p 0.4 6380p -0.4 6650p -0.4 6680p 0.4 6750p 0.4 6780p -0.4 6950p -0.4
+ 6980p 0.4 7050p 0.4 7080p -0.4 7250p -0.4 7280p 0.4 7450p 0.4 7480p -0.4 7550p -0.4 7580p 0.4
+ 7750p 0.4 7780p -0.4 7850p -0.4 7880p 0.4 7950p 0.4 7980p -0.4 8050p -0.4 8080p 0.4 8250p 0.4
+ 8280p -0.4 8350p -0.4 8380p 0.4 8750p 0.4 8780p -0.4 8850p -0.4 8880p 0.4 9050p 0.4 9080p -0.4
+ 9350p -0.4 9380p 0.4 9550p 0.4 9580p -0.4 9650p -0.4 9680p 0.4 9750p 0.4 9780p -0.4 9950p -0.4
+ 9980p 0.4 10050p 0.4 10080p -0.4 10150p -0.4 10180p 0.4 10450p 0.4 10480p -0.4 10550p -0.4
+ 10580p 0.4 10850p 0.4 10880p -0.4 11050p -0.4 11080p 0.4 11250p 0.4 11280p -0.4 11450p -0.4
+ 11480p 0.4 11550p 0.4 11580p -0.4 11650p -0.4 11680p 0.4 11750p 0.4 11780p -0.4 11850p -0.4
+ 11880p 0.4 11950p 0.4 11980p -0.4 12050p -0.4 12080p 0.4 12750p 0.4 12780p -0.4 13350p -0.4
+ 13380p 0.4 13450p 0.4 13480p -0.4 13950p -0.4 13980p 0.4 15050p 0.4)
Vs_n s_n 0 dc 0 ac 0.5 180 pwl(
+ 0p 0 50p 0 80p 0.4 650p 0.4 680p -0.4 750p -0.4 780p 0.4 1250p 0.4 1280p -0.4 1450p -0.4
+ 1480p 0.4 1850p 0.4 1880p -0.4 1950p -0.4 1980p 0.4 2050p 0.4 2080p -0.4 2150p -0.4 2180p 0.4
+ 2450p 0.4 2480p -0.4 2850p -0.4 2880p 0.4 3050p 0.4 3080p -0.4 3150p -0.4 3180p 0.4 3450p 0.4
+ 3480p -0.4 3550p -0.4 3580p 0.4 3650p 0.4 3680p -0.4 3850p -0.4 3880p 0.4 4050p 0.4 4080p -0.4
+ 4350p -0.4 4380p 0.4 4450p 0.4 4480p -0.4 4550p -0.4 4580p 0.4 4650p 0.4 4680p -0.4 4750p -0.4
+ 4780p 0.4 4950p 0.4 4980p -0.4 5450p -0.4 5480p 0.4 5550p 0.4 5580p -0.4 5650p -0.4 5680p 0.4
+ 6050p 0.4 6080p -0.4 6350p -0.4 6380p 0.4 6650p 0.4 6680p -0.4 6750p -0.4 6780p 0.4 6950p 0.4
+ 6980p -0.4 7050p -0.4 7080p 0.4 7250p 0.4 7280p -0.4 7450p -0.4 7480p 0.4 7550p 0.4 7580p -0.4
+ 7750p -0.4 7780p 0.4 7850p 0.4 7880p -0.4 7950p -0.4 7980p 0.4 8050p 0.4 8080p -0.4 8250p -0.4
+ 8280p 0.4 8350p 0.4 8380p -0.4 8750p -0.4 8780p 0.4 8850p 0.4 8880p -0.4 9050p -0.4 9080p 0.4
+ 9350p 0.4 9380p -0.4 9550p -0.4 9580p 0.4 9650p 0.4 9680p -0.4 9750p -0.4 9780p 0.4 9950p 0.4
+ 9980p -0.4 10050p -0.4 10080p 0.4 10150p 0.4 10180p -0.4 10450p -0.4 10480p 0.4 10550p 0.4
+ 10580p -0.4 10850p -0.4 10880p 0.4 11050p 0.4 11080p -0.4 11250p -0.4 11280p 0.4 11450p 0.4
+ 11480p -0.4 11550p -0.4 11580p 0.4 11650p 0.4 11680p -0.4 11750p -0.4 11780p 0.4 11850p 0.4
+ 11880p -0.4 11950p -0.4 11980p 0.4 12050p 0.4 12080p -0.4 12750p -0.4 12780p 0.4 13350p 0.4
+ 13380p -0.4 13450p -0.4 13480p 0.4 13950p 0.4 13980p -0.4 15050p -0.4)
Rs_p s_p st_p 50
Rs_n s_n st_n 50
Ctx_p st_p 0 200f
Ctx_n st_n 0 200f
Cac_p st_p ch_p 1u
Cac_n st_n ch_n 1u

* ---- lossy channel stand-in (bench): 16 T sections of a 50 ohm line (12.5 ps each, 200 ps in all) with
* series skin branch (0.3 ohm + 4 ohm || 0.212 nH) and shunt dielectric branch (0.11 pF + 45.5 ohm);
* loss 0.4 dB at DC, 3.4 dB at 2.5 GHz, 7.0 dB at 5 GHz, 14.1 dB at 10 GHz (ABCD calculation, printed
* below from the ac run as chan_loss_*). Not the project's channel model: a stand-in of the same loss.
.subckt chan_sec a b
Ra a a1 0.15
Rsa a1 a2 2
Lsa a1 a2 0.106n
La a2 m 0.3125n
Cm m 0 0.25p
Cd m md 0.11p
Rd md 0 45.5
Lb m b2 0.3125n
Rsb b2 b1 2
Lsb b2 b1 0.106n
Rb b1 b 0.15
.ends chan_sec
.subckt chan_standin a b
X1 a n1 chan_sec
X2 n1 n2 chan_sec
X3 n2 n3 chan_sec
X4 n3 n4 chan_sec
X5 n4 n5 chan_sec
X6 n5 n6 chan_sec
X7 n6 n7 chan_sec
X8 n7 n8 chan_sec
X9 n8 n9 chan_sec
X10 n9 n10 chan_sec
X11 n10 n11 chan_sec
X12 n11 n12 chan_sec
X13 n12 n13 chan_sec
X14 n13 n14 chan_sec
X15 n14 n15 chan_sec
X16 n15 b chan_sec
.ends chan_standin
Xch_p ch_p padp chan_standin
Xch_n ch_n padn chan_standin

* ---- DUT with its real neighbours ----
Xterm padp padn vtt vcc 0 rx_term
* the CTLE's supply through its own ammeter
Vm_ctle vcc vcc_ctle 0
Vm_ctle_vdd vdd vdd_ctle 0
Xctle padp padn outp outn pk1 pk2 pk3 vb vcc_ctle vdd_ctle 0 ctle
* the real next stage, with the data bus estimate on its output (8 x 12 fF sampler inputs + 80 fF wire)
Xbuf outp outn bp bn vb vcc 0 cml_buf
Cbus_p bp 0 176f
Cbus_n bn 0 176f

.option warn=1
.control
foreach ks 0 1 2 3
alterparam ps = $ks
reset
echo setting $ks:
op
let ctle_in_cm_s$ks = (v(padp)+v(padn))/2
let vcc_minus_out_cm_s$ks = v(vcc) - (v(outp)+v(outn))/2
let i_ctle_ma_s$ks = i(Vm_ctle)*1e3
let i_ctle_vdd_ua_s$ks = i(Vm_ctle_vdd)*1e6
* the selected pair's input device and tail; every off pair's tail (its emitters float up to the input's
* level less a Vbe at leakage current)
let vce_qin_op_s$ks = v(outn) - v(xctle.xp{$ks}.e_p)
let vce_qt_op_s$ks = v(xctle.xp{$ks}.e_p) - v(xctle.xp{$ks}.et_p)
let vce_qt_off_op_max_s$ks = 0
let vce_qin_off_op_min_s$ks = 10
foreach j 0 1 2 3
  if $j <> $ks
    let vt = v(xctle.xp{$j}.e_p) - v(xctle.xp{$j}.et_p)
    let vq = v(outn) - v(xctle.xp{$j}.e_p)
    if vt > vce_qt_off_op_max_s$ks
      let vce_qt_off_op_max_s$ks = vt
    end
    if vq < vce_qin_off_op_min_s$ks
      let vce_qin_off_op_min_s$ks = vq
    end
  end
end
* the tail switches: drain of the selected pair's (on) and of an off pair's
let vds_sw_on_mv_s$ks = v(xctle.xp{$ks}.es_p)*1e3
print ctle_in_cm_s$ks vcc_minus_out_cm_s$ks i_ctle_ma_s$ks i_ctle_vdd_ua_s$ks vce_qin_op_s$ks vce_qt_op_s$ks vce_qt_off_op_max_s$ks vce_qin_off_op_min_s$ks vds_sw_on_mv_s$ks
ac dec 50 10meg 100g
let gdb = db((v(outp)-v(outn))/(v(padp)-v(padn)))
let gain_dc_db = 1e30
let gain_2g5_db = 1e30
let gain_5g_db = 1e30
let gain_10g_db = 1e30
meas ac gain_dc_db find gdb at=10meg
meas ac gain_2g5_db find gdb at=2.5g
meas ac gain_5g_db find gdb at=5g
meas ac gain_10g_db find gdb at=10g
meas ac gain_peak_db max gdb
if gain_dc_db > 1e29 | gain_2g5_db > 1e29 | gain_5g_db > 1e29 | gain_10g_db > 1e29
  echo ERROR: an ac measurement failed at setting $ks
  quit 1
end
let gain_dc_db_s$ks = gain_dc_db
let boost_2g5_db_s$ks = gain_2g5_db - gain_dc_db
let boost_5g_db_s$ks = gain_5g_db - gain_dc_db
let boost_10g_db_s$ks = gain_10g_db - gain_dc_db
let gain_peak_db_s$ks = gain_peak_db
print gain_dc_db_s$ks boost_2g5_db_s$ks boost_5g_db_s$ks boost_10g_db_s$ks gain_peak_db_s$ks
* the same far end through pads, stand-in, CTLE: gain to the CTLE output
let cdb = db(2*(v(outp)-v(outn))/(v(s_p)-v(s_n)))
meas ac linkctle_dc_db find cdb at=10meg
meas ac linkctle_2g5_db find cdb at=2.5g
meas ac linkctle_5g_db find cdb at=5g
let linkctle_dc_db_s$ks = linkctle_dc_db
let linkctle_2g5_db_s$ks = linkctle_2g5_db
let linkctle_5g_db_s$ks = linkctle_5g_db
print linkctle_dc_db_s$ks linkctle_2g5_db_s$ks linkctle_5g_db_s$ks
if $ks = 2
* loss from the far end's open-circuit voltage (halved) to the pads: tx pads, stand-in, rx pads
  let ldb = -db(2*(v(padp)-v(padn))/(v(s_p)-v(s_n)))
  meas ac link_loss_2g5_db find ldb at=2.5g
  meas ac link_loss_5g_db find ldb at=5g
  meas ac link_loss_10g_db find ldb at=10g
end
* ---- transient: PRBS7 through the stand-in ----
tran 1p 14.1n
* every HBT of the block: the four pairs' input devices and tails, both sides, from 1 ns on: the largest Vce
* over all of them; the smallest over the selected pair's (an off pair's devices carry no current)
let vce_max = 0
let vce_min = 10
foreach j 0 1 2 3
  let va = v(outn) - v(xctle.xp{$j}.e_p)
  let vb2 = v(outp) - v(xctle.xp{$j}.e_n)
  let vc = v(xctle.xp{$j}.e_p) - v(xctle.xp{$j}.et_p)
  let vd = v(xctle.xp{$j}.e_n) - v(xctle.xp{$j}.et_n)
  meas tran m1 max va from=1n to=14n
  meas tran m2 max vb2 from=1n to=14n
  meas tran m3 max vc from=1n to=14n
  meas tran m4 max vd from=1n to=14n
  meas tran n1 min va from=1n to=14n
  meas tran n2 min vb2 from=1n to=14n
  meas tran n3 min vc from=1n to=14n
  meas tran n4 min vd from=1n to=14n
  let vce_max = max(vce_max, m1)
  let vce_max = max(vce_max, m2)
  let vce_max = max(vce_max, m3)
  let vce_max = max(vce_max, m4)
  if $j = $ks
    let vce_min = min(vce_min, n1)
    let vce_min = min(vce_min, n2)
    let vce_min = min(vce_min, n3)
    let vce_min = min(vce_min, n4)
  end
end
let vce_max_s$ks = vce_max
let vce_on_min_s$ks = vce_min
print vce_max_s$ks vce_on_min_s$ks
linearize v(outp) v(outn) v(bp) v(bn) v(padp) v(padn)
let vd_pad = v(padp) - v(padn)
let vd_ctle = v(outp) - v(outn)
let vd_buf = v(bp) - v(bn)
meas tran pad_vppd pp vd_pad from=3n to=14n
meas tran ctle_vppd pp vd_ctle from=3n to=14n
let pad_vppd_s$ks = pad_vppd
let ctle_vppd_s$ks = ctle_vppd
print pad_vppd_s$ks ctle_vppd_s$ks
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1
* eye at the CTLE output and at cml_buf's output: for each delay dd (ps) from the far end's bit centre,
* the worst one and the worst zero over bits 30..129 (100 bits); height = their sum, width = the delays
* (2 ps steps, 180 to 518 ps) with height > 0
let nsig = 0
while nsig < 2
  if nsig = 0
    let vs = vd_ctle
  else
    let vs = vd_buf
  end
  let ebest = -10
  let dbest = 0
  let nopen = 0
  let dd = 180
  while dd < 520
    let mn1 = 10
    let mn0 = 10
    let k = 30
    while k < 130
      let vv = vs[65 + 100*k + dd]
      if bits[k] > 0.5
        if vv < mn1
          let mn1 = vv
        end
      else
        if -vv < mn0
          let mn0 = -vv
        end
      end
      let k = k + 1
    end
    let e = mn1 + mn0
    if e > 0
      let nopen = nopen + 1
    end
    if e > ebest
      let ebest = e
      let dbest = dd
    end
    let dd = dd + 2
  end
  let eye_height_mv = ebest*1000
  let eye_width_ps = nopen*2
  let eye_delay_ps = dbest
  if nsig = 0
    echo ctle output:
    let ctle_eye_height_mv_s$ks = eye_height_mv
    let ctle_eye_width_ps_s$ks = eye_width_ps
    let ctle_eye_delay_ps_s$ks = eye_delay_ps
    print ctle_eye_height_mv_s$ks ctle_eye_width_ps_s$ks ctle_eye_delay_ps_s$ks
  else
    let buf_eye_height_mv_s$ks = eye_height_mv
    let buf_eye_width_ps_s$ks = eye_width_ps
    let buf_eye_delay_ps_s$ks = eye_delay_ps
    print buf_eye_height_mv_s$ks buf_eye_width_ps_s$ks buf_eye_delay_ps_s$ks
  end
  let nsig = nsig + 1
end
end
* ---- the lines stepped through the settings 0, 1, 2, 3 (3.5 ns each) with the PRBS running: terminal
* voltages of every sg13_lv device of the block (tools/mosv, by benches/unit/run.sh), Vce of every HBT ----
alterparam stp = 1
reset
echo stepped settings:
tran 1p 14.1n
let vce_max = 0
foreach j 0 1 2 3
  let va = v(outn) - v(xctle.xp{$j}.e_p)
  let vb2 = v(outp) - v(xctle.xp{$j}.e_n)
  let vc = v(xctle.xp{$j}.e_p) - v(xctle.xp{$j}.et_p)
  let vd = v(xctle.xp{$j}.e_n) - v(xctle.xp{$j}.et_n)
  let vce_max = max(vce_max, vecmax(va))
  let vce_max = max(vce_max, vecmax(vb2))
  let vce_max = max(vce_max, vecmax(vc))
  let vce_max = max(vce_max, vecmax(vd))
end
let vce_max_stepped = vce_max
* the output common mode 3 ns into each slot (settled) and the supply current there
let cmo = v(vcc) - (v(outp)+v(outn))/2
meas tran cm_step0 avg cmo from=2.5n to=3.5n
meas tran cm_step1 avg cmo from=6n to=7n
meas tran cm_step2 avg cmo from=9.5n to=10.5n
meas tran cm_step3 avg cmo from=13n to=14n
print vce_max_stepped
* each step's transient (the line's edge starts at tj): when the selected pair's sel line falls and the next
* one's rises through vdd/2 (after tj), the output common mode's largest departure from the next slot's
* settled level while the decoder hands the current from one pair to the next, and the last time after tj
* that it is more than 20 mV and 5 mV away (-1: never; the PRBS leaves 5 to 10 mV pp of ripple on it)
let vh = v(vdd)[0]/2
foreach j 1 2 3
  let tj = 3.5e-9*$j
  let te = tj + 2.5e-9
  let jp = $j - 1
  set jp = "$&jp"
  meas tran toff when v(xctle.sel$jp)=$&vh fall=1 from=$&tj to=$&te
  meas tran ton when v(xctle.sel$j)=$&vh rise=1 from=$&tj to=$&te
  let sel_off_ps_step$j = (toff - tj)*1e12
  let sel_on_ps_step$j = (ton - tj)*1e12
  let dev = abs(cmo - cm_step$j)
  meas tran glitch max dev from=$&tj to=$&te
  let cm_glitch_mv_step$j = glitch*1e3
  let cm_settle20_ps_step$j = -1
  if glitch > 0.02
    meas tran tset20 when dev=0.02 fall=last from=$&tj to=$&te
    let cm_settle20_ps_step$j = (tset20 - tj)*1e12
  end
  let cm_settle5_ps_step$j = -1
  if glitch > 0.005
    meas tran tset5 when dev=0.005 fall=last from=$&tj to=$&te
    let cm_settle5_ps_step$j = (tset5 - tj)*1e12
  end
  print sel_off_ps_step$j sel_on_ps_step$j cm_glitch_mv_step$j cm_settle20_ps_step$j cm_settle5_ps_step$j
end
write vterm.raw
echo "xctle.pk1 xctle.pk2 xctle.pk3 xctle.pk1_n xctle.pk2_n xctle.pk3_n xctle.sel0 xctle.sel1 xctle.sel2 xctle.sel3 xctle.xp0.es_p xctle.xp0.es_n xctle.xp1.es_p xctle.xp1.es_n xctle.xp2.es_p xctle.xp2.es_n xctle.xp3.es_p xctle.xp3.es_n" > vterm.nodes
listing e > vterm.listing
echo "xctle.*" > vterm.devices
.endc
.end
