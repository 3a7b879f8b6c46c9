* div2: CML divide-by-2 of rotator 0's 2.5 GHz sampling clock into the 1.25 GHz I and Q clocks of the
*   eight demux12s (and, through a c2mos, the CMOS shift clock).
* Ports: ckp ckn  2.5 GHz clock in, emitter-follower level (from rotator 0's clkbuf, beside two samplers)
*        ip in  I out, qp qn  Q out: emitter-follower level, 1.25 GHz, Q 200 ps (90 deg) after I
*        vb (bias), vcc 2.5 V, vss
* Topology: a master-slave toggle of two npn13G2 CML latches (div2_latch, the sampler's latch: rppd loads;
*   data and hold pairs at top level; clock pair at follower level; tail on vb) and four emitter followers
*   (div2_ef). The master (transparent while ckp is high) takes the slave's output crossed over (the
*   inversion); the slave (transparent while ckp is low) takes the master's output.
*   I = the master through followers: it moves just after each rising edge of ckp.
*   Q = the slave through followers: it moves just after each falling edge of ckp, 200 ps later.
* Start-up: no reset. The slave's qn load is 1.8 % longer than its qp load (rppd l 3.03 against 2.97 um,
*   2 mV of offset): an exactly symmetric toggle has a balanced DC solution that a simulator can sit in,
*   and the offset makes the first clock edges leave it deterministically (|ip - in| reaches 0.1 V 163 to
*   199 ps after t = 0 over the corners with the 0.3 mA followers; docs/failures/cml-div2-balanced-start.md). The toggle's phase at
*   start-up is not defined by anything else: either phase is fine, the logic aligns the words.
* Operating point (tt; benches/unit/run.sh div2 tt, schematic): 1.81 mA from vcc: two latch tails of
*   0.299 mA, four follower tails of 0.30 mA. Latches 250 mV a side; outputs into their load 491 (I) and
*   497 (Q) mVppd, common mode 1.565 V. Largest Vce over the run: 1.22 V (tt), 1.33 V (fast).
*   (Before this cut, with 0.4 mA followers: 2.21 mA; 499 / 504 mVppd, 1.55 V; Vce at the operating
*   point then: latch pairs 0.56 to 0.80 V, clock pairs 0.78 to 1.02 V (the off sides), latch tails
*   0.63 V, followers 0.96 V, follower tails 1.08 V.)
* Sizes and why:
*   Latches: 0.3 mA into 833 ohm (rppd 1 x 2.97 um), 250 mV a side; each latch node carries the other
*     latch's data pair, its own hold pair and a follower's base: an RC of about 12 ps (estimate) against
*     the 200 ps half period of the input clock.
*   Followers: Nx=1 at 0.3 mA (0.4 mA before this cut). Each output drives four demux12 clock inputs
*     (33 fF a side each at tt), a 60 fF wire and, on I, a c2mos input: about 200 fF a side, which the
*     tail discharges at 1.5 V/ns; 20-80 % edges of 67 to 95 ps over the corners, against 400 ps half
*     periods (0.4 mA gave 48 to 76 ps, 0.6 mA 46 ps at tt for 0.8 mA more). Why 0.3 mA: the followers only
*     shift the level; the demux12 latches take data that holds for 400 ps, and the edges stay under a
*     quarter of the half period at every corner, for 0.1 mA a follower (0.4 mA, 1.0 mW, in the slice's
*     one div2). Trials of 0.25 mA (tt 99.6 ps edges, slow 115 ps; 1.62 mA) and 0.2 mA (tt 126 ps, 1.43 mA)
*     were left: the demux12 and the clock c2mos (this cut changes both) would take the slower edges, and
*     the clock c2mos turns them into the CMOS word clock's timing. Rc 1 kohm (rppd 2 x 7.42 um) in each
*     follower tail's collector drops 0.3 V, so that the tail's Vce stays under 1.6 V at fast
*     (docs/failures/cml-follower-tail-vce-fast.md).
*   Tails: npn13G2 Nx=1 with rppd emitter resistors (bias.sp's compact tails, Re from simulation against
*     vb = 0.992 V at tt): 0.3 mA with 550 ohm (rppd 1 x 1.87 um), latches and followers alike.
*   Clock input: two clock transistors a side, 13.3 fF a side at tt (15.3 fF at slow_cold), about what one
*     sampler's clock pins present (13.5 fF).
* Loads: as above; the wires are not inside this block (the unit deck adds 60 fF a side at each output).
* Corners (benches/unit/run.sh div2 CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the input clock (512 mVppd), eight demux12 as the load, four on I, four on Q):
*   (0.3 mA followers, this cut; the 0.4 mA followers' figures before it in brackets)
*                                        tt           slow         slow_cold    fast
*   supply current (mA)                  1.81 (2.21)  1.80 (2.16)  1.87 (2.29)  1.83 (2.26)
*   I and Q frequency (GHz)              1.250        1.250        1.250        1.250
*   I to Q (ps)                          199.2        198.9        199.1        199.4
*   ckp rising to I (ps)                 45.7 (40.5)  58.5 (52.3)  49.0 (43.6)  35.3 (31.2)
*   ckp falling to Q (ps)                44.6 (39.6)  57.3 (51.2)  47.9 (42.7)  34.5 (30.5)
*   I / Q (mVppd)                        491/497      519/525      552/558      458/463
*   I, Q common mode (V)                 1.565        1.49         1.36         1.65
*   I / Q 20-80 % edge (ps)              81/79 (61)   95/94 (76)   91/90 (68)   69/67 (49)
*   largest Vce (V)                      1.22         1.12         1.20         1.33
*   lowest tail collector (V)            0.69         0.68         0.44         0.73
*   (the runs of the tree of commit 9d91f32 with this block changed, one ngspice thread, about 75 to 100 CPU s
*   a corner). Clocked by the real rotator 0 and this cut's clkbuf (`signoff sim signoff/periodlock.toml
*   rotator --corner tt --samples 0 -j 1`, the divider chain of benches/rotator/table.sp): 68 I and 69 Q
*   edges, none bad, no divider slip, 69 good edges of the CMOS shift clock; other corners not run.
*   slow_cold's 0.44 V is below bias.sp's 0.45 V: the latch tail has lost 0.77 % of its current there
*   (1 % at 0.336 V) and its fT is 226 GHz against 251 GHz at 1.0 V (benches/unit/tail.sp, slow_cold;
*   docs/failures/cml-tail-headroom-slow-cold.md): it holds.

* div2_latch: one CML latch; transparent while ckt is high, holding while ckh is high (rln: qn's load)
.subckt div2_latch dp dn ckt ckh qp qn vb vcc vss rl=2.97u rln=2.97u rel=1.87u
XQdp qn dp ed vss npn13G2 Nx=1
XQdn qp dn ed vss npn13G2 Nx=1
XQhp qn qp eh vss npn13G2 Nx=1
XQhn qp qn eh vss npn13G2 Nx=1
XQct ed ckt ec vss npn13G2 Nx=1
XQch eh ckh ec vss npn13G2 Nx=1
XQtail ec vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l={rel} b=0
XRlp vcc qp vss rppd w=1u l={rl} b=0
XRln vcc qn vss rppd w=1u l={rln} b=0
.ends div2_latch

* div2_ef: emitter follower, 0.3 mA tail; Rc drops the tail's Vce below 1.6 V at the fast corner
.subckt div2_ef in out vb vcc vss
XQef vcc in out vss npn13G2 Nx=1
XRc out ct vss rppd w=2u l=7.42u b=0
XQt ct vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l=1.87u b=0
.ends div2_ef

.subckt div2 ckp ckn ip in qp qn vb vcc vss
* master: transparent while ckp high; its data input is the slave's output, crossed (inversion)
Xm sn sp ckp ckn mp mn vb vcc vss div2_latch
* slave: transparent while ckp is low; qn's load 1.8 % longer, for a defined start
Xs mp mn ckn ckp sp sn vb vcc vss div2_latch rln=3.03u
* followers: I from the master, Q from the slave
Xfip mp ip vb vcc vss div2_ef
Xfin mn in vb vcc vss div2_ef
Xfqp sp qp vb vcc vss div2_ef
Xfqn sn qn vb vcc vss div2_ef
.ends div2
