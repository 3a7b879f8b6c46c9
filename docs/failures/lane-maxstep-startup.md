# lane: a 5 or 10 ps largest step stops the lane's transient in its first nanoseconds

Symptom (design-time trials of the lane deck at tt, schematic, KLU unless said; the largest internal step
raised from 2 ps and nothing else changed): ngspice stopped with "Timestep too small ... trouble with
xslice.xbias.xqref" at
- 4.849 ns, 10 ps, with the former bias circuit;
- 3.355 ns, 10 ps, with the present one (circuits/bias.sp with Rz and Qsu);
- 3.355 ns, 10 ps, present bias, Sparse instead of KLU (stalled there and was stopped);
- 6.258 ns, 5 ps, present bias.
The lane's runs at 2 ps run through.

What the trials showed before they stopped (CPU seconds of the ngspice process, parse and operating point
included, against the 2 ps reference run of the former circuits at the same simulated time; all runs shared
the 8 cores with other jobs): 10 ps reached 4.85 ns in 346 s against the reference's 557 s, and 5 ps reached
6.17 ns in 506 s against 742 s: 32 to 38 % less, with fewer, longer steps that took more Newton iterations
each (7.2 a point at 5 ps; 2176 points in 6.26 ns). Matrix load (device evaluation) was 81 to 85 % of the
analysis time and factorisation 7 to 14 %. Sparse took about 1.45 times KLU's CPU time to reach 3.15 ns
(289 s against 200 s, both at 10 ps, run side by side).

Cause: not found. Each stop came 5 to 8 ps after a multiple of 50 ps, where the far end's PWL has a corner
(the end of a 50 ps ramp), and vb had settled (0.990 V) each time: it is not the bias's start-up. From there
every step size down to 1e-23 s failed, which points at a device state that no step can continue from (the
kit's VBIC model with self-heating reports a NaN from its temperature limiting at the lane's unpowered
operating point), or at a matrix spoiled by the steps' collapse (the far end's 100 nF coupling capacitors
over a 1e-23 s step), rather than at a step that was merely too long.

Outcome: the lane keeps its 2 ps largest step and KLU. A longer step would cut a third of the CPU time if
the stop were understood; it was not tried with method=gear or on other corners.
