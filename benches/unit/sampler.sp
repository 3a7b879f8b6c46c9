* sampler unit deck: levels, supply current, input capacitance, clock-to-Q, a 16-bit pattern, setup and hold
*
* What it prints (run: benches/unit/run.sh sampler [CORNER]):
*   i_dut_ma            the sampler's supply current (tails and loads), mA
*   vb_v                the tail base line used by the bench
*   i_tail_m_ma, i_tail_s_ma   tail currents: master, slave (the slave drives the outputs)
*   beta_tail_m, beta_ck_m   ic/ib of the master's tail and of its clock transistor: equal values show
*                       that the tail (the stack's bottom device) is not saturating
*   vce_tail_m_v        the master tail's Vce at the operating point
*   cin_tr_ff, cin_hd_ff  data-input capacitance per side at 5 GHz, master transparent / holding
*   cck_ff              clock-input capacitance per side at 5 GHz (ckp low: master transparent)
*   ck_cm_v, ck_vppd    the clock's common mode and differential swing at the sampler's pins
*   q_cm_v, q_vppd      the output's common mode and differential swing (600 mVppd pattern at the input)
*   m_vppd              the master latch's differential swing
*   tcq_r_ps, tcq_f_ps  clock-to-Q, ckp-ckn rising zero crossing to qp-qn zero crossing (600 mVppd data)
*   func_errors         decisions of a 16-bit pattern at 2.5 Gb/s (600 mVppd) that differ from the pattern
*   vce_max_v           the largest Vce of any of the sampler's HBTs over the pattern run, which starts
*                       at the operating point and passes through every state (limit 1.6 V)
*   vbc_max_v           the largest base-collector forward bias of the sampler's pairs
*   vc_tail_min_v       the lowest collector voltage of the tails over the run (bias.sp asks 0.45 V)
*   tcq_ref_ps          clock-to-Q for a 100 mVppd step set up 200 ps before the edge
*   setup_ps, hold_ps, setup_hold_ps   for a 100 mVppd step (criterion below), pin-referenced
*   setup_dec_ps, hold_dec_ps           the same searches with the final decision alone as criterion
*
* Setup/hold criterion: the output's differential zero crossing to the new value no later than 1.1 x
* tcq_ref after the clock edge (a 10% clock-to-Q push-out, as cell libraries characterise flip-flops).
* Setup: the data steps old -> new (100 mVppd, 25 ps edge) ts before the clock edge and stays; the least
* ts that passes. Hold: the data is new from 200 ps before the edge and steps back to old th after it;
* the least th that passes. Both by bisection (12 halvings, 0.05 ps). Times are taken at the sampler's
* pins (zero crossings of dp-dn and ckp-ckn); setup_hold_ps = setup_ps + hold_ps.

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

*** clock: 2.5 GHz, CML-level pulse (250 mV a side), 100 ohm a side, 25 ps edges, into a bench
*** emitter follower (1 mA ideal tail) standing in for the clock buffer's output: emitter-follower level
.param tck=400p tr=25p ckpol=0
vckp cks_p 0 PULSE({vcc-0.25+0.25*ckpol} {vcc-0.25*ckpol} 100p {tr} {tr} {tck/2-tr} {tck})
vckn cks_n 0 PULSE({vcc-0.25*ckpol} {vcc-0.25+0.25*ckpol} 100p {tr} {tr} {tck/2-tr} {tck})
Rckp cks_p ckb_p 100
Rckn cks_n ckb_n 100
XQefp vcc ckb_p cke_p 0 npn13G2 Nx=1
XQefn vcc ckb_n cke_n 0 npn13G2 Nx=1
Iefp cke_p 0 1m
Iefn cke_n 0 1m
* 0 V sources at the clock pins: their current is the pins' current (ac drive for the clock's capacitance)
vckmp cke_p ckp dc 0 ac 0
vckmn cke_n ckn dc 0 ac 0
* ckp rises (source 50%) at 112.5 ps + k x 400 ps

