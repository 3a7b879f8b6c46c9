# clkbuf: a capacitively driven follower tail widens the clock's swing

Aim: cut clkbuf's follower tails (0.6 mA each, 4.8 mA in the slice) without slowing the falling edge,
which the tail alone discharges (about 100 fF a side: two samplers' clock pins, div2 on rotator 0, the
40 fF wire estimate).

Topology tried: each follower tail's base fed from vb through a 10 kohm rhigh resistor and driven from the
opposite side of the limiting pair (gn into the tail under outp) through a cap_cmim, so that the tail
draws more current while its output falls; in the second form also a cap_cmim across the tail's emitter
resistor, so that the base's step sets the current through the tail's own gm instead of the resistor.

Symptom (benches/unit/clkbuf.sp through a scratch copy of the block, schematic, tt unless given):
- coupling 50 fF, tails 0.3 mA, no emitter bypass: 20-80 % edges 43.7 ps against 44.3 ps for a plain
  0.3 mA tail (no gain), delay 23.0 ps against 17.4 ps (the coupling caps load the pair's collectors),
  594 mVppd (tt) and 651 mVppd at slow, above the contract's 600 mVppd (docs/interfaces.md).
- coupling 30 fF, 100 fF across the emitter resistor: 0.3 mA tails 33.0 ps edges, 621 mVppd, largest Vce
  1.48 V; 0.2 mA tails 36.8 ps (against 63.8 ps plain), 638 mVppd, largest Vce 1.54 V already at tt.
  The fast corner was not run.

Cause: the tail's current now follows the clock (high while its side is low, low while it is high) over
most of each half period, since the base's RC (10 kohm by about 40 fF) is longer than the period; the
follower's Vbe then differs between the two levels by VT ln(I_low / I_high), which adds to the swing on
both sides, and with less current in the high state the tail's collector sits higher (Vce 1.54 V at tt,
so above 1.6 V at fast's higher vcc). Holding the swing would need a smaller pair load, and the Vce a
larger collector resistor: a redesign of the stage with its own corner runs, not done in this cut.

Fix: not taken. clkbuf keeps plain followers, at 0.3 mA each (circuits/clkbuf.sp gives the figures):
a plain 0.2 mA tail was also tried and left, since its delay moved by 2.0 ps between the full and the
reduced input (tt, against 0.76 ps at 0.3 mA and 0.42 ps at 0.6 mA), a spread that the rotator's steps
(interpolated edges of varying swing) would carry into its INL.
