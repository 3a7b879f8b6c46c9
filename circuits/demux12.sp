* demux12: CML 1:2 demultiplexer behind each sampler: its 2.5 Gb/s stream into two 1.25 Gb/s outputs,
*   aligned, at emitter-follower level for the c2mos converters.
* Ports: dp dn  data in, CML top level (a sampler's output: high at vcc, common mode vcc - 0.15 V)
*        ckp ckn  1.25 GHz clock from div2, emitter-follower level
*        q0p q0n q1p q1n  outputs, emitter-follower level; vb (bias), vcc 2.5 V, vss
* Bit order and timing: q0 takes the bit sampled at the falling edge of ckp (the EARLIER bit of the pair),
*   q1 the bit sampled at the next rising edge of ckp (the LATER bit). Both outputs move just after that
*   RISING edge of ckp and hold for the 800 ps period.
* Topology: five npn13G2 CML latches (demux12_latch, the sampler's latch: rppd loads; data and hold pairs
*   at top level; clock pair at follower level; tail on vb) and four emitter followers (demux12_ef):
*     path 0: a0 (transparent ckp high) -> b0 (ckp low) -> c0 (ckp high) -> followers -> q0p/q0n
*     path 1: a1 (transparent ckp low)  -> b1 (ckp high)                 -> followers -> q1p/q1n
*   a0-b0 is a flip-flop on the falling edge of ckp, a1-b1 one on the rising edge; c0 re-times path 0 to the
*   rising edge (it is transparent while b1 is). Output level: top level - Vbe of a follower at 0.12 mA.
* Operating point (tt; benches/unit/run.sh demux12 tt, schematic): 1.23 mA from vcc: five latch tails of
*   0.150 mA, four follower tails of 0.120 mA. Latches 250 mV a side; outputs 508 mVppd, common mode
*   1.58 V (vcc - 0.125 V - Vbe at 0.12 mA). Vce at the operating point: latch pairs 0.31 to 0.81 V,
*   clock pairs 0.78 to 1.13 V (the off sides), latch tails 0.63 V, followers 0.92 V, follower tails
*   1.08 V. Largest over the run: 1.26 V (tt), 1.34 V (slow_cold and fast).
* Sizes and why:
*   Latches: 0.15 mA into 1.67 kohm (rppd 1 x 6.21 um), 250 mV a side. At 2.5 Gb/s a bit lasts 400 ps; a
*     latch node of about 15 fF gives an RC of 25 ps (estimate), and the clock may move 178 ps earlier or
*     210 ps later than mid-bit at every corner (below). 250 mV a side at the output latches too: 300 mV
*     swung 681 mVppd at slow_cold, above the contract (docs/failures/cml-demux12-output-swing.md).
*   Followers: Nx=1 at 0.12 mA, each output into the c2mos input and a 50 fF wire: the falling edge is the
*     tail discharging about 60 fF, 0.25 V in about 125 ps (estimate), well inside the 800 ps bit.
*     Rc 2.5 kohm (rppd 1 x 9.46 um) in each follower tail's collector drops 0.3 V: the tail's Vce would
*     be 1.615 V at fast without it (docs/failures/cml-follower-tail-vce-fast.md).
*   Tails: npn13G2 Nx=1 with rppd emitter resistors (bias.sp's compact tails, Re from simulation against
*     vb = 0.992 V at tt): 0.15 mA with 1.25 kohm (rppd 1 x 4.60 um), 0.12 mA with 1.62 kohm (1 x 6.04 um).
*   All HBTs Nx=1: the data input (two data pairs) is 6.7 fF a side, the sampler's buffer's load; the clock
*     input (five clock transistors a side) is 33 fF a side at tt (37.8 fF at slow_cold), div2's load.
* Loads: each output pair drives a c2mos input and a wire estimated at 50 fF a side; the wire is not inside
*   this block (the unit deck adds it at the outputs, with an npn13G2 pair standing in for the c2mos).
* Corners (benches/unit/run.sh demux12 CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the clock (511 mVppd), a 600 mVppd 100 ohm data source with 25 ps edges):
*                                        tt      slow    slow_cold  fast
*   supply current (mA)                  1.23    1.22    1.24       1.24
*   ckp rising to q0 and q1 (ps)         51.7    64.5    54.8       41.6   (q0 and q1 within 0.2 ps)
*   outputs (mVppd)                      508     555     571        462
*   output common mode (V)               1.58    1.51    1.38       1.66
*   clock earlier / later than mid-bit
*     with all 16 bits right (ps)        183/212 180/215 178/217    186/210
*   largest Vce (V)                      1.26    1.20    1.34       1.34
*   lowest tail collector (V)            0.71    0.71    0.46       0.74
*   slow_cold's 0.46 V (Vbc +0.62 V): the latch tail has lost 0.38 % of its current there, 1 % at
*   0.295 V; fT 152 GHz there against 165 GHz at 1.0 V (benches/unit/tail.sp, slow_cold;
*   docs/failures/cml-tail-headroom-slow-cold.md): it holds.
*   The window is about 395 ps of the 400 ps bit; its centre lies 12 to 20 ps after mid-bit (the latches'
*   own delay from the clock pins), so the clock is best placed about 15 ps after the middle of the bit
*   at the demux12's pins. A 16-bit pattern decides without error at all four corners.
*   At t = 0 the latches that hold sit at their balanced point until data reaches them: the outputs are
*   valid from the second rising edge of ckp on.

* demux12_latch: one CML latch; transparent while ckt is high, holding while ckh is high
.subckt demux12_latch dp dn ckt ckh qp qn vb vcc vss rl=6.21u rel=4.60u
XQdp qn dp ed vss npn13G2 Nx=1
XQdn qp dn ed vss npn13G2 Nx=1
XQhp qn qp eh vss npn13G2 Nx=1
XQhn qp qn eh vss npn13G2 Nx=1
XQct ed ckt ec vss npn13G2 Nx=1
XQch eh ckh ec vss npn13G2 Nx=1
XQtail ec vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l={rel} b=0
XRlp vcc qp vss rppd w=1u l={rl} b=0
XRln vcc qn vss rppd w=1u l={rl} b=0
.ends demux12_latch

* demux12_ef: emitter follower, 0.12 mA tail; Rc drops the tail's Vce below 1.6 V at the fast corner
.subckt demux12_ef in out vb vcc vss
XQef vcc in out vss npn13G2 Nx=1
XRc out ct vss rppd w=1u l=9.46u b=0
XQt ct vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l=6.04u b=0
.ends demux12_ef

.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n vb vcc vss
* path 0: the bit sampled on the falling edge of ckp (the earlier bit of the pair)
Xa0 dp dn ckp ckn a0p a0n vb vcc vss demux12_latch rl=6.21u rel=4.60u
Xb0 a0p a0n ckn ckp b0p b0n vb vcc vss demux12_latch rl=6.21u rel=4.60u
Xc0 b0p b0n ckp ckn c0p c0n vb vcc vss demux12_latch rl=6.21u rel=4.60u
* path 1: the bit sampled on the rising edge of ckp (the later bit)
Xa1 dp dn ckn ckp a1p a1n vb vcc vss demux12_latch rl=6.21u rel=4.60u
Xb1 a1p a1n ckp ckn b1p b1n vb vcc vss demux12_latch rl=6.21u rel=4.60u
* output followers: the CML top level one Vbe down
Xf0p c0p q0p vb vcc vss demux12_ef
Xf0n c0n q0n vb vcc vss demux12_ef
Xf1p b1p q1p vb vcc vss demux12_ef
Xf1n b1n q1n vb vcc vss demux12_ef
.ends demux12
