* div5: CMOS divide-by-5 of the 1.25 GHz clock with active-low reset; ck5 (250 MHz) for 16 deser5 and ck250.
* Topology: ck passes two local inverter pairs, one (cp, cpb) for the divider and the synchroniser, one
*   (rcpb, rcp) for the retiming flip-flop only. Three static TG master-slave flip-flops on ck rising hold
*   the state inverted, (ua, ub, uc) = not (a, b, c), with a <- nor(b, c), b <- a, c <- b, i.e.
*   ua <- nand(ub, uc), ub <- ua, uc <- ub. From reset (a, b, c) = 000 the states run
*   000 -> 100 -> 110 -> 011 -> 001 -> 000; the unused states 010, 101 and 111 enter this cycle within two
*   clocks, so the divider cannot lock up. a is retimed by a flip-flop on ck falling (clocked from rcpb),
*   and ck5 = that and the internal reset, through one nand and one inverter. ck5 is high for 2 of 5 ck
*   periods: duty cycle 40/60.
* Reset: rstn is asynchronous (the port's reset). Low, it sets the synchroniser flip-flop at once, whose
*   output (rin low, ri high) sets every divider flip-flop's outputs high (ua = ub = uc = 1) in master and
*   slave (master inverter nor(m, rst), slave output nand(s, rstn), and the slave node s held low) and
*   holds ck5 low at the output nand, whatever ck does. After rstn rises the synchroniser (one flip-flop
*   on ck rising, d tied low, clocked four inverters after the pin) releases the reset just after the
*   next ck rising edge; the divider moves first on the one after (the second after the release, or the
*   first for a release up to about 100 ps after a ck rising edge at the pin), ck5 rises half a ck period
*   plus the retiming path after it, then every 5th ck rising edge. The divider's nand takes rin as well,
*   so that in reset each flip-flop's input equals its reset state (docs/failures/div5-reset-release-race.md:
*   without it the divider counted at the release). One synchroniser flip-flop, not two: its output has
*   about half a ck period to resolve before the divider samples it, and a second one would delay ck250's
*   first edge by another 0.8 ns (the same note). No release phase makes a runt (release sweep below).
* Why ck5 is retimed on ck falling: deser5's load window is centred about half a ck period plus a few gate
*   delays after ck rising at every corner; a ck5 delay of gate delays alone cannot follow it over the
*   corners (docs/failures/div5-ck5-window-corners.md; earlier, docs/failures/cmos-div5-falling-edge.md).
* Figures (unit deck benches/unit/div5.sp, schematic; ck through 100 ohm with the clock c2mos's edges at
*   each corner, 120 ps at tt and fast, 200 ps at slow and slow_cold; release sweep: rstn released at 14
*   points across one ck period):
*                                     tt         slow       slow_cold  fast
*   ck rising to ck5 rising (ps)      695        824        816        622
*   ck5 10-90 % rise (ps)             98         135        119        71
*   ck5 period (ns) / duty (%)        4.000/41.3 4.000/41.8 4.000/41.8 4.000/40.9
*   rstn falling to ck5 low (ps)      27         175        170        see below
*   ck5 highest in reset (mV)         12         29         16         0
*   release sweep: edge ck5 follows   1..2       2..3       2..3       1..2
*   release sweep: first high (ps)    1651       1671       1673       1634
*   release sweep: glitch before (mV) 0.7        0.6        0.7        0.8
*   vdd current (uA)                  185        172        172        199
*   nodes max/min (V)                 1.386/-0.225 1.332/-0.201 1.384/-0.253 1.466/-0.263
*   (tt and fast: earlier runs of this circuit, whose deck edges are unchanged; slow and slow_cold: the deck
*   with 200 ps edges, `make unit NAME=div5 CORNER=slow` and `slow_cold` on the tree of commit 4307984.
*   At slow and slow_cold ck5 comes more than a ck period after the ck rising edge that moved the divider:
*   the deck's delay_ck_to_ck5_ps, which measures from the last ck rising edge before ck5's, reads 24 and
*   16 ps, and its delay_after_rerelease_ps 824 and 816 ps, the figures above; the release sweep's edge
*   count reads one higher for the same reason (the chained deck gave 815 ps at slow). At fast the reset at
*   18.5 ns came while ck5 was already low, so rstn-to-ck5-low was not measured there; ck5 stayed low
*   through it. With 195 ps edges the slow_cold transient stopped at 15.70 ns, the start of ck's 19th
*   falling edge ("time step too small", the same with Gear integration, a 2 ps largest step or reltol
*   1e-4): docs/failures/div5-deck-slow-cold-breakpoint.md. Node extremes: internal nodes of the series
*   stacks (the nand3, the flip-flops' nor and nand: x1 of flip-flop c highest) and the slave nodes pass
*   the rails by up to 0.25 V at every corner, while a reset forces the flip-flops and at the clock edges.
*   A node against a rail is no device's voltage: each device's own terminal pairs (tools/mosv: |Vgs|,
*   |Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb| against the kit's sg13_lv rating, 1.6 V each in the model cards)
*   reach at most 1.523 V at fast (|Vds| of flip-flop b's stack nmos xmi3na, drain on ub, source on the
*   stack node at -0.26 V, in the reset while running), 1.422 V at tt, 1.339 V at slow and 1.393 V at
*   slow_cold; no device is above the rating at any corner (0 ps above); the largest forward junction bias is
*   0.263 V (docs/failures/cmos-terminal-check-against-rails.md).)
* Sizes and why: ck pin inverters 0.6/1.2u twice (two small gates on the shared ck net; the clock c2mos
*   unit deck and the chained deck carry both); second inverters 0.8/1.6u (cp: 3 divider flip-flops'
*   gates and the synchroniser's inverter) and 0.6/1.2u (rcp: the retiming flip-flop only). Flip-flop
*   gates 0.3/0.45u (master) and 0.4/0.6u (slave), nand output 1/1.2u, weak feedback 0.15/0.2u. Retiming
*   flip-flop (div5_dffr, no reset: in reset its input a is 0 and the output nand holds ck5 low) with a
*   0.6/1.2u output inverter; output nand 4/4u and inverter 9/18u into 210 fF (fan-out about 3 to 4 each).
*   Synchroniser: one div5_dffs (Xy1, d tied low, set by the reset) clocked from cp through two inverters
*   (0.3/0.6u, 0.6/1.2u), off the divider's clock nets, then two inverters (0.6/1.2u) for rin and ri.
* Loads: ck5 drives the ck5 inputs of 16 deser5 (one 0.4/0.8u inverter each, ~3 fF), the 150 fF wire
*   estimate and the slice's ck250 output (20 fF estimate): 210 fF in all.
* Corners: all delays scale with the CMOS corner; the divider has no analogue bias.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng.
* MOS count: 134, all sg13_lv_nmos/pmos (was 82: the synchroniser, the retiming flip-flop, its clock pair,
*   the nand3 and the reset devices on the slave nodes).
* div5_inv: inverter
.subckt div5_inv a y vdd vss wn=0.4u wp=0.8u l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends div5_inv
* div5_dffs: static TG master-slave flip-flop on cp rising (master transparent while cp low),
*   q = d; rstn low (rst high) sets q high in both latches and holds the slave node s low
.subckt div5_dffs d q cp cpb rstn rst vdd vss wqp=1u wqn=1.2u
XMt1n d cpb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d cp m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* mb = nor(m, rst)
XMi1pa x1 m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMi1pb mb rst x1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMi1na mb m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi1nb mb rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMf1n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1p mf mb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt2n mf cp m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf cpb m vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt3n mb cp s vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMt3p mb cpb s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* q = nand(s, rstn)
XMi3pa q s vdd vdd sg13_lv_pmos w={wqp} l=0.13u ng=1
XMi3pb q rstn vdd vdd sg13_lv_pmos w={wqp} l=0.13u ng=1
XMi3na q s x3 vss sg13_lv_nmos w={wqn} l=0.13u ng=1
XMi3nb x3 rstn vss vss sg13_lv_nmos w={wqn} l=0.13u ng=1
XMf3n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf3p sf q vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt4n sf cpb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf cp s vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
* reset holds s low as well, so that q rising under the reset cannot lift the weakly held s through the
* nand's gate-drain capacitance (it reached 1.56 V at tt when the reset came while q was low)
XMrs s rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends div5_dffs
* div5_dffr: static TG master-slave flip-flop without reset (the retiming stage), on cp rising (master
*   transparent while cp low), q = d; the slave's output inverter 0.6/1.2u drives the output gate
.subckt div5_dffr d q cp cpb vdd vss
XMt1n d cpb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d cp m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMi1n mb m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMf1n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1p mf mb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt2n mf cp m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf cpb m vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt3n mb cp s vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMt3p mb cpb s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi3n q s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMi3p q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf3n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf3p sf q vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
XMt4n sf cpb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf cp s vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
.ends div5_dffr
* div5_nand3: three-input nand
.subckt div5_nand3 a b c y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMna y a x1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMnb x1 b x2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMnc x2 c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends div5_nand3
* div5_nand2: two-input nand
.subckt div5_nand2 a b y vdd vss wn=0.8u wp=0.8u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends div5_nand2
.subckt div5 ck rstn ck5 vdd vss
* clock: one inverter pair, cp = ck (flip-flops on ck rising), cpb its complement
Xbc1 ck cpb vdd vss div5_inv wn=0.6u wp=1.2u
Xbc2 cpb cp vdd vss div5_inv wn=0.8u wp=1.6u
* reset: rstn (asynchronous) sets the synchroniser flip-flop at once; it releases the internal reset
* (rin low while active) just after the first ck rising edge after rstn rises, and the divider first
* moves on the second. Its clock (ycp, ycpb) is cp through two more inverters, off the divider's clock
* nets.
Xbr1 rstn ra vdd vss div5_inv wn=0.3u wp=0.6u
Xbr2 ra ran vdd vss div5_inv wn=0.6u wp=1.2u
Xby1 cp ycpb vdd vss div5_inv wn=0.3u wp=0.6u
Xby2 ycpb ycp vdd vss div5_inv wn=0.6u wp=1.2u
Xy1 vss y1 ycp ycpb ran ra vdd vss div5_dffs
Xbs1 y1 rin vdd vss div5_inv wn=0.6u wp=1.2u
Xbs2 rin ri vdd vss div5_inv wn=0.6u wp=1.2u
* state kept inverted: (ua, ub, uc) = not (a, b, c); a <- nor(b, c), b <- a, c <- b
* i.e. ua <- nand(ub, uc), ub <- ua, uc <- ub; reset sets ua = ub = uc = 1 (a = b = c = 0). The nand
* takes rin too, so that in reset every flip-flop's input agrees with its reset state (nua = 1): the
* masters then hold the reset value, and a release while cp is high (the slaves transparent) moves nothing.
Xnd ub uc rin nua vdd vss div5_nand3
Xfa nua ua cp cpb rin ri vdd vss div5_dffs
Xfb ua ub cp cpb rin ri vdd vss div5_dffs
Xfc ub uc cp cpb rin ri vdd vss div5_dffs
* retiming flip-flop on ck falling, clocked by its own pair from the pin (rcpb rises as ck falls), so that
* its clock carries no other load: ar = a half a ck period later
Xbk1 ck rcpb vdd vss div5_inv wn=0.6u wp=1.2u
Xbk2 rcpb rcp vdd vss div5_inv wn=0.6u wp=1.2u
Xa ua a vdd vss div5_inv wn=0.3u wp=0.6u
Xfr a ar rcpb rcp vdd vss div5_dffr
* output: ck5 = ar and rin (low during reset; high 2 of 5 ck periods)
Xo2 ar rin o2 vdd vss div5_nand2 wn=4u wp=4u
XMo3n ck5 o2 vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XMo3p ck5 o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
.ends div5
