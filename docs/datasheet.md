# periodlock datasheet

The receive clock-and-data-recovery slice of a 10 Gb/s NRZ port in IHP SG13G2: npn13G2 current-mode logic on
vcc = 2.5 V above 1.25 Gb/s, sg13_lv CMOS on vdd = 1.2 V below; a quarter-rate, 2x-oversampling bang-bang
CDR with eight samplers and four phase rotators. Both supplies 5% either way, -40 to 105 C.

This cut holds the transistor lane with the code that the logic finds on the link model at each corner, the
logic and its bench, the link model and its long runs, and the block measurements that feed the model at
every corner. Every figure below names the run that made it and whether it comes from the schematic
(transistors with estimated wire loads), the model, or an extracted layout; no layout is drawn yet
(signoff/pending).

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

The lane bench now holds the rotators at the code that the logic finds: it characterises the blocks at its
corner, runs the logic's lock from reset on the link model at 0 ppm, and sets the lane's rotator lines to the
logic's rot_o word; it compares 4 words (160 data bits and the edge bits around them) from 12 ns, and prints
the model's deterministic eye over the same bits against the lane's (margin_mismatch_pct). In the
clean-clone CI run of commit c2d6175 the logic's codes were 56 (tt), 56 (slow), 10 (slow_cold) and 59 (fast),
each locked 4.26 us after reset on the model; that run's lane figures are in README.md, "Results". The rest
of this section describes the bench of commit b10d027, at the bench's code 8, and its figures.

The lane bench (benches/lane/run.sh, a signoff command bench) runs every leaf block as transistors from the
receive pads to the CMOS 1:5 outputs, PRBS7 at 10 Gb/s from the far-end model through the channel, with
the four rotators held at code 8 by the bench (next section). It powers the slice up from 0 V and reads
the five words whose ck250 edge falls between 12 and 32 ns: the 40 data outputs are compared with PRBS7
after finding the latency, and the 40 edge outputs (edge bit i sampled between data bits i and i+1)
wherever the two sent bits around them are equal; at a transition an edge bit may be either value, and
the bench counts how many took the later bit (the edge sampler after the crossing). It measures the eye at
the data-sampler input (the data bus, v(dbp) - v(dbn), 0 V threshold) over the same window. A lane run is a
short transistor run: its 200 data bits prove no error rate.

Figures of commit b10d027 (schematic: transistors with estimated wire loads; `signoff sim
signoff/periodlock.toml lane --corner C`, one corner a folder, four at once on this machine). The edge
columns come from the same runs' raw files, measured again by the bench's present comparison (bitcheck
--edges, added after those runs; the simulated deck is unchanged). The clean-clone CI run of commit d56c908
(`.ci/run`, the whole `signoff run`, 2608 s) gave every figure of the table again, to the last digit:

| Corner | errors / bits (data + edge) | edge bits late / at a transition | eye width at the data bus (UI) | eye centre (ps mod 100) | sampling offset (ps) | vcc (mA) | vdd (mA) | power (mW) | energy (pJ/bit) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 297 (200 + 97) | 95 / 102 | 0.956 | 0.2 | +4.4 | 44.6 | 4.71 | 117.3 | 11.73 | 2093 |
| slow | 0 / 298 (200 + 98) | 101 / 101 | 0.938 | 5.7 | +9.5 | 43.6 | 3.78 | 107.8 | 10.78 | 2054 |
| slow_cold | 0 / 299 (200 + 99) | 100 / 100 | 0.949 | 0.0 | +10.9 | 44.8 | 3.68 | 110.6 | 11.06 | 2440 |
| fast | 0 / 297 (200 + 97) | 0 / 102 | 0.946 | 96.5 | -1.3 | 46.0 | 5.81 | 128.0 | 12.80 | 2424 |

The sampling offset is the data-sampler clock's phase (ck0p - ck0n rising, modulo 100 ps) less the eye
centre: code 8 puts the data samplers within about 11 ps of the centre at every corner, where the eye is
more than 0.93 UI wide. The edge samplers, 50 ps later, thus sit just after the crossing at tt, slow and
slow_cold (nearly every edge bit at a transition took the later bit) and just before it at fast (none did),
as their sampling offsets say; the loop's logic, not built yet, is what is to bring them onto the
crossing. The supply currents are the means over the compared window (exactly five word periods); the
lane's tt total (117 mW) is 2 mW under the sum of the unit decks above.

The design at commit 4b21235 (the 192-MOS deser5, a 36 ns run from 14 ns) gave the same result
at each corner: 0 errors in 200 bits (tt, fast) and 240 bits (slow, slow_cold), eye 0.956 / 0.938 / 0.949 /
0.946 UI at tt / slow / slow_cold / fast, 11.73 pJ/bit at tt; it took 2939 to about 3700 s a corner here,
and the whole CI run of that commit on its machine ended at about the bench's 100-minute time-out
(docs/failures/lane-ci-time-out.md). Its per-word errors set the window: the word on the ck250 edge near
10 ns held 1 or 2 errors at tt, slow and slow_cold, every later word none. Those bits were sampled in the
first 9 ns, while the bias still settled: a scratch power-up run of bias, rx_term, ctle and cml_buf alone
(tt) showed vb overshooting to 1.03 V at 5 ns and back at 0.99 V by about 9 ns.

![eye at the data-sampler input](plots/lane_eye_tt.png)

## Rotator code of the lane bench

