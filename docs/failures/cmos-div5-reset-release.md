# div5: reset in the slave only lets the master through at release

- Cause: the first divider flip-flop forced its output high with nand(s, rstn) in the slave only. When
  rstn rose while the clock held the slave transparent, the slave took the master's content (the next
  state, sampled during reset) at once: the first ck5 edge came at the release, with no clock edge
  (schematic, tt, scratch deck: ck5 rose 0.3 ns after release, before any ck edge).
- Fix: reset both latches consistently: master inverter nor(m, rst) and slave output nand(s, rstn)
  (circuits/div5.sp, div5_dffs). ck5 now rises only on the first ck rising edge after release.
