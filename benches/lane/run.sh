#!/usr/bin/env bash
# lane: the whole transistor lane at one corner (a signoff command bench).
#
#   bash benches/lane/run.sh [CHANNEL]      CHANNEL: 7db (the default: bench lane, the specification's
#                                           channel), 16db (bench lane16) or 3db, the project's channels
#                                           (benches/lane/lines.sh, channel_lines)
#
# The deck is benches/lane/lane.sp, a plain ngspice deck: far-end model (benches/models/tx.sp, PRBS7 at
# 10 Gb/s) -> channel (CHANNEL's model: benches/models/channel.sp for 7db, channel_16db.sp for 16db) -> the slice (circuits/slice.sp: every leaf block of the data
# path as transistors, from the receive pads to the CMOS 1:5 outputs) fed by the eight bench phases
# (benches/models/phases.sp) and iref. This script writes only what the deck includes by name, in the run's
# folder ($SIGNOFF_DIR): lane_kit.inc (.include $SIGNOFF_HEADER and $SIGNOFF_NETLIST), lane_window.inc (the
# run-size lines below as .param), lane_din.inc (the far end's PWL from build/tools/prbspwl), lane_rot.inc
# (the rotator lines), lane_ctle.inc (the CTLE's peaking lines pk1..pk3) and lane_channel.inc (the channel's
# model and its instance); then it runs ngspice on the deck there and measures. The 80 outputs are sampled at
# 250 MHz and compared with the bits that were sent, after finding the latency (build/tools/bitcheck): the
# 40 data outputs bit by bit, and the 40 edge outputs (edge bit i sampled between data bits i and i+1)
# wherever the two sent bits around them are equal; at a transition an edge bit may be either value.
#
# Rotator and CTLE lines: the logic's code and setting. The script first characterises the blocks at this
# corner on CHANNEL (benches/blocks/characterise.sh with CHANNELS=CHANNEL: char/model_CHANNEL.params, the
# pulse response at each of the CTLE's four settings) and runs the link model's adaptation from reset with
# the Verilated logic at 0 ppm (build/model/linkmodel --case adapt): the logic's CTLE setting when the
# adaptation is done (adapt_setting) sets the peaking lines pk1..pk3 (a thermometer, pk1..pk_s high:
# benches/lane/lines.sh, ctle_lines), and its rot_o word when phase-locked after the adaptation sets the
# rotator lines (lines.sh, tested by benches/lane/test_lines.sh: 64 bits, rotator r's {t7..t0, sb3..sb0,
# sa3..sa0} at bits [16 r +: 16], which must be the word of some code). The bench fails when the adaptation
# is not done or the loop not locked at the end of the model's run. Each line is tied to vddl or vss through
# 1 kohm, as a CMOS driver holding it. Design-time overrides, never used by signoff: LANE_LINES (a file with
# one word) or LANE_CODE set the rotator lines and skip the characterisation and the model's figures; the
# setting is then LANE_CTLE, or the reset setting 2 without it. LANE_CTLE alone (a setting 0..3) keeps the
# characterisation and the model, whose lock case then runs at that fixed setting (--regs 0x0b=0xc770+K, the
# adaptation off) and gives the code. The model runs on PRBS7, the lane's far end's pattern (--prbs 7; the
# adaptation case's own default is PRBS31).
#
# Prints: ctle_setting (the setting driven on pk1..pk3) and ctle_adapted (1 when the logic's adaptation on
# the model chose it, 0 when it was given), with the model's adaptation figures when it ran: model_adapt_done,
# model_adapt_words (the logic's 80-bit words from the reset's release to the done flag), model_adapt_us,
# model_adapt_span_codes (the chosen setting's code-scan span, the logic's CTLE_STATE) and
# model_adapt_lock_us (the first lock); errors and bits (data and edge outputs together), and apart: data_errors, data_bits, edge_errors,
# edge_bits, edge_transitions / edge_late (edge bits at a transition, and those of them that took the later
# bit: where the edge samplers sit against the crossing); undecided; eye_width_ui (at the data-sampler
# input, 0 V threshold, over the compared window), eye_centre_ps, sampling_offset_ps; energy_pj_per_bit
# (both supplies' mean power over the compared window / 10 Gb/s), ivcc_ma, ivdd_ma; rotator_code;
# sim_cpu_s (ngspice's CPU seconds) and cpu_s_per_bit (over the compared bits); window_from_ns and
# window_to_ns (the compared window that the deck found: from 8 ns to the last compared word's reading) and
# sim_end_ns (where the transient stopped, 0.1 ns later); vb_v, vtt_v (means over the
# window) and vb_settle_ns, vtt_settle_ns (their last crossing of 99 % of those means: the bias's start-up);
# model_lock_us (the model's lock run, when the setting was given by LANE_CTLE), model_eye_width_ui (the model's deterministic eye over the same bits and window at
# the same CTLE setting, --ctle K) and
# eye_width_mismatch_pct = 100 |model - lane| / lane of the eye widths (the agreement's figure until this
# cut: the model's received signal is a linear fit to a transistor run of the same front end, so the two
# widths agree by construction, and the clocks, rotators and samplers stay outside it).
# The sampling margin, the agreement's figure (margin_agreement): for each data sampler N = 0..3 (circuits/
# slice.sp: D0 on ck0p/ck0n, D1 on ck2p/ck2n, D2 on ck0n/ck0p, D3 on ck2n/ck2p, each deciding on the rising
# crossing of its ckp pin against its ckn pin), build/tools/sampmargin on the lane's raw: over the compared
# window, at each of its clock crossings, left = the crossing - the data bus's (dbp - dbn) latest 0 V
# crossing before it - setup_ps, right = the bus's next crossing after it - the clock's - hold_ps (setup and
# hold from this corner's characterisation, char/model_CHANNEL.params); margin_left_ps_dN and margin_right_ps_dN are
# the worst (smallest) of each over the window, margin_left_ps and margin_right_ps the worst over the four,
# margin_ps the smaller of those two. The model (build/model/linkmodel --case margin, the same far-end bits,
# window, rotator lines and CTLE setting, --ctle K) prints the same from its own instants (its clock path: phase_origin_ps and the
# rotator table at each rotator's code) and its received signal: model_margin_left_ps_dN, ...,
# model_margin_ps. margin_mismatch_pct = 100 |model_margin_ps - margin_ps| / margin_ps: of the smaller
# margin, not of the sum of the two. The sum, left + right, is the eye's opening at the sampler's own bits
# less setup and hold: a sampler that sits X ps late adds X to one side and takes X from the other, so the
# sum does not move and would not see the clock path; the smaller margin moves by X, and it is the one that
# an error or a jitter tolerance is set by. A lane margin_ps at or below 0 leaves nothing to compare against:
# on the 7db channel (the agreement row's) the bench fails; on another channel (no row reads its agreement)
# margin_mismatch_pct is then not printed, and the bench says so and goes on to its other figures. With LANE_LINES or LANE_CODE (no characterisation, no setup and hold) no margin is printed.
# The clock path's pieces, lane against model (where a margin's difference comes from): the rising phase
# (modulo 100 ps, eyewidth --clock: the circular mean over the window) of ph0 at the rotators' pins
# (ph0_phase_ps), of rotators 0's and 2's outputs ahead of their clock buffers (ro0_phase_ps, ro2_phase_ps)
# and of the data samplers' clocks (ck0_phase_ps: D0's, ck0p - ck0n; ck2_phase_ps: D1's, ck2p - ck2n); the
# model's phase_origin_ps and D0's and D1's instants, modulo 100 ps (model_ph0_phase_ps, model_ck0_phase_ps,
# model_ck2_phase_ps; the model's table holds rotator and clock buffer together, so it has no ro phase),
# and model less lane, wrapped into [-50, 50) ps (ph0_error_ps, ck0_error_ps, ck2_error_ps).
# Exits non-zero when a simulation or a measurement fails.
set -euo pipefail
: "${SIGNOFF_DIR:?run by signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?run by signoff: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?run by signoff: SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?}" ; : "${SIGNOFF_VCC:?}"
root=$PWD
deck_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
. "$deck_dir/lines.sh"
# The channel (the first argument; bench lane16 gives 16db): its model's lines, or the bench fails
(( $# <= 1 )) || { echo "lane: one argument at most, the channel (3db, 7db, 16db)" >&2; exit 1; }
channel=${1:-7db}
channel_inc=$(channel_lines "$channel") || exit 1
# LANE_EYE_SCAN=1 (make eye-scan, never signoff's runs): this corner's eye-width scan by rotator code,
# benches/lane/eye_scan.sh, which runs this bench once an offset with LANE_LINES
if [ -n "${LANE_EYE_SCAN:-}" ]; then
  [ "$channel" = 7db ] || { echo "lane: the eye-width scan runs on the 7db channel only" >&2; exit 1; }
  exec bash "$deck_dir/eye_scan.sh"
fi
# Scheduling only (no figure changes): the fast corner's lane is among the sign-off run's longest paths (its
# transient 1,635 CPU s in the clean-clone CI run of commit 9e713d0, against 1,226 to 1,580 at the others), so
# it runs at nice -5, ahead of the other lanes and of the benches at nice 10; elsewhere, or
# where renice to a negative value is refused, the bench runs at the priority it was given.
if [ "${SIGNOFF_CORNER:-}" = fast ]; then renice -n -5 -p $$ > /dev/null 2>&1 || true; fi
tools=$root/build/tools
for t in bitcheck eyewidth prbspwl sampmargin; do
  [ -x "$tools/$t" ] || { echo "lane: $tools/$t is missing: run 'make tools' first" >&2; exit 1; }
done

# Run size, by count.
ui_ps=100
words=4                  # 250 MHz words compared, 40 data bits each: 160 data bits, and about 80 edge bits
# (4 words, not the 5 of commit b10d027: the bench also characterises the blocks and runs the model first,
# and the specification asks for at least 160 bits a corner)
# Start: the supplies, iref and the far end ramp from 0 V over tup_ns (benches/lane/lane.sp: the powered
# circuit's operating point did not converge in five recorded attempts, docs/failures/lane-operating-point.md),
# and div5's reset is released at rst_ns. Compared: the 4 words on the first ck250 edges after skip_ps; the
# deck finds the first while it runs and stops read_ps + 0.1 ns after the last (lane.log prints the window:
# t_to, the end of the measures, is the last word's reading). The first edge after div5's reset (5.48 ns
# at tt in the run of docs/lane-profile.md) loads a word of bits sampled from about 1.3 ns, while the bias
# starts: that word held 12 data and 6 edge errors there (bitcheck on that run's raw from 4.1 ns), so the
# window starts at 8 ns, and its first edge is the second after the reset (9.48 ns at tt; 8.7 to 10.7 ns
# over the corners in the runs of commit 4b21235, each the first after 8 ns). Until commit 331af68 the run was a
# fixed 25.1 ns and the window [8, 24] ns, whose last edge fell anywhere in its last 4 ns (21.48 ns at tt).
word_ps=4000
read_ps=1000             # the last word is read 1 ns after its edge (bitcheck --delay)
tup_ns=1                 # power-up ramp of the supplies
rst_ns=4                 # rstn low until then (div5 reset)
skip_ps=8000
# bound of the run should the deck's pause not come (it fails then: no lane_t_to_s)
tstop_ps=$(( skip_ps + (words + 1) * word_ps + read_ps + 100 ))
nbits=$(( tstop_ps / ui_ps + 8 ))
# Largest time step: 4.5 ps at every corner. At tt (commit 331af68's bench, code 54) against a 2 ps run of the
# same deck the data bus's 81 crossings in the window moved by at most 0.465 ps at 4.5 ps (mean +0.286 ps,
# 1,092 CPU s), 0.604 ps at 5 ps (1,026 s) and 0.344 ps at 4 ps (1,144 s), with the same 239 bits and no error
# in each: 4.5 ps is the largest of the three within the 0.5 ps asked. At fast 5 ps stopped at 9.86 ns on the
# bias block's Qref (LANE_TMAX_PS=5, code 56), and 4.5 ps ran through, so every corner now runs at fast's
# step (docs/failures/lane-maxstep-startup.md). Before, the step was 5 ps and 4.5 ps at fast: in the
# clean-clone CI run of commit 1931a6b the fast transient stopped at 8.87 ns at 5 ps on c2mos's tail npn.
tmax_ps=4.5
# The 16 dB channel's lane (bench lane16) runs at 3 ps from the start: at 4.5 ps it stopped at 10.17 ns on the
# bias block's Qref in the clean-clone CI run of commit 06d5017 and again at design time on the same lines
# (627 CPU s lost), and at 3 ps it ran through (docs/failures/lane16-transient-qref-stop.md).
[ "${1:-7db}" != 16db ] || tmax_ps=3
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
# LANE_TMAX_PS: a design-time override of that step, never used by signoff (the eye scan's reruns of offsets
# whose transient stopped: benches/lane/eye_scan_rerun.sh)
if [ -n "${LANE_TMAX_PS:-}" ]; then
  [[ $LANE_TMAX_PS =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "lane: LANE_TMAX_PS '$LANE_TMAX_PS' is not a step in ps" >&2; exit 1; }
  tmax_ps=$LANE_TMAX_PS
fi

dir=$(cd "$SIGNOFF_DIR" && pwd)   # absolute: the script works in it and runs the characterisation from the root
cd "$dir"

# Rotator lines: the code that the logic finds. The block characterisation of this corner
# (benches/blocks/characterise.sh, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as bench model runs it)
# writes the link model's parameters; the link model (build/model/linkmodel) then runs the Verilated logic
# from reset at 0 ppm on PRBS7 (the lane's far end and phases share one reference) until it is phase-locked,
# and prints the logic's rot_o word at that moment (rot_lines). That word, written to logic_lines.txt, holds
# the lane's rotator lines (benches/lane/lines.sh: it must be the word of some code, rotator r at code + 8 r,
# or the bench fails; the code is printed as rotator_code). Design-time overrides, never used by signoff:
# LANE_LINES (a file holding one rot_o word in hex) or LANE_CODE (a code 0..63); either skips the
# characterisation and the model, and the bench then prints no model figures. LANE_LINES may also hold the
# word of four codes of one's own (rotator_codes then prints them): the eye-width scan's runs
# (benches/lane/eye_scan.sh, `make eye-scan`, started by LANE_EYE_SCAN=1) are such.
model_bin=$root/build/model/linkmodel
codes=""
# The CTLE's setting: LANE_CTLE (design time), or the logic's adaptation below, or the reset setting 2
ctle=""
if [ -n "${LANE_CTLE:-}" ]; then ctle=$(ctle_setting "$LANE_CTLE") || exit 1; fi
ctle_adapted=0
model_run=""
if [ -n "${LANE_LINES:-}" ]; then
  word=$(read_word "$LANE_LINES")
  # a word of one code (rotator r at code + 8 r), or of four codes of one's own (the eye-width scan's,
  # benches/lane/eye_scan.sh): rotator_code is then rotator 0's, and rotator_codes prints all four
  if code=$(word_code "$word"); then :
  else
    codes=$(word_codes "$word") || { echo "lane: rotator word $word holds a rotator whose lines are no code's" >&2; exit 1; }
    code=${codes%% *}
  fi
  lines_from=override
elif [ -n "${LANE_CODE:-}" ]; then
  code=$LANE_CODE
  [[ $code =~ ^[0-9]+$ ]] && (( code < 64 )) || { echo "lane: LANE_CODE '$code' is not a code 0..63" >&2; exit 1; }
  word=$(code_word "$code")
  lines_from=override
else
  [ -x "$model_bin" ] || { echo "lane: $model_bin is missing: run 'make model' first" >&2; exit 1; }
  # characterise.sh runs from the project's root (this script is in the run's folder by now), into this
  # bench's own folder: the bench measures what it uses, every run (the model bench runs its own)
  # (CHANNELS: the one channel that this lane runs on, whose parameters alone it uses)
  (cd "$root" && CHANNELS=$channel bash benches/blocks/characterise.sh "$dir/char") > characterise.log 2>&1 \
    || { tail -n 30 characterise.log >&2; echo "lane: block characterisation failed" >&2; exit 1; }
  params=$dir/char/model_$channel.params
  [ -s "$params" ] || { echo "lane: the characterisation wrote no $params" >&2; exit 1; }
  if [ -z "$ctle" ]; then
    # the logic's adaptation on the model (it enables the adaptation itself), then its setting and code
    model_run=model_adapt.txt
    "$model_bin" --params "$params" --case adapt --ppm 0 --prbs 7 --seed 1 > "$model_run" 2>&1 \
      || { cat "$model_run" >&2; echo "lane: the model's adaptation run failed" >&2; exit 1; }
    [ "$(sed -n 's/^adapt_done = //p' "$model_run")" = 1 ] || { cat "$model_run" >&2; echo "lane: the logic's adaptation was not done on the model" >&2; exit 1; }
    # the setting on the logic's lines ctle_o at the end (adapt_model_setting), which must be the one that
    # its read-back CTLE_STATE[1:0] reports (adapt_setting)
    ctle=$(ctle_setting "$(sed -n 's/^adapt_model_setting = //p' "$model_run")") \
      || { echo "lane: the model's adaptation run printed no setting 0..3" >&2; exit 1; }
    [ "$(sed -n 's/^adapt_setting = //p' "$model_run")" = "$ctle" ] \
      || { cat "$model_run" >&2; echo "lane: the logic's lines ctle_o and its CTLE_STATE disagree on the setting" >&2; exit 1; }
    ctle_adapted=1
  else
    # the setting given (LANE_CTLE): the lock case at that fixed setting, the adaptation off (CTLE = 0xc770 + K:
    # the register's reset fields with adapt_en, CTLE[2], clear; build/model/linkmodel's codescan says so)
    model_run=model_lock.txt
    ctle_reg=$(printf '0x%04x' $(( 0xc770 + ctle )))
    "$model_bin" --params "$params" --case lock --ppm 0 --prbs 7 --seed 1 --regs "0x0b=$ctle_reg" > "$model_run" 2>&1 \
      || { cat "$model_run" >&2; echo "lane: the model's lock run failed" >&2; exit 1; }
  fi
  [ "$(sed -n 's/^locked = //p' "$model_run")" = 1 ] || { cat "$model_run" >&2; echo "lane: the logic did not lock on the model" >&2; exit 1; }
  lines=$(sed -n 's/^rot_lines = //p' "$model_run")
  [ -n "$lines" ] || { echo "lane: the model's run ($model_run) printed no rot_lines" >&2; exit 1; }
  echo "$lines" > logic_lines.txt
  word=$(read_word logic_lines.txt)
  code=$(word_code "$word") || { echo "lane: the logic's rotator word $word is the word of no code" >&2; exit 1; }
  lines_from=logic
fi
[ -n "$ctle" ] || ctle=2   # LANE_LINES or LANE_CODE without LANE_CTLE: the reset setting

# Generated includes (benches/lane/lane.sp includes them by name; ngspice would look beside the deck first).
for f in lane_kit.inc lane_din.inc lane_rot.inc lane_window.inc lane_ctle.inc lane_channel.inc; do
  [ ! -e "$deck_dir/$f" ] || { echo "lane: $deck_dir/$f would shadow the generated $f" >&2; exit 1; }
done
{
  echo "* generated by benches/lane/run.sh: the corner's kit header and the leaf blocks (signoff)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
} > lane_kit.inc
write_window() {   # $1 the largest time step in ps
  {
    echo "* generated by benches/lane/run.sh: the run's size and window"
    echo ".param t_from_ps=$skip_ps"
    echo ".param word_ps=$word_ps"
    echo ".param read_ps=$read_ps"
    echo ".param words=$words"
    echo ".param t_stop_ps=$tstop_ps"
    echo ".param t_max_ps=$1"
    echo ".param tup=${tup_ns}n"
    echo ".param trst=${rst_ns}n"
  } > lane_window.inc
}
write_window "$tmax_ps"
{
  echo "* generated by benches/lane/run.sh from build/tools/prbspwl: PRBS7, $nbits bits of ${ui_ps} ps, 50 ps ramps"
  echo "Vdin din 0 PWL("
  "$tools/prbspwl" --prbs 7 --bits "$nbits" --ui "${ui_ps}e-12" --ramp 50e-12 | sed 's/^/+ /'
  echo "+ )"
} > lane_din.inc
{
  if [ -z "${codes:-}" ]; then
    echo "* generated by benches/lane/run.sh: rotator lines of word 0x$word (code $code, rotator r at code + 8 r)"
  else
    echo "* generated by benches/lane/run.sh: rotator lines of word 0x$word (rotators 0..3 at codes $codes)"
  fi
  word_lines "$word"
} > lane_rot.inc
{
  echo "* generated by benches/lane/run.sh: the CTLE's peaking lines at setting $ctle (pk1..pk$ctle high)"
  ctle_lines "$ctle"
} > lane_ctle.inc
{
  echo "* generated by benches/lane/run.sh: the channel $channel"
  echo "$channel_inc"
} > lane_channel.inc

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  echo "setcs sourcepath = ( \$sourcepath '$root' )"
  for o in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
  done
} > .spiceinit
# (under signoff ngspice reads signoff's own init file, through SPICE_USERINIT_DIR, not this one; the deck sets
# KLU itself: docs/failures/lane-solver-sparse.md)

# ngspice's CPU seconds (user time, bash's time keyword) go to sim_cpu.txt.
# A transient that stops on "Timestep too small" (the bias block's Qref, docs/failures/lane-maxstep-startup.md;
# the 16 dB lane of the clean-clone CI run of commit 06d5017 stopped so at 10.17 ns at 4.5 ps) is made again,
# whole, at a 3 ps largest step, as the characterisation's pulse runs are
# (docs/failures/characterisation-pulse-qref-stop.md); the stopped run's log is kept as lane_stopped.log and
# its CPU seconds are printed (sim_cpu_stopped_s). Not with LANE_TMAX_PS (a design-time step is run as given).
TIMEFORMAT=%U
lane_step_ps=$tmax_ps
lane_attempts=1
sim_cpu_stopped=0
while true; do
  status=0
  { time ngspice -b "$deck_dir/lane.sp" > lane.log 2>&1 ; } 2> sim_cpu.txt || status=$?
  if [ "$status" -ne 0 ] && grep -q "Timestep too small" lane.log && [ "$lane_attempts" -eq 1 ] && [ "$lane_step_ps" != 3 ] \
     && [ -z "${LANE_TMAX_PS:-}" ]; then
    grep -m1 "Timestep too small" lane.log >&2
    echo "lane: the transient stopped at a ${lane_step_ps} ps largest step; made again at 3 ps" >&2
    mv lane.log lane_stopped.log
    sim_cpu_stopped=$(tr -d ' \n' < sim_cpu.txt)
    lane_step_ps=3
    lane_attempts=2
    write_window "$lane_step_ps"
    continue
  fi
  [ "$status" -eq 0 ] || { tail -n 40 lane.log >&2; echo "lane: ngspice failed" >&2; exit 1; }
  break
done
echo "lane_step_ps = $lane_step_ps"
echo "lane_attempts = $lane_attempts"
echo "sim_cpu_stopped_s = ${sim_cpu_stopped:-0}"
grep -qi "error" lane.log && grep -i "error" lane.log | grep -vi "reltol\|abstol" >&2 && { echo "lane: ngspice reported an error" >&2; exit 1; }
[ -s lane.raw ] || { echo "lane: no raw file" >&2; exit 1; }

logfig() {   # $1 name echoed by the deck: its value, or the bench fails
  local v; v=$(sed -n "s/^$1 = //p" lane.log); [ -n "$v" ] || { echo "lane: lane.log holds no $1" >&2; exit 1; }
  echo "$v"
}
ivcc=$(logfig lane_ivcc_a); ivdd=$(logfig lane_ivdd_a)
vb=$(logfig lane_vb_v); vtt=$(logfig lane_vtt_v)
vbs=$(logfig lane_vb_settle_s); vtts=$(logfig lane_vtt_settle_s)
# the window that the deck found (seconds): from t_from to the last compared word's reading
from=$(logfig lane_t_from_s); to=$(logfig lane_t_to_s); t_end=$(logfig lane_t_end_s)
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
"$tools/bitcheck" lane.raw --clock ck250 --vth "$half" --bits d0:d39 --edges e0:e39 --from "$from" --to "$to" \
  --prbs 7 > bitcheck.txt
"$tools/eyewidth" lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --ui "${ui_ps}e-12" --from "$from" --to "$to" \
  --clock "v(xslice.ck0p),v(xslice.ck0n)" > eye.txt
fig() {   # $1 file, $2 figure: its value, or the bench fails
  local v; v=$(sed -n "s/^$2 = //p" "$1"); [ -n "$v" ] || { echo "lane: $1 holds no $2" >&2; exit 1; }
  echo "$v"
}
de=$(fig bitcheck.txt errors); db=$(fig bitcheck.txt bits); ee=$(fig bitcheck.txt edge_errors); eb=$(fig bitcheck.txt edge_bits)
cpu=$(cat sim_cpu.txt); [[ $cpu =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "lane: no CPU time in sim_cpu.txt" >&2; exit 1; }
echo "rotator_code = $code"
echo "ctle_setting = $ctle"
echo "ctle_adapted = $ctle_adapted"
[ -z "${codes:-}" ] || { set -- $codes; echo "rotator_codes = $1 $2 $3 $4"; }
echo "errors = $(( de + ee ))"
echo "bits = $(( db + eb ))"
echo "data_errors = $de"
echo "data_bits = $db"
echo "edge_errors = $ee"
echo "edge_bits = $eb"
for f in edge_transitions edge_late edge_undecided undecided offset words; do v=$(fig bitcheck.txt $f); echo "$f = $v"; done
for f in eye_width_ui eye_centre_ps eye_crossings clock_phase_ps sampling_offset_ps; do v=$(fig eye.txt $f); echo "$f = $v"; done
awk -v ic="$ivcc" -v id="$ivdd" -v vc="$SIGNOFF_VCC" -v vd="$SIGNOFF_VDD" 'BEGIN{
  ic = -ic; id = -id;                       # source currents flow out of the + terminal
  p = ic * vc + id * vd;                    # W
  printf "ivcc_ma = %.3f\nivdd_ma = %.3f\npower_mw = %.2f\nenergy_pj_per_bit = %.3f\n", ic*1e3, id*1e3, p*1e3, p/10e9*1e12 }'
awk -v c="$cpu" -v n="$(( db + eb ))" 'BEGIN{ printf "sim_cpu_s = %.0f\ncpu_s_per_bit = %.2f\n", c, c / n }'
awk -v f="$from" -v t="$to" -v e="$t_end" 'BEGIN{
  printf "window_from_ns = %.3f\nwindow_to_ns = %.3f\nsim_end_ns = %.3f\n", f*1e9, t*1e9, e*1e9 }'
# The model against the transistors (the header says how): the four data samplers' margins, lane and model,
# and their mismatch (margin_mismatch_pct); then the model's deterministic eye at the data-sampler input over
# the same far-end bits and window (build/model/linkmodel --case eye on this corner's parameters) and the eye
# widths' mismatch, 100 |model - lane| / lane (eye_width_mismatch_pct).
if [ "$lines_from" = logic ]; then
  to_ps=$(awk -v t="$to" 'BEGIN{ printf "%.0f", t*1e12 }')
  setup_ps=$(sed -n 's/^setup_ps = //p' "$params"); hold_ps=$(sed -n 's/^hold_ps = //p' "$params")
  [[ $setup_ps =~ ^-?[0-9]+(\.[0-9]+)?$ && $hold_ps =~ ^-?[0-9]+(\.[0-9]+)?$ ]] \
    || { echo "lane: $params holds no setup_ps or hold_ps" >&2; exit 1; }
  # the lane's margins: each data sampler's clock pins in the order that circuits/slice.sp wires them
  "$tools/sampmargin" lane.raw --data "v(xslice.dbp),v(xslice.dbn)" --setup "${setup_ps}e-12" --hold "${hold_ps}e-12" \
    --from "$from" --to "$to" "d0=v(xslice.ck0p),v(xslice.ck0n)" "d1=v(xslice.ck2p),v(xslice.ck2n)" \
    "d2=v(xslice.ck0n),v(xslice.ck0p)" "d3=v(xslice.ck2n),v(xslice.ck2p)" > margin.txt \
    || { echo "lane: the sampling margin's measurement failed" >&2; exit 1; }
  "$model_bin" --params "$params" --case margin --ctle "$ctle" --rot-lines "0x$word" --prbs 7 --bits "$nbits" --from-ps "$skip_ps" \
    --to-ps "$to_ps" > model_margin.txt 2>&1 || { cat model_margin.txt >&2; echo "lane: the model's margin run failed" >&2; exit 1; }
  # (each figure through an assignment, so that a missing one stops the bench under set -e: a command
  # substitution inside an echo's or awk's arguments would let it through as an empty value)
  for f in margin_left_ps_d0 margin_right_ps_d0 margin_left_ps_d1 margin_right_ps_d1 margin_left_ps_d2 margin_right_ps_d2 \
           margin_left_ps_d3 margin_right_ps_d3 margin_left_ps margin_right_ps margin_ps; do
    v=$(fig margin.txt $f); echo "$f = $v"
  done
  for f in margin_left_ps_d0 margin_right_ps_d0 margin_left_ps_d1 margin_right_ps_d1 margin_left_ps_d2 margin_right_ps_d2 \
           margin_left_ps_d3 margin_right_ps_d3 margin_left_ps margin_right_ps margin_ps; do
    v=$(fig model_margin.txt $f); echo "model_$f = $v"
  done
  for pair in "ph0=v(ph0p),v(ph0n)" "ro0=v(xslice.ro0p),v(xslice.ro0n)" "ck0=v(xslice.ck0p),v(xslice.ck0n)" \
              "ro2=v(xslice.ro2p),v(xslice.ro2n)" "ck2=v(xslice.ck2p),v(xslice.ck2n)"; do
    "$tools/eyewidth" lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --ui "${ui_ps}e-12" --from "$from" --to "$to" \
      --clock "${pair#*=}" > "clock_${pair%%=*}.txt" || { echo "lane: the clock phase of ${pair%%=*} failed" >&2; exit 1; }
    v=$(fig "clock_${pair%%=*}.txt" clock_phase_ps); echo "${pair%%=*}_phase_ps = $v"
  done
  origin=$(fig "$params" phase_origin_ps)
  m_d0=$(fig model_margin.txt margin_phase_ps_d0); m_d1=$(fig model_margin.txt margin_phase_ps_d1)
  l_ph0=$(fig clock_ph0.txt clock_phase_ps); l_ck0=$(fig clock_ck0.txt clock_phase_ps); l_ck2=$(fig clock_ck2.txt clock_phase_ps)
  awk -v o="$origin" -v d0="$m_d0" -v d1="$m_d1" -v lph="$l_ph0" -v l0="$l_ck0" -v l2="$l_ck2" '
    function m100(x) { x = x - 100 * int(x / 100); return x < 0 ? x + 100 : x }
    function w50(x) { x = m100(x); return x >= 50 ? x - 100 : x }
    BEGIN {
      printf "model_ph0_phase_ps = %.3f\nmodel_ck0_phase_ps = %.3f\nmodel_ck2_phase_ps = %.3f\n", m100(o), m100(d0), m100(d1);
      printf "ph0_error_ps = %.3f\nck0_error_ps = %.3f\nck2_error_ps = %.3f\n", w50(o - lph), w50(d0 - l0), w50(d1 - l2) }'
  model_margin=$(fig model_margin.txt margin_ps); lane_margin=$(fig margin.txt margin_ps)
  if awk -v l="$lane_margin" 'BEGIN{ exit !(l > 0) }'; then
    awk -v m="$model_margin" -v l="$lane_margin" 'BEGIN{
      d = m - l; if (d < 0) d = -d; printf "margin_mismatch_pct = %.2f\n", 100 * d / l }'
  elif [ "$channel" = 7db ]; then
    echo "lane: the lane's smallest margin is not above 0: no margin to compare against" >&2; exit 1
  else
    echo "lane: the lane's smallest margin ($lane_margin ps) is not above 0 on the $channel channel: margin_mismatch_pct is not printed" >&2
  fi
  "$model_bin" --params "$params" --case eye --ctle "$ctle" --prbs 7 --bits "$nbits" --from-ps "$skip_ps" --to-ps "$to_ps" \
    > model_eye.txt 2>&1 || { cat model_eye.txt >&2; echo "lane: the model's eye run failed" >&2; exit 1; }
  lane_eye=$(fig eye.txt eye_width_ui); model_eye=$(fig model_eye.txt eye_width_ui)
  if [ "$ctle_adapted" = 1 ]; then
    for f in adapt_done adapt_words adapt_us adapt_span_codes adapt_lock_us; do v=$(fig "$model_run" $f); echo "model_$f = $v"; done
  else
    lock_us=$(fig "$model_run" lock_us)
    echo "model_lock_us = $lock_us"
  fi
  echo "model_eye_width_ui = $model_eye"
  awk -v m="$model_eye" -v l="$lane_eye" 'BEGIN{ if (l <= 0) exit 1; d = m - l; if (d < 0) d = -d;
    printf "eye_width_mismatch_pct = %.2f\n", 100 * d / l }' || { echo "lane: no eye width to compare" >&2; exit 1; }
fi
awk -v vb="$vb" -v vtt="$vtt" -v vbs="$vbs" -v vtts="$vtts" 'BEGIN{
  printf "vb_v = %.4f\nvtt_v = %.4f\nvb_settle_ns = %.2f\nvtt_settle_ns = %.2f\n", vb, vtt, vbs*1e9, vtts*1e9 }'
