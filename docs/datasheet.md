# periodlock datasheet

**periodlock** is the receive clock-and-data-recovery slice of a 10 Gb/s NRZ port for a network switch or
retimer chip, in IHP SG13G2. It takes the differential line at its pads, recovers the sampling clock from the
data with a quarter-rate, 2x-oversampling bang-bang loop, and delivers at every edge of its 250 MHz word
clock the 40 data bits and the 40 edge bits of the last 4 ns (the logic gathers two into 80-bit words at
125 MHz).
Everything above 1.25 Gb/s is npn13G2 current-mode logic on vcc = 2.5 V; the bias switches, the rotators'
decoders and the slow deserialiser are sg13_lv CMOS on vdd = 1.2 V. Both supplies 5 % either way, -40 to 105 C.

| | |
|---|---|
| data rate | 10 Gb/s NRZ (UI 100 ps), one rate |
| architecture | quarter rate, 2x oversampling: 4 data and 4 edge samplers, 4 phase rotators, digital second-order loop |
| reference | eight phases of 2.5 GHz (400 ps, 45 deg apart) from outside the slice |
| phase resolution | 64 codes over 400 ps: 6.25 ps a code, 16 codes a UI |
| supplies | vcc 2.5 V (2.375 to 2.625 V), vdd 1.2 V (1.14 to 1.26 V), one reference current iref = 100 uA |
| power, typical | 86.19 mW, 8.619 pJ/bit (lane run at tt, schematic with the extracted rotators, the clean-clone `.ci/run` of commit 06d5017; "Supplies and currents") |
| outputs | d0..d39, e0..e39 (1.2 V CMOS) and ck250 (250 MHz word clock) |
| drawn | the phase rotator: 164.3 x 185.6 um, 30,494 um2; the sampler: 35.06 x 63.78 um, 2,236 um2 (each DRC clean, LVS match, extracted into every bench) |
| logic | through the kit's stock OpenROAD flow ("Logic"; docs/plots/logic_layout.png) |
| open | figures of the project's own (signoff/pending; "What is not met") |

