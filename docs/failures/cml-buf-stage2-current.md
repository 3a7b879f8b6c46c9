# cml_buf: a smaller bus driver gives up either the swing or the edge

Aim: cut cml_buf's second stage (3 mA into 90 ohm, the bus of eight sampler inputs and the 80 fF wire
estimate, about 176 fF a side) by 1 mA, keeping the bus's swing and its edges.

Tried (benches/unit/cml_buf.sp through a scratch copy of the block, schematic, tt; the first stage at
1 mA unless given; before: 4.0 mA, 16.1 ps 20-80 % edges, 534 mVppd, small-signal bandwidth 11.2 GHz):

| stage 2 | pair | load | supply | edges (20-80 %) | bus swing | bandwidth |
|---|---|---|---|---|---|---|
| 2 mA | Nx=1 | 135 ohm | 3.0 mA | 24.7 ps | 527 mVppd | 8.7 GHz |
| 2 mA | Nx=2 | 135 ohm | 3.0 mA | 24.9 ps | 535 mVppd | 7.9 GHz |
| 2 mA, first stage 0.7 mA | Nx=1 | 135 ohm | 2.7 mA | 24.5 ps | 527 mVppd | 8.3 GHz |
| 2 mA | Nx=1 | 105 ohm | 3.0 mA | 19.4 ps | 410 mVppd | 11.2 GHz |

Cause: the bus is a load of about 160 fF a side whichever pair drives it (the eight data pairs and the
wire are most of it, the driver's own collectors 15 to 30 fF); the stage's swing is I x R and its edge
about R x C, so at a fixed swing the edge grows as 1 / I, and at a fixed edge the swing falls with I. At
the same swing every 2 mA variant lost a third of the edge rate (16 to 25 ps, against the 100 ps UI), at
the same edge the swing fell by a quarter (534 to 410 mVppd), and this cut's longer channel and the
CTLE's settings are characterised at the bus; neither trade was taken.

Fix: stage 2 stays at 3 mA. The first stage alone went from 1.0 mA to 0.7 mA (285 ohm loads, the same
0.2 V a side), which left the bus's edges and swing as they were (circuits/cml_buf.sp gives the figures).
