* slice: the periodlock receive CDR slice: hierarchy (the leaf blocks of circuits/ wired as drawn) and the
*   estimated loads of the wires between them.
*
*  pads - rx_term - ctle - cml_buf -+- sampler D0..D3 - demux12 - c2mos - deser5 -> d0..d39
*                                   +- sampler E0..E3 - demux12 - c2mos - deser5 -> e0..e39
*  phases - rotator 0..3 - clkbuf 0..3 - sampler clocks;  clkbuf 0 - div2 - demux clocks (I, Q)
*  div2 I - c2mos - deser5 shift clock and div5 - ck5 = ck250 (the 250 MHz word clock)
*
* Sampling clocks: rotator r sits at code c + 8 r. Rotator 0 clocks data samplers 0 (ck0p) and 2 (ck0n);
* rotator 2 data 1 (ck2p) and 3 (ck2n); rotator 1 edge 0 (ck1p) and 2 (ck1n); rotator 3 edge 1 (ck3p) and
* 3 (ck3n). Taking ck0p's rising edge as time 0, sampler Dj decides at 100 j ps and Ej at 50 + 100 j ps
* (mod 400 ps), and each sampler's output holds its bit for 400 ps from just after its edge.
*
* Demux clocks: div2 divides clkbuf 0's clock; I moves on ck0p's rising edges (0 and 400 ps mod 800 ps), Q on
* ck0n's (200 and 600 ps). Each demux12 samples its 2.5 Gb/s input on both edges of its 1.25 GHz clock, so it
* takes the clock whose edges fall nearest the middle of its sampler's bit (at least 100 ps from either end):
*   D0, E0: Q (edges 200/600)   D1, D2, E1, E2: I (0/400)   D3, E3: Q
* and its polarity so that its pair of bits comes from the same 800 ps group of eight bits, [-400, 400) ps
* for data and [-350, 450) ps for edges: D0, E0 take (Q, /Q) and move at 200 ps; D1, D2, E1, E2 take (/I, I)
* and move at 400 ps; D3, E3 take (/Q, Q) and move at 600 ps. The CMOS shift clock is div2's I through a
* c2mos, whose rising edge (at 800 ps plus the converter's delay) falls where all sixteen pairs are valid.
*
* Output order: a demux12's q0 holds the earlier bit of its pair, q1 the later; a deser5's q0 holds the oldest
* of its five. So data bit n of a 40-bit word (n = 0 first in time) is deser5 (Dj, q0 or q1) output qi with
* n = 8 i + 4 h + j (h = 0 for q0, 1 for q1), and likewise for the edges e0..e39.
*
* Bias: one bias block makes vb for every npn13G2 tail and vtt for the termination.
* CTLE peaking: pk1..pk3 from the logic (ctle_o), a thermometer code of the setting 0..3 (circuits/ctle.sp).
* Wire loads (estimates until layout, plain C to vss): ctle, clkbuf and rotator carry the wires they drive
* inside their own files; the nets between the other blocks carry theirs here, at the figures each driving
* block's header states and its unit deck adds as a bench C: the data bus 80 fF a side (cml_buf), each
* sampler output 20 fF a side (sampler), each div2 output 60 fF (div2), each demux12 output 50 fF (demux12),
* each data c2mos output 10 fF (c2mos, into its deser5), the shift clock cks 150 fF (the clock c2mos, into
* 16 deser5 and div5) and the word clock ck250 150 fF (div5, into 16 deser5 and the logic's input).
* The wires between blocks stay estimates (no top level is drawn); the eight samplers' own wiring, inside
* each block, comes from the extraction of the drawn sampler (layout/sampler.py), as the rotators' does.
.subckt slice padp padn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ r0sa0 r0sa1 r0sa2 r0sa3 r0sb0 r0sb1 r0sb2 r0sb3 r0t0 r0t1 r0t2 r0t3 r0t4 r0t5 r0t6 r0t7
+ r1sa0 r1sa1 r1sa2 r1sa3 r1sb0 r1sb1 r1sb2 r1sb3 r1t0 r1t1 r1t2 r1t3 r1t4 r1t5 r1t6 r1t7
+ r2sa0 r2sa1 r2sa2 r2sa3 r2sb0 r2sb1 r2sb2 r2sb3 r2t0 r2t1 r2t2 r2t3 r2t4 r2t5 r2t6 r2t7
+ r3sa0 r3sa1 r3sa2 r3sa3 r3sb0 r3sb1 r3sb2 r3sb3 r3t0 r3t1 r3t2 r3t3 r3t4 r3t5 r3t6 r3t7
+ iref rstn pk1 pk2 pk3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39
+ ck250 vcc vdd vss

* bias and receive front end
Xbias iref vb vtt vcc vdd vss bias
Xterm padp padn vtt vcc vss rx_term
Xctle padp padn ctp ctn pk1 pk2 pk3 vb vcc vdd vss ctle
Xbuf ctp ctn dbp dbn vb vcc vss cml_buf

* rotators and their clock buffers
Xrot0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n r0sa0 r0sa1 r0sa2 r0sa3 r0sb0 r0sb1 r0sb2 r0sb3
+ r0t0 r0t1 r0t2 r0t3 r0t4 r0t5 r0t6 r0t7 ro0p ro0n vb vcc vdd vss rotator
Xrot1 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n r1sa0 r1sa1 r1sa2 r1sa3 r1sb0 r1sb1 r1sb2 r1sb3
+ r1t0 r1t1 r1t2 r1t3 r1t4 r1t5 r1t6 r1t7 ro1p ro1n vb vcc vdd vss rotator
Xrot2 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n r2sa0 r2sa1 r2sa2 r2sa3 r2sb0 r2sb1 r2sb2 r2sb3
+ r2t0 r2t1 r2t2 r2t3 r2t4 r2t5 r2t6 r2t7 ro2p ro2n vb vcc vdd vss rotator
Xrot3 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n r3sa0 r3sa1 r3sa2 r3sa3 r3sb0 r3sb1 r3sb2 r3sb3
+ r3t0 r3t1 r3t2 r3t3 r3t4 r3t5 r3t6 r3t7 ro3p ro3n vb vcc vdd vss rotator
Xcb0 ro0p ro0n ck0p ck0n vb vcc vss clkbuf
Xcb1 ro1p ro1n ck1p ck1n vb vcc vss clkbuf
Xcb2 ro2p ro2n ck2p ck2n vb vcc vss clkbuf
Xcb3 ro3p ro3n ck3p ck3n vb vcc vss clkbuf

* samplers: data D0..D3, edge E0..E3
XsD0 dbp dbn ck0p ck0n sd0p sd0n vb vcc vss sampler
XsD1 dbp dbn ck2p ck2n sd1p sd1n vb vcc vss sampler
XsD2 dbp dbn ck0n ck0p sd2p sd2n vb vcc vss sampler
XsD3 dbp dbn ck2n ck2p sd3p sd3n vb vcc vss sampler
XsE0 dbp dbn ck1p ck1n se0p se0n vb vcc vss sampler
XsE1 dbp dbn ck3p ck3n se1p se1n vb vcc vss sampler
XsE2 dbp dbn ck1n ck1p se2p se2n vb vcc vss sampler
XsE3 dbp dbn ck3n ck3p se3p se3n vb vcc vss sampler

* divide by 2: I and Q at 1.25 GHz
Xdiv2 ck0p ck0n cip cin cqp cqn vb vcc vss div2

* 1:2 demultiplexers (clock choice and polarity in the header)
XmD0 sd0p sd0n cqp cqn mD0ap mD0an mD0bp mD0bn vb vcc vss demux12
XmD1 sd1p sd1n cin cip mD1ap mD1an mD1bp mD1bn vb vcc vss demux12
XmD2 sd2p sd2n cin cip mD2ap mD2an mD2bp mD2bn vb vcc vss demux12
XmD3 sd3p sd3n cqn cqp mD3ap mD3an mD3bp mD3bn vb vcc vss demux12
XmE0 se0p se0n cqp cqn mE0ap mE0an mE0bp mE0bn vb vcc vss demux12
XmE1 se1p se1n cin cip mE1ap mE1an mE1bp mE1bn vb vcc vss demux12
XmE2 se2p se2n cin cip mE2ap mE2an mE2bp mE2bn vb vcc vss demux12
XmE3 se3p se3n cqn cqp mE3ap mE3an mE3bp mE3bn vb vcc vss demux12

* CML to CMOS: sixteen data streams and the shift clock
XcD0a mD0ap mD0an cD0a vb vcc vdd vss c2mos
XcD0b mD0bp mD0bn cD0b vb vcc vdd vss c2mos
XcD1a mD1ap mD1an cD1a vb vcc vdd vss c2mos
XcD1b mD1bp mD1bn cD1b vb vcc vdd vss c2mos
XcD2a mD2ap mD2an cD2a vb vcc vdd vss c2mos
XcD2b mD2bp mD2bn cD2b vb vcc vdd vss c2mos
XcD3a mD3ap mD3an cD3a vb vcc vdd vss c2mos
XcD3b mD3bp mD3bn cD3b vb vcc vdd vss c2mos
XcE0a mE0ap mE0an cE0a vb vcc vdd vss c2mos
XcE0b mE0bp mE0bn cE0b vb vcc vdd vss c2mos
XcE1a mE1ap mE1an cE1a vb vcc vdd vss c2mos
XcE1b mE1bp mE1bn cE1b vb vcc vdd vss c2mos
XcE2a mE2ap mE2an cE2a vb vcc vdd vss c2mos
XcE2b mE2bp mE2bn cE2b vb vcc vdd vss c2mos
XcE3a mE3ap mE3an cE3a vb vcc vdd vss c2mos
XcE3b mE3bp mE3bn cE3b vb vcc vdd vss c2mos
XcCk cip cin cks vb vcc vdd vss c2mos

* divide by 5: the 250 MHz word clock
Xdiv5 cks rstn ck250 vdd vss div5

* 1:5 deserialisers: bit n = 8 i + 4 h + j of the word is deser5 (j, h) output qi
XdD0a cD0a cks ck250 d0 d8 d16 d24 d32 vdd vss deser5
XdD0b cD0b cks ck250 d4 d12 d20 d28 d36 vdd vss deser5
XdD1a cD1a cks ck250 d1 d9 d17 d25 d33 vdd vss deser5
XdD1b cD1b cks ck250 d5 d13 d21 d29 d37 vdd vss deser5
XdD2a cD2a cks ck250 d2 d10 d18 d26 d34 vdd vss deser5
XdD2b cD2b cks ck250 d6 d14 d22 d30 d38 vdd vss deser5
XdD3a cD3a cks ck250 d3 d11 d19 d27 d35 vdd vss deser5
XdD3b cD3b cks ck250 d7 d15 d23 d31 d39 vdd vss deser5
XdE0a cE0a cks ck250 e0 e8 e16 e24 e32 vdd vss deser5
XdE0b cE0b cks ck250 e4 e12 e20 e28 e36 vdd vss deser5
XdE1a cE1a cks ck250 e1 e9 e17 e25 e33 vdd vss deser5
XdE1b cE1b cks ck250 e5 e13 e21 e29 e37 vdd vss deser5
XdE2a cE2a cks ck250 e2 e10 e18 e26 e34 vdd vss deser5
XdE2b cE2b cks ck250 e6 e14 e22 e30 e38 vdd vss deser5
XdE3a cE3a cks ck250 e3 e11 e19 e27 e35 vdd vss deser5
XdE3b cE3b cks ck250 e7 e15 e23 e31 e39 vdd vss deser5
* estimated wire loads (see the header)
Cw_dbp dbp vss 80f
Cw_dbn dbn vss 80f
Cw_sd0p sd0p vss 20f
Cw_sd0n sd0n vss 20f
Cw_sd1p sd1p vss 20f
Cw_sd1n sd1n vss 20f
Cw_sd2p sd2p vss 20f
Cw_sd2n sd2n vss 20f
Cw_sd3p sd3p vss 20f
Cw_sd3n sd3n vss 20f
Cw_se0p se0p vss 20f
Cw_se0n se0n vss 20f
Cw_se1p se1p vss 20f
Cw_se1n se1n vss 20f
Cw_se2p se2p vss 20f
Cw_se2n se2n vss 20f
Cw_se3p se3p vss 20f
Cw_se3n se3n vss 20f
Cw_cip cip vss 60f
Cw_cin cin vss 60f
Cw_cqp cqp vss 60f
Cw_cqn cqn vss 60f
Cw_mD0ap mD0ap vss 50f
Cw_mD0an mD0an vss 50f
Cw_mD0bp mD0bp vss 50f
Cw_mD0bn mD0bn vss 50f
Cw_mD1ap mD1ap vss 50f
Cw_mD1an mD1an vss 50f
Cw_mD1bp mD1bp vss 50f
Cw_mD1bn mD1bn vss 50f
Cw_mD2ap mD2ap vss 50f
Cw_mD2an mD2an vss 50f
Cw_mD2bp mD2bp vss 50f
Cw_mD2bn mD2bn vss 50f
Cw_mD3ap mD3ap vss 50f
Cw_mD3an mD3an vss 50f
Cw_mD3bp mD3bp vss 50f
Cw_mD3bn mD3bn vss 50f
Cw_mE0ap mE0ap vss 50f
Cw_mE0an mE0an vss 50f
Cw_mE0bp mE0bp vss 50f
Cw_mE0bn mE0bn vss 50f
Cw_mE1ap mE1ap vss 50f
Cw_mE1an mE1an vss 50f
Cw_mE1bp mE1bp vss 50f
Cw_mE1bn mE1bn vss 50f
Cw_mE2ap mE2ap vss 50f
Cw_mE2an mE2an vss 50f
Cw_mE2bp mE2bp vss 50f
Cw_mE2bn mE2bn vss 50f
Cw_mE3ap mE3ap vss 50f
Cw_mE3an mE3an vss 50f
Cw_mE3bp mE3bp vss 50f
Cw_mE3bn mE3bn vss 50f
Cw_cD0a cD0a vss 10f
Cw_cD0b cD0b vss 10f
Cw_cD1a cD1a vss 10f
Cw_cD1b cD1b vss 10f
Cw_cD2a cD2a vss 10f
Cw_cD2b cD2b vss 10f
Cw_cD3a cD3a vss 10f
Cw_cD3b cD3b vss 10f
Cw_cE0a cE0a vss 10f
Cw_cE0b cE0b vss 10f
Cw_cE1a cE1a vss 10f
Cw_cE1b cE1b vss 10f
Cw_cE2a cE2a vss 10f
Cw_cE2b cE2b vss 10f
Cw_cE3a cE3a vss 10f
Cw_cE3b cE3b vss 10f
Cw_cks cks vss 150f
Cw_ck250 ck250 vss 150f
.ends slice
