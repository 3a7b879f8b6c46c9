# bias: a transient stops on Qref as it turns on at 105 C with a 1 ns largest step

Symptom (benches/unit/bias_slowramp.sp at slow, schematic, Sparse, a 1 ns largest step; the bias block of
commit 74b3b95 and, first, a trial of its compensation with Qbh at 0.45 mA): "Timestep too small; time =
1.2435e-06, timestep = 1.25e-21: trouble with xbias.xqref", 43.5 ns after the iref source started, with vb
at about 0.6 V and rising 0.14 V/ns: the moment Qref turns on. tt (both circuits), slow_cold and fast (the
trial circuit) ran through with the same step.

Trials at slow on that deck, the trial circuit (one change each):
- largest step 0.2 ns: ran through (vb 0.9379 V at the end);
- reltol 1e-4 (default 1e-3): ran through;
- method=gear: stopped at 1.2429 us, same device;
- Qref's self-heating off (selft=0 on Qref alone, a scratch copy of the block): ran through (vb 0.9319 V,
  6 mV lower, as Qref no longer warms itself);
- every HBT of the block without self-heating: ran through.
The same stop, on the same device, ends the c2mos deck's operating point at slow
(docs/failures/c2mos-slow-operating-point.md) and ended the lane's trials at a 10 ps largest step
(docs/failures/lane-maxstep-startup.md).

Cause: not proven. What the trials point at: the kit's VBIC self-heating node of Qref, where a Newton iterate
across the steep turn-on (an exponential current at 105 C times 1.2 V of Vce) gives the thermal node a power
that it cannot recover from ("the temperature limiting function received NaN" is printed in these runs);
once that node holds a bad value no smaller step continues. A shorter step or a tighter reltol keeps the
iterates near the solution.

Fix for this deck: largest step 0.2 ns (benches/unit/bias_slowramp.sp). The circuit is not changed for it.
