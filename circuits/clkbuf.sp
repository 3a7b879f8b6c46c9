* clkbuf: CML clock buffer from a rotator to its two samplers' clock inputs (and div2's, for rotator 0):
*   limits the interpolated clock and moves it to the emitter-follower level the samplers' clock pairs need.
*
* Topology: inp/inn (CML top level, from the rotator) -> limiting npn13G2 pair, rppd loads to vcc, one
*   tail on vb (Nx=6, 0.6 mA) under a 320 ohm rppd -> gp/gn (CML top level: high at vcc, 0.27 V a side)
*   -> emitter followers (npn13G2 Nx=1, collectors at vcc), each with a tail on vb (Nx=3, 0.3 mA) under an
*   800 ohm rppd -> outp/outn at the emitter-follower level, plus 40 fF a side of wire estimate.
*   Stack: load / pair / 320 ohm / tail; follower / 800 ohm / tail.
* "Regulated output common mode", as built: the output CM is vcc - I x Rl / 2 - Vbe(follower) = vcc -
*   0.135 V - Vbe, so it tracks Vbe as the samplers' clock pairs do, and the swing is I x Rl, the tail
*   (iref through the bias block's rppd ratio) times the rppd load: +-10 % over the corners. The input's DC
*   offset is passed at the pair's DC gain (limiting, so the duty error it makes is the input offset over
*   the input slope). The reference's clock buffer cuts that DC gain by capacitive emitter degeneration;
*   tried here, it moved the interpolated phases by up to 6 ps from code to code and was taken out
*   (docs/failures/rotator-clkbuf-capacitive-degeneration.md). The duty cycle is then set by the pair's
*   and the loads' symmetry: 50.00 % in the unit deck at every corner (no mismatch run yet).
* Operating point (tt, benches/unit/clkbuf.sp, schematic): 1.19 mA from vcc (0.6 mA pair, 2 x 0.3 mA
*   followers). Input CM 2.35 V (vcc - 0.15). Output CM 1.557 V, 535 mVppd, 43.8 ps 20-80 % differential
*   edges, duty 50.00 %, delay 18.2 ps (19.1 ps with the reduced input), into two real samplers (data
*   static) and 20 fF a side for div2. Largest Vce over the transient 1.25 V (tt), 1.37 V (fast, the
*   followers' at vcc - out).
* Sizes and why:
*   pair Nx=1 (0.6 mA when switched), the least load on the rotator's summing node.
*   loads rppd w=4u l=6.64u (449 ohm): 0.6 mA x 449 ohm = 0.27 V a side, 535 mVppd at tt, so that the
*     rppd spread (+-10 %) keeps 400 to 600 mVppd at every corner (corners below). The planted fault
*     circuit_clkbuf_load_width (tests/faults/clkbuf_load_width.patch) types them w=14u (127 ohm): 167 mVppd at
*     slow, and sampler_aperture 26.25 ps there against 10.25 ps clean, with the drawn sampler's extraction
*     (signoff/periodlock.toml has the runs).
*   tail Nx=6, Re rppd w=6u l=7.515u (337 ohm): the bias rule (100 uA per Nx, 0.2 V / I).
*   320 ohm rppd (w 2 um, l 2.19 um) between the pair's emitters and the tail (0.19 V): the pair's
*     emitters reach vcc - Vbe = 1.72 V at fast, which would put the tail at Vce 1.54 V; with it, below
*     1.4 V.
*   Why 0.6 mA in the pair (this cut; 0.8 mA into 337 ohm before): its collectors drive only the two
*     followers' bases, and with the 0.3 mA followers the edges at the pins are the followers' (43.8 ps
*     at tt against 44.3 ps with the 0.8 mA pair); the delay grew 0.8 ps and its change with the input's
*     swing 0.87 ps against 0.76 ps. 0.2 mA less a clkbuf, 0.8 mA in the slice.
*   followers Nx=1 at 0.3 mA; tails Nx=3, Re rppd w=3u l=7.515u (674 ohm, the rule); 0.3 mA into ~100 fF
*     a side (two samplers ~20 fF each, div2 20 fF, 40 fF wire) gives the falling side 3 mV/ps, so 37 to
*     53 ps differential 20-80 % edges over the corners; 800 ohm rppd (w 1 um, l 2.81 um: 0.24 V) under
*     each follower keeps its tail's Vce below 1.6 V at fast (1.37 V at most, the follower's own).
*   Why 0.3 mA (this cut; 0.6 mA before, 28.7 ps edges at tt): the followers only shift the level and
*     isolate the pair from the pins; the clock's edges matter to the samplers' aperture, the rotator's
*     steps and the crossings' noise, and none of those is near its limit at 0.3 mA. Each clkbuf saves
*     0.6 mA (1.98 to 1.38 mA with the 0.8 mA pair; 2.4 mA and 6.0 mW in the slice's four). Runs of the
*     worktree with this change alone (the 0.8 mA pair) on the tree of commit 9d91f32 (schematic blocks,
*     the extracted rotator), one ngspice thread:
*     `signoff sim signoff/periodlock.toml sampler --corner slow` setup plus hold 14.25 ps (setup 11.36,
*     hold 2.89; 15.00 ps with the 0.6 mA followers in the clean-clone CI of commit 2006e03), 283 CPU s;
*     and --corner slow_cold 5.50 ps (setup 7.53, hold -2.03; 6.25 ps in that CI run), 37 CPU s;
*     `signoff sim signoff/periodlock.toml rotator --corner tt --samples 0 -j 1` 64 monotonic codes,
*     largest step 8.00 ps, INL 2.87 ps (rising; falling 7.93 / 3.30 ps), 320 CPU s (8.63 / 3.11 ps in
*     that CI run). The output CM rises by the followers' smaller Vbe (18 to 39 mV over the corners), which
*     gives a sampler's tails that much more collector voltage at slow_cold. The characterisation at tt
*     (`signoff sim signoff/periodlock.toml model --corner tt`, the same tree with div2's 0.3 mA followers
*     and a first-stage trial of cml_buf since taken out): the clock path's delay 53.7 ps (49.3 ps in that
*     CI run), its crossing's slope 8.02 mV/ps (10.54) and so its random jitter 0.289 ps rms (0.228), the
*     model's total 0.417 ps rms (0.377); the model's rows all met (drift 0 errors in 10,000,009 bits,
*     jtol 3.31 / 0.72 UIpp, lock 6.302 / 6.306 us, code-scan span 14 codes as in that CI run), 548 CPU s.
*     With the 0.6 mA pair as well (the block as it stands, 1.98 to 1.19 mA a clkbuf, 3.2 mA and 8.0 mW in
*     the slice's four), the same tree and commands: sampler at slow 14.50 ps (setup 11.67, hold 2.83),
*     269 CPU s; at slow_cold 5.25 ps (setup 7.31, hold -2.06), 32 CPU s; rotator at tt 64 monotonic codes, largest step 8.03 ps,
*     INL 2.91 ps (falling 7.95 / 3.26 ps), the divider chain with no slip, 310 CPU s. The model bench
*     and the block currents (benches/blocks/currents.sh) were run with the 0.8 mA pair only.
*     Tried and left (docs/failures/clkbuf-follower-active-pulldown.md): 0.2 mA (tt edges 63.8 ps; the
*     delay moved 2.0 ps between full and reduced input, against 0.76 ps at 0.3 mA and 0.42 ps at 0.6 mA,
*     a spread the rotator's interpolated edges would carry into its INL), and follower tails driven from
*     the opposite side through a capacitor (the swing grew above 600 mVppd).
* Loads: data samplers or edge samplers 2 x (ckp, ckn) crossed (one on ckp rising, one on ckn rising);
*   rotator 0's buffer also drives div2's clock input. Wire to them: 40 fF a side (plain C, until layout).
* Corners (benches/unit/run.sh clkbuf CORNER, schematic, the block as it stands; CM / swing / 20-80 %
*   edges / delay (reduced input) / supply / largest Vce; the 0.8 mA pair with 0.6 mA followers before this
*   cut in brackets: CM, swing, edges, supply):
*   tt        1.557 V / 535 mVppd / 43.8 ps / 18.2 (19.1) ps / 1.186 mA / 1.25 V  (1.518 V, 545, 28.7 ps, 1.975)
*   slow      1.482 V / 584 mVppd / 52.0 ps / 23.0 (24.1) ps / 1.181 mA / 1.14 V  (1.434 V, 592, 35.8 ps, 1.966)
*   slow_cold 1.362 V / 580 mVppd / 47.8 ps / 18.8 (19.8) ps / 1.178 mA / 1.19 V  (1.321 V, 592, 29.1 ps, 1.962)
*   fast      1.644 V / 485 mVppd / 37.1 ps / 14.3 (15.0) ps / 1.189 mA / 1.37 V  (1.614 V, 496, 22.9 ps, 1.980)
*   duty 50.00 to 50.01 % at every corner, with the full and the reduced input.
*   The output CM is the contract's vcc - 0.15 V - Vbe at each corner; at slow_cold that is 1.36 V, which
*   leaves a three-high sampler's tail little collector voltage (see the sampler's own deck).
.subckt clkbuf inp inn outp outn vb vcc vss
* limiting pair, one tail under a headroom resistor
XRlp vcc gp vss rppd w=4u l=6.64u b=0
XRln vcc gn vss rppd w=4u l=6.64u b=0
XQip gn inp e1 vss npn13G2 Nx=1
XQin gp inn e1 vss npn13G2 Nx=1
XRs e1 c1 vss rppd w=2u l=2.19u b=0
XQt c1 vb et vss npn13G2 Nx=6
XRe et vss vss rppd w=6u l=7.515u b=0
* emitter followers
XQfp vcc gp outp vss npn13G2 Nx=1
XQfn vcc gn outn vss npn13G2 Nx=1
XRsp outp cfp vss rppd w=1u l=2.81u b=0
XRsn outn cfn vss rppd w=1u l=2.81u b=0
XQtp cfp vb etp vss npn13G2 Nx=3
XQtn cfn vb etn vss npn13G2 Nx=3
XRep etp vss vss rppd w=3u l=7.515u b=0
XRen etn vss vss rppd w=3u l=7.515u b=0
* wire estimate to the samplers (plain C, until layout)
Cw_p outp vss 40f
Cw_n outn vss 40f
.ends clkbuf
