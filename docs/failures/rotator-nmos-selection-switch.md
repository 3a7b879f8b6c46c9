# rotator: NMOS selection switch under the pair emitters (rejected before it was built)

Topology considered: each selector pair's emitters on the drain of an sg13_lv NMOS (gate on its sa/sb line),
and NMOS steering switches (gates t_j and t_j') between the selectors and npn13G2 unit tails on vb.

Cause, from op runs of the built rotator (schematic; a scratch op deck, not kept in the project, at tt,
slow, slow_cold and fast, static phases, code 4):
- An unselected pair's emitter node floats up to its base less a leakage Vbe: 2.10 V at tt, 2.11 V at slow,
  1.83 V at slow_cold, 2.08 V at fast. An NMOS there with its gate at 0 V sees Vdg of 1.8 to 2.1 V, over the
  1.2 V device's nominal range.
- Headroom: a unit tail's base is at vb (1.08 V at slow_cold), so its collector must stay above ~0.75 V; a
  gate at vdd = 1.14 V leaves the NMOS ~0.4 V of Vgs, and the kit's nmos needs 0.64 V for 10 uA/um at
  slow_cold (a scratch dc sweep of one nmos, w = 1 um, ss, -40 C). Two such switches in series do not fit.

Fix (built): no MOS in the current path. Each pair has an npn13G2 cascode (base on an internal ~1.7 V line)
and its own eight unit tails whose bases are switched by CMOS NOR gates supplied from vb, so every MOS
terminal stays between vss and vdd and every HBT's Vce stays below 1.6 V (largest 1.30 V over the 64 codes'
transients of benches/unit/rotator.sp at the four corners).
