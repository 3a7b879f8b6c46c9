* div5 unit deck: divide-by-5, duty cycle, ck-to-ck5 delay, reset behaviour (benches/unit/run.sh div5 CORNER)
* ---- stimulus: 1.25 GHz ck with 40 ps edges through 100 ohm; rstn from a source with 40 ps edges ----
* ck rises through vdd/2 at 1.0 ns + n x 0.8 ns. rstn: low until 3.12 ns (released 0.28 ns before the ck
* rising edge at 3.4 ns), low again 20.0-21.5 ns (a reset while running), released 0.3 ns before 21.8 ns.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vck cks 0 pulse(0 {vdd} 980p 40p 40p 360p 800p)
Rck cks ck 100
Vr rs 0 pwl(0 0 3.1n 0 3.14n {vdd} 20n {vdd} 20.04n 0 21.48n 0 21.52n {vdd})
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
* first release: ck rising edges after 3.14 ns are at 3.4, 4.2, ... ns
meas tran t_rel when v(rstn)=0.6 rise=1
meas tran t_ck1 when v(ck)=0.6 rise=1 td=3.14n
meas tran t_ck2 when v(ck)=0.6 rise=2 td=3.14n
meas tran t_r1 when v(ck5)=0.6 rise=1 td=3.14n
meas tran t_f1 when v(ck5)=0.6 fall=1 td=3.14n
meas tran t_r2 when v(ck5)=0.6 rise=2 td=3.14n
meas tran t_r3 when v(ck5)=0.6 rise=3 td=3.14n
let period_ns = (t_r3-t_r2)*1e9
let freq_mhz = 1e-6/(t_r3-t_r2)
let duty_pct = 100*(t_f1-t_r1)/(t_r2-t_r1)
let delay_ck_to_ck5_ps = (t_r1-t_ck1)*1e12
* edge_after_release: 1 if ck5 rose on the first ck rising edge after rstn rose (between it and the 2nd)
let edge_after_release = 1*((t_r1 gt t_ck1) and (t_r1 lt t_ck2)) + 2*((t_r1 gt t_ck2))
* steady state: 3rd ck5 rise against the ck rising edge that launched it (5 ck periods after t_ck1, x2)
meas tran t_ck11 when v(ck)=0.6 rise=11 td=3.14n
let delay_steady_ps = (t_r3-t_ck11)*1e12
meas tran t_10 when v(ck5)=0.12 rise=3 td=3.14n
meas tran t_90 when v(ck5)=1.08 rise=3 td=3.14n
let rise_10_90_ps = (t_90-t_10)*1e12
* reset while running: ck5 must fall after rstn falls (20.02 ns), stay low (checked from 100 ps after it
* fell to 21.5 ns) and rise on the first ck rising edge after rstn rises again (21.52 ns)
meas tran t_rst_fall when v(ck5)=0.6 fall=1 td=20.0n
let reset_to_ck5_low_ps = (t_rst_fall-20.02n)*1e12
let t_in_reset = t_rst_fall + 100p
meas tran ck5_max_in_reset max v(ck5) from=$&t_in_reset to=21.5n
meas tran ck5_max_initial_reset max v(ck5) from=0.2n to=3.1n
meas tran t_ckb when v(ck)=0.6 rise=1 td=21.52n
meas tran t_rb when v(ck5)=0.6 rise=1 td=21.52n
let delay_after_rerelease_ps = (t_rb-t_ckb)*1e12
meas tran ck5_high max v(ck5) from=10n to=20n
meas tran ck5_low min v(ck5) from=10n to=20n
* vdd current of div5 alone (its load gates have their own supply), 5 ck5 periods
meas tran idd_avg avg i(Vdd) from=10n to=30n
let idd_ua = -idd_avg*1e6
print period_ns freq_mhz duty_pct delay_ck_to_ck5_ps edge_after_release delay_steady_ps rise_10_90_ps delay_after_rerelease_ps reset_to_ck5_low_ps idd_ua
.endc
.end
