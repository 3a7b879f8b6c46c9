# lane: the whole CI run ended at the bench's time-out

Symptom: the clean-clone CI run of the commits up to 4b21235 failed after 6043 s, about the lane bench's
100-minute time-out; the part of its output on record does not show which corner stopped. The same
commit's lane, run here one corner a folder, four at once (`signoff sim signoff/periodlock.toml lane
--corner C`), took 2939 s (tt), 2898 s (slow), 3519 s (fast) and about 3700 s (slow_cold) for 36 ns, and
was error-free at every corner (200 to 240 bits). So the CI machine ran the lane about 1.6 times slower or
more, and slow_cold, the slowest corner, did not finish there.

A second cause of that run's FAIL, found on the way: signoff/pending held rows for the stretch rows
jtol_20mhz, model_rj and model_noise, which gate nothing, so nothing could fail under them and signoff
asked for their removal. They now stand under keys of the project's own (stretch_...).

Cause of the run time: the lane costs about 75 s of CPU a simulated ns, most of it in the PSP evaluation of
the CMOS: a 3 ns scratch run of the lane deck took 227 s, and 93 s with the sixteen deser5 (192 MOS each,
3072 of the lane's ~4500 MOS) replaced by a stub. The time step is not the lever: removing the 2 ps
maximum step made the run slower, and gear integration or the Sparse solver no faster (6 ns scratch runs).

Fix: deser5 redrawn with 118 MOS (dynamic shift register, static load register with weak keepers, no
output buffers; its header), and the bench's window cut from 36 to 33.5 ns (the first compared edge at
12 ns instead of 14 ns, from the per-word errors of the runs above). Commit b10d027's lane, run the same way (four corners at
once, 33.5 ns), took 2093 s (tt), 2054 s (slow), 2440 s (slow_cold) and 2424 s (fast), error-free at every
corner: 0.66 to 0.71 of the old run times, still over the 30 minutes that CI aims at. The time-out is 150
minutes, set well above a run. Further cuts not yet made: a faster bias start-up (12 of the 33.5 ns are
start-up) and fewer MOS in the rotators' tail switches (1152 MOS in all).
