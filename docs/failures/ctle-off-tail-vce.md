# ctle: an off pair's tails at 1.7 V Vce when a setting's pair is switched off at the tails' base

- Symptom (a scratch ac/op deck of the four-pair CTLE, benches/unit/run.sh at tt, schematic, this cut's first
  try): with each pair's two tails switched at their base (a base driver supplied from vb, as the rotator's
  unit tails are: an sg13_lv pmos from vb, an nmos to vss), an off pair's tails sat at Vce = 1.708 V at the
  operating point at tt, above the 1.6 V that every npn13G2 must stay below. The same try lost 2.5 % of the
  selected pair's current (0.975 mA against 0.997 mA) to the drop of its base current across three series
  pmos of 2 um (a NOR3 supplied from vb).
- Cause: an off pair still has its input devices' bases on the pads (vtt, 2.05 V at tt, 2.175 V at fast),
  and with no tail current its emitters float up to the input's level less a Vbe at leakage current. The
  tail below, its base at vss, then holds the whole of that voltage, emitter to collector; with the PRBS the
  emitters follow the input's peaks (a peak detector with nothing to discharge it), so the transient would
  be higher still (not run).
- Second try (op only, not kept): a bleed nmos (w 0.15 um, l 10 um, then 40 um) from each off emitter to
  vss, on while the pair is off. At l = 10 um the off tails' Vce fell to 1.361 V at tt, but the bleed
  (about 2.6 uA a side, through the off pairs' input devices) let the three off pairs add 12 % to the DC
  gain (-0.34 dB against -1.32 dB); at l = 40 um (about 0.6 uA) 1.397 V tt, 1.473 V fast at the operating
  point, and the off pairs still added 3 % (-1.03 dB). The peaks of the PRBS, about +0.19 V a side at the
  pads, would take the 1.473 V past 1.6 V at fast.
- Fix (kept): the switch moved to the tails' foot. Each tail's base stays on vb; its emitter resistor goes
  to vss through an sg13_lv nmos (w 40 um, ng 8) that the line decoder turns on for the selected pair only.
  An off tail has no emitter current, its emitter rises to about vb less a Vbe at leakage (0.55 V at tt),
  and its Vce is the floating emitters' level less that: 1.02 V at tt at the operating point. The nmos
  has its source at vss and its drain at most at that 0.55 V, far inside its rating; its on resistance
  (about 15 ohm) is taken out of the tail's rppd (1.22 um instead of 1.279 um), so the selected pair's
  current is 0.996 mA at tt. The figures at every corner and with the PRBS are in circuits/ctle.sp's header
  (benches/unit/ctle.sp).
