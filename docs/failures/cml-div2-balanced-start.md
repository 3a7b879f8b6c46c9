# div2: the operating point is the toggle's balanced state

Symptom: with two identical latches, the operating point of div2 (benches/unit/div2.sp, tt, schematic)
came out balanced: master and slave outputs both at 2.372 V, ip = in, qp = qn. That is a valid but
unstable DC solution of a latch loop; the transient divided only because round-off broke the symmetry,
so the start was not defined by the design.

Fix: the slave's qn load is 1.8 % longer (rppd l 3.03 against 2.97 um, about 15 ohm, 2 mV of offset).
A holding latch keeps a balanced DC solution whatever its offset (the transient's initial solution still
puts the master there), but the slave, transparent at t = 0, shows its 2 mV at its output and the first
rising clock edge makes the master amplify it: |ip - in| reaches 0.1 V 158 to 194 ps after t = 0 over
the four corners. The offset is 1 % of the swing; I to Q stayed at 199 ps. Silicon has mismatch and
noise to do the same. No reset: either phase of the toggle is fine, the logic aligns the words.
