* clkbuf: CML clock buffer from a rotator to its two samplers' clock inputs (and div2's, for rotator 0):
*   limits the interpolated clock and moves it to the emitter-follower level the samplers' clock pairs need.
*
* Topology: inp/inn (CML top level, from the rotator) -> limiting npn13G2 pair, rppd loads to vcc, one
*   tail on vb (Nx=8, 0.8 mA) under a 240 ohm rppd -> gp/gn (CML top level: high at vcc, 0.27 V a side)
*   -> emitter followers (npn13G2 Nx=1, collectors at vcc), each with a tail on vb (Nx=6, 0.6 mA) under a
*   400 ohm rppd -> outp/outn at the emitter-follower level, plus 40 fF a side of wire estimate.
*   Stack: load / pair / 240 ohm / tail; follower / 400 ohm / tail.
* "Regulated output common mode", as built: the output CM is vcc - I x Rl / 2 - Vbe(follower) = vcc -
*   0.135 V - Vbe, so it tracks Vbe as the samplers' clock pairs do, and the swing is I x Rl, the tail
*   (iref through the bias block's rppd ratio) times the rppd load: +-10 % over the corners. The input's DC
*   offset is passed at the pair's DC gain (limiting, so the duty error it makes is the input offset over
*   the input slope). The reference's clock buffer cuts that DC gain by capacitive emitter degeneration;
*   tried here, it moved the interpolated phases by up to 6 ps from code to code and was taken out
*   (docs/failures/rotator-clkbuf-capacitive-degeneration.md). The duty cycle is then set by the pair's
*   and the loads' symmetry: 50.00 % in the unit deck at every corner (no mismatch run yet).
* Operating point (tt, benches/unit/clkbuf.sp, schematic): 1.98 mA from vcc (0.8 mA pair, 2 x 0.6 mA
*   followers). Input CM 2.35 V (vcc - 0.15). Output CM 1.517 V, 547 mVppd, 28.7 ps 20-80 % differential
*   edges, duty 50.00 %, delay 12.5 ps, into two real samplers (data static) and 20 fF a side for div2.
*   Largest Vce over the transient 1.23 V (tt), 1.36 V (fast, the followers' at vcc - out).
* Sizes and why:
*   pair Nx=1 (0.8 mA when switched: fT ~280 GHz), the least load on the rotator's summing node.
*   loads rppd w=4u l=4.96u (337 ohm): 0.8 mA x 337 ohm = 0.27 V a side, 547 mVppd at tt, so that the
*     rppd spread (+-10 %) keeps 400 to 600 mVppd at every corner (497 fast, 598 slow_cold).
*   tail Nx=8, Re rppd w=8u l=7.515u (250 ohm): the bias rule (100 uA per Nx, 0.2 V / I).
*   240 ohm between the pair's emitters and the tail (0.19 V): the pair's emitters reach vcc - Vbe =
*     1.72 V at fast, which would put the tail at Vce 1.54 V; with it, below 1.4 V.
*   followers Nx=1 at 0.6 mA; tails Nx=6, Re rppd w=6u l=7.515u (333 ohm, the rule); 0.6 mA into ~100 fF a
*     side (two samplers ~20 fF each, div2 20 fF, 40 fF wire) gives the falling side 6 mV/ps, so 23 to 36
*     ps differential 20-80 % edges over the corners; 400 ohm (0.24 V) under each follower keeps its tail's
*     Vce below 1.6 V at fast (1.74 V of output high at fast without it would leave 1.56 V).
* Loads: data samplers or edge samplers 2 x (ckp, ckn) crossed (one on ckp rising, one on ckn rising);
*   rotator 0's buffer also drives div2's clock input. Wire to them: 40 fF a side (plain C, until layout).
* Corners (unit deck, CM / swing / edges / largest Vce): slow_cold 1.319 V / 598 mVppd / 29.1 ps / 1.22 V;
*   fast 1.613 V / 497 mVppd / 22.9 ps / 1.36 V; slow 1.432 V / 597 mVppd / 35.8 ps / 1.12 V.
*   The output CM is the contract's vcc - 0.15 V - Vbe at each corner; at slow_cold that is 1.32 V, which
*   leaves a three-high sampler's tail little collector voltage (see the sampler's own deck).
.subckt clkbuf inp inn outp outn vb vcc vss
* limiting pair, one tail under a headroom resistor
XRlp vcc gp vss rppd w=4u l=4.96u b=0
XRln vcc gn vss rppd w=4u l=4.96u b=0
XQip gn inp e1 vss npn13G2 Nx=1
XQin gp inn e1 vss npn13G2 Nx=1
XRs e1 c1 vss rppd w=2u l=1.6u b=0
XQt c1 vb et vss npn13G2 Nx=8
XRe et vss vss rppd w=8u l=7.515u b=0
* emitter followers
XQfp vcc gp outp vss npn13G2 Nx=1
XQfn vcc gn outn vss npn13G2 Nx=1
XRsp outp cfp vss rppd w=1u l=1.3u b=0
XRsn outn cfn vss rppd w=1u l=1.3u b=0
XQtp cfp vb etp vss npn13G2 Nx=6
XQtn cfn vb etn vss npn13G2 Nx=6
XRep etp vss vss rppd w=6u l=7.515u b=0
XRen etn vss vss rppd w=6u l=7.515u b=0
* wire estimate to the samplers (plain C, until layout)
Cw_p outp vss 40f
Cw_n outn vss 40f
.ends clkbuf
