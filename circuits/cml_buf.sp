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
* Operating point (tt, benches/unit/cml_buf.sp): 4.0 mA from vcc (stage 1 1.0 mA, stage 2 3.0 mA).
*   Stage 1: 200 ohm x 1 mA = 0.2 V a side, common mode vcc - 0.1 V. Stage 2: 90 ohm x 3 mA = 0.27 V a side:
*   outputs high at vcc, low at vcc - 0.27 V, common mode vcc - 0.135 V, 536 mVppd. Vce: Q1 0.95 V (op),
*   1.03 V at most; Q2 0.83 V (op), 0.63 to 0.93 V over a swing; tails 1.25 V and 1.33 V.
* Sizes and why:
*   R2 90 ohm rppd (w 8 um, l 2.508 um) and 3 mA: the bus is 176 fF a side at tt (the deck's ac probe:
*     eight sampler inputs 67 fF, the 80 fF wire estimate, this stage's own 29 fF): R2 C = 16 ps, and the
*     switched edge measures t(20-80 %) = 16 ps; 0.27 V a side keeps the swing under 600 mVppd at slow
*     (+11 % rppd).
*   Q2 Nx=2: 3 mA through one side when switched, 1.5 mA per Nx (near peak fT, 2.5 mA per Nx), below
*     3 mA x Nx.
*   R1 200 ohm rppd (w 1 um, l 0.505 um) and 1 mA: 0.2 V a side switches stage 2 fully (it needs about
*     +-0.1 V); R1 x (stage 2's input, about 30 fF) = 6 ps.
*   Both stages' currents stay (this cut tried less; docs/failures/cml-buf-stage2-current.md): stage 2 at
*     2 mA kept either the bus's swing or its edges, not both; stage 1 at 0.7 mA with 285 ohm left the
*     bus's edges and swing as they were but raised the front end's noise at the bus by 8.4 % (4.198 to
*     4.551 mV rms at tt, benches/blocks/fe_noise.sp) with the pulse unchanged, for 0.3 mA.
*   Tails from bias's rule (reference density): Qt1 Nx=10 with 199.7 ohm (1 mA); Qt2 three of them (m=3).
*   All resistors rppd: I x R then follows rppd's sheet only (+-10 %), not rsil's 3100 ppm/K.
* Loads: the data bus dp/dn to the eight samplers' data pairs (circuits/sampler.sp, Nx=1 data pair in the
*   master latch) and the bus wire, estimated at 80 fF a side (the unit deck adds it as a bench C at the
*   bus; it is not inside this block).
* Corners (benches/unit/cml_buf.sp, fed by the real rx_term and ctle, no channel): t(20-80 %) 15.9 ps tt,
*   17.9 slow_cold, 18.7 slow, 13.7 fast; 536, 587, 576, 488 mVppd; high level within 5 mV of vcc.
*   Fed by the four-pair CTLE at setting 2 (this cut; tt only, the circuit of commit e2d4c55): 16.2 ps, 534 mVppd.
.subckt cml_buf inp inn outp outn vb vcc vss
* stage 1
XR1_p vcc m_p vss rppd w=1u l=0.505u
XR1_n vcc m_n vss rppd w=1u l=0.505u
XQ1a m_n inp e1 vss npn13G2 Nx=1
XQ1b m_p inn e1 vss npn13G2 Nx=1
XQt1 e1 vb et1 vss npn13G2 Nx=10
XRt1 et1 vss vss rppd w=4u l=2.81u
* stage 2
XR2_p vcc outp vss rppd w=8u l=2.508u
XR2_n vcc outn vss rppd w=8u l=2.508u
XQ2a outn m_p e2 vss npn13G2 Nx=2
XQ2b outp m_n e2 vss npn13G2 Nx=2
XQt2 e2 vb et2 vss npn13G2 Nx=10 m=3
XRt2 et2 vss vss rppd w=4u l=2.81u m=3
.ends cml_buf
