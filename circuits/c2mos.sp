* c2mos: CML (vcc domain) to 1.2 V CMOS converter; one per demux12 output (data) and one for div2's clock.
* Topology, input to output:
*   1. npn13G2 differential pre-amplifier: XQp/XQn (bases on inp/inn, emitter-follower level), npn13G2 tail
*      XQt on vb with rppd emitter resistor XRe, rppd loads XRlp/XRln to node top, which hangs one rppd XRc
*      below vcc. It re-references the signal to vcc (collector common mode about vcc - 0.75 V, independent
*      of the Vbe that sets the input level) and raises the swing (0.3-0.6 Vppd in, ~0.75 Vppd out).
*   2. Level shift into the 1.2 V domain: rhigh divider 1:2 from each collector to vss (XR1*, XR2*) with a
*      cap_cmim speed-up capacitor across the upper resistor (XC1*); the lower "capacitor" is the gate of
*      the CMOS pair. Common mode at the pair 0.8-1.0 V over the corners.
*   3. Symmetric CMOS OTA: nmos pair XMn1/XMn2 with an rppd tail XRt, pmos diode loads XMpd1/XMpd2, pmos
*      mirrors XMpm1/XMpm2 and an nmos mirror XMnd/XMnm; node a is pulled up by the copy of one side's
*      current and down by the copy of the other's, so it swings close to the rails.
*   4. Three inverters (i1, i2, out) to a rail-to-rail output; out follows inp.
* Why this and not an emitter follower into a CMOS pair: a Vbe shift leaves the CMOS input common mode at
*   vcc - 0.15 V - 2 Vbe, 0.68 V at tt but 0.43 V at slow_cold (2.375 V, -40 C), where neither an nmos pair
*   nor a self-biased complementary pair at 1.14 V conducts (tried: docs/failures/cmos-c2mos-ef-bazes.md).
*   A divider straight from the input halves a swing that is only 0.3 Vppd, and the CMOS pair then does not
*   switch its current fully (docs/failures/cmos-c2mos-divider-swing.md). The HBT stage gives the divider a
*   larger swing at a common mode that follows vcc only.
* Figures (unit deck benches/unit/c2mos.sp, schematic, driven as in the slice: the bias block makes vb,
*   the clock instance sits on div2's I (div2 clocked by a bench follower for rotator 0's clkbuf, loaded by
*   eight demux12 clock inputs), the data instances on a demux12's q0 and q1 fed by a sampler-like source;
*   the clock instance into the ck pins of 16 deser5 and div5 and the 150 fF wire (~215 fF), each data
*   instance into one deser5 d pin and 10 fF; delays from the differential crossing at the instance's pins
*   to out at vdd/2; Vce, Vbc over the run, clock instance; currents per instance):
*                                     tt         slow       slow_cold  fast       
*   vb (V)                            0.991      0.941      1.078      1.026      
*   clock in: cm (V) / swing (mVppd)  1.55/495   1.48/521   1.35/562   1.64/457   
*   data in: cm (V) / swing (mVppd)   1.58/518   1.52/568   1.38/580   1.66/470   
*   clock delay rise/fall (ps)        342/345    446/447    443/429    271/279    
*   clock duty (%)                    50.4       50.1       48.3       51.0       
*   clock 10-90 rise / fall (ps)      96/89      132/124    117/111    69/67      
*   data delay rise/fall (ps)         299/302    388/388    390/376    240/247    
*   vcc current, clock/data (uA)      175/175    166/166    150/150    193/193    
*   vdd current, clock/data (uA)      568/177    493/132    486/121    653/234    
*   pair Vce max/min (V)              1.22/0.77  1.07/0.59  1.45/0.92  1.31/0.90  
*   pair Vbc max (V)                  +0.02      +0.13      -0.06      -0.05      
*   tail Vce min (V)                  0.61       0.59       0.31       0.66       
*   CMOS pair common mode (V)         0.92       0.84       0.88       0.98       
*   CMOS nodes max/min (V)            1.244/-0.032 1.184/-0.035 1.224/-0.070 1.300/-0.030
*   With the sampler (no output buffer) and the demux12 (0.065 mA followers) of this cut, the same deck
*   at tt, slow and fast (benches/unit/run.sh c2mos CORNER, 220 / 287 / 215 CPU s; this circuit unchanged):
*   data in 1.61/504, 1.54/552, 1.68/453 V/mVppd; data delay 303/306, 393/393, 243/251 ps (4 ps later
*   at most); the data instance's currents, the clock instance and the CMOS node extremes (1.244, 1.184,
*   1.300 V highest) as in the table; slow_cold not run (no operating point in this deck, below). Those
*   runs had the sampler-like source of the sampler's slave at 0.4 mA (625 ohm and its clock-to-Q); the
*   deck now has the 0.3 mA slave's 833 ohm and clock-to-Q and was not rerun (the demux12 re-times the
*   data to its clock: the chained deck at slow moved less than 0.1 ps, circuits/demux12.sp).
*   tt, slow and fast: `make unit NAME=c2mos CORNER=...` with iref from benches/models/iref.sp and the bias
*   block compensated (tt at the tree of commit 178cc43, 226 CPU s; slow, with this deck's .nodeset, 326 s,
*   and fast, 204 s, with the source's clamp diode of the commit that adds it; slow first at commit 7dbc87e's
*   tree without the clamp: the same figures, 268 s). slow_cold is the earlier run (ideal 100 uA iref, the
*   bias block before its compensation): with the real source this deck has no operating point there
*   (docs/failures/c2mos-slow-operating-point.md), not rerun. (The chained deck's shift clock at the deser5 pins, from this clock instance: duty 49.7 %
*   at tt@1.14, 50.1 % at slow, 48.3 % at slow_cold, 49.5 % at fast@1.14.)
*   The duty cycle at slow_cold, 44.9 % in the earlier deck (ideal vb of 1.0 V, which left the tail at
*   about 55 uA at -40 C, and ideal 30 ps edges 25 to 70 mV low), is 48.3 % with the slice's drive
*   (docs/failures/cmos-c2mos-deck-drive.md); the minimum-length mirrors are kept.
* Sizes and why:
*   XQp/XQn/XQt Nx=1: 50-100 uA is far below the 1 mA of peak fT; speed is set by the loads, not the HBT.
*   XRe rppd w=1u l=7.515u (2.0 kohm): the bias block's tail rule at its reference density (100 uA per Nx):
*     Re = Rref x iref / I = 0.200 V / 100 uA, so the tail is 100 uA wherever vb comes from that block.
*   XRl rppd w=0.5u l=7.4u (4.0 kohm): 100 uA x 4 k = 0.4 V steered (minus the divider's share).
*   XRc rppd w=1u l=6.9u (1.86 kohm): drops ~0.35 V so the off-side Vce stays below 1.6 V at vcc 2.625 V.
*   XR1/XR2 rhigh w=0.5u l=7.3u (~22 kohm each): ratio 0.5 puts the pair's common mode at 0.8-1.0 V;
*     22 k keeps the divider's current at ~40 uA a side.
*   XC1 cap_cmim 2u x 2u (~6 fF): about the pair's gate capacitance, so the divider is compensated.
*   XMn1/2 w=2u, XRt rppd w=0.5u l=6.3u (3.4 kohm): ~80 uA at tt with the pair's sources at 0.27 V.
*   Mirrors 2u/2u pmos, 1u/1u nmos at L = 0.13u (low capacitance on node a; their
*     short-channel copy error, tens of percent in a scratch run, is accepted).
*   Inverters 0.6/1.4u, 2.3/4u, 8/16u (fan-out ~3.5 each): the clock instance drives the ck inputs of 16
*     deser5 (one 0.4/0.8u inverter each, ~3 fF) and one div5 (0.6/1.2u), plus the 150 fF wire estimate:
*     ~210 fF. The first two are skewed (stronger pull-up in i1, pull-down in i2) to speed the output's
*     rising edge, which comes through the OTA's slower path (two mirrors): without the skew the output's
*     duty cycle was 48.0% at tt and 46.0% at slow; with it ~50% at both (unit deck, 0.3 Vppd).
* Loads: data instance: one deser5 d input (0.3/0.6u inverter) and its local wire; clock instance: as above.
* Corners: the input common mode moves with vcc and Vbe (table); the pre-amplifier's output follows vcc
*   only. The divider's ratio holds (one material). The rppd tails move the CMOS stage's current with the
*   common mode (less at slow). The HBT tail follows the bias block's vb (Re on the bias block's rule), so
*   its current tracks iref; at slow_cold its Vce falls to about 0.31 V over the run (input common mode
*   1.35 V, three junctions under it). How much current it loses there is not measured: the tail unit
*   deck (benches/unit/tail.sp, docs/failures/cml-tail-headroom-slow-cold.md) sweeps the collectors of
*   div2's, demux12's and the sampler's tails only, not this one (Nx=1, 2.0 kohm rppd, 100 uA); the
*   table's vcc current (tail, divider and loads together) is 150 uA at slow_cold against 176 uA at tt.
*   The clock and data instances
*   are the same circuit: the clock's delay exceeds the data's by its larger load (about 40 ps at tt).
* Terminal voltages (tools/vterm over the three instances' CMOS nodes): in the table; the output
*   inverters' Miller overshoot takes out and the OTA node past the rails by a few tens of mV.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng.
.subckt c2mos inp inn out vb vcc vdd vss
* HBT pre-amplifier
XRc vcc top vss rppd w=1u l=6.9u b=0
XRlp top cp vss rppd w=0.5u l=7.4u b=0
XRln top cn vss rppd w=0.5u l=7.4u b=0
XQp cn inp e vss npn13G2 Nx=1
XQn cp inn e vss npn13G2 Nx=1
XQt e vb et vss npn13G2 Nx=1
XRe et vss vss rppd w=1u l=7.515u b=0
* compensated divider into the 1.2 V domain (dp follows inp)
XR1p cp dp vss rhigh w=0.5u l=7.3u b=0
XR2p dp vss vss rhigh w=0.5u l=7.3u b=0
XR1n cn dn vss rhigh w=0.5u l=7.3u b=0
XR2n dn vss vss rhigh w=0.5u l=7.3u b=0
XC1p cp dp cap_cmim w=2u l=2u
XC1n cn dn cap_cmim w=2u l=2u
* symmetric CMOS OTA: a follows dn (a low when inp high)
XMn1 d1 dp st vss sg13_lv_nmos w=2u l=0.13u ng=1
XMn2 d2 dn st vss sg13_lv_nmos w=2u l=0.13u ng=1
XRt st vss vss rppd w=0.5u l=6.3u b=0
XMpd1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpd2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpm1 m d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpm2 a d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMnd m m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMnm a m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* inverters to the rail-to-rail output
XMn3 i1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp3 i1 a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XMn4 i2 i1 vss vss sg13_lv_nmos w=2.3u l=0.13u ng=2
XMp4 i2 i1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn5 out i2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMp5 out i2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends c2mos
