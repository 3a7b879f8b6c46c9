* sampler: one of the eight 10 Gb/s data and edge samplers: an npn13G2 master-slave CML flip-flop that
*   decides on the rising edge of ckp and holds its bit for the whole 400 ps period, into a demux12.
* Ports: dp dn  data in, CML top level (high at vcc, common mode vcc - 0.15 V), cml_buf's shared bus
*        ckp ckn  clock in, emitter-follower level (common mode vcc - 0.15 V - Vbe, 400 to 600 mVppd)
*        qp qn  out, CML top level (high at vcc, common mode vcc - 0.15 V, 600 mVppd)
*        vb  the tails' base line (bias), vcc 2.5 V, vss
* Topology: master latch -> slave latch -> output buffer. A latch (sampler_latch) is three HBTs high:
*     vcc -- rppd loads -- qp/qn
*            data pair Qdp/Qdn (bases dp/dn)  |  hold pair Qhp/Qhn (bases qp/qn, crossed)   top level
*            clock pair: Qct under the data pair, Qch under the hold pair           follower level
*            tail Qtail (base vb) -- rppd Re -- vss
*   master: Qct on ckn, Qch on ckp: transparent while ckp is low, holds and regenerates while ckp is high,
*           so it decides at the rising edge of ckp.
*   slave:  Qct on ckp: transparent while ckp is high: the output moves just after ckp rises; it holds
*           while ckp is low, until the next rising edge.
*   buffer: one pair at top level (bases on the slave's outputs), rppd loads, its tail behind Rbc.
* Operating point (tt; benches/unit/run.sh sampler tt, schematic): 1.60 mA from vcc: master tail 0.595 mA,
*   slave 0.397 mA, buffer 0.605 mA. Master 507 mVppd (250 mV a side), slave 250 mV a side, output
*   605 mVppd with common mode vcc - 0.151 V. Vce at the operating point (ckp low): master data pair 0.61
*   and 0.86 V, hold pair 0.36 and 0.61, clock pair 0.88 and 1.13 (the off side), tails 0.63, buffer pair
*   0.80, buffer tail 1.17 V. Largest Vce over the 16-bit run: 1.28 V (tt), 1.39 V (fast, buffer tail).
* Sizes and why:
*   Every HBT Nx=1, the kit's smallest: the data pair is the load of the shared bus, which the JSSC 2009
*     paper budgets at 10 fF a sampler (section III-A, eq. 1). Measured at 5 GHz, a side: 12.2 fF while the
*     master is transparent, 4.5 fF while it holds (junctions and the Miller charge of Cbc x (1 + gm R);
*     docs/failures/cml-sampler-input-capacitance.md). Clock pins: 13.5 fF a side.
*   Master: 0.6 mA into 417 ohm (rppd 1 x 1.35 um): 250 mV a side switches the slave's pair fully (an HBT
*     pair needs about +-0.1 V); the current sets the regeneration time and so the aperture (a trial run
*     at 0.45 mA with the same swing: setup plus hold 12.0 ps against 8.6 ps at 0.6 mA, tt).
*   Slave: 0.4 mA into 625 ohm (rppd 1 x 2.16 um), 250 mV a side: it has the 200 ps of ckp high to pass the
*     master's decision on, and then holds it.
*   Buffer: 0.6 mA into 500 ohm (rppd 1 x 1.67 um): 300 mV a side, the contract's 600 mVppd; with its load
*     (the demux12 input 6.7 fF, the 20 fF wire, its own collectors) an RC of about 18 ps (estimate).
*     Rbc 400 ohm (rppd 1 x 1.28 um) in the tail's collector drops 0.24 V: the tail's Vce would be 1.62 V
*     at fast without it (docs/failures/cml-follower-tail-vce-fast.md).
*   Tails: npn13G2 Nx=1 on vb with rppd emitter resistors (bias.sp's compact tails, Re from simulation
*     against vb = 0.992 V at tt): 0.6 mA with 230 ohm (rppd 2 x 1.51 um), 0.4 mA with 386 ohm (2 x 2.73 um).
* Loads: a demux12 data input (the data pairs of two latches, 6.7 fF a side at tt) and a short wire,
*   estimated at 20 fF a side; the wire is not inside this block (the unit deck adds it at qp/qn).
* Setup and hold: 100 mVppd data step, 25 ps edges; criterion: the output crosses to the new value within
*   1.1 x its clock-to-Q for a well set-up step (a 10 % push-out); bisection on the data edge, times at the
*   pins (docs/failures/cml-aperture-decision-criterion.md on why the decision alone is not used).
* Corners (benches/unit/run.sh sampler CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the clock (509 mVppd), 100 ohm data source, a demux12 as the load):
*                                  tt      slow    slow_cold  fast
*   supply current (mA)            1.60    1.54    1.67       1.65
*   clock-to-Q, rise/fall (ps)     24.3/24.4  30.5/30.6  26.3/26.7  19.5/19.8
*   output (mVppd)                 605     631     694        578
*   output common mode (vcc - V)   0.151   0.158   0.173      0.144
*   setup / hold (ps)              8.8/-0.6   12.1/1.1   9.3/-2.6   6.9/-1.3
*   setup + hold (ps)              8.2     13.2    6.6        5.6
*   largest Vce (V)                1.28    1.20    1.31       1.39
*   lowest tail collector (V)      0.67    0.65    0.41       0.71
*   slow_cold: the master tail has lost 1.3 % of its current at 0.52 V and 1.6 % at 0.41 V (fT 292 GHz
*   there against 333 GHz at 1.0 V)
*   (benches/unit/tail.sp, slow_cold; docs/failures/cml-tail-headroom-slow-cold.md): it runs 1 to 2 %
*   low through each clock crossing there, which the slow_cold figures above already carry.
*   slow_cold holds the stack: three Vbe of about 0.92 V under 2.375 V leave the tails 0.36 V of Vce at the
*   operating point (collector at 0.52 V, dipping to 0.41 V at each clock crossing); the master tail's
*   ic/ib (775) stays that of its clock transistor (752), so it does not saturate, and its current holds
*   (0.626 mA). fast: the tails' emitters sit at vb - Vbe and the off sides at vcc; Rbc holds the buffer.
*   The 16-bit pattern decides without error at all four corners.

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
* slave: transparent while ckp is high; 0.4 mA, 625 ohm loads (250 mV a side)
Xs mp mn ckp ckn sp sn vb vcc vss sampler_latch rl=2.16u rew=2u rel=2.73u
* output buffer: 0.6 mA, 500 ohm loads (300 mV a side, 600 mVppd); Rbc holds the tail's Vce at fast
XQbp qn sp eb vss npn13G2 Nx=1
XQbn qp sn eb vss npn13G2 Nx=1
XRbc eb cb vss rppd w=1u l=1.28u b=0
XQbt cb vb ebt vss npn13G2 Nx=1
XRbe ebt vss vss rppd w=2u l=1.51u b=0
XRbp vcc qp vss rppd w=1u l=1.67u b=0
XRbn vcc qn vss rppd w=1u l=1.67u b=0
.ends sampler
