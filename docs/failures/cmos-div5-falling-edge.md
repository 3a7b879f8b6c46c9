# div5: clocking on ck falling to centre ck5 in the deser5 load window (div5 too slow for it)

- Plan: deser5 loads correctly when ck5 rises 200-925 ps after a ck rising edge (tt; 300-1000 ps at
  slow). Clocking div5 on ck falling would put ck5 at 400 ps + div5's own delay, mid-window, if that
  delay were ~150 ps.
- Cause: div5's clock-to-ck5 delay was ~350 ps at tt (clock buffer, flip-flop, three inverters into
  210 fF): on the falling edge ck5 came ~750 ps after ck rising at tt, ~170 ps from the late end, and
  div5's delay grows at slow by more than the late end moves (schematic, scratch runs).
- Fix: div5 is clocked on ck rising, with two L = 0.3u delay inverters before its output chain: ck5 rises
  492 ps after ck rising at tt and 692 ps at slow, at least 290 ps from either end of the window
  (circuits/div5.sp; benches/unit/div5.sp and benches/unit/deser5.sp).
