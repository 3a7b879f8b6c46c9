# Drawn rotator: the first DRC runs of the layout script

Symptom: the first GDS of layout/rotator.py (its first layout's commit) failed the kit's KLayout deck
(run_drc.py, --no_density, the rules that `signoff run signoff/rotator.toml` applies) on seven rules; LVS
(signoff extract) matched at the first attempt, 448 devices and 30 ports.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| M2.d, M3.d, M4.d (least area 0.144 um2) | 237, 19, 1 | every via was drawn with 0.31 x 0.31 um landing pads (0.096 um2): an island between two stacked vias (a unit's collector, its emitter's drop to the resistor, the w gate's stack) stood alone | via() draws 0.4 x 0.4 um pads by default, and a pad given per use where a neighbour is near (0.8 x 0.2 um on a collector bar, 0.6 x 0.24 um under a cascode's emitter box) |
| M2.b (0.21 um space) | 56 | the pads of the vias on a pair's base bar and collector bar came within 0.16 to 0.2 um of the npn's own emitter box (Metal2) | pads no taller than the bar (0.2 um), placed along the bar |
| M2.d on base stubs | 4 | the ph2 rows' base stub (0.3 um from bar via to line) made a 0.14 um2 polygon | the bar's via moved to 3.7 um from the centre, so every stub is at least 0.9 um long |
| M3.b (0.21 um notch) | 8 | a thermometer inverter's Metal3 jog was 0.005 um narrower than its via's pad | the jog drawn as wide as the pad |
| Sal.b (0.42 um SalBlock space), EXTB.b (0.31 um EXTBlock space) | 6, 2 | the vcas divider's two rhigh bodies sat 0.3 um apart, and 0.35 um from the loads' rppd | the rhigh pair at c -+ 0.85 .. 1.35 and the loads moved 0.6 um out (their Salblock 0.45 um from the rhigh's) |

Then: zero errors (run_drc.py as above, 44 s). The three later changes for symmetry (phase lines 1 um apart,
summing lines at c -+ 5, the two crossed stubs' order, the pt lines' start) each ran DRC again; one more
M2.d on the shorter base stubs was mended as in the table.
