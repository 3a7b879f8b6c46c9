* clockpath.inc: rotator 0 at code 0 and clkbuf 0 with their real loads, shared by benches/blocks/clock.sp
* (transient: delay and slew) and benches/blocks/clock_noise.sp (.noise). Included after the header, the
* leaf blocks, the phase source (nodes ph0p .. ph3n) and the iref source (benches/models/iref.sp) of the
* including deck.
*
* ph0p .. ph3n -> rotator 0 (code 0: sa0 and sb0 high, every t low: selector A's pair A0 carries all eight
* units, outp - outn in phase with ph0p - ph0n) -> clkbuf 0 -> ck0p/ck0n, the clock pins of data samplers
* D0 (ckp = ck0p) and D2 (ckp = ck0n) and of div2, as circuits/slice.sp wires them.
* Code lines: static, each tied to vddl or vss through 1 kohm, as a CMOS driver holding them (the lane's
* convention, benches/lane/run.sh code_lines).
* Loads, each block by its next stage:
*   rotator 0: clkbuf 0 (real);
*   clkbuf 0: samplers D0 and D2 (real; their data inputs held at the bus levels, dp at vcc and dn at
*     vcc - 0.27 V through cml_buf's 90 ohm output resistance), div2 (real), its own 40 fF wire (inside
*     clkbuf.sp);
*   the samplers: demux12 D0 on div2's Q (ckp = Q, as circuits/slice.sp: XmD0 sd0p sd0n cqp cqn)
*     and demux12 D2 on /I (XmD2 sd2p sd2n cin cip), each sampler output with its 20 fF wire estimate;
*     the demultiplexers' outputs into 50 fF a side (estimate of a c2mos input and its wire, as in
*     benches/unit/sampler.sp);
*   div2: the two demux12 above (real) and, as capacitance, the other three demux12 clock inputs on each
*     of I and Q (33 fF a side each, circuits/div2.sp "Loads"), its 60 fF wire a side (same header) and on
*     I the c2mos clock converter's input (estimate 10 fF a side).
*   The phase lines: besides rotator 0 (its extraction, with its own wire), the other three extracted
*     rotators as one capacitor a line to vss: 89 fF on ph0p/ph0n, 72 fF on ph1, 73 fF on ph2, 91 fF on ph3
*     (each side), for the drawn rotator after its repairs (vss shields beside ph3, the tie ring): three
*     times its extracted ph pin nets (21.24 / 17.49 / 17.61 / 22.28 fF, the datasheet's "Drawn rotator"),
*     63.7 / 52.5 / 52.8 / 66.8 fF, plus the bases' and moving couplings' share measured below on the layout
*     before (its mean of tt and slow: 25.5 / 19.5 / 20.5 / 24 fF). That share was not measured again on
*     this layout (an estimate: its ph3 couples less to the outputs and more to the static shield, which the
*     extracted part carries). For the layout before, each capacitor was 88 / 71 / 72 / 71 fF, three times
*     the net's capacitance at that ph pin in
*     build/layout/rotator_reduced.spice (to vss and to every other net: 20.7 fF on ph0, 17.1 on ph1 and
*     ph2, 15.6 on ph3, of which 6.7 fF to each neighbouring phase line), that is 62.0 / 51.2 / 51.3 / 46.8 fF,
*     plus what a rotator's two npn13G2 bases on the line and the couplings to moving nets (neighbouring
*     lines, the pairs' emitters, the outputs) add at the line's crossing, which the extraction cannot give:
*     that part was measured. This deck (benches/blocks/clock.sp) with three extracted rotators in place of
*     the capacitors (benches/blocks/phase_lines_rot3.inc: codes 8, 16 and 24, rotator 0 at 0, as the lane
*     sets rotator r at code + 8 r; each into a clkbuf with 100 fF a side) moved the rising crossings of
*     ph0, ph1, ph2 and ph3 by 4.49, 3.16, 3.24 and 3.21 ps at tt and 4.72, 3.40, 3.49 and 3.46 ps at slow
*     against 30 fF a line, at 0.080 ps a fF of stand-in; less the extracted nets that is 24 / 18 / 19 /
*     23 fF (tt) and 27 / 21 / 22 / 25 fF (slow)
*     for the three rotators' bases and couplings, and each capacitor takes the mean of the two corners
*     (the bases' load grows at slow, so one capacitor is 0.1 to 0.2 ps from the rotators at either end).
*     With these capacitors every line's rising crossing is within +0.16 to +0.18 ps (tt) and -0.07 to
*     -0.10 ps (slow) of the deck with three extracted rotators, ph0's falling one too, and clk_delay_ps is
*     0.10 ps (tt) and 0.09 ps (slow) above it (scratch runs of benches/blocks/clock.sp of the tree of commit
*     9aec080 on the header and netlist of the lane run of commit 56de089; 30 fF a line there gave ph0 4.49
*     ps (tt) and 4.72 ps (slow) early). A first sizing with 7 fF a rotator for the bases at every line
*     (83 / 72 / 72 / 68 fF) was within 0.26 ps at tt but left ph0 0.47 ps early at slow. The lane puts
*     nothing else on the lines: benches/models/phases.sp's 100 ohm and 30 fF wire, then the four extracted
*     rotators (circuits/slice.sp); so this deck's lines are the lane's, with linear capacitors in place of
*     three rotators whose bases' load moves with their codes (the lane's codes differ from 8, 16 and 24).
*     (Before: 30 fF a line, two schematic bases a rotator a line at 5 fF each and none of the rotators' wire.)
* Supplies: ideal sources behind 0.2 ohm on vccl and vddl; iref into the bias block from the PMOS source of
* benches/models/iref.sp on vccl.

*** supplies and bias ***
Vvcc vcc_s 0 {vcc}
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vddl 0.2
Xiref iref vccl vss iref_src
Xbias iref vb vtt vccl vddl vss bias
Vss vss 0 0

*** the other three extracted rotators on the phase lines (stand-in, header "The phase lines") ***
Cr_ph0p ph0p vss 89f
Cr_ph0n ph0n vss 89f
Cr_ph1p ph1p vss 72f
Cr_ph1n ph1n vss 72f
Cr_ph2p ph2p vss 73f
Cr_ph2n ph2n vss 73f
Cr_ph3p ph3p vss 91f
Cr_ph3n ph3n vss 91f

*** code 0 on rotator 0 ***
Rsa0 sa0 vddl 1k
Rsa1 sa1 vss 1k
Rsa2 sa2 vss 1k
Rsa3 sa3 vss 1k
Rsb0 sb0 vddl 1k
Rsb1 sb1 vss 1k
Rsb2 sb2 vss 1k
Rsb3 sb3 vss 1k
Rt0 t0 vss 1k
Rt1 t1 vss 1k
Rt2 t2 vss 1k
Rt3 t3 vss 1k
Rt4 t4 vss 1k
Rt5 t5 vss 1k
Rt6 t6 vss 1k
Rt7 t7 vss 1k

*** DUT: rotator 0 and clkbuf 0 ***
Xrot0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ t0 t1 t2 t3 t4 t5 t6 t7 ro0p ro0n vb vccl vddl vss rotator
Xcb0 ro0p ro0n ck0p ck0n vb vccl vss clkbuf

*** loads: samplers D0 and D2, div2, their demultiplexers ***
Rdbp dbs_p dbp 90
Rdbn dbs_n dbn 90
Vdbp dbs_p vss {vcc}
Vdbn dbs_n vss {vcc-0.27}
XsD0 dbp dbn ck0p ck0n sd0p sd0n vb vccl vss sampler
XsD2 dbp dbn ck0n ck0p sd2p sd2n vb vccl vss sampler
Cwsd0p sd0p vss 20f
Cwsd0n sd0n vss 20f
Cwsd2p sd2p vss 20f
Cwsd2n sd2n vss 20f
Xdiv2 ck0p ck0n cip cin cqp cqn vb vccl vss div2
* div2 has no reset: its operating point may land on either state or on balance (metastable, which a real
* div2 never holds); this initial condition (without uic: held during the transient's operating point,
* released at t = 0) puts it in a decided state (as benches/sampler/sampler.sp). The .noise deck's
* operating point does not use it.
.ic v(xdiv2.sp)={vcc} v(xdiv2.sn)={vcc-0.25}
XmD0 sd0p sd0n cqp cqn mD0ap mD0an mD0bp mD0bn vb vccl vss demux12
XmD2 sd2p sd2n cin cip mD2ap mD2an mD2bp mD2bn vb vccl vss demux12
CmD0ap mD0ap vss 50f
CmD0an mD0an vss 50f
CmD0bp mD0bp vss 50f
CmD0bn mD0bn vss 50f
CmD2ap mD2ap vss 50f
CmD2an mD2an vss 50f
CmD2bp mD2bp vss 50f
CmD2bn mD2bn vss 50f
* div2's other loads: three demux12 clock inputs (3 x 33 fF), 60 fF wire, and on I the c2mos (10 fF)
Ccip cip vss 169f
Ccin cin vss 169f
Ccqp cqp vss 159f
Ccqn cqn vss 159f
