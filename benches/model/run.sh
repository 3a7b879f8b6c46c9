#!/usr/bin/env bash
# model: the link model at one corner (a signoff command bench).
#
# 1. The block characterisation of this corner (benches/blocks/characterise.sh $SIGNOFF_DIR/char, through
#    $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with CHANNELS="3db 7db 16db"; this bench's own run, every run: the
#    lane bench runs its own) writes $SIGNOFF_DIR/char/model_CH.params for each of the three channels
#    (the pulse response, dc and noise at each of the CTLE's four settings; the rotator table, the
#    clock-path delays at this corner and at fast and slow, the sampler's aperture) and model.params, the
#    7 dB channel's (the same as model_7db.params).
#    If the script is missing or fails, or writes no parameter file, this bench fails: it has no other
#    source of figures.
# 2. The link model (build/model/linkmodel, `make model`) with the Verilated logic at its reset values
#    (no register is written but CTRL's PRBS31 select for the checker), on the 7 dB channel's parameters
#    (model.params), the specification's channel. The CTLE is at the logic's own setting, the CTLE register's
#    reset setting 2, with the adaptation off (its reset): these cases do not run the adaptation first,
#    because the specification's rows are of the loop (lock from the reset's release, drift, jitter
#    tolerance) and the adaptation starts at the entry into lock and takes its own words after it, which would
#    count in lock_us and change the loop under test; the adaptation is judged by its own rows (3. below),
#    and adapt_setting_7db says whether it chooses setting 2 there too:
#    - drift: +300 ppm, the clock-path delay moving from its fast- to its slow-corner value in 100 us and back,
#      10^7 PRBS31 bits counted by the logic's checker, cleared at the count's start, after the lock run:
#      drift_errors, drift_bits, drift_locked (0: the link did not lock; its bits are counted all the same,
#      on the loop as it is), drift_checker_saturated (1: the counter stopped at 65535, drift_errors a lower
#      bound);
#    - jtol at 400 kHz and 20 MHz, 300 ppm: the largest sinusoidal amplitude with no error in 10^7 PRBS31
#      bits (1 ms: 400 periods at 400 kHz), by bisection to 0.01 UIpp or 2 %: jtol_400khz_uipp,
#      jtol_20mhz_uipp. The count matters: on the hand-made parameters, with the logic of commit 72bf4b0, the
#      400 kHz figure was 1.76, 1.61 and 1.49 UIpp with 10^6, 3 x 10^6 and 10^7 bits, because a lock lost
#      under the jitter sent the sequencer back to training, whose time-out cleared the integrator of the
#      tracking loop (errors followed). Since this cut the lock detector ends a lock only on PRBS error
#      words or the integrator's saturation (rtl/pl_lock_detector.sv), so tracked jitter keeps it; a long
#      count still finds rarer errors, and the longest of the three counts is the one judged;
#    - lock from reset at +300 and -300 ppm: lock_us_pos300ppm, lock_us_neg300ppm (time from the reset's
#      release to the logic's phase-locked state). A run that does not lock stops at the sequencer's
#      time-out flag (about 20.6 us after the release with the reset TIMEOUT register), or at 100 us if the
#      flag never comes: it prints that time as lock_us and locked_pos300ppm / locked_neg300ppm = 0;
#    - the frequency detector (rtl/pl_freq_detector.sv, FREQ_DET; off in every case above and below but
#      these), each lock run from reset (time from the reset's release to phase lock; a run that does not
#      lock stops at the time-out flag, about 20.6 us, and prints that time):
#      lock_us_fd_pos300ppm / lock_us_fd_neg300ppm at +-300 ppm with the detector on (one checked 64-word
#      window at Kp 2^11) and the lock detector's windows shortened to 32 words (FD_REGS_300 below:
#      FREQ_DET 0xb163, LOCK_WIN 0x0425, LOCK_VOTE 0x0810), because four 128-word windows alone take 4.1 us;
#      lock_us_fd_pos700ppm / lock_us_fd_neg700ppm at +-700 ppm (FD_REGS_700: FREQ_DET 0xc163, one checked
#      64-word window at Kp 2^12; GAIN 0x0138 for Kp 2^8 once locked, so that I + Kp stays under one code a
#      word beside the 3,670 LSB that 700 ppm holds in I; LOCK_ILIM 0x0f00 = 732 ppm; the lock detector's
#      reset windows); timeout_flagged_1000ppm (the reset registers) and timeout_flagged_fd_1000ppm
#      (FD_REGS_1000: FREQ_DET 0xc163 with every other register of the two sets above) at +1,000 ppm, beyond
#      the 781 ppm slew, where the time-out flag must rise (locked_1000ppm, locked_fd_1000ppm: 0);
#    - the eye-width scan by rotator code, the logic's own scan mode (--case codescan): from reset at 0 ppm on
#      PRBS7 until locked (a loop that never locks is scanned where it stands: codescan_locked = 0), CTRL freeze holding the loop's code c, CODE_OFFSET stepped from -16 to 15 (the data
#      rotators 0 and 2 at c + o, c + o + 16; the edge rotators stay at c + 8, c + 24), 500,000 data bits
#      counted at each offset by the logic's checker and the model's own count: eye_scan_span_codes (the
#      widest run of consecutive error-free offsets that holds offset 0; 0 if offset 0 has errors),
#      eye_scan_span_ui (codes / 16), eye_scan_bits_per_offset; no limit row holds them. The per-offset
#      counts are kept in $SIGNOFF_DIR/model_codescan.txt (docs/plots/eye_scan.sh plots them);
#    - rj_ps_rms and noise_mv_rms: the random jitter and the noise that every run assumes (model figures:
#      each error count is an estimate at these; the noise is that of setting 2 on the 7 dB channel).
# 3. The CTLE adaptation on each channel (benches/model/adapt.sh, which states its runs and figures): the
#    code scan at each of the four settings (PRBS31, 100,000 bits an offset), the adaptation from reset, and
#    per channel CH span_codes_sK_CH, widest_setting_CH, adapt_setting_CH, adapt_span_codes_CH, adapt_ok_CH
#    (the rows adapt_ok_3db, adapt_ok_7db, adapt_ok_16db and adapt_span_16db in signoff/periodlock.toml).
#    Seed 1 in every case. Each case's wall time is printed (case_s_*) and kept in its log in $SIGNOFF_DIR;
#    so is the characterisation's ngspice CPU (characterise_cpu_blocks_s, characterise_cpu_rotator_table_s,
#    characterise_cpu_total_s: its block runs, the rotator table, in all).
# Exits non-zero when the characterisation or any model run fails to run.
set -euo pipefail
. "$PWD/benches/blocks/lib.sh"
below_lane   # the lane is the sign-off run's longest path (benches/blocks/lib.sh)
signoff_env
root=$PWD
model=$root/build/model/linkmodel
[ -x "$model" ] || { echo "model: $model is missing: run 'make model' first" >&2; exit 1; }
char=$root/benches/blocks/characterise.sh
[ -f "$char" ] || { echo "model: $char is missing: the block characterisation is not built, so this corner has no parameters" >&2; exit 1; }

