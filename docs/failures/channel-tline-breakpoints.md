# channel: cascaded T lines at default settings stalled ngspice's transient

What was tried: the channel's 13 lossless T lines a side with ngspice's default breakpoint setting, driven by
a 200-bit PRBS PWL (21 ns, 1 ps steps).

Cause: each T line sets breakpoints where its input's slope changes and passes them down the cascade, so
every PWL corner multiplied into thousands of breakpoints ("Reference value" messages without end): after 11
minutes the run had reached 1.9 ns and held 2.4 GB of memory.

Fix: rel=10 on every T line (fewer breakpoints from slope changes). The same run then takes about 1 s, and
tests/channel shows that the transient pulse response still matches the inverse DFT of the .ac S21 (peak
within 0.1%, RMS difference 0.01% of the peak).
