# Sampler deck: no operating point at fast and slow_cold with iref from its bench model

Symptom: `signoff sim signoff/periodlock.toml model --corner fast` on the tree of commit 903b37e (the bias
block's iref from benches/models/iref.sp) stopped in the block characterisation: benches/sampler/sampler.sp's
first pass (the transient's operating point) failed, "Transient op failed, timestep too small ... trouble
with xbias.xqref" after dynamic gmin, true gmin and source stepping had failed. The same deck with the
first pass left out (its reference trial, the operating point that the former deck computed for each of its
trials) failed the same way, so the search's change is not the cause. The other runs of the characterisation
at fast (pulse, front-end noise, the clock path at fast and slow, its noise, the rotator table) ran through.
At tt the same tree's deck converged (the model bench met every row), and at fast the deck converged on the
tree before the merge that brought the iref model (commit 2d3ea4b: setup plus hold 5.00 ps).

The sampler bench on the same tree (`signoff sim signoff/periodlock.toml sampler --corner slow,slow_cold
-j 2`) failed the same way at slow_cold (the row sampler_aperture not measured there) and met the row at
slow (15.00 ps: setup 12.821, hold 2.1789 ps); the former deck's reference trial at slow_cold stopped the
same way.

Cause: not proven. The device is the one of docs/failures/bias-qref-selfheating-stop.md (Qref's self-heating
node as it turns on).

Tried, on that deck (the operating point alone, `tran 1p 1p`): at fast, reltol 1e-4: the same failure after
4,040 iterations; `optran 0 0 0 10p 2n 0` (gmin and source stepping skipped, the operating point by a
pseudo-transient of 2 ns): converged in 892 iterations, 1.7 CPU s at fast and 789 iterations, 1.3 s at
slow_cold. `optran 1 1 1 10p 2n 0` (the same pseudo-transient only after gmin and source stepping have
failed, so that the corners that converge keep their operating point) did not help at slow_cold: the
pseudo-transient then stopped on the same device. Not adopted: the pseudo-transient first is another path
to the latches' states at every corner (docs/failures/bench-operating-point-cost.md), its figures were not
compared, and the bias block's start is the open question.

Fix (in the iref source's bench model, commit e42d134: a clamp diode on its mirror's diode node, for the
operating point): on the tree of commit ef24f24 the sampler deck's first pass converged at fast (gmin
stepping, 2.5 CPU s) and `signoff sim signoff/periodlock.toml sampler --corner slow_cold` met the row with
6.25 ps (setup 8.741, hold -2.491 ps; 37.5 CPU s).
