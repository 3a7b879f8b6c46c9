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

Follow-up (the breakpoints): every stop above came a few picoseconds after a source's corner, and the
phases' PULSE sources set a breakpoint every 25 ps on average (docs/failures/bench-phase-breakpoints.md).
With the phases made breakpoint-free B-sources (the same waveform), trials of the lane at tt (code 56,
schematic, KLU, window from 8 ns, 25.5 ns, the machine shared with 6 to 8 other runs):
- 5 ps largest step, far end's PWL as it was: ran through;
- 5 ps, far end as a B-source pwl too (no breakpoint left but the supplies' ramps), trapezoidal: ran through,
  5,119 time points, 22,896 Newton iterations, 1,177 CPU s; with method=gear 1,211 CPU s;
- 10 ps: stopped at 3.45 ns (far end as a B-source) and at 4.21 ns (far end's PWL), again in the bias
  block, so 10 ps stays out; the rotator table also stops at 10 ps (0.45 ns, before any code move) with
  breakpoint-free phases.
- against a 2 ps run of the same deck (far end's PWL, 8 to 24 ns; 2,348 CPU s, 13,539 time points), the
  data bus's 82 differential crossings moved by at most 0.60 ps at 5 ps (mean +0.40 ps; 1,253 CPU s,
  5,890 points; `option trtol=3` changed nothing) and by at most 0.34 ps at 4 ps (mean +0.24 ps; 1,574 CPU s,
  7,030 points); rotator 0's clock's 80 crossings by at most 0.26 and 0.11 ps. The far end as a B-source
  moved the bus by a further 0.17 ps on average, and gear by 1.05 ps in all.
The lane ran at 4 ps (the largest step within 0.5 ps of the 2 ps run's crossings) in the clean-clone CI run
of commit 3cf5fa7, and there its transients took far longer than in the trials: 3,324 CPU s at tt (the 5 ps
trial's corner run, four corners at once: 2,202 s) and 4,695 s at fast, and the whole run took 6,297 s (the
fast lane 100 minutes of it), too near the 120-minute limit. It now runs at 5 ps (benches/lane/lane.sp) with a 1.1 ns tail after the window (was
1.5 ns), trapezoidal, the far end's PWL unchanged: the data bus's crossings sit up to 0.60 ps (mean 0.40 ps)
from the 2 ps run's, 0.1 ps beyond the 0.5 ps asked of a faster lane, with the same bits and no error, and
eye widths within 0.001 UI; stated in signoff/pending (lane_speed).

Follow-up (the extracted rotator, 5 ps at fast): in the clean-clone CI run of commit 1931a6b (the rotators
extracted, the logic's code 56 at fast, where it had been 59) the fast lane's transient stopped at 8.87 ns,
after 1,670 CPU s: "timestep too small" on c2mos's tail npn of the clock chain (xslice.xcck.xqt), after "the
temperature limiting function received NaN" from the kit's VBIC self-heating. tt, slow and slow_cold ran
through at 5 ps in the same run (0 errors). The stop is a numerical one at one instant of one run (the same
deck ran through at 5 ps at every corner in two earlier runs, with code 59 at fast). Fix: the lane's largest
step is a parameter (t_max_ps, benches/lane/run.sh), 4.5 ps at fast and 5 ps elsewhere; 4 ps at fast would
have taken about 1.4 times as long as 5 ps (4,695 CPU s in the run of commit 3cf5fa7), which CI's 120
minutes cannot hold beside the rest. Not understood: why the temperature limiting sees a NaN (method=gear,
which may damp it, moved the bus's crossings by 1.05 ps in the trial above).

Follow-up (iref from a real source, the bias loop compensated): with iref from the PMOS source of
benches/models/iref.sp and the bias block of commit 74b3b95 (phase margin 65 to 69 deg at every corner,
benches/unit/bias_loop.sh), the rotator table's deck (benches/rotator/table.sp as signoff writes it at tt,
the extracted rotator, copied to a scratch folder and cut to its first 6 ns; Sparse; nothing else changed)
still stops at a 10 ps largest step: at 0.855 ns, "trouble with xbias.xqref" (102 points accepted, 14
rejected, 21.5 CPU s), with vb quiet at 0.990 V (1 mV bumps at the phases' edges). At 7 ps it stopped at
0.262 ns on the same device; at 5 ps it ran through the 6 ns (1,256 points, none rejected, 44 CPU s; vb
0.9912 V at 5.9 ns). Trials at 10 ps, one change each: Qref without self-heating (selft=0 on Qref) stopped at
0.655 ns on Qref; reltol 1e-4 at 1.053 ns on Qref; abstol 1e-14 with vntol 1e-7 at 0.655 ns on Qref;
method=gear at 0.260 ns on clkbuf's input HBT (xcb.xqin); a 20 fF capacitor added (scratch netlist only) on
Qref's collector moved the stop to 0.450 ns on clkbuf's xqip, one on Qref's emitter to 0.655 ns on a
sampler's xqdp. So a stable, well-damped loop and a source that
bounds the pin do not let a 10 ps step run: the stops are not the loop's ringing. Qref is the device that
ngspice names first, also without its self-heating, but with Qref's nodes made slower the next HBT elsewhere
stops the run instead: the 10 ps step fails the slice's HBT circuits at large, and why is not found. docs/failures/bias-qref-selfheating-stop.md has the one stop that
a shorter step or a tighter reltol did cure (a 1 ns step at Qref's turn-on, slow ramp deck).

Follow-up (the lane's speed, 2026-12-20; the lane bench as signoff runs it, `LANE_CODE=54 signoff sim
signoff/periodlock.toml lane --corner tt`, tree of commit 331af68 with the bias block and iref source of
commit 0a2ff7a, schematic blocks and the extracted rotator, the machine shared with other runs):
- The lane had been running on Sparse 1.3 under signoff, not KLU (docs/failures/lane-solver-sparse.md); the
  deck now asks for KLU itself. Its profile before that is docs/lane-profile.md.
- The run now stops 1.1 ns after the last compared word (ngspice's stop and resume at the first compared
  ck250 edge after 8 ns) instead of at a fixed 25.1 ns; the window still starts at 8 ns, because the powered
  operating point did not converge and the first word after div5's reset holds errors from the bias's
  start-up (docs/failures/lane-operating-point.md).
- tt: 0 errors in 239 bits (160 + 79), eye width 0.956 UI, window [8, 23.68] ns, the run 23.78 ns; 5,506
  time points, none rejected, 22,418 iterations (4.07 a point); load 991 s, factor 95 s, solve 27 s;
  1,026 CPU s, 4.29 s a compared bit (the run of docs/lane-profile.md, on Sparse and 25.1 ns long: 2,046 s, 8.56 s
  a bit). With the real iref source the first compared edge moved from 9.48 to 10.68 ns, and vb settled
  within 1 % at 5.47 ns (2.98 ns with the ideal iref), so the shorter run took 1.3 ns off the 25.1 ns, not
  the 2.5 ns it took in the trial with the ideal source.
- fast at 5 ps (LANE_TMAX_PS=5, a design-time override, code 56): "Timestep too small" at 9.86 ns on the
  bias block's Qref (xslice.xbias.xqref), after 574 CPU s, before the window's first edge: the fast lane keeps
  its 4.5 ps step, for this stop (the same device's stops: docs/failures/lane-eye-scan-step-stop.md).
- The reference: the same bench at tt with a 2 ps largest step (LANE_TMAX_PS=2, design-time override, same
  tree), 12,636 points, 42,722 iterations (3.38 a point), 1,902 CPU s: 0 errors in the same 239 bits (PRBS
  offset 39 in both), eye width 0.9563 UI against 0.9561. Over the compared window [8, 23.678] ns the data
  bus's 81 differential crossings (v(xslice.dbp) - v(xslice.dbn), 0 V; build/tools/rawdump and crossings)
  of the 5 ps run sit at most 0.604 ps from the reference's (mean +0.409 ps, rms 0.430 ps), and rotator 0's
  clock's 78 at most 0.159 ps (mean +0.103 ps): the 5 ps lane is 0.10 ps beyond the 0.5 ps asked, as in the
  trial of commit 3cf5fa7's deck above (0.60 ps).
- slow (code 9, same tree, 5 ps): 0 errors in 239 bits, eye width 0.9355 UI, window [8, 24.44] ns, 970 CPU s,
  4.06 s a bit. slow_cold (code 9, 5 ps): 0 errors in 239 bits, eye width 0.9479 UI, window [8, 24.41] ns,
  1,288 CPU s, 5.39 s a bit. fast (code 56, 4.5 ps): 0 errors in 239 bits, eye width 0.9486 UI, window [8, 23.53] ns,
  1,401 CPU s, 5.86 s a bit.
- Candidates beside the reference (same bench, tt, LANE_TMAX_PS, same tree), data bus / rotator 0's clock
  against the 2 ps run over [8, 23.678] ns, largest and mean difference:

  | largest step | CPU s (s a bit) | points, iterations | bus: max / mean (ps) | clock: max / mean (ps) | errors / bits | eye (UI) |
  |---|---|---|---|---|---|---|
  | 2 ps (reference) | 1,902 (7.96) | 12,636, 42,722 | - | - | 0 / 239 | 0.9563 |
  | 4 ps | 1,144 (4.79) | 6,571, 25,786 | 0.344 / +0.242 | 0.052 / +0.036 | 0 / 239 | 0.9556 |
  | 4.5 ps | 1,092 (4.57) | 6,012, 24,080 | 0.465 / +0.286 | 0.132 / +0.078 | 0 / 239 | 0.9557 |
  | 5 ps | 1,026 (4.29) | 5,506, 22,418 | 0.604 / +0.409 | 0.159 / +0.103 | 0 / 239 | 0.9561 |

  Outcome: the lane runs at 4.5 ps at every corner (commit 9b590a9), the largest of these steps within the
  0.5 ps asked, and fast's step, so the fast lane is at the same step as the others. 5 ps would save 6 % of
  the CPU and is 0.10 ps beyond the bar.
- The bench at its 4.5 ps step (commit 9b590a9, code 9): slow 0 errors in 239 bits, eye width 0.9369 UI,
  window [8, 24.44] ns, 1,082 CPU s, 4.53 s a bit; slow_cold 0 errors in 239 bits, eye width 0.9477 UI,
  window [8, 24.41] ns, 1,429 CPU s, 5.98 s a bit (fast at 4.5 ps: above, 1,401 s, 5.86 s a bit).
