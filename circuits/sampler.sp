* sampler: one of the eight 10 Gb/s data and edge samplers: an npn13G2 master-slave CML flip-flop that
*   decides on the rising edge of ckp and holds its bit for the whole 400 ps period, into a demux12.
* Ports: dp dn  data in, CML top level (high at vcc, common mode vcc - 0.15 V), cml_buf's shared bus
*        ckp ckn  clock in, emitter-follower level (common mode vcc - 0.15 V - Vbe, 400 to 600 mVppd)
*        qp qn  out, CML top level (high at vcc, common mode vcc - 0.125 V, 500 mVppd), the slave latch's
*               own collectors behind its 625 ohm loads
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
* No output buffer (this cut): the former third stage, one pair at top level with 500 ohm loads and its
*   tail behind Rbc (0.6 mA, 600 mVppd), only isolated the slave from the demux12 and its wire. It cost
*   0.6 mA of the sampler's 1.60 mA at tt (4.8 mA, 12 mW, for the eight samplers). Without it the slave's
*   625 ohm loads drive the demux12's data input (two latches' data pairs) and the 20 fF wire: about 17 ps
*   of RC from that load (estimate: 6.8 fF of input, 20 fF of wire; the slave's own collectors add a few
*   fF), where the buffer stage added its own 18 ps (estimate) after the slave's, so clock-to-Q fell
*   (24.3 to 21.5 ps at tt). The kickback of the demux12's clock edges through its data pairs' junctions
*   into the slave's outputs is in every figure below: the unit deck clocks its demux12 load 300 ps after
*   the sampler's edges, and the sampler bench (benches/sampler/sampler.sp) clocks the real demux12 from
*   the real div2 at the slice's phase; the 16-bit pattern decides right and setup plus hold holds. The
*   slave's current and loads stay: 250 mV a side switches a demux12 data pair fully (about +-0.1 V is
*   needed), and its RC into the new load is still inside the 200 ps of ckp high.
* Operating point (tt; benches/unit/run.sh sampler tt, schematic): 0.99 mA from vcc: master tail 0.597 mA,
*   slave 0.398 mA. Master 508 mVppd (250 mV a side), output (the slave) 499 mVppd with common mode
*   vcc - 0.124 V. Vce at the operating point (ckp low; the master's figures from before this cut, its
*   tail's read again): master data pair 0.61 and 0.86 V, hold pair 0.36 and 0.61, clock pair 0.88 and
*   1.13 (the off side), tails 0.63. Largest Vce over the 16-bit run: 1.24 V (tt), 1.31 V (slow_cold).
* Sizes and why:
*   Every HBT Nx=1, the kit's smallest: the data pair is the load of the shared bus, which the JSSC 2009
*     paper budgets at 10 fF a sampler (section III-A, eq. 1). Measured at 5 GHz, a side: 12.2 fF while the
*     master is transparent, 4.5 fF while it holds (junctions and the Miller charge of Cbc x (1 + gm R);
*     docs/failures/cml-sampler-input-capacitance.md). Clock pins: 13.5 fF a side.
*   Master: 0.6 mA into 417 ohm (rppd 1 x 1.35 um): 250 mV a side switches the slave's pair fully (an HBT
*     pair needs about +-0.1 V); the current sets the regeneration time and so the aperture (a trial run
*     at 0.45 mA with the same swing: setup plus hold 12.0 ps against 8.6 ps at 0.6 mA, tt).
*   Slave: 0.4 mA into 625 ohm (rppd 1 x 2.16 um), 250 mV a side: it has the 200 ps of ckp high to pass the
*     master's decision on, and then holds it; it is the output stage (above).
*   Tails: npn13G2 Nx=1 on vb with rppd emitter resistors (bias.sp's compact tails, Re from simulation
*     against vb = 0.992 V at tt): 0.6 mA with 230 ohm (rppd 2 x 1.51 um), 0.4 mA with 386 ohm (2 x 2.73 um).
* Loads: a demux12 data input (the data pairs of two latches, 6.7 fF a side at tt) and a short wire,
*   estimated at 20 fF a side; the wire is not inside this block (the unit deck adds it at qp/qn).
* Setup and hold: 100 mVppd data step, 25 ps edges; criterion: the output crosses to the new value within
*   1.1 x its clock-to-Q for a well set-up step (a 10 % push-out); bisection on the data edge, times at the
*   pins (docs/failures/cml-aperture-decision-criterion.md on why the decision alone is not used).
* Corners (benches/unit/run.sh sampler CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the clock (508 mVppd at tt), 100 ohm data source, a demux12 as the load; tt and
*   slow with the demux12 of the previous commit as the load (its data input is the same two Nx=1 pairs),
*   slow_cold and fast with the demux12 of this cut, committed after this block):
*                                  tt         slow       slow_cold  fast
*   supply current (mA)            0.99       0.96       1.04       1.03
*   clock-to-Q, rise/fall (ps)     21.5/21.7  26.1/26.5  23.6/23.9  17.6/17.7
*   output (mVppd)                 499        524        573        473
*   output common mode (vcc - V)   0.124      0.132      0.140      0.116
*   setup / hold (ps)              8.8/-1.0   12.4/0.8   9.1/-3.2   6.8/-1.7
*   setup + hold (ps)              7.8        13.2       5.9        5.1
*   largest Vce (V)                1.24       1.18       1.31       1.28
*   lowest tail collector (V)      0.67       0.65       0.41       0.71
*   CPU s of the run               196        196        137        155
*   With the output buffer (the previous commit's sampler, same deck): 1.60 / 1.54 / 1.67 / 1.65 mA;
*   clock-to-Q 24.3 / 30.5 / 26.3 / 19.5 ps; setup plus hold 8.2 / 13.2 / 6.6 / 5.6 ps; largest Vce 1.28 /
*   1.20 / 1.31 / 1.39 V (the buffer's tail at fast).
*   The sampler bench (`signoff sim signoff/periodlock.toml sampler --corner C`, the row sampler_aperture,
*   at most 20 ps): 15.00 ps at slow (setup 13.06, hold 1.94, tcq_ref 27.2 ps; 353 CPU s), 5.25 ps at
*   slow_cold (setup 8.23, hold -2.98, tcq_ref 24.2 ps; 42 CPU s); with the buffer, 15.00 and 6.25 ps.
*   Both with the demux12 of this cut as the load (the tree of the commit that lands it).
*   slow_cold: the master tail has lost 1.3 % of its current at 0.52 V and 1.6 % at 0.41 V (fT 292 GHz
*   there against 333 GHz at 1.0 V)
*   (benches/unit/tail.sp, slow_cold; docs/failures/cml-tail-headroom-slow-cold.md): it runs 1 to 2 %
*   low through each clock crossing there, which the slow_cold figures above already carry.
*   slow_cold holds the stack: three Vbe of about 0.92 V under 2.375 V leave the tails 0.36 V of Vce at the
*   operating point (collector at 0.52 V, dipping to 0.41 V at each clock crossing); the master tail's
*   ic/ib (775) stays that of its clock transistor (752), so it does not saturate, and its current holds
*   (0.626 mA). fast: the tails' emitters sit at vb - Vbe and the off sides at vcc.
*   The 16-bit pattern decides without error at every corner run.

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
* slave: transparent while ckp is high; 0.4 mA, 625 ohm loads (250 mV a side); its outputs are the
* sampler's, into the demux12's data input and the wire (no output buffer: header)
Xs mp mn ckp ckn qp qn vb vcc vss sampler_latch rl=2.16u rew=2u rel=2.73u
.ends sampler
