# periodlock datasheet (first cut)

The receive clock-and-data-recovery slice of a 10 Gb/s NRZ port in IHP SG13G2: npn13G2 current-mode logic on
vcc = 2.5 V above 1.25 Gb/s, sg13_lv CMOS on vdd = 1.2 V below; a quarter-rate, 2x-oversampling bang-bang
CDR with eight samplers and four phase rotators. Both supplies 5% either way, -40 to 105 C.

This first cut holds the transistor lane at the typical corner. Every figure below says the run that made
it and whether it comes from the schematic (transistors, with estimated wire loads), the model, or an
extracted layout; no layout is drawn yet and the model is not built yet (signoff/pending).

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
   instead, so the proportional path sits near the eye centre. (The logic is not built yet.)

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

## Lane at typical

No lane run has yet completed with every block powered (README, "Results"; signoff/pending). What the runs
so far showed, on the schematic at tt:
- the front end alone (rx_term, ctle, cml_buf) opens the eye at the data bus: about 270 mV a side at the
  data-sampler input through the channel (lane runs at codes 0 and 8, before the CMOS supply was fixed;
  the CML data path did not depend on it);
- the eye at the data-sampler input (the data bus, v(dbp) - v(dbn)), below: 0.956 UI wide at 0 V over the
  220 bits from 10 to 32 ns, centre at 0.3 ps modulo 100 ps, about +-270 mV; from a design-time trial of
  the lane deck at code 8 (benches/lane/run.sh driven by hand with the tt header, run folder /tmp, the tree
  of commit 38ef073 plus the blocks committed after it, before the two lane fixes above), measured with
  `build/tools/eyewidth lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --ui 100e-12 --from 10e-9 --to 32e-9`
  and drawn by docs/plots/lane_eye.gp with the data-sampler clock's phase left out (phase = -1000: that
  run's clocks were dead). The next complete lane run redraws it with docs/plots/lane_eye.sh;
- the bias line vb settles about 6 ns after power-up, which sets the bench's 14 ns start-up window;
- with the CMOS supply fixed, the vdd domain draws 3.4 mA about 1 ns into the power-up (a short check run).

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

The lane's sampling_offset_ps is not recorded yet: no complete run has printed it.

## Channel

The bench's channel (benches/models/channel.sp) is the project's own RLGC model: 17.7 cm of FR4-class
stripline (100 x 18 um copper, er 4.0, tan delta 0.02) and a 7 mm package line at the receive end, as 13
lossless T lines a side carrying the delay, each with a matched skin (R||L) and dielectric (R-C) loss
network. Loss (ngspice .ac, `signoff sim signoff/periodlock.toml channel --corner tt`): 7.00 dB at 5 GHz;
0.17 / 4.32 / 11.78 / 20.42 dB at DC / 2.5 / 10 / 20 GHz; group delay 1.21 ns at 5 GHz. With the constants
of a real board trace, 7 dB at 5 GHz takes about 18 cm: a 2 to 4 cm trace would lose under 2 dB
(docs/failures/channel-short-trace-loss.md). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)
