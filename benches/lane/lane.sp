* periodlock lane: the whole transistor slice at one corner, PRBS7 at 10 Gb/s from the far end
*
* Run by benches/lane/run.sh (bench `lane`), in the run's folder ($SIGNOFF_DIR), as
*   ngspice -b <project>/benches/lane/lane.sp
* far-end model (benches/models/tx.sp) -> channel (lane_channel.inc: the 7 dB benches/models/channel.sp of bench
* lane, or the 16 dB benches/models/channel_16db.sp of bench lane16) -> the slice (circuits/slice.sp:
* every leaf block of the data path as transistors, from the receive pads to the CMOS 1:5 outputs), clocked by
* the eight bench phases (benches/models/phases.sp), biased by iref, its rotators held at static codes and its
* CTLE at a static setting.
*
* Files this deck includes:
*   lane_kit.inc   written by run.sh in the run's folder: `.include $SIGNOFF_HEADER` (the corner's kit models,
*                  temperature, .param vdd and vcc) and `.include $SIGNOFF_NETLIST` (the leaf blocks)
*   lane_din.inc   written by run.sh: the far end's data source Vdin, a PWL of PRBS7 from build/tools/prbspwl
*   lane_rot.inc   written by run.sh: the 64 rotator code lines, from a rot_o word or from a code
*   lane_ctle.inc  written by run.sh: the CTLE's three peaking lines pk1..pk3 of the setting (a thermometer)
*   lane_channel.inc  written by run.sh: the channel's model (.include) and its instance Xch, from the
*                  channel's name (benches/lane/lines.sh, channel_lines)
*   lane_window.inc  written by run.sh: the run's size and window (below)
*   circuits/..., benches/models/...   project files, named from the project's root (run.sh sets ngspice's
*                  sourcepath to it; by hand, run from the root)
* ngspice looks for a name without a folder beside this deck first, then in the folder it runs in: run.sh
* refuses to run if benches/lane/ holds a file named like a generated one.
*
* Run size and window: lane_window.inc, written by run.sh from its run-size lines (skip_ps, words, word_ps,
*   read_ps), sets
*   t_from_ps            the window's start: the words on the first `words` ck250 edges after it are compared
*                        (bitcheck); the deck finds the first edge while it runs, and prints the window it
*                        used (lane_t_from_s, lane_t_to_s), over which the eye, the supply currents and the
*                        energy are measured too
*   word_ps, read_ps     the word clock's period, and the time from a word's edge to its reading (bitcheck
*                        --delay): the window ends read_ps after the last compared edge, the run 0.1 ns later
*   words                the words compared
*   t_stop_ps            the run's bound, should the deck's pause not come (one word more than the window)
*   t_max_ps             the largest time step: 4.5 ps (run.sh says why)
*   tup, trst            the power-up ramp and the end of div5's reset

* ---------------------------------------------------------------------------------------------------------
* includes
* ---------------------------------------------------------------------------------------------------------
.include lane_kit.inc
.include circuits/slice.sp
.include benches/models/tx.sp
.include benches/models/phases.sp
.include benches/models/iref.sp

.include lane_window.inc
* the window as vectors of the .control section (seconds)
.csparam t_stop = {t_stop_ps * 1p}
.csparam t_max = {t_max_ps * 1p}
.csparam t_from = {t_from_ps * 1p}
.csparam t_e0_by = {(t_from_ps + word_ps + 200) * 1p}
.csparam t_word = {word_ps * 1p}
.csparam t_read = {read_ps * 1p}
.csparam words = {words}
.csparam v_half = {vdd / 2}

