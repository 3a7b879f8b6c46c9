# model bench at tt: the 7 dB channel's pulse run at CTLE setting 1 stopped on the bias block's Qb

Symptom: `CHARACTERISE_WORKERS=1 signoff sim signoff/periodlock.toml model --corner tt` on the tree of commit
efc1c46 (this cut's CTLE, the per-channel characterisation with pulse.sp at reltol 1e-4, the model's
adaptation cases; one core, pinned) stopped in the characterisation: the pulse run of channel 7db at setting 1
(char/pulse_7db_s1) ended "Timestep too small; time = 4.968e-09, timestep = 5e-24: trouble with
xbias.xqb:npn13g2_nx_vbic-instance q.xbias.xqb.qnpn13g2", so characterise.sh wrote no parameter file and
the bench exited 1 before any model case ran (every row of the bench unmeasured). The other eleven pulse runs
and every other run of the characterisation went through. On the tree before (commit 87fcaf0, pulse.sp at the
default reltol 1e-3) the same run had stopped at 1.216 ns on xbias.xqbh, and 7db setting 2 and 16db
setting 1 as well; reltol 1e-4 (docs/failures/characterisation-pulse-qref-stop.md) mended those two but not
this one.

Cause: not proven; the same kit device and self-heating stop as docs/failures/characterisation-pulse-qref-stop.md
and docs/failures/bias-qref-selfheating-stop.md, now on the bias block's Qb.

Trial (design-time, one change): the stopped run's own deck with a 2 ps largest step instead of 4 ps
(reltol 1e-4 kept) ran through in 95.9 CPU s. Its pulse, fitted by the characterisation's own steps (a
scratch copy of characterise.sh that took every other run as it stood and ran only this job's fit and its
front-end noise), gave the model parameters on which the model bench's cases were run outside the bench; those figures
are design-time figures, not a bench run.

Fix (not this part's files): characterise.sh makes a stopped pulse run again whole at a 3 ps, then a 2 ps
largest step (commit 9f6c243), and the CTLE's off pairs got a weak keeper (commit e2d4c55). On the tree of
commit 5765fc2 (both merged) the same command went through: the 7 dB channel's setting-1 pulse at its second
attempt (3 ps), every other pulse run at its first (4 ps); the bench met every row at tt. Whether every
corner's twelve runs go through is not known here (tt only was run).
