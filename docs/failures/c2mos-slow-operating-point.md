# c2mos unit deck: no operating point at slow

Symptom (`make unit NAME=c2mos CORNER=slow`, schematic): dynamic gmin stepping, true gmin stepping, source
stepping and the transient's operating point all failed ("Timestep too small; initial timepoint: trouble
with xbias.xqref"); with the ideal 100 uA iref the last iterate had the iref pin at 122 V and vb at 629 V
(self-heating off too). With iref from the PMOS source of benches/models/iref.sp, which cannot drive the pin
above vcc, it still failed, the same way, at the tree of commit 55507a2 (bias block before its compensation)
and at that of 74b3b95 (compensated): the last iterate now holds NaN on the iref pin, vb and Qref's thermal
node, after "the temperature limiting function received NaN". The bias block's own deck
(benches/unit/bias.sp) converges at slow, and the other corners of the c2mos deck converge.

Cause: not proven. The real source bounds the pin, so the runaway of the ideal source is gone, but the
Newton iterates from ngspice's blank start (every node at 0 V, many CMOS and HBT devices at 105 C) still
reach a state where the kit's VBIC self-heating of Qref receives a NaN power, from which no stepping
recovers (docs/failures/bias-qref-selfheating-stop.md shows the same device stop a transient at 105 C).

Fix: a starting guess for the bias block's two loop nodes at slow only (`.nodeset v(vb)=0.94 v(iref)=1.73`
under `.if (cnr == 1)` in benches/unit/c2mos.sp). Dynamic gmin stepping still fails, true gmin stepping then
completes, and the deck runs (268 CPU s); the column is in circuits/c2mos.sp's header. A nodeset moves no
solution. Without it (the same tree, the operating point alone, in a scratch copy) the run had not converged
after 300 s and was stopped.
