* rotator table: rotator 0's code-to-phase table, all 64 codes in one transient, with its real load and the
* divider chain that its clock drives (run by benches/rotator/table.sh, which writes the included files)
*
* What it writes: table.raw, the vectors that build/tools/rottable reads (the phases' ph0 pair, the clock
* at the samplers' clock pins ck0p/ck0n, div2's I and Q, the CMOS shift clock cks and div5's ck250), and
* on the log ivcc_ma and ivdd_ma, the supplies' mean currents over the codes 0 .. 63.
*
* Includes (table.sh links or writes them beside this deck):
*   header.sp    $SIGNOFF_HEADER: the kit's corner (or mismatch) models, temperature, .param vdd and vcc
*   netlist.sp   $SIGNOFF_NETLIST: the leaf blocks (rotator, clkbuf, sampler, div2, demux12, c2mos, div5,
*                deser5, bias)
*   phases.sp    benches/models/phases.sp: the eight 2.5 GHz phases (bench model)
*   codes.sp     the 16 code lines of rotator 0 as PWL sources, written by table.sh from its code schedule
*
* Code schedule (table.sh holds it and writes codes.sp; this deck's tstop below must be its end): the lines
* start at code 63 (the operating point), step forwards one code at a time across the wrap to 0, through
* 1 .. 63 and across the wrap to 0 again, as the logic's decoder moves them: one thermometer line a step; at
* a selector boundary going up, the thermometer line first and the selector lines 100 ps later, when that
* selector carries no current (the logic takes two 4 ns cycles there). A code is held 806.25 ps (2 periods
* and one 6.25 ps step), so that the lines always move about 40 ps after a crossing of ck0p - ck0n, as the
* logic's lines move at a fixed time after its clock (rotator 0's, divided); the codes 8k + 1 (the first
* unit into a pair that carried no current) are held one period more, 1206.25 ps. Of each code's crossings
* the last two, one rising and one falling (550 to 806 ps after the move; 950 to 1206 ps for 8k + 1), are
* measured.
* Why 806.25 ps: a code step takes effect in two parts. The unit that leaves a pair turns off at once (its
* NOR gate's NMOS); the unit that joins the other pair is pulled up from vb through the gate's two series
* PMOS. With 0.5 um PMOS the rest of the step showed 400 to 500 ps after the line moved at tt and 800 to
* 900 ps at slow (commit 5bed3c6, 1606.25 ps a code; docs/failures/rotator-slow-unit-turn-on.md); with the
* 2 um PMOS of circuits/rotator.sp, holding 606.25 ps left the falling crossing of codes 1 and 33 (the first
* unit into a pair that carried no current) unmoved and some rising crossings 0.8 ps short of a 1006.25 ps
* run at tt, while 806.25 ps agreed with 1006.25 ps to 0.12 ps at every code (tt; the circuits of commit 194732a
* in each run). The extracted rotator (layout/rotator.py) turns the first unit into an idle pair on more
* slowly: its pair's tail line and pair node carry the wires now, and discharge before the unit's current
* reaches the loads. With 806.25 ps at tt the falling crossing of codes 1, 17 and 33 was 4.6 to 4.9 ps short
* (it came 567 ps after the move, the rising one 772 ps after it, settled); hence the longer hold there.
* The codes 16j + 1 .. 16j + 8 (the octants where the thermometer adds weight to selector B) are held 200 ps
* more (1006.25 ps, 1406.25 ps for 16j + 1): at slow their falling crossing was short too, and with the
* repaired layout of the drawn rotator code 50's fell below code 49's (benches/rotator/table.sh,
* docs/failures/rotator-table-fall-slow.md). The logic holds a code 8 ns at least (one step per 125 MHz word).

* Stimulus: the phases model (100 ohm a side, 25 ps 20-80 % edges, 30 fF wire) plus one capacitor a line
* standing in for the three other extracted rotators on the same phase lines: 89 fF on ph0, 72 fF on ph1,
* 73 fF on ph2, 91 fF on ph3 (each side), the stand-in of benches/blocks/clockpath.inc, whose header gives
* how it is sized (three times each ph pin's net in the extraction, now 63.7 / 52.5 / 52.8 / 66.9 fF, plus
* the bases' and couplings' load measured in a clock deck with three extracted rotators of the layout before
* its repairs, the mean of tt and slow) and how it was checked on that layout (every line's crossing within
* 0.18 ps of that deck at tt and slow; not checked again on this layout). The two decks keep
* the same stand-in so that this table's code 0 compares with the clock deck's delay. (Before: 30 fF a
* line, the schematic's bases only.)
* Code lines: CMOS levels (0 / vdd) with 50 ps ramps through 1 kohm, as the lane's static lines.
* DUT and its load, as in circuits/slice.sp: rotator 0 -> its clkbuf -> the clock pins of data samplers 0
* (ck0p rising) and 2 (ck0n rising) and div2; div2's I and Q -> the clock c2mos (on I), the clock inputs of
* four demux12 each and 60 fF of wire a side; that c2mos -> div5, the ck pins of 16 deser5 and 150 fF of
* wire; div5's ck5 -> the ck5 pins of 16 deser5 and 170 fF (wire and the ck250 output, as in the div5 unit
* deck). Two estimates stand in for real blocks, to keep a run inside its CPU budget (eight real demux12
* nearly doubled the run's time): each demux12's clock input is its 33 fF a side (circuits/demux12.sp, tt;
* 37.8 fF at slow_cold), and the 16 deser5 pins on each CMOS clock are one pin model (a deser5 pin's first
* two inverters, as in the c2mos unit deck) 16 times as wide, with 16 times its 10 fF node estimates. The
* samplers' data inputs are held static (a CML driver's levels through 100 ohm).
* Supplies: ideal sources (nodes vccl, vddl: not named like the header's parameters) and iref (the PMOS source
* of benches/models/iref.sp) into the bias block, which makes vb for every tail.

.include header.sp
.include netlist.sp
.include phases.sp
.include codes.sp
.include iref.sp

*** supplies and bias ***
* Powered operating point (phases at their t = 0 levels, code 63); supplies are ideal sources behind 0.2 ohm.
* (No .option warn: it cost 5 % of the run; the unit decks check the devices' safe operating area.)
* (With eight real demux12 in the deck the powered operating point did not converge.)
Vvcc vcc_s 0 {vcc}
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vddl 0.2
Xiref iref vccl 0 iref_src
Xbias iref vb vtt vccl vddl 0 bias

*** stimulus: the eight phases, and the three other extracted rotators on the same lines (stand-in) ***
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl 0 phases
Cph0p ph0p 0 89f
Cph0n ph0n 0 89f
Cph1p ph1p 0 72f
Cph1n ph1n 0 72f
Cph2p ph2p 0 73f
Cph2n ph2n 0 73f
Cph3p ph3p 0 91f
Cph3n ph3n 0 91f

*** DUT: rotator 0 ***
Xr ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 t0 t1 t2 t3 t4 t5 t6 t7
+ rop ron vb vccl vddl 0 rotator

*** its load: clkbuf 0, data samplers 0 and 2, div2 ***
Xcb rop ron ck0p ck0n vb vccl 0 clkbuf
* static data at the samplers' inputs: a CML driver's levels (vcc and vcc - 0.3 V) through 100 ohm
Vdp vccl ddp 0
Vdn vccl ddn 0.3
Rdp ddp dbp 100
Rdn ddn dbn 100
XsD0 dbp dbn ck0p ck0n sd0p sd0n vb vccl 0 sampler
XsD2 dbp dbn ck0n ck0p sd2p sd2n vb vccl 0 sampler
* the samplers' outputs: a demux12's data input each, 6.7 fF a side (circuits/demux12.sp)
Cs0p sd0p 0 6.7f
Cs0n sd0n 0 6.7f
Cs2p sd2p 0 6.7f
Cs2n sd2n 0 6.7f
Xdiv2 ck0p ck0n cip cin cqp cqn vb vccl 0 div2
* div2's load on each output side: four demux12 clock inputs (4 x 33 fF, the estimate above) and its 60 fF
* of wire (circuits/div2.sp, Loads)
Cdip cip 0 192f
Cdin cin 0 192f
Cdqp cqp 0 192f
Cdqn cqn 0 192f

*** chain: begin (table.sh's mode nochain deletes the lines from here to 'chain: end')
*** the CMOS shift clock: c2mos of div2's I, into div5 and 16 deser5 ck pins ***
XcCk cip cin cks vb vccl vddl 0 c2mos
Cwks cks 0 150f
.subckt rt_ckpins in vdd vss
* 16 deser5 clock pins as one: a pin's first two inverters (0.4/0.8u, 1/2u) and 10 fF on each of their nodes
* (the c2mos unit deck's pin model), 16 times as wide
Xa in b vdd vss deser5_inv wn=6.4u wp=12.8u
Xb b c vdd vss deser5_inv wn=16u wp=32u
Cb b vss 160f
Cc c vss 160f
.ends rt_ckpins
XL cks vddl 0 rt_ckpins
Xdiv5 cks rstn ck250 vddl 0 div5
* div5's load: 16 deser5 ck5 pins (the same pin model), 150 fF of wire and 20 fF for the ck250 output
Cwk5 ck250 0 170f
XK ck250 vddl 0 rt_ckpins

* div5's reset: low until 0.5 ns, then released (CMOS level through 1 kohm, 50 ps ramp)
Vrst drst 0 PWL(0 0 0.5n 0 0.55n {vdd})
Rrst drst rstn 1k
*** chain: end

*** analysis: one transient from the operating point ***
* Sparse's pivots by the Markowitz count (ngspice's default pivrel is 1e-3). Sparse orders the matrix at the
* operating point and again at the transient's first point, and keeps that order for the whole run. At the
* default threshold it took its pivots by their values, and the order then varied with the corner: 4,204
* fill-ins at tt, 17,103 at fast and 22,025 at slow (1 ns scratch runs of this deck with the chain), and the
* factor time with it (94 of 315 CPU s at fast without the chain, 29 of 200 s at tt). With pivrel 1e-12 any
* pivot above pivtol (1e-13) passes the threshold: 4,058 to 4,378 fill-ins at the four corners with the
* chain, 3,455 to 4,847 without it. The Newton iterations and the table stayed the same: at fast without the
* chain 262.5 CPU s against 315 s, every code within 0.0001 ps; at slow with the chain 302 CPU s, within
* 0.008 ps of the table without it (full scratch runs of this deck, the circuits of commit f90d186).
.option pivrel=1e-12
.control
set num_threads=1
save i(Vvcc) i(Vvdd) v(ph0p) v(ph0n) v(ck0p) v(ck0n) v(rop) v(ron) v(cip) v(cin) v(cqp) v(cqn) v(cks) v(ck250)
* tstop: the code schedule's end (table.sh checks it); 5 ps largest step (a 2 ps one moved no crossing
* by more than the figure in table.sh's header and took longer; 7, 8 and 10 ps stop the run:
* docs/failures/rotator-table-maxstep.md). The run sits at that step almost throughout (11,820 time points,
* none rejected, 3.5 Newton iterations a point at tt and 4.3 at fast; device evaluation 70 to 80 % of the CPU:
* `rusage all` in scratch runs of the deck without the chain, the tree of commit 005f7b8).
tran 1p 63306p 0 5p
* supply currents from the first code step to the end
meas tran ivcc avg i(Vvcc) from=1.287n to=63.306n
meas tran ivdd avg i(Vvdd) from=1.287n to=63.306n
let i_vcc_ma = -ivcc*1e3
let i_vdd_ma = -ivdd*1e3
echo "ivcc_ma = $&i_vcc_ma"
echo "ivdd_ma = $&i_vdd_ma"
write table.raw v(ph0p) v(ph0n) v(ck0p) v(ck0n) v(rop) v(ron) v(cip) v(cin) v(cqp) v(cqn) v(cks) v(ck250)
.endc
.end
