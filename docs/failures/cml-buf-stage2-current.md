# cml_buf: a smaller bus driver gives up the swing or the edge, a smaller first stage adds noise

Aim: cut cml_buf's second stage (3 mA into 90 ohm, the bus of eight sampler inputs and the 80 fF wire
estimate, about 176 fF a side) by 1 mA, or its first stage (1 mA into 200 ohm) by 0.3 mA, keeping the
bus's swing and its edges.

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

The first stage alone at 0.7 mA (285 ohm loads, the same 0.2 V a side; stage 2 at 3 mA) left the bus as
it was (benches/unit/run.sh cml_buf, schematic: 15.9 / 19.0 / 17.8 / 13.7 ps edges and 533 / 571 / 581 /
487 mVppd at tt / slow / slow_cold / fast, against 15.9 / 18.7 / 17.9 / 13.7 ps and 536 / 576 / 587 / 488
mVppd), and the characterisation's pulse at tt was unchanged (`signoff sim signoff/periodlock.toml model
--corner tt` with this cut's clkbuf and div2: eye at the bus 0.9550 UI on the run and 0.9597 UI on its fit,
peak 266.4 mV, against 0.9544 / 0.9595 UI and 266.7 mV in the clean-clone CI run of commit 2006e03). But
the front end's noise at the bus rose from 4.198 to 4.551 mV rms (benches/blocks/fe_noise.sp at tt,
10 MHz to 20 GHz; 35.8 to 39.4 nV/rtHz at 5 GHz): the same deck rerun with only the old cml_buf put
back gave 4.198 mV again, and with only the old clkbuf 4.551 mV, so the first stage's larger loads and
smaller current are the cause (their noise, and the stage's higher small-signal gain on the CTLE's noise,
14.2 against 13.4 dB at 5 GHz, while the pulse is limited). 8.4 % more noise at the samplers for 0.3 mA
(0.75 mW) was not taken: this cut's longer channel has the smallest eye.

Fix: none taken; cml_buf stays at 4 mA (1 mA and 3 mA). The model bench's other figures of that run
(model, estimates at 0.4168 ps rms and 4.551 mV rms): drift 0 errors in 10,000,009 bits, jtol 3.3149 /
0.7207 UIpp, code-scan span 14 codes; that tree also held this cut's clkbuf and div2, which stay. The
model bench was not rerun with cml_buf put back.
