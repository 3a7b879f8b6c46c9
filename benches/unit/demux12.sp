* demux12 unit deck: a 16-bit 2.5 Gb/s pattern in, both 1.25 Gb/s outputs checked bit by bit
*
* What it prints (run: benches/unit/run.sh demux12 [CORNER]):
*   i_dut_ma              the demux12's supply current, mA
*   vb_v                  the tail base line used by the bench
*   i_tail_latch_ma, i_tail_ef_ma  a latch tail's and a follower tail's current
*   ck_cm_v, ck_vppd      the clock at the demux12's pins
*   cck_ff, cin_ff        clock- and data-input capacitance per side at 5 GHz (operating point, ckp low)
*   q0_cm_v, q0_vppd, q1_cm_v, q1_vppd   the outputs' common mode and differential swing
*   tcq0_r_ps ... tcq1_f_ps  ckp rising zero crossing (pins) to the output's zero crossing, each output
*                         and direction
*   q0_errors, q1_errors  output decisions (400 ps after each rising edge of ckp) that differ from the
*                         pattern's earlier (q0) and later (q1) bit of each pair
*   win_early_ps, win_late_ps  the clock can move this far earlier / later against the data (both
*                         outputs still error-free on the whole pattern); bisection, 10 halvings of 400 ps (0.4 ps)
*   vce_max_v, vbc_max_v  largest Vce (limit 1.6 V) and base-collector forward bias of the demux12's HBTs
*                         over the pattern run, which starts at the operating point
*   vc_tail_min_v         the lowest collector voltage of the tails over that run (bias.sp asks 0.45 V)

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

*** clock: 1.25 GHz, CML-level pulse (250 mV a side), 100 ohm a side, 25 ps edges, into a bench emitter
*** follower (1 mA ideal tail) standing in for div2's output: emitter-follower level. tdck moves it.
.param tck=800p tr=25p tdck=0
vckp cks_p 0 PULSE({vcc-0.25} {vcc} {100p+tdck} {tr} {tr} {tck/2-tr} {tck})
vckn cks_n 0 PULSE({vcc} {vcc-0.25} {100p+tdck} {tr} {tr} {tck/2-tr} {tck})
Rckp cks_p ckb_p 100
Rckn cks_n ckb_n 100
XQefp vcc ckb_p cke_p 0 npn13G2 Nx=1
XQefn vcc ckb_n cke_n 0 npn13G2 Nx=1
Iefp cke_p 0 1m
Iefn cke_n 0 1m
* 0 V sources at the clock pins: their current is the pins' current (ac drive for the clock's capacitance)
vckmp cke_p ckp dc 0 ac 0
vckmn cke_n ckn dc 0 ac 0
* at tdck = 0: ckp falls (source 50%) at 512.5 ps + k x 800 ps, in the middle of bit 2k; it rises at
* 912.5 ps + k x 800 ps, in the middle of bit 2k+1

*** data: 2.5 Gb/s, a sampler-like source: 500 mVppd at CML top level (high at vcc, common mode
*** vcc - 0.125 V) behind 833 ohm a side (the Thevenin of the sampler's slave latch, which drives the
*** demux12 directly: circuits/sampler.sp) and the 20 fF output wire a side (wire estimate),
*** 25 ps edges; bit j from 312.5 ps + j x 400 ps. Pattern bits 0..15: 1011001011100011
.param apat=0.125 tsh=0
vdcp ds0_p 0 dc {vcc-0.125} ac 0
vdcn ds0_n 0 dc {vcc-0.125} ac 0
vpatp ds_p ds0_p PWL(
+ 0p {apat} {700p+tsh} {apat} {725p+tsh} {-apat} {1100p+tsh} {-apat} {1125p+tsh} {apat} {1900p+tsh} {apat}
+ {1925p+tsh} {-apat} {2700p+tsh} {-apat} {2725p+tsh} {apat} {3100p+tsh} {apat} {3125p+tsh} {-apat}
+ {3500p+tsh} {-apat} {3525p+tsh} {apat} {4700p+tsh} {apat} {4725p+tsh} {-apat} {5900p+tsh} {-apat}
+ {5925p+tsh} {apat} )
vpatn ds_n ds0_n PWL(
+ 0p {-apat} {700p+tsh} {-apat} {725p+tsh} {apat} {1100p+tsh} {apat} {1125p+tsh} {-apat} {1900p+tsh} {-apat}
+ {1925p+tsh} {apat} {2700p+tsh} {apat} {2725p+tsh} {-apat} {3100p+tsh} {-apat} {3125p+tsh} {apat}
+ {3500p+tsh} {apat} {3525p+tsh} {-apat} {4700p+tsh} {-apat} {4725p+tsh} {apat} {5900p+tsh} {apat}
+ {5925p+tsh} {-apat} )
Rdp ds_p dp 833
Rdn ds_n dn 833
Cwdp dp 0 20f
Cwdn dn 0 20f

