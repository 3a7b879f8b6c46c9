# c2mos: emitter follower into a self-biased complementary pair (starved at 1.2 V, dead at slow_cold)

First cut: npn13G2 emitter followers (vb tails, 100 uA) shifted the emitter-follower-level input down one
more Vbe, into a self-biased complementary (nmos + pmos pair) amplifier at vdd.

- Cause: the shifted common mode is vcc - 0.15 V - 2 Vbe: 0.68 V at tt but 0.43 V at slow_cold
  (2.375 V, -40 C). Two gate-source drops plus two tails do not fit in 1.14-1.2 V with Vth ~0.45-0.6 V:
  the amplifier self-biased at 20-50 uA at tt, its output moved ~400 ps after the input (design-time runs
  in a scratch deck, schematic, tt), and at slow_cold it sat at 0.4 uA and never switched.
- Fix: an npn13G2 differential pre-amplifier whose loads hang from vcc re-references the signal to vcc
  (collector common mode vcc - 0.75 V, no Vbe in it), then a 1:2 rhigh divider puts the CMOS pair at
  0.8-1.0 V at every corner, where an nmos pair with pmos loads works (circuits/c2mos.sp).
