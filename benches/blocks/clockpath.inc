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
*   The phase lines: besides rotator 0, the other three rotators' bases as 30 fF a line (the estimate of
*     benches/unit/rotator.sp, two npn13G2 bases a rotator a line, and of the rotator table's deck, so that
*     this deck's delays compare with the table's code 0; benches/models/phases.sp's header counts 20 fF
*     for all four rotators).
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

*** the other three rotators' bases on the phase lines (estimate) ***
Cr_ph0p ph0p vss 30f
Cr_ph0n ph0n vss 30f
Cr_ph1p ph1p vss 30f
Cr_ph1n ph1n vss 30f
Cr_ph2p ph2p vss 30f
Cr_ph2n ph2n vss 30f
Cr_ph3p ph3p vss 30f
Cr_ph3n ph3n vss 30f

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
