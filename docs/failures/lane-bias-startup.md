# lane: a third of each lane run spent waiting for the bias to start

Symptom (lane bench, every corner, schematic, commit 4b21235): the first word that could be compared lay
near 10 ns; the word on that edge held 1 or 2 errors at tt, slow and slow_cold, from bits sampled while the
bias settled, so the compared window started at 12 ns of a 33.5 ns run.

Cause (benches/lane/bias_startup.sh, the bias block alone with the lane's 1 ns ramps and 50 mA of tails on
vb): two things in circuits/bias.sp.
- Slew: the beta helper Qbh charges the vb line (3.75 pF and the tails) through Rc_bh, 1 kohm, which
  holds its start-up current near 1.5 mA: vb rose at about 0.28 V/ns, from 2 to 5 ns at tt.
- Ringing: the vb loop's dominant pole (Ccomp, 150 fF, on the iref pin) put its crossover above the
  follower's pole on the decoupled line (a hand estimate gives about 30 degrees of phase margin): vb
  overshot by 6 % at tt and 11 % at fast and rang for several ns more. vb stayed within 1 % of its final
  value only after 9.1 to 10.8 ns (0.1 %: 10.1 to 14.5 ns) over the four corners.

Fix: a diode-connected npn13G2 (Qsu) across Rc_bh, which conducts only at power-up, when Rc_bh drops more
than about 0.9 V; and a resistor Rz (5.2 kohm) in series with a smaller Ccomp (75 fF), which puts a zero near
the follower's pole. vb, vtt and the 1 kHz output impedances are unchanged at every corner
(benches/unit/bias.sp); vb's impedance at 100 MHz fell from 29..54 to 16..32 ohm. vb now stays within 1 % of
its final value after 2.6 to 3.3 ns (0.1 %: 3.0 to 4.3 ns), with at most 0.7 % overshoot. The figures are in
circuits/bias.sp's header; the lane prints vb_settle_ns at each corner it runs.
