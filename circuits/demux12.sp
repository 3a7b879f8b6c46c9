* demux12: CML 1:2 demultiplexer behind each sampler: its 2.5 Gb/s stream into two 1.25 Gb/s outputs,
*   aligned, at emitter-follower level for the c2mos converters.
* Ports: dp dn  data in, CML top level (a sampler's output: high at vcc, common mode vcc - 0.125 V, the
*              sampler's slave latch behind 833 ohm)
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
*   rising edge (it is transparent while b1 is). Output level: top level - Vbe of a follower at 0.065 mA.
* This cut: latches 0.15 to 0.10 mA (loads 1.67 to 2.5 kohm, the same 250 mV a side) and followers 0.12 to
*   0.065 mA: 1.23 to 0.76 mA a demux12 at tt (3.8 mA, 9.4 mW, for the eight). What that costs: the
*   outputs move about 29 ps later at tt (51.7 to 80.7 ps) and 35 ps later at slow; the clock window keeps
*   its width (about 395 ps of the 400 ps bit) and its centre moves 23 to 35 ps later (below; a few ps of
*   that from the slower sampler-like source); at the deser5 pins the data come 29 to 43 ps later, which
*   the c2mos-to-deser5 budget takes from the D3/E3 setup side and gives to the D0/E0 hold side
*   (benches/unit/chain.sp; below, and circuits/deser5.sp's budget before this cut).
*   Followers kept, not removed: without them c2mos's pre-amplifier would take the top level (high at vcc);
*   its collectors sit at vcc - 0.33 V (its Rc) less up to 0.4 V of load drop, so its base-collector
*   junction would be forward-biased by up to about 0.7 V at the top level; holding Vbc near 0.3 V needs
*   its collectors no lower than about vcc - 0.3 V (no Rc, loads at 0.3 V), and then its 1:2 divider puts
*   the CMOS pair at 1.1 to 1.25 V instead of 0.8 to 1.0 V, so the divider and its speed-up capacitor
*   would be re-ratioed; and the clock c2mos, the same circuit, sits on div2's I at follower level (div2's
*   followers also drive the eight demux12 clock pairs, which need that level), so the data and clock
*   converters would part into two designs. That would save the followers' remaining 0.26 mA a demux12
*   (2.1 mA, 5.2 mW, for the eight) for a second converter and its corner runs, not done in this cut; the
*   smaller followers saved 0.22 mA a demux12 of the 0.48 mA.
* Operating point (tt; benches/unit/run.sh demux12 tt, schematic): 0.76 mA from vcc: five latch tails of
*   0.100 mA, four follower tails of 0.065 mA. Latches 250 mV a side; outputs 502 mVppd, common mode
*   1.60 V (vcc - 0.125 V - Vbe at 0.065 mA). Largest Vce over the run: 1.26 V (tt), 1.33 V (slow_cold).
* Sizes and why:
*   Latches: 0.10 mA into 2.5 kohm (rppd 1 x 9.3 um), 250 mV a side. At 2.5 Gb/s a bit lasts 400 ps; a
*     latch node of about 15 fF gives an RC of 38 ps (estimate; 25 ps at 0.15 mA), and the clock may move
*     149 ps earlier or 235 ps later than mid-bit at every corner (below). 250 mV a side at the
*     output latches too: 300 mV swung 681 mVppd at slow_cold, above the contract
*     (docs/failures/cml-demux12-output-swing.md).
*   Followers: Nx=1 at 0.065 mA, each output into the c2mos input and a 50 fF wire: the falling edge is the
*     tail discharging about 60 fF; the differential crossing comes when the falling side has gone half
*     the swing, 0.125 V in about 115 ps (estimate; about 60 ps at 0.12 mA), well inside the 800 ps bit.
*     Rc 5 kohm (rppd 1 x 18.9 um) in each follower tail's collector drops 0.32 V, as 2.5 kohm did at
*     0.12 mA: without it the tail's Vce at fast would be the 1.615 V found before
*     (docs/failures/cml-follower-tail-vce-fast.md) plus the follower's smaller Vbe at half the current
*     (about 17 mV, estimate).
*   Tails: npn13G2 Nx=1 with rppd emitter resistors on bias.sp's rule: 0.10 mA with 2.0 kohm (rppd 1 x
*     7.515 um, the bias block's own Rref at its reference density, so the tail copies iref), 0.065 mA with
*     about 3.1 kohm (rppd 1 x 12.5 um).
*   All HBTs Nx=1: the data input (two data pairs) is 6.9 fF a side at tt, the sampler's load; the clock
*     input (five clock transistors a side) is 32 fF a side at tt (37 fF at slow), div2's load.
* Loads: each output pair drives a c2mos input and a wire estimated at 50 fF a side; the wire is not inside
*   this block (the unit deck adds it at the outputs, with an npn13G2 pair standing in for the c2mos).
* Corners (benches/unit/run.sh demux12 CORNER, schematic, ngspice 45; the vb rule of bias.sp, a bench
*   emitter follower for the clock (503 mVppd at tt), a sampler-like data source: 500 mVppd behind 833 ohm
*   (the sampler's slave at 0.3 mA) with 25 ps edges and the 20 fF wire; the tree of commit 4701a2a):
*                                        tt      slow    slow_cold  fast
*   supply current (mA)                  0.76    0.76    0.75    0.76
*   ckp rising to q0 and q1 (ps)         80.7    99.9    85.5    65.3   (each within 0.2 ps)
*   outputs (mVppd)                      502     554     555     451
*   output common mode (V)               1.60    1.54    1.40    1.68
*   clock earlier / later than mid-bit
*     with all 16 bits right (ps)        155/239 149/244 149/246 161/235
*   largest Vce (V)                      1.26    1.20    1.33    1.32
*   lowest tail collector (V)            0.73    0.74    0.48    0.76
*   CPU s of the run                     107     144     85      124
*   With a 625 ohm source (the slave at 0.4 mA; commit 37fb1cb): the same currents, levels and Vce;
*   80.5 / 99.8 / 85.5 / 65.1 ps; window 160/235, 154/239, 153/241, 165/231 ps.
*   Before this cut (0.15 mA latches, 0.12 mA followers; a 600 mVppd 100 ohm data source): 1.23 / 1.22 /
*   1.24 / 1.24 mA; 51.7 / 64.5 / 54.8 / 41.6 ps; window 183/212, 180/215, 178/217, 186/210 ps; largest
*   Vce 1.26 / 1.20 / 1.34 / 1.34 V.
*   slow_cold's lowest tail collector, 0.48 V (Vbc +0.60 V), lies above the 0.46 V at which the tail deck
*   (benches/unit/tail.sp, slow_cold, a 0.15 mA tail; docs/failures/cml-tail-headroom-slow-cold.md) found
*   0.38 % of the current lost (1 % at 0.295 V); that deck was not rerun at 0.10 mA.
*   The window is about 395 ps of the 400 ps bit; its centre lies 37 to 49 ps after mid-bit (12 to 20 ps
*   before this cut: the latches' own delay from the clock pins), so the clock is best placed about that
*   far after the middle of the bit at the demux12's pins. A 16-bit pattern decides without error at every corner run.
* The c2mos-to-deser5 budget with this demux12 and the sampler of this cut (chained deck
*   benches/unit/chain.sp, schematic, the sampler-like sources at the new sampler's 500 mVppd behind 625 ohm
*   and its clock-to-Q; vdd 5 % low at tt and fast, as in circuits/deser5.sp's budget; "margin": available
*   less deser5's own setup or hold need from that budget, 63/6, 63/28, 66/35 and 54/-1 ps; a stream's
*   two deser5 within 1 ps of each other):
*                                     tt@1.14     slow        slow_cold   fast@1.14
*   D3/E3 setup available (ps)        156 (191)   146 (189)   157 (194)   163 (192)
*   D3/E3 setup margin (ps)           93          83          91          109
*   D0/E0 hold available (ps)         241 (206)   252 (210)   229 (192)   232 (203)
*   D0/E0 hold margin (ps)            235         224         194         233
*   D1,D2,E1,E2 setup available (ps)  355         346         357         363
*   D1,D2,E1,E2 hold available (ps)   442         452         429         432
*   chain words wrong / checked       0/18        0/18        0/18        0/18
*   shift clock duty at deser5 (%)    49.7        50.1        48.3        49.6
*   CPU s of the run                  429         513         543         494
*   (in brackets: the budget's figures before this cut). The table's runs had the sampler with its slave
*   at 0.4 mA (clock-to-Q 21.5 / 26.1 / 23.6 / 17.6 ps); with the slave at 0.3 mA (27.7 / 33.7 / 30.6 /
*   22.9 ps, circuits/sampler.sp) the chain deck at slow gave the same within 0.1 ps (D3/E3 setup
*   available 146, D0/E0 hold available 252 ps, 0 of 18 words wrong; 497 CPU s): the demux12 re-times
*   its data to its own clock, so the sampler's clock-to-Q only moves the data inside its window. The
*   data reach the deser5 pins 29 to 43 ps later: the demux12's extra 24 to 35 ps (its unit deck) and a
*   few ps more in the data c2mos (its unit deck: 303/306 ps at tt,
*   393/393 ps at slow, against 299/302 and 388/388 before, its input now from the 0.065 mA followers);
*   the binding side, D3/E3 setup, keeps 83 ps or more. The clock c2mos and the shift clock are not
*   changed here (div2 and its followers are not part of this change).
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

* demux12_ef: emitter follower, 0.06 mA tail; Rc drops the tail's Vce below 1.6 V at the fast corner
.subckt demux12_ef in out vb vcc vss
XQef vcc in out vss npn13G2 Nx=1
XRc out ct vss rppd w=1u l=18.9u b=0
XQt ct vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l=12.5u b=0
.ends demux12_ef

.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n vb vcc vss
* path 0: the bit sampled on the falling edge of ckp (the earlier bit of the pair)
Xa0 dp dn ckp ckn a0p a0n vb vcc vss demux12_latch rl=9.3u rel=7.515u
Xb0 a0p a0n ckn ckp b0p b0n vb vcc vss demux12_latch rl=9.3u rel=7.515u
Xc0 b0p b0n ckp ckn c0p c0n vb vcc vss demux12_latch rl=9.3u rel=7.515u
* path 1: the bit sampled on the rising edge of ckp (the later bit)
Xa1 dp dn ckn ckp a1p a1n vb vcc vss demux12_latch rl=9.3u rel=7.515u
Xb1 a1p a1n ckp ckn b1p b1n vb vcc vss demux12_latch rl=9.3u rel=7.515u
* output followers: the CML top level one Vbe down
Xf0p c0p q0p vb vcc vss demux12_ef
Xf0n c0n q0n vb vcc vss demux12_ef
Xf1p b1p q1p vb vcc vss demux12_ef
Xf1n b1n q1n vb vcc vss demux12_ef
.ends demux12
