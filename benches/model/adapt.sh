#!/usr/bin/env bash
# adapt: the CTLE adaptation's figures on the link model, one channel after another (a part of the model
# bench, benches/model/run.sh, which calls it on its own characterisation's files).
#
#   bash benches/model/adapt.sh CHARDIR OUTDIR CH [CH ...]      (from the project's root; CH: 3db 7db 16db)
#
# CHARDIR/model_CH.params is the characterisation's parameter file of channel CH (benches/blocks/
# characterise.sh with CHANNELS naming it: a pulse response, dc and noise at each of the CTLE's four
# settings). For each channel, one run after another (one process at a time), seed 1, 0 ppm, PRBS31 (the
# specification's traffic in its error-rate rows; the logic's checker set to it by CTRL, link.hpp):
#   1. the code scan at each setting K = 0..3 (linkmodel --case codescan --regs 0x0b=0xc77K: CTLE at setting
#      K with the adaptation off and its other fields at their reset values), offsets -16..15, 100,000 data
#      bits an offset (a fifth of the specification's code scan's 500,000 in run.sh: 3.2 x 10^6 bits a scan,
#      twelve scans a corner): span_codes_sK_CH (the widest run of error-free offsets that holds offset 0,
#      in codes of 1/16 UI; 0 when offset 0 has errors), span_open_sK_CH (1: the run reaches an end of the
#      scanned range, a lower bound), scan_locked_sK_CH; then widest_setting_CH (the lowest setting with the
#      widest span), widest_span_codes_CH, widest_ties_CH (how many settings share that span);
#   2. the adaptation from reset (linkmodel --case adapt: CTLE = 0xc776, the reset fields with adapt_en,
#      written on the 4th edge after the release; the logic searches the settings once it enters phase lock,
#      and the received signal follows its setting): adapt_setting_CH (CTLE_STATE's setting at the end),
#      adapt_done_CH, adapt_words_CH and adapt_us_CH (release to the done flag; words of the logic, 80 data
#      bits, 8 ns), adapt_search_words_CH (the first lock to the done flag: the search's own words; the
#      logic's header states its bound, 13,804 words at the register's reset fields), adapt_locked_CH and
#      adapt_code_CH (20 us after done), adapt_logic_span_codes_CH (the span that the logic found at its
#      choice) and adapt_logic_span_sK_CH (the logic's own spans, from its shorter dwell), and the rows' two
#      figures:
#        adapt_span_codes_CH = span_codes_s{adapt_setting_CH}_CH, the model scan's span at the adapted setting;
#        adapt_ok_CH = 1 when the adaptation ended (done), the link is locked at the end, the adapted setting's
#          span is at least 1 code, and that setting is a widest one, or within one setting of a widest one
#          with a span within one code of the widest; else 0.
#   3. the same adaptation at +300 ppm (a figure of its own, no row): adapt_setting_pos300ppm_CH,
#      adapt_done_pos300ppm_CH, adapt_locked_pos300ppm_CH.
# Every run's log is OUTDIR/model_RUN.log, and each scan's counts OUTDIR/model_codescan_sK_CH.txt; each
# run's wall time is printed (case_s_RUN) and the total (case_s_adapt_total). Model figures: estimates at the
# noise and random jitter that each log states (noise_mv_rms, rj_ps_rms).
# Exits non-zero when a parameter file is missing, a run fails to run or a figure is missing.
set -euo pipefail
char=${1:?usage: benches/model/adapt.sh CHARDIR OUTDIR CH [CH ...]}
out=${2:?usage: benches/model/adapt.sh CHARDIR OUTDIR CH [CH ...]}
shift 2
[ $# -ge 1 ] || { echo "adapt: no channel named" >&2; exit 2; }
root=$PWD
model=$root/build/model/linkmodel
[ -x "$model" ] || { echo "adapt: $model is missing: run 'make model' first" >&2; exit 1; }
mkdir -p "$out"
t_all=$(date +%s)

fig() {   # $1 log, $2 figure: its value, or the script fails
  local v; v=$(sed -n "s/^$2 = //p" "$1"); [ -n "$v" ] || { echo "adapt: $1 holds no $2" >&2; exit 1; }
  echo "$v"
}
run_case() {   # $1 name, $2 params, then the model's arguments; its log is $out/model_$1.log
  local name=$1 params=$2; shift 2
  local t=$(date +%s)
  "$model" --params "$params" "$@" > "$out/model_$name.log" 2>&1 || { cat "$out/model_$name.log" >&2; echo "adapt: case $name failed" >&2; exit 1; }
  echo "case_s_$name = $(( $(date +%s) - t ))"
}

for ch in "$@"; do
  case "$ch" in 3db|7db|16db) ;; *) echo "adapt: unknown channel '$ch' (3db 7db 16db)" >&2; exit 2 ;; esac
  params=$char/model_$ch.params
  [ -s "$params" ] || { echo "adapt: the characterisation wrote no $params" >&2; exit 1; }
  for k in 0 1 2 3; do
    run_case "codescan_s${k}_$ch" "$params" --case codescan --ppm 0 --prbs 31 --bits 100000 --offsets -16:15 --seed 1 \
      --regs "0x0b=0xc77$k" --out "$out/model_codescan_s${k}_$ch.txt"
  done
  run_case "adapt_$ch" "$params" --case adapt --ppm 0 --prbs 31 --seed 1
  run_case "adapt_pos300ppm_$ch" "$params" --case adapt --ppm 300 --prbs 31 --seed 1

  # every figure is read before any is printed
  declare -a span=() open=() slock=() lspan=()
  for k in 0 1 2 3; do
    log=$out/model_codescan_s${k}_$ch.log
    [ "$(fig "$log" codescan_ctle)" = "$k" ] || { echo "adapt: the scan of setting $k on $ch ran at another setting" >&2; exit 1; }
    span[k]=$(fig "$log" codescan_span_codes)
    open[k]=$(fig "$log" codescan_span_open)
    slock[k]=$(fig "$log" codescan_locked)
    lspan[k]=$(fig "$out/model_adapt_$ch.log" "adapt_span_s$k")
  done
  a_log=$out/model_adapt_$ch.log
  a_set=$(fig "$a_log" adapt_setting); a_done=$(fig "$a_log" adapt_done); a_words=$(fig "$a_log" adapt_words)
  a_us=$(fig "$a_log" adapt_us); a_locked=$(fig "$a_log" locked); a_code=$(fig "$a_log" code)
  a_search=$(fig "$a_log" adapt_search_words)
  a_lspan=$(fig "$a_log" adapt_span_codes); a_model_set=$(fig "$a_log" adapt_model_setting)
  [ "$a_model_set" = "$a_set" ] || { echo "adapt: on $ch the logic's setting $a_set is not the model's $a_model_set" >&2; exit 1; }
  p_log=$out/model_adapt_pos300ppm_$ch.log
  p_set=$(fig "$p_log" adapt_setting); p_done=$(fig "$p_log" adapt_done); p_locked=$(fig "$p_log" locked)
  case "$a_set" in 0|1|2|3) ;; *) echo "adapt: adapt_setting '$a_set' on $ch is not 0..3" >&2; exit 1 ;; esac
  # the widest span, its lowest setting and its ties; the flag
  read -r w_set w_span w_ties a_span ok < <(awk -v s0="${span[0]}" -v s1="${span[1]}" -v s2="${span[2]}" -v s3="${span[3]}" \
      -v a="$a_set" -v done="$a_done" -v locked="$a_locked" 'BEGIN {
    s[0] = s0; s[1] = s1; s[2] = s2; s[3] = s3
    W = -1; for (k = 0; k < 4; k++) if (s[k] + 0 > W) { W = s[k] + 0; w = k }
    ties = 0; near = 0
    for (k = 0; k < 4; k++) if (s[k] + 0 == W) { ties++; if (k - a <= 1 && a - k <= 1) near = 1 }
    sa = s[a] + 0
    ok = (done == 1 && locked == 1 && sa >= 1 && (sa == W || (near && sa >= W - 1))) ? 1 : 0
    print w, W, ties, sa, ok }')
  for k in 0 1 2 3; do
    echo "span_codes_s${k}_$ch = ${span[k]}"
    echo "span_open_s${k}_$ch = ${open[k]}"
    echo "scan_locked_s${k}_$ch = ${slock[k]}"
  done
  echo "widest_setting_$ch = $w_set"
  echo "widest_span_codes_$ch = $w_span"
  echo "widest_ties_$ch = $w_ties"
  echo "adapt_setting_$ch = $a_set"
  echo "adapt_done_$ch = $a_done"
  echo "adapt_words_$ch = $a_words"
  echo "adapt_us_$ch = $a_us"
  echo "adapt_search_words_$ch = $a_search"
  echo "adapt_locked_$ch = $a_locked"
  echo "adapt_code_$ch = $a_code"
  echo "adapt_logic_span_codes_$ch = $a_lspan"
  for k in 0 1 2 3; do echo "adapt_logic_span_s${k}_$ch = ${lspan[k]}"; done
  echo "adapt_span_codes_$ch = $a_span"
  echo "adapt_ok_$ch = $ok"
  echo "adapt_setting_pos300ppm_$ch = $p_set"
  echo "adapt_done_pos300ppm_$ch = $p_done"
  echo "adapt_locked_pos300ppm_$ch = $p_locked"
done
echo "case_s_adapt_total = $(( $(date +%s) - t_all ))"
