#!/usr/bin/env bash
# eye_scan: the eye-width scan by rotator code on the transistor lane at one corner (`make eye-scan`: tt).
#
# Started by the lane bench (benches/lane/run.sh) when LANE_EYE_SCAN=1, so that it runs under
#   LANE_EYE_SCAN=1 signoff sim signoff/periodlock.toml lane --corner tt
# with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted rotator among the leaf blocks). It is
# a design-time sweep, too long for CI (each offset is a whole lane run), and never part of a sign-off run.
#
# As the logic's scan mode does (rtl/pl_regs.sv: CTRL[1] freeze, CODE_OFFSET), the loop's code c is held and
# only the data rotators move: rotators 0 and 2 at c + o and c + o + 16, the edge rotators 1 and 3 stay at
# c + 8 and c + 24. The CTLE stays at its reset setting 2 in the model's runs and in the lane runs (the lane
# bench's setting without LANE_CTLE when LANE_LINES is given), not at the setting that the logic's
# adaptation would choose; LANE_CTLE set for the scan reaches its lane runs only. Steps:
#   1. the blocks' characterisation at this corner, once (benches/blocks/characterise.sh, as the lane bench);
#   2. the link model's lock from reset at 0 ppm on PRBS7, once (the lane bench's command): the logic's
#      rot_o word when phase-locked gives c (it must be the word of one code, as in the lane bench);
#   3. the model's own code scan on those parameters (build/model/linkmodel --case codescan, PRBS7, 0 ppm,
#      offsets -16..15, model_bits bits an offset): its error-free span lo..hi around offset 0 chooses the
#      transistor offsets: lo - 1, lo, hi, hi + 1 (the model's first failing and last error-free offset on
#      each side), then 0, at the same data codes (the model's scan freezes a few words after its lock, so its
#      code may differ from c by a code: its offsets are shifted by that difference); EYE_SCAN_OFFSETS="o1 o2 ..." replaces that list (design time);
#   4. one lane run an offset, each in its own folder offset_<o> under $SIGNOFF_DIR and on one ngspice
#      thread, at most max_jobs at once, in the list's order: the lane bench itself (benches/lane/run.sh) with
#      LANE_LINES holding the offset's rot_o word (benches/lane/lines.sh, codes_word), so that the run, the
#      bit compare (bitcheck) and the eye measure (eyewidth) are the lane bench's own;
#   5. eye_scan_tt.txt (eye_scan_<corner>.txt) in $SIGNOFF_DIR: one line an offset with the lane's figures or
#      the run's failure (a failed or stopped run is recorded as failed, with its exit status and its last
#      message, never dropped), the model's count at that offset, and a header naming the commit and the
#      command, copied to build/ of the project; `make eye-scan` copies it to docs/. The lane compares about 160 data and 80 edge bits a run:
#      a short run proves no error rate.
# Prints `name = number` figures: eye_scan_runs, eye_scan_failed_runs, eye_scan_model_span_codes,
# eye_scan_model_span_ui, eye_scan_locked_code, and per offset eye_scan_errors_o<o> (data + edge errors,
# negative offsets written m<|o|>). Exits non-zero when the characterisation, the model or the results
# file fail; a failed lane run is a recorded result, and the exit status is then 3 (the file is written).
set -euo pipefail
: "${SIGNOFF_DIR:?run by signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?run by signoff: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?run by signoff: SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
root=$PWD
deck_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
. "$deck_dir/lines.sh"
model_bin=$root/build/model/linkmodel
[ -x "$model_bin" ] || { echo "eye_scan: $model_bin is missing: run 'make model' first" >&2; exit 1; }
max_jobs=4              # lane runs at once, one ngspice thread each
model_bits=500000       # the model's counted data bits an offset
dir=$(cd "$SIGNOFF_DIR" && pwd)
cd "$dir"
commit=$(git -C "$root" rev-parse HEAD 2>/dev/null || echo unknown)
dirty=$(git -C "$root" status --porcelain --untracked-files=no 2>/dev/null | grep -c . || true)
started=$(date -u +%Y-%m-%dT%H:%M:%SZ)

# 1 and 2: characterisation and the model's lock, as the lane bench runs them
(cd "$root" && bash benches/blocks/characterise.sh "$dir/char") > characterise.log 2>&1 \
  || { tail -n 30 characterise.log >&2; echo "eye_scan: block characterisation failed" >&2; exit 1; }
