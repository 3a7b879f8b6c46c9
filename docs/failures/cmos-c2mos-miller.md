# c2mos: nmos pair with a pmos current-mirror load (Miller feedback onto the divider)

Third cut: the classic 5-transistor stage (nmos pair, pmos mirror, single-ended output) after the divider.

- Cause: the output-side transistor's drain swings ~0.9 V; its gate-drain capacitance, multiplied by the
  stage's gain, loads that side's divider node (Thevenin ~11 kohm). That side's swing fell to ~60% of the
  other's and its edges slowed, so rise and fall delays differed (schematic, tt, scratch deck).
- Fix: a symmetric OTA: both pair drains are diode-connected pmos loads (low swing, no Miller gain); pmos
  and nmos mirrors build the output current on a separate node (circuits/c2mos.sp, node a).
- Also tried and dropped: a resistor in parallel with each diode load, to turn the mirrors off faster; at
  5-9 kohm it took the whole pair current below |Vth| and the mirrors never conducted.
