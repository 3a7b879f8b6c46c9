# deser5 unit deck: the corner told from vdd, so fast took tt's clock edges

Cause: benches/unit/deser5.sp picked its ck and ck5 edges with `vdd < 1.19`: slow and slow_cold
(vdd 1.14 V) got the slow edges, and every other vdd the tt edges, fast (vdd 1.26 V) included. The fast
corner's figures (ck5 window 150..925 ps, d counted 75 ps before the edge) were measured with edges
slower than the fast c2mos and div5 deliver. A deck cannot tell slow from slow_cold by vdd either, and a
run at tt with vdd 5 % low would have taken the slow edges.

Fix: benches/unit/run.sh writes the corner's number into every unit deck's header (`.param cnr`: 0 tt,
1 slow, 2 slow_cold, 3 fast), and a deck picks corner-dependent stimulus by it (deser5: ck 0-100 % edges
120 ps tt, 195 ps slow and slow_cold, 90 ps fast; ck5 125, 190, 95 ps). `VDD=1.14 benches/unit/run.sh
NAME tt` runs a corner with vdd changed and keeps that corner's stimulus.
