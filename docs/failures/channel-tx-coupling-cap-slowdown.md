# channel: 1.2 V held on the far end's 100 nF coupling capacitors slowed the transient sevenfold

What was tried: the far-end model (benches/models/tx.sp) with its own common mode at 0.8 V, AC coupled by
100 nF a side into the channel and a receiver terminated to vtt = 2.0 V, so each capacitor held 1.2 V.

Cause: a numerical one in ngspice 45's transient: with about 1 V or more across the 100 nF capacitors the run
needed about 11 Newton iterations a time point and rejected thousands of steps (401k iterations against 56k
for 27 ns of PRBS7 at 1 ps steps; 7.4 s against 1.5 s). With 0.3 V or less across them, or with 10 nF, the
rate was normal. The circuit is linear; the signals were the same.

Fix: the far end's common mode is 2.1 V (a CML driver on a 2.5 V supply, outputs at 2.5 and 1.7 V
unloaded), within 0.25 V of vtt at every corner, and the capacitors stay 100 nF.
