# characterisation: pulse runs stopped on the bias block's Qref ("Timestep too small")

Symptom (benches/blocks/pulse.sp through benches/blocks/characterise.sh, schematic, tt, ngspice's default
reltol 1e-3, 4 ps largest step): "Timestep too small; time = 2.264e-09, timestep = 5e-24: trouble with
xbias.xqref" on the 16 dB channel (benches/models/channel_16db.sp) at CTLE setting 1, with this cut's CTLE
(the tree of the merge of wip-ctle into wip-chan); the same stop at the same time at setting 2 with a local
stand-in CTLE (never committed) before this cut's CTLE was there, and with that stand-in on the 7 dB channel
at 16.6 ns (Qref) and 1.2 ns (a sampler's input device, xsd0.xm.xqdp). At 2.264 ns the 16 dB channel's
signal has not yet reached the pads (its delay is 2.8 ns): the front end is static but for the samplers'
clocks. With the stand-in the stops moved with its elements; the deck with the CTLE of before this cut (ports
changed only) ran through.

Trials on the stopping run (16 dB, setting 1, cut at 3 ns; one change each): reltol 1e-4 ran through (11.5
against 11.1 CPU s to 3 ns); method=gear ran through to 3 ns but stopped at 18.17 ns on the full run
(xbias.xqbh); a 2 ps largest step ran through (18.7 s to 3 ns); trtol 1 and itl4 100 stopped at the same
point. The full run with reltol 1e-4 went through: 89 CPU s against about 64 s for the other 16 dB runs.

Cause: not proven; the same kit device and self-heating node as docs/failures/bias-qref-selfheating-stop.md,
where reltol 1e-4 was also a cure: a Newton iterate that the thermal node does not recover from, after which
no smaller step continues. The 12 pulse runs a corner of this cut (three channels, four settings) meet it
more often than the one run before.

Fix: pulse.sp runs with reltol 1e-4 (about 40 % more CPU a run). The circuits are not changed for it.
Open: whether every corner's twelve runs go through with it (the runs of this cut are in
benches/blocks/characterise.sh's header).
