* rotator unit deck: 64 codes, phase per code at the rotator's output and at its clock buffer's output
* Run: benches/unit/run.sh rotator [tt|slow|slow_cold|fast]
*
* What it prints:
*   vb_v, vcas_v            the tail base line (bias block) and the rotator's cascode line (code 0's op)
*   i_rot_ma                the rotator's supply current from vcc (code 0's op)
*   i_clkbuf_ma             the clock buffer's supply current from vcc (code 0's op)
*   rot_phase_ps_cN         per code N (0..63): the rotator output's rising zero crossing (outp - outn) after
*                           ph0p's (ph0p - ph0n at the rotator's pins), unwrapped over the 64 codes
*   ck_phase_ps_cN          the same at the clock buffer's output (ckp - ckn at the samplers' pins)
*   rot_max_step_ps, rot_min_step_ps   largest and smallest of the 64 steps (63 -> 0 included, + 400 ps)
*   rot_monotonic_steps     how many of the 64 steps are positive
*   rot_inl_ps              largest |phase - c x 6.25 ps| after the mean offset is removed
*   rot_span_ps             phase(63) - phase(0) (ideal 393.75 ps)
*   ck_max_step_ps, ck_min_step_ps, ck_monotonic_steps, ck_inl_ps   the same at the clock buffer's output
*   rot_vppd_min, rot_vppd_max   smallest and largest differential swing of the rotator output over codes
*   ck_vppd_min                  smallest differential swing at the samplers' clock pins over codes
*   vce_max_v               the largest Vce of any rotator HBT over all codes' transients (limit 1.6 V)
*   vbc_max_v               the largest base-collector forward bias of the rotator's cascodes and unit
*                           tails over all codes (saturation indicator; the pairs' own Vbc is the CML
*                           top level's +0.3 V by construction)
*   meas_failures           measurements that did not find their crossing, or a swing below 100 mVppd
*                           (must be 0)
*
* Code-line convention (docs/interfaces.md): octant k = c div 8, m = c mod 8. Even k: A holds phase k
* (pair k/2), B holds phase k+1 (pair k/2), B's weight m/8. Odd k: B holds phase k (pair (k-1)/2), A holds
* phase k+1 (pair ((k+1)/2) mod 4), B's weight (8-m)/8. Weight w: t0..t(w-1) high.
*
* Each code: alter the 16 code-line sources, one 1.6 ns transient (its own operating point, clock from
* 100 ps), crossings taken after 0.85 ns (third period). A scratch run of codes 0..2 to 2.4 ns (fourth
* period) moved the phases by less than 0.01 ps. About 18 to 25 minutes a corner (one thread).

*** supplies and bias (the bias block; iref from benches/models/iref.sp) ***
.option warn=1
Vvcc vcc 0 {vcc}
Vvcc_r vcc_r 0 {vcc}
Vvcc_b vcc_b 0 {vcc}
Vvdd vdd 0 {vdd}
.include $ROOT/benches/models/iref.sp
Xiref iref vcc 0 iref_src
Xbias iref vb vtt vcc vdd 0 bias

*** stimulus: the eight 2.5 GHz phases ***
* The levels, edges, source impedance and wire of benches/models/phases.sp: each side between vcc and
* vcc - 0.3 V, 25 ps 20-80 % edges (41.7 ps linear ramps), 100 ohm per side, 30 fF of distribution wire
* per line; ph1p, ph2p, ph3p are ph0p delayed by 50, 100, 150 ps, each n its p inverted.
* Not that model itself: its phases start from a static level (the operating point holds one device of
* every pair at full current), and the HBT model's self-heating (about 5 ns thermal time constant at
* Nx=1) then shifts this deck's short per-code transients: with the model, codes 0..9 at tt moved by
* -0.29 to +0.28 ps at the rotator's output and -1.08 to +1.01 ps at the clock buffer's (scratch run).
* Here the phases start at ts from their common mode (differential zero), so the operating point holds
* each pair at half current, the clock's average. Each side = CM + 0.15 V x (P1 - P2): P1 high in the
* first half-periods, P2 in the second ones.
.param tr0=41.67p pw0={200p-tr0} ts=100p
Vcm ph_cm vcc_b -0.15
Vp0a p0a ph_cm PULSE(0 0.15 {ts} {tr0} {tr0} {pw0} 400p)
Vp0p g0p p0a PULSE(0 -0.15 {ts+200p} {tr0} {tr0} {pw0} 400p)
Vn0a n0a ph_cm PULSE(0 -0.15 {ts} {tr0} {tr0} {pw0} 400p)
Vn0n g0n n0a PULSE(0 0.15 {ts+200p} {tr0} {tr0} {pw0} 400p)
Vp1a p1a ph_cm PULSE(0 0.15 {ts+50p} {tr0} {tr0} {pw0} 400p)
Vp1p g1p p1a PULSE(0 -0.15 {ts+250p} {tr0} {tr0} {pw0} 400p)
Vn1a n1a ph_cm PULSE(0 -0.15 {ts+50p} {tr0} {tr0} {pw0} 400p)
Vn1n g1n n1a PULSE(0 0.15 {ts+250p} {tr0} {tr0} {pw0} 400p)
Vp2a p2a ph_cm PULSE(0 0.15 {ts+100p} {tr0} {tr0} {pw0} 400p)
Vp2p g2p p2a PULSE(0 -0.15 {ts+300p} {tr0} {tr0} {pw0} 400p)
Vn2a n2a ph_cm PULSE(0 -0.15 {ts+100p} {tr0} {tr0} {pw0} 400p)
Vn2n g2n n2a PULSE(0 0.15 {ts+300p} {tr0} {tr0} {pw0} 400p)
Vp3a p3a ph_cm PULSE(0 0.15 {ts+150p} {tr0} {tr0} {pw0} 400p)
Vp3p g3p p3a PULSE(0 -0.15 {ts+350p} {tr0} {tr0} {pw0} 400p)
Vn3a n3a ph_cm PULSE(0 -0.15 {ts+150p} {tr0} {tr0} {pw0} 400p)
Vn3n g3n n3a PULSE(0 0.15 {ts+350p} {tr0} {tr0} {pw0} 400p)
Rg0p g0p ph0p 100
Rg0n g0n ph0n 100
Rg1p g1p ph1p 100
Rg1n g1n ph1n 100
Rg2p g2p ph2p 100
Rg2n g2n ph2n 100
Rg3p g3p ph3p 100
Rg3n g3n ph3n 100
* distribution wire (as in the phases model)
Cw0p ph0p 0 30f
Cw0n ph0n 0 30f
Cw1p ph1p 0 30f
Cw1n ph1n 0 30f
Cw2p ph2p 0 30f
Cw2n ph2n 0 30f
Cw3p ph3p 0 30f
Cw3n ph3n 0 30f
* the three other rotators' bases on the same phase lines (estimate: 2 npn13G2 bases a rotator a line).
* Kept at 30 fF: this design-time deck simulates the schematic rotator (benches/unit/run.sh includes
* circuits/*.sp), which carries no wire. The benches that simulate the extraction stand in for the three other
* extracted rotators with 89 / 72 / 73 / 91 fF a line (benches/blocks/clockpath.inc, whose header sizes it:
* their wire and bases; the bases' and couplings' share there came out 18 to 27 fF for three rotators).
Cph0p ph0p 0 30f
Cph0n ph0n 0 30f
Cph1p ph1p 0 30f
Cph1n ph1n 0 30f
Cph2p ph2p 0 30f
Cph2n ph2n 0 30f
Cph3p ph3p 0 30f
Cph3n ph3n 0 30f

*** code lines: static 1.2 V CMOS levels, DC sources through 1 kohm (an on-chip driver's output) ***
Vsa0 dsa0 0 {vdd}
Vsa1 dsa1 0 0
Vsa2 dsa2 0 0
Vsa3 dsa3 0 0
Vsb0 dsb0 0 {vdd}
Vsb1 dsb1 0 0
Vsb2 dsb2 0 0
Vsb3 dsb3 0 0
Vt0 dt0 0 0
Vt1 dt1 0 0
Vt2 dt2 0 0
Vt3 dt3 0 0
Vt4 dt4 0 0
Vt5 dt5 0 0
Vt6 dt6 0 0
Vt7 dt7 0 0
Rsa0 dsa0 sa0 1k
Rsa1 dsa1 sa1 1k
Rsa2 dsa2 sa2 1k
Rsa3 dsa3 sa3 1k
Rsb0 dsb0 sb0 1k
Rsb1 dsb1 sb1 1k
Rsb2 dsb2 sb2 1k
Rsb3 dsb3 sb3 1k
Rt0 dt0 t0 1k
Rt1 dt1 t1 1k
Rt2 dt2 t2 1k
Rt3 dt3 t3 1k
Rt4 dt4 t4 1k
Rt5 dt5 t5 1k
Rt6 dt6 t6 1k
Rt7 dt7 t7 1k

*** DUT ***
Xr ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 t0 t1 t2 t3 t4 t5 t6 t7
+ rop ron vb vcc_r vdd 0 rotator

*** load: its clock buffer, two samplers (data held static) and div2's clock input (estimate) ***
Xb rop ron ckp ckn vb vcc_c 0 clkbuf
Vvcc_c vcc_c 0 {vcc}
Vdp dp 0 {vcc}
Vdn dn 0 {vcc-0.3}
Xs0 dp dn ckp ckn q0p q0n vb vcc 0 sampler
Xs2 dp dn ckn ckp q2p q2n vb vcc 0 sampler
Cdiv2_p ckp 0 20f
Cdiv2_n ckn 0 20f

.control
set noaskquit
set pl0 = $curplot
let rph = vector(64)
let cph = vector(64)
let rvpp = vector(64)
let cvpp = vector(64)
let vce_mx = 0
let vbc_mx = -10
let nfail = 0
let vh = 0
op
let vb_v = v(vb)
let vcas_v = v(xr.vcas)
let i_rot_ma = -i(Vvcc_r)*1e3
let i_clkbuf_ma = -i(Vvcc_c)*1e3
let vh = v(vdd)
print vb_v vcas_v i_rot_ma i_clkbuf_ma
let {$pl0}.vh = vh
setplot $pl0
let c = 0
while c < 64
  let k = floor(c/8)
  let m = c - 8*k
  if k - 2*floor(k/2) = 0
    let ia = k/2
    let ib = k/2
    let w = m
  else
    let ib = (k-1)/2
    let ia = (k+1)/2
    if ia = 4
      let ia = 0
    end
    let w = 8 - m
  end
  let i = 0
  while i < 4
    let val = 0
    if i = ia
      let val = {$pl0}.vh
    end
    alter vsa$&i = $&val
    let val = 0
    if i = ib
      let val = {$pl0}.vh
    end
    alter vsb$&i = $&val
    let i = i + 1
  end
  let j = 0
  while j < 8
    let val = 0
    if j < w
      let val = {$pl0}.vh
    end
    alter vt$&j = $&val
    let j = j + 1
  end
  tran 1p 1.6n 0 1p
  let dref = v(ph0p) - v(ph0n)
  let dout = v(rop) - v(ron)
  let dck = v(ckp) - v(ckn)
  let tref = -1
  let tout = -1
  let tck = -1
  let vmx = -1
  let vmn = 1
  let cmx = -1
  let cmn = 1
  meas tran tref when dref=0 rise=1 from=0.85n > /dev/null
  meas tran tout when dout=0 rise=1 from=tref > /dev/null
  meas tran tck when dck=0 rise=1 from=tref > /dev/null
  meas tran vmx max dout from=1.15n to=1.55n > /dev/null
  meas tran vmn min dout from=1.15n to=1.55n > /dev/null
  meas tran cmx max dck from=1.15n to=1.55n > /dev/null
  meas tran cmn min dck from=1.15n to=1.55n > /dev/null
  if tref < 0
    let {$pl0}.nfail = {$pl0}.nfail + 1
  end
  if tout < 0
    let {$pl0}.nfail = {$pl0}.nfail + 1
  end
  if tck < 0
    let {$pl0}.nfail = {$pl0}.nfail + 1
  end
  if vmx - vmn < 0.1
    let {$pl0}.nfail = {$pl0}.nfail + 1
  end
  if cmx - cmn < 0.1
    let {$pl0}.nfail = {$pl0}.nfail + 1
  end
  let {$pl0}.rph[c] = (tout - tref)*1e12
  let {$pl0}.cph[c] = (tck - tref)*1e12
  let {$pl0}.rvpp[c] = vmx - vmn
  let {$pl0}.cvpp[c] = cmx - cmn
  * Vce and base-collector bias of every rotator HBT over this code's transient
  foreach pr xa0 xa1 xa2 xa3 xb0 xb1 xb2 xb3
    let vx = vecmax(v(rop) - v(xr.{$pr}.pe))
    if vx > vce_mx
      let {$pl0}.vce_mx = vx
    end
    let vx = vecmax(v(ron) - v(xr.{$pr}.pe))
    if vx > vce_mx
      let {$pl0}.vce_mx = vx
    end
    let vx = vecmax(v(xr.{$pr}.pe) - v(xr.{$pr}.pt))
    if vx > vce_mx
      let {$pl0}.vce_mx = vx
    end
    let vx = vecmax(v(xr.vcas) - v(xr.{$pr}.pe))
    if vx > vbc_mx
      let {$pl0}.vbc_mx = vx
    end
    foreach u xu0 xu1 xu2 xu3 xu4 xu5 xu6 xu7
      let vx = vecmax(v(xr.{$pr}.pt) - v(xr.{$pr}.{$u}.e))
      if vx > vce_mx
        let {$pl0}.vce_mx = vx
      end
      let vx = vecmax(v(xr.{$pr}.{$u}.b) - v(xr.{$pr}.pt))
      if vx > vbc_mx
        let {$pl0}.vbc_mx = vx
      end
    end
  end
  let vx = vecmax(v(xr.dk))
  if vx > vce_mx
    let {$pl0}.vce_mx = vx
  end
  destroy $curplot
  setplot $pl0
  let c = c + 1
end
setplot $pl0
* unwrap: each code's phase taken within 400 ps of the previous code's plus 6.25 ps
let c = 1
while c < 64
  let dd = rph[c-1] + 6.25 - rph[c]
  let rph[c] = rph[c] + 400*floor(dd/400 + 0.5)
  let dd = cph[c-1] + 6.25 - cph[c]
  let cph[c] = cph[c] + 400*floor(dd/400 + 0.5)
  let c = c + 1
end
let c = 0
while c < 64
  let rv = rph[c]
  let cv = cph[c]
  echo rot_phase_ps_c$&c = $&rv
  echo ck_phase_ps_c$&c = $&cv
  let c = c + 1
end
* steps, monotonicity, INL
let idx = vector(64)
let rst = vector(64)
let cst = vector(64)
let c = 0
while c < 63
  let rst[c] = rph[c+1] - rph[c]
  let cst[c] = cph[c+1] - cph[c]
  let c = c + 1
end
let rst[63] = rph[0] + 400 - rph[63]
let cst[63] = cph[0] + 400 - cph[63]
let rot_max_step_ps = vecmax(rst)
let rot_min_step_ps = vecmin(rst)
let ck_max_step_ps = vecmax(cst)
let ck_min_step_ps = vecmin(cst)
let rot_monotonic_steps = 0
let ck_monotonic_steps = 0
let c = 0
while c < 64
  if rst[c] > 0
    let rot_monotonic_steps = rot_monotonic_steps + 1
  end
  if cst[c] > 0
    let ck_monotonic_steps = ck_monotonic_steps + 1
  end
  let c = c + 1
end
let rerr = rph - idx*6.25
let rerr = rerr - mean(rerr)
let cerr = cph - idx*6.25
let cerr = cerr - mean(cerr)
let rot_inl_ps = vecmax(abs(rerr))
let ck_inl_ps = vecmax(abs(cerr))
let rot_span_ps = rph[63] - rph[0]
let rot_vppd_min = vecmin(rvpp)
let rot_vppd_max = vecmax(rvpp)
let ck_vppd_min = vecmin(cvpp)
let vce_max_v = vce_mx
let vbc_max_v = vbc_mx
let meas_failures = nfail
print rot_max_step_ps rot_min_step_ps rot_monotonic_steps rot_inl_ps rot_span_ps
print ck_max_step_ps ck_min_step_ps ck_monotonic_steps ck_inl_ps
print rot_vppd_min rot_vppd_max ck_vppd_min vce_max_v vbc_max_v meas_failures
.endc
.end