How to read the figures: every figure names the run that made it and whether it comes from the schematic
(transistors with estimated wire loads, ngspice 45), the model (the bit-level C++ link model around the
Verilated logic; its error counts are estimates at its stated jitter and noise), or an extracted layout (the
drawn rotator's: Magic, capacitance only). A transistor run is a short run: its bit count is given, and it
proves no error rate. The last whole sign-off run is the clean-clone `.ci/run` of commit 59a9361 (5,998 s of
wall time, 40,075 CPU s; "The sign-off run's cost"): `signoff run signoff/periodlock.toml`,
`signoff run signoff/rotator.toml` and `signoff run signoff/sampler.toml` each ended SIGNOFF PASS, with every
row met and the five planted faults caught; the generated tables below and in README.md are of that run.
The clean-clone `.ci/run` of commit d12f361 (the same design: wide_space.py's refactor and docs) gave the same
verdicts and the same values (5,760 s of wall time, 39,025 CPU s).
Sections that cite an earlier run say which. No compliance with any
standard is claimed; the channel is the project's own model.

## Block diagram

```
 far end ─ channel ─ rx_term ─ ctle ─ cml_buf ─┬─ sampler D0..D3 ─ demux12 ─ c2mos ─ deser5 ─┐
 (bench)   (bench)              ▲              └─ sampler E0..E3 ─ demux12 ─ c2mos ─ deser5 ─┤ 40 + 40 bits
 phases ─ rotator 0..3 ─ clkbuf ─ sampler clocks;  clkbuf 0 ─ div2 ─ demux clocks            │ at 250 MHz
 (bench)      ▲                                    div2 ─ c2mos ─ div5 ─ 250 MHz ────────────┤
              └──────── logic: codes, rotator lines; CTLE pk1..pk3   ◄───────────────────────┘
```

The slice (circuits/slice.sp, hierarchy only) holds one bias block (vb for every npn13G2 tail, vtt for the
termination), the receive pads and 100 ohm termination (rx_term), a CTLE of four switched emitter-degenerated
pairs (four peaking settings, chosen by the logic's three lines pk1..pk3; "CTLE peaking, channels and
adaptation") and a
CML buffer onto the data bus, four rotators each with its clock buffer, eight master-slave samplers, div2 (I
and Q at 1.25 GHz), eight 1:2 demultiplexers, seventeen CML-to-CMOS converters (sixteen data, one clock),
div5 and sixteen 1:5 deserialisers. The logic (rtl/, top periodlock_logic) runs on ck250 and drives the
rotators' 64 lines and the CTLE's three. Rotator 0 clocks data samplers 0 and 2, rotator 2 data 1 and 3, rotators 1 and 3 the edge
samplers; the loop's code c puts the edge rotators 1 and 3 at c + 8 and c + 24 and the data rotators 0 and 2
at c + o and c + o + 16 (mod 64), where o is register CODE_OFFSET (0 after reset, for the eye scan): only
with o = 0 is rotator r at c + 8 r.

## Ports and interfaces

### Slice pins (circuits/slice.sp, in subcircuit order)

| Pins | Dir | Domain | Level | What |
|---|---|---|---|---|
| `padp padn` | in | vcc | common mode vtt (vcc - 0.45 V at tt); 800 mVppd sent by the far end | receive pads: kit ESD diodes, about 200 fF a side with the pad, 2 x 50 ohm rsil to the decoupled tap vtt; DC coupled to the CTLE |
| `ph0p ph0n ... ph3p ph3n` | in | vcc | CML top level: each side between vcc and vcc - 0.3 V, 600 mVppd, from 100 ohm a side | the eight 2.5 GHz phases: ph0p 0, ph1p 45, ph2p 90, ph3p 135 deg, each n side plus 180 deg |
| `r{r}sa0..3 r{r}sb0..3 r{r}t0..7`, r = 0..3 | in | vdd | 1.2 V CMOS, static between code changes | rotator r's lines: selector A (0/90/180/270 deg, one high), selector B (45/135/225/315 deg, one high), 8-line thermometer (lines high = weight of B in eighths); the logic's rot_o[16 r +: 16] = {t7..t0, sb3..sb0, sa3..sa0} |
| `iref` | in | vcc | 100 uA sourced into the pin by the chip's bias block, an sg13_hv PMOS current source on vcc (about 1 Mohm at the pin, 0.33 to 0.40 V of headroom; benches/models/iref.sp in every deck); the pin sits at 1.82 V at tt and 1.97 V at slow_cold, 0.07 V of margin there (docs/interfaces.md) | the one current from outside the IP |
| `rstn` | in | vdd | 1.2 V CMOS, active low, asynchronous | holds div5 (ck5, ck250 low within 27 ps at tt); the release is synchronised inside div5 |
| `d0..d39` | out | vdd | 1.2 V CMOS | data bits of the last 4 ns, d0 first in time; they change after ck5 rises, 236 ps at fast, 426 ps at slow, 534 ps at slow_cold (deser5's header: its unit deck, schematic; tt not run) |
| `e0..e39` | out | vdd | 1.2 V CMOS | edge bits: e_i sampled between data bits i and i+1 (e39 between d39 and the next word's d0) |
| `ck250` | out | vdd | 1.2 V CMOS, 250 MHz, high 2 of 5 ck periods (40/60) | the word clock (div5's ck5), into the logic's clk_i |
| `vcc vdd vss` | supply | | 2.5 V and 1.2 V, 5 % either way; ground | |

Levels between blocks (docs/interfaces.md gives each net): the data bus and the sampler outputs are CML at
the top level (common mode vcc - 0.15 V, up to 600 mVppd); the sampler and demux clocks are at
emitter-follower level (common mode about vcc - 0.15 V - Vbe, 400 to 600 mVppd); the c2mos outputs, deser5,
div5 and the rotator lines are 1.2 V CMOS. Every npn13G2 keeps Vce under its 1.6 V BVCEO at vcc = 2.625 V.

### Timing

- UI 100 ps. With CODE_OFFSET o, the loop's code c puts rotators 1 and 3 at c + 8 and c + 24 and rotators 0
  and 2 at c + o and c + o + 16 (mod 64; code_o is rotator 0's code, c + o); at o = 0 (reset) rotator r
  samples at phase (c + 8 r) mod 64 in steps of 6.25 ps: rotator 0 clocks data
  samplers 0 (ckp rising) and 2 (ckn rising, 200 ps later), rotator 2 data 1 and 3 (100 and 300 ps), rotator
  1 edge 0 and 2 (50 and 250 ps), rotator 3 edge 1 and 3 (150 and 350 ps). A higher code moves every
  sampling clock later.
- In octant k = c div 8 the selectors hold phases k and k + 1; B's weight is m/8 in an even octant and
  (8 - m)/8 in an odd one (m = c mod 8). The selector that changes at an octant boundary is the one whose
  pair carries no current; the decoder takes two clk_i cycles for such a step.
- Word path: each sampler holds its bit 400 ps; demux12 halves it to 1.25 Gb/s on div2's I or Q, c2mos
  converts it, and deser5 shifts on the 1.25 GHz shift clock cks (div2's I through the clock c2mos) and loads
  five bits on ck5. Bit n of a 40-bit word is deser5 (Dj, q0 or q1) output qi with n = 8 i + 4 h + j
  (circuits/slice.sp). deser5's setup and hold, and div5's ck5 window, are budgeted at every corner with vdd
  5 % low in their headers (benches/unit/chain.sp).
- Logic: clk_i = ck250; a word's last bits to rot_o in 7 clk_i edges (28 ns; 8 for a boundary step's second
  half), at most one code a word (6.25 ps in 8 ns: a slew of 781 ppm). After reset the sequencer holds the
  loop 16 words, trains, and raises a sticky time-out flag after 20.48 us without phase lock.
- Reset: the port's reset drives the slice's rstn and the logic's rst_ni; while it is low there is no ck250,
  and the logic leaves reset on the second ck250 edge after it rises (rtl/pl_reset_sync.sv).

### Logic ports and registers

rtl/periodlock_logic.sv: `clk_i` (ck250), `rst_ni`, `data_i[39:0]` and `edge_i[39:0]` (the slice's d and e),
a synchronous register port (`reg_we_i`, `reg_addr_i[4:0]`, `reg_wdata_i[15:0]`, `reg_rdata_o[15:0]`),
`rot_o[63:0]` (the rotator lines, registered), `code_o[5:0]`, `lock_state_o[1:0]` (searching, integrator
settled, phase locked), `locked_o`, `timeout_o`, `integ_o[15:0]`, `prbs_err_o[15:0]`, `prbs_o[79:0]` and
`word_en_o`. Registers (reset values lock from reset at +-300 ppm): CTRL 0x00, GAIN 0x01 (reset 0x013b:
kp_shift 11, ki_shift 3, integrator on), LOCK_WIN, LOCK_ITHR, LOCK_VOTE, LOCK_ILIM, TIMEOUT (reset 20.48 us),
FORCE_CODE, CODE_OFFSET 0x08 (the data rotators' offset, for the eye scan), LOCK_PERR; read-only STATUS, CODE,
INTEG, PRBS_ERR and the lock detector's and loop's last figures. docs/interfaces.md, "Logic", gives every
port and bit.

## Changes from the published CDR, and why

The slice ports the quarter-rate CDR of Rodoni, von Büren, Huber, Schmatz and Jäckel, "A 5.75 to 44 Gb/s
Quarter Rate CDR With Data Rate Selection in 90 nm Bulk CMOS" (IEEE Journal of Solid-State Circuits, vol.
44, no. 7, July 2009): its architecture (section II: eight samplers, four rotators of two 4:1 selectors and an
interpolator, 64 steps a reference period, Alexander early/late with a majority vote) is kept, at 10 Gb/s
from 2.5 GHz phases. Four things change:

1. **Eight bench phases at 2.5 GHz replace the analog DLL** (the paper's section III-E). The phases come
   from outside the slice (here the bench model benches/models/phases.sp: 45 deg apart, CML levels, 100 ohm
   a side, 25 ps edges): a port's clock distribution serves several lanes, and the slice's job starts at the
   rotators. The DLL's own jitter and static phase error are left to the phases' source; the slice's model
   states the clock path's own jitter (below).
2. **The samplers become HBT master-slave latches** (section III-A). A CMOS CML latch like the paper's would
   need about 0.55 V of swing in SG13G2's CMOS; an npn13G2 pair switches fully on a few times kT/q, so the sampler resolves a 100 mVppd
   input with a setup-plus-hold window of 5 to 15 ps over the corners (fT 300 GHz), and its data pair loads
   the shared data bus with about 8 to 12 fF. The paper's inductive shunt peaking (section V) is not used:
   the kit's ngspice models hold no inductor, and the HBT stages open a 0.94 to 0.95 UI eye without it (the
   lane, below).
3. **Data-rate selection is dropped** (section III-C, the quarter-, half- and full-rate modes). The slice
   serves one rate, 10 Gb/s; div2 and the 1:5 stage are fixed, and the rate logic and its multiplexers go.
4. **A second-order loop replaces the first-order one** (sections III-C and III-D: the finite-state loop
   filter, its update rate, eq. (3), and the first-order loop's tolerance limit, eq. (8)). A first-order
   bang-bang loop tracks a frequency offset only by hopping its phase steadily, which costs margin at 300 ppm
   (the paper's loop tracked 615 ppm, section IV); an integrator holds the frequency offset and slow drift
   instead, so the proportional path sits near the eye centre (rtl/pl_loop_filter.sv: Kp = 2^kp_shift / 4096
   code a vote, Ki = 2^ki_shift / 4096 code a word a vote; at reset half a code a vote and an integrator time
   constant of 256 words, 2 us).

## Supplies and currents

| Supply | Nominal | Range | Feeds |
|---|---|---|---|
| vcc | 2.5 V | 2.375 to 2.625 V | every npn13G2 block: bias, ctle, cml_buf, rotators' pairs and tails, clkbuf, samplers, div2, demux12, c2mos's pre-amplifier |
| vdd | 1.2 V | 1.14 to 1.26 V | sg13_lv CMOS: the rotators' NOR gates and inverters, c2mos's CMOS half, div5, deser5 |
| iref | 100 uA | (from outside: a PMOS source on vcc) | the bias block: vb = Vbe + iref x 2 kohm (0.990 V at tt), every tail's base line |
| temperature | | -40 to 105 C | |

Corners (signoff/periodlock.limits.toml): tt (25 C, vcc 2.5 V, vdd 1.2 V); slow (ss, res/cap/hbt wcs, 105 C,
vcc 2.375 V, vdd 1.14 V); slow_cold (the same at -40 C); fast (ff, bcs, -40 C, vcc 2.625 V, vdd 1.26 V).

**Each block at every corner.** The table below is docs/currents.md, written by benches/blocks/currents.sh
(`make currents`), copied here by docs/results.sh: one instance of each leaf block, wired to its real
neighbours as in the slice (benches/blocks/currents.sp: the far end, the channel, the front end, rotator 0
at code 0 with its clock buffer, the eight samplers, div2, a demux12, two data c2mos and the clock one,
div5 and two deser5s), running PRBS7 at 10 Gb/s, each measured block's vcc and vdd pins fed through its own
0 V source in the bench, the means over 8 to 16 ns of a powered-up transient. Schematic blocks, the
rotator's schematic too (its extraction adds 1.1 pF of wiring, whose switching current in a CML stage is set
by its tails).

<!-- currents: copied by docs/results.sh from docs/currents.md; do not edit -->
Mean supply currents of each leaf block while the slice runs (PRBS7 at 10 Gb/s, rotator 0 at code 0,
means over 8 to 16 ns), in mA: one instance of each block with its real neighbours (benches/blocks/currents.sp;
schematic blocks, the rotator's schematic too, ngspice 45; `bash benches/blocks/currents.sh` at commit 7e3231f).
The totals multiply each block by its instances in circuits/slice.sp. Where the deck holds fewer
neighbours than the slice (its header): the clock c2mos and div5 drive two deser5s, not sixteen, so
their vdd current reads low; the bias block's vcc current carries the base currents of the tails on vb,
of which the deck holds one rotator, one demux12 and three c2mos, so it reads low too.

| Block (instances) | Supply | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| iref (1, from outside the IP) | vcc | 0.100 | 0.100 | 0.099 | 0.100 |
| bias (1) | vcc | 0.777 | 0.571 | 0.570 | 1.257 |
| rx_term (1) | vcc | 0.000 | 0.000 | 0.000 | 0.000 |
| ctle (1) | vcc | 0.998 | 1.005 | 0.997 | 0.980 |
| cml_buf (1) | vcc | 3.999 | 3.999 | 3.979 | 3.980 |
| rotator (4) | vcc | 0.839 | 0.830 | 0.828 | 0.846 |
| rotator (4) | vdd | 0.000 | 0.000 | 0.000 | 0.000 |
| clkbuf (4) | vcc | 1.188 | 1.182 | 1.181 | 1.192 |
| sampler (8) | vcc | 0.884 | 0.848 | 0.924 | 0.914 |
| div2 (1) | vcc | 1.780 | 1.741 | 1.836 | 1.806 |
| demux12 (8) | vcc | 0.753 | 0.748 | 0.746 | 0.755 |
| c2mos, data (16) | vcc | 0.175 | 0.165 | 0.149 | 0.193 |
| c2mos, data (16) | vdd | 0.174 | 0.141 | 0.125 | 0.222 |
| c2mos, clock (1) | vcc | 0.175 | 0.165 | 0.149 | 0.193 |
| c2mos, clock (1) | vdd | 0.285 | 0.231 | 0.221 | 0.354 |
| div5 (1) | vdd | 0.124 | 0.114 | 0.114 | 0.135 |
| deser5 (16) | vdd | 0.118 | 0.115 | 0.116 | 0.125 |
| slice total (mA) | vcc | 31.74 | 30.95 | 31.32 | 32.81 |
| slice total (mA) | vdd | 5.09 | 4.45 | 4.20 | 6.05 |
| slice power (mW) | vcc x I + vdd x I | 85.5 | 78.6 | 79.2 | 93.7 |
| vb / vtt (V) | | 0.991 / 2.087 | 0.941 / 2.072 | 1.076 / 2.077 | 1.027 / 2.108 |
| CPU s of the run | | 265 | 300 | 408 | 450 |
<!-- end currents -->

Against the lane's own measured totals below (the whole slice, the extracted rotators, the clean-clone
`.ci/run` of commit f1442cf), the sum of the blocks gives 44.56 / 43.54 / 44.74 / 45.84 mA from vcc against
44.7 / 43.6 / 44.8 / 46.0 mA, and 4.93 / 4.48 / 4.30 / 6.13 mA from vdd against 5.50 / 4.52 / 4.42 / 6.66 mA
(tt / slow / slow_cold / fast). About half of the vdd gap at tt is the clock c2mos's lighter load here
(0.285 mA, against 0.56 mA in its unit deck, which drives sixteen deser5s, div5 and the 150 fF wire); the
rest, with the wires of slice.sp that the deck leaves out, is not broken down.
vtt reads 2.07 to 2.11 V in these runs, above the bias block's vcc - 0.45 V (2.05 V at tt): the far end's
2.1 V common mode reaches the pads through its 100 nF coupling capacitors, which start empty at power-up and
take about 10 us to charge (benches/models/tx.sp); the lane starts the same way. Not looked into further.

**The bias loop.** vb comes from a loop (circuits/bias.sp): the reference npn13G2 sinks iref, the beta
helper follows the iref pin onto the vb line, and the line drives every tail's base and the reference's own.
Its loop gain, broken at the reference's base by Middlebrook's double injection (benches/unit/bias_loop.sh
CORNER, Sparse; the real iref source; vb loaded by 47 mA of rule tails, the four rotators' 256 unit cells and
a 2 mm line estimate; schematic; the deck's known-answer three-pole loop agrees with its cut-loop return ratio
to 2e-9 % and 2e-7 deg):

| | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| loop gain at 1 kHz (dB) | 48.0 | 37.7 | 41.9 | 53.8 |
| crossover (MHz) | 246 | 197 | 232 | 307 |
| phase margin (deg) | 65.3 | 68.9 | 67.3 | 66.4 |
| gain margin (dB) | 35.1 | 35.0 | 34.3 | 34.7 |

With the former sizes and the real source the margin was 49.0 to 56.0 deg: the source's pin capacitance
cancels the lead of the compensation's zero, so the helper's output pole (then at 1.3 times the crossover)
set the phase. The helper now runs at 0.3 mA and the line's decoupling is halved (1.84 pF), which moves that
pole up (docs/failures/bias-loop-phase-margin.md). Power-up: with the supplies ramped over 1 us and iref
arriving 200 ns after them (the chip's bias block makes its reference from the same supply), vb is within
1 % of its final value 50.3 to 50.6 ns after the source starts (its own ramp is 50 ns) at every corner, at
most 0.3 % over, and no other state is reached (benches/unit/bias_slowramp.sp); in the lane's own 1 ns
power-up it settles within 1 % after 5.5 to 6.4 ns, 3 ns later than with the former ideal source
(benches/lane/bias_startup.sh; docs/failures/bias-startup-real-source.md).

**Each block's topology and design current at typical.**

Each block's current at the typical corner (tt, 25 C, vcc 2.5 V, vdd 1.2 V), from its design-time unit deck
(`make unit NAME=block CORNER=tt`, schematic, each block alone with its stated load; benches/unit/). The
lane's measured total is below.

| Block | In the slice | vcc each (mA) | vdd each (mA) | Topology in a line |
|---|---|---|---|---|
| rx_term | 1 | 0 | 0 | kit ESD diodes, 135 fF pad estimate, 2 x 50 ohm rsil to a decoupled tap |
| bias | 1 | 0.97 (+ iref 0.10) | 0 | reference npn13G2 with 2 kohm rppd and follower (vb), a loop of 65 to 69 deg phase margin; vtt shunt regulator at vcc - 0.45 V |
| ctle | 1 | 1.00 | 0 (static decoder) | four degenerated pairs on shared 400 ohm rppd loads, one on (its two 0.5 mA tails switched at their foot by sg13_lv nmos, a keeper beside each): 730 ohm parallel 8 / 55 / 102 fF and 2380 ohm parallel 81 fF; a line decoder on vdd |
| cml_buf | 1 | 4.00 | 0 | two CML stages, 1 mA on 200 ohm, 3 mA on 90 ohm, into the eight samplers and the bus |
| rotator | 4 | 0.83 | leakage | 8 pairs on cascodes, 8 x 100 uA unit tails each switched at the base by CMOS NOR gates |
| clkbuf | 4 | 1.19 | 0 | limiting pair 0.6 mA into 449 ohm, two 0.3 mA emitter followers (this cut: 0.8 mA and 0.6 mA before) |
| sampler | 8 | 0.90 | 0 | master and slave latches (0.6 and 0.3 mA), the slave driving the demux12 (this cut: no output buffer; 0.4 mA slave before) |
| div2 | 1 | 1.81 | 0 | master-slave toggle (2 x 0.3 mA), four 0.3 mA followers (0.4 mA before this cut) |
| demux12 | 8 | 0.76 | 0 | five latches of 0.10 mA, four 0.065 mA followers (0.15 and 0.12 mA before this cut) |
| c2mos | 17 | 0.18 | 0.18 (data), 0.56 (the clock instance) | npn13G2 pre-amplifier, rhigh divider into vdd, CMOS amplifier and inverters |
| deser5 | 16 | 0 | 0.102 | 5-stage dynamic TG shift register on ck, 5-bit static load register on ck5 (118 MOS) |
| div5 | 1 | 0 | 0.14 | three static flip-flops, 000-100-110-011-001, 40/60 duty |
| sum of the unit decks | | 32.3 mA (80.7 mW) | 5.2 mA (6.2 mW) | 86.9 mW, 8.7 pJ/bit at 10 Gb/s (119 mW, 11.9 pJ/bit before this cut) |

**The whole slice, measured.** The lane bench measures the slice's own supply currents over its compared
window (every block as transistors, the extracted rotators, PRBS7 through the 7 dB channel, the CTLE at the
setting that the logic's adaptation chose on the model), in the clean-clone `.ci/run` of commit 06d5017:

| | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| CTLE setting (adapted on the model) | 2 | 1 | 1 | 1 |
| vcc current (mA) | 31.83 | 31.03 | 31.41 | 32.91 |
| vdd current (mA) | 5.52 | 4.49 | 4.36 | 6.74 |
| power (mW) | 86.19 | 78.83 | 79.57 | 94.87 |
| energy per bit at 10 Gb/s (pJ/bit) | 8.619 | 7.883 | 7.957 | 9.487 |
| before this cut (clean-clone `.ci/run` of commit 9e713d0), pJ/bit | 11.81 | 10.81 | 11.09 | 12.92 |

**Energy per bit** (stretch row energy_per_bit: at most 15 pJ/bit for the whole slice with its clock buffers,
at typical; the project's own row energy_per_bit_9pj: at most 9 pJ/bit at tt): 8.619 pJ/bit at tt, both met,
from the lane's supply currents (schematic with the extracted rotators; the clean-clone `.ci/run` of commit
06d5017). The bench phases' source, the far end and the chip's iref source are outside the slice and not
counted; the logic's power is not in it (the flow's figure, with OpenSTA's default activity, is in "Logic").
Where this cut's 31.6 mW at tt came from (docs/currents.md: 117.1 to 85.5 mW against the table of commit
c89febd; 12.8 mA less from vcc, 0.2 mA more from vdd): the
samplers' output buffers removed and the slave at 0.3 mA (5.5 mA), demux12's latches at 0.10 mA and its
followers at 0.065 mA (3.7 mA), clkbuf's pair at 0.6 mA and its followers at 0.3 mA (3.2 mA), div2's
followers at 0.3 mA (0.4 mA); each block's header gives the change, its reason and its corners, and
docs/failures/ the tries that did not work (clkbuf-follower-active-pulldown.md, cml-buf-stage2-current.md:
cml_buf stays at 4 mA, its first stage at 0.7 mA raised the bus's noise 8 %).

## Performance: every row of the specification

The table below is generated by docs/results.sh from a whole sign-off run's report.json and values.csv
(`make check`, then `make results`): each row of signoff/periodlock.limits.toml and
signoff/rotator.limits.toml, its limit, its figure at each corner it is judged at, its worst value, its
status as signoff judged it, the source of the figure and the run.

<!-- datasheet results: generated by docs/results.sh from build/signoff/periodlock/report.json of the checkout that ran it (commit 59a9361, run of 2026-12-24 06:30 UTC); do not edit -->
Generated by `docs/results.sh` from build/signoff/periodlock/report.json of the checkout that ran it (commit 59a9361, run of 2026-12-24 06:30 UTC); do not edit by hand.

- Run A: `the clean-clone .ci/run (make check: signoff run signoff/periodlock.toml)` at commit 59a9361, 2026-12-24 06:30 UTC (build/signoff/periodlock/report.json of the checkout that ran it; 19 of its hashed inputs checked against that commit); checks: lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass; last line: `SIGNOFF PASS periodlock: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
- Run B: `the clean-clone .ci/run (make check: signoff run signoff/rotator.toml -j 1)` at commit 59a9361, 2026-12-24 06:17 UTC (build/signoff/rotator/report.json of the checkout that ran it; 2 of its hashed inputs checked against that commit); checks: lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults pass; last line: `SIGNOFF PASS rotator: 6 passed; not applicable: lef, rebuilt, goals`
- Run C: `the clean-clone .ci/run (make check: signoff run signoff/sampler.toml -j 1)` at commit 59a9361, 2026-12-24 05:26 UTC (build/signoff/sampler/report.json of the checkout that ran it; 2 of its hashed inputs checked against that commit); checks: lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults pass; last line: `SIGNOFF PASS sampler: 6 passed; not applicable: lef, rebuilt, goals`

| Row | Limit | tt | slow | slow_cold | fast | Worst (where) | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| lane_tt_errors: PRBS7 errors at 10 Gb/s through far-end pads, channel and receive pads, typical corner (transistors) | at most 0 | 0 | – | – | – | 0 (tt) | pass | schematic, extracted rotators and samplers | A |
| lane_tt_bits: bits compared with those sent, typical corner (transistors) | at least 160 bits | 239 | – | – | – | 239 (tt) | pass | schematic, extracted rotators and samplers | A |
| lane_errors: PRBS7 errors at 10 Gb/s through the channel, with the extracted rotator and the codes that the logic found on the model (transistors) | at most 0 | 0 | 0 | 0 | 0 | 0 (tt) | pass | schematic, extracted rotators and samplers | A |
| lane_bits: bits compared with those sent, at each corner (transistors) | at least 160 bits | 239 | 239 | 239 | 239 | 239 (tt) | pass | schematic, extracted rotators and samplers | A |
| eye_width: eye width at the data-sampler input (transistors) | at least 0.5 UI | – | 0.9265 | 0.937 | – | 0.9265 (slow) | pass | schematic, extracted rotators and samplers | A |
| margin_agreement: horizontal sampling margin, model against transistors: \|model - transistors\| / transistors | at most 20 % | 3.18 | 5.47 | 2.56 | 2.08 | 5.47 (slow) | pass | schematic, extracted rotators and samplers | A |
| energy_per_bit: whole slice with its clock buffers, from its supply currents at 10 Gb/s (transistors) | at most 15 pJ/bit | 8.618 | – | – | – | 8.618 (tt) | met (stretch) | schematic, extracted rotators and samplers | A |
| rotator_monotonic: code steps, of the 64 with the wrap from the last code to the first, whose phase moves forward (extracted rotator) | at least 64 steps | 64 | 64 | 64 | 64 | 64 (tt) | pass | extracted rotator | A |
| rotator_step: largest of the 64 phase steps, selector boundaries included (extracted rotator) | at most 12.5 ps | 7.426 | 7.514 | 7.249 | 8.311 | 8.311 (fast) | pass | extracted rotator | A |
| rotator_inl: untrimmed INL: largest \|phase - k * 400 ps / 64\| after the mean offset is removed (extracted rotator) | at most 20 ps | 2.512 | 2.139 | 2.069 | 3.022 | 3.022 (fast) | pass | extracted rotator | A |
| rotator_inl_mismatch: untrimmed INL in each of 8 fixed-seed mismatch samples at the typical corner (extracted rotator) | at most 20 ps | 2.142 to 3.34 (8 samples) | – | – | – | 3.34 (tt sample 2) | pass | extracted rotator | A |
| sampler_aperture: setup plus hold of the data sampler for a 100 mVppd step (transistors) | at most 20 ps | – | 10.25 | 2.5 | – | 10.25 (slow) | pass | extracted sampler | A |
| channel_loss: differential insertion loss of package plus trace at 5 GHz, between 50 ohm per side, pads excluded | 6.8 to 7.2 dB | 7 | – | – | – | 7 (tt) | pass | bench channel model (ngspice .ac) | A |
| drift_errors: PRBS31 errors with +300 ppm while the clock-path delay moves from its fast- to its slow-corner value within 100 us (model, an estimate at its stated jitter and noise) | at most 0 | 0 | 0 | 0 | 0 | 0 (tt) | pass | model | A |
| drift_bits: PRBS31 bits compared in the drift run (model) | at least 1e+07 bits | 1e+07 | 1e+07 | 1e+07 | 1e+07 | 1e+07 (tt) | pass | model | A |
| jtol_400khz: sinusoidal jitter tolerance at 400 kHz with 300 ppm offset (model) | at least 1 UIpp | 3.383 | 3.349 | 3.349 | 3.349 | 3.349 (slow) | pass | model | A |
| jtol_20mhz: sinusoidal jitter tolerance at 20 MHz with 300 ppm offset (model) | at least 0.2 UIpp | 0.7478 | 0.7117 | 0.6397 | 0.6937 | 0.6397 (slow_cold) | met (stretch) | model | A |
| lock_pos300ppm: lock from reset at +300 ppm (model) | at most 20 us | 6.302 | 6.302 | 6.302 | 6.302 | 6.302 (tt) | pass | model | A |
| lock_neg300ppm: lock from reset at -300 ppm (model) | at most 20 us | 6.306 | 6.306 | 6.306 | 6.306 | 6.306 (tt) | pass | model | A |
| model_rj: random jitter that the model assumes, at the sampling clock (model) | no limit (recorded) | 0.4384 | 0.449 | 0.4662 | 0.4331 | no limit: 0.4331 to 0.4662 | recorded (stretch) | model | A |
| model_noise: input-referred noise that the model assumes at the data-sampler input (model) | no limit (recorded) | 3.929 | 3.225 | 4.311 | 4.801 | no limit: 3.225 to 4.801 | recorded (stretch) | model | A |
| logic_failures: failed checks of the Verilated bench: decoder, loop, lock detector and sequencer against worked sequences and the model | at most 0 | 0 | – | – | – | 0 (tt) | pass | logic (Verilator, Icarus) | A |
| logic_timeout_flag: the 1,000 ppm case, beyond the 781 ppm slew, timed out and raised its flag (1 = yes) | at least 1 | 1 | – | – | – | 1 (tt) | pass | logic (Verilator, Icarus) | A |
| logic_reset_unknowns: outputs unknown after reset in Icarus | at most 0 outputs | 0 | – | – | – | 0 (tt) | pass | logic (Verilator, Icarus) | A |
| flow_setup_slow: worst setup slack at the slow Liberty corner, with the derate | at least 0 ns | 0.203 | – | – | – | 0.203 (tt) | pass | flow (OpenROAD) | A |
| flow_hold_slow: worst hold slack at the slow Liberty corner, with the derate | at least 0 ns | 0.203 | – | – | – | 0.203 (tt) | pass | flow (OpenROAD) | A |
| flow_setup_fast: worst setup slack at the fast Liberty corner, with the derate | at least 0 ns | 1.145 | – | – | – | 1.145 (tt) | pass | flow (OpenROAD) | A |
| flow_hold_fast: worst hold slack at the fast Liberty corner, with the derate | at least 0 ns | 0.064 | – | – | – | 0.064 (tt) | pass | flow (OpenROAD) | A |
| flow_derate: on-chip variation derate, early and late, that the timing above used | at least 5 % | 5 | – | – | – | 5 (tt) | pass | flow (OpenROAD) | A |
| flow_route_violations: violations left after detailed routing | at most 0 violations | 0 | – | – | – | 0 (tt) | pass | flow (OpenROAD) | A |
| rotator_drawn_step: largest of the 64 phase steps over 400 ps, selector boundaries included, of the drawn rotator after extraction, loaded by its clock buffer and two samplers | at most 12.5 ps | 7.569 | 7.619 | – | 8.459 | 8.459 (fast) | pass | extracted rotator (Magic) | B |
| sampler_drawn_aperture: setup plus hold of the drawn data sampler for a 100 mVppd step, after extraction, driven by the data bus and clocked by its clock buffer, loaded by its demultiplexer | at most 20 ps | 4.25 | 10.25 | – | 2.25 | 10.25 (slow) | pass | extracted sampler (Magic) | C |

A cell gives the row's value at that corner (a mismatch row: its samples' least to greatest); '–': the row is not judged at that corner. Status is the run's own (signoff's report); a stretch row gates nothing. Source: where the figure comes from (model: the link model, an estimate at its stated jitter and noise; schematic: transistors with estimated wire loads; extracted rotator, extracted sampler: the drawn block's extraction, Magic, capacitance only).

<!-- end datasheet results -->

The lane's 238 to 239 bits a corner are 160 data bits and 78 to 79 edge bits: a short
transistor run, which proves no error rate. The model's drift and tolerance rows count no error in 10^7
bits each; they are estimates at the model's stated random jitter and noise (next section).

## The link model's assumptions

The model (model/, docs/model.md) is bit by bit around the Verilated logic, on each corner's block figures
(benches/blocks/characterise.sh at that corner: the pulse response at the data-sampler input, the rotator's
64-code table from its extraction, the clock-path delays at this corner and at fast and slow, the sampler's
setup and hold, the front end's and the clock path's noise). What it assumes, and states in every run:

| | tt | slow | slow_cold | fast | From |
|---|---|---|---|---|---|
| random jitter at the sampling clock, ps rms (model_rj) | 0.379 | 0.394 | 0.390 | 0.368 | sqrt(clock path^2 + far end^2): the clock path's .noise (0.231 / 0.256 / 0.249 / 0.213 ps rms, schematic) and the far end's 0.3 ps rms, a stated assumption (the far-end model states none) |
| input-referred noise at the data-sampler input, mV rms (model_noise) | 4.20 | 3.47 | 4.63 | 5.08 | the front end's .noise at the data bus, 10 MHz to 20 GHz (schematic) |

(The clean-clone `.ci/run` of commit 9e713d0, bench model at each corner.) Both are white and Gaussian,
drawn afresh at every sampler edge and decision; sinusoidal jitter is applied to the sampling instants;
the sampler decides the sign of the mean over its setup-plus-hold window, with no metastability; the loop's
latency is the logic's own plus 2 ck250 edges of the slice and 2 rotator cycles. An error count of the model
is an estimate at these figures, never a measured rate.

## Jitter tolerance and lock (model)

The sweep below is a design-time run, not a sign-off bench (the bench judges 400 kHz and 20 MHz at every
corner, "Performance" above): docs/plots/model_plots.sh with MODEL_PLOTS=jtol, the logic of commit 90b4284
(the lock detector of this cut: once locked, lock ends only on PRBS error words or the integrator's
saturation), on the model bench's parameters of each corner in the clean-clone CI run of commit 9e713d0
(before this cut's phase-line stand-in: "Lane"), 300 ppm, no error in 10^7 PRBS31 bits a trial, seed 1,
bisection to 0.01 UIpp or 2 %; 52 runs, 5,457 CPU s. The floor is the tolerance of the loop frozen after lock
at 0 ppm (`--freeze-after-lock 1 --sj-hz 1e7`: a loop that does not follow at all). Model estimates at each
file's random jitter and noise (tt: 0.379 ps rms, 4.20 mV rms), in UIpp:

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

Every point is at or above the lower of the slew bound and the floor; the closest is 2 MHz at tt (0.771
against 0.766). Up to 1 MHz the curve sits at 87 to 94 % of the slew bound; from 4 to 10 MHz the tracking
loop tolerates less than the frozen one (its latency amplifies jitter near its bandwidth). Before this cut
the 400 kHz figure was 1.44 to 1.56 UIpp: lock dropped under the jitter and the Train time-out cleared the
integrator (docs/failures/logic-lock-lost-under-jitter.md).

![jitter tolerance at four corners](plots/model_jtol.png)

Lock from reset (model, `linkmodel --case lock`, seed 1, the registers of benches/model/run.sh; the logic of
commit 7e17291, on the same parameter files; the figures did not change on the final logic), in us:

| Corner | reset registers, no detector: 0 / +300 / -300 ppm | detector, +-300 ppm registers: +300 / -300 ppm | detector, +-700 ppm registers: +700 / -700 ppm | 1,000 ppm, without / with the detector |
|---|---|---|---|---|
| tt | 4.256 / 6.302 / 7.330 | 1.711 / 1.713 | 4.781 / 4.787 | time-out flag / time-out flag (20.615 us) |
| slow, slow_cold, fast | 4.256 / 6.302 / 6.306 | 1.711 / 1.713 | 4.781 / 4.787 | time-out flag / time-out flag |

The project's own rows in the clean-clone `.ci/run` of commit 2006e03 (bench model at each corner, on its
own characterisation, whose phase lines carry the three other rotators' extracted load; every row met; the
generated table above holds the specification's rows alone), model, in us or as a flag:

| Row (limit) | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| lock_fd_pos300ppm (at most 2 us) | 1.711 | 1.711 | 1.711 | 1.711 |
| lock_fd_neg300ppm (at most 2 us) | 1.713 | 1.713 | 1.713 | 1.713 |
| lock_fd_pos700ppm (at most 20 us) | 4.781 | 4.781 | 4.781 | 4.781 |
| lock_fd_neg700ppm (at most 20 us) | 4.787 | 5.812 | 4.787 | 4.787 |
| timeout_1000ppm (flag, at least 1) | 1 | 1 | 1 | 1 |
| timeout_fd_1000ppm (flag, at least 1) | 1 | 1 | 1 | 1 |
| (for comparison) lock_pos300ppm / lock_neg300ppm without the detector | 6.302 / 6.306 | 6.302 / 6.306 | 6.302 / 6.306 | 6.302 / 6.306 |

Over ten far-end start phases (`--tx-shift-ps` 0 to 90) at each corner every run locked: 1.711 to 1.969 us
at +-300 ppm and 4.781 to 10.936 us at +-700 ppm. The +-300 ppm rows use 32-word lock windows
(LOCK_WIN 0x0425, LOCK_VOTE 0x0810): four 128-word windows alone take 4.1 us; a 32-word window keeps the
reset bounds on the net vote and the integrator's change, so it bounds the rate four times more loosely,
and the detector's estimate is what sets the integrator there. The +-700 ppm rows use GAIN 0x0138 (Kp 2^8
after the hand-off, so that I + Kp stays under one code a word) and LOCK_ILIM 0x0f00 (732 ppm). The
detector's check against a false lock at a wrong rate needs the far end to send PRBS; with CTRL[5] (any
data) it is off, and such a lock can stand (docs/failures/fd-acquisition-false-lock.md, open). The
training trace with and without the detector:

![training at +300 ppm, with and without the frequency detector](plots/model_training.png)

## Area

| Part | Area | Source |
|---|---|---|
| phase rotator (one, drawn: layout/rotator.py) | 164.3 x 185.6 um, 30,494 um2 (with its tie ring, 36 dummy units and decoupling; 23,110 um2 before them) | drawn layout (signoff's rotator.area_um2; `signoff run signoff/rotator.toml --only drc,lvs,pex` on the working tree after commit e042d7b) |
| four rotators | 121,976 um2 drawn area, placed side by side without sharing (an estimate: four times one) | |
| sampler (one, drawn: layout/sampler.py) | 35.06 x 63.78 um, 2,236 um2 | drawn layout (signoff's sampler.area_um2; `signoff run signoff/sampler.toml --only drc,lvs,pex` on the working tree after commit e042d7b) |
| eight samplers | 17,889 um2 drawn area, side by side without sharing (an estimate: eight times one) | |
| logic (rtl/, through the kit's stock OpenROAD flow) | 11,260 standard cells, 171,900 um2 of cells in a 280,940 um2 core (61.2 % utilisation; 42,673 cells with the fill) | flow's reports, routed (bench flow, `NUM_CORES=6 signoff sim signoff/periodlock.toml flow` on the tree of commit f0463a3) |
| other blocks | not drawn: no area is claimed | |

Yosys's generic synthesis in the logic's bench (benches/logic/run.sh, read_slang) maps the logic to 7,670
cells with 1,258 flip-flops, every one with an asynchronous reset, and no latch: Yosys 0.69's `read_slang
rtl/*.sv; synth -top periodlock_logic; stat`, the bench's own command, run alone on the rtl/ of commit 7220fcd
(12.3 CPU s; cells and flip-flops counted from Yosys's stat as the bench's structure check counts them). No area is read from a generic synthesis.

## The sign-off run's cost

The clean-clone `.ci/run` of commit 9e713d0 (a fresh clone beside the project's shared folder, empty HOME,
CI=true, on this 8-core machine with nothing else running) printed its own cost, from bash's `times` after
`make setup` and after `make check` (the CPU seconds, user and system, of every process it ran and waited for):

| | this run (commit 9e713d0) | the run of commit 2831361 | the run of commit 2006e03 (the latest) | the aim |
|---|---|---|---|---|
| wall time | 3,643 s (60.7 min) | 5,848 s (97.5 min) | 3,586 s (59.8 min) | at most 60 min (the specification aims at 30) |
| CPU, every process | 23,855 s (make setup 3 s, make check 23,852 s) | about 32,000 s, 37,000 s without the shared characterisation (from its benches' figures; not printed then) | 22,107 s (make setup 3 s, make check 22,104 s) | at most 20,000 s |
| on two cores, at best | 23,855 / 2 = 11,927 s | about 16,000 to 18,500 s | 22,107 / 2 = 11,053 s | CI's limit is 7,200 s |

The clean-clone `.ci/run` of commit 06d5017 (this cut's CTLE settings, channels, adaptation and leaner
blocks) took 5,265 s (87.8 min) and 34,248 CPU s (make setup 3 s), 17,124 s on two cores at best: its model
benches characterise twelve pulse responses a corner (1,369 to 1,654 CPU s of characterisation each, against
about 450 s before; each whole model bench 2,208 to 2,467 s of wall time), each lane four, and bench lane16
runs a fifth lane (its characterisation on the 16 dB channel, and its transient until it stopped at 10.17 ns).
The 7 dB lanes' transients took 1,228 / 1,189 / 1,646 / 1,610 CPU s. signoff/pending (ci_time) holds the bars.

The clean-clone `.ci/run` of commit d27f692 (the repaired rotator, the eight extracted samplers in every bench,
signoff/sampler.toml as a third sign-off run beside the other two, the rotator table's longer schedule) took
4,662 s (77.7 min) and 32,071 CPU s, 16,035 s on two cores at best; it ended SIGNOFF FAIL for periodlock on one
item, adapt_ok_7db at slow_cold (mended since in the logic: "CTLE peaking, channels and adaptation"), with
signoff/rotator.toml and signoff/sampler.toml SIGNOFF PASS. Its 7 dB lanes' transients took 1,159 / 1,083 /
1,465 / 1,429 CPU s (4.85 / 4.53 / 6.13 / 5.98 s a compared bit), lane16's 1,377 s at 3 ps; bench rotator's
twelve tables 331 to 465 CPU s; the drawn rotator's three tables on Magic's netlist 783 / 686 / 846 s (the
dummy units and the shields' capacitors: 51 to 70 % more than before); the drawn sampler's bench at slow
about 500 s.

The clean-clone `.ci/run` of commit 59a9361 (the drawn rotator's collector vias moved for M2.e, and the CTLE
adaptation's tie rule, whose first whole run it is) took 5,998 s (99.97 min) and 40,075 CPU s (make setup 5 s),
20,037 s on two cores at best, exit 0, all three sign-off runs SIGNOFF PASS. It ran the same benches and bits
as the run of commit d27f692, and most of them took more CPU: the 7 dB lanes' transients 1,285 / 1,215 /
1,636 / 1,740 CPU s (11 to 22 % more), lane16's 1,495 s at 3 ps (one attempt), bench rotator's twelve tables
361 to 527 s (331 to 465 before), the drawn rotator's three tables 777 / 794 / 975 s (783 / 686 / 846 before:
1 % less at tt), the sampler's bench at slow 733 and 783 s (about 500 s before). The layout's change moves the
extraction by 1.3 fF of 1,316 fF; the cause of the rise was not isolated (the machine's load during the run
was not recorded). The run of commit d12f361 (the same design) took 5,760 s and 39,025 CPU s, its lanes'
transients 1,273 / 1,209 / 1,557 / 1,707 CPU s, with a load average of 9 to 15 on the 8 cores while its
benches ran side by side.

The run of commit 2006e03 holds the frequency detector and the lock detector of the cut before, the
sampling-margin measure and six more model lock runs a corner; its lanes' transients took 4,991 CPU s
(1,051 to 1,427 each), its flow 1,443 s of wall time on six threads, bench rotator's tables 269 to 477 CPU s
each. The rest of this section is of the run of commit 9e713d0 and the one after it.

A second clean-clone `.ci/run`, of commit 29d0c0e (the same tree but for docs and signoff/pending), took 3,521 s
(58.7 min) and 23,115 CPU s, both sign-off runs SIGNOFF PASS again: the wall time moves by about 2 minutes
between runs, about the 60-minute bar. So on a machine of two cores neither run would finish within CI's 120
minutes even with perfect scaling: that needs at most 14,400 CPU s. Where the CPU went (that run's own figures; CPU seconds of ngspice or of the tool):

| Part | CPU s | |
|---|---|---|
| the four lanes' transients | 5,704 | 1,226 to 1,635 each, 239 bits each ("Lane") |
| the flow (bench flow, six threads) | 4,881 | ORFS's own CPU figures, detailed routing most of it |
| the eight block characterisations (lane and model bench at each corner, each its own) | 4,587 | 482 to 754 each, the rotator table without the divider chain included |
| bench rotator's 12 tables (4 corners, 8 mismatch samples) | 4,431 | 318 to 540 each |
| the drawn rotator's 3 tables (signoff/rotator.toml) | 1,715 | Magic's whole netlist, 501 to 669 each |
| the model's cases (4 corners) | at most 1,294 | their wall time at nice 10 |
| the rest, by difference: the three planted faults of periodlock and the layout fault, bench sampler, the logic's bench, DRC, LVS, extraction, the tests | about 1,240 | |

Wall time: signoff starts its benches in the order of the limits file's rows, eight at a time, so the four
lanes and the rotator's corners start first and the flow (the last rows) started at 35 minutes, when a lane had
freed its core, and ended at 57; the faults took the last 4 minutes. Against the run of commit 2831361 the
lanes run on KLU and stop after their last word (lane_speed), each bench characterises for itself (no result is
shared) at about 60 % of the former CPU, the rotator table's pivots no longer fill in at slow and fast, and the
model's decisions are 1.6 times cheaper. signoff/pending (ci_time) keeps the bars that this run missed, with the
attempts.

## What is not met, and what stays out of reach

Every part of the specification is built: the lane at every corner, the drawn rotator (and, beyond it, the
drawn sampler), the model, the logic's bench and its flow, the planted faults and the eye-width scan by code. No row of the
specification is recorded as out of reach; the generated table above gives each row's status in the run it
names. What is open stands in signoff/pending, which CI prints: figures of the project's own, each with its
attempts and its best figure there.

- lane_speed: the lane's transient takes 4.4 to 6.0 CPU s a compared bit in the loaded CI run (1,051 to 1,427
  CPU s for 239 bits, clean-clone run of commit 2006e03; 5.1 to 6.8 s in that of 9e713d0; 4.53 to 5.98 s in design-time runs three at once),
  against 3 s asked; before this cut's work 8.56 s at tt with the machine less loaded and 9.96 to 20.18 s in
  CI. Attempts: KLU asked for in the deck (under signoff the lane had run on Sparse), the run stopped 1.1 ns
  after its last word, the window from 8 ns, breakpoint-free bench phases, five powered operating points
  (none converged), a longer step (5 ps leaves the data bus 0.60 ps off a 2 ps run and stops at fast; 7 to
  10 ps stop). Next: a powered start, then the step (docs/lane-profile.md).
- rotator_table_cpu: bench rotator's 64-code table with the divider chain takes 352 / 354 / 430 / 540 CPU s at
  tt / slow / slow_cold / fast and 318 to 376 s in the 8 mismatch samples in the loaded CI run of commit
  9e713d0 (321 / 264 / 340 / 402 s less loaded; 321 / 318 / 382 / 477 s and 269 to 316 s in the samples in
  that of commit 2006e03), against 5 CPU minutes; the characterisation's table without
  the chain 242 to 298 s there. Seven attempts (signoff/pending), the last two the table without the chain for
  the characterisation and Sparse's pivots by the Markowitz count; a 7 to 10 ps largest step stops it.
- ci_time: the whole CI run takes 5,998 s of wall time and 40,075 CPU s (clean-clone run of commit 59a9361;
  3,586 s and 22,107 CPU s in that of commit 2006e03, before this cut's CTLE, channels and adaptation),
  against the 30 minutes that the specification aims at and the 60 minutes and 20,000 CPU s that this cut
  aimed at; on two cores 20,037 s at best, against CI's 7,200 s; "The sign-off run's cost" gives where it goes.
- rotator_table_fall_slow (met in this cut, off the list): the table's falling crossing at slow was short of
  settled, and with the drawn rotator's repaired layout it fell from code 49 to code 50 in the lane's
  characterisation at slow, which the link model refuses; the codes where B gains weight are now held 200 ps
  longer (attempt 5), and bench rotator at slow gives 64 monotonic falling steps and a falling INL of 2.32 ps
  (5.25 ps before), the rising crossing unchanged (docs/failures/rotator-table-fall-slow.md).
- lane_code_dither: the lane holds the code that the logic shows at lock, one sample of the loop's wander
  (1.42 to 1.47 codes rms, a range of 6 codes, in the model), so the lane's data samplers sat -4.9 to +19.9 ps
  from the eye centre, with 0 errors. Three attempts on the model: Kp halved (0.80 codes rms, but 0.85 UIpp
  at 400 kHz, short of the 1.0 asked), Kp and Ki halved (0.78 codes, the same trade), the wander's mean as the
  lane's code (one code from the lock's: no gain without the eye scan's centre). A fourth with this cut's lock
  detector: Kp halved gives 0.79 codes rms and 1.93 UIpp at 400 kHz (10^7 bits, tt), above the 1.0 UIpp asked
  but short of this cut's 3.0 UIpp target, so the defaults stay.
- rotator_phase_line_balance (a find, under which no row fails): the repaired rotator's phase pin nets are
  21.24 / 17.49 / 17.61 / 22.28 fF on ph0 .. ph3 (ph3 now beside the vss shield that cut its feed-through
  into the output tenfold), so with four rotators ph0 and ph3 lag the others by about 1 ps more; the
  characterisation's stand-in for the three other rotators follows these nets (89 / 72 / 73 / 91 fF), its
  bases' share measured on the layout before. Next: equal wire on ph1 and ph2 in layout/rotator.py.
- npn_collector_contact_density (a find in the kit's own cell, under which no row fails): the kit's npn13G2
  takes its collector through one bar contact, which in the rotator's pairs carries up to 0.8 mA and in the
  sampler's master pairs 0.6 mA, against 0.3 mA a contact in the SG13G2 Process Specification, section 2.15,
  a rule stated for the square contact and silent on a bar. Next: the kit's rating for the bar, or Nx=2 for
  the devices that carry a pair's whole current.

## Planted faults

Five slips that a designer could make, each a patch under tests/faults/ (its first lines say that it is a
deliberate test bug) that signoff applies to a copy of the project and must see caught by the check named
([[fault]] in signoff/periodlock.toml, signoff/rotator.toml and signoff/sampler.toml). None is a switch in
the product.

Since the sampler is drawn, every bench simulates its extraction, which a patch to circuits/sampler.sp no
longer reaches; the circuit fault aimed at the aperture moved to the clock buffer, still simulated from its
schematic: circuit_clkbuf_load_width (tests/faults/clkbuf_load_width.patch) types the limiting pair's two
rppd loads w=14u instead of 4u (127 instead of 449 ohm), so the clock at the samplers' pins falls from 584 to
167 mVppd at slow (benches/unit/run.sh clkbuf slow, schematic) and their clock pairs no longer switch fully.
On a copy of the working tree after commit e042d7b with the drawn sampler's layout key (the sampler from its
extraction) and the patch applied, `signoff sim signoff/periodlock.toml sampler --corner slow` gave 26.25 ps of
setup plus hold (setup 27.79, hold -1.54) against 10.25 ps clean, where sampler_aperture allows 20 ps; at
slow_cold 3.50 ps, under the limit (caught at slow only, as the sampler's fault was). The slip was picked
among candidates run the same way (the clock buffer's tail or follower resistors narrower, its loads
shorter, the bias block's Qref at Nx=5 or 10 or its Rref shorter or wider: 12.5 to 19.5 ps, or no figure
because the search's bracket was left); a fault that widens hold soon leaves the bench's bracket of -6 to
26 ps. In the clean-clone `.ci/run` of commit 59a9361 signoff's own fault runs caught all five: the clock buffer's
loads at 26.25 ps of setup plus hold at slow (3.50 ps at slow_cold), the CTLE's crossed pair drift_errors 65535
at tt, the phase detector's swap 48 failed checks (46 in the run of commit d27f692, whose logic bench had two cases
fewer), and both layout faults by lvs. The drawn sampler's own
layout fault, layout_sampler_hold_uncrossed (tests/faults/
layout_sampler_hold_uncrossed.patch: the hold pair's cross drawn with the wrong sign in layout/sampler.py),
is caught by lvs in signoff/sampler.toml. The table's first row is the fault that the clock buffer's
replaced, with the figures of its runs.

In the clean-clone `.ci/run` of commit 06d5017 (this cut's circuits: the samplers without their output buffer,
the four-pair CTLE, both patches regenerated against them) signoff's fault runs caught all four: the sampler's
master tail at slow 27.50 ps of setup plus hold (9.75 ps at slow_cold, under the limit; the clean tree 9.25 and
2.50 ps), the CTLE's input devices crossed in all four pairs drift_errors 65535 at tt (0 clean), the phase
detector's early and late swapped 43 failed checks of 258 (0 clean), the drawn rotator's pair straight by LVS.
The table below holds the earlier runs' figures.

| Fault | What it plants | Caught by | Planted against clean | Run |
|---|---|---|---|---|
| circuit_clkbuf_load_width (since this cut) | the clock buffer's pair loads w = 14 um instead of 4 um (127 instead of 449 ohm) | sampler_aperture (at most 20 ps), bench sampler | 26.25 against 10.25 ps at slow (3.50 ps at slow_cold, under the limit) with the extracted sampler; 25.25 against 9.25 ps with every block from its schematic | schematic clock buffer, extracted sampler: `signoff sim signoff/periodlock.toml sampler --corner slow` on patched copies of the working tree after commit e042d7b; signoff's own fault run not yet made |
| layout_sampler_hold_uncrossed (signoff/sampler.toml, since this cut) | the drawn sampler's hold pair uncrossed in both latches (a sign slip in layout/sampler.py) | lvs | Xs/XQhp and Xs/XQhn wired differently; drc passes | a patched scratch copy of the working tree after commit e042d7b, `signoff run signoff/sampler.toml --only drc,lvs`, and signoff's own fault check (`--only ...,faults`) |
| circuit_sampler_master_tail_width (replaced in this cut: the sampler is simulated from its extraction) | the data sampler's master latch with its tail emitter resistor at w = 1 um instead of 2 um (458 instead of 230 ohm: the master's tail 0.35 instead of 0.59 mA at tt) | sampler_aperture (at most 20 ps), bench sampler | 31.50 against 15.00 ps at slow (17.25 against 6.25 ps at slow_cold, under the limit) with the sampler's 15-trial search; 31.25 against 14.75 ps with the former search | schematic; signoff's own fault run in the clean-clone `.ci/run` of commit 9e713d0; before, `signoff sim signoff/periodlock.toml sampler --corner slow,slow_cold` on a patched copy of commit 4307984 and signoff's fault run at commit ab8f2dd |
| circuit_ctle_output_pair_crossed | the CTLE's input pair with its collectors crossed (since this cut, the input pair of all four settings' pairs), so the data bus is inverted | drift_errors (at most 0), bench model: the characterisation measures the inverted pulse and the model's loop, on it, never locks | 65535 (the checker's counter saturated; the model's own count 9,999,243 of 10,000,009 bits) against 0; jtol 0 against 1.49 UIpp, lock 20.63 us (the time-out) against 6.30 us | schematic blocks and model at tt, `signoff sim signoff/periodlock.toml model --corner tt` on a patched copy of commit 7bc4836, and again on a patched copy of the tree after commit 2831361 (65535 against 0 on the row drift_errors_fault_tt, drift_errors at tt alone, which the entry names). In the clean-clone `.ci/run` of commit 2831361 signoff's own fault run found no catch: the planted model bench stopped in its code scan, which threw on a loop that never locks; the scan of an unlocked loop is now a result (codescan_locked = 0, span 0), and signoff's fault run in the clean-clone `.ci/run` of commit 9e713d0 caught it (65535 against 0) |
| logic_pd_early_late_swapped | the phase detector's early and late terms swapped, so every vote has the wrong sign | logic_failures (at most 0), bench logic | 25 failed checks (8 of the detector's worked words, 2 of the top's integrator checks, 12 ideal-sampler loop cases, the model's lock at 0, +300 and -300 ppm) against 0 | Verilated logic and model; `signoff sim signoff/periodlock.toml logic` on a patched copy of commit 4307984, signoff's own fault run at commit ab8f2dd, and again in the clean-clone `.ci/run` of commit 9e713d0 (25 against 0) |
| layout_pair_uncrossed (signoff/rotator.toml) | the drawn rotator's pair A3 drawn straight instead of crossed | lvs | A3's two collectors on the wrong summing lines | signoff's fault run in the clean-clone `.ci/run` of commit f1442cf, and again in that of commit 9e713d0 |

Tried and not kept as a fault, because no row caught them (runs of the search for that fault, tt, on commit 4307984 and
scratch pulse decks fed to the model): the CTLE's peaking capacitor a tenth of its area (bus eye 0.804 against
0.955 UI, every model row still met: tests/faults/ctle_peaking_cap_tenth.patch is kept as the record, no entry
applies it; those figures are of the single-pair CTLE before this cut, and the patch now cuts setting 2's Ce
and has not been rerun), the CTLE's degeneration resistor ten times, cml_buf's first-stage loads ten times, the
samplers' data pairs ten times wider, the CTLE's output wire ten times: the limiting cml_buf restores the bus's
levels, and the 400 kHz jitter tolerance did not fall with the eye. Those that closed the eye further stopped
the lock, which the model bench counted as a crash until its drift case learnt to report an unlocked link
(drift_locked = 0, the errors counted on the loop as it is).

## Eye-width scan by rotator code

The logic's scan mode (registers CTRL and CODE_OFFSET, docs/interfaces.md): once locked, CTRL's freeze holds
the loop at its code c; CODE_OFFSET o moves the data rotators 0 and 2 to c + o and c + o + 16 while the
edge rotators stay at c + 8 and c + 24, and the PRBS checker counts the errors at each offset. The
error-free code span is the widest run of error-free offsets that holds offset 0. A UI is 16 codes.
Plot: docs/plots/eye_scan.png (errors against code offset, the model at each corner run and the transistors
at tt; docs/plots/eye_scan.sh and .gp, from docs/eye_scan_model.txt and docs/eye_scan_tt*.txt).

**Model** (bench model at each corner, `linkmodel --case codescan`, 500,000 PRBS7 bits an offset at 0 ppm,
offsets -16 to 15; an estimate at each corner's stated random jitter and noise, "The link model's
assumptions"): the figures eye_scan_span_codes and eye_scan_span_ui, which no row of the specification
holds.

| Corner | Logic's code | Offsets with errors | Error-free span | Run |
|---|---|---|---|---|
| tt | 55 | -7, +9 | 15 codes, 0.9375 UI (-6 to +8) | `signoff sim signoff/periodlock.toml model --corner tt`, commit 6df9435; the same in the clean-clone `.ci/run` of commit 2831361 |
| slow | 8 | -9, -8, +7, +8 | 14 codes, 0.875 UI (-7 to +6) | the same at slow, commit cbdf459; the same in the run of 2831361 |
| slow_cold | 8 | -9, -8, +7 | 14 codes, 0.875 UI (-7 to +6) | the same at slow_cold, commit cbdf459; the same in the run of 2831361 |
| fast | 57 | -9, -8, +7, +8 | 14 codes, 0.875 UI (-7 to +6) | the clean-clone `.ci/run` of commit 2831361 (bench model at fast) |

(Commits 6df9435 and cbdf459 differ in docs only. The clean-clone `.ci/run` of commit 9e713d0 gave the same spans at every corner, 15 / 14 / 14 / 14 codes, at the logic's codes 55 / 8 / 8 / 57. Beyond half a UI either way the data samplers sample the
next bit, which the self-synchronising checker counts as clean: the offsets with errors are those at the
crossings.)

**Transistors at tt** (`make eye-scan`, commit 7f9bbc1: the lane bench's deck at each offset, schematic blocks
with the extracted rotators, the logic's code c = 54 found on the model; docs/eye_scan_tt.txt and its reruns
docs/eye_scan_tt_rerun*.txt by benches/lane/eye_scan_rerun.sh on the same scan's header and blocks, commits
948a36c to 423d141). Each run compares 160 data and about 80 edge bits: a short transistor run,
which proves no error rate.

| Offset | Data rotators' codes | Data errors / bits | Sampling offset | Largest step | CPU s |
|---|---|---|---|---|---|
| -6 | 48, 0 | 0 / 160 at a 4 ps step (docs/eye_scan_tt_rerun_m6_4ps.txt); at 5 and 4.5 ps the transient stopped in the bias block's reference HBT, at 22.16 and 13.66 ns, and at 5 ps with the real iref source and the compensated bias loop of this cut at 5.56 ns, on the same device (docs/failures/lane-eye-scan-step-stop.md) | -43.5 ps | 4 ps | 1,380 (2,217 and 747 for the stopped runs) |
| -5 | 49, 1 | 0 / 160 | -37.2 ps | 5 ps | 2,308 |
| 0 | 54, 6 | 0 / 160 (docs/eye_scan_tt_rerun_offset0.txt; the scan's own run was stopped at its start to free the cores, recorded as failed in docs/eye_scan_tt.txt) | -4.9 ps | 5 ps | 1,220 |
| +8 | 62, 14 | 0 / 160 | +47.6 ps | 4.5 ps | 1,232 |
| +9 | 63, 15 | 39 / 160 (rerun at 5 ps with the real iref source and the compensated bias loop of this cut: stopped at 11.26 ns on the bias block's reference HBT) | -47.1 ps | 4.5 ps | 1,323 |
| +10 | 0, 16 | 0 / 160 (the next bit's eye; its 41 edge errors are the compare's pairing, one bit over) | | 5 ps | 2,353 |

So the transistors' error-free span at tt is 15 codes (-6 to +8, the data codes 48 to 62), 0.9375 UI, in
runs of 160 data bits an offset. The model's 15 codes (-6 to +8 at its code 55) are the data codes 49 to 63:
the same width, one code (6.25 ps) later on both sides (the model finds code 48 in error, 8.2 % of its bits,
and code 63 clean, where the transistors had 39 errors in 160 bits).

## Lane

The lane bench (benches/lane/run.sh, a signoff command bench; the deck is benches/lane/lane.sp) runs every
leaf block as transistors from the receive pads to the CMOS 1:5 outputs, PRBS7 at 10 Gb/s from the far-end
model through the channel. It first characterises the blocks at its corner for itself (benches/blocks/characterise.sh),
runs the logic's CTLE adaptation from reset on the link model at 0 ppm (PRBS7, seed 1: the search at the
entry into phase lock, `linkmodel --case adapt`), and ties the lane's three CTLE lines pk1..pk3 and its 64
rotator lines to the logic's ctle_o and rot_o at the end of the search, once rot_o has held for an edge (each
line through 1 kohm to vdd or vss, as a CMOS driver holds it); the model's eye and margin run at that
setting. The slice powers up from 0 V; the bench reads the four words on the first four ck250
edges after 8 ns, and the run stops 1.1 ns after the last of them: the 40 data outputs are compared with PRBS7 after finding the latency, and the 40 edge
outputs (edge bit i sampled between data bits i and i+1) wherever the two sent bits around them are equal;
at a transition an edge bit may be either value, and the bench counts how many took the later bit. It
measures the eye at the data-sampler input (the data bus, v(dbp) - v(dbn), 0 V threshold) over the same
window, the link model's deterministic eye over the same far-end bits (eye_width_mismatch_pct), and each data
sampler's sampling margin at its clock pins against the model's (margin_mismatch_pct, below). A lane run
is a short transistor run: its 160 data bits prove no error rate.

Figures (schematic blocks with the extracted rotators; the clean-clone `.ci/run` of commit 06d5017, the four
lanes at once beside the other benches, largest step 4.5 ps at every corner, KLU, the run stopped 1.1 ns after
the last compared word's reading). The compared window starts at 8 ns and holds the four words on the first
four ck250 edges after it (to 23.81 / 24.45 / 24.39 / 23.64 ns at tt / slow / slow_cold / fast). The
transient's CPU seconds are ngspice's on that loaded machine; a bit is a data or an edge bit compared:

| Corner | CTLE setting, logic's code | errors / bits (data + edge) | edge bits late / at a transition | eye width at the data bus (UI) | model eye (UI), mismatch | sampling offset (ps) | vcc / vdd (mA) | power (mW) | energy (pJ/bit) | vb settled (ns) | transient CPU s (s a bit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2, 9 | 0 / 239 (160 + 79) | 80 / 80 | 0.947 | 0.956, 0.92 % | 14.4 | 31.8 / 5.52 | 86.2 | 8.619 | 5.46 | 1228 (5.14) |
| slow | 1, 7 | 0 / 239 (160 + 79) | 56 / 80 | 0.921 | 0.938, 1.85 % | 3.7 | 31.0 / 4.49 | 78.8 | 7.883 | 5.81 | 1189 (4.98) |
| slow_cold | 1, 5 | 0 / 239 (160 + 79) | 0 / 80 | 0.925 | 0.940, 1.56 % | -6.9 | 31.4 / 4.36 | 79.6 | 7.957 | 6.12 | 1646 (6.89) |
| fast | 1, 8 | 0 / 239 (160 + 79) | 9 / 80 | 0.886 | 0.915, 3.25 % | -2.4 | 32.9 / 6.74 | 94.9 | 9.487 | 5.24 | 1610 (6.74) |

Before this cut (the clean-clone `.ci/run` of commit 2006e03, the CTLE's single pair, the slice before its
leaner blocks): codes 9 / 7 / 7 / 59, eye 0.956 / 0.938 / 0.948 / 0.948 UI, 11.81 / 10.81 / 11.08 / 12.92
pJ/bit, the same 0 errors in 239 bits. The eye at fast is 0.06 UI narrower: the logic's own spans there were
8 / 9 / 9 / 9 codes at settings 0 to 3 (the lane's model_adapt.txt), a tie that the search then broke to the
lower setting, 1, whose pulse eye at fast is 0.885 UI against 0.953 UI at setting 2 (the characterisation's
runs on the tree of commit da01b77, schematic). The tracking scan's resolution (one code, 0.0625 UI) does not
part settings 1 to 3 on this channel; since this cut a tie goes to the setting nearer the manual setting (2
after reset).

**The 16 dB lane** (bench lane16, tt; docs/lane16.md): the same lane on the 16 dB channel, characterised on it,
at the setting and code that the logic's adaptation found on the model. In the clean-clone `.ci/run` of commit
06d5017 the adaptation chose setting 3 and the loop's code 9, and the transistor lane's transient stopped at
10.17 ns with "Timestep too small" on the bias block's Qref at the 4.5 ps largest step, so its three rows had
no value (docs/failures/lane16-transient-qref-stop.md); bench lane16 now runs at a 3 ps step, and the lane
bench makes any stopped run again at 3 ps. On that
run's lines (setting 3, code 9), at 3 ps (`LANE_LINES=... LANE_CTLE=3 LANE_TMAX_PS=3 signoff sim
signoff/periodlock.toml lane16 --corner tt`, tree of commit 3b7c5de): 0 errors in 236 bits, eye 0.8710 UI,
1,812 CPU s (docs/lane16.md); no whole run has shown it yet.
Before the leaner blocks (design-time, tree of commit da83b40) it gave 0 errors in 236 bits and an eye of
0.8708 UI at setting 3 and code 12.

The sampling margin (margin_agreement, this cut): for each data sampler, at its own clock pins (D0 on
ck0p - ck0n rising, D1 on ck2, D2 and D3 on the inverted pairs, as circuits/slice.sp wires them), over the
compared window, the left margin is the clock's crossing less the data bus's latest crossing before it less
the sampler's setup, and the right margin the bus's next crossing less the clock's crossing less its hold
(setup and hold from the corner's characterisation; tools/sampmargin, 0 V thresholds, linear interpolation).
The model gives the same from its own sampling instants (its phase origin and the rotator table at each
rotator's code, as the lane's lines set them) and its own received signal over the same far-end bits and
window (`linkmodel --case margin`). margin_mismatch_pct is 100 |model - lane| / lane of the smaller margin
over the four samplers: the sum of the two margins does not move when the samplers move inside the eye, so it
could not see the clock path. The same run, in ps (worst over the window; left / right):

| Corner | D0 lane, model (left / right) | D1 | D2 | D3 | smaller margin, lane / model | mismatch |
|---|---|---|---|---|---|---|
| tt | 57.34 / 34.77, 57.68 / 35.43 | 56.98 / 35.77, 59.04 / 34.61 | 56.25 / 36.08, 57.43 / 35.44 | 57.20 / 34.71, 59.25 / 33.26 | 34.71 / 33.26 | 4.17 % |
| slow | 41.92 / 41.88, 42.59 / 42.44 | 41.14 / 42.84, 44.39 / 41.28 | 41.07 / 41.82, 39.32 / 45.29 | 41.84 / 43.61, 41.74 / 45.15 | 41.07 / 39.32 | 4.27 % |
| slow_cold | 34.62 / 56.49, 34.44 / 57.43 | 34.12 / 57.36, 36.44 / 56.38 | 33.50 / 56.61, 32.85 / 58.76 | 34.39 / 57.92, 34.66 / 59.22 | 33.50 / 32.85 | 1.93 % |
| fast | 39.30 / 48.62, 40.19 / 49.80 | 39.46 / 49.09, 42.34 / 48.97 | 38.04 / 48.94, 40.12 / 49.65 | 39.69 / 49.74, 42.30 / 49.90 | 38.04 / 40.12 | 5.47 % |

Before this cut the row compared the eye widths at the data bus (now eye_width_mismatch_pct, the table
above), which agree by construction: the model's received signal is a fit to a transistor run of the same
front end. The first runs of the new figure (commit 56de089, tt and slow) gave 7.03 and 10.92 %: the model's
sampling instants sat 2.4 to 3.6 ps early, because the characterisation stood in 30 fF a line of schematic
bases for the three other rotators on the phase lines, where each extracted rotator adds 17 to 21 fF of wire;
with their extracted load on the lines (benches/blocks/clockpath.inc, benches/rotator/table.sp;
docs/failures/characterisation-phase-line-load.md) the model's ph0 crosses within 0.2 ps of the lane's.

vb now settles 2.5 ns later than with the former ideal iref source (about 3 ns before), because iref alone
charges the pin's capacitance at power-up ("Supplies and currents", the bias loop); the window's first word is
sampled after it at every corner.

The sampling offset is the data-sampler clock's phase (ck0p - ck0n rising, modulo 100 ps) less the eye
centre. The logic's code is the one it shows when it reports phase lock, and that is one sample of the
bang-bang loop's wander: over the 35 us after lock (model, 0 ppm, PRBS7, seed 1, each corner's parameters)
the code has a standard deviation of 1.42 to 1.47 codes (about 9 ps) and a range of 6 codes, a slow triangle
of two to three codes each way (the loop's latency of 7 ck250 edges at one code a word, and its integrator).
So the lane's data samplers can sit up to about 26 ps (0.26 UI; +25.9 ps at fast above, with a right margin of
22.8 ps left after the hold) off the eye centre, inside an eye of 0.95 UI, and where they sit late every edge
bit at a transition takes the later bit. The wander's mean sat
+3.2 / +7.7 / +4.6 / +11.0 ps from the lane's eye centre at tt / slow / slow_cold / fast (schematic rotators); the model's own
eye centre agrees with the lane's to 0.2 ps, and its data-sampler clock at the lane's code (phase origin and
rotator table) with the lane's to 0.5 ps, at every corner (lane runs at 5 ps with the schematic rotators, commit 6381074's benches), so the offset is
the loop's, not a timing error of the model. With the extracted rotators the model's clock had sat 2.4 to 3.6 ps
early, because the characterisation stood in 30 fF a line of schematic bases for the other three rotators; its
phase lines now carry their extracted load, and ph0 crosses within 0.2 ps of the lane's (the lane of commit
56de089 at tt and slow; docs/failures/characterisation-phase-line-load.md). Both stand in signoff/pending (lane_code_dither).

Speed (docs/lane-profile.md, docs/failures/lane-solver-sparse.md, lane-maxstep-startup.md,
lane-operating-point.md): the bench phases are breakpoint-free B-sources of the same trapezoids; the deck asks
for KLU itself (under signoff ngspice reads signoff's init file, not the run folder's, so every signoff lane
before this cut ran on Sparse 1.3: 81.5 against 44.9 CPU s a simulated ns); the largest step is 4.5 ps at every
corner; the run stops 1.1 ns after the last compared word. Against a 2 ps run of the same deck at tt (code 54,
the window [8, 23.68] ns; design-time runs on the tree of commit 331af68), 4.5 ps moves the data bus's 81
crossings by at most 0.465 ps (mean +0.286 ps) and rotator 0's clock's by at most 0.132 ps, with the same 239
bits and no error; 5 ps moved them by 0.604 ps and stopped at fast on the bias block's Qref, and 7 to 10 ps
stop in the first nanoseconds whatever the bias loop's margin. The powered operating point did not converge in
five recorded attempts, so the slice still powers up from 0 V and 8 of the run's 23.5 to 24.5 ns are start-up.
Before this cut the lane's profile at tt (Sparse, 5 ps, 25.1 ns) was 5,786 time points, none rejected, 4.22
Newton iterations a point, load 1,317 s, factorisation 626 s and solve 213 s of 2,046 CPU s (8.56 s a bit); on
KLU (tt, 5 ps, commit 331af68) load is 84 % of the transient, 44 ms an iteration at 4.07 iterations a point: device
evaluation (3,476 PSP MOS, a third of them the rotators' static CMOS, and 954 npn13G2 with self-heating) is what
is left. The lane is thus
5.1 to 6.8 CPU s a compared bit in the loaded CI run, above the 3 s asked (signoff/pending, lane_speed).

![eye at the data-sampler input](plots/lane_eye_tt.png)

## Logic

rtl/, SystemVerilog, one module a file; the top is rtl/periodlock_logic.sv (ports and registers:
docs/interfaces.md, "Logic"). Everything runs on ck250 (250 MHz) with a 125 MHz word enable; the port's
reset drives both the slice's rstn and the logic's rst_ni, released through a two-flop synchroniser.
- Word builder: 2 x 40 bits into an 80-bit data word and an 80-bit edge word.
- Alexander early/late on each of the 80 data pairs of a word (the first pair spans the previous word's last
  bit) with a majority vote: up, down or none.
- Second-order loop: proportional gain Kp = 2^(kp_shift - 12) code a vote and integral gain
  Ki = 2^(ki_shift - 12) code a word a vote in register GAIN (rtl/pl_loop_filter.sv: 2^kp_shift and
  2^ki_shift LSB of 2^-12 code; reset 0x013b: kp_shift 11, half a code a vote; ki_shift 3, 1/512 code a word a
  vote; the integrator's time constant Kp / Ki = 256 words, 2 us); a
  phase accumulator moves the code at most one step a word (the 781 ppm slew: 6.25 ps in 8 ns). Latency
  from the word's last bits to rot_o: 7 ck250 edges (28 ns), 8 for a selector boundary's second half.
- Rotator decoder: code to the four rotators' sa/sb/t lines (rotators 1 and 3 at c + 8 and c + 24, rotators 0
  and 2 at c + o and c + o + 16, o = CODE_OFFSET; rotator r at c + 8 r only with o = 0), one thermometer line a
  step, a selector line only while its pair carries no current (two cycles at a boundary).
- Lock detector (searching, integrator settled, phase locked; 128-word windows, 2 to enter, 4 to leave), which
  also asks for a clean PRBS window to enter lock. Once locked (the sequencer's Track, which has no time-out),
  lock is lost only on what shows a loop that no longer follows: more than 2 pthr + 2 PRBS error words in a
  window (not with CTRL[5]), or the integrator at its +-4095 saturation, in 4 windows in a row. Before this
  cut a locked loop also left lock on its net vote, which under tracked 400 kHz jitter passed its bound, and
  the sequencer's Train time-out then cleared the integrator (docs/failures/logic-lock-lost-under-jitter.md):
  jtol_400khz was 1.44 to 1.56 UIpp, and with the change it is 3.28 to 3.32 UIpp (model, "Jitter tolerance"
  below). While the loop is frozen or forced (the eye scan by CODE_OFFSET) the detector judges no window.
  Bring-up sequencer with a 20.48 us time-out in Train and a sticky flag; PRBS7 and PRBS31 generator and
  self-synchronising checker (polynomials, seeds and polarity against ITU-T O.150: docs/interfaces.md).
- Frequency detector (rtl/pl_freq_detector.sv, FREQ_DET, off after reset): at each start of training it counts
  the loop's own code steps S over windows of 2^w words and presets the integrator to S x 4096 / 2^w (the
  rate the code followed; 781.25 / 2^w ppm a step), then hands the loop back to the bang-bang loop. It counts
  code steps rather than the net vote because the vote reads the rate only through Kp and only while the
  code is not slew-limited; a rotational detector needs transitions placed in three or more sectors of the
  period, and 2x oversampling places them in two. A window in whose second half the PRBS checker saw an
  error does not count (a false lock at a wrong rate, seen at +700 ppm from 4 of 10 far-end phases before
  the check: docs/failures/fd-acquisition-false-lock.md). Its rows, the project's own (signoff/periodlock.toml,
  model, every corner; the registers that each case writes are in docs/interfaces.md, "Frequency detector"):
  lock from reset within 2 us at +-300 ppm and within 20 us at +-700 ppm, and the time-out flag at
  1,000 ppm with and without the detector.
- Yosys (read_slang, generic synth): every flop with an asynchronous reset, no latch (bench logic).
- Timing (flow/constraint.sdc): one clock, clk_i at 4.000 ns (the 125 MHz word rate is an enable, not a
  clock, so no generated clock); 100 / 50 ps setup / hold uncertainty; 5 % early and late derates on cells
  and nets; data_i and edge_i 0.18 to 0.60 ns after ck250 (deser5's clock-to-output and the route), the
  register bus 0.10 to 1.00 ns about the registers' mean clock arrival, rot_o into 20 fF; the loop filter's
  state-to-state paths and the register read (a two-cycle access) over two cycles, each with its reason
  (docs/failures/flow-loop-setup-slow.md: the loop's next state is now formed over two cycles, the same
  behaviour cycle for cycle).
- Through the kit's stock OpenROAD flow (flow/, platform ihp-sg13g2, CORNERS slow fast; bench flow in the
  clean-clone `.ci/run` of commit 2006e03, six threads; routed and extracted layout of the logic, timed one
  Liberty corner a session): setup +0.178 ns and hold +0.230 ns at slow_1p08V_125C, setup +1.161 ns and hold
  +0.061 ns at fast_1p32V_m40C, with the 5 % derate read back from the timing; 0 violations after detailed
  routing; 11,989 standard cells, 183,654 um2 of cells in a 301,236 um2 core, 61.0 % utilisation; total power
  54.1 mW at the slow and 83.0 mW at the fast Liberty at 250 MHz, with OpenSTA's default switching activity
  (no VCD or SAIF was read; none reported at typical). The flow took 1,443 s of wall time. The frequency
  detector and this cut's lock detector added 729 cells and 11,750 um2 (against the run of commit 9e713d0:
  11,260 cells, 171,904 um2; setup +0.240 ns at slow); the slowest path at slow is the PRBS checker's, as
  before.
  With this cut's CTLE adaptation (rtl/pl_ctle_adapt.sv, its registers) the flow first closed at -0.081 ns of
  setup at slow on the phase detector's first stage (a design-time run at two threads); popcount8 as a
  balanced tree and the group counts' flops without an enable (the same function, cycle for cycle) mended it
  (docs/failures/flow-setup-slow-with-ctle-adapt.md). In the clean-clone `.ci/run` of commit 06d5017: setup
  +0.181 ns and hold +0.236 ns at slow, setup +1.130 ns and hold +0.045 ns at fast, 0 violations (bench flow,
  six threads).
  Plot: docs/plots/logic_layout.png (of the run of commit 2006e03; not redrawn).

## Block figures at every corner

From the block characterisation that the lane and model benches each run at each corner
(benches/blocks/characterise.sh, ngspice 45, schematic blocks with the extracted rotator; the lane bench's
runs here), in the clean-clone `.ci/run` of commit 9e713d0 (3,643 s in all, both runs SIGNOFF PASS). Each bench
runs its own: no result is shared between benches.

| | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| pulse peak at the data bus, mV (ps after the launch) | 266.7 (1316) | 283.5 (1320) | 290.0 (1318) | 243.7 (1312) |
| fit residual, mV rms (largest offset, at the crossings) | 2.60 (6.99) | 6.62 (16.5) | 5.83 (16.0) | 3.59 (10.3) |
| eye at the bus: transistor run / the fit, UI | 0.954 / 0.960 | 0.938 / 0.953 | 0.946 / 0.959 | 0.947 / 0.956 |
| sampler setup / hold / sum, ps (100 mVppd) | 8.70 / 0.05 / 8.75 | 12.82 / 2.18 / 15.00 | 8.74 / -2.49 / 6.25 | 6.13 / -1.13 / 5.00 |
| clock path at code 0, rise / fall, ps | 49.24 / 51.45 | 59.31 / 61.34 | 54.88 / 57.24 | 40.23 / 42.58 |
| front-end noise at the data bus, mV rms (10 MHz to 20 GHz) | 4.20 | 3.47 | 4.63 | 5.08 |
| clock-path random jitter, ps rms | 0.231 | 0.256 | 0.249 | 0.213 |
| characterisation: wall s / CPU s of the block runs + the rotator table = in all | 272 / 237 + 244 = 482 | 538 / 512 + 242 = 754 | 315 / 252 + 288 = 540 | 304 / 216 + 298 = 515 |

The characterisation's times are those of the lane bench's own runs (four corners at once, with the rotator
bench's runs beside them at nice 10); the model bench's own characterisations took 517 / 730 / 549 / 501 CPU s
at tt / slow / slow_cold / fast in the same run. Against the run of commit f1442cf (461 / 812 / 474 / 523 CPU s for
the block runs alone, the table's 348 to 574 s on top) the characterisation runs in two lanes (the rotator
table alone in one), its pulse run is 189 bits (every 50-bit PRBS7 window once, against 292), the sampler's
search takes 15 trials from one operating point (its nodesets from a first pass; 21 before) on the same
0.25 ps grid, a clock run at the fast or slow corner that is this corner runs once, and the rotator table
leaves out the divider chain (within 0.008 ps of the full deck's table); the pulse peak moved 1.3 mV at tt
with the shorter run and the bias block's change, the sampler's aperture one 0.25 ps step at tt and at slow
(docs/failures/bench-operating-point-cost.md, benches/blocks/characterise.sh's header).

The cml_buf limits: the fit holds to 0.1 to 0.4 mV rms at the eye centre, and its residual grows at the
crossings, where the limiter turns input ISI into crossing-time shifts; the fit's eye is 0.6 to 1.7 ps wider
than the transistor run's.

Rotator table (bench rotator, benches/rotator/table.sh: one transient through the 64 codes as the logic's
decoder steps them, each code held 806.25 ps and the codes 8k + 1 1206.25 ps, rotator 0 extracted and loaded
by its clkbuf, two samplers and div2, its clock carried on into c2mos and div5; phase at the samplers' clock
pins; Sparse with its pivots by the Markowitz count), in the clean-clone `.ci/run` of commit 9e713d0 (the drawn
rotator's extraction with its couplings under 0.2 fF grounded; "Drawn rotator" below compares it with the
schematic and with Magic's netlist):

| | tt | slow | slow_cold | fast | mismatch samples (tt) |
|---|---|---|---|---|---|
| monotonic steps, rise / fall | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 | 64 in each |
| largest / smallest step, ps | 8.17 / 4.70 | 7.84 / 4.98 | 7.56 / 5.04 | 9.00 / 4.23 | 8.01 to 9.00 / 4.53 to 4.73 |
| INL, ps (rise; fall) | 2.74; 3.22 | 2.39; 5.19 | 2.14; 3.68 | 3.17; 3.51 | 2.83 to 4.41 (rise) |
| divider slips / clock runts over 65 code steps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 in each |
| code 0 again after the second wrap, ps | -0.99 | -0.75 | -1.14 | -1.16 | -1.10 to -0.98 |
| CPU s of the table | 352 | 354 | 430 | 540 | 318 to 376 |

The table's CPU seconds are those of this run, where the rotator bench ran at nice 10 beside the four lanes.
The falling INL at slow (5.19 ps) is the falling crossing of the codes 8k + 1 and 8k + 2 not yet settled when
it is measured (signoff/pending, rotator_table_fall_slow). The corners' largest steps and INL are within 0.06 ps,
and the falling INL within 0.11 ps, of the run of commit f1442cf; the largest mismatch sample's INL is 4.41 ps (sample 5), against
3.32 ps there: the deck now holds the iref source's sg13_hv devices and the bias block's new sizes, and whether
the kit's mismatch draws of the samples moved with the netlist was not checked (samples 1 and 2 gave 3.10 and
3.28 ps on the tree of commit e68ce6e and in this run alike).

The corner repairs of this cut (each block's header gives its figures, docs/failures/ the notes): div5's
reset is released through a synchroniser flip-flop, and ck5 retimed on ck falling (its window at fast from
208 to 334 ps); deser5's clock path is two inverters later, which budgets 126 to 138 ps of setup margin on
the latest stream and 157 ps or more of hold on the earliest at every corner with vdd 5 % low
(benches/unit/chain.sp); c2mos's duty is 48.3 % at slow_cold when driven by div2, demux12 and the bias block
(the former 44.9 % came from its deck's ideal drive); the tail headroom at slow_cold (0.41 to 0.46 V of
collector) costs 0.4 to 1.6 % of tail current (benches/unit/tail.sp). deser5's and div5's internal nodes
pass the 1.26 V rail at fast, but no device's own terminal voltages exceed the kit's 1.6 V rating there
(tools/mosv: at most 1.523 V, div5).

## Drawn rotator

layout/rotator.py draws the rotator from the kit's own cells (npn13G2 from sg13g2_pr.gds; nmos, pmos,
rppd, rhigh, cmim, ptap1 and ntap1 from the PCell library SG13_dev) at coordinates written in the script, wired by
straight rectangles with via arrays where a current flows; its header draws the floorplan, says how the
symmetry is kept and gives every wire's current density. `make layout` writes build/layout/rotator.gds
(never committed).

![drawn rotator](plots/rotator_layout.png)

(docs/plots/layout_png.py: the whole cell with its port names, a layer legend and a 20 um bar; below, the
boxed inset: pair row 0 (A0) with its tie ring and shields, the inverter sa0, a dummy and unit 0.)

| | |
|---|---|
| size | 164.3 x 185.6 um, 30,494 um2 (signoff's rotator.area_um2); the layout of commit 7220fcd was 133.2 x 173.5 um, 23,110 um2 |
| floorplan | pair column (8 pairs and their cascodes, the phase and summing lines, vss shields) in a ptap1 tie ring at the left; 8 x 8 unit tails (NOR gate, npn13G2, rppd) at 13 x 16 um in a ring of 36 dummy units; the thermometer inverters under the array; loads, vcas divider, the three MIM capacitors and the two decoupling MIMs above |
| devices | 450 compared by LVS (89 npn13G2, 288 MOS, 68 resistors, 5 MIM capacitors: the schematic's 448 and the decoupling Cd_vdd, cmim 30 x 12 um, and Cd_vb, 8 x 8 um, in circuits/rotator.sp's commented layout section); the layout also holds 36 dummy units (npn13G2 and rppd, every terminal on vss), which LVS drops as shorted dummies; 30 ports, each a pin shape on the metal's pin purpose (layer/2) and its name on the text purpose (layer/25) |
| DRC | 0 violations in the kit's KLayout deck (`signoff run signoff/rotator.toml --only drc,lvs,pex`; density and antenna rules not run: the block is no finished tile); 0 places of the wide-line space rules M1.e, M1.f, Mn.e and Mn.f in tools/wide_space.py (`make wide-space`), which the deck's shielded form does not report between two wide lines (signoff/pending, drc_wide_line_space). The collector vias sit where their Metal2 pads keep M2.e's 0.24 um from the npn13G2's emitter box (docs/failures/rotator-layout-wide-metal2-space.md) |
| LVS | 450 devices and 30 ports match (Magic and netgen, in the same run) |
| current density | every wire and via drawn at most 70 % of the SG13G2 Process Specification, section 2.15 (11 years at 105 C) at the largest DC current of its path (0.8 mA in a pair and a summing line, 0.84 mA in vcc and vss): the widest left are the summing lines, 0.6 um Metal4 at 0.8 mA, 1.33 mA/um (67 % of 2 mA/um), and the collector straps, 0.62 um Metal2, 1.29 mA/um (65 %); collectors, pair nodes, loads and rails through arrays of 3 or 4 vias (at most 0.27 mA a via, 67 %); the layout's header lists each path. Not counted: the kit cells' own metal and contacts |
| substrate | a ptap1 tie ring around the pair column (a column each side, the right one between the HBTs and the CMOS, and a rung under each row): a pair-column HBT's emitter 3.7 to 4.2 um from the nearest ptap1 (7.1 to 20.2 um in the layout of commit 7220fcd), the units' 6.15 to 6.38 um |
| tail array | common centroid: rows A0 B0 B3 A1 A3 B1 B2 A2 from the bottom (each selector's rows centred on the array's middle; the two pairs of any code at most 2 rows apart); columns hold the thermometer slots 6 4 2 0 1 3 5 7 (the slots switched first in the middle: the centroid of slots 0 .. w-1 within half a column of the centre for every w) |
| extracted wiring capacitance | 1,315 fF in all (1,314.8), 3,182 capacitors (Magic, capacitance only; signoff's rotator.wiring_fF; `signoff extract signoff/rotator.toml rotator` on this layout); 1,085 fF and 3,075 in the layout of commit 7220fcd |
| layout fault | tests/faults/layout_pair_uncrossed.patch (pair A3 drawn straight): caught by lvs, which finds A3's two collectors on the wrong summing lines (on a patched scratch copy: "devices wired differently in the layout: npn13g2 on outp ph2n ...") |

**Per net and coupling, before and after.** From build/extracted/rotator.spice (`signoff extract
signoff/rotator.toml rotator`), each net's capacitors to ground and couplings summed; before: the layout of
commit e042d7b (that of commit 7220fcd), after: the repaired layout (commits 393e1e7 to 7e1a8ea). This layout
differs from it in the collector vias alone (M2.e, in the DRC row above): outp / outn 41.98 / 41.70 fF
(25.47 / 26.14 to vss), a pair node pe 8.24 to 10.72 fF, a tail line pt 22.83 to 23.32 fF, 1,314.8 fF in
all; every phase line within 0.005 fF, every coupling to outp / outn within 0.004 fF, and vcas, vb, vdd and
outp to outn as after.

| net (fF) | before | after |
|---|---|---|
| outp / outn | 26.93 / 26.74 | 42.38 / 42.10 (25.5 / 26.1 to vss, most of it the shields on both sides) |
| outp to outn | 5.43 | 6.94 |
| ph0p / ph0n | 20.67 / 20.68 | 21.24 / 21.24 |
| ph1p / ph1n | 17.05 / 17.06 | 17.49 / 17.49 |
| ph2p / ph2n | 17.09 / 17.10 | 17.61 / 17.61 |
| ph3p / ph3n | 15.61 / 15.60 | 22.29 / 22.28 (beside the inner shield) |
| vcas | 33.92 | 38.68 |
| vb | 117.09 | 137.87 (vb to vdd 11.02 before, 13.55 after; and now 96 fF of Cd_vb to vss) |
| vdd | 193.36 | 240.50 (and 540 fF of Cd_vdd to vss) |
| a pair's tail line pt | 19.40 to 19.90 | 22.89 to 23.39 (0.8 um instead of 0.6) |
| a pair node pe | 6.73 to 9.14 | 8.37 to 10.85 |

| phase line (fF) | p to outp, after | p to outn, after | n to outp, after | n to outn, after | net differential feed-through C(p,outp) + C(n,outn) - C(p,outn) - C(n,outp), before | the same, after |
|---|---|---|---|---|---|---|
| ph0 | 0.160 | 0.159 | 0.165 | 0.154 | -0.091 | -0.010 |
| ph1 | 0.179 | 0.196 | 0.201 | 0.173 | -0.217 | -0.045 |
| ph2 | 0.198 | 0.361 | 0.369 | 0.185 | -0.571 | -0.348 |
| ph3 | 0.186 | 0.381 | 0.389 | 0.172 | -4.531 | -0.411 |

(couplings after; before, ph3p coupled 2.376 fF to outn and ph3n 2.368 to outp, 0.4 um apart.) What is left
is the straight pairs' collector straps, which pass under their own side's ph2 and ph3 lines on the way to
the nearer summing line.

**Before and after, tt and fast** (the rotator table, 64 codes, each held 806.25 ps and the codes 8k + 1
1206.25 ps; steps and INL of the rising crossing in ps, the falling crossing's INL after the semicolon).
Before is the committed layout, after is this one; both on the working tree after commit e042d7b (scratch
copies of it, extracted layout, one ngspice thread a run, at most two of these runs at once, on the shared
machine beside other work):

| run | layout | largest / smallest step | INL; falling | code 0's clock after ph0 | CPU s |
|---|---|---|---|---|---|
| `signoff sim signoff/rotator.toml rotator --corner tt -j 1` (bench rotator_drawn_step, Magic's netlist) | before | 8.024 / 4.926 | 2.822; 3.189 | 54.62 | 377.6 |
| the same | after | 7.505 / 5.096 | 2.244; 2.712 | 57.81 | 570.3 |
| `signoff sim signoff/periodlock.toml rotator --corner tt --samples 0 -j 1` (the reduced netlist, couplings under 0.2 fF grounded: 2,402 of 3,182, 1,423 fF in all after) | before | 8.030 / 4.942 | 2.906; 3.266 | 54.59 | 230.7 |
| the same | after | 7.518 / 5.117 | 2.311; 2.776 | 57.77 | 262.8 |
| `signoff sim signoff/rotator.toml rotator --corner fast -j 1` (Magic's netlist) | before | 8.848 / 4.548 | 3.484; 3.512 | 44.81 | 497.5 |
| the same | after | 8.454 / 4.707 | 2.858; 2.952 | 47.97 | 847.7 |

**On the whole run** (the clean-clone `.ci/run` of commit 59a9361: this layout, the phase-line stand-in
89 / 72 / 73 / 91 fF and the table's schedule with the codes 16j + 1 .. 16j + 8 held 200 ps longer; extracted
layout, one ngspice thread a table, beside the other benches):

| bench | tt | slow | slow_cold | fast | 8 mismatch samples (tt) |
|---|---|---|---|---|---|
| rotator_drawn_step, Magic's netlist (signoff/rotator.toml): largest step / INL; falling INL, ps | 7.57 / 2.47; 2.68 | 7.62 / 2.09; 2.33 | (no corner) | 8.46 / 2.91; 3.22 | |
| its CPU s | 777 | 794 | | 975 | |
| rotator rows, reduced netlist (signoff/periodlock.toml): largest step / INL; falling INL, ps | 7.43 / 2.51; 2.69 | 7.51 / 2.14; 2.32 | 7.25 / 2.07; 2.09 | 8.31 / 3.02; 3.21 | 7.38 to 7.71 / 2.14 to 3.34; 2.15 to 3.40 |
| its CPU s | 418 | 437 | 527 | 508 | 361 to 396 |

64 monotonic codes rising and falling at every corner and sample, no divider slip or runt; code 0's clock 58.9 /
70.1 / 64.4 / 48.9 ps after ph0's (reduced netlist). The clean-clone run of commit d27f692 (the layout before
the collector vias moved for M2.e, 0.4 fF more on outp and outn) gave largest steps 7.56 / 7.62 / 8.45 ps on
Magic's netlist and 7.41 / 7.52 / 7.24 / 8.30 ps on the reduced one, INL 2.46 / 2.08 / 2.90 and 2.50 / 2.13 /
2.07 / 3.02 ps: within 0.02 ps of these in every largest step and 0.03 ps in every INL. Against the layout
before the repairs (the clean-clone run of commit 06d5017): largest step 8.03 / 7.30 / 7.42 / 8.86 ps and INL
2.91 / 2.49 / 2.43 / 3.53 ps.

64 monotonic steps rising and falling, no divider slip or runt, in every run. The larger summing-node
capacitance (42 fF a side against 27) lengthens the interpolator's time constant: the steps are more even
and code 0's clock comes 3.2 ps later; the feed-through from ph3 is a tenth of what it was. Magic's netlist
now costs 51 % more CPU at tt and 70 % more at fast (it keeps the 36 dummy HBTs, every terminal on
vss, and 107 more capacitors; the two were not measured apart); the reduced netlist 14 % more at tt. The figures of the layout of commit 7220fcd
that earlier runs gave (the tables below, clean-clone CI of commit f1442cf: 8.17 / 2.62 and 8.18 / 2.70 at
tt) are of an older tree around it; on this tree the same layout gives the "before" rows above.

**What the benches simulate.** signoff/rotator.toml signs the rotator off on Magic's netlist itself (the
row rotator_drawn_step). The benches of signoff/periodlock.toml (the rotator rows, the model's table and the
four rotators of the lane) simulate the same netlist with its couplings under 0.2 fF grounded at both ends
(`make extract`, tools/capreduce). For the layout of commit 7220fcd: 2,334 of the 2,752 couplings (102 fF)
became capacitance to ground on each of their two nets, 1,064 capacitors and 1,187 fF in all. The tiny
couplings had cost 60 % more CPU in the rotator table. Side by side at tt (`signoff sim
signoff/periodlock.toml rotator --corner tt`, extracted views, the working tree that became commit
1931a6b): Magic's netlist 8.173 ps largest step, 2.621 ps INL, 520.6 CPU s; the reduced one 8.179 ps and
2.702 ps, 314.7 CPU s (320.5 s in a run beside it); the two tables differ by at most 0.10 ps rising and
0.11 ps falling at any code (mean 0.004 ps); the schematic 8.896 ps and 3.518 ps, 349.0 s. For this layout
the two differ by 0.013 ps in the largest step and 0.067 ps in INL at tt (the table above).

**Schematic against extracted, the layout of commit 7220fcd** (bench rotator, each code held 806.25 ps and
the codes 8k + 1 1206.25 ps; steps and INL of the rising crossing, ps; the falling crossing's INL after the
semicolon):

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

**Why the extracted rotator differs** (the layout of commit 7220fcd; the repaired one carries 42 fF a side and
23 fF tail lines, which lengthen both effects). Its summing nets carry 27 fF each instead of the 15 fF estimate, so
the interpolator's time constant is longer and the steps more even; its clock
comes 5.0 to 5.2 ps later at code 0 (tt, slow, fast). Its idle pairs turn on more slowly: a pair's tail line (19 to 20 fF) and
its pair node must discharge before the first unit's current reaches the loads, about 700 ps after the
thermometer line moves at tt. With the former 806.25 ps hold the falling crossing of codes 1, 17 and 33 was
4.6 to 4.9 ps short at tt and the largest rising step 9.52 ps; the table now holds the codes 8k + 1 one
period longer (benches/rotator/table.sh). At slow the falling crossing was still short at the codes 8k + 2;
since this cut the codes where B gains weight (16j + 1 .. 16j + 8) are held 200 ps longer as well, which
settles it (docs/failures/rotator-table-fall-slow.md); the logic holds a code at least 8 ns.

## Drawn sampler

layout/sampler.py draws the data and edge sampler (circuits/sampler.sp) from the kit's cells alone: 14
npn13G2 (Nx=1, from the kit's sg13g2_pr.gds), 6 rppd and 24 ptap1 (PCell library SG13_dev), placed at coordinates written in the script
and wired by straight rectangles. The master latch sits at the bottom and the slave, turned by 180 degrees
about the shared vcc rail, above it, so that every differential net (data, the master's outputs, the
outputs, the clocks) is mirrored about one axis. The inputs, clocks, vb and vss have their pins at the
bottom edge, the outputs at the top edge, vcc at the left end of the middle rail; the header draws the
floorplan and gives every wire's current density. `make layout` writes build/layout/sampler.gds (never
committed). signoff/sampler.toml (kind analog) signs it off with the row sampler_drawn_aperture; every bench of
signoff/periodlock.toml (the lanes' eight samplers, the characterisation, bench sampler) simulates signoff's
own extraction of it (Magic, capacitance only). The wires between the sampler and its neighbours (the data
bus, the 20 fF a side to its demux12) stay estimates in circuits/slice.sp: no top level is drawn.

![drawn sampler](plots/sampler_layout.png)

(docs/plots/layout_png.py: the whole cell with its port names, a layer legend and a 5 um bar; below, the
boxed inset: the master latch's data and hold pairs.)

| | |
|---|---|
| size | 35.06 x 63.78 um, 2,236 um2 (signoff's sampler.area_um2) |
| devices | 20 compared by LVS (14 npn13G2, 6 rppd), 9 ports (dp dn ckp ckn qp qn vb vcc vss), each a pin shape on the metal's pin purpose (layer/2) and its name on the text purpose (layer/25); 24 ptap1 |
| DRC / LVS | 0 violations in the kit's KLayout deck (density and antenna rules not run: the block is no finished tile) / 20 devices and 9 ports match (Magic and netgen); `signoff run signoff/sampler.toml --only drc,lvs,pex` on the working tree after commit e042d7b; 0 places of the wide-line space rules in tools/wide_space.py (`make wide-space`, the layout of commit 7e1a8ea and this one) |
| current density | every wire and via on a tail current's path sized for the whole tail current (0.6 mA master, 0.3 mA slave) at most 70 % of the SG13G2 Process Specification, section 2.15 (11 years at 105 C): the widest left is the vss rail between the master's Re and the pin, 64 % if all the slave's current came down one edge; 55 % elsewhere (Qch's collector strap); 50 % on the quad's straps, the 0.6 um Metal2 and the rows of three vias |
| substrate | ptap1 rows on the rails, 1 um strips at the sides and 2 um strips under each data pair: three sides of each latch; the quad's inner devices about 7.6 um from a tie; no tie in the vcc region between the latches |
| extracted wiring capacitance (fF, each net's capacitors to ground and couplings summed; `signoff extract signoff/sampler.toml sampler`, same tree) | dp / dn 1.89 / 1.89; ckp / ckn 4.42 / 4.42; qp / qn 6.30 / 6.27 (with the 27 um output columns to the top edge); inside, the master's outputs mp / mn 5.55 / 5.53 |
| layout fault | tests/faults/layout_sampler_hold_uncrossed.patch (the hold pair's cross drawn with the wrong sign, each base on its own collector in both latches): caught by lvs (on a patched scratch copy: drc passes, lvs finds Xs/XQhp and Xs/XQhn wired differently) |

**Setup plus hold, schematic against extracted** (100 mVppd step, the push-out criterion of
benches/sampler/sampler.sp; ps, with the reference clock-to-Q tcq_ref in brackets; the working tree after
commit e042d7b, one ngspice thread a run):

| corner | schematic | extracted | run |
|---|---|---|---|
| tt | 4.00 (29.9) | 4.25 (34.7) | `signoff sim signoff/sampler.toml sampler --corner tt,slow,fast` (extracted), with `--schematic` (schematic) |
| slow | 9.25 (36.5) | 10.25 (41.9; setup 9.997, hold 0.253) | `signoff sim signoff/periodlock.toml sampler --corner slow,slow_cold`, with and without `--schematic`; signoff/sampler.toml gives the same 10.25 ps |
| slow_cold | 2.50 (32.6) | 2.50 (37.2) | as slow |
| fast | 2.00 (24.7) | 2.25 (28.9) | as tt |

The clean-clone `.ci/run` of commit 59a9361, as that of commit d27f692 before it, gave the same: sampler_drawn_aperture 4.25 / 10.25 / 2.25 ps at tt /
slow / fast (signoff/sampler.toml SIGNOFF PASS, its layout fault caught by lvs) and sampler_aperture 10.25 /
2.50 ps at slow / slow_cold on the eight extracted samplers' bench.
The wiring adds at most 1.0 ps of aperture (the limit, sampler_aperture and sampler_drawn_aperture, is 20 ps)
and 4.6 to 5.4 ps of clock-to-Q, most of it the master's outputs (5.5 fF) and the outputs (6.3 fF). The
extracted bench at slow needs gmin stepping in its trials' operating points and took 510 to 526 CPU s,
against 324 s for the schematic; at tt, slow_cold and fast 28 to 33 CPU s either way.

## CTLE peaking, channels and adaptation

**The CTLE's four settings** (circuits/ctle.sp, whose header has the topology and the reasons for its sizes):
four emitter-degenerated npn13G2 pairs share the pads and the 400 ohm rppd loads; a line decoder on vdd turns
on the two 0.5 mA tails of exactly one pair (sg13_lv nmos switches at the tails' foot, a weak keeper beside
each so that no node of an off pair floats), so the current, the output common mode and the largest swing
into cml_buf are one pair's at every setting. The logic sets it through three 1.2 V thermometer lines pk1..pk3
(`ctle_o`, register CTLE 0x0B; reset setting 2, about the single pair's peaking before this cut). Boost is the
gain at f over the gain at 10 MHz, pads to the CTLE's output, rx_term at the input and cml_buf as the load
(benches/unit/ctle.sp, schematic, `make unit NAME=ctle CORNER=...` on the circuit of commit e2d4c55):

| | tt | slow_cold | slow | fast |
|---|---|---|---|---|
| boost at 5 GHz, settings 0 / 1 / 2 / 3 (dB) | -0.17 / 3.59 / 6.85 / 14.49 | -0.22 / 4.36 / 7.82 / 15.55 | -0.20 / 4.33 / 7.54 / 15.55 | -0.13 / 2.82 / 5.93 / 13.06 |
| boost at 2.5 GHz, settings 0 / 1 / 2 / 3 (dB) | 0.01 / 1.43 / 3.54 / 9.83 | -0.01 / 1.87 / 4.38 / 11.01 | -0.01 / 1.90 / 4.36 / 11.31 | 0.04 / 1.05 / 2.74 / 8.21 |
| DC gain, settings 0 to 2 / setting 3 (dB) | -1.20 / -9.94 | -0.96 / -9.71 | -1.66 / -10.45 | -0.77 / -9.44 |
| output common mode (vcc - V) | 0.199 | 0.216 | 0.218 | 0.181 |
| current from vcc (mA) | 0.998 | 0.997 | 1.006 | 0.980 |
| largest Vce, any HBT, PRBS and setting steps (V) | 1.390 | 1.476 | 1.401 | 1.390 |
| largest sg13_lv terminal voltage (V) | 1.263 | 1.195 | 1.188 | 1.335 |

Setting 3 trades about 9 dB of DC gain for its boost; the limiting cml_buf restores the bus's levels. The
three off pairs load the pads: 218.1 fF a side with the CTLE against 194.7 fF alone (benches/unit/rx_term.sp,
tt, setting 2), the differential return loss at 5 GHz 15.1 dB (16.1 dB before this cut). A change of setting
moves the output common mode by 58 to 198 mV for 314 to 464 ps (the old pair off before the new one on): a few
bits are disturbed at each change, which the adaptation's counts begin after.

**Channels** (benches/models/, the project's own RLGC lines, one file each: the 7 dB channel's line with only
the board trace's length changed; ngspice .ac by bench channel; docs/plots/channel_loss.png, model):

| channel | board trace | 2.5 GHz | 5 GHz | 10 GHz | DC | delay at 5 GHz | pulse against the inverse DFT of S21 |
|---|---|---|---|---|---|---|---|
| channel_3db | 6.85 cm | 1.88 dB | 3.00 dB | 5.01 dB | 0.08 dB | 495 ps | peak +0.13 %, 0.08 % rms |
| channel (the specification's 7 dB) | 17.7 cm | 4.32 dB | 7.00 dB | 11.78 dB | 0.17 dB | 1.21 ns | 0.01 % rms |
| channel_16db | 42.0 cm | 9.84 dB | 16.00 dB | 27.04 dB | 0.37 dB | 2.81 ns | below 0.005 % rms |

**The characterisation at every setting** (benches/blocks/characterise.sh with CHANNELS): the pulse response
from the far end to the data bus and the front end's noise at each of the four settings on each channel named,
one parameter file a channel (model_CH.params); the other block figures are measured once. The model bench
names all three channels, the lane bench the 7 dB one, bench lane16 the 16 dB one. Pulse runs at reltol 1e-4,
a stopped run made again at a 3 ps, then 2 ps largest step (docs/failures/characterisation-pulse-qref-stop.md).
Figures of the characterisation at tt (schematic; the run's eye / the fit's eye in UI; tree of commit 9f6c243):

| channel | setting 0 | setting 1 | setting 2 | setting 3 |
|---|---|---|---|---|
| 3 dB | 0.942 / 0.957 | 0.977 / 0.979 | 0.936 / 0.959 | 0.883 / 0.924 |
| 7 dB | 0.788 / 0.847 | 0.904 / 0.927 | 0.947 / 0.956 | 0.892 / 0.931 |
| 16 dB | 0.078 / 0.082 | 0.276 / 0.516 | 0.670 / 0.759 | 0.870 / 0.925 |

On the 16 dB channel the fit's eye is 0.05 to 0.09 UI wider than the run's at settings 2 and 3 (its residual
15 to 23 mV rms against 4.2 mV on the 7 dB channel at setting 2: the limiting cml_buf's crossing terms), so the
model's spans there are on the open side.

**The adaptation** (rtl/pl_ctle_adapt.sv, register-enabled by CTLE[2]; docs/interfaces.md, "CTLE
adaptation"): a search over the four settings by the logic's own code scan. At each entry into phase lock it
drives each setting, lets the loop track 2^a words, then steps the data rotators' offset (the edge rotators
stay on the loop's code, so the loop keeps tracking, also at +-300 ppm) up and then down until an offset shows
a PRBS error word in 2^d words; span = hi - lo + 1. The widest span wins; a tie goes to the setting nearer
the manual setting CTLE[1:0] (2 after reset, the middle of the four; of two as near, the lower): the scan
parts settings only to one code (0.0625 UI), and on a tie the register's expected setting is a better prior
than the least peaking. Before this cut a tie kept the lower setting: on the 7 dB channel at slow_cold, where
the logic's spans tied at 9 codes on all four settings in the clean-clone `.ci/run` of commit d27f692, that
kept setting 0, whose frozen span is 13 codes against 15 at setting 2 (adapt_ok_7db 0). With the new rule, on
that run's characterisations (benches/model/adapt.sh, design time) adapt_ok is 1 on every channel at every
corner, and the four lanes (`signoff sim signoff/periodlock.toml lane --corner C`, transistors, 239 bits
each) adapted to setting 2 with 0 errors, eye 0.9468 / 0.9265 / 0.9378 / 0.9532 UI at tt / slow / slow_cold /
fast. A first form of the rule, its comparison in the decision cycle, routed at -0.017 ns of setup at the slow
Liberty (on the PRBS checker's error counter, a path it does not touch); the comparison registered a cycle
earlier routed at +0.203 / +1.145 ns of setup and +0.203 / +0.064 ns of hold at slow / fast (bench flow,
`signoff sim signoff/periodlock.toml flow`, six threads). Why a scan and not pattern-filtered early/late votes: with 2x oversampling and a bang-bang loop the
votes of different patterns say under- or over-equalised only through the loop's average, while the span of
error-free offsets is the margin itself; it needs PRBS traffic (the checker). Settling: at most 5 x 2^a +
4 ((2m + 1)(2^d + 1) + 66) words, 13,804 words (110.4 us) at the reset values. The logic's own spans are
narrower than the frozen code scan's on the same eye (the loop's wander moves the data samplers too).

The adaptation's rows at every corner (model, the clean-clone `.ci/run` of commit 06d5017, bench model:
benches/model/adapt.sh; PRBS31, 0 ppm, seed 1). Frozen code-scan spans at settings 0 / 1 / 2 / 3 (100,000
bits an offset), the widest, the setting the logic's adaptation ended at with its frozen span, the logic's
own (tracking) spans, the words from reset to done, and adapt_ok; a span in codes, 16 codes a UI:

| corner | channel | frozen spans s0 / s1 / s2 / s3 | widest | adapted (its span) | logic's spans s0 / s1 / s2 / s3 | words to done | adapt_ok | at +300 ppm |
|---|---|---|---|---|---|---|---|---|
| tt | 3 dB | 14 / 15 / 15 / 14 | 1 (15) | 0 (14) | 10 / 10 / 10 / 9 | 7495 | 1 | 0 |
| tt | 7 dB | 13 / 14 / 15 / 14 | 2 (15) | 2 (15) | 8 / 8 / 9 / 9 | 6850 | 1 | 1 |
| tt | 16 dB | 0 / 7 / 12 / 15 | 3 (15) | 3 (15) | 0 / 4 / 6 / 9 | 4722 | 1 | 3 |
| slow | 3 dB | 14 / 15 / 14 / 14 | 1 (15) | 1 (15) | 10 / 11 / 9 / 8 | 7366 | 1 | 0 |
| slow | 7 dB | 12 / 14 / 14 / 13 | 1 (14) | 1 (14) | 7 / 10 / 9 / 8 | 6850 | 1 | 1 |
| slow | 16 dB | 0 / 7 / 11 / 13 | 3 (13) | 3 (13) | 0 / 4 / 7 / 8 | 4722 | 1 | 3 |
| slow_cold | 3 dB | 14 / 15 / 14 / 14 | 1 (15) | 0 (14) | 10 / 10 / 10 / 9 | 7495 | 1 | 0 |
| slow_cold | 7 dB | 13 / 14 / 14 / 14 | 1 (14) | 1 (14) | 7 / 10 / 10 / 9 | 7108 | 1 | 1 |
| slow_cold | 16 dB | 0 / 9 / 12 / 13 | 3 (13) | 3 (13) | 0 / 5 / 8 / 9 | 5109 | 1 | 2 |
| fast | 3 dB | 15 / 14 / 15 / 15 | 0 (15) | 0 (15) | 10 / 10 / 10 / 10 | 7624 | 1 | 1 |
| fast | 7 dB | 13 / 14 / 14 / 14 | 1 (14) | 1 (14) | 8 / 9 / 9 / 9 | 6979 | 1 | 2 |
| fast | 16 dB | 0 / 7 / 11 / 14 | 3 (14) | 3 (14) | 0 / 3 / 6 / 9 | 4593 | 1 | 3 |

Every adaptation row is met at every corner: adapt_ok_3db, adapt_ok_7db and adapt_ok_16db are 1, and the
16 dB channel's adapted span (adapt_span_16db, at least 12 codes) is 15 / 13 / 13 / 14 codes at tt / slow /
slow_cold / fast. On the 3 dB channel at tt and slow_cold the adaptation ends at setting 0, one setting and
one code from the widest, as the row allows: the logic's own spans tie there. The logic's tracking spans are
4 to 6 codes narrower than the frozen scan's, because the loop's wander moves the data samplers with it
(signoff/pending, lane_code_dither). The +300 ppm runs (no row) chose the settings in the last column, every
one done and locked. The model's adaptation figures are estimates at the model's stated jitter and noise
(0.42 to 0.46 ps rms, 3.3 to 4.9 mV rms on the 7 dB channel at setting 2).

## Channel

The bench's channel (benches/models/channel.sp) is the project's own RLGC model: 17.7 cm of FR4-class
stripline (100 x 18 um copper, er 4.0, tan delta 0.02) and a 7 mm package line at the receive end, as 13
lossless T lines a side carrying the delay, each with a matched skin (R||L) and dielectric (R-C) loss
network. Loss (ngspice .ac, `signoff sim signoff/periodlock.toml channel --corner tt`): 7.00 dB at 5 GHz;
0.17 / 4.32 / 11.78 / 20.42 dB at DC / 2.5 / 10 / 20 GHz; group delay 1.21 ns at 5 GHz. With the constants
of a real board trace, 7 dB at 5 GHz takes about 18 cm: a 2 to 4 cm trace would lose under 2 dB
(docs/failures/channel-short-trace-loss.md). No compliance with any standard is claimed.
The 3 dB and the 16 dB channel of this cut (benches/models/channel_3db.sp, channel_16db.sp) are the same line
with 6.85 and 42.0 cm of board trace ("CTLE peaking, channels and adaptation"); the plot holds all three.

![channel loss](plots/channel_loss.png)
