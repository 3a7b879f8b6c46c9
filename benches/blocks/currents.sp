* currents: the supply current of each leaf block running, in the slice's own wiring
*
* What it measures: one instance of every leaf block, each with its real neighbours as in circuits/slice.sp,
* each measured block's vcc and vdd pins fed through its own 0 V source (an ammeter in the bench, never in a
* block); i_BLOCK_vcc_ma and i_BLOCK_vdd_ma are the mean currents into the block from each supply over
* t_from to t_to, in mA (switching current included), and i_iref_ma the reference current (the one current
* from outside the IP); v_vb and v_vtt are the bias lines' means over the same window.
* Chain (the slice's, one instance a block; the blocks not measured draw from the unmeasured vccl / vddl):
*   far end (benches/models/tx.sp, PRBS7 at 10 Gb/s from build/tools/prbspwl) - channel - rx_term - ctle -
*   cml_buf - eight samplers (D0 measured); phases (benches/models/phases.sp) - rotator 0 at code 0
*   (measured) - clkbuf 0 (measured) - samplers D0, D2 and div2 (measured); a second clkbuf on rotator 0
*   stands in for the other three rotators' buffers and clocks the other six samplers; div2 - demux12 D0
*   (measured) - two c2mos (a measured) - two deser5 (a measured); div2's I - the clock c2mos (measured) -
*   div5 (measured) - the deser5s' ck and ck5.
* Loads left out: the wire capacitances of slice.sp and the other fourteen deser5s on cks and ck250, so the
*   clock c2mos and div5 drive less than in the slice and their switching current here is low by that
*   share; and the other three rotators, seven demux12s and fourteen c2mos, whose tails' base currents
*   the bias block's follower would carry (so its vcc current reads low). Each block's instances in the
*   slice are counted by benches/blocks/currents.sh.
* Power-up: as the lane (benches/lane/lane.sp), every supply, iref and the far end's common mode ramp from
*   0 V over tup, since the powered operating point of so many HBTs and MOS does not converge (at slow the
*   .op failed its gmin and source stepping here too); div5's reset is held until trst.
* Run by benches/blocks/currents.sh at each corner (tt, slow, slow_cold, fast), with the header and the
*   run-size lines (tup, trst, t_stop, t_max, t_from, t_to) that it writes.

*** includes (header: kit models, temperature, .param vdd and vcc; the leaf blocks; the bench models)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/tx.sp
.include $ROOT/benches/models/channel.sp
.include $ROOT/benches/models/phases.sp
.include $ROOT/benches/models/iref.sp
.include currents_run.inc

*** supplies: ideal bench sources behind 0.2 ohm, ramped over tup; the unmeasured blocks and the bench
*** models on vccl / vddl
Vvcc vcc_s 0 PWL(0 0 {tup} {vcc})
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 PWL(0 0 {tup} {vdd})
Rvdd vdd_s vddl 0.2
Vss vss 0 0
* iref: 100 uA sunk into the bias block's iref pin from a source at vcc (docs/interfaces.md)
Xiref iref_m vccl vss iref_ramp tr={tup}
Vam_iref iref_m iref 0
* rstn (div5's reset) low until trst, through 1 kohm as from a CMOS driver
Vrst rstn_s 0 PWL(0 0 {trst} 0 {trst + 50p} {vdd})
Rrst rstn_s rstn 1k

*** ammeters: 0 V sources from the supplies to each measured block's pins
Vam_bias_vcc vccl vcc_bias 0
Vam_term_vcc vccl vcc_term 0
Vam_ctle_vcc vccl vcc_ctle 0
Vam_buf_vcc vccl vcc_buf 0
Vam_rot_vcc vccl vcc_rot 0
Vam_rot_vdd vddl vdd_rot 0
Vam_cb_vcc vccl vcc_cb 0
Vam_smp_vcc vccl vcc_smp 0
Vam_div2_vcc vccl vcc_div2 0
Vam_dmx_vcc vccl vcc_dmx 0
Vam_c2m_vcc vccl vcc_c2m 0
Vam_c2m_vdd vddl vdd_c2m 0
Vam_c2mck_vcc vccl vcc_c2mck 0
Vam_c2mck_vdd vddl vdd_c2mck 0
Vam_div5_vdd vddl vdd_div5 0
Vam_des_vdd vddl vdd_des 0

*** far end and channel (din: PRBS7 from 0 V at t = 0, tx.sp's operating point; its common mode ramps over tup)
.include currents_din.inc
Xtx din txp txn 0 tx tup={tup}
Xch txp txn padp padn 0 channel

*** bias and front end
Xbias iref vb vtt vcc_bias vddl vss bias
Xterm padp padn vtt vcc_term vss rx_term
* the CTLE's peaking lines at setting 2 (pk1, pk2 high), tied to vddl or vss through 1 kohm as the rotator
* lines below; its vdd pin (the line decoder, static CMOS) draws from the unmeasured vddl
Rpk1 pk1 vddl 1k
Rpk2 pk2 vddl 1k
Rpk3 pk3 vss 1k
Xctle padp padn ctp ctn pk1 pk2 pk3 vb vcc_ctle vddl vss ctle
Xbuf ctp ctn dbp dbn vb vcc_buf vss cml_buf

*** phases and rotator 0 at code 0 (octant 0: sa0 and sb0 high, no thermometer line high), lines through 1 kohm
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl 0 phases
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
Xrot0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ t0 t1 t2 t3 t4 t5 t6 t7 ro0p ro0n vb vcc_rot vdd_rot vss rotator
Xcb0 ro0p ro0n ck0p ck0n vb vcc_cb vss clkbuf
Xcb1 ro0p ro0n ck1p ck1n vb vccl vss clkbuf

*** samplers (D0 measured)
XsD0 dbp dbn ck0p ck0n sd0p sd0n vb vcc_smp vss sampler
XsD2 dbp dbn ck0n ck0p sd2p sd2n vb vccl vss sampler
XsD1 dbp dbn ck1p ck1n sd1p sd1n vb vccl vss sampler
XsD3 dbp dbn ck1n ck1p sd3p sd3n vb vccl vss sampler
XsE0 dbp dbn ck1p ck1n se0p se0n vb vccl vss sampler
XsE1 dbp dbn ck1p ck1n se1p se1n vb vccl vss sampler
XsE2 dbp dbn ck1n ck1p se2p se2n vb vccl vss sampler
XsE3 dbp dbn ck1n ck1p se3p se3n vb vccl vss sampler

*** divide by 2, demux12 D0, c2mos, div5, deser5
Xdiv2 ck0p ck0n cip cin cqp cqn vb vcc_div2 vss div2
XmD0 sd0p sd0n cqp cqn mD0ap mD0an mD0bp mD0bn vb vcc_dmx vss demux12
XcD0a mD0ap mD0an cD0a vb vcc_c2m vdd_c2m vss c2mos
XcD0b mD0bp mD0bn cD0b vb vccl vddl vss c2mos
XcCk cip cin cks vb vcc_c2mck vdd_c2mck vss c2mos
Xdiv5 cks rstn ck250 vdd_div5 vss div5
XdD0a cD0a cks ck250 q0 q1 q2 q3 q4 vdd_des vss deser5
XdD0b cD0b cks ck250 r0 r1 r2 r3 r4 vddl vss deser5

*** analysis and figures: mean currents over the window; a failed meas stops the run (its error is in the
*** log, which benches/blocks/lib.sh deck_run fails on), so no stale value is printed
.control
set num_threads=1
save vam_iref#branch vam_bias_vcc#branch vam_term_vcc#branch vam_ctle_vcc#branch vam_buf_vcc#branch vam_rot_vcc#branch vam_rot_vdd#branch vam_cb_vcc#branch vam_smp_vcc#branch vam_div2_vcc#branch vam_dmx_vcc#branch vam_c2m_vcc#branch vam_c2m_vdd#branch vam_c2mck_vcc#branch vam_c2mck_vdd#branch vam_div5_vdd#branch vam_des_vdd#branch vb vtt ck250 cks
tran 1p $&t_stop 0 $&t_max
meas tran m_iref avg i(vam_iref) from=$&t_from to=$&t_to
meas tran m_bias_vcc avg i(vam_bias_vcc) from=$&t_from to=$&t_to
meas tran m_rx_term_vcc avg i(vam_term_vcc) from=$&t_from to=$&t_to
meas tran m_ctle_vcc avg i(vam_ctle_vcc) from=$&t_from to=$&t_to
meas tran m_cml_buf_vcc avg i(vam_buf_vcc) from=$&t_from to=$&t_to
meas tran m_rotator_vcc avg i(vam_rot_vcc) from=$&t_from to=$&t_to
meas tran m_rotator_vdd avg i(vam_rot_vdd) from=$&t_from to=$&t_to
meas tran m_clkbuf_vcc avg i(vam_cb_vcc) from=$&t_from to=$&t_to
meas tran m_sampler_vcc avg i(vam_smp_vcc) from=$&t_from to=$&t_to
meas tran m_div2_vcc avg i(vam_div2_vcc) from=$&t_from to=$&t_to
meas tran m_demux12_vcc avg i(vam_dmx_vcc) from=$&t_from to=$&t_to
meas tran m_c2mos_vcc avg i(vam_c2m_vcc) from=$&t_from to=$&t_to
meas tran m_c2mos_vdd avg i(vam_c2m_vdd) from=$&t_from to=$&t_to
meas tran m_c2mos_clock_vcc avg i(vam_c2mck_vcc) from=$&t_from to=$&t_to
meas tran m_c2mos_clock_vdd avg i(vam_c2mck_vdd) from=$&t_from to=$&t_to
meas tran m_div5_vdd avg i(vam_div5_vdd) from=$&t_from to=$&t_to
meas tran m_deser5_vdd avg i(vam_des_vdd) from=$&t_from to=$&t_to
meas tran m_vb avg v(vb) from=$&t_from to=$&t_to
meas tran m_vtt avg v(vtt) from=$&t_from to=$&t_to
let i_iref_ma = m_iref*1e3
let i_bias_vcc_ma = m_bias_vcc*1e3
let i_rx_term_vcc_ma = m_rx_term_vcc*1e3
let i_ctle_vcc_ma = m_ctle_vcc*1e3
let i_cml_buf_vcc_ma = m_cml_buf_vcc*1e3
let i_rotator_vcc_ma = m_rotator_vcc*1e3
let i_rotator_vdd_ma = m_rotator_vdd*1e3
let i_clkbuf_vcc_ma = m_clkbuf_vcc*1e3
let i_sampler_vcc_ma = m_sampler_vcc*1e3
let i_div2_vcc_ma = m_div2_vcc*1e3
let i_demux12_vcc_ma = m_demux12_vcc*1e3
let i_c2mos_vcc_ma = m_c2mos_vcc*1e3
let i_c2mos_vdd_ma = m_c2mos_vdd*1e3
let i_c2mos_clock_vcc_ma = m_c2mos_clock_vcc*1e3
let i_c2mos_clock_vdd_ma = m_c2mos_clock_vdd*1e3
let i_div5_vdd_ma = m_div5_vdd*1e3
let i_deser5_vdd_ma = m_deser5_vdd*1e3
let v_vb = m_vb
let v_vtt = m_vtt
print i_iref_ma
print i_bias_vcc_ma
print i_rx_term_vcc_ma
print i_ctle_vcc_ma
print i_cml_buf_vcc_ma
print i_rotator_vcc_ma
print i_rotator_vdd_ma
print i_clkbuf_vcc_ma
print i_sampler_vcc_ma
print i_div2_vcc_ma
print i_demux12_vcc_ma
print i_c2mos_vcc_ma
print i_c2mos_vdd_ma
print i_c2mos_clock_vcc_ma
print i_c2mos_clock_vdd_ma
print i_div5_vdd_ma
print i_deser5_vdd_ma
print v_vb
print v_vtt
.endc
.end