dir=$SIGNOFF_DIR
t0=$(date +%s)
channels="3db 7db 16db"
CHANNELS="$channels" bash "$char" "$dir/char" > "$dir/characterise.log" 2>&1 || { tail -n 30 "$dir/characterise.log" >&2; echo "model: block characterisation failed" >&2; exit 1; }
params=$dir/char/model.params
[ -s "$params" ] || { echo "model: the characterisation wrote no $params" >&2; exit 1; }
for ch in $channels; do
  [ -s "$dir/char/model_$ch.params" ] || { echo "model: the characterisation wrote no $dir/char/model_$ch.params" >&2; exit 1; }
done
echo "case_s_characterise = $(( $(date +%s) - t0 ))"
# the characterisation's CPU (ngspice's user + system seconds): its block runs, the rotator table, in all
for k in cpu_blocks_s cpu_rotator_table_s cpu_total_s; do
  v=$(sed -n "s/^$k = //p" "$dir/characterise.log"); [ -n "$v" ] || { echo "model: $dir/characterise.log holds no $k" >&2; exit 1; }
  echo "characterise_$k = $v"
done

fig() {   # $1 log, $2 figure: its value, or the bench fails
  local v; v=$(sed -n "s/^$2 = //p" "$1"); [ -n "$v" ] || { echo "model: $1 holds no $2" >&2; exit 1; }
  echo "$v"
}
run_case() {   # $1 name, then the model's arguments; its log is $dir/model_$1.log
  local name=$1; shift
  local t=$(date +%s)
  "$model" --params "$params" "$@" > "$dir/model_$name.log" 2>&1 || { cat "$dir/model_$name.log" >&2; echo "model: case $name failed" >&2; exit 1; }
  echo "case_s_$name = $(( $(date +%s) - t ))"
}

