* c2mos unit deck: the clock instance on div2's I and the data instances on a demux12's outputs, driven
* and biased as in the slice: delay, duty cycle, edges, swing, supply currents, operating point, terminal
* voltages (run: benches/unit/run.sh c2mos CORNER)
*
* What is in it (schematic, the blocks of circuits/): bias (iref from benches/models/iref.sp) making vb; a bench
* emitter follower (1 mA ideal tail) standing in for rotator 0's clkbuf (2.5 GHz, 512 mVppd); div2 loaded
* by eight demux12 clock inputs and a 60 fF wire a side; demux12 D0 on (Q, /Q) carrying data from a
* sampler-like source (each side vcc or vcc - 0.25 V behind the sampler's slave latch's 833 ohm collector load, 25 ps
* ramps, a 20 fF wire; moving at T0 + the sampler's clock-to-Q at this corner), the other seven demux12
* static, as load; the clock c2mos (Xck) on I (cip, cin) into the ck pins of 16 deser5 and of div5 (their
* real first two inverters, 10 fF on each of their nodes for the flip-flop clock nets; div5 has two such
* pairs, the second for its retiming flip-flop, 5 fF a node) and the 150 fF wire;
* the two data c2mos (Xd on q0, Xd1 on q1) each into one deser5 d pin (its first two 0.3/0.6u
* inverters) and a 10 fF local wire; each demux12 output a 50 fF wire a side. Each c2mos has its own vcc
* and vdd source, so its currents are read apart.
*
* What it prints:
*   vb_v, in_ck_cm_v, in_ck_vppd, in_d_cm_v, in_d_vppd   vb and the inputs at the c2mos pins (clock: div2's I;
*     data: demux12 D0's q0), common mode and swing
*   vce_pair_max_v, vce_pair_min_v, vbc_pair_max_v, vce_tail_min_v   the clock instance's HBTs over the run

*   pair_cm_v: the CMOS pair's input common mode (clock instance, mean over the run)
*   ck_delay_rise_ps, ck_delay_fall_ps: from the differential crossing at the clock instance's pins to out at
*     vdd/2; ck_duty_pct; ck_rise_10_90_ps, ck_fall_90_10_ps; ck_high_v, ck_low_v; ck_icc_ua, ck_idd_ua
*   data_delay_rise_ps, data_delay_fall_ps (q0 instance, first of each after 6 ns); data_icc_ua, data_idd_ua
*   mosv_*: each sg13_lv device of the three instances against the kit's rating (tools/mosv, by run.sh);
*   vterm_*: the extremes of their CMOS nodes, for reference (tools/vterm)

.option warn=1
Vcc vcc 0 {vcc}
Vccc vccc 0 {vcc}
Vddc vddc 0 {vdd}
Vccd vccd 0 {vcc}
Vddd vddd 0 {vdd}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias
* At slow (cnr 1) the operating point fails from ngspice's own start (gmin and source stepping, then the
* transient's operating point; docs/failures/c2mos-slow-operating-point.md): a starting guess for the bias
* block's two loop nodes lets gmin stepping converge. It moves no solution; the other corners need none.
.if (cnr == 1)
.nodeset v(vb)=0.94 v(iref)=1.73
.endif

*** clock in: 2.5 GHz, CML-level pulse (250 mV a side), 100 ohm a side, 25 ps edges, into the bench
*** emitter follower; ck0p rises through the crossing at T0 = 115 ps
vckp cks_p 0 PULSE({vcc-0.25} {vcc} 100p 25p 25p 175p 400p)
vckn cks_n 0 PULSE({vcc} {vcc-0.25} 100p 25p 25p 175p 400p)
Rckp cks_p ckb_p 100
Rckn cks_n ckb_n 100
XQefp vcc ckb_p ck0p 0 npn13G2 Nx=1
XQefn vcc ckb_n ck0n 0 npn13G2 Nx=1
Iefp ck0p 0 1m
Iefn ck0n 0 1m
Xdiv2 ck0p ck0n cip cin cqp cqn vb vcc 0 div2
Cwip cip 0 60f
Cwin cin 0 60f
Cwqp cqp 0 60f
Cwqn cqn 0 60f

*** data into demux12 D0: sampler-like source, bits of 400 ps (pattern 1011001110001010, repeated; the
*** PWL points follow from it: the ramp over the first 25 ps of each bit), crossing at T0 + clock-to-Q
.param tcq={cnr == 0 ? 27.7p : cnr == 1 ? 33.7p : cnr == 2 ? 30.6p : 22.9p}
.param tD0={102.5p+tcq}
VD0p sD0p 0 pwl( 0p {vcc-0.25} 25p {vcc} 400p {vcc} 425p {vcc-0.25} 800p {vcc-0.25} 825p {vcc}
+ 1600p {vcc} 1625p {vcc-0.25} 2400p {vcc-0.25} 2425p {vcc} 3600p {vcc} 3625p {vcc-0.25} 4800p {vcc-0.25}
+ 4825p {vcc} 5200p {vcc} 5225p {vcc-0.25} 5600p {vcc-0.25} 5625p {vcc} 6000p {vcc} 6025p {vcc-0.25}
+ 6400p {vcc-0.25} r=0 td={tD0} )
VD0n sD0n 0 pwl( 0p {vcc} 25p {vcc-0.25} 400p {vcc-0.25} 425p {vcc} 800p {vcc} 825p {vcc-0.25}
+ 1600p {vcc-0.25} 1625p {vcc} 2400p {vcc} 2425p {vcc-0.25} 3600p {vcc-0.25} 3625p {vcc} 4800p {vcc}
+ 4825p {vcc-0.25} 5200p {vcc-0.25} 5225p {vcc} 5600p {vcc} 5625p {vcc-0.25} 6000p {vcc-0.25} 6025p {vcc}
+ 6400p {vcc} r=0 td={tD0} )
RD0p sD0p dD0p 833
RD0n sD0n dD0n 833
CwD0p dD0p 0 20f
CwD0n dD0n 0 20f
vdh dh 0 {vcc}
vdl dl 0 {vcc-0.25}
XmD0 dD0p dD0n cqp cqn mq0p mq0n mq1p mq1n vb vcc 0 demux12
XmD1 dh dl cin cip l1a l1b l1c l1d vb vcc 0 demux12
XmD2 dh dl cin cip l2a l2b l2c l2d vb vcc 0 demux12
XmD3 dh dl cqn cqp l3a l3b l3c l3d vb vcc 0 demux12
XmE0 dh dl cqp cqn l4a l4b l4c l4d vb vcc 0 demux12
XmE1 dh dl cin cip l5a l5b l5c l5d vb vcc 0 demux12
XmE2 dh dl cin cip l6a l6b l6c l6d vb vcc 0 demux12
XmE3 dh dl cqn cqp l7a l7b l7c l7d vb vcc 0 demux12
Cwq0p mq0p 0 50f
Cwq0n mq0n 0 50f
Cwq1p mq1p 0 50f
Cwq1n mq1n 0 50f

*** DUTs and their loads
* clock instance: the ck pins of 16 deser5 and of div5, and the 150 fF wire estimate
Xck cip cin ck vb vccc vddc 0 c2mos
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
XLd5c ck d5d vddl 0 div5_inv wn=0.6u wp=1.2u
XLd5d d5d d5e vddl 0 div5_inv wn=0.6u wp=1.2u
Cd5d d5d 0 5f
Cd5e d5e 0 5f
* data instances: each into one deser5 d pin (its first two 0.3/0.6u inverters) and a 10 fF local wire
Xd mq0p mq0n dq vb vccd vddd 0 c2mos
Cdw dq 0 10f
XLda dq db vddl 0 deser5_inv wn=0.3u wp=0.6u
XLdb db dc vddl 0 deser5_inv wn=0.3u wp=0.6u
Xd1 mq1p mq1n dq1 vb vccd vddd 0 c2mos
Cdw1 dq1 0 10f
XLda1 dq1 db1 vddl 0 deser5_inv wn=0.3u wp=0.6u
XLdb1 db1 dc1 vddl 0 deser5_inv wn=0.3u wp=0.6u

.control
set num_threads=1
tran 1p 14n 0 2p
let vhv = v(vdd)[1]/2
let v10v = v(vdd)[1]*0.1
let v90v = v(vdd)[1]*0.9
set vh = "$&vhv"
set v10 = "$&v10v"
set v90 = "$&v90v"
write vterm.raw
echo "xck.d1 xck.d2 xck.dp xck.dn xck.st xck.m xck.a xck.i1 xck.i2 ck xd.d1 xd.d2 xd.dp xd.dn xd.st xd.m xd.a xd.i1 xd.i2 dq xd1.d1 xd1.d2 xd1.dp xd1.dn xd1.st xd1.m xd1.a xd1.i1 xd1.i2 dq1" > vterm.nodes
* the expanded netlist (every device with its nodes) and the devices whose terminals are judged (tools/mosv)
listing e > vterm.listing
echo "xck.* xd.* xd1.*" > vterm.devices
let vb_v = v(vb)[1]
let cdif = v(cip)-v(cin)
let ccm = (v(cip)+v(cin))/2
let ddif = v(mq0p)-v(mq0n)
let dcm = (v(mq0p)+v(mq0n))/2
meas tran in_ck_cm_v avg ccm from=6n to=14n
meas tran ckmx max cdif from=6n to=14n
meas tran ckmn min cdif from=6n to=14n
let in_ck_vppd = ckmx - ckmn
meas tran in_d_cm_v avg dcm from=6n to=14n
meas tran dmx max ddif from=6n to=14n
meas tran dmn min ddif from=6n to=14n
let in_d_vppd = dmx - dmn
let vcep = v(xck.cn) - v(xck.e)
let vcen = v(xck.cp) - v(xck.e)
let vbcp = v(cip) - v(xck.cn)
let vbcn = v(cin) - v(xck.cp)
let vcet = v(xck.e) - v(xck.et)
meas tran a1 max vcep from=3n to=14n
meas tran a2 max vcen from=3n to=14n
meas tran b1 min vcep from=3n to=14n
meas tran b2 min vcen from=3n to=14n
meas tran c1 max vbcp from=3n to=14n
meas tran c2 max vbcn from=3n to=14n
meas tran vce_tail_min_v min vcet from=3n to=14n
let vce_pair_max_v = a1
if a2 > a1
  let vce_pair_max_v = a2
end
let vce_pair_min_v = b1
if b2 < b1
  let vce_pair_min_v = b2
end
let vbc_pair_max_v = c1
if c2 > c1
  let vbc_pair_max_v = c2
end
let pcm = (v(xck.dp)+v(xck.dn))/2
meas tran pair_cm_v avg pcm from=6n to=14n
print vb_v in_ck_cm_v in_ck_vppd in_d_cm_v in_d_vppd
print vce_pair_max_v vce_pair_min_v vbc_pair_max_v vce_tail_min_v pair_cm_v
meas tran tin_r when cdif=0 rise=1 td=6n
meas tran tin_f when cdif=0 fall=1 td=6n
meas tran tck_r when v(ck)=$vh rise=1 from=$&tin_r
meas tran tck_f when v(ck)=$vh fall=1 from=$&tin_f
meas tran tck_r2 when v(ck)=$vh rise=2 from=$&tin_r
let ck_delay_rise_ps = (tck_r-tin_r)*1e12
let ck_delay_fall_ps = (tck_f-tin_f)*1e12
let d1 = tck_f-tck_r
if d1 < 0
  let d1 = d1 + (tck_r2-tck_r)
end
let ck_duty_pct = 100*d1/(tck_r2-tck_r)
meas tran t10 when v(ck)=$v10 rise=1 from=$&tin_r
meas tran t90 when v(ck)=$v90 rise=1 from=$&tin_r
meas tran t90f when v(ck)=$v90 fall=1 from=$&tin_f
meas tran t10f when v(ck)=$v10 fall=1 from=$&tin_f
let ck_rise_10_90_ps = (t90-t10)*1e12
let ck_fall_90_10_ps = (t10f-t90f)*1e12
meas tran ck_high_v max v(ck) from=6n to=14n
meas tran ck_low_v min v(ck) from=6n to=14n
meas tran iccc avg i(Vccc) from=6n to=12.4n
meas tran iddc avg i(Vddc) from=6n to=12.4n
let ck_icc_ua = -iccc*1e6
let ck_idd_ua = -iddc*1e6
meas tran din_r when ddif=0 rise=1 td=6n
meas tran din_f when ddif=0 fall=1 td=6n
meas tran dq_r when v(dq)=$vh rise=1 from=$&din_r
meas tran dq_f when v(dq)=$vh fall=1 from=$&din_f
let data_delay_rise_ps = (dq_r-din_r)*1e12
let data_delay_fall_ps = (dq_f-din_f)*1e12
meas tran iccd avg i(Vccd) from=6.4n to=12.8n
meas tran iddd avg i(Vddd) from=6.4n to=12.8n
let data_icc_ua = -iccd*1e6/2
let data_idd_ua = -iddd*1e6/2
print ck_delay_rise_ps ck_delay_fall_ps ck_duty_pct ck_rise_10_90_ps ck_fall_90_10_ps ck_high_v ck_low_v ck_icc_ua ck_idd_ua
print data_delay_rise_ps data_delay_fall_ps data_icc_ua data_idd_ua
.endc
.end
