# Drawn sampler: the first DRC run of the layout script

Symptom: the first GDS of layout/sampler.py failed the kit's KLayout deck (`signoff run signoff/sampler.toml
--only drc,lvs,pex`) on one rule, M2.d (least Metal2 area 0.144 um2), six times: at the vb stack on each
tail's base bar, (0, 6.46) and its mirror in the slave, and at the stacks on the four data pairs' base bars
(x -+ 13.6). LVS matched at the first run (20 devices, 9 ports).

Cause: each of those stacks goes from a base bar (Metal1) up to Metal3 or Metal5 through a Metal2 pad of
0.4 x 0.2 um (0.08 um2), kept 0.2 um tall so that it stays 0.255 um below the npn13G2's emitter box
(Metal2); standing alone between Via1 and Via2, the pad is a polygon of its own.

Fix: those pads drawn 0.8 x 0.2 um (0.16 um2), wide along the bar and no taller. Then zero errors (the same
command, 10 s), and LVS passed again.
