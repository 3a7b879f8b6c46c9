# lane: the powered operating point of the whole lane does not converge

Symptom (lane bench, tt, schematic, first integration): ngspice's operating point of the powered lane ran
through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, all
failing ("The temperature limiting function received NaN", then "Timestep too small; initial timepoint:
trouble with xslice.xbias.xqref"), after about 20 minutes. Adding rshunt and a lower gmin did not help.

## Attempts at a powered start (2026-12-20)

Design-time decks made from benches/lane/lane.sp, not benches: the supplies, iref and the far end's common
mode at their values from t = 0, the far end's data at 0 V and the phases at their t = 0 levels (the
transient's own initial state), div5 in reset, and `op` alone; tt, the schematic blocks and the extracted
rotator, the logic's code 54; tree of commit 005f7b8 for attempts 1 to 4, of commit 0a2ff7a (the bias
block compensated for the real iref source, iref from benches/models/iref.sp's iref_src) for attempt 5.
CPU seconds of the ngspice process.

1. KLU, no nodesets: "the temperature limiting function received NaN" in the first Newton iterations,
   then dynamic gmin, true gmin and source stepping failed, the node voltages at 1e43 to 1e81 V or NaN;
   150 s.
2. Sparse 1.3, no nodesets: dynamic gmin, true gmin and source stepping failed; the transient operating
   point had not ended after 1,049 s and was stopped.
3. KLU, nodesets on the bias block's twelve nodes (vb 0.992, vtt 2.05, the iref pin 1.81 V and the
   internal nodes, from circuits/bias.sp's header): the same, and the transient operating point stopped
   ("timestep too small"); 170 s.
4. Two steps, the first a held run: the same deck powered up from 0 V over 1 ns with the phases held at
   their t = 0 levels, the far end at 0 V and div5 in reset (KLU, 50 ps largest step), whose last point
   was to give every node's nodeset. The held run itself stopped at 2.504 ns, "timestep too small ...
   trouble with xslice.xbias.xqref" (81 s), with vb at 0.961 V and vtt at 1.64 V; its last point served.
   With all 5,866 node voltages as nodesets KLU refused the set ("KLU mode cannot create a new element":
   a node between kit resistors alone, such as c2mos's top, has no diagonal entry in its matrix) and the
   operating point ended "out of memory" (17 s); with the 4,844 slice nodes that have one (a netlist filter)
   the first Newton failed and dynamic gmin stepping had not ended after 728 s (stopped); with Sparse and
   the 5,513 slice nodes, no result after 434 s (stopped).
5. After the bias block's compensation and the real iref source (commit 0a2ff7a), KLU, nodesets on vb,
   vtt and the iref pin (as the c2mos unit deck's operating point at slow now takes them): dynamic gmin,
   true gmin, source stepping and the transient operating point ("timestep too small") failed, NaN node
   voltages at the end; 151 s.

## Cause

Not proven. Every attempt printed "the temperature limiting function received NaN" before any homotopy
began, and every failed solve ended with NaN or absurd node voltages. What the attempts point at: about
5,000 sg13_lv transistors and 954 npn13G2 with self-heating in one Newton solve, where an iterate far from
the solution gives an HBT's thermal node a power that it cannot recover from (the stop of
docs/failures/bias-qref-selfheating-stop.md, on Qref as here). Nodesets did not help, which fits ngspice's
first DC iteration starting each junction at its critical voltage whatever the node guesses (a reading of
how ngspice initialises junctions, not checked in its source here). The latches, dividers and the rotators'
switches, with many nearly balanced states, were the first suspects; a nodeset on every node (attempt 4)
did not get past the first Newton either.

## Fix

The lane starts unpowered. Every supply, iref and the far end's common mode ramp from 0 V over 1 ns
(benches/lane/run.sh), so the operating point at t = 0 is the trivial one (converges at once), and the
transient powers the slice up as a chip powers up; div5 is held in reset until 4 ns.

The start-up that this costs was not cut at the start: the first word after div5's reset (its ck250 edge
at 5.48 ns at tt) loads bits sampled from about 1.3 ns, while the bias starts (vb within 1 % after 2.98 ns,
vtt after 6.77 ns, in the run of docs/lane-profile.md), and it held 12 data and 6 edge errors in that run
(build/tools/bitcheck on its lane.raw from 4.1 ns), and 13 and 8 in a design-time run of commit ce9b3cd's
deck and bench with its ramped start and that window (KLU, commit 005f7b8's circuits, 835 CPU s). A shorter ramp was not tried:
the bias's settling, not the ramp, sets when the first bits are right. So the window still starts at 8 ns
(its first word is the second after the reset), and the run now ends 1.1 ns after its last compared word
instead of at a fixed 25.1 ns (benches/lane/lane.sp): 2.5 ns off the tt run with the ideal iref of commit
005f7b8, 1.3 ns with the real source of commit 0a2ff7a, which moves div5's first compared edge from 9.48 to
10.68 ns at tt (vb within 1 % after 5.47 ns). The figures are in docs/failures/lane-maxstep-startup.md.

Open: a powered operating point would take about 5 ns off every lane run (the window could start at the
first word after the reset). The next thing to try is the operating point without self-heating on the
npn13G2 (the kit's selft = 0) as the nodesets of the one with it; not tried.
