* iref: the chip's bias block's current source that feeds the slice's iref pin (bench-only model of the
*   outside world; the ideal elements in it are allowed here only).
* Ports: out (to the iref pin), vcc (the supply the source hangs on), vss.
*   iref_src  out vcc vss                 100 uA, steady (operating point, ac, and transients that start
*                                          powered)
*   iref_ramp out vcc vss tstart=0 tr=1n  the same source, off until tstart and switched on over tr (the
*                                          power-up decks); on for the operating point and ac
* Topology: the output device Mout, an sg13_hv PMOS (source and bulk on vcc, drain into the iref pin), is
*   one side of a simple mirror whose diode-connected side Mref (the same device) carries an ideal 100 uA
*   reference. The chip's bias block holds Mout's gate line stiff at Mref's Vsg below vcc: the model's ideal
*   buffer (Egate; in iref_ramp the B-source Bgate) copies Mref's Vsg onto Mout's gate referred to vcc, and
*   Mref sits on its own ideal supply Vs at the corner's vcc. So the pin sees a real PMOS drain (its output
*   resistance, drain capacitance and headroom), the reference's current is not drawn from the deck's vcc,
*   and the gate line needs no time to charge (an unbuffered mirror's 0.5 pF of gate, pulled up by a 1 ns
*   vcc ramp and discharged by 100 uA alone, took about 10 ns to come back: tried). iref_ramp's enable
*   (Von, 0 to 1 over tr from tstart) scales that Vsg from 0: Mout conducts once it passes the threshold,
*   so its current arrives in the last third or so of the ramp, as the square law gives.
*   The iref pin sits near 1.8 V (1.81 V at tt, 1.96 V at slow_cold: docs/interfaces.md), above vdd, so a
*   1.2 V sg13_lv device cannot source it (its drain would see the whole vcc while the pin is low at
*   power-up); the sg13_hv device takes the whole vcc. No cascode: it would need about twice the headroom,
*   and at slow_cold (vcc 2.375 V) only about 0.42 V is left across the source.
* Sizes and why: Mref and Mout w=100u l=2u ng=10: long enough for an output resistance near 1 Mohm, wide
*   enough that the output stays in saturation with 0.33 V across it at slow_cold. Cwire 100 fF: the route
*   from the chip's bias block to the pin (an estimate, about 0.5 mm of wire), to vss.
* Figures (benches/unit/iref.sp, `make unit NAME=iref CORNER=...`, schematic, the kit's sg13_hv models; the
*   output held by a swept source; headroom = vcc - vout where the current is 1 % below its value with
*   1.0 V across; rout at vout 1.8 V / 1.96 V):
*                            tt          slow        slow_cold   fast
*   Vsg of Mref (V)          1.02        1.04        1.11        0.99
*   headroom (V)             0.36        0.40        0.33        0.32
*   rout (Mohm)              1.06/0.66   0.60/0.15   0.83/0.39   1.36/1.04
*   current at 1.8 V (uA)    99.8        99.6        99.6        99.9
*   The headroom left at the iref pin at each corner is in docs/interfaces.md.
.subckt iref_src out vcc vss
Vs s vss {vcc}
Iref_in g vss 100u
XMref g g s s sg13_hv_pmos w=100u l=2u ng=10
Egate gout vcc g s 1
XMout out gout vcc vcc sg13_hv_pmos w=100u l=2u ng=10
Cwire out vss 100f
.ends iref_src

.subckt iref_ramp out vcc vss tstart=0 tr=1n
Vs s vss {vcc}
Iref_in g vss 100u
XMref g g s s sg13_hv_pmos w=100u l=2u ng=10
Von on vss dc 1 pwl(0 0 {tstart+1f} 0 {tstart+1f+tr} 1)
Bgate gout vss v = v(vcc) - v(on) * (v(s) - v(g))
XMout out gout vcc vcc sg13_hv_pmos w=100u l=2u ng=10
Cwire out vss 100f
.ends iref_ramp
