* clock_noise: output noise of the clock path (rotator 0 at code 0 and clkbuf 0) at its crossing, for the
*   model's clock-path random jitter
*
* Run by benches/blocks/characterise.sh (it replaces $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT), which
* divides the noise by the slew of ck0p - ck0n at its rising crossing (benches/blocks/clock.sp) to give
* clock_rj_ps_rms = v_noise / slew.
* Operating point: the crossing. Every phase line is held at the phases' crossing level, vcc - 0.15 V (the
* middle of the phase model's vcc .. vcc - 0.3 V), through the phase model's own source impedance (100 ohm
* and the 30 fF wire a side), so that the selected pair, clkbuf's pair and its followers sit balanced, as
* they pass through the crossing. This is the usual stationary estimate of a CML clock path's jitter: the
* noise of the balanced circuit over the slope at the crossing (the circuit's noise is cyclostationary; the
* estimate takes its value at the crossing for all time).
* Noise sources: every device and resistor of rotator 0, clkbuf 0, the bias block and the loads
* (benches/blocks/clockpath.inc), and the phase source's 100 ohm resistors (the DLL's output resistance
* stand-in: its noise is counted as part of the clock path's jitter here).
* Analysis: .noise of v(ck0p, ck0n), input the ph0p source, 20 points a decade from 10 MHz to 20 GHz,
* integrated over that band (the crossing's slope is 10 to 12 mV/ps; 20 GHz is above clkbuf's bandwidth).
* Solver: Sparse (the script's .spiceinit sets no KLU: KLU breaks .noise).
* Prints: clk_noise_uv_rms (integrated), clk_noise_nv_1ghz (density), clk_cross_v (ck0p - ck0n at the
*   operating point: near 0 V when the path is balanced; the script checks it).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/iref.sp

*** stimulus: every phase line at the crossing level, 100 ohm and 30 fF as in benches/models/phases.sp ***
Vph0p sph0p vccl dc -0.15 ac 1
Vph0n sph0n vccl -0.15
Vph1p sph1p vccl -0.15
Vph1n sph1n vccl -0.15
Vph2p sph2p vccl -0.15
Vph2n sph2n vccl -0.15
Vph3p sph3p vccl -0.15
Vph3n sph3n vccl -0.15
Rph0p sph0p ph0p 100
Rph0n sph0n ph0n 100
Rph1p sph1p ph1p 100
Rph1n sph1n ph1n 100
Rph2p sph2p ph2p 100
Rph2n sph2n ph2n 100
Rph3p sph3p ph3p 100
Rph3n sph3n ph3n 100
Cph0p ph0p vss 30f
Cph0n ph0n vss 30f
Cph1p ph1p vss 30f
Cph1n ph1n vss 30f
Cph2p ph2p vss 30f
Cph2n ph2n vss 30f
Cph3p ph3p vss 30f
Cph3n ph3n vss 30f

*** DUT and its loads ***
.include $ROOT/benches/blocks/clockpath.inc

.control
set num_threads=1
op
let clk_cross_v = v(ck0p) - v(ck0n)
echo "clk_cross_v = $&clk_cross_v"
noise v(ck0p,ck0n) Vph0p dec 20 10e6 20e9
setplot noise1
let clk_noise_nv_1ghz = onoise_spectrum[40]*1e9
echo "clk_noise_nv_1ghz = $&clk_noise_nv_1ghz"
setplot noise2
let clk_noise_uv_rms = onoise_total*1e6
echo "clk_noise_uv_rms = $&clk_noise_uv_rms"
.endc
.end
