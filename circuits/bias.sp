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
*   Start-up: Qsu, a diode-connected npn13G2 from vcc to Qbh's collector, lies across Rc_bh. It conducts only
*        when Rc_bh drops more than about 0.9 V, i.e. while Qbh charges the vb line at power-up (about 1 mA
*        through Rc_bh and up to 5 mA through Qsu, for about 1 ns); in operation Rc_bh drops 0.2 to 0.25 V
*        and Qsu carries 2 nA at most (slow, 105 C). Without Qsu, Rc_bh held Qbh's start-up current near
*        1.5 mA and the line rose at about 0.28 V/ns; without Rz the loop (about 30 degrees of phase margin)
*        rang for several ns after it (vb 6 % over at tt; the phase margin is a hand estimate).
*        Power-up as in the lane (benches/lane/bias_startup.sh: vcc and iref ramped from 0 in 1 ns, 50 mA of
*        tails on vb), time for vb to stay within 1 % / 0.1 % of its final value, and its highest value:
*                                   tt           slow_cold    slow         fast
*          this circuit (ns)        2.87 / 3.34  2.72 / 4.30  3.26 / 3.79  2.64 / 2.96
*          vb highest (V)           0.993        1.079        0.943        1.029    (final 0.992 .. 1.078)
*          before Rz and Qsu (ns)   9.07 / 12.69 10.75 / 14.49 9.09 / 10.13 10.35 / 13.27
*          vb highest (V)           1.055        1.134        0.980        1.148
*        The lane (benches/lane/lane.sp) prints vb_settle_ns, the last crossing of 99 %, at each corner run.
*   vtt: a vcc-referenced shunt follower. Qr (a 100 uA tail on vb) pulls Rr1 + Rr2 from vcc, so
*        vref = vcc - 100 uA x Rr1 = vcc - 0.45 V. The pair Qa/Qb (tail Qt, 0.5 mA on vb) compares vtt with
*        vref; Qa's collector is vtt itself, so Qa sinks the current of Rpu (a pull-up from vcc) until
*        vtt = vref. vtt can source or sink 0.25 mA; Cvtt decouples it.
*        An npn emitter follower cannot make vtt: its base would sit a Vbe above vtt, above vcc
*        (docs/failures/frontend-vtt-follower.md).
*   vdd is not used: iref itself starts the vb loop, Rpu starts vtt, and there is no power-down. vdd is left
*   unconnected inside.
* Operating point (tt, benches/unit/bias.sp, with 50 mA of tails on vb): vb 0.992 V, vtt 2.050 V
*   (vcc - 0.450 V), iref pin 1.81 V; 0.83 mA from vcc besides iref (Qbh 0.22 mA with the tails' base
*   currents, Qr 0.1 mA, the vtt pair 0.5 mA). Vce: Qref 1.11, Qbh 1.29, Qr 1.10, Qa 0.82, Qb 1.27,
*   Qt 1.03 V; at fast the largest is Qbh's 1.42 V.
* Sizes and why:
*   Qref Nx=1 at iref = 100 uA: the reference density (100 uA per Nx) that the tail rule below is built on.
*   Rref 2.0 kohm rppd (w 1 um, l 7.515 um): iref x Rref = 0.20 V, so vb is about 1.0 V (interfaces.md).
*   Rc_ref 5 kohm rppd: drops 0.5 V, so that Qref's Vce = vb + Vbe(Qbh) - 0.5 V - 0.2 V is 0.94 to 1.26 V
*     over the corners (without it 1.5 to 1.75 V, above 1.6 V at tt, slow_cold and fast:
*     docs/failures/frontend-reference-vce.md).
*   Qbh Nx=1; Rbleed 6.67 kohm rppd (150 uA); Rc_bh 1 kohm rppd holds Qbh's Vce = vcc - I Rc_bh - vb at
*     1.42 V at fast (it would be 1.6 V without), while its collector stays 0.18 V above its base at
*     slow_cold.
*   vtt: Qr Nx=1 with Rer = Rref (the reference density: 100 uA), Rr1 4.5 kohm (0.45 V), Rr2 7.5 kohm (keeps
*     Qr's Vce at 0.83 to 1.37 V); Qt Nx=5 with 398.6 ohm (0.5 mA, tail rule); Qa, Qb Nx=1 at 0.25 mA;
*     Rpu 1.8 kohm (0.25 mA x 1.8 kohm = 0.45 V = vcc - vref, so the pair balances at vtt = vref).
*     vcc - 0.45 V rather than vcc - 0.5 V: it leaves the CTLE's off-side Vce 0.12 V below 1.6 V at
*     slow_cold, where Rr1 is 9 % high and Vbe is highest (CTLE deck: 1.48 V with the PRBS).
*   All resistors rppd (TC 170 ppm/K, +-10 % at the corners): the tails' currents follow the rppd ratio
*     to Rref; vcc - vtt = iref x Rr1 follows rppd's sheet (0.40 V fast to 0.50 V slow).
*   Cvb 3.75 pF and Cvtt 3.75 pF (cap_cmim 50 x 50 um), Cref 150 fF (to vcc: vref follows vcc).
*   Ccomp 75 fF (cap_cmim 7.07 x 7.07 um) with Rz 5.2 kohm rppd (w 1 um, l 20 um) in series: the loop's
*     crossover is set by Qref's degenerated transconductance (1 / (1/gm + Rref), about 0.44 mS) on Ccomp,
*     and Rz's zero, 1 / (2 pi Rz Ccomp) = 0.41 GHz, sits near Qbh's output pole (about 8.5 mS on the
*     line's ~5.5 pF, 0.25 GHz). Ccomp was 150 fF without Rz; halving it lets iref charge the pin twice as
*     fast at power-up. Rz and Ccomp do not bear on the DC values (vb, vtt and the 1 kHz impedances are the
*     same as without them, benches/unit/bias.sp at every corner); vb's impedance at 100 MHz fell (table).
*   Qsu Nx=2: its start-up peak is 4.5 mA at tt, 5.2 mA at fast (valid to 6 mA); its Vce is its own Vbe.
*     While vb rises, Qbh passes through Vce of 1.4 to 2.1 V at 0.2 to 0.9 mA for about 0.2 ns (without Qsu
*     it passed 1.5 V at 0.8 mA likewise). With .option warn=1 the 1 ns power-up names Qbh and Qr above
*     Vce 1.6 V (up to 1.71 V), as it did before Rz and Qsu; in benches/unit/bias.sp's 10 ns ramp Qref now
*     also reports up to 1.64 V for about 1 ns while vcc passes 1.6 V, its emitter still at 0 V (off, before
*     vb is up), as Qr does there.
* Loads: vb goes to every tail of the slice (about 50 mA of tails: 50 mA over beta is about 25 uA at fast
*   and 200 uA at slow) along a long line; vtt goes to rx_term's centre tap (2.4 pF more there) and carries
*   only the CTLE's base currents (a few uA) at DC. No wire capacitance is added: both lines are decoupled
*   with pF, far above a wire's.
* Corners (benches/unit/bias.sp):            tt      slow_cold  slow    fast
*   vb (V)                                   0.992   1.078      0.941   1.027
*   vtt - vcc (V)                           -0.450  -0.490     -0.501  -0.402
*   vtt output resistance at 1 kHz (ohm)     269     251        333     218
*   vb output resistance at 1 kHz / 100 MHz  3 / 24  3 / 25     10 / 32 1 / 16
*   100 uA load step on vtt / on vb (mV)     24/0.35 22/0.33    31/1.1  19/0.11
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
*   Measured in benches/unit/bias.sp (collectors at 1.0 V), mA:
*     I       Nx   Re (ohm)  rppd w x l (um)   tt      slow_cold  slow    fast
*     0.25    2    774       1 x 2.741         0.2489  0.2509     0.2476  0.2479
*     0.5     5    398.6     1 x 1.279         0.4997  0.5012     0.5060  0.4888
*     1       10   199.7     4 x 2.81          0.9986  0.9995     0.9978  0.9912
*     2       2 x (Nx=10, 199.7 ohm)           1.997   1.999      1.996   1.982
*   Compact tails, for comparison (+-5 % over the corners):
*     0.25    1    682.7     1 x 2.385         0.2498  0.2576     0.2447  0.2525
*     0.5     1    292.2     1 x 0.864         0.4969  0.5251     0.4843  0.5036
*     1       2    146.2     4 x 1.995         0.9913  1.045      0.9507  1.023
*     2       4    73.2      8 x 1.997         1.982   2.088      1.901   2.047
.subckt bias iref vb vtt vcc vdd vss
* --- vb: reference and beta helper ---
XRc_ref iref c_ref vss rppd w=1u l=19.2u
XQref c_ref vb e_ref vss npn13G2 Nx=1
XRref e_ref vss vss rppd w=1u l=7.515u
XRz iref z_comp vss rppd w=1u l=20u
XCcomp z_comp vss cap_cmim w=7.07u l=7.07u
XRc_bh vcc c_bh vss rppd w=1u l=3.62u
XQbh c_bh iref vb vss npn13G2 Nx=1
XQsu vcc vcc c_bh vss npn13G2 Nx=2
XRbleed vb vss vss rppd w=1u l=25.7u
XCvb vb vss cap_cmim w=50u l=50u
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
