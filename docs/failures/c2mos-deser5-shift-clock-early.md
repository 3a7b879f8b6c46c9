# c2mos to deser5: the shift clock sat early for the D3/E3 streams

What was found: the header figures put the D3/E3 streams (demux12 on /Q, moving 600 ps after I) 180 to
199 ps ahead of the shift clock at the deser5 pins against a need of 75 to 125 ps, and the D0/E0 streams
about 235 ps clear of it on the hold side. The chained deck (benches/unit/chain.sp: div2 at the slice's
load, demux12 at its three clock phases fed by sampler-like sources, the data and clock c2mos, deser5 and
div5; schematic, tt, vdd 1.2 V) measured it: D3 changes 184 ps before the shift clock's rising edge at the
deser5 pins, D0 changes 212 ps after it, D1 384 / 413 ps. With the deser5 of commit a962e71 (its unit deck
at tt: d counted for an edge when it changed 100 ps or more before it, for the next edge from 25 ps
before it) that left 84 ps of setup margin on D3 against 237 ps of hold margin on D0; with its
slow and slow_cold figures (125 ps before, 25 ps before) against the chained deck's pin timing there
(D3 189 and 194 ps, D0 210 and 192 ps) it left 64 and 69 ps of setup margin against 235 and 217 ps of
hold margin.

Cause: the streams' transitions straddle the shift clock's edge by about 200 ps on either side, but deser5's
window of uncertainty sat 62 ps before the edge: its d input had been delayed by two extra inverters so
that data changing at the edge counted for the next one, a need taken from the block alone.

Fix: two more inverters (0.4/0.8u) in deser5's clock path after the pin inverter, so that its internal
shift clock, and with it the d window, comes later; the ck5 window moves later by the same amount, which
the ck5 placement needed as well (docs/failures/div5-ck5-window-corners.md). Four were tried first: at
slow_cold (deser5 unit deck) d then counted for an edge up to 9 ps after it and for the next one only from
112 ps after it, which against the 192 ps of D0 hold left 80 ps, less than the two inverters' 128 ps
of setup on D3 (the two-inverter window: d counted when it changed 66 ps before the edge, for the next
edge from 35 ps after it). Not chosen: the shift clock
from div2's Q (200 ps later, which takes the D0 hold side to about 12 ps); a delay inside the c2mos (one
cell serves the clock and all sixteen data streams); removing d's two extra inverters (moves the d window
but not the ck5 window). The budget at every corner with vdd 5 % low is in the header of
circuits/deser5.sp.