params=$dir/char/model.params
[ -s "$params" ] || { echo "eye_scan: the characterisation wrote no $params" >&2; exit 1; }
"$model_bin" --params "$params" --case lock --ppm 0 --prbs 7 --seed 1 > model_lock.txt 2>&1 \
  || { cat model_lock.txt >&2; echo "eye_scan: the model's lock run failed" >&2; exit 1; }
[ "$(sed -n 's/^locked = //p' model_lock.txt)" = 1 ] || { cat model_lock.txt >&2; echo "eye_scan: the logic did not lock on the model" >&2; exit 1; }
lines=$(sed -n 's/^rot_lines = //p' model_lock.txt)
[ -n "$lines" ] || { echo "eye_scan: the model's lock run printed no rot_lines" >&2; exit 1; }
echo "$lines" > logic_lines.txt
word=$(read_word logic_lines.txt)
c=$(word_code "$word") || { echo "eye_scan: the logic's rotator word $word is the word of no code" >&2; exit 1; }

# 3: the model's code scan
"$model_bin" --params "$params" --case codescan --ppm 0 --prbs 7 --seed 1 --bits "$model_bits" --offsets -16:15 \
  --out model_codescan.txt > model_codescan.log 2>&1 \
  || { cat model_codescan.log >&2; echo "eye_scan: the model's code scan failed" >&2; exit 1; }
mfig() { local v; v=$(sed -n "s/^$1 = //p" model_codescan.log); [ -n "$v" ] || { echo "eye_scan: model_codescan.log holds no $1" >&2; exit 1; }; echo "$v"; }
span=$(mfig codescan_span_codes); span_ui=$(mfig codescan_span_ui); lo=$(mfig codescan_span_lo); hi=$(mfig codescan_span_hi)
mcode=$(mfig codescan_locked_code); rj=$(mfig rj_ps_rms); noise=$(mfig noise_mv_rms)
# The model's scan froze its loop a few words after its lock, at code mcode, maybe a code or two from the
# lock case's c: its offset m is the data code mcode + m, which is the lane's offset m + shift.
shift=$(( ((mcode - c) % 64 + 96) % 64 - 32 ))
if [ -n "${EYE_SCAN_OFFSETS:-}" ]; then
  offsets=$EYE_SCAN_OFFSETS; chosen="EYE_SCAN_OFFSETS (design time)"
elif (( span > 0 )); then
  offsets="$(( lo - 1 + shift )) $(( hi + 1 + shift )) $(( lo + shift )) $(( hi + shift )) 0"
  chosen="the model's span $lo..$hi at its code $mcode, the lane's offsets $(( lo + shift ))..$(( hi + shift )) (shift $shift): lo - 1, hi + 1, lo, hi, 0"
else
  offsets="-2 2 -1 1 0"; chosen="the model's offset 0 has errors (span 0): -2, 2, -1, 1, 0"
fi
for o in $offsets; do
  [[ $o =~ ^-?[0-9]+$ ]] && (( o >= -32 && o <= 31 )) || { echo "eye_scan: offset '$o' is not a whole number -32..31" >&2; exit 1; }
done

# 4: the lane runs, at most max_jobs at once
run_offset() {   # $1 offset: the lane bench in offset_<o>, LANE_LINES = the offset's word
  local o=$1 d="$dir/offset_$1" t0 rc=0
  mkdir -p "$d"
  codes_word $(( c + o )) $(( c + 8 )) $(( c + o + 16 )) $(( c + 24 )) > "$d/lines.txt"
  t0=$(date +%s)
  (cd "$root" && env -u LANE_EYE_SCAN -u LANE_CODE LANE_LINES="$d/lines.txt" SIGNOFF_DIR="$d" \
     bash benches/lane/run.sh) > "$d/result.txt" 2> "$d/stderr.txt" || rc=$?
  echo "$rc" > "$d/rc"
  echo "$(( $(date +%s) - t0 ))" > "$d/wall_s"
}
running=0
for o in $offsets; do
  if (( running >= max_jobs )); then wait -n || true; running=$(( running - 1 )); fi
  run_offset "$o" &
  running=$(( running + 1 ))
done
wait || true

