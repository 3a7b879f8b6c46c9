# periodlock: the link model

A bit-by-bit C++17 model of the receive link around the Verilated logic (rtl/periodlock_logic.sv), built by
`make model` into build/model/linkmodel. It takes one corner's block figures from a parameter file (written by
the block characterisation at that corner, benches/blocks/characterise.sh), runs the logic's loop closed
around the samplers, and gives the long runs that no transistor run can: drift over 10^7 bits, jitter
tolerance, lock time. Every figure from it is a model figure, and an error count from it is an estimate at
the random jitter and noise that it states (printed as rj_ps_rms and noise_mv_rms in every run).

## One file a step (model/)
| File | Step | Equation or rule |
|---|---|---|
| params | the parameter file | strict `key = value` reader: a missing, unknown, repeated or unparsable key fails; the received signal per CTLE setting (pulse_mv_sK, dc_mv_sK, pulse_fit_rms_mv_sK, noise_mv_rms_sK, same length for every K) or one fixed response (pulse_mv, dc_mv, ...: the test cases' files) |
| received | the bus voltage | v(t) = dc_mv_sK + sum_k b_k h_K(t - k ui), b_k = +-1, h_K the corner's pulse response at the CTLE setting K in force, linear between its samples; no bit before k = 0 |
| rotator | lines to phase | rot_o lines decoded to each rotator's code (retiming states: the phase of the pair that carries the current; other states fail); the table row of that code, unwrapped |
| clock | sampler instants | t = phase_origin + m T + table(u_r) + (clock_delay(t) - clock_delay_ps) + sj(t) + rj, T = 400 ps (1 - ppm 1e-6) |
| sampler | decision | the sign of the mean of v over [t - setup_ps, t + hold_ps] plus Gaussian noise (noise_mv_rms) |
| regroup | 1:2 and 1:5 | d[4q + j] = Dj of cycle q, e[4q + j] = Ej, ten rotator cycles a 40 + 40 bit ck250 word |
| logic | the Verilated logic | one clk_i edge a ck250 period; register writes synchronous |
| link | the loop's timing | word n is sampled in cycles 10n..10n+9, reaches the logic at edge n + 2; rot_o of edge n moves the rotators from cycle 10n + 2, and ctle_o of edge n sets the received signal's and the noise's CTLE setting from cycle 10n + 2 |
| margin | eye, bathtub and sampling margin | the deterministic eye (the measure of tools/eye.hpp on v(t)); a fixed-phase bathtub with a Gaussian estimate; the data samplers' margins at the rotators' codes (tools/margins.hpp on the model's instants and v(t)) |
| cases | runs | lock from reset, jitter trials and their bisection, the slew bound, the code scan, the CTLE adaptation |

Stated rules:
- **ppm sign**: positive ppm = the receiver's phases faster than nominal (period 400 ps (1 - ppm 1e-6)), the far
  end's bits slower, as benches/models/phases.sp; the loop then raises its code (a test checks the
  integrator's sign and size at +-300 ppm).
- **Random jitter**: rj_ps_rms = sqrt(clock_rj_ps_rms^2 + tx_rj_ps_rms^2), drawn afresh for every sampler edge
  (white); sinusoidal jitter is applied to the sampling instants as the equal and opposite move of the data.
- **Noise**: Gaussian, noise_mv_rms_sK of the CTLE setting in force, afresh for every decision, added to the
  aperture mean.
- **CTLE setting**: the cases that run the logic follow its ctle_o (Logic::ctle(), the pk1..pk3 lines): the
  reset setting 2 unless CTLE (0x0B) is written or the adaptation changes it. A change is put in force from
  cycle 10n + 2 of the edge n that registers it, as the rotator lines are, and every bit's response switches
  at once (received.hpp): the bits sent before the change are summed with the new setting's response too,
  which overstates (or misplaces) the glitch of a change by at most the tail of the two responses beyond
  it; the CTLE's own settling is not modelled. eye, margin and scan run no logic and take `--ctle K`
  (required with a file per setting). A file of one fixed response (params.hpp; tests/cases/*.params) is
  read as a channel that no setting moves: every setting takes its one response.
- **Aperture**: the sampler decides the sign of the mean of v over [t - setup_ps, t + hold_ps]; no
  metastability.
- **Latency**: 2 ck250 edges from the end of a word's sampling window to the logic's input register (the
  slice), the logic's own edges to rot_o (its header states them: 5 at its branch's commit 72bf4b0, 7 at
  74bdf87), and 2 rotator cycles (0.8 ns) from rot_o to the rotators.
- **Drift**: the clock-path delay holds its fast-corner value until the count starts, then moves linearly to
  its slow-corner value in 100 us and back, as a triangle, over the whole count.
- **Framing**: word w holds rotator cycles 10w..10w+9 of the run; the checker and the phase detector do not
  depend on the choice.
- A PRBS31 run first writes the logic's CTRL = 0x0009 (enable, PRBS31 checker); other registers keep their
  reset values unless `--regs` writes them.

## Runs (linkmodel --params FILE --case ...)
lock, drift, jtol (bisection, or `--sweep`), trial, eye, margin, scan, codescan, adapt; each prints `name = number`
lines (main.cpp's header has the options), with ctle_setting (the setting whose response and noise the run
used, at its end) and channel. Bench `model` (benches/model/run.sh) runs the characterisation on the three
channels (3db, 7db, 16db), then on the 7 dB channel at the reset setting 2, without the adaptation, drift, jtol
at 400 kHz and 20 MHz (10^7 bits each), lock at +-300 ppm and the code scan; then on each channel the code
scan at each of the four settings and the adaptation from reset (benches/model/adapt.sh). `adapt` runs the
adaptation from reset: CTLE = 0xc776 (the reset fields with adapt_en) on the 4th edge after the release, the
logic's own search once it enters lock, until CTLE_STATE's done bit and 20 us more; it prints the setting, the
words to done, the spans that the logic found, the loop's code and locked. A code scan at a fixed setting is
`codescan --regs 0x0b=0xc77K` (setting K, the adaptation off). jtol and trial take
`--freeze-after-lock 1`: CTRL freeze is written after the lock and the settling, before the jitter starts, so
the loop does not follow at all; at `--ppm 0` (where a frozen loop keeps its place) its tolerance is the
eye-limited floor that docs/plots/model_jtol.png draws beside each corner's sweep.

`scan` is a bathtub of a fixed data-sampler phase, with no loop. `codescan` is the logic's own eye-width scan by
rotator code (cases.hpp, code_scan): from reset at 0 ppm on PRBS7 until locked_o (or the time-out: a loop that never locks is scanned where the freeze holds it, codescan_locked = 0), CTRL = enable | freeze holds
the loop and the sequencer at the locked code c; for each offset o (-16 to 15 by default) CODE_OFFSET = o walks
the data rotators 0 and 2 to c + o and c + o + 16, one code a word, while the edge rotators stay at c + 8 and
c + 24; after 8 more edges the checker is cleared (CTRL[8]) and `--bits` data bits are counted by the logic's
checker (prbs_err_o, saturating at 65535) and by the model's own count; both count a wrong bit three times.
The error-free code span is the widest run of consecutive offsets with no error in either count that holds
offset 0 (0 codes if offset 0 has errors), in UI at 16 codes a UI. Beyond about +-8 codes the data samplers
reach the next bit's eye, which a self-synchronising checker also passes: the scan shows the closed zone
twice, 16 codes apart, and the span is the run around offset 0 only. Its test (tests/model) scans the
trapezoid pulse of model_trap, whose errors fall exactly at the data codes 6 and 7 mod 16 (worked out from its equation
there): a span of 14 codes. Every count is an estimate at the stated jitter and noise; the bench's 500,000
bits an offset resolve no rate below about 1e-6.

The drift case (model/cases.hpp, run_drift) treats a link that does not lock as a result, not as a failure
to run: after the lock run (locked, the sequencer's time-out flag, or --max-us) and the settling it counts
the bits on the loop as it is, as the port's checker would, and prints drift_locked = 0 or 1. The logic's
checker is cleared at the count's start (a CTRL write with err_clr, CTRL's other bits as read, put in four
edges before the settling ends, so that a locked link counts from the same edge as without it), so
drift_errors is the counter's value, not a difference; the counter saturates at 65535, and then
drift_checker_saturated = 1 and drift_errors is a lower bound. The run exits 1 only when it cannot run or
when the logic's checker and the model's own count disagree on whether there were errors.

## The sampling margin (linkmodel --case margin: the lane's agreement)
The lane bench's margin_agreement row compares the horizontal sampling margin, model against transistors, at
the logic's code (benches/lane/run.sh says how it prints it). Both sides use one definition (tools/margins.hpp):
at each decision instant of a data sampler in the compared window, left = the instant - the data bus's
latest 0 V crossing at or before it - setup_ps, right = the bus's next crossing after it - the instant -
hold_ps, setup and hold from the corner's characterisation; each sampler's figure is the worst (smallest) of
each over the window, and the row takes the smaller of the worst left and the worst right over the four data
samplers (not their sum, which does not move when the samplers move in the eye, so would not see the clock
path). On the lane, build/tools/sampmargin takes the instants from the clock pins (ck0p/ck0n for D0, ck2p/ck2n
for D1, the inverted pairs for D2 and D3, circuits/slice.sp) and the bus from the raw file. The model's
margin case takes them from its own clock path and received signal (margin.hpp): each instant is
phase_origin_ps + m 400 ps + the rotator table's rising (D0, D1) or falling (D2, D3) crossing at the code
that the rotator's lines decode to (rotator 0 for D0 and D2, rotator 2 for D1 and D3), with no jitter, no
drift and 0 ppm; the bus is v(t) of received.hpp (no noise, no aperture) on the pulse's grid, for the same
far-end PRBS7 bits and window. So the comparison holds the model's clock path (the phase origin, the rotator
table at each code, the fall against the rise) and its received signal, and no longer only the eye's width;
the model's loop is outside it (the lane holds the logic's code statically). Its tests (tests/model) work the
trapezoid pulse of model_trap, worked out from its equation: every data sampler 28 / 58 ps at code 12, D2 and D3 moved by a falling
table 20 ps later, D1 and D3 on rotator 2's own code, setup and hold on their own sides, the phase origin.

On the lane run folders of the clean-clone CI run of commit 9e713d0 (schematic blocks with the extracted
rotators; those raw files hold ck0p/ck0n but not ck2p/ck2n, so only D0 and D2 can be measured), with this
tree's sampmargin and model (commit d439108) on each run's own char/model.params, rotator lines and window
(8 ns to the last word's reading), margins in ps, left / right:

| Corner | code | lane D0 | model D0 | lane D2 | model D2 | smaller, lane / model | mismatch | clock, model less lane (D0 / D2) |
|---|---|---|---|---|---|---|---|---|
| tt | 54 | 35.31 / 52.70 | 32.15 / 56.08 | 35.42 / 53.32 | 32.10 / 56.78 | 35.31 / 32.10 | 9.1 % | -3.25 / -3.57 ps |
| slow | 9 | 53.20 / 26.79 | 50.31 / 31.19 | 52.29 / 27.59 | 50.36 / 31.35 | 26.79 / 31.19 | 16.4 % | -3.44 / -2.81 ps |
| slow_cold | 9 | 59.25 / 30.25 | 56.24 / 34.72 | 58.38 / 30.87 | 56.42 / 34.56 | 30.25 / 34.56 | 14.2 % | -3.51 / -2.64 ps |
| fast | 56 | 43.75 / 47.93 | 40.98 / 51.12 | 43.87 / 47.34 | 41.02 / 50.80 | 43.75 / 40.98 | 6.3 % | -3.07 / -3.27 ps |
The model's data crossings sit where the lane's do (the eye centres agree within 0.10 ps at every corner,
the widths within 1.6 ps), but its sampling instants come 2.6 to 3.6 ps early at every corner (the clock
phases, eyewidth --clock on the lane's ck0 pairs against the model's instants): the margins' difference is
the clock path's.

The bench itself, on the tree of commit 56de089 (`signoff sim signoff/periodlock.toml lane --corner tt,slow
-j 2`, both corners at once, 2026-12-20: 1,710 s of wall time and 3,686 CPU s in all, of which the
characterisations 494.0 / 746.4 s and the transients 1,259 / 1,175 s at tt / slow; schematic blocks with
the extracted rotators; 0 errors in 239 bits at each), margins in ps, left / right, lane then model:

| Corner | code | D0 lane | D0 model | D1 lane | D1 model | D2 lane | D2 model | D3 lane | D3 model | margin_ps, lane / model | margin_mismatch_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 54 | 35.31 / 52.70 | 32.15 / 56.08 | 35.58 / 52.56 | 32.77 / 55.94 | 35.42 / 53.32 | 32.10 / 56.78 | 34.53 / 53.22 | 32.53 / 55.44 | 34.53 / 32.10 | 7.03 % |
| slow | 9 | 53.20 / 26.79 | 50.31 / 31.19 | 53.20 / 27.25 | 51.65 / 30.33 | 52.29 / 27.59 | 50.36 / 31.35 | 53.56 / 26.35 | 52.05 / 29.22 | 26.35 / 29.22 | 10.92 % |

The clock path's pieces in those runs (rising phases modulo 100 ps over the window, printed by the bench):
ph0 at the rotators' pins comes 4.56 / 4.81 ps (tt / slow) after the model's phase_origin_ps, and the
samplers' clocks 3.25 / 3.44 ps (ck0, D0) and 2.87 / 2.41 ps (ck2, D1) after the model's instants: the
rotator and clock buffer are 1.3 to 2.4 ps quicker after ph0 in the lane than the table has them. The phase
origin's part is the characterisation's load on the phase lines: benches/blocks/clockpath.inc (the phase
origin) and benches/rotator/table.sp (the table) put rotator 0 on them with, in those runs, 30 fF a line for
the other three rotators' bases (the schematic's estimate), while the lane's lines carry four extracted rotators, whose
layout adds 17 to 21 fF of wire a line each (the extraction's capacitors on ph2n and ph0p, build/layout/rotator_reduced.spice). A design-time run of the
characterisation's clock deck with those 30 fF replaced by three extracted rotators at codes 8, 16 and 24,
each into a clock buffer (the corner's own deck of the runs above, run outside the bench; 77 / 132 CPU s at tt / slow), put
ph0's crossing at the pins 4.49 / 4.72 ps later (808.708 to 813.196 ps at tt, 808.828 to 813.552 ps at slow)
and moved the rotator's delay at code 0 by 0.04 ps: the phase origin's error is that load. Moved by it, the
model's instants would sit 1.2 / 1.3 ps after the lane's (ck0) instead of 3.3 / 3.4 ps before them. This
cut then changed that load (docs/failures/characterisation-phase-line-load.md): both decks now stand in for
the three other extracted rotators with 88 / 71 / 72 / 71 fF a line (ph0 .. ph3; three times each ph pin's
extracted net plus the bases' and couplings' share measured against three extracted rotators, the header
of benches/blocks/clockpath.inc), and every line's crossing is within 0.18 ps of the three-rotator deck at
tt and slow. With the characterisation of the tree of commit 1ce4ce6 (`signoff sim signoff/periodlock.toml
model --corner C --samples 0 -j 1`) phase_origin_ps is 13.355 / 13.452 ps (tt / slow; 8.708 / 8.828
before), and the model's margin case on the lane runs of 56de089 above (their lines, bits and window; the
lane's figures do not change) puts ph0 +0.09 / -0.18 ps, ck0 +0.27 / -0.18 ps and ck2 +0.74 / +1.09 ps
from the lane, margin_ps 35.66 / 25.73 against the lane's 34.53 / 26.35: margin_mismatch_pct 3.28 % /
2.36 % (7.03 / 10.92 % before). No lane bench ran on that tree: the bench's own figure waits for one.

## Figures at the typical corner

On the parameters that the characterisation wrote at commit 4698df9 (schematic; `signoff sim
signoff/periodlock.toml model --corner tt`, the whole bench 27 minutes of wall time on a loaded machine, 23
of them the characterisation), seed 1; every error count is an estimate at the model's stated 0.376 ps rms
random jitter (the clock path's 0.226 ps and the far end's stated 0.3 ps) and 4.22 mV rms noise:

| Run | tt |
|---|---|
| drift: +300 ppm, clock-path delay fast to slow (38.2 to 57.3 ps) in 100 us and back, PRBS31 | 0 errors in 10^7 bits |
| jitter tolerance at 400 kHz, 300 ppm, no error in 10^7 bits | 1.47 UIpp |
| jitter tolerance at 20 MHz, 300 ppm, no error in 10^7 bits | 0.56 UIpp |
| lock from reset, +300 / -300 ppm | 6.30 / 7.33 us |
| lock from reset, 0 ppm, PRBS7 (the lane's code) | 4.26 us, code 56 |
| deterministic eye at the data bus, PRBS7, 8 to 28 ns | 0.961 UI |

The figures of every corner come from the whole sign-off run (README.md, "Results").

## Jitter tolerance at the four corners (the lock detector of this cut)

With the logic of commit 90b4284, whose lock detector ends a lock only on PRBS error words or the
integrator's saturation (rtl/pl_lock_detector.sv), on the model bench's parameters of each corner in the
clean-clone CI run of commit 9e713d0, 300 ppm, 10^7 PRBS31 bits a trial, seed 1, bisection to 0.01 UIpp or
2 % (docs/plots/model_plots.sh, MODEL_PLOTS=jtol: 52 runs, 5,457 CPU s; docs/plots/model_jtol.png). The
floor is the tolerance of the loop frozen after lock at 0 ppm (`--freeze-after-lock 1 --sj-hz 1e7`): a loop
that does not follow at all. Every figure is a model estimate at the file's RJ and noise (tt: 0.379 ps rms,
4.20 mV rms).

| f | slew bound | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| 40 kHz | 38.30 | 33.95 | 34.55 | 34.55 | 33.34 |
| 100 kHz | 15.32 | 14.34 | 14.34 | 14.58 | 14.09 |
| 200 kHz | 7.659 | 6.757 | 6.630 | 6.630 | 6.630 |
| 400 kHz | 3.830 | 3.315 | 3.315 | 3.281 | 3.281 |
| 700 kHz | 2.188 | 1.974 | 1.911 | 1.995 | 1.911 |
| 1 MHz | 1.532 | 1.413 | 1.365 | 1.381 | 1.381 |
| 2 MHz | 0.766 | 0.771 | 0.742 | 0.762 | 0.742 |
| 4 MHz | 0.383 | 0.483 | 0.407 | 0.455 | 0.455 |
| 7 MHz | 0.219 | 0.472 | 0.427 | 0.461 | 0.444 |
| 10 MHz | 0.153 | 0.623 | 0.470 | 0.602 | 0.612 |
| 20 MHz | 0.077 | 0.604 | 0.730 | 0.649 | 0.658 |
| 40 MHz | 0.038 | 0.606 | 0.572 | 0.580 | 0.580 |
| floor (frozen, 0 ppm) | | 0.796 | 0.679 | 0.749 | 0.608 |

(UIpp.) Every point is at or above the lower of the slew bound and the floor; the closest is 2 MHz at tt
(0.771 against the slew bound 0.766). From 4 to 10 MHz the tracking loop tolerates less than the frozen one
(the loop's latency amplifies jitter near its bandwidth), while the slew bound there is lower still.

## Figures on hand-made parameters (before the characterisation existed)
Before any corner's parameter file existed, on tests/cases/handmade_tt.params (design-time estimates and a synthetic pulse,
written by tests/cases/make_handmade_tt.py: not a corner's figures; RJ 0.58 ps rms, noise 1.0 mV rms), with
the cases of benches/model/run.sh run directly on that file, seed 1, the model gave (at its commit 9a7eb44 for
the first column, 56975a6 for the second):

| Run | logic at 72bf4b0 (GAIN 0x013b) | logic at 74bdf87 (GAIN 0x013b) |
|---|---|---|
| lock from reset, +300 / -300 ppm | 6.29 / 6.29 us | 6.30 / 6.31 us |
| drift, +300 ppm, 10^7 PRBS31 bits | 0 errors | 0 errors |
| jtol 400 kHz, 300 ppm, 10^7 bits | 1.49 UIpp | 1.62 UIpp |
| jtol 20 MHz, 300 ppm, 10^7 bits | 0.65 UIpp | 0.68 UIpp |
| deterministic eye, PRBS7, 12 to 32 ns | 0.977 UI | (no loop) |

(Both the logic's checker and the model's own count gave 0 in the drift runs; each is an estimate at the
file's RJ and noise.) At the logic's first reset gains (GAIN 0x012a, kp_shift 10) the same file gave
0.80 UIpp at 400 kHz in 10^6 bits, under the specification's 1.0. At 72bf4b0 the 400 kHz figure fell with
the count (1.76, 1.61, 1.49 UIpp in 10^6, 3 x 10^6, 10^7 bits): under the jitter the lock detector left
phase lock while the loop still tracked, the sequencer went back to training, and its time-out cleared the
integrator of the tracking loop, after which errors followed (docs/failures/logic-lock-lost-under-jitter.md;
since this cut a lock ends only on PRBS error words or the integrator's saturation). Over ten starting phases of the far end
(--tx-shift-ps 0 to 90) lock at +-300 ppm took 6.3 to 7.3 us (72bf4b0). With seeds 1, 2 and 3 the 400 kHz
figure at 74bdf87 was 1.62, 1.47 and 1.52 UIpp (10^7 bits each; the bench runs seed 1).

Plots (docs/plots/model_plots.sh, which names the run in each title; the committed ones are of model commit
d95e401 with the logic at 74bdf87, on the hand-made parameters, but for the two below): model_training.png
(since this cut: lock from reset at +300 ppm with and without the frequency detector, model and logic commit
3e73562, on tests/cases/model_tt.params), model_jtol.png (since this cut: the tolerance against frequency at the four corners, 10^7 bits a
point, with the closed-form slew bound and each corner's floor, model and logic commit 90b4284, on the
parameters of the clean-clone CI run of commit 9e713d0: the section above), model_bathtub.png (a fixed-phase
bathtub, 10^5 bits a phase).

## Frequency detector (rtl/pl_freq_detector.sv)
The model runs the detector as it runs the rest of the logic, Verilated; nothing of it is modelled apart.
The lock case takes it through --regs (FREQ_DET 0x0A, with the lock detector's and the loop's registers of
each row: docs/interfaces.md, "Frequency detector"), and the model bench (benches/model/run.sh) runs six
lock cases for it: +-300 ppm with the detector and 32-word lock windows (rows lock_fd_pos300ppm,
lock_fd_neg300ppm, at most 2 us), +-700 ppm with the detector, Kp 2^8 and LOCK_ILIM 0x0f00 (rows
lock_fd_pos700ppm, lock_fd_neg700ppm, at most 20 us), and +1,000 ppm without and with it (rows
timeout_1000ppm, timeout_fd_1000ppm: the time-out flag must rise). The lock times at each corner are in
rtl/periodlock_logic.sv's header. With the detector off (its reset) the model's figures are those of the
logic without it: on the model bench's parameters of corner tt in the clean-clone CI run of commit 9e713d0,
the tree of commit ee32d30 and the tree of main at commit 88f2b0d gave the same lock output at 0, +-300 and
+1,000 ppm at all four corners (every printed figure but the run time) and the same jtol, 1.4883 UIpp at
400 kHz and 0.6036 UIpp at 20 MHz (300 ppm, 10^7 PRBS31 bits a trial, seed 1). After the merge of this
cut's lock detector, the tree of commit 51b7f73 against the lock detector's own (commit 3354c15, whose
logic is that of 90b4284) on the same parameters: the same lock output at 0, +-300, +700 and +1,000 ppm at
the four corners and the same jtol, 3.3149 UIpp at 400 kHz and 0.6036 UIpp at 20 MHz. The model bench on
the tree of commit 51b7f73 (`signoff sim signoff/periodlock.toml model --corner tt`, its own
characterisation, rj 0.3787 ps rms, noise 4.198 mV rms) met every row there: the detector's rows 1.711 /
1.713 us (+-300 ppm), 4.781 / 4.787 us (+-700 ppm), the time-out flag 1 at +1,000 ppm with and without the
detector. model_training.png draws the lock at +300 ppm with and without the detector.

## Tests (tests/model, make -C model test)
Known answers: the parameter reader on a good file and on a missing key, an unknown key, garbled numbers, a
short table, a repeated key, zero noise and a missing file; the convolution and its aperture mean against
sums worked out from their equations; every code's lines and the lane's lines for codes 8 and 11; the instants of an ideal
table at +300 ppm, a falling table given a period early, the drift's triangle, the sinusoidal jitter's
amplitude and the random jitter's rms (0.5 ps from 0.3 and 0.4); the decision rule with noise (P(0) = Q(1) at
vbar = sigma); the regrouping's bit order; the eye of a trapezoid pulse (0.90 UI); the stationary code of a symmetric pulse on an
ideal rotator (4 mod 16: the edge samplers on the crossing); the integrator at +-300 ppm (1573 LSB); a
forced 20-code walk (160 ns); a 5-code phase step at Kp = 0.25 code a word; the slew of a one-code-a-word
loop (its largest code change in W words is W); its jitter tolerance at 1 and 2 MHz between 0.85 times the
slew bound (1/16 UI) f_upd / (pi f_j) and the bound plus the loop's margin. Listed misses (printed, counted
apart, not failing the suite; reasons in the test file): the 16-word slew window at 2 MHz (the part of the
period where the jitter outruns the slew lasts 16.7 words, too close to the window; the 8-word case judges);
and, with the logic at 74bdf87 (they passed at 72bf4b0), the 2-word window at 20 MHz (3 codes in 2 words:
a step one edge after an octant-boundary step) and the two tolerance cases (1.37 and 0.62 UIpp, under 0.85
times the bound: the longer lag at full slew).
