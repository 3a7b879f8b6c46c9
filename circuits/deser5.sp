* deser5: CMOS 1:5 deserialiser, 1.25 Gb/s serial data in, 5-bit word out at 250 MHz.
* Topology: d, ck and ck5 each pass one local inverter pair (each pin is one small gate). A 5-stage shift
*   register (sh0 newest ... sh4 oldest) shifts on ck rising; a 5-bit load register takes sh4..sh0 on ck5
*   rising and holds them as q0..q4 for a whole ck5 period; each q has a two-inverter output buffer.
*   Bit order: q0 = the oldest of the five bits (shifted in first), q4 = the newest (sampled on the ck edge
*   just before the ck5 edge).
* Flip-flops (deser5_dff): static transmission-gate master-slave, positive edge: master transparent while
*   ck is low, slave while ck is high, weak clocked feedback inverters. Chosen over TSPC because it is static:
*   the load register holds its word for 4 ns at 105 C with no leakage limit, it works at any clock rate a
*   bench may use, and its two clock phases come for free from the local inverter pair. No reset (data).
* Timing between ck5 and ck (unit deck benches/unit/deser5.sp: ck5's pin delay dl after ck rising edge
*   k swept; the word wanted is the bits sampled on ck edges k-4..k; schematic, design-time runs): the load
*   is right for dl from 200 to 925 ps at tt (wrong at 175 and 950 ps) and from 300 to 1000 ps at slow
*   (one word of five wrong at 275 ps, all wrong at 1025 ps). So ck5 must not rise from ~125 ps to ~200 ps
*   after any ck rising edge at tt (~200 to ~300 ps at slow), where the shift register's outputs move;
*   anywhere else it loads the five bits sampled up to the last ck rising edge that came at least ~200 ps
*   (slow ~300 ps) before it.
* Timing between d and ck (same deck, the pattern delayed so that d changes x ps after each ck rising edge
*   at the pins, 25-50 ps grid): at tt d counts for that edge when it changes 75 ps or more before it (not
*   at 50 ps) and for the next edge when it changes at the edge or later (one word of four wrong at 25 ps
*   before); at slow the first is 150 ps before (two of four wrong at 100 ps), the second again at the edge.
*   So d must hold still from ~75 ps (tt) / ~150 ps (slow) before each ck rising edge until the edge.
*   ck5 rising to q: 261 ps at tt, 365 ps at slow. vdd current 95 uA at tt, 90 uA at slow (ck 1.25 GHz,
*   ck5 250 MHz, 1.25 Gb/s data).
* Sizes and why: clock pin inverter 0.4/0.8u (about 2-4 fF, the load a c2mos output sees per deser5); the
*   second inverter 1/2u drives the 5 flip-flops' transmission gates (~10 fF a phase). Data pin 0.3/0.6u.
*   Transmission gates 0.3/0.45u, forward inverters 0.4/0.8u, feedback inverters 0.15/0.2u (weak, so that
*   the gate overrides them), all L = 0.13u. Output buffers 0.3/0.6u then 0.6/1.2u for a logic input and
*   a short wire.
* Loads: d from one c2mos (data), ck from the clock c2mos (shared by 16 deser5 and div5), ck5 from div5
*   (shared by 16 deser5); q0..q4 go to the logic (the unit deck loads each with 5 fF).
* Corners: all delays scale with the CMOS corner; the ck5 window moves with the shift register's
*   clock-to-q (later at slow, earlier at fast), see the deck's figures.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng.
* deser5_dff: static TG master-slave flip-flop, rising edge of ck (ckb its complement), q = d
.subckt deser5_dff d q ck ckb vdd vss
* master: transparent while ck low
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi1n mb m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMf1n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1p mf mb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf ckb m vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
* slave: transparent while ck high
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi3n q s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi3p q s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMf3n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf3p sf q vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt4n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf ck s vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
.ends deser5_dff
* deser5_inv: inverter
.subckt deser5_inv a y vdd vss wn=0.4u wp=0.8u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends deser5_inv
.subckt deser5 d ck ck5 q0 q1 q2 q3 q4 vdd vss
* input buffers: one inverter pair each
Xbd1 d db vdd vss deser5_inv wn=0.3u wp=0.6u
Xbd2 db dl vdd vss deser5_inv wn=0.3u wp=0.6u
Xbc1 ck ckb vdd vss deser5_inv wn=0.4u wp=0.8u
Xbc2 ckb ckl vdd vss deser5_inv wn=1u wp=2u
Xbl1 ck5 ck5b vdd vss deser5_inv wn=0.4u wp=0.8u
Xbl2 ck5b ck5l vdd vss deser5_inv wn=1u wp=2u
* shift register on ck: sh0 newest, sh4 oldest
Xs0 dl sh0 ckl ckb vdd vss deser5_dff
Xs1 sh0 sh1 ckl ckb vdd vss deser5_dff
Xs2 sh1 sh2 ckl ckb vdd vss deser5_dff
Xs3 sh2 sh3 ckl ckb vdd vss deser5_dff
Xs4 sh3 sh4 ckl ckb vdd vss deser5_dff
* parallel load register on ck5: q0 oldest, q4 newest
Xl0 sh4 w0 ck5l ck5b vdd vss deser5_dff
Xl1 sh3 w1 ck5l ck5b vdd vss deser5_dff
Xl2 sh2 w2 ck5l ck5b vdd vss deser5_dff
Xl3 sh1 w3 ck5l ck5b vdd vss deser5_dff
Xl4 sh0 w4 ck5l ck5b vdd vss deser5_dff
* output buffers
Xo0a w0 w0b vdd vss deser5_inv wn=0.3u wp=0.6u
Xo0b w0b q0 vdd vss deser5_inv wn=0.6u wp=1.2u
Xo1a w1 w1b vdd vss deser5_inv wn=0.3u wp=0.6u
Xo1b w1b q1 vdd vss deser5_inv wn=0.6u wp=1.2u
Xo2a w2 w2b vdd vss deser5_inv wn=0.3u wp=0.6u
Xo2b w2b q2 vdd vss deser5_inv wn=0.6u wp=1.2u
Xo3a w3 w3b vdd vss deser5_inv wn=0.3u wp=0.6u
Xo3b w3b q3 vdd vss deser5_inv wn=0.6u wp=1.2u
Xo4a w4 w4b vdd vss deser5_inv wn=0.3u wp=0.6u
Xo4b w4b q4 vdd vss deser5_inv wn=0.6u wp=1.2u
.ends deser5