# the frequency detector's registers (rtl/pl_regs.sv): FREQ_DET 0x0A, GAIN 0x01, LOCK_WIN 0x02, LOCK_VOTE 0x04,
# LOCK_ILIM 0x05
FD_REGS_300=0x0a=0xb163,2=0x0425,4=0x0810
FD_REGS_700=0x0a=0xc163,1=0x0138,5=0x0f00
FD_REGS_1000=0x0a=0xc163,1=0x0138,5=0x0f00,2=0x0425,4=0x0810

# two runs at a time at most: the two jitter bisections (the longest), then the drift beside the locks,
# the code scan and the adaptation's runs (one at a time, benches/model/adapt.sh)
run_case jtol_400khz --case jtol --ppm 300 --sj-hz 4e5 --bits 10000000 --seed 1 &
p1=$!
run_case jtol_20mhz --case jtol --ppm 300 --sj-hz 2e7 --bits 10000000 --seed 1 &
p2=$!
wait $p1; wait $p2
run_case drift --case drift --ppm 300 --bits 10000000 --seed 1 &
p1=$!
( run_case lock_pos300ppm --case lock --ppm 300 --seed 1; run_case lock_neg300ppm --case lock --ppm -300 --seed 1
  run_case lock_fd_pos300ppm --case lock --ppm 300 --seed 1 --regs $FD_REGS_300
  run_case lock_fd_neg300ppm --case lock --ppm -300 --seed 1 --regs $FD_REGS_300
  run_case lock_fd_pos700ppm --case lock --ppm 700 --seed 1 --regs $FD_REGS_700
  run_case lock_fd_neg700ppm --case lock --ppm -700 --seed 1 --regs $FD_REGS_700
  run_case lock_1000ppm --case lock --ppm 1000 --seed 1
  run_case lock_fd_1000ppm --case lock --ppm 1000 --seed 1 --regs $FD_REGS_1000
  run_case codescan --case codescan --ppm 0 --prbs 7 --bits 500000 --offsets -16:15 --seed 1 --out "$dir/model_codescan.txt"
  bash "$root/benches/model/adapt.sh" "$dir/char" "$dir" $channels > "$dir/adapt.log" 2>&1 \
    || { cat "$dir/adapt.log" >&2; echo "model: the adaptation's runs failed" >&2; exit 1; } ) &
p2=$!
wait $p1; wait $p2

# Every figure is read before any is printed: a missing one fails the bench (fig exits).
v_drift_errors=$(fig "$dir/model_drift.log" drift_errors)
v_drift_bits=$(fig "$dir/model_drift.log" drift_bits)
v_drift_model_check_errors=$(fig "$dir/model_drift.log" model_check_errors)
v_drift_locked=$(fig "$dir/model_drift.log" drift_locked)
v_drift_checker_saturated=$(fig "$dir/model_drift.log" drift_checker_saturated)
v_jtol_400khz_uipp=$(fig "$dir/model_jtol_400khz.log" jtol_uipp)
v_jtol_20mhz_uipp=$(fig "$dir/model_jtol_20mhz.log" jtol_uipp)
v_jtol_bits=$(fig "$dir/model_jtol_400khz.log" jtol_bits)
v_lock_us_pos300ppm=$(fig "$dir/model_lock_pos300ppm.log" lock_us)
v_lock_us_neg300ppm=$(fig "$dir/model_lock_neg300ppm.log" lock_us)
v_locked_pos300ppm=$(fig "$dir/model_lock_pos300ppm.log" locked)
v_locked_neg300ppm=$(fig "$dir/model_lock_neg300ppm.log" locked)
v_code_pos300ppm=$(fig "$dir/model_lock_pos300ppm.log" code)
v_lock_us_fd_pos300ppm=$(fig "$dir/model_lock_fd_pos300ppm.log" lock_us)
v_lock_us_fd_neg300ppm=$(fig "$dir/model_lock_fd_neg300ppm.log" lock_us)
v_lock_us_fd_pos700ppm=$(fig "$dir/model_lock_fd_pos700ppm.log" lock_us)
v_lock_us_fd_neg700ppm=$(fig "$dir/model_lock_fd_neg700ppm.log" lock_us)
v_locked_fd_pos300ppm=$(fig "$dir/model_lock_fd_pos300ppm.log" locked)
v_locked_fd_neg300ppm=$(fig "$dir/model_lock_fd_neg300ppm.log" locked)
v_locked_fd_pos700ppm=$(fig "$dir/model_lock_fd_pos700ppm.log" locked)
v_locked_fd_neg700ppm=$(fig "$dir/model_lock_fd_neg700ppm.log" locked)
v_timeout_flagged_1000ppm=$(fig "$dir/model_lock_1000ppm.log" timeout_flagged)
v_timeout_flagged_fd_1000ppm=$(fig "$dir/model_lock_fd_1000ppm.log" timeout_flagged)
v_locked_1000ppm=$(fig "$dir/model_lock_1000ppm.log" locked)
v_locked_fd_1000ppm=$(fig "$dir/model_lock_fd_1000ppm.log" locked)
v_eye_scan_span_codes=$(fig "$dir/model_codescan.log" codescan_span_codes)
v_eye_scan_span_ui=$(fig "$dir/model_codescan.log" codescan_span_ui)
v_eye_scan_bits_per_offset=$(fig "$dir/model_codescan.log" codescan_bits_per_offset)
[ -s "$dir/model_codescan.txt" ] || { echo "model: the code scan wrote no $dir/model_codescan.txt" >&2; exit 1; }
grep -q '^case_s_adapt_total = ' "$dir/adapt.log" || { echo "model: $dir/adapt.log did not end" >&2; exit 1; }
for ch in $channels; do
  for k in adapt_ok adapt_setting adapt_span_codes widest_setting widest_span_codes; do fig "$dir/adapt.log" "${k}_$ch" > /dev/null; done
