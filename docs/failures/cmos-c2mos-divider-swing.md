# c2mos: rppd divider straight from the input (too little swing for the CMOS pair)

Second cut: a compensated rppd divider (ratio 0.63) from inp/inn to vss, then an nmos pair with pmos
loads.

- Cause: the divider leaves 0.19 Vppd of the 0.3 Vppd input at the pair. A MOS pair at useful current
  density needs ~0.3 Vppd to steer its current fully; at 0.19 Vppd the two sides differed by only ~40%,
  and the output node slewed at 2-4 mV/ps (delay ~450 ps, schematic, tt, scratch deck). Widening the pair
  to lower its overdrive added gate capacitance that under-compensated the divider (RC tail ~340 ps).
  The divider's DC current (~50 uA a side) also loaded the upstream emitter followers.
- Fix: gain first, in the HBT domain (npn13G2 pair, 100 uA, 4 k loads: ~0.75 Vppd), then the divider
  from the pre-amplifier's own collectors, so no DC load falls on the upstream block (circuits/c2mos.sp).
