# Sampler deck: no operating point at fast with iref from its bench model

Symptom: `signoff sim signoff/periodlock.toml model --corner fast` on the tree of commit 903b37e (the bias
block's iref from benches/models/iref.sp) stopped in the block characterisation: benches/sampler/sampler.sp's
first pass (the transient's operating point) failed, "Transient op failed, timestep too small ... trouble
with xbias.xqref" after dynamic gmin, true gmin and source stepping had failed. The same deck with the
first pass left out (its reference trial, the operating point that the former deck computed for each of its
trials) failed the same way, so the search's change is not the cause. The other runs of the characterisation
at fast (pulse, front-end noise, the clock path at fast and slow, its noise, the rotator table) ran through.
At tt the same tree's deck converged (the model bench met every row), and at fast the deck converged on the
tree before the merge that brought the iref model (commit 2d3ea4b: setup plus hold 5.00 ps).

Cause: not proven. The device is the one of docs/failures/bias-qref-selfheating-stop.md (Qref's self-heating
node as it turns on).

Tried, on that deck at fast (the operating point alone, `tran 1p 1p`): reltol 1e-4: the same failure after
4,040 iterations; `optran 0 0 0 10p 2n 0` (gmin and source stepping skipped, the operating point by a
pseudo-transient of 2 ns): converged in 892 iterations, 1.7 CPU s. Not adopted: it is another path to the
latches' states (docs/failures/bench-operating-point-cost.md), its figures were not compared, and the
bias block's start is the open question.

Open.
