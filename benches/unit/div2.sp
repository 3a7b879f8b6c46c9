* div2 unit deck: divide the 2.5 GHz clock by 2 into the load of eight demux12 clock inputs
*
* What it prints (run: benches/unit/run.sh div2 [CORNER]):
*   i_dut_ma            the div2's supply current, mA
*   vb_v                the tail base line used by the bench
*   i_tail_latch_ma, i_tail_ef_ma  a latch tail's and a follower tail's current
*   ck_cm_v, ck_vppd    the input clock at the div2's pins
*   cck_ff              clock-input capacitance per side at 5 GHz (operating point, ckp low)
*   fi_ghz, fq_ghz      the frequency of I and Q (mean over 4 periods)
*   iq_ps, iq_deg       I rising zero crossing to the next Q rising zero crossing, in ps and degrees
*   i_cm_v, i_vppd, q_cm_v, q_vppd   the outputs at the loaded pins
*   i_tr_ps, q_tr_ps    20-80% rise time of ip-in and qp-qn (differential)
*   tci_ps              ckp rising zero crossing (pins) to the I zero crossing that follows
*   tcq_ps              ckp falling zero crossing (pins) to the Q zero crossing that follows
*   t_first_ps          the first time |ip-in| reaches 0.1 V after t = 0 (start-up from the operating point)
*   vce_max_v, vbc_max_v  largest Vce (limit 1.6 V) and base-collector forward bias of the div2's HBTs
*                       over the run, which starts at the operating point
*   vc_tail_min_v       the lowest collector voltage of the tails over that run (bias.sp asks 0.45 V)

*** supplies and bias ***
.option warn=1
vvcc vcc 0 {vcc}
vvccd vccd 0 {vcc}
* vb: the bias block's rule (circuits/bias.sp): Vbe of a reference npn13G2 (Nx=1) at iref = 100 uA
* plus iref x Rref (2.0 kohm rppd), buffered by an ideal source (the bias block's beta helper stands
* here); about 0.99 V at tt, and it moves over the corners as the bias block's vb does.
.include $ROOT/benches/models/iref.sp
Xiref ref vcc 0 iref_src
XQref ref ref eref 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1u l=7.515u b=0
Evb vb 0 ref 0 1

*** clock in: 2.5 GHz, CML-level pulse (250 mV a side), 100 ohm a side, 25 ps edges, into a bench
*** emitter follower (1 mA ideal tail) standing in for rotator 0's clock buffer: emitter-follower level
.param tck=400p tr=25p
vckp cks_p 0 PULSE({vcc-0.25} {vcc} 100p {tr} {tr} {tck/2-tr} {tck})
vckn cks_n 0 PULSE({vcc} {vcc-0.25} 100p {tr} {tr} {tck/2-tr} {tck})
Rckp cks_p ckb_p 100
Rckn cks_n ckb_n 100
XQefp vcc ckb_p cke_p 0 npn13G2 Nx=1
XQefn vcc ckb_n cke_n 0 npn13G2 Nx=1
Iefp cke_p 0 1m
Iefn cke_n 0 1m
* 0 V sources at the clock pins: their current is the pins' current (ac drive for the clock's capacitance)
vckmp cke_p ckp dc 0 ac 0
vckmn cke_n ckn dc 0 ac 0

*** DUT ***
XDUT ckp ckn ip in qp qn vb vccd 0 div2

*** loads: four demux12 clock inputs on I and four on Q (the demux12 itself, data inputs held static at
*** CML top level), a 60 fF wire a side on each output (wire estimate), and a c2mos input stand-in
*** (npn13G2 Nx=1 pair at 0.2 mA, 1 kohm loads to vcc - 0.5 V, so that its off side keeps its Vce
*** under 1.6 V) on I
vdh dh 0 {vcc}
vdl dl 0 {vcc-0.3}
XLi1 dh dl ip in li1a li1b li1c li1d vb vcc 0 demux12
XLi2 dh dl ip in li2a li2b li2c li2d vb vcc 0 demux12
XLi3 dh dl ip in li3a li3b li3c li3d vb vcc 0 demux12
XLi4 dh dl ip in li4a li4b li4c li4d vb vcc 0 demux12
XLq1 dh dl qp qn lq1a lq1b lq1c lq1d vb vcc 0 demux12
XLq2 dh dl qp qn lq2a lq2b lq2c lq2d vb vcc 0 demux12
XLq3 dh dl qp qn lq3a lq3b lq3c lq3d vb vcc 0 demux12
XLq4 dh dl qp qn lq4a lq4b lq4c lq4d vb vcc 0 demux12
Cwip ip 0 60f
Cwin in 0 60f
Cwqp qp 0 60f
Cwqn qn 0 60f
vcl vcl 0 {vcc-0.5}
XLcp lca ip lce 0 npn13G2 Nx=1
XLcn lcb in lce 0 npn13G2 Nx=1
ILc lce 0 0.2m
RLca vcl lca 1k
RLcb vcl lcb 1k

