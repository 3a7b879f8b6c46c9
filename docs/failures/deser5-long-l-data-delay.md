# deser5: delaying d with a long-channel inverter

What was tried: d must not count for a ck edge when it changes at that edge. With two L = 0.13u
inverters on d, d changing up to 25 ps after the ck pin edge still counted for it at slow (unit deck
benches/unit/deser5.sp with the realistic ck edges, schematic, scratch run). The second d inverter was given
L = 0.3u, then 0.4u, to delay d by some tens of ps.

What happened (same deck, scratch runs): the aperture (d change times that give wrong words) grew instead of
moving: at tt wrong words for d changing from 75 to 25 ps before the edge (L = 0.3u), and from 100 to 25 ps
before at tt and 150 to 25 ps before at slow (L = 0.4u; that run also had larger clock inverters, 1.5/3u,
so it is not a clean comparison), against 25 ps before to at the edge (tt) with L = 0.13u.

Cause: the long-channel inverter's slow output edge reaches the master's transmission gate as it closes;
the time d spends between the rails adds to the aperture.

Fix: two more L = 0.13u inverters on d (0.3/0.6u, then 0.6/1.2u into the master), which delay d and keep
its edge sharp: wrong words then only for d changing 75 and 50 ps before the edge at tt, and 100 to 50 ps
before at slow (25 ps grid).
