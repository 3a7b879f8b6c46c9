# Drawn rotator: Metal2 space beside the npn13G2's emitter box (M2.e)

Symptom: the layout of commit 7e1a8ea breaks the kit's rule M2.e (0.24 um of space beside a Metal2 line
wider than 0.39 um, where the two run side by side over more than 1.0 um) at 20 places: (6, 4.877),
(14, 4.877), (10, 12.377) and 17 more, one on every collector that rises through collector_up() (the eight
cascodes, both devices of the four straight pairs, one device of each crossed pair). signoff's drc passed it.

Cause, isolated by these runs:
- tools/wide_space.py on that layout: 20 places of M2.e, every one at y + 0.8775 um of a collector_up()
  device (the centre of a 0.215 um gap); none on the other metals or rules, none in the drawn sampler.
- The gap: collector_up() placed its four Via1 at y + 1.13 on the kit cell's collector bar (y + 1.01 ..
  1.25). via() draws each landing pad 0.29 um tall (the array and 0.05 um around it), so the Metal2 pad
  reached y + 0.985, 0.025 um below the strap's edge, 0.215 um from the emitter box (Metal2 up to y + 0.77).
  Both are wider than 0.39 um and face each other over 1.85 um: M2.e applies, and M2.b's 0.21 um is met.
- Why the deck passed it: the kit's run_drc.py (--table=metaln) on a layout written for the purpose passes
  two 1 um Metal2 lines 0.215 um apart over 2 um, and the emitter box with a strap 0.215 um above it, and
  reports M2.e on a 1 um and a 0.3 um line at the same space. Its rule is metal.sep(wide, 0.24,
  projection_limits(1.001, nil)), wide being the metal sized in and out by 0.195 um; the same line in a
  KLayout DRC script reports the first two as well only when given `transparent` (shielding off). The
  metal's own edge lies on the wide part's and shields the pair where both lines are wide.

Fix: collector_up() puts the Via1 row at y + 1.155, so that its pads span y + 1.01 .. 1.30 on both metals:
on Metal2 inside the strap (0.24 um from the emitter box), on Metal1 0.05 um above the kit's bar. After it:
tools/wide_space.py 0 places in both drawn layouts; the kit's run_drc.py (density rules not run) 0
violations; `signoff run signoff/rotator.toml --only drc,lvs,pex` passes. The extraction moves by the pads'
share: outp / outn 41.98 / 41.70 fF (42.38 / 42.10 before), the pair nodes 0.13 to 0.19 fF less, 1,314.8 fF
in all (1,316.1).

The deck's blind spot stays open as signoff/pending's drc_wide_line_space (a 'tool:' row): make check runs
tools/wide_space.py on both drawn layouts in its place.
