* div5 unit deck: divide-by-5, duty cycle, ck-to-ck5 delay, reset behaviour, reset release at every phase
* of ck, terminal voltages (benches/unit/run.sh div5 CORNER)
* ---- stimulus: 1.25 GHz ck through 100 ohm with the clock c2mos's edges at this corner (0-100 %: 120 ps
* at tt and fast, 200 ps at slow and slow_cold, the c2mos's 195 ps rounded up; see benches/unit/deser5.sp
* and docs/failures/div5-deck-slow-cold-breakpoint.md: with 195 ps the slow_cold transient stopped at
* 15.70 ns, the start of ck's 19th falling edge); rstn from a source with
* 40 ps edges ----
* ck rises through vdd/2 at 1.0 ns + n x 0.8 ns. rstn: low until 3.12 ns (released 0.28 ns before the ck
* rising edge at 3.4 ns), low again 18.5-21.5 ns (a reset while running, asserted while ck5 is high),
* released 0.28 ns before the ck rising edge at 21.8 ns.
* The release sweep then moves the first release over a ck period (trel, 14 points, 10 ps apart near the
* ck rising edge).
.param trck={cnr == 1 || cnr == 2 ? 200p : 120p}
.param trel=3.1n
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vck cks 0 pulse(0 {vdd} {1n-trck/2} {trck} {trck} {400p-trck} 800p)
Rck cks ck 100
Vr rs 0 pwl(0 0 {trel} 0 {trel+40p} {vdd} 18.5n {vdd} 18.54n 0 21.48n 0 21.52n {vdd})
Rr rs rstn 100
* ---- DUT and its load: 16 deser5 ck5 pin stages (0.4/0.8u inverter, its 1/2u inverter, 10 fF gate
*      estimate of the ck5 flip-flop net), 150 fF wire estimate, 20 fF estimate for the ck250 output ----
X1 ck rstn ck5 vdd 0 div5
Cwire ck5 0 150f
Cck250 ck5 0 20f
.subckt ck5pin in vddl
Xa in b vddl 0 deser5_inv wn=0.4u wp=0.8u
Xb b c vddl 0 deser5_inv wn=1u wp=2u
Cb b 0 10f
Cc c 0 10f
.ends ck5pin
XL1 ck5 vddl ck5pin
XL2 ck5 vddl ck5pin
XL3 ck5 vddl ck5pin
XL4 ck5 vddl ck5pin
XL5 ck5 vddl ck5pin
XL6 ck5 vddl ck5pin
XL7 ck5 vddl ck5pin
XL8 ck5 vddl ck5pin
XL9 ck5 vddl ck5pin
XL10 ck5 vddl ck5pin
XL11 ck5 vddl ck5pin
XL12 ck5 vddl ck5pin
XL13 ck5 vddl ck5pin
XL14 ck5 vddl ck5pin
XL15 ck5 vddl ck5pin
XL16 ck5 vddl ck5pin
* ---- analysis and measures ----
.control
tran 2p 32n
* vdd/2 and 10/90 % of vdd as global variables (the deck's vdd parameter is not a vector)
let vhv = v(vdd)[1]/2
let v10v = v(vdd)[1]*0.1
let v90v = v(vdd)[1]*0.9
set vh = "$&vhv"
set v10 = "$&v10v"
set v90 = "$&v90v"
* terminal-voltage check (run by run.sh): every sg13_lv device of the div5 against the kit's rating
* (tools/mosv), and the extremes of every node of the div5 and ck5 for reference (tools/vterm)
write vterm.raw
echo "x1.* ck5" > vterm.nodes
* the expanded netlist (every device with its nodes) and the devices whose terminals are judged (tools/mosv)
listing e > vterm.listing
echo "x1.*" > vterm.devices
* first release: ck rising edges after 3.14 ns are at 3.4, 4.2, ... ns
meas tran t_ck1 when v(ck)=$vh rise=1 td=3.14n
meas tran t_ck2 when v(ck)=$vh rise=2 td=3.14n
meas tran t_ck3 when v(ck)=$vh rise=3 td=3.14n
meas tran t_ck4 when v(ck)=$vh rise=4 td=3.14n
meas tran t_r1 when v(ck5)=$vh rise=1 td=3.14n
meas tran t_f1 when v(ck5)=$vh fall=1 td=3.14n
meas tran t_r2 when v(ck5)=$vh rise=2 td=3.14n
meas tran t_r3 when v(ck5)=$vh rise=3 td=3.14n
let period_ns = (t_r3-t_r2)*1e9
let freq_mhz = 1e-6/(t_r3-t_r2)
let duty_pct = 100*(t_f1-t_r1)/(t_r2-t_r1)
* edge_after_release: the ck rising edge after the release (1st, 2nd, ...) that ck5's first rise follows
* (the synchroniser releases the divider after the 1st; it counts on the 2nd)
let edge_after_release = 1*((t_r1 gt t_ck1) and (t_r1 lt t_ck2)) + 2*((t_r1 gt t_ck2) and (t_r1 lt t_ck3)) + 3*((t_r1 gt t_ck3) and (t_r1 lt t_ck4)) + 4*(t_r1 gt t_ck4)
* ck rising to ck5 rising: the last ck rising edge before ck5's rise (the divider's state moved on it;
* ck5 follows half a period later through the retiming flip-flop)
let tq = t_r2 - 800p
meas tran t_ckl when v(ck)=$vh rise=1 from=$&tq
let delay_ck_to_ck5_ps = (t_r2-t_ckl)*1e12
let tq = t_r3 - 800p
meas tran t_ckl3 when v(ck)=$vh rise=1 from=$&tq
let delay_steady_ps = (t_r3-t_ckl3)*1e12
meas tran t_10 when v(ck5)=$v10 rise=3 td=3.14n
meas tran t_90 when v(ck5)=$v90 rise=3 td=3.14n
let rise_10_90_ps = (t_90-t_10)*1e12
* reset while running: ck5 must fall after rstn falls (18.52 ns), stay low (checked from 100 ps after it
* fell to 21.5 ns) and rise after the 2nd ck rising edge after rstn rises again (21.52 ns)
meas tran t_rst_fall when v(ck5)=$vh fall=1 td=18.5n
let reset_to_ck5_low_ps = (t_rst_fall-18.52n)*1e12
let t_in_reset = t_rst_fall + 100p
meas tran ck5_max_in_reset max v(ck5) from=$&t_in_reset to=21.5n
meas tran ck5_max_initial_reset max v(ck5) from=0.2n to=3.1n
meas tran t_ckb when v(ck)=$vh rise=2 td=21.52n
meas tran t_rb when v(ck5)=$vh rise=1 td=21.52n
let delay_after_rerelease_ps = (t_rb-t_ckb)*1e12
meas tran ck5_high max v(ck5) from=10n to=18n
meas tran ck5_low min v(ck5) from=10n to=18n
* vdd current of div5 alone (its load gates have their own supply), 3 ck5 periods (6-18 ns)
meas tran idd_avg avg i(Vdd) from=6n to=18n
let idd_ua = -idd_avg*1e6
print period_ns freq_mhz duty_pct delay_ck_to_ck5_ps edge_after_release delay_steady_ps rise_10_90_ps delay_after_rerelease_ps reset_to_ck5_low_ps ck5_max_in_reset ck5_max_initial_reset idd_ua
* ---- release sweep: rstn released at trel = 3.1 ns + 0 .. 700 ps, 14 points, denser near the ck rising
*      edge at 3.4 ns (300 ps after the first point); for each: which ck rising edge after the release ck5 first follows
*      (edge_n), ck5's first high time (a runt would be short; 2 ck periods = 1600 ps asked), the highest
*      ck5 before its first rise (a glitch), and ck5's first rise against the ck edge before it ----
setplot const
let edge_min = 9
let edge_max = 0
let high_min = 1
let glitch_max = 0
let d_min = 1
let d_max = 0
foreach dt 0 100 200 260 280 290 300 310 320 340 400 500 600 700
  alterparam trel={3.1n + $dt*1e-12}
  reset
  tran 2p 9n
  let tr0 = 3.1n + $dt*1e-12 + 20p
  meas tran c1 when v(ck)=$vh rise=1 from=$&tr0
  meas tran c2 when v(ck)=$vh rise=2 from=$&tr0
  meas tran c3 when v(ck)=$vh rise=3 from=$&tr0
  meas tran c4 when v(ck)=$vh rise=4 from=$&tr0
  meas tran c5 when v(ck)=$vh rise=5 from=$&tr0
  meas tran r1 when v(ck5)=$vh rise=1 from=$&tr0
  meas tran f1 when v(ck5)=$vh fall=1 from=$&r1
  let n = 1*((r1 gt c1) and (r1 lt c2)) + 2*((r1 gt c2) and (r1 lt c3)) + 3*((r1 gt c3) and (r1 lt c4)) + 4*((r1 gt c4) and (r1 lt c5))
  let hi = f1 - r1
  let tg = r1 - 100p
  meas tran g max v(ck5) from=0.2n to=$&tg
  let tq = r1 - 800p
  meas tran cl when v(ck)=$vh rise=1 from=$&tq
  let dd = r1 - cl
  echo "release_$dt: edge_n = $&n, first_high_ps = $&hi, ck5_max_before_v = $&g"
  if n lt const.edge_min
    let const.edge_min = n
  end
  if n gt const.edge_max
    let const.edge_max = n
  end
  if hi lt const.high_min
    let const.high_min = hi
  end
  if g gt const.glitch_max
    let const.glitch_max = g
  end
  if dd lt const.d_min
    let const.d_min = dd
  end
  if dd gt const.d_max
    let const.d_max = dd
  end
end
let release_edge_min = const.edge_min
let release_edge_max = const.edge_max
let release_first_high_min_ps = const.high_min*1e12
let release_ck5_glitch_max_v = const.glitch_max
let release_delay_min_ps = const.d_min*1e12
let release_delay_max_ps = const.d_max*1e12
print release_edge_min release_edge_max release_first_high_min_ps release_ck5_glitch_max_v release_delay_min_ps release_delay_max_ps
.endc
.end