*** DUT ***
XDUT dp dn ckp ckn q0p q0n q1p q1n vb vccd 0 demux12

*** loads: a 50 fF wire a side (wire estimate) and a c2mos input stand-in on each output pair
*** (one npn13G2 Nx=1 pair at 0.2 mA with 1 kohm loads to vcc - 0.5 V, so that its off side keeps
*** its Vce under 1.6 V)
vcl vcl 0 {vcc-0.5}
Cw0p q0p 0 50f
Cw0n q0n 0 50f
Cw1p q1p 0 50f
Cw1n q1n 0 50f
XL0p l0a q0p le0 0 npn13G2 Nx=1
XL0n l0b q0n le0 0 npn13G2 Nx=1
IL0 le0 0 0.2m
RL0a vcl l0a 1k
RL0b vcl l0b 1k
XL1p l1a q1p le1 0 npn13G2 Nx=1
XL1n l1b q1n le1 0 npn13G2 Nx=1
IL1 le1 0 0.2m
RL1a vcl l1a 1k
RL1b vcl l1b 1k

.control
set wr_singlescale
op
let i_dut_ma = -i(vvccd)*1e3
let vb_v = v(vb)
let i_tail_latch_ma = @q.xdut.xa0.xqtail.qnpn13g2[ic]*1e3
let i_tail_ef_ma = @q.xdut.xf0p.xqt.qnpn13g2[ic]*1e3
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
* data-input capacitance per side at 5 GHz (the sampler's load), differential drive (data static, ckp low)
alter vdcp acmag=0.5
alter vdcn acmag=0.5
alter vdcn acphase=180
ac lin 1 5e9 5e9
* (less the bench's 20 fF wire at the pin, which the source's current charges too)
let cin_ff = imag(-i(vdcp)/v(dp))/(2*pi*5e9)*1e15 - 20
print cin_ff
alter vdcp acmag=0
alter vdcn acmag=0

tran 0.5p 7.0n 0 2p
let vck = v(ckp)-v(ckn)
let vq0 = v(q0p)-v(q0n)
let vq1 = v(q1p)-v(q1n)
meas tran ck_cm avg v(ckp) from=1.3125n to=2.1125n > /dev/null
meas tran ck_max max vck from=1.3n to=2.1n > /dev/null
meas tran ck_min min vck from=1.3n to=2.1n > /dev/null
let ck_cm_v = ck_cm
let ck_vppd = ck_max - ck_min
* words (q0, q1) after the rising edges k = 0..7: 10 11 00 10 11 10 00 11
let vq0cm = (v(q0p)+v(q0n))/2
let vq1cm = (v(q1p)+v(q1n))/2
meas tran q0_cm avg vq0cm from=1.7125n to=3.3125n > /dev/null
meas tran q1_cm avg vq1cm from=1.7125n to=3.3125n > /dev/null
meas tran q0_max max vq0 from=2.0n to=2.5n > /dev/null
meas tran q0_min min vq0 from=2.8n to=3.3n > /dev/null
meas tran q1_max max vq1 from=2.0n to=2.5n > /dev/null
meas tran q1_min min vq1 from=2.8n to=3.3n > /dev/null
let q0_cm_v = q0_cm
let q1_cm_v = q1_cm
let q0_vppd = q0_max - q0_min
let q1_vppd = q1_max - q1_min
* rising ckp edges at the pins: the edge that loads word k is the (k+2)-th rising crossing
meas tran te2 when vck=0 rise=4 > /dev/null
meas tran te3 when vck=0 rise=5 > /dev/null
meas tran te4 when vck=0 rise=6 > /dev/null
meas tran tq0f when vq0=0 fall=1 td=2.4n > /dev/null
meas tran tq1f when vq1=0 fall=1 td=2.4n > /dev/null
meas tran tq0r when vq0=0 rise=1 td=3.2n > /dev/null
meas tran tq1r when vq1=0 rise=1 td=4.0n > /dev/null
let tcq0_f_ps = (tq0f - te2)*1e12
let tcq1_f_ps = (tq1f - te2)*1e12
let tcq0_r_ps = (tq0r - te3)*1e12
let tcq1_r_ps = (tq1r - te4)*1e12
print ck_cm_v ck_vppd q0_cm_v q0_vppd q1_cm_v q1_vppd tcq0_r_ps tcq0_f_ps tcq1_r_ps tcq1_f_ps
* decisions 400 ps after each rising edge (source 912.5 ps + k x 800 ps)
compose pat0 values 1 1 0 1 1 1 0 1
compose pat1 values 0 1 0 0 1 0 0 1
let q0_errors = 0
let q1_errors = 0
set bits0 = ""
set bits1 = ""
let k = 0
while k lt 8
  let tk = 1312.5e-12 + k*800e-12
  meas tran d0 find vq0 at=$&tk > /dev/null
  meas tran d1 find vq1 at=$&tk > /dev/null
  if d0 gt 0
    set bits0 = "{$bits0}1"
  else
    set bits0 = "{$bits0}0"
  end
  if d1 gt 0
    set bits1 = "{$bits1}1"
  else
    set bits1 = "{$bits1}0"
  end
  if (d0 gt 0) ne pat0[k]
    let q0_errors = q0_errors + 1
  end
  if (d1 gt 0) ne pat1[k]
    let q1_errors = q1_errors + 1
  end
  let k = k + 1
end
echo "q0 decisions: $bits0 (expected 11011101, the earlier bit of each pair)"
echo "q1 decisions: $bits1 (expected 01001001, the later bit of each pair)"
print q0_errors q1_errors
* Vce and base-collector bias of every HBT of the demux12 over the pattern run
let vce_max_v = 0
let vbc_max_v = -1
let vbc_tail_v = -1
* latch xdut.xa0
let ed = v(xdut.xa0.ed)
let eh = v(xdut.xa0.eh)
let ec = v(xdut.xa0.ec)
let et = v(xdut.xa0.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.a0n)-ed) + abs(vce_max_v - vecmax(v(xdut.a0n)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a0p)-ed) + abs(vce_max_v - vecmax(v(xdut.a0p)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a0n)-eh) + abs(vce_max_v - vecmax(v(xdut.a0n)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a0p)-eh) + abs(vce_max_v - vecmax(v(xdut.a0p)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(dp)-v(xdut.a0n)) + abs(vbc_max_v - vecmax(v(dp)-v(xdut.a0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(dn)-v(xdut.a0p)) + abs(vbc_max_v - vecmax(v(dn)-v(xdut.a0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a0p)-v(xdut.a0n)) + abs(vbc_max_v - vecmax(v(xdut.a0p)-v(xdut.a0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a0n)-v(xdut.a0p)) + abs(vbc_max_v - vecmax(v(xdut.a0n)-v(xdut.a0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-ed) + abs(vbc_max_v - vecmax(v(ckp)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-eh) + abs(vbc_max_v - vecmax(v(ckn)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* latch xdut.xb0
let ed = v(xdut.xb0.ed)
let eh = v(xdut.xb0.eh)
let ec = v(xdut.xb0.ec)
let et = v(xdut.xb0.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.b0n)-ed) + abs(vce_max_v - vecmax(v(xdut.b0n)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b0p)-ed) + abs(vce_max_v - vecmax(v(xdut.b0p)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b0n)-eh) + abs(vce_max_v - vecmax(v(xdut.b0n)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b0p)-eh) + abs(vce_max_v - vecmax(v(xdut.b0p)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a0p)-v(xdut.b0n)) + abs(vbc_max_v - vecmax(v(xdut.a0p)-v(xdut.b0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a0n)-v(xdut.b0p)) + abs(vbc_max_v - vecmax(v(xdut.a0n)-v(xdut.b0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b0p)-v(xdut.b0n)) + abs(vbc_max_v - vecmax(v(xdut.b0p)-v(xdut.b0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b0n)-v(xdut.b0p)) + abs(vbc_max_v - vecmax(v(xdut.b0n)-v(xdut.b0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-ed) + abs(vbc_max_v - vecmax(v(ckn)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-eh) + abs(vbc_max_v - vecmax(v(ckp)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* latch xdut.xc0
let ed = v(xdut.xc0.ed)
let eh = v(xdut.xc0.eh)
let ec = v(xdut.xc0.ec)
let et = v(xdut.xc0.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.c0n)-ed) + abs(vce_max_v - vecmax(v(xdut.c0n)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.c0p)-ed) + abs(vce_max_v - vecmax(v(xdut.c0p)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.c0n)-eh) + abs(vce_max_v - vecmax(v(xdut.c0n)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.c0p)-eh) + abs(vce_max_v - vecmax(v(xdut.c0p)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b0p)-v(xdut.c0n)) + abs(vbc_max_v - vecmax(v(xdut.b0p)-v(xdut.c0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b0n)-v(xdut.c0p)) + abs(vbc_max_v - vecmax(v(xdut.b0n)-v(xdut.c0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.c0p)-v(xdut.c0n)) + abs(vbc_max_v - vecmax(v(xdut.c0p)-v(xdut.c0n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.c0n)-v(xdut.c0p)) + abs(vbc_max_v - vecmax(v(xdut.c0n)-v(xdut.c0p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-ed) + abs(vbc_max_v - vecmax(v(ckp)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-eh) + abs(vbc_max_v - vecmax(v(ckn)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* latch xdut.xa1
let ed = v(xdut.xa1.ed)
let eh = v(xdut.xa1.eh)
let ec = v(xdut.xa1.ec)
let et = v(xdut.xa1.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.a1n)-ed) + abs(vce_max_v - vecmax(v(xdut.a1n)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a1p)-ed) + abs(vce_max_v - vecmax(v(xdut.a1p)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a1n)-eh) + abs(vce_max_v - vecmax(v(xdut.a1n)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.a1p)-eh) + abs(vce_max_v - vecmax(v(xdut.a1p)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(dp)-v(xdut.a1n)) + abs(vbc_max_v - vecmax(v(dp)-v(xdut.a1n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(dn)-v(xdut.a1p)) + abs(vbc_max_v - vecmax(v(dn)-v(xdut.a1p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a1p)-v(xdut.a1n)) + abs(vbc_max_v - vecmax(v(xdut.a1p)-v(xdut.a1n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a1n)-v(xdut.a1p)) + abs(vbc_max_v - vecmax(v(xdut.a1n)-v(xdut.a1p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-ed) + abs(vbc_max_v - vecmax(v(ckn)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-eh) + abs(vbc_max_v - vecmax(v(ckp)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* latch xdut.xb1
let ed = v(xdut.xb1.ed)
let eh = v(xdut.xb1.eh)
let ec = v(xdut.xb1.ec)
let et = v(xdut.xb1.et)
let vce_max_v = (vce_max_v + vecmax(v(xdut.b1n)-ed) + abs(vce_max_v - vecmax(v(xdut.b1n)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b1p)-ed) + abs(vce_max_v - vecmax(v(xdut.b1p)-ed)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b1n)-eh) + abs(vce_max_v - vecmax(v(xdut.b1n)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.b1p)-eh) + abs(vce_max_v - vecmax(v(xdut.b1p)-eh)))/2
let vce_max_v = (vce_max_v + vecmax(ed-ec) + abs(vce_max_v - vecmax(ed-ec)))/2
let vce_max_v = (vce_max_v + vecmax(eh-ec) + abs(vce_max_v - vecmax(eh-ec)))/2
let vce_max_v = (vce_max_v + vecmax(ec-et) + abs(vce_max_v - vecmax(ec-et)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a1p)-v(xdut.b1n)) + abs(vbc_max_v - vecmax(v(xdut.a1p)-v(xdut.b1n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.a1n)-v(xdut.b1p)) + abs(vbc_max_v - vecmax(v(xdut.a1n)-v(xdut.b1p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b1p)-v(xdut.b1n)) + abs(vbc_max_v - vecmax(v(xdut.b1p)-v(xdut.b1n))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b1n)-v(xdut.b1p)) + abs(vbc_max_v - vecmax(v(xdut.b1n)-v(xdut.b1p))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckp)-ed) + abs(vbc_max_v - vecmax(v(ckp)-ed)))/2
let vbc_max_v = (vbc_max_v + vecmax(v(ckn)-eh) + abs(vbc_max_v - vecmax(v(ckn)-eh)))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-ec) + abs(vbc_tail_v - vecmax(v(vb)-ec)))/2
* follower xdut.xf0p
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(q0p)) + abs(vce_max_v - vecmax(v(vccd)-v(q0p))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xf0p.ct)-v(xdut.xf0p.et)) + abs(vce_max_v - vecmax(v(xdut.xf0p.ct)-v(xdut.xf0p.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.c0p)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.c0p)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xf0p.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xf0p.ct))))/2
* follower xdut.xf0n
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(q0n)) + abs(vce_max_v - vecmax(v(vccd)-v(q0n))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xf0n.ct)-v(xdut.xf0n.et)) + abs(vce_max_v - vecmax(v(xdut.xf0n.ct)-v(xdut.xf0n.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.c0n)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.c0n)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xf0n.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xf0n.ct))))/2
* follower xdut.xf1p
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(q1p)) + abs(vce_max_v - vecmax(v(vccd)-v(q1p))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xf1p.ct)-v(xdut.xf1p.et)) + abs(vce_max_v - vecmax(v(xdut.xf1p.ct)-v(xdut.xf1p.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b1p)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.b1p)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xf1p.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xf1p.ct))))/2
* follower xdut.xf1n
let vce_max_v = (vce_max_v + vecmax(v(vccd)-v(q1n)) + abs(vce_max_v - vecmax(v(vccd)-v(q1n))))/2
let vce_max_v = (vce_max_v + vecmax(v(xdut.xf1n.ct)-v(xdut.xf1n.et)) + abs(vce_max_v - vecmax(v(xdut.xf1n.ct)-v(xdut.xf1n.et))))/2
let vbc_max_v = (vbc_max_v + vecmax(v(xdut.b1n)-v(vccd)) + abs(vbc_max_v - vecmax(v(xdut.b1n)-v(vccd))))/2
let vbc_tail_v = (vbc_tail_v + vecmax(v(vb)-v(xdut.xf1n.ct)) + abs(vbc_tail_v - vecmax(v(vb)-v(xdut.xf1n.ct))))/2
let vc_tail_min_v = v(vb)[0] - vbc_tail_v
print vce_max_v vbc_max_v vc_tail_min_v

* --- clock window: how far the clock can move earlier (data later, tsh > 0) or later (tsh < 0) against
* the data with all 16 decisions right; bisection between 0 (must pass) and 400 ps (a full bit: fails)
foreach dir 1 -1
  set lo = 0
  set hi = 400e-12
  foreach it 0 1 2 3 4 5 6 7 8 9
    let xm_ = ($lo + $hi)/2
    set xv = "$&xm_"
    let tshv = $dir*$xv
    alterparam tsh = $&tshv
    reset
    destroy all
    tran 0.5p 7.0n 0 2p
    let vq0 = v(q0p)-v(q0n)
    let vq1 = v(q1p)-v(q1n)
    compose pat0 values 1 1 0 1 1 1 0 1
    compose pat1 values 0 1 0 0 1 0 0 1
    let nerr = 0
    let k = 0
    while k lt 8
      let tk = 1312.5e-12 + k*800e-12
      meas tran d0 find vq0 at=$&tk > /dev/null
      meas tran d1 find vq1 at=$&tk > /dev/null
      if (d0 gt 0) ne pat0[k]
        let nerr = nerr + 1
      end
      if (d1 gt 0) ne pat1[k]
        let nerr = nerr + 1
      end
      let k = k + 1
    end
    if nerr eq 0
      set lo = "$xv"
    else
      set hi = "$xv"
    end
  end
  if $dir eq 1
    set wearly = "$lo"
  else
    set wlate = "$lo"
  end
end
let win_early_ps = $wearly*1e12
let win_late_ps = $wlate*1e12
print win_early_ps win_late_ps
.endc
.end
