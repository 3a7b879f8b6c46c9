* sampler: one of the eight 10 Gb/s data and edge samplers: an npn13G2 master-slave CML flip-flop that
*   decides on the rising edge of ckp and holds its bit for the whole 400 ps period, into a demux12.
*   Drawn: layout/sampler.py (floorplan, wiring and current densities in its header; signoff/sampler.toml).
* Ports: dp dn  data in, CML top level (high at vcc, common mode vcc - 0.15 V), cml_buf's shared bus
*        ckp ckn  clock in, emitter-follower level (common mode vcc - 0.15 V - Vbe, 400 to 600 mVppd)
*        qp qn  out, CML top level (high at vcc, common mode vcc - 0.125 V, 500 mVppd), the slave latch's
*               own collectors behind its 833 ohm loads
*        vb  the tails' base line (bias), vcc 2.5 V, vss
* Topology: master latch -> slave latch, the slave driving the demux12 directly. A latch (sampler_latch) is
*   three HBTs high:
*     vcc -- rppd loads -- qp/qn
*            data pair Qdp/Qdn (bases dp/dn)  |  hold pair Qhp/Qhn (bases qp/qn, crossed)   top level
*            clock pair: Qct under the data pair, Qch under the hold pair           follower level
*            tail Qtail (base vb) -- rppd Re -- vss
*   master: Qct on ckn, Qch on ckp: transparent while ckp is low, holds and regenerates while ckp is high,
*           so it decides at the rising edge of ckp.
*   slave:  Qct on ckp: transparent while ckp is high: the output moves just after ckp rises; it holds
*           while ckp is low, until the next rising edge.
* This cut, two steps (unit deck figures below; schematic):
*   1. No output buffer: the former third stage, one pair at top level with 500 ohm loads and its tail
*      behind Rbc (0.6 mA, 600 mVppd), only isolated the slave from the demux12 and its wire; it cost
*      0.6 mA of the sampler's 1.60 mA at tt (4.8 mA, 12 mW, for the eight samplers). Without it the
*      slave's loads drive the demux12's data input (two latches' data pairs, 6.8 fF) and the 20 fF wire.
*      With the slave as it was (0.4 mA, 625 ohm: about 17 ps of RC from that load, estimate) the sampler
*      took 0.99 mA at tt, clock-to-Q fell from 24.3 to 21.5 ps (the buffer stage had added its own
*      18 ps, estimate), and setup plus hold was 7.8 / 13.2 / 5.9 / 5.1 ps at tt / slow / slow_cold / fast
*      (unit deck), 15.00 ps at slow and 5.25 ps at slow_cold in the sampler bench (the tree of commit
*      5b8411f).
*   2. Slave 0.4 to 0.3 mA, loads 625 to 833 ohm (the same 250 mV a side): about 22 ps of RC into the
*      demux12 and the wire (estimate), still well inside the 200 ps of ckp high in which it passes the
*      master's decision on; 0.1 mA less a sampler (0.8 mA, 2 mW, for the eight). Clock-to-Q grows by
*      5 to 8 ps (27.7 ps at tt). 250 mV a side still switches a demux12 data pair fully (about +-0.1 V is
*      needed). Setup plus hold by the push-out criterion fell (10.00 ps at slow in the sampler bench,
*      15.00 before): its deadline is 1.1 x clock-to-Q, which grew with the slower output stage; the
*      decision-only figures of the unit deck, which do not depend on the output's speed, are about the
*      same (setup_dec + hold_dec 2.2 ps at slow, 2.5 ps before; 2.1 ps at tt, 2.3 before): the master,
*      which sets the aperture, is unchanged.
*   The kickback of the demux12's clock edges through its data pairs' junctions into the slave's outputs
*   is in every figure below: the unit deck clocks its demux12 load 300 ps after the sampler's edges, and
*   the sampler bench (benches/sampler/sampler.sp) clocks the real demux12 from the real div2 at the
*   slice's phase; the 16-bit pattern decides right at every corner.
* Operating point (tt; benches/unit/run.sh sampler tt, schematic): 0.90 mA from vcc: master tail 0.597 mA,
*   slave 0.303 mA. Master 508 mVppd (250 mV a side), output (the slave) 502 mVppd with common mode
*   vcc - 0.126 V. Vce at the operating point (ckp low; the master's figures from before this cut, its
*   tail's read again): master data pair 0.61 and 0.86 V, hold pair 0.36 and 0.61, clock pair 0.88 and
*   1.13 (the off side), tails 0.63. Largest Vce over the 16-bit run: 1.24 V (tt), 1.32 V (slow_cold).
* Sizes and why:
*   Every HBT Nx=1, the kit's smallest: the data pair is the load of the shared bus, which the JSSC 2009
*     paper budgets at 10 fF a sampler (section III-A, eq. 1). Measured at 5 GHz, a side: 12.2 fF while the
*     master is transparent, 4.5 fF while it holds (junctions and the Miller charge of Cbc x (1 + gm R);
*     docs/failures/cml-sampler-input-capacitance.md). Clock pins: 13.5 fF a side.
*   Master: 0.6 mA into 417 ohm (rppd 1 x 1.35 um): 250 mV a side switches the slave's pair fully (an HBT
*     pair needs about +-0.1 V); the current sets the regeneration time and so the aperture (a trial run
*     at 0.45 mA with the same swing: setup plus hold 12.0 ps against 8.6 ps at 0.6 mA, tt).
*   Slave: 0.3 mA into 833 ohm (rppd 1 x 2.97 um), 250 mV a side: it has the 200 ps of ckp high to pass the
*     master's decision on, and then holds it; it is the output stage (above).
*   Tails: npn13G2 Nx=1 on vb with rppd emitter resistors (bias.sp's compact tails, Re from simulation
*     against vb = 0.992 V at tt): 0.6 mA with 230 ohm (rppd 2 x 1.51 um), 0.3 mA with about 540 ohm
*     (2 x 3.93 um; 0.303 mA at tt).
* Loads: a demux12 data input (the data pairs of two latches, 6.8 fF a side at tt) and a short wire,
*   estimated at 20 fF a side; the wire is not inside this block (the unit deck adds it at qp/qn).
* Setup and hold: 100 mVppd data step, 25 ps edges; criterion: the output crosses to the new value within
*   1.1 x its clock-to-Q for a well set-up step (a 10 % push-out); bisection on the data edge, times at the
*   pins (docs/failures/cml-aperture-decision-criterion.md on why the decision alone is not used).
* Corners (benches/unit/run.sh sampler CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the clock (508 mVppd at tt), 100 ohm data source, the demux12 of this cut as the
*   load; the tree of the commit that adds this table):
*                                  tt         slow       slow_cold  fast
*   supply current (mA)            0.90       0.87       0.94       0.93
*   clock-to-Q, rise/fall (ps)     27.7/28.2  33.7/34.4  30.6/31.2  22.9/23.1
*   output (mVppd)                 502        526        572        473
*   output common mode (vcc - V)   0.126      0.135      0.141      0.117
*   setup / hold (ps)              7.3/-2.1   10.0/-0.9  8.0/-3.9   5.9/-2.3
*   setup + hold (ps)              5.3        9.0        4.1        3.7
*   largest Vce (V)                1.24       1.19       1.32       1.29
*   lowest tail collector (V)      0.67       0.65       0.41       0.71
*   CPU s of the run               167        207        179        155
*   With the output buffer (the sampler before this cut, same deck): 1.60 / 1.54 / 1.67 / 1.65 mA;
*   clock-to-Q 24.3 / 30.5 / 26.3 / 19.5 ps; setup plus hold 8.2 / 13.2 / 6.6 / 5.6 ps; largest Vce 1.28 /
*   1.20 / 1.31 / 1.39 V (the buffer's tail at fast).
*   The sampler bench (`signoff sim signoff/periodlock.toml sampler --corner C`, the row sampler_aperture,
*   at most 20 ps; this tree): 10.00 ps at slow (setup 10.27, hold -0.26, tcq_ref 34.6 ps; 341 CPU s),
*   3.25 ps at slow_cold (setup 7.21, hold -3.96, tcq_ref 31.1 ps; 53 CPU s); 15.00 and 6.25 ps with the
*   buffer. No planted fault patches this file: every bench simulates the drawn sampler's extraction, which
*   a patch here would not reach (the circuit fault of signoff/periodlock.toml is in circuits/clkbuf.sp).
*   slow_cold: the master tail has lost 1.3 % of its current at 0.52 V and 1.6 % at 0.41 V (fT 292 GHz
*   there against 333 GHz at 1.0 V)
*   (benches/unit/tail.sp, slow_cold; docs/failures/cml-tail-headroom-slow-cold.md): it runs 1 to 2 %
*   low through each clock crossing there, which the slow_cold figures above already carry.
*   slow_cold holds the stack: three Vbe of about 0.92 V under 2.375 V leave the tails 0.36 V of Vce at the
*   operating point (collector at 0.52 V, dipping to 0.41 V at each clock crossing); the master tail's
*   ic/ib (775) stays that of its clock transistor (752), so it does not saturate, and its current holds
*   (0.626 mA). fast: the tails' emitters sit at vb - Vbe and the off sides at vcc.
*   The 16-bit pattern decides without error at every corner.

* sampler_latch: one CML latch; transparent while ckt is high, holding while ckh is high
.subckt sampler_latch dp dn ckt ckh qp qn vb vcc vss rl=1.35u rew=2u rel=1.51u
XQdp qn dp ed vss npn13G2 Nx=1
XQdn qp dn ed vss npn13G2 Nx=1
XQhp qn qp eh vss npn13G2 Nx=1
XQhn qp qn eh vss npn13G2 Nx=1
XQct ed ckt ec vss npn13G2 Nx=1
XQch eh ckh ec vss npn13G2 Nx=1
XQtail ec vb et vss npn13G2 Nx=1
XRe et vss vss rppd w={rew} l={rel} b=0
XRlp vcc qp vss rppd w=1u l={rl} b=0
XRln vcc qn vss rppd w=1u l={rl} b=0
.ends sampler_latch

.subckt sampler dp dn ckp ckn qp qn vb vcc vss
* master: transparent while ckn is high; 0.6 mA, 417 ohm loads (250 mV a side)
Xm dp dn ckn ckp mp mn vb vcc vss sampler_latch rl=1.35u rew=2u rel=1.51u
* slave: transparent while ckp is high; 0.3 mA, 833 ohm loads (250 mV a side); its outputs are the
* sampler's, into the demux12's data input and the wire (no output buffer: header)
Xs mp mn ckp ckn qp qn vb vcc vss sampler_latch rl=2.97u rew=2u rel=3.93u
.ends sampler
