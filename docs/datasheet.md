# periodlock datasheet

The receive clock-and-data-recovery slice of a 10 Gb/s NRZ port in IHP SG13G2: npn13G2 current-mode logic on
vcc = 2.5 V above 1.25 Gb/s, sg13_lv CMOS on vdd = 1.2 V below; a quarter-rate, 2x-oversampling bang-bang
CDR with eight samplers and four phase rotators. Both supplies 5% either way, -40 to 105 C.

This cut holds the transistor lane with the code that the logic finds on the link model at each corner, the
logic and its bench, the link model and its long runs, the block measurements that feed the model at every
corner, and the drawn phase rotator (layout/rotator.py), whose extraction every rotator of the lane, the
rotator bench and the model's code-to-phase table simulate. Every figure below names the run that made it
and whether it comes from the schematic (transistors with estimated wire loads), the model, or an extracted
layout (the rotator's: Magic, capacitance only).

## Changes from the published CDR, and why

The slice ports the quarter-rate CDR of Rodoni, von Büren, Huber, Schmatz and Jäckel, "A 5.75 to 44 Gb/s
Quarter Rate CDR With Data Rate Selection in 90 nm Bulk CMOS" (IEEE Journal of Solid-State Circuits, vol.
44, no. 7, July 2009).

1. **Eight bench phases at 2.5 GHz replace the analog DLL** (the paper's section III-E). The phases come
   from outside the slice (here the bench model benches/models/phases.sp: 45 deg apart, CML levels, 100 ohm
   a side, 25 ps edges): a port's clock distribution serves several lanes, and the slice's job starts at the
   rotators. The DLL's own jitter is left to the phases' source.
2. **The samplers become HBT master-slave latches** (section III-A). The paper's CMOS CML latch needs about
   0.55 V of swing in a 90 nm process; an npn13G2 pair switches fully on a few times kT/q, so the sampler
   resolves a 100 mVppd input with a setup-plus-hold window of a few ps at fT 300 GHz, and its data pair
   loads the shared data bus with about 8 to 12 fF.
3. **Data-rate selection is dropped** (section III-C's rate modes). The slice serves one rate, 10 Gb/s; the
   divide-by-2 and the 1:5 stage are fixed, and the rate logic and its multiplexers go with it.
4. **A second-order loop replaces the first-order one** (section III-C, eq. 3). A first-order bang-bang loop
   tracks a frequency offset only by hopping its phase steadily, which costs margin at 300 ppm (the paper's
   loop tracked 615 ppm at its largest update rate); an integrator holds the frequency offset and slow drift
   instead, so the proportional path sits near the eye centre (rtl/pl_loop_filter.sv; the gains below).

## Blocks and their supply currents at typical

Each block's current at the typical corner (tt, 25 C, vcc 2.5 V, vdd 1.2 V), from its design-time unit deck
(`make unit NAME=block CORNER=tt`, schematic, each block alone with its stated load; benches/unit/). The
lane's measured total is in the next section.

| Block | In the slice | vcc each (mA) | vdd each (mA) | Topology in a line |
|---|---|---|---|---|
| rx_term | 1 | 0 | 0 | kit ESD diodes, 135 fF pad estimate, 2 x 50 ohm rsil to a decoupled tap |
| bias | 1 | 0.83 (+ iref 0.10) | 0 | reference npn13G2 with 2 kohm rppd and follower (vb); vtt shunt regulator at vcc - 0.45 V |
| ctle | 1 | 1.00 | 0 | degenerated pair, two 0.5 mA tails, 730 ohm parallel 91 fF, 400 ohm rppd loads |
| cml_buf | 1 | 4.00 | 0 | two CML stages, 1 mA on 200 ohm, 3 mA on 90 ohm, into the eight samplers and the bus |
| rotator | 4 | 0.83 | leakage | 8 pairs on cascodes, 8 x 100 uA unit tails each switched at the base by CMOS NOR gates |
| clkbuf | 4 | 1.98 | 0 | limiting pair 0.8 mA, two 0.6 mA emitter followers |
| sampler | 8 | 1.60 | 0 | master and slave latches (0.6 and 0.4 mA), 0.6 mA output buffer |
| div2 | 1 | 2.21 | 0 | master-slave toggle (2 x 0.3 mA), four 0.4 mA followers |
| demux12 | 8 | 1.23 | 0 | five latches of 0.15 mA, four 0.12 mA followers |
| c2mos | 17 | 0.18 | 0.18 (data), 0.56 (the clock instance) | npn13G2 pre-amplifier, rhigh divider into vdd, CMOS amplifier and inverters |
| deser5 | 16 | 0 | 0.102 | 5-stage dynamic TG shift register on ck, 5-bit static load register on ck5 (118 MOS) |
| div5 | 1 | 0 | 0.14 | three static flip-flops, 000-100-110-011-001, 40/60 duty |
| sum of the unit decks | | 45.1 mA (113 mW) | 5.2 mA (6.2 mW) | 119 mW, 11.9 pJ/bit at 10 Gb/s |

## Lane

The lane bench (benches/lane/run.sh, a signoff command bench; the deck is benches/lane/lane.sp) runs every
leaf block as transistors from the receive pads to the CMOS 1:5 outputs, PRBS7 at 10 Gb/s from the far-end
model through the channel. It first characterises the blocks at its corner (benches/blocks/characterise.sh),
runs the logic's lock from reset on the link model at 0 ppm, and ties the lane's 64 rotator lines to the
logic's rot_o word at the moment the logic reports phase lock (each line through 1 kohm to vdd or vss, as a
CMOS driver holds it). The slice powers up from 0 V; the bench reads the four words whose ck250 edge falls
between 8 and 24 ns: the 40 data outputs are compared with PRBS7 after finding the latency, and the 40 edge
outputs (edge bit i sampled between data bits i and i+1) wherever the two sent bits around them are equal;
at a transition an edge bit may be either value, and the bench counts how many took the later bit. It
measures the eye at the data-sampler input (the data bus, v(dbp) - v(dbn), 0 V threshold) over the same
window, and the link model's deterministic eye over the same far-end bits (margin_mismatch_pct). A lane run
is a short transistor run: its 160 data bits prove no error rate.

Figures (schematic blocks with the extracted rotators; the clean-clone `.ci/run` of commit f1442cf, the four
lanes at once beside the other benches, largest step 5 ps and 4.5 ps at fast, 1.1 ns tail after the window).
The transient's CPU seconds are ngspice's on that loaded machine; a bit is a data or an edge bit compared:

| Corner | logic's code | errors / bits (data + edge) | edge bits late / at a transition | eye width at the data bus (UI) | model eye (UI), mismatch | eye centre (ps mod 100) | sampling offset (ps) | vcc / vdd (mA) | power (mW) | energy (pJ/bit) | vb settled (ns) | transient CPU s (s a bit) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 54 | 0 / 239 (160 + 79) | 0 / 80 | 0.955 | 0.960, 0.52 % | 4.9 | -4.9 | 44.7 / 5.50 | 118.3 | 11.83 | 2.98 | 2527 (10.57) |
| slow | 9 | 0 / 238 (160 + 78) | 81 / 81 | 0.936 | 0.954, 2.01 % | 11.0 | 18.2 | 43.6 / 4.52 | 108.7 | 10.87 | 3.53 | 2370 (9.96) |
| slow_cold | 9 | 0 / 239 (160 + 79) | 80 / 80 | 0.948 | 0.961, 1.42 % | 4.9 | 19.9 | 44.8 / 4.42 | 111.6 | 11.15 | 3.85 | 2861 (11.97) |
| fast | 56 | 0 / 238 (160 + 78) | 58 / 81 | 0.949 | 0.956, 0.76 % | 0.4 | 1.4 | 46.0 / 6.66 | 129.0 | 12.90 | 2.56 | 4803 (20.18) |

The sampling offset is the data-sampler clock's phase (ck0p - ck0n rising, modulo 100 ps) less the eye
centre. The logic's code is the one it shows when it reports phase lock, and that is one sample of the
bang-bang loop's wander: over the 35 us after lock (model, 0 ppm, PRBS7, seed 1, each corner's parameters)
the code has a standard deviation of 1.42 to 1.47 codes (about 9 ps) and a range of 6 codes, a slow triangle
of two to three codes each way (the loop's latency of 7 ck250 edges at one code a word, and its integrator).
So the lane's data samplers can sit up to about 20 ps (0.20 UI; +19.9 ps at slow_cold above) off the eye centre, inside an eye of
0.95 UI, and where they sit late every edge bit at a transition takes the later bit. The wander's mean sat
+3.2 / +7.7 / +4.6 / +11.0 ps from the lane's eye centre at tt / slow / slow_cold / fast (schematic rotators); the model's own
eye centre agrees with the lane's to 0.2 ps, and its data-sampler clock at the lane's code (phase origin and
rotator table) with the lane's to 0.5 ps, at every corner (lane runs at 5 ps with the schematic rotators, commit 6381074's benches), so the offset is
the loop's, not a timing error of the model. Both stand in signoff/pending (lane_code_dither).

