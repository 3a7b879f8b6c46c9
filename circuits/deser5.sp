* deser5: CMOS 1:5 deserialiser, 1.25 Gb/s serial data in, 5-bit word out at 250 MHz. 122 MOS.
* Topology: d passes four inverters, ck five, ck5 two; the first of each is the pin's one small gate
*   (d 0.3/0.6u, ck and ck5 0.4/0.8u, as before, so the pin-load models in the c2mos and div5 unit decks,
*   which copy the first two stages, still hold; on ck the second stage is now 0.4/0.8u, lighter than the
*   models' 1/2u with 10 fF, so they err on the heavy side). A 5-stage shift register (sh0 newest ... sh4 oldest)
*   shifts on ck rising; a 5-bit load register takes sh4..sh0 on ck5 rising and holds them as q0..q4 for a
*   whole ck5 period. Each load flip-flop's slave inverter drives its q pin directly (no output buffers).
*   Bit order: q0 = the oldest of the five bits (shifted in first), q4 = the newest (sampled on the ck edge
*   just before the ck5 edge).
* Shift register (deser5_dffd, 8 MOS): dynamic transmission-gate master-slave, positive edge: master TG +
*   inverter, slave TG + inverter, no feedback. The storage inverters are 0.8/1.6u, twice the forward
*   inverters elsewhere, so that the channel charge of the gate that closes last moves the storage node
*   half as far (docs/failures/deser5-storage-node-kick.md). At 1.25 GHz each storage node (an inverter's gate) is held
*   at most 400 ps (half a ck period); its outputs are inverter outputs, so the load register's master,
*   which is transparent on them for 2.4 ns, never shares charge with a floating node. Chosen over TSPC
*   (9 MOS, inverted output): a TSPC stage's output floats while ck is low and would be loaded by the load
*   register's transmission gate and keeper; an 11-MOS TSPC with an output inverter costs more than this.
*   Not static: the shift register needs a running clock of at least some hundreds of MHz (not
*   characterised below 1.25 GHz); the data it holds are only meaningful while ck runs anyway.
* Load register (deser5_dffs, 12 MOS): static TG master-slave with unclocked weak keepers (0.15/0.15u at
*   L = 0.4u, about 1/8 of the 0.3/0.45u L = 0.13u transmission gate's drive, so the gate always overrides
*   the keeper); it holds its word for 4 ns at 105 C with no leakage limit. The slave inverter 0.4/0.8u
*   drives q (5 fF) and the keeper.
* Clocks: ck -> 0.4/0.8u -> 0.4/0.8u -> 0.4/0.8u -> 1/2u (ckl) -> 0.8/1.6u (ckb): the pin inverter drives
*   one small gate; the two 0.4/0.8u inverters after it delay the internal shift clock (and so the d window
*   and the ck5 window) by about 50 ps at tt, which centres the d window between the slice's streams
*   (docs/failures/c2mos-deser5-shift-clock-early.md); the two phases come from the two stronger
*   inverters. ck5 -> 0.4/0.8u (ck5b) -> 1/2u (ck5l).
* Data: d -> 0.3/0.6u -> 0.3/0.6u -> 0.3/0.6u -> 0.6/1.2u (all L = 0.13u, so the edge at the master stays
*   sharp; a long-L delay widened the aperture: docs/failures/deser5-long-l-data-delay.md).
* Timing (unit deck benches/unit/deser5.sp, schematic, this circuit; ck 0-100 % edges 120 ps at tt, 195 ps
*   at slow and slow_cold, 90 ps at fast, ck5 125 / 190 / 95 ps, as the c2mos and div5 unit decks give them;
*   d 40 ps edges; each figure a bisection to 5 ps between a passing and a failing point checked first;
*   "@1.14": the corner with vdd 1.14 V, 5 % low):
*                                     tt        slow      slow_cold fast      tt@1.14   fast@1.14 
*   ck5 window (ps after ck)          not run   371..1093 384..1100 187..956  290..1043 229..996  
*   d counts for the edge: setup (ps) not run   63        66        44        63        54        
*   d counts for the next: hold (ps)  not run   28        35        -4        6         -1        
*   search ends not as assumed        not run   0         0         0         0         0         
*   ck5 to q (ps)                     not run   426       534       236       367       305       
*   vdd current (uA)                  not run   119       123       139       123       127       
*   nodes max/min (V)                 not run   1.26/-0.10 1.30/-0.12 1.38/-0.10 1.26/-0.10 1.26/-0.10
*   ck5 window: the ck5 delay after a ck rising edge (pins) for which the three words are right. setup:
*   d counts for an edge when it changes at least this long before it (negative: after it); hold: from
*   this long after an edge, a change counts for the next edge; between the two the bit is not defined.
*   vdd current with ck 1.25 GHz, ck5 250 MHz, 1.25 Gb/s data, ck5 at 600 ps.
*   Against div5's ck5 (ck rising to ck5 rising: its unit deck 695 ps at tt and 622 ps at fast; the chained
*   deck 815 ps at slow, 791 ps at slow_cold, 726 ps at tt@1.14, 660 ps at fast@1.14) the window extends
*   435/334 ps before/after it at fast, 444/278 at slow, 407/309 at slow_cold, 436/317 at tt@1.14 and
*   431/336 at fast@1.14; tt at 1.2 V was not run on this deck (the tt@1.14 column stands for it): the
*   +-250 ps asked is met everywhere run (before: 208 ps on the early side at fast).
*   The d window's place is now set by the slice's streams, not by the block alone: the earlier asks (setup
*   about 75 ps at tt and 150 ps at slow, hold "right after the edge") give way to the budget below, which
*   needs d held up to 28 ps (slow) and 35 ps (slow_cold) after the edge and has at least 157 ps for it.
* Budget of the c2mos-to-deser5 interface (chained deck benches/unit/chain.sp, schematic: div2 at the
*   slice's load, demux12 D0 on (Q, /Q), D1 on (/I, I), D3 on (/Q, Q) fed by sampler-like sources, the
*   data c2mos, the clock c2mos on I, six deser5, div5; vdd 5 % low at every corner: tt and fast at
*   1.14 V). "available": how long d stays before the capturing edge (setup) and after the previous one
*   (hold) at the deser5 pins, over every d crossing of 10.5 ns; "margin": available less this deck's
*   setup or hold at the same corner and vdd. D0 and D3 bind (D0b, D1b, D3b within 1 ps of D0a, D1a, D3a);
*   D2 and the edge streams share these clock phases.
*                                     tt@1.14     slow        slow_cold   fast@1.14   
*   D3/E3 setup available (ps)        191         189         194         192         
*   D3/E3 setup margin (ps)           128         126         128         138         
*   D0/E0 hold available (ps)         206         210         192         203         
*   D0/E0 hold margin (ps)            200         182         157         204         
*   D1,D2,E1,E2 setup available (ps)  391         389         393         391         
*   D1,D2,E1,E2 setup margin (ps)     328         326         327         337         
*   D1,D2,E1,E2 hold available (ps)   407         411         393         403         
*   D1,D2,E1,E2 hold margin (ps)      401         383         358         404         
*   deser5 setup / hold need (ps)     63/6        63/28       66/35       54/-1       
*   chain words wrong / checked       0/18        0/18        0/18        0/18        
*   shift clock duty at deser5 (%)    49.7        50.1        48.3        49.5        
*   (words: each of the six streams' deser5 word at three ck5 edges against the bits d held at the five
*   shift edges before it. The slow and slow_cold chain runs had an earlier state of this change, four
*   added clock inverters here and two synchroniser flip-flops in div5: the pin timing, from which the
*   "available" rows come, is the same, but their word checks are of that state; tt@1.14 and fast@1.14
*   ran the final circuits.) Before this change (the earlier deser5 against the same pin timing, its own
*   unit-deck windows): D3 setup margin 84 ps at tt, 64 at slow, 69 at slow_cold, against 235 to 237 ps
*   of D0 hold margin (docs/failures/c2mos-deser5-shift-clock-early.md).
* Sizes and why: transmission gates 0.3/0.45u (pmos wider for similar drive), forward inverters 0.4/0.8u
*   (the shift register's storage inverters 0.8/1.6u, above), all L = 0.13u; keepers as above. Shift flip-flop outputs drive the next stage's gate and one load
*   flip-flop's gate (~4 fF); a slower shift output (slave inverter at L = 0.3u) made the load register
*   lose its keeper fight (docs/failures/deser5-slow-shift-output.md).
* Loads: d from one c2mos (data), ck from the clock c2mos (shared by 16 deser5 and div5), ck5 from div5
*   (shared by 16 deser5); q0..q4 go to the logic (the unit deck loads each with 5 fF).
* Corners: all delays scale with the CMOS corner; the ck5 window moves with the shift register's
*   clock-to-q (later at slow, earlier at fast), see the figures.
* Terminal voltages (the deck's ck5 = 600 ps run; every node and every sg13_lv device of the deser5): the
*   highest and lowest node voltages are in the table (tools/vterm). They pass vdd and vss by about 0.1 V
*   at every corner: the storage nodes (kicked by the closing transmission gate, halved by the 0.8/1.6u
*   storage inverters) and the d buffer's first nodes, which the deck drives with 40 ps edges (the c2mos
*   gives 70 to 120 ps). Each device's own terminal pairs (tools/mosv: |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|,
*   |Vsb| against the kit's sg13_lv rating, 1.6 V each in the model cards): at most 1.393 V at fast (|Vgd|
*   of the first shift stage's master transmission-gate pmos), 1.337 V at tt, 1.265 V at slow and 1.296 V
*   at slow_cold (the d buffer's second inverter); no device above the rating at any corner, 0 ps above;
*   the largest forward junction bias 0.156 V (docs/failures/cmos-terminal-check-against-rails.md).
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng.
* MOS count: 11 input inverters (22) + 5 x 8 (shift) + 5 x 12 (load) = 122, all sg13_lv_nmos/pmos.
.subckt deser5_dffd d q ck ckb vdd vss
* master: transparent while ck low; m held on the inverter's gate while ck high (<= 400 ps at 1.25 GHz)
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi1n mb m vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* slave: transparent while ck high; s held while ck low
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi3n q s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMi3p q s vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
.ends deser5_dffd
* deser5_dffs: static TG master-slave flip-flop (load register) with unclocked weak keepers
.subckt deser5_dffs d q ck ckb vdd vss
* master: transparent while ck low
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi1n mb m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMk1n m mb vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
XMk1p m mb vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1
* slave: transparent while ck high; its inverter drives q
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi3n q s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi3p q s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMk3n s q vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1
XMk3p s q vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1
.ends deser5_dffs
* deser5_inv: inverter (also the pin-load model in the c2mos and div5 unit decks)
.subckt deser5_inv a y vdd vss wn=0.4u wp=0.8u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends deser5_inv
.subckt deser5 d ck ck5 q0 q1 q2 q3 q4 vdd vss
* input buffers: d four inverters, ck three, ck5 two (the first of each is the pin's one small gate)
Xbd1 d db vdd vss deser5_inv wn=0.3u wp=0.6u
Xbd2 db dx vdd vss deser5_inv wn=0.3u wp=0.6u
Xbd3 dx dxb vdd vss deser5_inv wn=0.3u wp=0.6u
Xbd4 dxb dl vdd vss deser5_inv wn=0.6u wp=1.2u
Xbc1 ck ckb0 vdd vss deser5_inv wn=0.4u wp=0.8u
Xbc1a ckb0 ckd1 vdd vss deser5_inv wn=0.4u wp=0.8u
Xbc1b ckd1 ckd2 vdd vss deser5_inv wn=0.4u wp=0.8u
Xbc2 ckd2 ckl vdd vss deser5_inv wn=1u wp=2u
Xbc3 ckl ckb vdd vss deser5_inv wn=0.8u wp=1.6u
Xbl1 ck5 ck5b vdd vss deser5_inv wn=0.4u wp=0.8u
Xbl2 ck5b ck5l vdd vss deser5_inv wn=1u wp=2u
* shift register on ck: sh0 newest, sh4 oldest
Xs0 dl sh0 ckl ckb vdd vss deser5_dffd
Xs1 sh0 sh1 ckl ckb vdd vss deser5_dffd
Xs2 sh1 sh2 ckl ckb vdd vss deser5_dffd
Xs3 sh2 sh3 ckl ckb vdd vss deser5_dffd
Xs4 sh3 sh4 ckl ckb vdd vss deser5_dffd
* parallel load register on ck5: q0 oldest, q4 newest; the slave's inverter drives the pin
Xl0 sh4 q0 ck5l ck5b vdd vss deser5_dffs
Xl1 sh3 q1 ck5l ck5b vdd vss deser5_dffs
Xl2 sh2 q2 ck5l ck5b vdd vss deser5_dffs
Xl3 sh1 q3 ck5l ck5b vdd vss deser5_dffs
Xl4 sh0 q4 ck5l ck5b vdd vss deser5_dffs
.ends deser5