The lane bench holds all four rotators at one code c (rotator r at c + 8 r) through its code lines, tied to
vdd or vss through 1 kohm as a CMOS driver would hold them; the logic that finds the code is not built yet.
Code 8 was chosen before the lane ran, from the delays of the two paths:
- data: the far end's bit boundaries sit at k x 100 ps + 25 ps (the middle of its 50 ps ramps); the
  channel delays its pulse peak by 1.231 ns (tests/channel) and the front end adds about 20 ps, so the data
  crossings at the data bus fall near 55 ps modulo 100 ps and the eye centre near 5 ps;
- clock: the phases' 100 ohm source lags about 5 ps, the rotator at code 0 36.6 ps and the clock buffer
  12.5 ps (their unit decks at tt), so data sampler 0's clock crosses near 54 ps modulo 100 ps at code 0,
  half a UI from the centre; 8 codes of 6.25 ps move it by 50 ps, to about 4 ps.
The lane checks the choice at every corner: it prints the data sampler's clock phase and the eye centre it
measures at the data bus, and their difference (sampling_offset_ps).

The lane's measured sampling offsets (table above: -1 to +11 ps over the corners) bear the choice out.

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

From the block characterisation (benches/blocks/characterise.sh through `signoff sim`, schematic, ngspice 45;
runs at the characterisation's commits 738323d (tt, fast) and e848ba7 (slow, slow_cold), before the
wires between blocks were added to circuits/slice.sp and the rotator's NOR pull-up was widened):

| | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| pulse peak at the data bus, mV (ps after the launch) | 267.9 (1317) | 286.1 (1321) | 292.7 (1317) | 244.4 (1313) |
| fit residual, mV rms (largest offset, at the crossings) | 2.48 (6.6) | 6.76 (16.6) | 5.91 (16.3) | 3.33 (9.8) |
| eye at the bus: transistor run / the fit, UI | 0.955 / 0.961 | 0.938 / 0.954 | 0.947 / 0.962 | 0.947 / 0.956 |
| sampler setup / hold / sum, ps (100 mVppd) | 8.75 / -0.15 / 8.59 | 12.75 / 1.93 / 14.69 | 8.75 / -2.66 / 6.09 | 5.84 / -1.31 / 4.53 |
| clock path at code 0, rise / fall, ps | 47.19 / 49.10 | 57.32 / 59.13 | 53.00 / 55.18 | 38.21 / 40.22 |
| front-end noise at the data bus, mV rms (10 MHz to 20 GHz) | 4.22 | 3.50 | 4.67 | 5.09 |
| clock-path random jitter, ps rms | 0.226 | 0.250 | 0.243 | 0.208 |

The cml_buf limits: the fit holds to 0.1 to 0.4 mV rms at the eye centre, and its residual grows at the
crossings, where the limiter turns input ISI into crossing-time shifts; the fit's eye is 0.6 to 1.6 ps wider
than the transistor run's.

Rotator table (bench rotator, benches/rotator/table.sh: one transient through the 64 codes as the logic's
decoder steps them, rotator 0 loaded by its clkbuf, two samplers and div2, its clock carried on into c2mos
and div5; phase at the samplers' clock pins; commit 5bed3c6, 1606.25 ps a code, NOR PMOS 0.5 um):

| | tt | slow | slow_cold | fast | tt, mismatch sample 1 |
|---|---|---|---|---|---|
| monotonic steps, rise / fall | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 |
| largest / smallest step, ps | 8.69 / 4.14 | 7.68 / 4.61 | 7.96 / 4.54 | 9.26 / 3.74 | 8.83 / 4.16 |
| INL, ps | 3.26 | 2.61 | 2.72 | 3.93 | 2.85 |
| divider slips over 65 code steps | 0 | 0 | 0 | 0 | 0 |

The corner repairs of this cut (each block's header gives its figures, docs/failures/ the notes): div5's
reset is released through a synchroniser flip-flop, and ck5 retimed on ck falling (its window at fast from
208 to 334 ps); deser5's clock path is two inverters later, which budgets 126 to 138 ps of setup margin on
the latest stream and 157 ps or more of hold on the earliest at every corner with vdd 5 % low
(benches/unit/chain.sp); c2mos's duty is 48.3 % at slow_cold when driven by div2, demux12 and the bias block
(the former 44.9 % came from its deck's ideal drive); the tail headroom at slow_cold (0.41 to 0.46 V of
collector) costs 0.4 to 1.6 % of tail current (benches/unit/tail.sp). Still open: deser5's and div5's
internal nodes overshoot the 1.26 V rail at fast (signoff/pending).

## Channel

The bench's channel (benches/models/channel.sp) is the project's own RLGC model: 17.7 cm of FR4-class
stripline (100 x 18 um copper, er 4.0, tan delta 0.02) and a 7 mm package line at the receive end, as 13
lossless T lines a side carrying the delay, each with a matched skin (R||L) and dielectric (R-C) loss
network. Loss (ngspice .ac, `signoff sim signoff/periodlock.toml channel --corner tt`): 7.00 dB at 5 GHz;
0.17 / 4.32 / 11.78 / 20.42 dB at DC / 2.5 / 10 / 20 GHz; group delay 1.21 ns at 5 GHz. With the constants
of a real board trace, 7 dB at 5 GHz takes about 18 cm: a 2 to 4 cm trace would lose under 2 dB
(docs/failures/channel-short-trace-loss.md). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)
