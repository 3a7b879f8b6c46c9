* tail unit deck: how the npn13G2 tails of div2, demux12 and the sampler hold their current when their
* collector sits low (slow_cold), and the tail transistor's fT there (run: benches/unit/run.sh tail CORNER)
*
* Each tail as drawn in its block: npn13G2 Nx=1, base on vb, rppd emitter resistor to vss:
*   div2 latch    0.30 mA  rppd 1 x 1.87 um     (circuits/div2.sp, div2_latch)
*   demux12 latch 0.15 mA  rppd 1 x 4.60 um     (circuits/demux12.sp, demux12_latch)
*   sampler master 0.60 mA rppd 2 x 1.51 um     (circuits/sampler.sp, sampler_latch of the master)
* vb: the bias block's rule (Vbe of a reference npn13G2 at iref = 100 uA plus iref x Rref), buffered by an
* ideal source, as in the div2 and demux12 unit decks. Each collector is swept from 0.2 to 1.2 V by an
* ideal source (the latch above it, here a supply).
*
* What it prints, for each tail t (div2, demux12, sampler):
*   t_ic_1v_ma      its current with the collector at 1.0 V
*   t_vc_1pct_v     the collector voltage at which the current has fallen 1 % below that
*   t_loss_pct_at_vVC  (VC in hundredths of a volt, e.g. _at_v044) the current's loss, %, at the lowest
*                   collector that its block's unit deck reports
*                   at slow_cold (div2 0.44 V, demux12 0.46 V, sampler 0.41 V at the clock crossings,
*                   0.52 V at the operating point)
*   t_vbc_at_vVC    its base-collector forward bias there, V
*   t_loss_pct_at_v052  the loss at 0.52 V (the sampler master tail's collector at its operating point)
*   t_ft_ghz_at_vVC, t_ft_ghz_at_1v  the tail transistor's fT at its current, emitter at the drawn tail's
*                   emitter voltage, collector at VC and at 1.0 V (ac: |ic/ib| = 1, base driven by a
*                   voltage source, collector held)
.option warn=1
vvcc vcc 0 {vcc}
.include $ROOT/benches/models/iref.sp
Xiref ref vcc 0 iref_src
XQref ref ref eref 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1u l=7.515u b=0
Evb vb 0 ref 0 1
* the three tails
Vc1 c1 0 1.0
XQ1 c1 vb e1 0 npn13G2 Nx=1
XR1 e1 0 0 rppd w=1u l=1.87u b=0
Vc2 c2 0 1.0
XQ2 c2 vb e2 0 npn13G2 Nx=1
XR2 e2 0 0 rppd w=1u l=4.60u b=0
Vc3 c3 0 1.0
XQ3 c3 vb e3 0 npn13G2 Nx=1
XR3 e3 0 0 rppd w=2u l=1.51u b=0
* fT test transistor: emitter held at the tail's emitter voltage, base at that plus a DC Vbe (set below
* from the tail's own Vbe at 1.0 V) with 1 V ac, collector held
.param vbe_t=0.9 ve_t=0.2 vc_t=1.0
Vet et 0 {ve_t}
Vbt bt et dc {vbe_t} ac 1
Vct ct 0 {vc_t}
XQt ct bt et 0 npn13G2 Nx=1
.control
set num_threads=1
foreach t 1 2 3
  if $t eq 1
    set nm = div2
    set vlow = 0.44
    set vt = v044
  end
  if $t eq 2
    set nm = demux12
    set vlow = 0.46
    set vt = v046
  end
  if $t eq 3
    set nm = sampler
    set vlow = 0.41
    set vt = v041
  end
  dc Vc$t 0.2 1.2 0.005
  let ic = -i(Vc$t)
  meas dc i1 find ic at=1.0
  let lim = 0.99*i1
  meas dc v1 when ic=$&lim cross=1
  meas dc il find ic at=$vlow
  meas dc il52 find ic at=0.52
  meas dc vbl find v(vb) at=$vlow
  meas dc vel find v(e$t) at=$vlow
  meas dc ve1 find v(e$t) at=1.0
  meas dc vb1 find v(vb) at=1.0
  let {$nm}_ic_1v_ma = i1*1e3
  let {$nm}_vc_1pct_v = v1
  let {$nm}_loss_pct_at_$vt = 100*(1 - il/i1)
  let {$nm}_vbc_at_$vt = vbl - $vlow
  let {$nm}_loss_pct_at_v052 = 100*(1 - il52/i1)
  print {$nm}_ic_1v_ma {$nm}_vc_1pct_v {$nm}_loss_pct_at_$vt {$nm}_vbc_at_$vt {$nm}_loss_pct_at_v052
  * fT at the tail's own bias: Vbe from the tail at 1.0 V, emitter at its voltage there (kept as
  * variables: the dc plot's vectors are out of reach once the ac plots exist)
  let vbe = vb1 - ve1
  set vbe_s = "$&vbe"
  set vel_s = "$&vel"
  set ve1_s = "$&ve1"
  alterparam vbe_t=$vbe_s
  alterparam ve_t=$vel_s
  alterparam vc_t=$vlow
  reset
  ac dec 20 1e9 2e12
  let h21 = mag(i(Vct)/i(Vbt))
  meas ac ftl when h21=1 cross=1
  set ftl_s = "$&ftl"
  alterparam ve_t=$ve1_s
  alterparam vc_t=1.0
  reset
  ac dec 20 1e9 2e12
  let h21 = mag(i(Vct)/i(Vbt))
  meas ac ft1 when h21=1 cross=1
  let ftl = $ftl_s
  let {$nm}_ft_ghz_at_$vt = ftl*1e-9
  let {$nm}_ft_ghz_at_1v = ft1*1e-9
  print {$nm}_ft_ghz_at_$vt {$nm}_ft_ghz_at_1v
end
.endc
.end