done
v_rj_ps_rms=$(fig "$dir/model_drift.log" rj_ps_rms)
v_noise_mv_rms=$(fig "$dir/model_drift.log" noise_mv_rms)
echo "drift_errors = $v_drift_errors"
echo "drift_bits = $v_drift_bits"
echo "drift_model_check_errors = $v_drift_model_check_errors"
echo "drift_locked = $v_drift_locked"
echo "drift_checker_saturated = $v_drift_checker_saturated"
echo "jtol_400khz_uipp = $v_jtol_400khz_uipp"
echo "jtol_20mhz_uipp = $v_jtol_20mhz_uipp"
echo "jtol_bits = $v_jtol_bits"
echo "lock_us_pos300ppm = $v_lock_us_pos300ppm"
echo "lock_us_neg300ppm = $v_lock_us_neg300ppm"
echo "locked_pos300ppm = $v_locked_pos300ppm"
echo "locked_neg300ppm = $v_locked_neg300ppm"
echo "code_pos300ppm = $v_code_pos300ppm"
echo "lock_us_fd_pos300ppm = $v_lock_us_fd_pos300ppm"
echo "lock_us_fd_neg300ppm = $v_lock_us_fd_neg300ppm"
echo "lock_us_fd_pos700ppm = $v_lock_us_fd_pos700ppm"
echo "lock_us_fd_neg700ppm = $v_lock_us_fd_neg700ppm"
echo "locked_fd_pos300ppm = $v_locked_fd_pos300ppm"
echo "locked_fd_neg300ppm = $v_locked_fd_neg300ppm"
echo "locked_fd_pos700ppm = $v_locked_fd_pos700ppm"
echo "locked_fd_neg700ppm = $v_locked_fd_neg700ppm"
echo "timeout_flagged_1000ppm = $v_timeout_flagged_1000ppm"
echo "timeout_flagged_fd_1000ppm = $v_timeout_flagged_fd_1000ppm"
echo "locked_1000ppm = $v_locked_1000ppm"
echo "locked_fd_1000ppm = $v_locked_fd_1000ppm"
echo "eye_scan_span_codes = $v_eye_scan_span_codes"
echo "eye_scan_span_ui = $v_eye_scan_span_ui"
echo "eye_scan_bits_per_offset = $v_eye_scan_bits_per_offset"
echo "rj_ps_rms = $v_rj_ps_rms"
echo "noise_mv_rms = $v_noise_mv_rms"
cat "$dir/adapt.log"   # the adaptation's figures (benches/model/adapt.sh), each read above or by the rows
echo "case_s_total = $(( $(date +%s) - t0 ))"