* ---------------------------------------------------------------------------------------------------------
* supplies and power-up
* ---------------------------------------------------------------------------------------------------------
* Every supply, the iref source and the far end's common mode ramp from 0 V over tup, so that the operating
* point at t = 0 is the unpowered circuit, which converges at once. The powered circuit's operating point did
* not converge in five recorded attempts (docs/failures/lane-operating-point.md). Supplies are ideal sources
* behind 0.2 ohm; iref is the chip's bias block's current source (benches/models/iref.sp), switched on over
* tup. rstn (div5's reset) is held low until trst, through 1 kohm as from a CMOS driver.
* The supply nodes are vccl and vddl: a top-level node named like the header's .param vdd reached the slice's
* blocks as a separate node '{vdd}' (ngspice's parameter pass), leaving the CMOS unpowered
* (docs/failures/lane-vdd-node-name.md).
Vvcc vcc_s 0 PWL(0 0 {tup} {vcc})
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 PWL(0 0 {tup} {vdd})
Rvdd vdd_s vddl 0.2
Xiref iref vccl 0 iref_ramp tr={tup}
Vrst rstn_s 0 PWL(0 0 {trst} 0 {trst + 50p} {vdd})
Rrst rstn_s rstn 1k
Vss vss 0 0

* ---------------------------------------------------------------------------------------------------------
* far end and channel
* ---------------------------------------------------------------------------------------------------------
* Vdin din 0 PWL(...): +1 V = logic 1, -1 V = logic 0, 50 ps linear ramps, 0 V at t = 0 (tx.sp's operating
* point); the far end's common mode ramps up with the supplies (tup). The channel, its model and its instance
* Xch txp txn padp padn 0 CHANNEL, is lane_channel.inc's.
.include lane_din.inc
Xtx din txp txn 0 tx tup={tup}
.include lane_channel.inc

* ---------------------------------------------------------------------------------------------------------
* phases
* ---------------------------------------------------------------------------------------------------------
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl 0 phases

* ---------------------------------------------------------------------------------------------------------
* rotator lines
* ---------------------------------------------------------------------------------------------------------
* Static lines Rr<r><line> r<r><line> (vddl | vss) 1k: each tied to vddl or vss through 1 kohm, as a CMOS
* driver holding it; rotator r's lines sa0..sa3, sb0..sb3, t0..t7 (docs/interfaces.md).
.include lane_rot.inc
* The CTLE's peaking lines Rpk<i> pk<i> (vddl | vss) 1k, i = 1..3, tied as the rotator lines are: setting s
* has pk1..pk_s at vddl (docs/interfaces.md).
.include lane_ctle.inc

* ---------------------------------------------------------------------------------------------------------
* the slice
* ---------------------------------------------------------------------------------------------------------
Xslice padp padn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ r0sa0 r0sa1 r0sa2 r0sa3 r0sb0 r0sb1 r0sb2 r0sb3 r0t0 r0t1 r0t2 r0t3 r0t4 r0t5 r0t6 r0t7
+ r1sa0 r1sa1 r1sa2 r1sa3 r1sb0 r1sb1 r1sb2 r1sb3 r1t0 r1t1 r1t2 r1t3 r1t4 r1t5 r1t6 r1t7
+ r2sa0 r2sa1 r2sa2 r2sa3 r2sb0 r2sb1 r2sb2 r2sb3 r2t0 r2t1 r2t2 r2t3 r2t4 r2t5 r2t6 r2t7
+ r3sa0 r3sa1 r3sa2 r3sa3 r3sb0 r3sb1 r3sb2 r3sb3 r3t0 r3t1 r3t2 r3t3 r3t4 r3t5 r3t6 r3t7
+ iref rstn pk1 pk2 pk3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39
+ ck250 vccl vddl vss slice

* ---------------------------------------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------------------------------------
* Solver: KLU, set here (`option klu` before the analysis). The .spiceinit that run.sh writes beside the
* deck also asks for it, but under signoff ngspice reads its init file from SPICE_USERINIT_DIR (signoff's
* own, which does not), so every signoff run of this deck before commit ce9b3cd ran on Sparse 1.3
* (docs/failures/lane-solver-sparse.md).
* Transient: 1 ps print step (unused: every accepted time point is written), largest internal step t_max:
* 4.5 ps at every corner (run.sh). Against a 2 ps run of this deck at tt (commit 331af68, code 54, the window
* [8, 23.68] ns) the data bus's 81 crossings sit at most 0.465 ps away at 4.5 ps (mean +0.286 ps; 1,092 CPU s),
* 0.604 ps at 5 ps (1,026 s) and 0.344 ps at 4 ps (1,144 s), rotator 0's clock's 78 at most 0.132, 0.159 and
* 0.052 ps, all with the same 239 bits and no error (the 2 ps run: 1,902 CPU s); at fast 5 ps stopped on the
* bias block's Qref at 9.86 ns (docs/failures/lane-maxstep-startup.md).
* With the phases' PULSE sources (a breakpoint every 25 ps on average) a 5 ps or a 10 ps largest step stopped
* the transient in its start-up; with the breakpoint-free phases of benches/models/phases.sp 4 and 5 ps run
* through and 10 ps still stops (at 3.5 to 4.2 ns, tt) (docs/failures/lane-maxstep-startup.md).
* The window: the compared words are those on the first `words` ck250 edges after t_from (lane_e0, the
* first, is found while the transient runs: the run pauses at t_from + one word + 0.2 ns, when that edge
* has come); the transient then runs to t_to = the last of those edges + 1 ns (the last word's reading:
* bitcheck --delay) and 0.1 ns more, and stops (ngspice's stop and resume). So the run
* ends a fixed time after its last compared word at every corner, wherever div5's edges fall (before, the
* window was a fixed 16 ns, and the last word's edge fell anywhere in its last 4 ns). t_stop bounds the run
* should the pause not come (the deck then prints no window, and run.sh fails). The measures are taken over
* [t_from, t_to].
* Only the vectors that the measures read are kept: the word clock, the data bus, rotators 0's and 2's clocks
* at the data samplers' pins (ck0p/ck0n for D0 and D2, ck2p/ck2n for D1 and D3: the sampling margin,
* build/tools/sampmargin; ck2p/ck2n since this cut), the phase ph0 at the rotators' pins and rotators 0's
* and 2's outputs (ro0p/ro0n, ro2p/ro2n, ahead of their clock buffers: the clock path's pieces, lane against
* model, since this cut), the 80 outputs, the two supply currents, vb and vtt. With every node kept a run held about 5 GB, and four corners
* at once ran the machine out of memory (docs/failures/lane-memory.md).
.control
set num_threads=1
option klu
save ck250 v(xslice.dbp) v(xslice.dbn) v(xslice.ck0p) v(xslice.ck0n) v(xslice.ck2p) v(xslice.ck2n)
+ v(ph0p) v(ph0n) v(xslice.ro0p) v(xslice.ro0n) v(xslice.ro2p) v(xslice.ro2n)
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39
+ i(Vvcc) i(Vvdd) v(xslice.vb) v(xslice.vtt)
stop when time > $&t_e0_by
tran 1p $&t_stop 0 $&t_max
* the pause: lane_e0, the first rising ck250 edge after t_from (a failed meas keeps the -1 set before it, and
* the deck then stops here: run.sh fails on the missing lines)
let lane_e0 = -1
meas tran lane_e0 when v(ck250)=$&v_half rise=1 from=$&t_from
if lane_e0 > 0
  let t_to = lane_e0 + (words - 1) * t_word + t_read
  let t_end = t_to + 0.1n
  delete all
  stop when time > $&t_end
  resume
  let t_last = time[length(time) - 1]
  echo "lane_t_from_s = $&t_from"
  echo "lane_e0_s = $&lane_e0"
  echo "lane_t_to_s = $&t_to"
  echo "lane_t_end_s = $&t_last"
  rusage all
* ----------------------------------------------------------------------------------------------------
* measures: mean supply currents over the compared window (run.sh turns them into power and energy), the
* bias's settling, and the raw file that run.sh's bitcheck, eyewidth and sampmargin read (with vb, vtt and
* the supply currents, so that two runs can be compared over any window). The write line names its vectors
* itself: a vector added to the save line above reaches lane.raw only if it is named here too (this cut's
* first runs with ck2p/ck2n saved wrote a raw without them: docs/failures/lane-raw-write-list.md).
* ----------------------------------------------------------------------------------------------------
  meas tran ivcc avg i(Vvcc) from=$&t_from to=$&t_to
  meas tran ivdd avg i(Vvdd) from=$&t_from to=$&t_to
  echo "lane_ivcc_a = $&ivcc"
  echo "lane_ivdd_a = $&ivdd"
* the bias's start-up: the last time vb and vtt cross 99 % of their means over the window (a failed meas
* prints nothing here, and run.sh fails on the missing line)
  meas tran vb_win avg v(xslice.vb) from=$&t_from to=$&t_to
  meas tran vtt_win avg v(xslice.vtt) from=$&t_from to=$&t_to
  let vb_99 = 0.99 * vb_win
  let vtt_99 = 0.99 * vtt_win
  meas tran vb_settle when v(xslice.vb)=$&vb_99 cross=last
  meas tran vtt_settle when v(xslice.vtt)=$&vtt_99 cross=last
  echo "lane_vb_v = $&vb_win"
  echo "lane_vtt_v = $&vtt_win"
  echo "lane_vb_settle_s = $&vb_settle"
  echo "lane_vtt_settle_s = $&vtt_settle"
  write lane.raw ck250 v(xslice.dbp) v(xslice.dbn) v(xslice.ck0p) v(xslice.ck0n) v(xslice.ck2p) v(xslice.ck2n)
+ v(ph0p) v(ph0n) v(xslice.ro0p) v(xslice.ro0n) v(xslice.ro2p) v(xslice.ro2n)
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39
+ i(Vvcc) i(Vvdd) v(xslice.vb) v(xslice.vtt)
else
  echo "lane: no rising edge of ck250 between t_from and the pause"
end
.endc
.end
