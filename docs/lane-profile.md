# The lane's CPU profile (tt, schematic blocks and the extracted rotator)

Where a lane run's CPU goes, measured before the lane was changed for speed, so that the datasheet and the
failure notes can cite it.

## The run

`LANE_CODE=54 signoff sim signoff/periodlock.toml lane --corner tt`, tree of commit 005f7b8 (the circuits of
commit 7220fcd; the extracted rotator from `make extract`), 2026-12-20, one ngspice process of eight on a
machine shared with other work. The deck was benches/lane/lane.sp as of that commit: the unpowered start
(supplies ramped over 1 ns), a 5 ps largest step, 25.1 ns, the window [8, 24] ns. ngspice ran to the end and
wrote lane.log and lane.raw; the bench's script then stopped with a shell syntax error, because
benches/lane/run.sh was edited while the run was going (bash reads a script as it runs it), so the bench
printed no figures. The figures below are lane.log's (`rusage all` after the transient) and, for the bits,
build/tools/bitcheck and eyewidth run directly on its lane.raw with the bench's own arguments: 0 errors in 160
data and 79 edge bits over [8, 24] ns, eye width 0.955 UI (schematic, extracted rotator).

## ngspice's own figures

| | |
|---|---|
| solver | Sparse 1.3 (not KLU: docs/failures/lane-solver-sparse.md) |
| circuit equations | 26,194; 174,628 non-zeros, 46,392 more from fill-in |
| time points | 5,786 accepted, 0 rejected (25.1 ns / 5 ps = 5,020: the step sits at its 5 ps largest value throughout, and the far end's PWL corners add the rest) |
| Newton iterations | 24,425 in the transient (4.22 a point), 241 in the operating point |
| CPU | 2,046 s of user time (bash's `time`); ngspice's analysis time 2,275 s |
| transient load | 1,317 s (58 %; 53.9 ms an iteration): device evaluation and matrix stamping |
| transient factor | 626 s (28 %; 25.6 ms an iteration) |
| transient solve | 213 s (9 %; 8.7 ms an iteration) |
| truncation error, reorder | 34 s, 34 s |
| netlist | 21 s (subcircuit and parameter expansion 13.4 s, parsing 7.3 s) |
| CPU a compared bit | 2,046 / 239 = 8.56 s |

A sample of the same process (Linux perf, 60 s at 200 Hz, 12,000 samples, taken at about 9 ns of the run)
put 26.8 % of the time in the kit's PSP 103 model (psp103.osdi), 1.2 % in its resistor model (r3_cmc.osdi),
9.5 % in the maths library (pow, exp, log: both device models' calls) and 61.8 % in ngspice itself (the
Sparse factorisation and solve, the VBIC model of the npn13G2, matrix stamping); ngspice's binary carries no
symbols, so its share was not split further.

The same circuit on KLU (the held run of a design-time trial: the slice at power-up with its clocks stopped,
KLU, 65 points to 2.5 ns, build/exp, not a bench): 26,885 fill-in entries instead of 46,392, factorisation
3.4 ms and solve 1.0 ms an iteration against Sparse's 25.6 and 8.7 ms here.

## The devices, by block family

The lane's netlist flattened below the slice (benches/lane/count_devices.py on the run's cells.spice and
circuits/slice.sp; its output, typed into this table):

| family (instances) | MOS | HBT | R | C | ESD |
|---|---|---|---|---|---|
| rotator (4, extracted) | 1,152 | 356 | 544 | 4,268 | 0 |
| deser5 (16) | 1,952 | 0 | 0 | 0 | 0 |
| c2mos (17) | 238 | 51 | 153 | 34 | 0 |
| div5 (1) | 134 | 0 | 0 | 0 | 0 |
| demux12 (8) | 0 | 344 | 184 | 0 | 0 |
| sampler (8) | 0 | 136 | 80 | 0 | 0 |
| clkbuf (4) | 0 | 28 | 32 | 8 | 0 |
| div2 (1) | 0 | 22 | 14 | 0 | 0 |
| bias (1) | 0 | 7 | 10 | 4 | 0 |
| ctle (1) | 0 | 4 | 5 | 3 | 0 |
| cml_buf (1) | 0 | 6 | 6 | 0 | 0 |
| rx_term (1) | 0 | 0 | 2 | 3 | 4 |
| the slice's wire loads | 0 | 0 | 0 | 72 | 0 |
| total | 3,476 | 954 | 1,030 | 4,392 | 4 |

MOS are the kit's sg13_lv_nmos / sg13_lv_pmos (PSP 103); every HBT is the kit's npn13G2 (VBIC) with its
self-heating on (the kit's default, kept); R are the kit's rppd / rsil (r3_cmc) and plain R of the
extraction; C are cap_cmim and plain C (the extraction's and the wire estimates'). The four rotators' 1,152
MOS are all static in the lane (their code lines are held: the line inverters and the tail switches), a third
of the lane's MOS; the deser5s' 1,952 switch on every shift clock. Outside the slice the deck holds the far end,
the channel ladder, the eight phase sources and the 64 line resistors.

## What it says

- The step, not the error control, sets the count of time points: none rejected, the step at its largest
  value throughout, so every point costs the same and the CPU goes as (simulated time / largest step) x
  iterations a point x cost an iteration.
- An iteration cost about 88 ms, of which 34 ms were Sparse's factorisation and solve; KLU does those in
  about 5.4 ms on this matrix (4.2 and 1.2 ms in the KLU run of the bench at tt, tree of commit 331af68:
  docs/failures/lane-maxstep-startup.md). Device evaluation (load) is then what is left: about 54 ms an iteration, the
  PSP MOS (a third of them static in the rotators) and the VBIC HBTs with self-heating.
- 8 of the 25.1 ns were before the compared window, and at tt the window's last edge (21.48 ns) was read at
  22.48 ns, 2.6 ns before the run ended.

## After the speed work

The same bench on KLU, stopped 1.1 ns after its last compared word, at tt (tree of commit 331af68 with the
real iref source, code 54, `LANE_CODE=54 signoff sim signoff/periodlock.toml lane --corner tt`): 1,026 CPU s
at 5 ps (4.29 s a compared bit) and 1,092 s at the 4.5 ps step that the bench now takes (4.57 s a bit);
load is then 84 % of the transient (44 ms an iteration, 4.07 iterations a point at 5 ps). The figures and
the other corners are in docs/failures/lane-maxstep-startup.md.
