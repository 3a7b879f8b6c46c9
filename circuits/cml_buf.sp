* cml_buf: CML buffer from the CTLE to the data bus of the eight samplers (four data, four edge).
* Topology: two CML stages, both at top level (no emitter followers):
*   stage 1: pair Q1a/Q1b (Nx=1), tail Qt1 on vb, loads R1 from vcc: limiting gain with a small input
*            capacitance (about 8 fF a side) on the CTLE's 400 ohm outputs.
*   stage 2: pair Q2a/Q2b (Nx=2) driven straight from stage 1, tail Qt2 (three 1 mA rule tails), loads R2
*            from vcc: the bus driver.
*   Polarity: inp high pulls m_n low through Q1a, so m_p is high; m_p drives Q2a, whose collector is outn:
*   outp follows inp.
*   Why no emitter followers before stage 2: they would put stage 2's emitters two Vbe below the top level,
*   and its tail's collector at 0.5 V at slow_cold (a trial op run of that variant: tail Vce 0.29 V, 0.2 V
*   above the knee where a tail loses 1 % of its current), for 1 mA more; stage 1 alone already gives
*   edges under 20 ps at every corner.
* Operating point (tt, benches/unit/cml_buf.sp): 3.7 mA from vcc (stage 1 0.7 mA, stage 2 3.0 mA).
*   Stage 1: 285 ohm x 0.7 mA = 0.2 V a side, common mode vcc - 0.1 V. Stage 2: 90 ohm x 3 mA = 0.27 V a side:
*   outputs high at vcc, low at vcc - 0.27 V, common mode vcc - 0.135 V, 533 mVppd. Vce: Q1 0.93 V (op),
*   1.03 V at most; Q2 0.83 V (op), 0.63 to 0.93 V over a swing; tails 1.27 V and 1.34 V.
* Sizes and why:
*   R2 90 ohm rppd (w 8 um, l 2.508 um) and 3 mA: the bus is 176 fF a side at tt (the deck's ac probe:
*     eight sampler inputs 67 fF, the 80 fF wire estimate, this stage's own 29 fF): R2 C = 16 ps, and the
*     switched edge measures t(20-80 %) = 16 ps; 0.27 V a side keeps the swing under 600 mVppd at slow
*     (+11 % rppd).
*   Q2 Nx=2: 3 mA through one side when switched, 1.5 mA per Nx (near peak fT, 2.5 mA per Nx), below
*     3 mA x Nx.
*   R1 285 ohm rppd (w 1 um, l 0.827 um) and 0.7 mA (this cut; 200 ohm and 1 mA before): 0.2 V a side
*     switches stage 2 fully (it needs about +-0.1 V); R1 x (stage 2's input, about 30 fF) = 9 ps, which
*     left the bus's edges as they were (tt 15.9 ps, below) and saves 0.3 mA (0.75 mW). Stage 2 at 2 mA
*     was tried and left: at the same swing the edges grew to 24.7 ps, at the same edges the swing fell
*     to 410 mVppd (docs/failures/cml-buf-stage2-current.md).
*   Tails from bias's rule (reference density, 100 uA per Nx): Qt1 Nx=7 with rppd w 2.8 um, l 2.81 um
*     (0.7 mA; the 1 mA tail's 199.7 ohm at w 4 um scaled by Nx); Qt2 three 1 mA tails (Nx=10, 199.7 ohm,
*     m=3).
*   All resistors rppd: I x R then follows rppd's sheet only (+-10 %), not rsil's 3100 ppm/K.
* Loads: the data bus dp/dn to the eight samplers' data pairs (circuits/sampler.sp, Nx=1 data pair in the
*   master latch) and the bus wire, estimated at 80 fF a side (the unit deck adds it as a bench C at the
*   bus; it is not inside this block).
* Corners (benches/unit/run.sh cml_buf CORNER, fed by the real rx_term and ctle, no channel; schematic, the
*   tree of commit 9d91f32 with this block changed; the 1 mA first stage's figures before this cut in
*   brackets):
*                                  tt            slow          slow_cold     fast
*   supply current (mA)            3.70 (4.00)   3.70 (3.99)   3.68 (3.98)   3.68 (3.98)
*   bus t(20-80 %) (ps)            15.9 (15.9)   19.0 (18.7)   17.8 (17.9)   13.7 (13.7)
*   bus swing (mVppd)              533 (536)     571 (576)     581 (587)     487 (488)
*   gain DC / 5 GHz (dB)           14.6 / 14.2   12.2 / 11.3   16.3 / 15.6   17.0 / 17.3
*   small-signal -3 dB (GHz)       10.0 (11.2)   8.4           8.6           12.1
*   largest tail Vce (V)           1.34          1.23          1.13          1.45
*   high level within 5 mV of vcc at every corner.
.subckt cml_buf inp inn outp outn vb vcc vss
* stage 1
XR1_p vcc m_p vss rppd w=1u l=0.827u
XR1_n vcc m_n vss rppd w=1u l=0.827u
XQ1a m_n inp e1 vss npn13G2 Nx=1
XQ1b m_p inn e1 vss npn13G2 Nx=1
XQt1 e1 vb et1 vss npn13G2 Nx=7
XRt1 et1 vss vss rppd w=2.8u l=2.81u
* stage 2
XR2_p vcc outp vss rppd w=8u l=2.508u
XR2_n vcc outn vss rppd w=8u l=2.508u
XQ2a outn m_p e2 vss npn13G2 Nx=2
XQ2b outp m_n e2 vss npn13G2 Nx=2
XQt2 e2 vb et2 vss npn13G2 Nx=10 m=3
XRt2 et2 vss vss rppd w=4u l=2.81u m=3
.ends cml_buf
