* bias: makes vb, the base line of every npn13G2 tail source in the IP, from iref, and vtt, the receive
*   termination's centre tap.
* Topology:
*   vb:  iref pin -> Rc_ref -> Qref (npn13G2 Nx=1, base on vb) -> Rref to vss. The beta helper Qbh (an
*        emitter follower: base on the iref pin, collector through Rc_bh from vcc, emitter on vb) drives the
*        vb line, so the tails' base currents come from Qbh and not from iref; Rbleed keeps Qbh on. The loop
*        (Qref collector -> Qbh -> vb -> Qref base) makes Qref sink all of iref, so
*        vb = Vbe(Qref at 100 uA, Nx=1) + iref x Rref. Ccomp, through Rz, from the iref pin to vss is the
*        loop's dominant pole, and Rz puts a zero near the loop's second pole (Qbh driving the decoupled vb
*        line); Cvb decouples the line.
*   iref comes from the chip's bias block, a PMOS current source on vcc (docs/interfaces.md; the decks use
*        benches/models/iref.sp): its drain and about 100 fF of route sit on the iref pin beside Ccomp.
*   Loop gain (benches/unit/bias_loop.sh CORNER: the loop broken at Qref's base by double injection, the
*        real iref source, vb loaded by 47 mA of rule tails, the four rotators' 256 unit cells and a 2 mm
*        line estimate; schematic, this circuit):
*                                   tt        slow      slow_cold  fast
*          T at 1 kHz (dB)          48.0      37.7      41.9       53.8
*          crossover (MHz)          246       197       232        307
*          phase margin (deg)       65.3      68.9      67.3       66.4
*          gain margin (dB)         35.1      35.0      34.3       34.7
*          (phase -180 deg at)      3.56 GHz  2.92 GHz  3.17 GHz   4.46 GHz
*        With the drawn rotators' local decoupling on vb as well (four Cd_vb of 96 fF, one a section end of
*        the line; the same deck, the working tree after commit e042d7b): crossover 238 / 191 / 225 / 298 MHz,
*        phase margin 64.3 / 67.9 / 66.3 / 65.5 deg, gain margin 35.5 / 35.5 / 34.7 / 35.0 dB.
*        The circuit before this compensation (Qbh at 0.15 mA: Rbleed 6.67 kohm, Rc_bh 1 kohm, Cvb 3.75 pF;
*        same deck, same source): 49.5 / 56.0 / 52.1 / 49.0 deg and 37.2 / 36.3 / 36.0 / 37.0 dB, crossover
*        161 to 236 MHz. Its header's hand estimate, 30 deg before Rz, had no source capacitance on the pin.
*        Why it was short: Rz's zero (0.41 GHz) is cancelled by the pole that Rz makes with the pin's own
*        capacitance (the source's drain and route, about 150 fF, larger than Ccomp), so the phase at
*        crossover came from the dominant pole and from Qbh's output pole alone, which sat at about 1.3 x
*        crossover (Qbh's 8.5 mS on about 5.5 pF of line, 0.25 GHz). The fix moves that pole up rather than
*        the crossover down (a larger Ccomp would also slow the start-up, which iref alone charges): Qbh runs
*        at 0.3 mA (Rbleed 3.3 kohm), and Cvb is halved to 1.84 pF (35 x 35 um). Tried at tt (same deck):
*        Ccomp 150 fF with the old Qbh gave 61.5 deg; Qbh at 0.45 mA with Cvb 3.75 pF and Ccomp 75 fF 61.3;
*        Qbh at 0.45 mA with the halved Cvb 69.0 (1.5 % lower tail currents at slow from its base current);
*        Rz 2.6 k or 10 k were worse than 5.2 k in every case.
*        The deck's known-answer loop (a controlled source with three poles against the same loop cut at the
*        source) agrees within 2e-9 % and 2e-7 deg.
*   Start-up: Qsu, a diode-connected npn13G2 from vcc to Qbh's collector, lies across Rc_bh. It conducts only
*        when Rc_bh drops more than about 0.9 V (about 2 mA), i.e. while Qbh charges the vb line at power-up;
*        in operation Rc_bh drops 0.15 to 0.25 V and Qsu carries 0.08 nA at most (slow, 105 C). With the real
*        iref source the pin, not the line, now sets the start-up: iref alone charges the pin's capacitance
*        (Ccomp and the source's drain and route, about 220 fF) to about 1.8 V, 0.45 V/ns, so Qsu carries at
*        most 0.35 mA (slow). Power-up as in the lane (bash benches/lane/bias_startup.sh CORNER: vcc ramped
*        from 0 and the iref source switched on over 1 ns, 50 mA of tails on vb), time for vb to stay within
*        1 % / 0.1 % of its final value, and its highest value:
*                                   tt           slow_cold    slow         fast
*          this circuit (ns)        5.73 / 6.62  6.41 / 7.59  6.17 / 7.31  5.49 / 6.21
*          vb highest (V)           0.9914       1.0762       0.9402       1.0276   (final 0.9905 .. 1.0755)
*          before this compensation, real source (ns)  5.45 / 8.60  5.96 / 6.13  5.88 / 6.09  5.22 / 5.38
*          vb highest (V)           1.0020       1.0859       0.9494       1.0348
*          with the ideal 100 uA source, before (ns)   2.87 / 3.34  2.72 / 4.30  3.26 / 3.79  2.64 / 2.96
*        The real source costs the lane about 3 ns of start-up (docs/failures/bias-startup-real-source.md).
*        The lane (benches/lane/lane.sp) prints vb_settle_ns, the last crossing of 99 %, at each corner run.
*   Slow power-up (benches/unit/bias_slowramp.sp, `make unit NAME=bias_slowramp CORNER=...`: vcc and vdd
*        ramped over 1 us, the iref source switched on at 1.2 us over 50 ns, the loop deck's load on vb):
*        before iref arrives vb stays at 0.1 to 0.3 mV and vtt at vcc (Rpu; the pair has no tail current),
*        the one state without iref; after it, vb within 1 % / 0.1 % of its final value 50.3 to 50.6 /
*        52.4 to 53.0 ns after the source starts (its own ramp is 50 ns), vtt within 1 % after 54.3 to
*        58.4 ns; vb highest 0.9927 / 0.9411 / 1.077 / 1.029 V (tt / slow / slow_cold / fast), 0.2 to 0.3 %
*        over its final value; no other state is reached. While vcc passes 1.6 V, before vb is up, Qr and Qbh
*        carry no current with their collectors following vcc and .option warn=1 reports |Vce| up to
*        1.602 V, off devices with their bases held low (as below for the 10 ns ramp).
*   vtt: a vcc-referenced shunt follower. Qr (a 100 uA tail on vb) pulls Rr1 + Rr2 from vcc, so
*        vref = vcc - 100 uA x Rr1 = vcc - 0.45 V. The pair Qa/Qb (tail Qt, 0.5 mA on vb) compares vtt with
*        vref; Qa's collector is vtt itself, so Qa sinks the current of Rpu (a pull-up from vcc) until
*        vtt = vref. vtt can source or sink 0.25 mA; Cvtt decouples it.
*        An npn emitter follower cannot make vtt: its base would sit a Vbe above vtt, above vcc
*        (docs/failures/frontend-vtt-follower.md).
*   vdd is not used: iref itself starts the vb loop, Rpu starts vtt, and there is no power-down. vdd is left
*   unconnected inside.
* Operating point (tt, benches/unit/bias.sp, with 50 mA of tails on vb, iref from benches/models/iref.sp):
*   vb 0.990 V, vtt 2.052 V (vcc - 0.448 V), iref pin 1.82 V; 0.97 mA from vcc besides iref (Qbh 0.35 mA
*   with the tails' base currents, Qr 0.1 mA, the vtt pair 0.5 mA). Vce: Qref 1.13, Qbh 1.34, Qr 1.11,
*   Qa 0.82, Qb 1.27, Qt 1.03 V; at fast the largest is Qbh's 1.445 V (Qr 1.375 V).
* Sizes and why:
*   Qref Nx=1 at iref = 100 uA: the reference density (100 uA per Nx) that the tail rule below is built on.
*   Rref 2.0 kohm rppd (w 1 um, l 7.515 um): iref x Rref = 0.20 V, so vb is about 1.0 V (interfaces.md).
*   Rc_ref 5 kohm rppd: drops 0.5 V, so that Qref's Vce = vb + Vbe(Qbh) - 0.5 V - 0.2 V is 0.96 to 1.28 V
*     over the corners (without it 1.5 to 1.75 V, above 1.6 V at tt, slow_cold and fast:
*     docs/failures/frontend-reference-vce.md).
*   Qbh Nx=1; Rbleed 3.3 kohm rppd (w 1 um, l 12.58 um: 0.3 mA) sets Qbh's gm, and with it the loop's second
*     pole (Loop gain, above); Rc_bh 455 ohm rppd (w 1 um, l 1.5 um) holds Qbh's Vce at 1.445 V at fast,
*     while its collector stays 0.22 V above its base at slow_cold (where the tails' base currents are
*     largest). Qbh's base current (0.3 mA and the tails' base currents over beta) is taken from iref:
*     with it and the source's 99.8 uA the 1 mA test tail below reads 0.6 to 1.1 % under its nominal
*     current (0.05 to 0.9 % with the ideal source and Qbh at 0.15 mA).
*   vtt: Qr Nx=1 with Rer = Rref (the reference density: 100 uA), Rr1 4.5 kohm (0.45 V), Rr2 7.5 kohm (keeps
*     Qr's Vce at 0.83 to 1.37 V); Qt Nx=5 with 398.6 ohm (0.5 mA, tail rule); Qa, Qb Nx=1 at 0.25 mA;
*     Rpu 1.8 kohm (0.25 mA x 1.8 kohm = 0.45 V = vcc - vref, so the pair balances at vtt = vref).
*     vcc - 0.45 V rather than vcc - 0.5 V: it leaves the CTLE's off-side Vce 0.12 V below 1.6 V at
*     slow_cold, where Rr1 is 9 % high and Vbe is highest (CTLE deck: 1.48 V with the PRBS).
*   All resistors rppd (TC 170 ppm/K, +-10 % at the corners): the tails' currents follow the rppd ratio
*     to Rref; vcc - vtt = iref x Rr1 follows rppd's sheet (0.40 V fast to 0.50 V slow).
*   Cvb 1.84 pF (cap_cmim 35 x 35 um: its size is the loop's, above), Cvtt 3.75 pF (cap_cmim 50 x 50 um),
*     Cref 150 fF (to vcc: vref follows vcc).
*   Ccomp 75 fF (cap_cmim 7.07 x 7.07 um) with Rz 5.2 kohm rppd (w 1 um, l 20 um) in series: the loop's
*     crossover is set by Qref's degenerated transconductance (1 / (1/gm + Rref), about 0.44 mS) on the
*     pin's capacitance (Ccomp and the source's, above), and Rz's zero, 1 / (2 pi Rz Ccomp) = 0.41 GHz, sits
*     near the crossover. Ccomp was 150 fF without Rz; halving it let iref charge the pin faster at
*     power-up. Rz and Ccomp do not bear on the DC values (vb, vtt and the 1 kHz impedances).
*   Qsu Nx=2: its Vce is its own Vbe; with the real iref source it carries at most 0.35 mA at power-up.
*     With .option warn=1 (ngspice prints only the first few reports of a device) the 1 ns power-up names
*     Qbh and Qr above Vce 1.6 V (up to 1.73 V) at 0.7 to 0.8 ns, near the end of the vcc ramp and before vb
*     is up; in benches/unit/bias.sp's 10 ns ramp Qbh and Qr report up to 1.63 V at 6.2 to 6.9 ns, while vcc
*     passes 1.6 V with vb still low (both off).
* Loads: vb goes to every tail of the slice (about 50 mA of tails: 50 mA over beta is about 25 uA at fast
*   and 200 uA at slow) along a long line (benches/unit/bias_loop.sp models it: 2 mm, four sections of
*   25 ohm and 100 fF); vtt goes to rx_term's centre tap (2.4 pF more there) and carries only the CTLE's
*   base currents (a few uA) at DC. The operating-point and impedance deck (benches/unit/bias.sp) adds no
*   wire capacitance.
* Corners (benches/unit/bias.sp, iref from benches/models/iref.sp; schematic, this circuit):
*                                            tt      slow_cold  slow    fast
*   vb (V)                                   0.990   1.075      0.939   1.026
*   vtt - vcc (V)                           -0.448  -0.485     -0.497  -0.401
*   vtt output resistance at 1 kHz (ohm)     269     252        335     219
*   vb output resistance at 1 kHz / 100 MHz  3.6/36  3.8/37     11/47   1.1/24
*   100 uA load step on vtt / on vb (mV)     25/0.40 22/0.42    31/1.2  19/0.13
*   (before this compensation, with the ideal 100 uA source: vb 0.992 / 1.078 / 0.941 / 1.027 V, vb at
*   100 MHz 24 / 25 / 32 / 16 ohm; the halved Cvb and the source's capacitance on the pin raise it.)
*
* TAIL DESIGN RULE for the other blocks. A tail is an npn13G2 with its base on vb and an rppd emitter
*   resistor Re to vss (use rppd, the kind of Rref, so that the ratio holds over the corners and
*   temperature; an rsil Re would move the current by its 3100 ppm/K).
*   At the reference density (100 uA per Nx):  Nx = I / 100 uA,  Re = Rref x iref / I = 0.200 V / I.
*   For Nx not exactly I / 100 uA (density d = I / (Nx x 100 uA) between 0.8 and 1.25):
*     Re = (0.200 V - 26 mV x ln d) / I.  Above 1 mA use parallel 1 mA tails (Nx is 10 at most).
*   Compact tails (fewer Nx) need a smaller Re, found by simulation, and drift with temperature (below).
*   rppd at tt: R = 258.3 ohm x l / (w + 0.006 um) + 70.2 ohm um / w (w, l in um; two heads included).
*   The tail's emitter sits at about 0.2 V; its current falls 1 % when its collector drops to 0.26 V (fast)
*     to 0.35 V (slow): keep each tail's collector at 0.45 V or more at every corner.
*   Measured in benches/unit/bias.sp (collectors at 1.0 V; this circuit, iref from benches/models/iref.sp), mA:
*     I       Nx   Re (ohm)  rppd w x l (um)   tt      slow_cold  slow    fast
*     0.25    2    774       1 x 2.741         0.2477  0.2485     0.2454  0.2473
*     0.5     5    398.6     1 x 1.279         0.4974  0.4966     0.5017  0.4876
*     1       10   199.7     4 x 2.81          0.9939  0.9903     0.9892  0.9887
*     2       2 x (Nx=10, 199.7 ohm)           1.988   1.981      1.978   1.977
*   Compact tails, for comparison (+-5 % over the corners):
*     0.25    1    682.7     1 x 2.385         0.2485  0.2550     0.2423  0.2518
*     0.5     1    292.2     1 x 0.864         0.4941  0.5195     0.4790  0.5021
*     1       2    146.2     4 x 1.995         0.9856  1.033      0.9404  1.020
*     2       4    73.2      8 x 1.997         1.971   2.066      1.880   2.040
.subckt bias iref vb vtt vcc vdd vss
* --- vb: reference and beta helper ---
XRc_ref iref c_ref vss rppd w=1u l=19.2u
XQref c_ref vb e_ref vss npn13G2 Nx=1
XRref e_ref vss vss rppd w=1u l=7.515u
XRz iref z_comp vss rppd w=1u l=20u
XCcomp z_comp vss cap_cmim w=7.07u l=7.07u
XRc_bh vcc c_bh vss rppd w=1u l=1.5u
XQbh c_bh iref vb vss npn13G2 Nx=1
XQsu vcc vcc c_bh vss npn13G2 Nx=2
XRbleed vb vss vss rppd w=1u l=12.58u
XCvb vb vss cap_cmim w=35u l=35u
* --- vtt: vcc-referenced shunt follower ---
XRr1 vcc vref vss rppd w=1u l=17.25u
XRr2 vref c_r vss rppd w=1u l=28.93u
XQr c_r vb e_r vss npn13G2 Nx=1
XRer e_r vss vss rppd w=1u l=7.515u
XCref vref vcc cap_cmim w=10u l=10u
XRpu vcc vtt vss rppd w=1u l=6.734u
XQa vtt vtt e_tt vss npn13G2 Nx=1
XQb vcc vref e_tt vss npn13G2 Nx=1
XQt e_tt vb e_t vss npn13G2 Nx=5
XRet e_t vss vss rppd w=1u l=1.279u
XCvtt vtt vss cap_cmim w=50u l=50u
.ends bias
