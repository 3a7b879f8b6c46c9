* pulse: pulse response from the far end to the data-sampler input (dbp - dbn), for the link model
*
* Run by benches/blocks/characterise.sh once for each channel and CTLE setting, which writes beside this
* deck pulse_din.inc (the far end's PWL) and frontend_setup.inc (the channel and the CTLE's lines pk1 .. pk3
* at the setting: benches/blocks/frontend.inc), replaces $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT and
* $PULSE_STOP (the run's length, from the channel's bit count) and $PULSE_STEP (the largest step: 4 ps, and
* 3 then 2 ps on a run made again after a stop), and fits the result with build/tools/pulsefit.
* Stimulus: PRBS7 from the far end (tools/prbspwl: bit k in [k x 100 ps, (k + 1) x 100 ps), +-1 V at din,
* 50 ps linear ramps = 30 ps 20-80 %), 189 bits on the 7 dB channel: 18.9 ns, of which the fit reads 3.0 to
* 18.6 ns (156 unit intervals, every 50-bit window of the PRBS7 period once: benches/blocks/characterise.sh
* says why, and gives the other channels' counts; the first 3 ns are left out: the phases and the samplers'
* clocks start at t = 0 from their operating point). The far end drives the channel through its
* own 50 ohm a side (benches/models/tx.sp); the circuit and its load are in benches/blocks/frontend.inc.
* Output: pulse.raw with v(dbp) and v(dbn); ngspice's step at most 4 ps at the first attempt (a trial at tt against 2 ps: 135
* against 174 CPU s, the same fit residual to 0.01 mV, pulse samples within 2.6 mV on the 10 mV/ps edges,
* i.e. within 0.3 ps). reltol 1e-4 (ngspice's default 1e-3): at the default, runs of this deck stopped with
* "Timestep too small" on the bias block's Qref (docs/failures/characterisation-pulse-qref-stop.md): on
* the 16 dB channel at tt at 2.264 ns at settings 1 and 2; with 1e-4 the stopping run went through (89
* against about 64 CPU s for the other 16 dB runs at the default); with 1e-4 a run on the 7 dB channel at
* setting 1 still stopped (4.968 ns, the bias block's Qb) and went through at a 3 ps largest step, so the
* script makes a stopped run again at 3 ps, then 2 ps.

*** header (kit models at this corner, temperature, vdd, vcc), leaf blocks, bench models ***
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/tx.sp
.include $ROOT/benches/models/phases.sp
.include $ROOT/benches/models/iref.sp

*** stimulus: the far end's PWL at din; the channel and the CTLE's setting (both written by the script) ***
.include pulse_din.inc
.include frontend_setup.inc

*** DUT and its load ***
.include $ROOT/benches/blocks/frontend.inc

*** analysis ***
.control
set num_threads=1
option reltol=1e-4
save v(dbp) v(dbn)
tran 1p $PULSE_STOP 0 $PULSE_STEP
write pulse.raw v(dbp) v(dbn)
.endc
.end
