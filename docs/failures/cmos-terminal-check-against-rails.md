# CMOS terminal-voltage check: a node against the rails instead of each device against its rating

What was seen: the unit decks' terminal-voltage check (tools/vterm, run by benches/unit/run.sh) reported
the highest and lowest voltage of a block's nodes and the largest of (highest, vdd - lowest), and that was
held to 1.26 V, the 1.2 V supply at its fast corner. By that test deser5's storage nodes (1.38 V and
-0.10 V), div5's stack nodes (1.47 V and -0.26 V) and c2mos's output (1.30 V) all failed at fast, and any
inverter's Miller overshoot past a 1.26 V rail would fail it too: the list's row cmos_overshoot stood on it
through three attempts on deser5.

Cause: the wrong quantity against the wrong limit. A node above vdd is no device's voltage; what a device
is rated for is the voltage between its own terminals. The kit's sg13_lv model cards
($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib) bound six terminal pairs, VGS_MAX,
VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX, at 1.6 V each (the limits that the cards' SWSOA switch would
report; the SG13G2 Process Specification, sections 2.1 and 2.2, gives VGS up to 1.65 V at 125 C and a
drain breakdown of at least 2.0 V for the nmos and 2.2 V for the pmos). 1.26 V is the supply's tolerance,
not a device rating.

Fix: tools/mosv (tests/tools/test_mosv.cpp) judges each sg13_lv device of the block: from ngspice's
expanded netlist (`listing e`, which the decks now write beside vterm.raw) it takes every device's drain,
gate, source and bulk, and over every time point it takes |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb| against
the cards' 1.6 V, with the time each device spends above it and the largest forward junction bias.
benches/unit/run.sh reads the rating from the cards (and fails if the six limits are not one number) and
runs mosv on every deck that writes vterm.raw; vterm's node extremes stay printed beside, for reference.

Figures (schematic unit decks, one ngspice thread each; the decks as committed with this note, each deck's
transient that vterm.raw holds): the decks were generated and run by benches/unit/run.sh as it stood before
this change (the raw file kept), and build/tools/mosv was then run on each run folder's vterm.raw,
vterm.listing and vterm.devices with --max 1.6, the figure that the new run.sh reads from the cards; the
c2mos at fast was run again through `make unit NAME=c2mos CORNER=fast` with the new run.sh: the same figures (259 CPU s).
div5 and deser5 at tt, deser5 at slow and slow_cold and c2mos at slow_cold were run through `make unit
NAME=... CORNER=...` with the new run.sh. CPU per run: deser5 fast 398 s, tt 484 s, slow 375 s, slow_cold
385 s; div5 fast 354 s, slow 373 s, slow_cold 440 s, tt 359 s; c2mos fast 243 s, slow_cold 202 s.

Why a measurer and not ngspice's own check: the cards' limits act only with the kit's SWSOA switch, which
makes the PSP model print a warning at each evaluation above a limit, with no figure, count or time above
it; that route was read in the model files, not tried.

| block, corner | devices | largest terminal pair | where | devices above 1.6 V | time above | largest forward junction bias |
|---|---|---|---|---|---|---|
| deser5, fast | 122 | 1.393 V (\|Vgd\|) | x1.xs0.xmt1p, the shift stage's master transmission-gate pmos, at 2.28 ns | 0 | 0 ps | 0.116 V |
| deser5, tt | 122 | 1.337 V (\|Vgd\|) | x1.xs0.xmt1p, at 2.31 ns | 0 | 0 ps | 0.124 V |
| deser5, slow | 122 | 1.265 V (\|Vds\|) | x1.xbd2.xmn, the d buffer's second inverter (the deck's 40 ps d edges) | 0 | 0 ps | 0.125 V |
| deser5, slow_cold | 122 | 1.296 V (\|Vds\|) | x1.xbd2.xmn, as at slow | 0 | 0 ps | 0.156 V |
| div5, fast | 134 | 1.523 V (\|Vds\|) | x1.xfb.xmi3na, flip-flop b's stack nmos, at 18.88 ns (the reset while running) | 0 | 0 ps | 0.263 V |
| c2mos, fast | 42 | 1.300 V (\|Vds\|) | xd.xmn5, the data instance's output nmos (the Miller overshoot of its output) | 0 | 0 ps | 0.040 V |
| c2mos, slow_cold | 42 | 1.224 V (\|Vds\|) | xd.xmn5, as at fast | 0 | 0 ps | 0.084 V |
| div5, tt | 134 | 1.422 V (\|Vds\|) | x1.xnd.xmna, the nand3's stack nmos, at 18.74 ns (the reset while running) | 0 | 0 ps | 0.225 V |
| div5, slow | 134 | 1.339 V (\|Vds\|) | x1.xnd.xmna, the nand3's stack nmos, at 18.81 ns (the reset while running) | 0 | 0 ps | 0.201 V |
| div5, slow_cold | 134 | 1.393 V (\|Vds\|) | x1.xfb.xmi3na, at 19.55 ns (the reset while running) | 0 | 0 ps | 0.253 V |

No device of the three blocks exceeds the kit's rating at any corner run (deser5 and div5 at all four,
c2mos at fast and slow_cold; c2mos at tt and slow was not run with the new check): there is no real excess
to repair, so no
fourth design attempt (dummies or clocked-inverter storage) was made. The least margin is div5's 77 mV at
fast, in the stack node of a flip-flop while a reset forces it. The largest forward junction bias, 0.26 V (a
drain or source of an nmos briefly below vss), is far below a junction's turn-on of about 0.6 V; its current
was not measured.
