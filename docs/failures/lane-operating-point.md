# lane: the powered operating point of the whole lane does not converge

Symptom (lane bench, tt, schematic, first integration): ngspice's operating point of the powered lane ran
through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, all
failing ("The temperature limiting function received NaN", then "Timestep too small; initial timepoint:
trouble with xslice.xbias.xqref"), after about 20 minutes. Adding rshunt and a lower gmin did not help.

Cause: about 5,000 sg13_lv transistors and 500 npn13G2 with self-heating in one Newton solve from a blank
start: latches, dividers and the rotators' base switches give many nearly balanced states, and an iterate
with a large current gives the HBT's thermal node a NaN power.

Fix: the lane starts unpowered. Every supply, iref and the far end's common mode ramp from 0 V over 1 ns
(benches/lane/run.sh), so the operating point at t = 0 is the trivial one (converges at once), and the
transient powers the slice up as a chip powers up; div5 is held in reset until after the ramp. The first
words are not compared (the bench skips the start-up window by a fixed count of nanoseconds).
