# Bench phases: a PULSE source's corners held every transistor run to small steps

Symptom: the rotator table (benches/rotator/table.sp) and the lane took far more time points than their
edges need. In the rotator table's first 12 ns at tt (schematic, Sparse, 5 ps largest step) ngspice took
3,985 time points and 13,379 Newton iterations.

Cause: benches/models/phases.sp made each of the eight phase lines a PULSE source. ngspice sets a breakpoint
at every corner of a PULSE (the start and the end of each 41.7 ps ramp): 16 in every 400 ps over the eight
lines, one every 25 ps on average. At each breakpoint it restarts the integration at first order and cuts
its step to a tenth of the interval to the next breakpoint (0.8 ps after a 8.3 ps gap, 4.2 ps after a
41.7 ps one), and the step then only doubles each time point. The far end's PWL (benches/models/tx.sp's
input, 50 ps ramps) adds two more at each data transition.

Fix: each phase EMF is a B-source that computes the same periodic trapezoid from time (x, the time since the
line's rising ramp began, modulo the period). A B-source sets no breakpoint; the ramps' kinks are left to the
step control's truncation-error estimate. Same trial, same 12 ns: 2,508 time points and 9,154 Newton
iterations (32 % fewer). A tanh-shaped edge (no kinks at all) took the same number of time points (2,508):
the cost was the breakpoints, not the kinks, and the trapezoid stays, so that the stimulus is unchanged.

Check (the whole rotator table at tt, schematic, one transient each, the machine shared with 5 to 7 other
runs): the table with the B-source phases against the PULSE one differs by at most 0.094 ps rising (code 4) and 0.077 ps
falling (code 24), no slip or runt in either; 287 CPU s against 465 s. The sampler bench at slow (with its
search cut from 25 to 21 trials at the same time): setup + hold 14.75 ps against 14.77 ps, setup 12.80 /
12.83 ps, hold 1.95 / 1.93 ps, clock-to-Q 32.05 / 32.02 ps. A first version, periodic from t = -infinity (so
that each line started mid-ramp instead of at the PULSE's static level), moved the table's first 20 codes by
up to 0.6 ps and the sampler's hold by 0.6 ps through the different start; the EMF now holds the PULSE's
initial level until the first edge after t = 0, and the waveform is the PULSE's at every t >= 0.

The lane at tt (code 56, schematic, KLU, 2 ps largest step, the machine shared with 6 to 8 other runs): over
8 to 24 ns the B-source phases' run and the PULSE phases' run agree to 0.033 ps at the data bus's 82
differential crossings and 0.005 ps at rotator 0's clock's 80, and both compare 160 data and 78 edge bits
with no error; CPU 92 s a simulated nanosecond (2,348 s for 25.5 ns) against 184 s (5,422 s for 29.5 ns).

Not done: the far end's data PWL stays a PWL source in every deck (its breakpoints are a quarter of the
phases' in number).
