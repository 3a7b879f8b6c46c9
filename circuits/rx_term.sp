* rx_term: the receive pads: ESD diodes, the pad's own capacitance and the 100 ohm rsil termination to vtt.
* Topology (per side, padp shown; padn the same):
*   padp -+- Cpad_p (pad metal and routing, lumped estimate) to vss
*         +- Xesd_vdd_p diodevdd_2kv (pad to vcc) and Xesd_vss_p diodevss_2kv (vss to pad)
*         +- Rt_p 50 ohm rsil to the centre tap = the vtt pin; Ctap (cap_cmim) decouples the tap to vss.
*   The tap is driven by vtt from bias through this block's pin; the pads sit at vtt (common mode) and
*   feed the CTLE's bases directly.
* Operating point (tt): no current of its own; pads at vtt = vcc - 0.45 V (2.05 V); the ESD diodes are
*   reverse biased by 0.45 V (to vcc) and 2.05 V (to vss).
* Sizes and why:
*   Rt 50.0 ohm at tt including both rsil heads (rsil 7 ohm/sq, 4.5 ohm um / w a head): w 6 um,
*     l 41.98 um (benches/unit/rx_term.sp: r_term_side). The width carries the 4 mA of a long run (400 mV
*     across 100 ohm) on about 15 contacts a head at 0.3 mA a contact (SG13G2 Process Specification
*     Rev. 1.2, section 2.7, Rsil: current limited by the contacts; section 2.15, Maximum Current
*     Densities: 0.3 mA a contact). rsil's own capacitance is in the kit's model.
*   ESD: the 2 kV diodes (about 25 fF to vcc and 22 fF to vss at the pad's bias, by hand from the kit's
*     diode parameters).
*   Cpad 135 fF: estimate of a 60 um bond pad on the top metals and its routing to the ESD and the
*     termination (SG13G2's bondpad model is empty). With the diodes and rsil that gives 195 fF a side,
*     200 fF with the single-pair CTLE of before; the four-pair CTLE adds 23 fF (218.1 fF a side at tt,
*     benches/unit/rx_term.sp at setting 2, the circuit of commit e2d4c55): the three off pairs' input devices.
*   Ctap 2.4 pF (cap_cmim 40 x 40 um): the pads' common-mode impedance is 23 ohm at 5 GHz (25 ohm of
*     termination in parallel, plus the tap).
* Loads: the CTLE's four pairs' bases (about 23 fF and a few uA a side) on the pads; the far end (50 ohm a side through
*   the channel) drives them. No further wire estimate: the CTLE sits at the pads.
* Corners (benches/unit/rx_term.sp):           tt      slow_cold  slow    fast
*   Rt a side (ohm): rsil +-14 %, 3100 ppm/K    50.0    45.4       71.1    34.5
*   pad capacitance a side, alone (fF)          195     193        196     193
*   differential return loss at 5 GHz (dB)     16.4    16.4       12.2    13.2
*     (with the CTLE and cml_buf behind it)     16.1    16.2       11.9    13.1   (single-pair CTLE)
*     (the four-pair CTLE, setting 2; tt only)  15.1
*   The termination follows rsil (the specification's 100 ohm rsil termination): at slow (wcs, 105 C) it
*   is 42 % high, at fast (bcs, -40 C) 31 % low; the DC return loss is then 15 dB.
.subckt rx_term padp padn vtt vcc vss
* --- padp ---
Cpad_p padp vss 135f
Xesd_vdd_p vcc padp vss diodevdd_2kv
Xesd_vss_p vcc padp vss diodevss_2kv
XRt_p padp vtt vss rsil w=6u l=41.98u
* --- padn ---
Cpad_n padn vss 135f
Xesd_vdd_n vcc padn vss diodevdd_2kv
Xesd_vss_n vcc padn vss diodevss_2kv
XRt_n padn vtt vss rsil w=6u l=41.98u
* --- centre tap decoupling ---
XCtap vtt vss cap_cmim w=40u l=40u
.ends rx_term
