* c2mos unit deck: clock and data instances, delay, duty cycle, swing, supply currents (benches/unit/run.sh c2mos CORNER)
* ---- supplies (one vcc and one vdd source per instance, so each one's current is read apart) ----
.param vppd=0.3
Vccc vccc 0 {vcc}
Vddc vddc 0 {vdd}
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}
Vddl vddl 0 {vdd}
* vb: ideal 1.0 V until the bias block exists (its vb tracks Vbe; this one does not)
Vb vb 0 1.0
* ---- stimulus at emitter-follower level ----
* The common mode is vcc - 0.15 V - Vbe of the driving emitter follower: Vbe taken from a bench npn13G2
* at 1 mA (diode-connected, fed from its own supply) at the corner's temperature and models.
Vccr vccr 0 {vcc}
Iref vccr qr 1m
XQr qr qr 0 0 npn13G2 Nx=1
Ecm cm 0 vol='{vcc}-0.15-v(qr)'
* clock: 1.25 GHz, vppd differential (0.3 V, then 0.6 V), 30 ps edges, 100 ohm a side
Vcp cps cm pulse({-vppd/4} {vppd/4} 100p 30p 30p 370p 800p)
Vcn cns cm pulse({vppd/4} {-vppd/4} 100p 30p 30p 370p 800p)
Rcp cps ckp 100
Rcn cns ckn 100
* data: 20 bits at 1.25 Gb/s, 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 0 1 1 0, transitions from 1.0 ns + n x 0.8 ns, 30 ps edges
Vdp dps cm pwl(
+ 0p {1*-1*vppd/4} 1000p {1*-1*vppd/4} 1030p {1*1*vppd/4} 1800p {1*1*vppd/4} 1830p {1*-1*vppd/4}
+ 2600p {1*-1*vppd/4} 2630p {1*1*vppd/4} 3400p {1*1*vppd/4} 3430p {1*1*vppd/4} 4200p {1*1*vppd/4}
+ 4230p {1*-1*vppd/4} 5000p {1*-1*vppd/4} 5030p {1*-1*vppd/4} 5800p {1*-1*vppd/4} 5830p {1*1*vppd/4}
+ 6600p {1*1*vppd/4} 6630p {1*1*vppd/4} 7400p {1*1*vppd/4} 7430p {1*1*vppd/4} 8200p {1*1*vppd/4}
+ 8230p {1*-1*vppd/4} 9000p {1*-1*vppd/4} 9030p {1*-1*vppd/4} 9800p {1*-1*vppd/4}
+ 9830p {1*-1*vppd/4} 10600p {1*-1*vppd/4} 10630p {1*1*vppd/4} 11400p {1*1*vppd/4}
+ 11430p {1*-1*vppd/4} 12200p {1*-1*vppd/4} 12230p {1*1*vppd/4} 13000p {1*1*vppd/4}
+ 13030p {1*-1*vppd/4} 13800p {1*-1*vppd/4} 13830p {1*-1*vppd/4} 14600p {1*-1*vppd/4}
+ 14630p {1*1*vppd/4} 15400p {1*1*vppd/4} 15430p {1*1*vppd/4} 16200p {1*1*vppd/4}
+ 16230p {1*-1*vppd/4} )
Vdn dns cm pwl(
+ 0p {-1*-1*vppd/4} 1000p {-1*-1*vppd/4} 1030p {-1*1*vppd/4} 1800p {-1*1*vppd/4}
+ 1830p {-1*-1*vppd/4} 2600p {-1*-1*vppd/4} 2630p {-1*1*vppd/4} 3400p {-1*1*vppd/4}
+ 3430p {-1*1*vppd/4} 4200p {-1*1*vppd/4} 4230p {-1*-1*vppd/4} 5000p {-1*-1*vppd/4}
+ 5030p {-1*-1*vppd/4} 5800p {-1*-1*vppd/4} 5830p {-1*1*vppd/4} 6600p {-1*1*vppd/4}
+ 6630p {-1*1*vppd/4} 7400p {-1*1*vppd/4} 7430p {-1*1*vppd/4} 8200p {-1*1*vppd/4}
+ 8230p {-1*-1*vppd/4} 9000p {-1*-1*vppd/4} 9030p {-1*-1*vppd/4} 9800p {-1*-1*vppd/4}
+ 9830p {-1*-1*vppd/4} 10600p {-1*-1*vppd/4} 10630p {-1*1*vppd/4} 11400p {-1*1*vppd/4}
+ 11430p {-1*-1*vppd/4} 12200p {-1*-1*vppd/4} 12230p {-1*1*vppd/4} 13000p {-1*1*vppd/4}
+ 13030p {-1*-1*vppd/4} 13800p {-1*-1*vppd/4} 13830p {-1*-1*vppd/4} 14600p {-1*-1*vppd/4}
+ 14630p {-1*1*vppd/4} 15400p {-1*1*vppd/4} 15430p {-1*1*vppd/4} 16200p {-1*1*vppd/4}
+ 16230p {-1*-1*vppd/4} )
Rdp dps dp 100
Rdn dns dn 100
* ---- DUTs and their loads ----
* clock instance: the ck pins of 16 deser5 and of div5 (their real first two inverters, 10 fF on each of
* their nodes as the estimate of the flip-flop clock nets) and the 150 fF wire estimate
Xck ckp ckn ck vb vccc vddc 0 c2mos
Cwire ck 0 150f
.subckt ckpin in vddl
Xa in b vddl 0 deser5_inv wn=0.4u wp=0.8u
Xb b c vddl 0 deser5_inv wn=1u wp=2u
Cb b 0 10f
Cc c 0 10f
.ends ckpin
XL1 ck vddl ckpin
XL2 ck vddl ckpin
XL3 ck vddl ckpin
XL4 ck vddl ckpin
XL5 ck vddl ckpin
XL6 ck vddl ckpin
XL7 ck vddl ckpin
XL8 ck vddl ckpin
XL9 ck vddl ckpin
XL10 ck vddl ckpin
XL11 ck vddl ckpin
XL12 ck vddl ckpin
XL13 ck vddl ckpin
XL14 ck vddl ckpin
XL15 ck vddl ckpin
XL16 ck vddl ckpin
XLd5a ck d5b vddl 0 div5_inv wn=0.6u wp=1.2u
XLd5b d5b d5c vddl 0 div5_inv wn=0.8u wp=1.6u
Cd5b d5b 0 10f
Cd5c d5c 0 10f
* data instance: one deser5 d pin (its two 0.3/0.6u inverters) and a 10 fF local wire estimate
Xd dp dn dq vb vccd vddd 0 c2mos
Cdw dq 0 10f
XLda dq db vddl 0 deser5_inv wn=0.3u wp=0.6u
XLdb db dc vddl 0 deser5_inv wn=0.3u wp=0.6u
* ---- analysis and measures, at vppd = 0.3 V and 0.6 V ----
.control
op
* operating point with the inputs at the pulses' first values (inp low): XQp (collector cn) is off
let vce_pair_off = v(xck.cn) - v(xck.e)
let vce_pair_on = v(xck.cp) - v(xck.e)
let vce_tail = v(xck.e) - v(xck.et)
let vbc_pair_on = v(ckn) - v(xck.cp)
let pair_cm_v = (v(xck.dp)+v(xck.dn))/2
print vce_pair_off vce_pair_on vbc_pair_on vce_tail pair_cm_v
foreach vp 0.3 0.6
  alterparam vppd=$vp
  reset
  tran 1p 16n
  let cdif = v(ckp)-v(ckn)
  meas tran tin_r when cdif=0 rise=1 td=6n
  meas tran tin_f when cdif=0 fall=1 td=6n
  meas tran tck_r when v(ck)=0.6 rise=1 td=$&tin_r
  meas tran tck_f when v(ck)=0.6 fall=1 td=$&tin_f
  meas tran tck_r2 when v(ck)=0.6 rise=2 td=$&tin_r
  let ck_delay_rise_ps = (tck_r-tin_r)*1e12
  let ck_delay_fall_ps = (tck_f-tin_f)*1e12
  let d1 = tck_f-tck_r
  if d1 lt 0
    let d1 = d1 + (tck_r2-tck_r)
  end
  let ck_duty_pct = 100*d1/(tck_r2-tck_r)
  meas tran t10 when v(ck)=0.12 rise=1 td=$&tin_r
  meas tran t90 when v(ck)=1.08 rise=1 td=$&tin_r
  let ck_rise_10_90_ps = (t90-t10)*1e12
  meas tran ck_high max v(ck) from=6n to=14n
  meas tran ck_low min v(ck) from=6n to=14n
  meas tran iccc avg i(Vccc) from=6n to=14n
  meas tran iddc avg i(Vddc) from=6n to=14n
  let ck_icc_ua = -iccc*1e6
  let ck_idd_ua = -iddc*1e6
  let ddif = v(dp)-v(dn)
  meas tran din_r when ddif=0 rise=1 td=6n
  meas tran din_f when ddif=0 fall=1 td=6n
  meas tran dq_r when v(dq)=0.6 rise=1 td=$&din_r
  meas tran dq_f when v(dq)=0.6 fall=1 td=$&din_f
  let data_delay_rise_ps = (dq_r-din_r)*1e12
  let data_delay_fall_ps = (dq_f-din_f)*1e12
  meas tran data_high max v(dq) from=6n to=16n
  meas tran data_low min v(dq) from=6n to=16n
  meas tran iccd avg i(Vccd) from=1.8n to=16.2n
  meas tran iddd avg i(Vddd) from=1.8n to=16.2n
  let data_icc_ua = -iccd*1e6
  let data_idd_ua = -iddd*1e6
  echo "vppd_v = $vp"
  print ck_delay_rise_ps ck_delay_fall_ps ck_duty_pct ck_rise_10_90_ps ck_icc_ua ck_idd_ua
  print data_delay_rise_ps data_delay_fall_ps data_icc_ua data_idd_ua
end
.endc
.end