.control
set wr_singlescale
op
let i_dut_ma = -i(vvccd)*1e3
let vb_v = v(vb)
let i_tail_latch_ma = @q.xdut.xm.xqtail.qnpn13g2[ic]*1e3
let i_tail_ef_ma = @q.xdut.xfip.xqt.qnpn13g2[ic]*1e3
print i_dut_ma vb_v i_tail_latch_ma i_tail_ef_ma
* clock-input capacitance per side at 5 GHz, differential drive at the pins (operating point: ckp low)
alter vckmp acmag=0.5
alter vckmn acmag=0.5
alter vckmn acphase=180
ac lin 1 5e9 5e9
let cck_ff = imag(i(vckmp)/v(ckp))/(2*pi*5e9)*1e15
print cck_ff
alter vckmp acmag=0
alter vckmn acmag=0
tran 0.5p 6.0n 0 2p
let vck = v(ckp)-v(ckn)
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
meas tran ck_cm avg v(ckp) from=1.3125n to=1.7125n > /dev/null
meas tran ck_max max vck from=1.3n to=1.7n > /dev/null
meas tran ck_min min vck from=1.3n to=1.7n > /dev/null
let ck_cm_v = ck_cm
let ck_vppd = ck_max - ck_min
let avi = abs(vi)
let t_first = 1
meas tran t_first when avi=0.1 cross=1 > /dev/null
let t_first_ps = t_first*1e12
* periods and I/Q spacing after 1.5 ns
meas tran ti1 when vi=0 rise=1 td=1.5n > /dev/null
meas tran ti5 when vi=0 rise=5 td=1.5n > /dev/null
meas tran tq1 when vq=0 rise=1 td=1.5n > /dev/null
meas tran tq5 when vq=0 rise=5 td=1.5n > /dev/null
let fi_ghz = 4/(ti5 - ti1)*1e-9
let fq_ghz = 4/(tq5 - tq1)*1e-9
meas tran tqa when vq=0 rise=1 from=$&ti1 > /dev/null
let iq_ps = (tqa - ti1)*1e12
let iq_deg = (tqa - ti1)/((ti5 - ti1)/4)*360
let vicm = (v(ip)+v(in))/2
let vqcm = (v(qp)+v(qn))/2
let tend = ti5
meas tran i_cm avg vicm from=$&ti1 to=$&tend > /dev/null
meas tran i_max max vi from=$&ti1 to=$&tend > /dev/null
meas tran i_min min vi from=$&ti1 to=$&tend > /dev/null
meas tran q_cm avg vqcm from=$&ti1 to=$&tend > /dev/null
meas tran q_max max vq from=$&ti1 to=$&tend > /dev/null
meas tran q_min min vq from=$&ti1 to=$&tend > /dev/null
let i_cm_v = i_cm
let q_cm_v = q_cm
let i_vppd = i_max - i_min
let q_vppd = q_max - q_min
let i20 = i_min + 0.2*i_vppd
let i80 = i_min + 0.8*i_vppd
let q20 = q_min + 0.2*q_vppd
let q80 = q_min + 0.8*q_vppd
meas tran i_tr trig vi val=$&i20 rise=1 td=1.5n targ vi val=$&i80 rise=1 td=1.5n > /dev/null
meas tran q_tr trig vq val=$&q20 rise=1 td=1.5n targ vq val=$&q80 rise=1 td=1.5n > /dev/null
let i_tr_ps = i_tr*1e12
let q_tr_ps = q_tr*1e12
* clock-to-output: the clock crossing just before each output crossing
let tc1 = ti1 - 150e-12
meas tran tcr when vck=0 rise=1 from=$&tc1 > /dev/null
let tci_ps = (ti1 - tcr)*1e12
let tc2 = tqa - 150e-12
meas tran tcf when vck=0 fall=1 from=$&tc2 > /dev/null
let tcq_ps = (tqa - tcf)*1e12
print ck_cm_v ck_vppd fi_ghz fq_ghz iq_ps iq_deg i_cm_v i_vppd q_cm_v q_vppd i_tr_ps q_tr_ps tci_ps tcq_ps t_first_ps
* Vce and base-collector bias of every HBT of the div2 over the run
let vce_max_v = 0
let vbc_max_v = -1
let vbc_tail_v = -1
* latch xdut.xm
let ed = v(xdut.xm.ed)
let eh = v(xdut.xm.eh)
let ec = v(xdut.xm.ec)
let et = v(xdut.xm.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.mn)-ed) + abs(vce_max_v - vecmax(v(xdut.mn)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.mp)-ed) + abs(vce_max_v - vecmax(v(xdut.mp)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.mn)-eh) + abs(vce_max_v - vecmax(v(xdut.mn)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.mp)-eh) + abs(vce_max_v - vecmax(v(xdut.mp)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sn)-v(xdut.mn)) + abs(vbc_max_v - vecmax(v(xdut.sn)-v(xdut.mn))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sp)-v(xdut.mp)) + abs(vbc_max_v - vecmax(v(xdut.sp)-v(xdut.mp))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mp)-v(xdut.mn)) + abs(vbc_max_v - vecmax(v(xdut.mp)-v(xdut.mn))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mn)-v(xdut.mp)) + abs(vbc_max_v - vecmax(v(xdut.mn)-v(xdut.mp))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-ed) + abs(vbc_max_v - vecmax(v(ckp)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-eh) + abs(vbc_max_v - vecmax(v(ckn)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* latch xdut.xs
let ed = v(xdut.xs.ed)
let eh = v(xdut.xs.eh)
let ec = v(xdut.xs.ec)
let et = v(xdut.xs.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.sn)-ed) + abs(vce_max_v - vecmax(v(xdut.sn)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.sp)-ed) + abs(vce_max_v - vecmax(v(xdut.sp)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.sn)-eh) + abs(vce_max_v - vecmax(v(xdut.sn)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.sp)-eh) + abs(vce_max_v - vecmax(v(xdut.sp)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mp)-v(xdut.sn)) + abs(vbc_max_v - vecmax(v(xdut.mp)-v(xdut.sn))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mn)-v(xdut.sp)) + abs(vbc_max_v - vecmax(v(xdut.mn)-v(xdut.sp))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sp)-v(xdut.sn)) + abs(vbc_max_v - vecmax(v(xdut.sp)-v(xdut.sn))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sn)-v(xdut.sp)) + abs(vbc_max_v - vecmax(v(xdut.sn)-v(xdut.sp))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-ed) + abs(vbc_max_v - vecmax(v(ckn)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-eh) + abs(vbc_max_v - vecmax(v(ckp)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* follower xdut.xfip
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(ip)) + abs(vce_max_v - vecmax(v(vccd)-v(ip))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xfip.ct)-v(xdut.xfip.et)) + abs(vce_max_v - vecmax(v(xdut.xfip.ct)-v(xdut.xfip.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mp)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.mp)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xfip.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xfip.ct))))/2
* follower xdut.xfin
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(in)) + abs(vce_max_v - vecmax(v(vccd)-v(in))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xfin.ct)-v(xdut.xfin.et)) + abs(vce_max_v - vecmax(v(xdut.xfin.ct)-v(xdut.xfin.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.mn)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.mn)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xfin.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xfin.ct))))/2
* follower xdut.xfqp
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(qp)) + abs(vce_max_v - vecmax(v(vccd)-v(qp))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xfqp.ct)-v(xdut.xfqp.et)) + abs(vce_max_v - vecmax(v(xdut.xfqp.ct)-v(xdut.xfqp.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sp)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.sp)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xfqp.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xfqp.ct))))/2
* follower xdut.xfqn
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(qn)) + abs(vce_max_v - vecmax(v(vccd)-v(qn))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xfqn.ct)-v(xdut.xfqn.et)) + abs(vce_max_v - vecmax(v(xdut.xfqn.ct)-v(xdut.xfqn.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.sn)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.sn)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xfqn.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xfqn.ct))))/2
let vc_tail_min_v = v(vb)[0] - vbc_tail_v
print vce_max_v vbc_max_v vc_tail_min_v
.endc
.end
