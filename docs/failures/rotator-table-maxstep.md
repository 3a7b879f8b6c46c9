# Rotator table: a largest step above 5 ps stops the transient

**Seen** (benches/rotator/table.sp with the divider chain, tt, the extracted rotator, the tree of commit
005f7b8; scratch copies of the deck, each run only as far as its stop; Sparse): with the largest internal step
raised from 5 ps and nothing else changed, ngspice stopped with "Timestep too small" and the step cut to
about 1e-23 s:

| largest step | other change | stopped at | device named |
|---|---|---|---|
| 10 ps | none | 2.658 ns | clkbuf's input npn (xcb.xqin) |
| 10 ps | `.option itl4=50` | 2.658 ns | the same |
| 10 ps | iref from a PMOS current-source model in place of the ideal 100 uA, circuits/bias.sp unchanged | 0.260 ns | clkbuf (xcb.xqfp) |
| 8 ps | none | 5.686 ns | the bias block's Qref (xbias.xqref) |
| 8 ps | `.option itl4=50` | 5.686 ns | the same |
| 8 ps | the PMOS iref source model | 5.686 ns | the same |
| 8 ps | `.option method=gear` | 0.258 ns | Qref |
| 8 ps | `.option xmu=0.4` | 0.258 ns | clkbuf (xcb.xqip) |

Earlier trials (docs/failures/lane-maxstep-startup.md) stopped the table at 0.45 ns with 10 ps.

**Cause:** not found. The step fell to ngspice's least step (1e-11 of the largest), so no step size let
Newton continue from the last accepted point: a device state that no step can leave (the kit's VBIC model
with self-heating prints "the temperature limiting function received NaN" at the operating point of every
run), rather than a step merely too long. More Newton iterations a point (itl4) changed nothing; gear and a
damped trapezoidal rule stopped sooner.

**Outcome:** the table keeps its 5 ps largest step, at which it has run through at every corner and sample
of the sign-off runs. At 5 ps the run sits at its largest step almost throughout (11,820 time points for
56.9 ns at tt, none rejected, 3.5 Newton iterations a point), so the step is what would pay: 8 ps would cut
the points by 37 %. With the bias block's loop compensated anew and the PMOS iref source (circuits/bias.sp
of commit 74b3b95), the table's deck cut to its first 6 ns stopped at 0.855 ns at 10 ps and at 0.262 ns at
7 ps, both on Qref, and ran through at 5 ps; at 10 ps Qref without self-heating stopped too
(docs/failures/lane-maxstep-startup.md). Open.