*** data: common mode vcc - 0.15 V, 100 ohm a side, 25 ps edges. Two sources in series on each side:
*** a 16-bit pattern (+-apat a side, 4 apat ppd; one bit a clock period, edges midway between clock
*** edges) and a step pair (+-amp a side, 4 amp ppd: old -> new at t1, new -> old at t2, for setup and
*** hold). old = dp below dn. The pattern run uses apat = 0.15 (600 mVppd), the searches amp = 0.025
*** (100 mVppd).
.param apat=0 amp=0.025 t1=712.5p t2=1112.5p
vdcp ds0_p 0 {vcc-0.15}
vdcn ds0_n 0 {vcc-0.15}
vpatp ds1_p ds0_p PWL(
+ 0p {apat} 300p {apat} 325p {-apat} 700p {-apat} 725p {apat} 1500p {apat} 1525p {-apat} 2300p {-apat}
+ 2325p {apat} 2700p {apat} 2725p {-apat} 3100p {-apat} 3125p {apat} 4300p {apat} 4325p {-apat} 5500p {-apat}
+ 5525p {apat} )
vpatn ds1_n ds0_n PWL(
+ 0p {-apat} 300p {-apat} 325p {apat} 700p {apat} 725p {-apat} 1500p {-apat} 1525p {apat} 2300p {apat}
+ 2325p {-apat} 2700p {-apat} 2725p {apat} 3100p {apat} 3125p {-apat} 4300p {-apat} 4325p {apat} 5500p {apat}
+ 5525p {-apat} )
* pattern bits 0..15, bit k sampled by the clock edge k: 1011001011100011
vstp ds_p ds1_p dc 0 ac 0.5 PWL(0 {-amp} {t1-tr/2} {-amp} {t1+tr/2} {amp} {t2-tr/2} {amp} {t2+tr/2} {-amp})
vstn ds_n ds1_n dc 0 ac -0.5 PWL(0 {amp} {t1-tr/2} {amp} {t1+tr/2} {-amp} {t2-tr/2} {-amp} {t2+tr/2} {amp})
Rdp ds_p dp 100
Rdn ds_n dn 100

*** DUT ***
XDUT dp dn ckp ckn qp qn vb vccd 0 sampler