Speed (docs/failures/bench-phase-breakpoints.md, docs/failures/lane-maxstep-startup.md): the bench phases
are breakpoint-free B-sources of the same trapezoids, the transient's largest step is 5 ps (4.5 ps at fast,
where at 5 ps the transient stopped at 8.87 ns on a NaN in a c2mos tail's self-heating, in the CI run of
commit 1931a6b) and the window starts at 8 ns (the bias settles in about 3 ns). Against a 2 ps run of the same deck at tt (code 56), 5 ps
moved the data bus's 82 crossings over 8 to 24 ns by at most 0.60 ps (mean +0.40 ps) and rotator 0's
clock's 80 by at most 0.26 ps, with the same bits, no error and the eye width within 0.001 UI; the 2 ps run
itself agrees with the former bench's PULSE-phase run to 0.033 ps. 4 ps stays within 0.34 ps, but in its
clean-clone CI run (commit 3cf5fa7: the same codes, bits and 0 errors at every corner, eye widths within
0.003 UI of the table's) the lanes' transients took 3,317 to 4,695 CPU s and the whole run 6,297 s, too near
the CI's 120-minute limit. The lane is thus about 10 to 20 CPU s a compared bit in a loaded run (tt 10.57, fast
20.18 in the CI run above), above the 3 s asked (signoff/pending, lane_speed).

