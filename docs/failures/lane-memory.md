# lane: a corner's run killed for want of memory

Symptom (whole sign-off run, four lane corners at once, with two more lane runs beside them): the slow
corner's ngspice stopped at 28.8 ns of 36 ns with "lane: ngspice failed" and no ngspice message; the
kernel's log showed the out-of-memory killer taking it at 4.7 GB.

Cause: the lane deck kept every node of the transient (about 20,000 vectors over some 15,000 time points),
so each run grew to about 5 GB; six at once passed the machine's 24 GB.

Fix: the deck saves only what its measures read (ck250, the data bus, rotator 0's clock, the 80 outputs and
the two supply currents). Saving fewer vectors does not change the solution. The extra runs beside a
sign-off run were design-time trials, now not run alongside it.
