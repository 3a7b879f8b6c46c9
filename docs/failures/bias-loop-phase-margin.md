# bias: the vb loop's phase margin short of 60 degrees once iref comes from a real source

Symptom (benches/unit/bias_loop.sh at every corner, schematic, circuits/bias.sp of commit aab2865, iref from
the PMOS source of benches/models/iref.sp, 47 mA of rule tails, the rotators' unit cells and a 2 mm line
estimate on vb): phase margin 49.5 deg at tt, 56.0 at slow, 52.1 at slow_cold and 49.0 at fast (crossover
161 to 236 MHz); gain margin 36 to 37 dB. The block's header had a hand estimate of 30 deg before Rz, and
no measurement with Rz. With the ideal source the lane's start-up showed 0.7 % overshoot; with the real
source the 1 ns power-up (benches/lane/bias_startup.sh) overshot by 1 % and took 8.6 ns to stay within 0.1 %
at tt.

Cause: the pin that carries the loop's dominant pole also carries the source's drain and its route (about
150 fF, twice Ccomp). Rz's zero (0.41 GHz) is then followed closely by the pole that Rz makes with that
capacitance, and the phase at crossover comes from the dominant pole and from the beta helper's output
pole alone (Qbh at 0.15 mA on about 5.5 pF of vb line, 0.25 GHz, 1.3 times the crossover).

Fix: the second pole moved up rather than the crossover down (a larger Ccomp gave 61.5 deg at tt but slows
the start-up, which iref alone charges): Qbh at 0.3 mA (Rbleed 6.67 to 3.3 kohm), Cvb 3.75 to 1.84 pF, and
Rc_bh 1 kohm to 455 ohm to keep Qbh's collector above its base at slow_cold. Phase margin now 65.3 / 68.9 /
67.3 / 66.4 deg and gain margin 35.1 / 35.0 / 34.3 / 34.7 dB (tt / slow / slow_cold / fast); the table and
the trials are in circuits/bias.sp's header. Cost: 0.15 mA more from vcc, vb's impedance at 100 MHz 24-47
ohm instead of 16-32, and the 1 mA test tail 0.6 to 1.1 % under nominal (Qbh's base current comes from iref).