![eye at the data-sampler input](plots/lane_eye_tt.png)

## Logic

rtl/, SystemVerilog, one module a file; the top is rtl/periodlock_logic.sv (ports and registers:
docs/interfaces.md, "Logic"). Everything runs on ck250 (250 MHz) with a 125 MHz word enable; the port's
reset drives both the slice's rstn and the logic's rst_ni, released through a two-flop synchroniser.
- Word builder: 2 x 40 bits into an 80-bit data word and an 80-bit edge word.
- Alexander early/late on each of the 80 data pairs of a word (the first pair spans the previous word's last
  bit) with a majority vote: up, down or none.
- Second-order loop: proportional gain 2^-kp_shift and integral gain 2^-ki_shift in register GAIN (reset
  0x013b: kp_shift 11, half a code a vote; ki_shift 3; the integrator's time constant 256 words, 2 us); a
  phase accumulator moves the code at most one step a word (the 781 ppm slew: 6.25 ps in 8 ns). Latency
  from the word's last bits to rot_o: 7 ck250 edges (28 ns), 8 for a selector boundary's second half.
- Rotator decoder: code to the four rotators' sa/sb/t lines (rotator r at c + 8 r), one thermometer line a
  step, a selector line only while its pair carries no current (two cycles at a boundary).
- Lock detector (searching, integrator settled, phase locked; 128-word windows, 2 to enter, 4 to leave), which
  also asks for a clean PRBS window; bring-up sequencer with a 20.48 us time-out and a sticky flag; PRBS7 and
  PRBS31 generator and self-synchronising checker.
- Yosys (read_slang, generic synth): 7,875 cells, 1,366 flops, every flop with an asynchronous reset, no
  latch. A scratch placement outside the project's flow showed about -1.0 ns of setup slack at the slow
  Liberty corner on the loop's next-state sums; the flow (not built yet) is to judge it.

## Link model

model/ (docs/model.md): bit by bit around the Verilated logic, on each corner's block figures written by
benches/blocks/characterise.sh (the fitted pulse response at the data-sampler input, the rotator's 64-code
table, the clock-path delays at this corner and at fast and slow, the sampler's setup and hold, the front
end's and the clock path's noise). Its random jitter is sqrt(clock path^2 + far end^2), with the far end's
0.3 ps rms a stated assumption (the far-end model states none); its noise is the front end's .noise at the
data-sampler input. Every error count from it is an estimate at those figures.

## Block figures at every corner

From the block characterisation that the lane and model benches run at each corner
(benches/blocks/characterise.sh, ngspice 45, schematic blocks with the extracted rotator; the lane bench's
runs here), in the clean-clone `.ci/run` of commit f1442cf (5,774 s in all, SIGNOFF OPEN: only the flow's
rows open):

| | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| pulse peak at the data bus, mV (ps after the launch) | 268.0 (1316) | 286.0 (1320) | 292.6 (1318) | 244.3 (1312) |
| fit residual, mV rms (largest offset, at the crossings) | 2.48 (6.7) | 6.77 (16.9) | 5.91 (16.2) | 3.38 (9.7) |
| eye at the bus: transistor run / the fit, UI | 0.954 / 0.960 | 0.938 / 0.954 | 0.946 / 0.961 | 0.947 / 0.956 |
| sampler setup / hold / sum, ps (100 mVppd) | 8.69 / -0.19 / 8.50 | 12.80 / 1.95 / 14.75 | 8.73 / -2.48 / 6.25 | 6.13 / -1.13 / 5.00 |
| clock path at code 0, rise / fall, ps | 49.24 / 51.45 | 59.32 / 61.32 | 54.89 / 57.25 | 40.23 / 42.58 |
| front-end noise at the data bus, mV rms (10 MHz to 20 GHz) | 4.22 | 3.50 | 4.67 | 5.09 |
| clock-path random jitter, ps rms | 0.231 | 0.255 | 0.248 | 0.213 |
| characterisation: wall s / block runs CPU s (table apart) | 548 / 461 | 662 / 812 | 614 / 474 | 755 / 523 |

The characterisation's times are those of the lane bench's own runs (four corners at once, with the rotator
bench's runs beside them at nice 10).

The cml_buf limits: the fit holds to 0.1 to 0.4 mV rms at the eye centre, and its residual grows at the
crossings, where the limiter turns input ISI into crossing-time shifts; the fit's eye is 0.6 to 1.7 ps wider
than the transistor run's.

Rotator table (bench rotator, benches/rotator/table.sh: one transient through the 64 codes as the logic's
decoder steps them, each code held 806.25 ps and the codes 8k + 1 1206.25 ps, rotator 0 extracted and loaded
by its clkbuf, two samplers and div2, its clock carried on into c2mos and div5; phase at the samplers' clock
pins), in the clean-clone `.ci/run` of commit f1442cf (the drawn rotator's extraction with its couplings
under 0.2 fF grounded; "Drawn rotator" below compares it with the schematic and with Magic's netlist):

| | tt | slow | slow_cold | fast | mismatch samples (tt) |
|---|---|---|---|---|---|
| monotonic steps, rise / fall | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 in each |
| largest / smallest step, ps | 8.18 / 4.71 | 7.78 / 5.01 | 7.51 / 5.06 | 8.99 / 4.23 | 8.09 to 8.57 |
| INL, ps (rise; fall) | 2.70; 3.11 | 2.36; 5.16 | 2.12; 3.58 | 3.17; 3.45 | 2.71 to 3.32 |
| divider slips / clock runts over 65 code steps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 in each |
| code 0 again after the second wrap, ps | -0.95 | -0.78 | -1.10 | -1.14 | -1.18 to -0.95 |
| CPU s of the table | 348 | 464 | 427 | 574 | 389 to 511 |

The table's CPU seconds are those of this run, where the rotator bench ran at nice 10 beside the four lanes.
The falling INL at slow (5.16 ps) is the falling crossing of the codes 8k + 1 and 8k + 2 not yet settled when
it is measured (signoff/pending, rotator_table_fall_slow).

The corner repairs of this cut (each block's header gives its figures, docs/failures/ the notes): div5's
reset is released through a synchroniser flip-flop, and ck5 retimed on ck falling (its window at fast from
208 to 334 ps); deser5's clock path is two inverters later, which budgets 126 to 138 ps of setup margin on
the latest stream and 157 ps or more of hold on the earliest at every corner with vdd 5 % low
(benches/unit/chain.sp); c2mos's duty is 48.3 % at slow_cold when driven by div2, demux12 and the bias block
(the former 44.9 % came from its deck's ideal drive); the tail headroom at slow_cold (0.41 to 0.46 V of
collector) costs 0.4 to 1.6 % of tail current (benches/unit/tail.sp). Still open: deser5's and div5's
internal nodes overshoot the 1.26 V rail at fast (signoff/pending).

## Drawn rotator

layout/rotator.py draws the rotator from the kit's own cells (npn13G2 from sg13g2_pr.gds; nmos, pmos,
rppd, rhigh, cmim, ptap1 and ntap1 from the PCell library SG13_dev) at coordinates chosen by hand, wired by
straight rectangles with single vias; its header draws the floorplan and says how the symmetry is kept.
`make layout` writes build/layout/rotator.gds (never committed).

![drawn rotator](plots/rotator_layout.png)

| | |
|---|---|
| size | 133.2 x 173.5 um, 23,110 um2 (signoff's rotator.area_um2) |
| floorplan | pair column (8 pairs and their cascodes, the phase and summing lines) at the left; 8 x 8 unit tails (NOR gate, npn13G2, rppd) at 13 x 16 um; the thermometer inverters under the array; loads, vcas divider and the three MIM capacitors above |
| devices | 448 (89 npn13G2, 288 MOS, 68 resistors, 3 MIM capacitors), 30 ports labelled on metal in the top cell |
| DRC | 0 violations in the kit's KLayout deck (`signoff run signoff/rotator.toml`; density and antenna rules not run: the block is no finished tile) |
| LVS | 448 devices and 30 ports match (Magic and netgen, in the same run) |
| extracted wiring capacitance | 1,085 fF in all, 3,075 capacitors: 323 to ground and 2,752 couplings (Magic, capacitance only; signoff's rotator.wiring_fF) |
| per net | outp 26.9 fF, outn 26.7 fF (the schematic carried a 15 fF estimate a side); ph0p / ph0n 20.67 / 20.68 fF, ph1 17.05 / 17.06, ph2 17.09 / 17.10, ph3 15.61 / 15.60; vcas 33.9 fF; a pair's tail line 19.3 to 19.9 fF (from build/extracted/rotator.spice, summed a net) |
| layout fault | tests/faults/layout_pair_uncrossed.patch (pair A3 drawn straight): caught by lvs, which finds A3's two collectors on the wrong summing lines |

**What the benches simulate.** signoff/rotator.toml signs the rotator off on Magic's netlist itself (the
row rotator_drawn_step). The benches of signoff/periodlock.toml (the rotator rows, the model's table and the
four rotators of the lane) simulate the same netlist with its couplings under 0.2 fF grounded at both ends
(`make extract`, tools/capreduce): 2,334 of the 2,752 couplings (102 fF) become capacitance to ground on
each of their two nets, 1,064 capacitors and 1,187 fF in all. The tiny couplings had cost 60 % more CPU in
the rotator table. Side by side at tt (`signoff sim signoff/periodlock.toml rotator --corner tt`, extracted
views, the working tree that became commit 1931a6b): Magic's netlist 8.173 ps largest step, 2.621 ps INL, 520.6 CPU s; the
reduced one 8.179 ps and 2.702 ps, 314.7 CPU s (320.5 s in a run beside it); the two tables differ by at
most 0.10 ps rising and 0.11 ps falling at any code (mean 0.004 ps); the schematic 8.896 ps and 3.518 ps,
349.0 s.

**Schematic against extracted** (bench rotator, each code held 806.25 ps and the codes 8k + 1 1206.25 ps;
steps and INL of the rising crossing, ps; the falling crossing's INL after the semicolon):

| | schematic (15 fF estimate a side) | extracted, Magic's netlist | extracted, couplings under 0.2 fF grounded |
|---|---|---|---|
| run | `signoff sim signoff/periodlock.toml rotator --schematic --samples 0` at tt, then at slow, slow_cold and fast (the working tree of commits 302f2db to 1931a6b: this table schedule) | the bench of signoff/rotator.toml in the clean-clone `.ci/run` of commit f1442cf | the rotator bench of signoff/periodlock.toml in the clean-clone `.ci/run` of commit f1442cf |
| tt: largest step / INL; falling INL | 8.90 / 3.52; 3.01 | 8.17 / 2.62; 3.04 | 8.18 / 2.70; 3.11 |
| slow | 8.00 / 2.86; 2.40 | 7.76 / 2.27; 5.04 | 7.78 / 2.36; 5.16 |
| slow_cold (no corner of signoff/rotator.toml) | 8.26 / 3.01; 2.45 | | 7.51 / 2.12; 3.58 |
| fast | 10.49 / 4.59; 3.90 | 8.97 / 3.11; 3.39 | 8.99 / 3.17; 3.45 |
| 8 mismatch samples at tt | 3.15 to 4.16 INL (the former 806.25 ps hold: the clean-clone run of commit 3cf5fa7) | | 8.09 to 8.57 / 2.71 to 3.32 |
| monotonic steps, rising and falling | 64 at every corner and sample | 64 | 64 |
| code 0's clock after ph0, ps (tt / slow / fast) | 44.0 / 54.1 / 35.3 | 49.3 / 59.1 / 40.4 | 49.2 / 59.1 / 40.3 |
| CPU s of a table | 349 (tt), 309 / 359 / 420 | 520.6 at tt beside the reduced run's 320.5; 565 / 608 / 1,347 at tt / slow / fast in CI (one at a time, nice 10, beside the lanes) | 348 / 464 / 427 / 574 (tt / slow / slow_cold / fast) and 389 to 511 in the samples, in CI |

The rows rotator_monotonic (64), rotator_step (at most 12.5 ps), rotator_inl (at most 20 ps), rotator_inl_mismatch
and rotator_drawn_step (at most 12.5 ps at tt, slow and fast) are met on the extracted rotator.

**Why the extracted rotator differs.** Its summing nets carry 27 fF each instead of the 15 fF estimate, so
the interpolator's time constant is longer and the steps more even; its clock
comes 5.0 to 5.2 ps later at code 0 (tt, slow, fast). Its idle pairs turn on more slowly: a pair's tail line (19 to 20 fF) and
its pair node must discharge before the first unit's current reaches the loads, about 700 ps after the
thermometer line moves at tt. With the former 806.25 ps hold the falling crossing of codes 1, 17 and 33 was
4.6 to 4.9 ps short at tt and the largest rising step 9.52 ps; the table now holds the codes 8k + 1 one
period longer (benches/rotator/table.sh). At slow the falling crossing is still short at the codes 8k + 2
(signoff/pending, rotator_table_fall_slow); no row judges it, and the logic holds a code at least 8 ns.

## Channel

The bench's channel (benches/models/channel.sp) is the project's own RLGC model: 17.7 cm of FR4-class
stripline (100 x 18 um copper, er 4.0, tan delta 0.02) and a 7 mm package line at the receive end, as 13
lossless T lines a side carrying the delay, each with a matched skin (R||L) and dielectric (R-C) loss
network. Loss (ngspice .ac, `signoff sim signoff/periodlock.toml channel --corner tt`): 7.00 dB at 5 GHz;
0.17 / 4.32 / 11.78 / 20.42 dB at DC / 2.5 / 10 / 20 GHz; group delay 1.21 ns at 5 GHz. With the constants
of a real board trace, 7 dB at 5 GHz takes about 18 cm: a 2 to 4 cm trace would lose under 2 dB
(docs/failures/channel-short-trace-loss.md). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)