*** load: the real next stage, a demux12 (its data input: two latches' data pairs), clocked at 1.25 GHz
*** through a bench emitter follower (its ckp edges 300 ps after the sampler's, inside the
*** sampler's output bits), its outputs on 50 fF; and a 20 fF wire a side (wire estimate)
Cwp qp 0 20f
Cwn qn 0 20f
vdkp dks_p 0 PULSE({vcc-0.25} {vcc} 400p {tr} {tr} {tck-tr} {2*tck})
vdkn dks_n 0 PULSE({vcc} {vcc-0.25} 400p {tr} {tr} {tck-tr} {2*tck})
Rdkp dks_p dkb_p 100
Rdkn dks_n dkb_n 100
XQdkp vcc dkb_p dkp 0 npn13G2 Nx=1
XQdkn vcc dkb_n dkn 0 npn13G2 Nx=1
Idkp dkp 0 1m
Idkn dkn 0 1m
XLD qp qn dkp dkn o0p o0n o1p o1n vb vcc 0 demux12
Co0p o0p 0 50f
Co0n o0n 0 50f
Co1p o1p 0 50f
Co1n o1n 0 50f

*** analyses and measures ***
.control
set wr_singlescale
* --- operating point, master transparent (ckp low), data pair balanced (amp = 0), then the input
* capacitance at 5 GHz, per side for a differential drive: C = Im(I_dp / V_dp) / omega
alterparam amp=0
reset
op
let i_dut_ma = -i(vvccd)*1e3
let vb_v = v(vb)
print i_dut_ma vb_v
* tail collector currents, and the master tail's ic/ib (a low ratio would show its base-collector
* junction conducting: the stack's bottom device in soft saturation)
let i_tail_m_ma = @q.xdut.xm.xqtail.qnpn13g2[ic]*1e3
let i_tail_s_ma = @q.xdut.xs.xqtail.qnpn13g2[ic]*1e3
let beta_tail_m = abs(@q.xdut.xm.xqtail.qnpn13g2[ic]/@q.xdut.xm.xqtail.qnpn13g2[ib])
let beta_ck_m = abs(@q.xdut.xm.xqct.qnpn13g2[ic]/@q.xdut.xm.xqct.qnpn13g2[ib])
let vce_tail_m_v = v(xdut.xm.ec) - v(xdut.xm.et)
print i_tail_m_ma i_tail_s_ma beta_tail_m beta_ck_m vce_tail_m_v
ac lin 1 5e9 5e9
let cin_tr_ff = imag(-i(vstp)/v(dp))/(2*pi*5e9)*1e15
print cin_tr_ff
* the clock pins' capacitance per side (differential drive at the pins), same state
alter vstp acmag=0
alter vstn acmag=0
alter vckmp acmag=0.5
alter vckmn acmag=0.5
alter vckmn acphase=180
ac lin 1 5e9 5e9
let cck_ff = imag(i(vckmp)/v(ckp))/(2*pi*5e9)*1e15
print cck_ff
alterparam ckpol=1
reset
op
ac lin 1 5e9 5e9
let cin_hd_ff = imag(-i(vstp)/v(dp))/(2*pi*5e9)*1e15
print cin_hd_ff
alterparam ckpol=0

* --- 16-bit pattern at 600 mVppd
alterparam apat=0.15
alterparam amp=0
reset
tran 0.5p 6.5n 0 1p
let vck = v(ckp)-v(ckn)
let vq = v(qp)-v(qn)
let vm = v(xdut.mp)-v(xdut.mn)
meas tran ck_cm avg v(ckp) from=1.3125n to=1.7125n > /dev/null
meas tran ck_max max vck from=1.3n to=1.7n > /dev/null
meas tran ck_min min vck from=1.3n to=1.7n > /dev/null
let ck_cm_v = ck_cm
let ck_vppd = ck_max - ck_min
meas tran q_max max vq from=2.6n to=3.0n > /dev/null
meas tran q_min min vq from=3.0n to=3.4n > /dev/null
let vqcm = (v(qp)+v(qn))/2
meas tran q_cm avg vqcm from=4.0n to=4.4n > /dev/null
let q_vppd = q_max - q_min
let q_cm_v = q_cm
meas tran m_max max vm from=2.6n to=3.0n > /dev/null
meas tran m_min min vm from=3.0n to=3.4n > /dev/null
let m_vppd = m_max - m_min
* bit 1 -> 2 is 0 -> 1 (output rises after edge 2), bit 3 -> 4 is 1 -> 0 (falls after edge 4)
meas tran tcq_r trig vck val=0 rise=3 targ vq val=0 rise=1 td=900p > /dev/null
meas tran tcq_f trig vck val=0 rise=5 targ vq val=0 fall=1 td=1700p > /dev/null
let tcq_r_ps = tcq_r*1e12
let tcq_f_ps = tcq_f*1e12
print ck_cm_v ck_vppd q_cm_v q_vppd m_vppd tcq_r_ps tcq_f_ps
* decisions: qp-qn 300 ps after each edge
compose pat values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 1
let func_errors = 0
let k = 0
set bits = ""
while k lt 16
  let tk = 412.5e-12 + k*400e-12
  meas tran qk find vq at=$&tk > /dev/null
  let dk = qk gt 0
  if dk
    set bits = "{$bits}1"
  else
    set bits = "{$bits}0"
  end
  if dk ne pat[k]
    let func_errors = func_errors + 1
  end
  let k = k + 1
end
echo "func_decisions: $bits (sent 1011001011100011)"
print func_errors
* Vce and base-collector bias of every HBT of the sampler over the pattern run
let vce_max_v = 0
let vbc_max_v = -1
let vbc_tail_v = -1
* master latch
let ed = v(xdut.xm.ed)
let eh = v(xdut.xm.eh)
let ec = v(xdut.xm.ec)
let et = v(xdut.xm.et)
let vce_all = vecmax(v(xdut.mn)-ed)
let vce_all = (vce_all + vecmax(v(xdut.mp)-ed) + abs(vce_all - vecmax(v(xdut.mp)-ed)))/2
let vce_all = (vce_all + vecmax(v(xdut.mn)-eh) + abs(vce_all - vecmax(v(xdut.mn)-eh)))/2
let vce_all = (vce_all + vecmax(v(xdut.mp)-eh) + abs(vce_all - vecmax(v(xdut.mp)-eh)))/2
let vce_all = (vce_all + vecmax(ed-ec) + abs(vce_all - vecmax(ed-ec)))/2
let vce_all = (vce_all + vecmax(eh-ec) + abs(vce_all - vecmax(eh-ec)))/2
let vce_all = (vce_all + vecmax(ec-et) + abs(vce_all - vecmax(ec-et)))/2
let vce_max_v = (vce_max_v + vce_all + abs(vce_max_v - vce_all))/2
let vbc_all = vecmax(v(dp)-v(xdut.mn))
let vbc_all = (vbc_all + vecmax(v(dn)-v(xdut.mp)) + abs(vbc_all - vecmax(v(dn)-v(xdut.mp))))/2
let vbc_all = (vbc_all + vecmax(v(xdut.mp)-v(xdut.mn)) + abs(vbc_all - vecmax(v(xdut.mp)-v(xdut.mn))))/2
let vbc_all = (vbc_all + vecmax(v(ckn)-ed) + abs(vbc_all - vecmax(v(ckn)-ed)))/2
let vbc_all = (vbc_all + vecmax(v(ckp)-eh) + abs(vbc_all - vecmax(v(ckp)-eh)))/2
let vbc_max_v = (vbc_max_v + vbc_all + abs(vbc_max_v - vbc_all))/2
let vbc_t = vecmax(v(vb)-ec)
let vbc_tail_v = (vbc_tail_v + vbc_t + abs(vbc_tail_v - vbc_t))/2
* slave latch
let ed = v(xdut.xs.ed)
let eh = v(xdut.xs.eh)
let ec = v(xdut.xs.ec)
let et = v(xdut.xs.et)
let vce_all = vecmax(v(qn)-ed)
let vce_all = (vce_all + vecmax(v(qp)-ed) + abs(vce_all - vecmax(v(qp)-ed)))/2
let vce_all = (vce_all + vecmax(v(qn)-eh) + abs(vce_all - vecmax(v(qn)-eh)))/2
let vce_all = (vce_all + vecmax(v(qp)-eh) + abs(vce_all - vecmax(v(qp)-eh)))/2
let vce_all = (vce_all + vecmax(ed-ec) + abs(vce_all - vecmax(ed-ec)))/2
let vce_all = (vce_all + vecmax(eh-ec) + abs(vce_all - vecmax(eh-ec)))/2
let vce_all = (vce_all + vecmax(ec-et) + abs(vce_all - vecmax(ec-et)))/2
let vce_max_v = (vce_max_v + vce_all + abs(vce_max_v - vce_all))/2
let vbc_all = vecmax(v(xdut.mp)-v(qn))
let vbc_all = (vbc_all + vecmax(v(xdut.mn)-v(qp)) + abs(vbc_all - vecmax(v(xdut.mn)-v(qp))))/2
let vbc_all = (vbc_all + vecmax(v(qp)-v(qn)) + abs(vbc_all - vecmax(v(qp)-v(qn))))/2
let vbc_all = (vbc_all + vecmax(v(ckp)-ed) + abs(vbc_all - vecmax(v(ckp)-ed)))/2
let vbc_all = (vbc_all + vecmax(v(ckn)-eh) + abs(vbc_all - vecmax(v(ckn)-eh)))/2
let vbc_max_v = (vbc_max_v + vbc_all + abs(vbc_max_v - vbc_all))/2
let vbc_t = vecmax(v(vb)-ec)
let vbc_tail_v = (vbc_tail_v + vbc_t + abs(vbc_tail_v - vbc_t))/2
let vc_tail_min_v = v(vb)[0] - vbc_tail_v
print vce_max_v vbc_max_v vc_tail_min_v

* --- setup and hold, 100 mVppd step; the test edge is the one at 912.5 ps (source)
* (the search state is kept in shell variables: each tran makes a new current plot)
alterparam apat=0
alterparam amp=0.025
* source-to-pin delays of clock and data and the reference clock-to-Q (data set 200 ps early)
alterparam t1=712.5p
alterparam t2=1112.5p
reset
tran 0.5p 1.25n 0 1p
let vck = v(ckp)-v(ckn)
let vq = v(qp)-v(qn)
let vd = v(dp)-v(dn)
meas tran tckpin when vck=0 rise=1 td=850p > /dev/null
meas tran tdpin when vd=0 rise=1 td=650p > /dev/null
let tqref = 1
meas tran tqref when vq=0 rise=1 td=850p > /dev/null
let tcq_ref = tqref - tckpin
let tcq_ref_ps = tcq_ref*1e12
print tcq_ref_ps
let dskew = (tckpin - 912.5e-12) - (tdpin - 712.5e-12)
set dskew = "$&dskew"
let deadline = 1.1*tcq_ref
set deadline = "$&deadline"
* four searches: setup and hold, each with the deadline criterion (crit 0) and the final decision (crit 1)
foreach srch 0 1 2 3
  set lo = -60e-12
  set hi = 150e-12
  set ok = 1
  foreach it 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    * it 0: the lower end must fail, it 1: the upper end must pass, then 12 halvings
    if $it eq 0
      set xv = "$lo"
    else
      if $it eq 1
        set xv = "$hi"
      else
        let xm_ = ($lo + $hi)/2
        set xv = "$&xm_"
      end
    end
    if $srch lt 2
      let t1v = 912.5e-12 - $xv
      let t2v = 912.5e-12 + 250e-12
    else
      let t1v = 912.5e-12 - 200e-12
      let t2v = 912.5e-12 + $xv
    end
    alterparam t1 = $&t1v
    alterparam t2 = $&t2v
    reset
    destroy all
    tran 0.5p 1.25n 0 1p
    let vck = v(ckp)-v(ckn)
    let vq = v(qp)-v(qn)
    meas tran tck when vck=0 rise=1 td=850p > /dev/null
    let tq = 1
    meas tran tq when vq=0 rise=1 td=850p > /dev/null
    let tfin = tck + 290e-12
    meas tran qfin find vq at=$&tfin > /dev/null
    if ($srch eq 0) or ($srch eq 2)
      let pass = (tq - tck) le $deadline
    else
      let pass = qfin gt 0
    end
    if $it eq 0
      if pass
        set ok = 0
      end
    else
      if $it eq 1
        if not pass
          set ok = 0
        end
      else
        if pass
          set hi = "$xv"
        else
          set lo = "$xv"
        end
      end
    end
  end
  if $ok eq 0
    echo "search $srch: the bracket did not hold (a failing lower or a passing upper end)"
    set hi = 1
  end
  set res$srch = "$hi"
end
* pin-referenced: setup = (clock pin edge) - (data pin edge), hold = (data pin edge) - (clock pin edge)
let setup_ps = ($res0 + $dskew)*1e12
let hold_ps = ($res2 - $dskew)*1e12
let setup_hold_ps = setup_ps + hold_ps
let setup_dec_ps = ($res1 + $dskew)*1e12
let hold_dec_ps = ($res3 - $dskew)*1e12
print setup_ps hold_ps setup_hold_ps setup_dec_ps hold_dec_ps
.endc
.end
