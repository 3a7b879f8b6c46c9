* rotator: phase rotator of the sampling clock: two 4:1 phase selectors and a current-steering
*   interpolator, 64 codes over the 400 ps period (6.25 ps a code); drives its clkbuf.
*
* Topology (phases in, outp/outn out; stack from vcc down):
*   rppd loads (375 ohm) to vcc on outp/outn, shared by both selectors; 100 fF cap_cmim a side
*     (interpolation time constant). No wire estimate: the rotator is drawn (layout/rotator.py) and every
*     bench simulates its extraction, which carries the wires (Magic, capacitance only: 42.0 / 41.7 fF on
*     outp / outn with their vss shields, 17.5 to 22.3 fF a phase line, 1,315 fF in all; the datasheet's
*     "Drawn rotator"). Until the layout, 15 fF a side of plain
*     C stood here as the summing nets' estimate; the figures below are of that schematic.
*   8 npn13G2 pairs at the top level, bases on the phases, collectors summed on outp/outn:
*     selector A: A0 = ph0 straight (0 deg), A1 = ph2 straight (90), A2 = ph0 crossed (180), A3 = ph2 crossed (270)
*     selector B: B0 = ph1 straight (45), B1 = ph3 straight (135), B2 = ph1 crossed (225), B3 = ph3 crossed (315)
*     straight: the device on phXp has its collector on outn, so outp is in phase with phXp;
*     crossed: the two collectors swapped (outp in phase with phXn).
*   per pair: an npn13G2 cascode (base on the block's internal line vcas) from the pair's emitters to the
*     pair's tail node, and 8 unit tails below it (npn13G2 Nx=1, rppd Re, 100 uA each: the bias rule).
*   unit j of a pair is switched at its base by a CMOS NOR gate whose supply is vb: base = vb (on) or
*     vss (off). A pair i, unit j: on when sa_i is high and t_j low. B pair i, unit j: on when sb_i is high
*     and t_j high. Each thermometer slot's 100 uA thus goes to A or to B: (8 - w) x 100 uA to A's selected
*     pair and w x 100 uA to B's, w = t lines high = weight of B in eighths. Inverters on vdd make sa_i',
*     sb_i', t_j'; the gates are NOR(sa_i', t_j) for A and NOR(sb_i', t_j') for B.
*   vcas: rhigh divider from vcc over a diode-connected npn13G2 (40 uA), 253 fF cap_cmim to vss.
*   Code lines (docs/interfaces.md): one sa line and one sb line high, t0..t(w-1) high. Code 0 (sa0, sb0
*   high, all t low) is A0 alone: outp - outn in phase with ph0p - ph0n. With no sa (sb) line high, that
*   selector's share of the current is simply off (no other state is decoded here).
*
* Why this topology (the NMOS-switch options were sized on paper and rejected; docs/failures):
*   - An NMOS selection switch or cascode under the pair emitters sees an off pair's floating emitter
*     (base less a leakage Vbe: 1.83 to 2.11 V in this block's op runs) on its drain with 0 V on its gate:
*     Vdg ~2 V, over the 1.2 V device's range. An NMOS steering switch under it has no room: a unit tail's
*     collector must stay above ~vb - 0.35 V (0.73 V at slow_cold) and the kit's nmos needs 0.64 V of Vgs
*     for 10 uA/um at slow_cold, so a 1.14 V gate cannot pass it.
*   - Base-switched tails put no MOS in the current path. The MOS see only vss, vb and vdd: gates at 0 or
*     vdd, the NOR's PMOS sources at vb (0.94 to 1.08 V), bulks at vdd / vss, so no terminal pair exceeds
*     vdd (1.26 V at fast), the 1.2 V device's supply +5 %.
*   - The per-pair cascode holds the tail node at vcas - Vbe: an off pair's emitter (up to ~2.1 V) stays off
*     the units (their Vce at most 1.29 V, tt op), and it splits the headroom between cascode and unit.
*     vcas = Vd + 0.537 (vcc - Vd) sets the cascode's and the unit's base-collector forward bias about equal
*     at every corner (they are ~0.15 / 0.02 V at tt, ~0.33 / 0.17 V at slow_cold, static phases).
*   - Per-pair units (64 in all) instead of 8 shared ones: sharing would need a switch in the current path.
*   - 100 fF per side: the two selected phases' current edges are ~10 ps wide and 50 ps apart; without it
*     (time constant ~24 ps, estimated) the output crossing jumped up to 19 ps at middle weights. With
*     ~55 ps (estimated) the edges overlap and the steps are 4.8 to 9.5 ps at tt (the single pole's
*     exponential shape: larger steps at low weight of the later phase).
*
* Operating point (tt, benches/unit/rotator.sp, schematic): 0.83 mA from vcc (0.8 mA of units, 40 uA
*   divider), vdd leakage only (static code lines). vb 0.99 V, vcas 1.684 V.
*   Output: CML top level, high at vcc, CM vcc - 0.15 V; 508 to 545 mVppd differential (smallest at the
*   middle weights) into its clkbuf.
*   Vce (op, static phases, code 4, tt / slow_cold / fast): pair off side 0.84 / 0.90 / 0.88, cascode
*   0.81 / 0.73 / 0.83, unit 0.65 / 0.53 / 0.73, off pair's cascode 0.81 / 0.73 / 0.83, off pair's units
*   1.29 / 1.10 / 1.25 V (scratch op deck). Largest Vce over all 64 codes' transients (unit deck,
*   vce_max_v): 1.29 tt, 1.10 slow_cold, 1.25 fast, 1.30 slow.
* Figures (unit deck, schematic with the former 15 fF estimate, 64 codes, loaded by its clkbuf, two samplers
*   and div2's estimate):
*   (the drawn rotator's extraction, bench rotator, clean-clone CI run of commit f1442cf: largest step 8.18 /
*   7.78 / 7.51 / 8.99 ps and INL 2.70 / 2.36 / 2.12 / 3.17 ps at tt / slow / slow_cold / fast, clock at code 0
*   about 5 ps later than the schematic's; docs/datasheet.md, "Drawn rotator")
*   corner     monotonic  step max/min ps  INL ps  span ps  delay code 0 ps  vppd min..max  vbc max V
*   tt         64         9.46 / 4.80      2.79    395.0    36.6             0.508..0.545   0.18
*   slow_cold  64         8.11 / 5.07      2.14    394.6    41.8             0.517..0.568   0.37
*   fast       64         9.67 / 4.43      3.39    395.5    30.3             0.488..0.513   0.20
*   slow       64         7.97 / 5.12      2.15    394.6    43.1             0.507..0.557   0.20
*   (INL: largest |phase - c x 6.25 ps| after the mean offset; at the clkbuf's output 2.56 tt, 1.98
*   slow_cold, 3.19 fast, 1.91 slow. No mismatch run yet.)
* Sizes and why:
*   pairs and cascodes Nx=1: 0.1 to 0.8 mA (up to fT ~280 GHz), least base load on the phase lines.
*   units Nx=1 at 100 uA, Re rppd w=1u l=7.515u (2.0 kohm): the bias block's reference geometry, so the
*     weights follow the rppd ratio and Vbe matching only.
*   loads rppd w=4u l=5.5u (375 ohm): 0.8 mA x 375 ohm = 0.3 V a side. rppd, not rsil: the tails hold
*     their current by the rppd ratio, so rppd loads keep the swing and CM within +-10 % over the corners
*     (rsil moves -31 % to +42 %, docs/failures/frontend-rsil-cml-loads.md).
*   vcas divider rhigh w=0.5u l=6.2u / l=7.2u (20.5 / 23.8 kohm tt): 40 uA keeps the cascodes' base
*     current (1.3 uA in all, constant over codes) to ~15 mV of droop.
*   NOR: PMOS 2u/0.13u, NMOS 0.3u/0.13u; inverters 1u/0.5u. The two series PMOS pass vb with only
*     Vgs ~ -1 V and their bulks at vdd: at 0.5u they pulled a joining unit's base up so slowly that a
*     code step showed its last 30 % 400 to 500 ps after the line moved at tt and 800 to 900 ps at slow
*     (rotator table, commit 5bed3c6); at 2u a step is settled to 0.12 ps within two periods (the table
*     holds a code 806.25 ps), for 4 x the gate load on the code lines (about 10 fF a line).
* Loads: its clkbuf's input (two npn13G2 bases); the phase lines see two bases a line per rotator.
* Corners (from the unit deck): the units follow iref through the rppd ratio; swing and CM follow the rppd
*   sheet (+-10 %); vcas follows vcc and Vbe (1.684 tt, 1.641 slow_cold, 1.791 fast).

.subckt rotator_cell c sel_n w vb vdd vss
* one unit tail: base = NOR(sel_n, w), supplied from vb
XMp1 m1 sel_n vb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp2 b w m1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMn1 b sel_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 b w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XQu c b e vss npn13G2 Nx=1
XRe e vss vss rppd w=1u l=7.515u b=0
.ends rotator_cell

.subckt rotator_pair inp inn oa ob sel_n w0 w1 w2 w3 w4 w5 w6 w7 vcas vb vdd vss
* one selector pair: inp's collector on oa, inn's on ob; cascode; eight unit tails
XQa oa inp pe vss npn13G2 Nx=1
XQb ob inn pe vss npn13G2 Nx=1
XQc pe vcas pt vss npn13G2 Nx=1
Xu0 pt sel_n w0 vb vdd vss rotator_cell
Xu1 pt sel_n w1 vb vdd vss rotator_cell
Xu2 pt sel_n w2 vb vdd vss rotator_cell
Xu3 pt sel_n w3 vb vdd vss rotator_cell
Xu4 pt sel_n w4 vb vdd vss rotator_cell
Xu5 pt sel_n w5 vb vdd vss rotator_cell
Xu6 pt sel_n w6 vb vdd vss rotator_cell
Xu7 pt sel_n w7 vb vdd vss rotator_cell
.ends rotator_pair

.subckt rotator_inv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rotator_inv

.subckt rotator ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ t0 t1 t2 t3 t4 t5 t6 t7 outp outn vb vcc vdd vss
* code-line inverters
Xia0 sa0 sa0_n vdd vss rotator_inv
Xia1 sa1 sa1_n vdd vss rotator_inv
Xia2 sa2 sa2_n vdd vss rotator_inv
Xia3 sa3 sa3_n vdd vss rotator_inv
Xib0 sb0 sb0_n vdd vss rotator_inv
Xib1 sb1 sb1_n vdd vss rotator_inv
Xib2 sb2 sb2_n vdd vss rotator_inv
Xib3 sb3 sb3_n vdd vss rotator_inv
Xit0 t0 t0_n vdd vss rotator_inv
Xit1 t1 t1_n vdd vss rotator_inv
Xit2 t2 t2_n vdd vss rotator_inv
Xit3 t3 t3_n vdd vss rotator_inv
Xit4 t4 t4_n vdd vss rotator_inv
Xit5 t5 t5_n vdd vss rotator_inv
Xit6 t6 t6_n vdd vss rotator_inv
Xit7 t7 t7_n vdd vss rotator_inv
* selector A (units on while t_j low)
XA0 ph0p ph0n outn outp sa0_n t0 t1 t2 t3 t4 t5 t6 t7 vcas vb vdd vss rotator_pair
XA1 ph2p ph2n outn outp sa1_n t0 t1 t2 t3 t4 t5 t6 t7 vcas vb vdd vss rotator_pair
XA2 ph0p ph0n outp outn sa2_n t0 t1 t2 t3 t4 t5 t6 t7 vcas vb vdd vss rotator_pair
XA3 ph2p ph2n outp outn sa3_n t0 t1 t2 t3 t4 t5 t6 t7 vcas vb vdd vss rotator_pair
* selector B (units on while t_j high)
XB0 ph1p ph1n outn outp sb0_n t0_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n vcas vb vdd vss rotator_pair
XB1 ph3p ph3n outn outp sb1_n t0_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n vcas vb vdd vss rotator_pair
XB2 ph1p ph1n outp outn sb2_n t0_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n vcas vb vdd vss rotator_pair
XB3 ph3p ph3n outp outn sb3_n t0_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n vcas vb vdd vss rotator_pair
* loads
XRlp vcc outp vss rppd w=4u l=5.5u b=0
XRln vcc outn vss rppd w=4u l=5.5u b=0
XCi_p outp vss cap_cmim w=8.2u l=8.2u
XCi_n outn vss cap_cmim w=8.2u l=8.2u
* cascode base line: rhigh divider over a diode-connected npn13G2, decoupled
XRc1 vcc vcas vss rhigh w=0.5u l=6.2u b=0
XRc2 vcas dk vss rhigh w=0.5u l=7.2u b=0
XQd dk dk vss vss npn13G2 Nx=1
XCc vcas vss cap_cmim w=13u l=13u
* layout decoupling (drawn by layout/rotator.py, in this schematic so that LVS matches it): vdd 30 x 12 um
* (about 540 fF) and vb 8 x 8 um (about 96 fF) of cap_cmim to vss beside the right-hand buses. No dummies
* here: the layout's dummy units (npn13G2 and rppd with every terminal on vss) are dropped by LVS.
XCd_vdd vdd vss cap_cmim w=30u l=12u
XCd_vb vb vss cap_cmim w=8u l=8u
.ends rotator
