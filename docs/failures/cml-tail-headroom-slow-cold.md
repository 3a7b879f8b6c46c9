# CML tails at slow_cold: collectors at 0.41 to 0.46 V

What was found: at slow_cold (vcc 2.375 V, -40 C) the three junctions above each latch tail (data or
hold pair at CML top level, clock pair at follower level) leave the tails' collectors low: 0.44 V in div2
and 0.46 V in demux12 at their lowest over the unit decks' runs, the sampler's master tail at 0.52 V at
its operating point (0.36 V of Vce) dipping to 0.41 V at each clock crossing, with vb at 1.078 V: a
base-collector forward bias of about +0.6 V. bias.sp's rule asks 0.45 V or more.

Why it holds (benches/unit/tail.sp at slow_cold, schematic: each tail as drawn, base on the bias rule's
vb, collector swept):
- div2's latch tail (0.31 mA at a 1.0 V collector) has lost 1 % at 0.336 V and 0.77 % at 0.44 V
  (Vbc +0.64 V); the tail transistor's fT there is 226 GHz against 251 GHz at 1.0 V (emitter held, its
  own bias): it is still in forward operation, not in saturation.
- demux12's latch tail (0.152 mA) has lost 1 % at 0.295 V and 0.38 % at 0.46 V (Vbc +0.62 V); fT 152 GHz
  against 165 GHz at 1.0 V.
- the sampler's master tail (0.635 mA) has lost 1 % at 0.640 V, 1.3 % at 0.52 V (its operating point)
  and 1.6 % at 0.41 V (Vbc +0.67 V); fT 292 GHz against 333 GHz at 1.0 V: it runs 1 to 2 % low at
  slow_cold, most at the clock crossing, where its collector dips.
A 1 to 2 % lower tail current lowers the latch swing by as much (5 mV of 250 mV a side) and slows
regeneration slightly: the blocks' unit decks at slow_cold give div2 563/569 mVppd, demux12 571 mVppd
and a 395 ps window, the sampler setup plus hold 6.6 ps (its best corner), 694 mVppd out, and the
lane's transistor runs carried their bits at slow_cold (README's results). At the other corners the
collectors sit at 0.65 V or more (the blocks' headers); there the same deck puts the 1 % point at 0.37 /
0.30 / 0.67 V (div2 / demux12 / sampler) at tt and 0.42 / 0.26 / 0.71 V at fast, so the sampler's master
tail, a compact tail (Nx=1 at 0.6 mA), runs about 1 % low at every corner.

Not changed: recovering the headroom means a lower common mode at the clock pairs (a level shift in every
follower), a smaller Re drop (a tail that drifts more with temperature, bias.sp) or a higher vcc; none is
needed for a 1 to 2 % current loss. The rule in bias.sp stays as the design target; these three tails are
the stated exceptions at slow_cold.
