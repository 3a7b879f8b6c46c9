# CML loads in rsil move the levels by -31 % to +42 % over the corners

- First plan: rsil loads for the CTLE (and the CML blocks), tails on vb.
- Cause: the tails hold their current over the corners (rppd ratio to the reference in bias), so a
  load's drop I x R follows the load resistor alone. rsil has a 3100 ppm/K TC on top of +-14 % at
  wcs/bcs: the 50 ohm rsil termination of rx_term (benches/unit/rx_term.sp, r_term_side) is 50.0 ohm at
  tt, 45.4 at slow_cold, 71.1 at slow (105 C) and 34.5 at fast (-40 C). CML swings and common modes on
  rsil loads would move by -31 % to +42 %: a 0.3 V swing would become 0.43 V at slow.
- With rppd loads (TC 170 ppm/K) the CTLE's drop I x Rl (benches/unit/ctle.sp, vcc_minus_out_cm) is
  0.200 V tt, 0.218 slow_cold, 0.221 slow, 0.181 fast: within +-10 %.
- Fix: rppd for every CML load, degeneration and bias resistor (ctle, cml_buf, bias). The termination
  stays rsil as the specification asks ("a 100 ohm rsil termination"); rx_term's header gives its spread
  (34.5 to 71.1 ohm a side, return loss 12 to 16 dB at 5 GHz).
- The same holds for every block with tails on vb: loads in rppd keep the levels of interfaces.md.
