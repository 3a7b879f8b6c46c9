# ctle: the characterisation's pulse transient stopped with the four-pair CTLE (off pairs' nodes floating)

- Symptom (bench model at tt, `signoff sim signoff/periodlock.toml model --corner tt`, schematic, the tree of
  commit c4eb111, 307 CPU s): the block characterisation failed in its first lane. benches/blocks/pulse.sp
  stopped at 9.868 ns of its 18.9 ns: "Timestep too small; ... trouble with xbias.xqb" (the bias block's
  vtt pair, an npn13G2 with the kit's self-heating node), so the bench gave no figure for any of its rows.
  The same deck had run through with the single-pair CTLE (the clean-clone CI run of commit 2006e03).
- Cause (not proven; what the trials show): a numerical stop of the kind of docs/failures/
  bias-qref-selfheating-stop.md, brought on by the new circuit. Each off pair of the CTLE left two nodes
  a side held by leakage alone: its emitters (between the input device, whose base is on the pad, and the
  off tail's collector) and its tail's emitter resistor's foot (between the off tail and the open switch).
  Scratch copies of the same pulse deck, one change each: with `option reltol=1e-4` it ran through; with a
  weak always-on nmos beside each tail switch (w 0.15 um, l 20 um, gate on vb: a trickle through every off
  pair, so that no node floats) it ran through. Nothing in the CTLE's nodes was seen to diverge before the
  stop (their voltages over the last 60 ps moved by under 1 mV).
- Fix (kept): the keeper nmos in the CTLE, l 60 um rather than 20 um: at 20 um its trickle (about 0.7 uA a
  side) let the three off pairs add 0.28 dB to the DC gain at tt, at 60 um 0.10 dB (-1.20 dB against
  -1.30 dB without keepers). An off pair's emitters now sit at 1.42 V at tt instead of 1.57 V. The pulse
  deck runs through at tt, slow, slow_cold and fast with it (scratch copies of the tt deck with each
  corner's header); the figures are in circuits/ctle.sp's header. The bench is not changed for it.
