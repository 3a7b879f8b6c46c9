* clkbuf unit deck: swing, common mode, edges, duty cycle and delay into two samplers and div2
* Run: benches/unit/run.sh clkbuf [tt|slow|slow_cold|fast]
*
* What it prints (case a: the rotator's full output, 300 mV a side; case b: a reduced input, 150 mV a side):
*   i_vcc_ma            the clock buffer's supply current (average over a period, case a), mA
*   vb_v                the tail base line (from the bias block)
*   in_cm_v             the input common mode (case a)
*   ck_cm_v             the output common mode (mean of (ckp + ckn) / 2 over a period), case a
*   ck_vppd             the output's differential peak-to-peak swing, case a (contract: 400 to 600 mV)
*   ck_rise_ps, ck_fall_ps   differential 20-80 % edges of ckp - ckn at the samplers' pins, case a
*   ck_duty_pct         share of the period with ckp above ckn (differential), case a
*   delay_ps            input zero crossing to output zero crossing (rising), case a
*   ck_vppd_b, ck_duty_pct_b, delay_ps_b   the same for case b
*   vce_max_v           the largest Vce of the clock buffer's HBTs over case a's transient (limit 1.6 V)
*   vce_min_v           the smallest (saturation margin)

*** supplies and bias (the bias block; iref from benches/models/iref.sp) ***
.option warn=1
Vvcc vcc 0 {vcc}
Vvcc_s vcc_s 0 {vcc}
Vvdd vdd 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias

*** stimulus: a Thevenin equivalent of the rotator's output, 2.5 GHz ***
* each side between vcc and vcc - amp, 25 ps 20-80 % edges at the source, through 375 ohm (the rotator's
* load) with 130 fF per side (the rotator's summing node: eight pair collectors, 100 fF interpolation
* cap, 15 fF wire): about 50 ps of time constant, as the rotator's own output.
* The clock starts at ts from the common mode (differential zero), so that the operating point holds
* both input devices at half current: the HBT model's self-heating (about 5 ns thermal time constant
* for Nx=1) then starts from the clock's average, not from one side's full current. (A start from one
* static side puts ~8 K between the pair's devices and skews the duty cycle by ~0.3 % for ~20 ns.)
* Each side = CM + (amp/2) (P1 - P2): P1 is high in the first half-periods, P2 in the second ones.
.param amp=0.3 tr0=41.67p pw0={200p-tr0} ts=100p
Vscm s_cm vcc_s {-amp/2}
Vsp1 s_p1 s_cm PULSE(0 {amp/2} {ts} {tr0} {tr0} {pw0} 400p)
Vsp2 s_p s_p1 PULSE(0 {-amp/2} {ts+200p} {tr0} {tr0} {pw0} 400p)
Vsn1 s_n1 s_cm PULSE(0 {-amp/2} {ts} {tr0} {tr0} {pw0} 400p)
Vsn2 s_n s_n1 PULSE(0 {amp/2} {ts+200p} {tr0} {tr0} {pw0} 400p)
Rsp s_p inp 375
Rsn s_n inn 375
Cinp inp 0 130f
Cinn inn 0 130f

*** DUT ***
Xb inp inn ckp ckn vb vcc vss_b clkbuf
Vss_b vss_b 0 0

*** load: two samplers (data held static), div2's clock input as an estimate ***
* sampler 0 clocked by ckp rising, sampler 2 by ckn rising (their clock pins crossed), as in the slice
Vdp dp 0 {vcc}
Vdn dn 0 {vcc-0.3}
Xs0 dp dn ckp ckn q0p q0n vb vcc 0 sampler
Xs2 dp dn ckn ckp q2p q2n vb vcc 0 sampler
* div2 clock input (rotator 0's buffer drives it): estimate 20 fF a side
Cdiv2_p ckp 0 20f
Cdiv2_n ckn 0 20f

.control
set noaskquit
op
let vb_v = v(vb)
let in_cm_v = (v(inp) + v(inn))/2
print vb_v in_cm_v
* case a: full input
tran 0.5p 2.0n 0 1p
let din = v(inp) - v(inn)
let dck = v(ckp) - v(ckn)
let cmck = (v(ckp) + v(ckn))/2
meas tran ibuf avg i(vss_b) from=1.2n to=1.6n > /dev/null
let i_vcc_ma = ibuf*1e3
meas tran ck_cm_v avg cmck from=1.2n to=1.6n > /dev/null
meas tran ckmax max dck from=1.2n to=1.6n > /dev/null
meas tran ckmin min dck from=1.2n to=1.6n > /dev/null
let ck_vppd = ckmax - ckmin
let lo20 = ckmin + 0.2*ck_vppd
let hi80 = ckmin + 0.8*ck_vppd
* each edge from its own start: the 80 % (20 %) point that follows the first 20 % (80 %) crossing after
* 1.2 ns, so that an edge already under way at 1.2 ns is not measured from its middle
meas tran ck_r20 when dck=$&lo20 rise=1 td=1.2n > /dev/null
meas tran ck_r80 when dck=$&hi80 rise=1 from=ck_r20 > /dev/null
meas tran ck_f80 when dck=$&hi80 fall=1 td=1.2n > /dev/null
meas tran ck_f20 when dck=$&lo20 fall=1 from=ck_f80 > /dev/null
let ck_rise_ps = (ck_r80 - ck_r20)*1e12
let ck_fall_ps = (ck_f20 - ck_f80)*1e12
meas tran tr1 when dck=0 rise=1 from=1.2n > /dev/null
meas tran tf1 when dck=0 fall=1 from=tr1 > /dev/null
meas tran tr2 when dck=0 rise=2 from=1.2n > /dev/null
let ck_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
meas tran tin when din=0 rise=1 from=1.1n > /dev/null
let delay_ps = (tr1 - tin)*1e12
* Vce of the buffer's HBTs over the run
let vce_pair_p = v(xb.gn) - v(xb.e1)
let vce_pair_n = v(xb.gp) - v(xb.e1)
let vce_tail = v(xb.c1) - v(xb.et)
let vce_ef_p = v(vcc) - v(ckp)
let vce_ef_n = v(vcc) - v(ckn)
let vce_eft_p = v(xb.cfp) - v(xb.etp)
let vce_eft_n = v(xb.cfn) - v(xb.etn)
let vmx = vecmax(vce_pair_p)
let vmn = vecmin(vce_pair_p)
foreach d vce_pair_n vce_tail vce_ef_p vce_ef_n vce_eft_p vce_eft_n
  if vecmax($d) > vmx
    let vmx = vecmax($d)
  end
  if vecmin($d) < vmn
    let vmn = vecmin($d)
  end
end
let vce_max_v = vmx
let vce_min_v = vmn
print i_vcc_ma ck_cm_v ck_vppd ck_rise_ps ck_fall_ps ck_duty_pct delay_ps vce_max_v vce_min_v
* case b: reduced input
alterparam amp=0.15
reset
tran 0.5p 2.0n 0 1p
let din = v(inp) - v(inn)
let dck = v(ckp) - v(ckn)
meas tran ckmax_b max dck from=1.2n to=1.6n > /dev/null
meas tran ckmin_b min dck from=1.2n to=1.6n > /dev/null
let ck_vppd_b = ckmax_b - ckmin_b
meas tran tr1b when dck=0 rise=1 from=1.2n > /dev/null
meas tran tf1b when dck=0 fall=1 from=tr1b > /dev/null
meas tran tr2b when dck=0 rise=2 from=1.2n > /dev/null
let ck_duty_pct_b = 100*(tf1b - tr1b)/(tr2b - tr1b)
meas tran tinb when din=0 rise=1 from=1.1n > /dev/null
let delay_ps_b = (tr1b - tinb)*1e12
print ck_vppd_b ck_duty_pct_b delay_ps_b
.endc
.end