# 5: the results
out=eye_scan_${SIGNOFF_CORNER}.txt
rfig() { sed -n "s/^$2 = //p" "$1" | head -n 1; }
failed=0
{
  echo "# Eye-width scan by rotator code on the transistor lane, corner $SIGNOFF_CORNER: generated by"
  echo "# benches/lane/eye_scan.sh (make eye-scan: LANE_EYE_SCAN=1 signoff sim signoff/periodlock.toml lane --corner $SIGNOFF_CORNER);"
  echo "# do not edit by hand. Commit $commit$( (( dirty > 0 )) && echo " with $dirty changed tracked files" ), started $started, ended $(date -u +%Y-%m-%dT%H:%M:%SZ)."
  echo "# Transistors: every block of the data path (schematic, estimated wire loads) with the extracted rotator,"
  echo "# ngspice 45, PRBS7 at 10 Gb/s through the channel; the lane bench's window (about 160 data and 80 edge bits"
  echo "# compared a run): a short run proves no error rate. The loop's code c = $c is the logic's, found on the model"
  echo "# (linkmodel --case lock, 0 ppm, PRBS7); at offset o the data rotators 0 and 2 stand at c + o and c + o + 16,"
  echo "# the edge rotators 1 and 3 at c + 8 and c + 24 (the logic's scan mode). Offsets chosen from $chosen."
  echo "# Model (an estimate at rj_ps_rms $rj and noise_mv_rms $noise): linkmodel --case codescan --ppm 0 --prbs 7"
  echo "# --seed 1 --bits $model_bits --offsets -16:15 on this run's characterised parameters: locked code $mcode,"
  echo "# error-free span $span codes ($span_ui UI), offsets $lo..$hi; model_errors / model_bits below are its count"
  echo "# at the same data code, its offset o - ($shift) (the checker's kind: a wrong bit counts three times)."
  echo "# Columns: offset codes(r0,r1,r2,r3) status errors bits data_errors data_bits edge_errors edge_bits"
  echo "#   eye_width_ui sampling_offset_ps sim_cpu_s wall_s model_errors model_bits  (status: ok, or failed(rc N): last message)"
  for o in $(tr ' ' '\n' <<< "$offsets" | sort -n); do
    d="offset_$o"; rc=$(cat "$d/rc" 2>/dev/null || echo none)
    codes="$(( ((c + o) % 64 + 64) % 64 )),$(( (c + 8) % 64 )),$(( ((c + o + 16) % 64 + 64) % 64 )),$(( (c + 24) % 64 ))"
    mline=$(awk -v o="$(( o - shift ))" '$1 == o { print $4, $5 }' model_codescan.txt); [ -n "$mline" ] || mline="- -"
    e=$(rfig "$d/result.txt" errors); b=$(rfig "$d/result.txt" bits)
    if [ "$rc" = 0 ] && [ -n "$e" ] && [ -n "$b" ]; then
      printf '%d %s ok %s %s %s %s %s %s %s %s %s %s %s\n' "$o" "$codes" "$e" "$b" \
        "$(rfig "$d/result.txt" data_errors)" "$(rfig "$d/result.txt" data_bits)" "$(rfig "$d/result.txt" edge_errors)" \
        "$(rfig "$d/result.txt" edge_bits)" "$(rfig "$d/result.txt" eye_width_ui)" "$(rfig "$d/result.txt" sampling_offset_ps)" \
        "$(rfig "$d/result.txt" sim_cpu_s)" "$(cat "$d/wall_s" 2>/dev/null || echo -)" "$mline"
    else
      failed=$(( failed + 1 ))
      msg=$(grep -v '^[[:space:]]*$' "$d/stderr.txt" 2>/dev/null | tail -n 1 | tr -s ' \t' ' ' || true)
      printf '%d %s failed(rc %s): %s | wall_s %s | model %s\n' "$o" "$codes" "$rc" "${msg:-no message}" \
        "$(cat "$d/wall_s" 2>/dev/null || echo -)" "$mline"
    fi
  done
} > "$out"
echo "eye_scan_runs = $(wc -w <<< "$offsets")"
echo "eye_scan_failed_runs = $failed"
echo "eye_scan_locked_code = $c"
echo "eye_scan_model_span_codes = $span"
echo "eye_scan_model_span_ui = $span_ui"
for o in $offsets; do
  e=$(rfig "offset_$o/result.txt" errors); n=${o/#-/m}
  [ -n "$e" ] && [ "$(cat "offset_$o/rc" 2>/dev/null)" = 0 ] && echo "eye_scan_errors_o$n = $e"
done
mkdir -p "$root/build" && cp "$out" "$root/build/$out"   # where make eye-scan takes it from
(( failed == 0 )) || exit 3
