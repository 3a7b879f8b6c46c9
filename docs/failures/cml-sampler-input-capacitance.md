# Sampler data input: 12 fF a side while transparent, lowering the current did not help

The JSSC 2009 sampler budgets 10 fF a sampler on the shared data bus (section III-A, eq. 1). The
first-cut master latch (0.6 mA, 417 ohm, 250 mV a side, npn13G2 Nx=1 data pair) measured 12.2 fF a side
while transparent and 4.5 fF while holding (benches/unit/run.sh sampler tt, schematic, ac at 5 GHz,
pair balanced).

Tried (trial runs at tt, not kept): 0.45 mA with 556 ohm (same swing): 12.0 fF, and setup plus hold
rose from 8.6 to 12.0 ps; 0.6 mA with 333 ohm (200 mV a side): 11.1 fF, setup plus hold 10.2 ps.
Cause: the diffusion part is small at these currents (an Nx=1 device at 0.3 mA measures 6.5 fF with
Vbe on, 4.1 fF with it off: the junctions are most of it) and the rest is the Miller charge of the
base-collector capacitance times (1 + gm R), and gm R = swing / (2 Vt) does not depend on the current.

Kept: 0.6 mA, 250 mV a side. The bus sees 12 fF a side for the half period while a sampler is
transparent and 4.5 fF for the other half, about 8 fF on average; Nx=1 is the kit's smallest device.
