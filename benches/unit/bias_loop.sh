#!/usr/bin/env bash
# bias_loop: the loop gain of the bias block's vb loop at one corner (design-time deck, not a signoff bench).
#   benches/unit/bias_loop.sh [tt|slow|slow_cold|fast]
# Writes build/unit/bias_loop/CORNER/bias_brk.inc, circuits/bias.sp with its subcircuit renamed bias_brk and
# Qref's base moved from vb to a new last port brk_x (the break; benches/unit/bias_loop.sp's banner gives the
# method), runs benches/unit/bias_loop.sp there through benches/unit/run.sh, deletes bias_brk.inc again, and
# prints the figures. Fails when an edit of the copy does not match exactly once, when ngspice or a measure
# fails, or when the known-answer loop in the deck misses its cut-loop reference (0.1 % in magnitude and
# 0.1 deg in phase over the sweep; 0.1 % in crossover, phase and gain margin).
set -euo pipefail
corner=${1:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$root/build/unit/bias_loop/$corner
mkdir -p "$dir"
src=$root/circuits/bias.sp
[ -s "$src" ] || { echo "bias_loop: no $src" >&2; exit 1; }
one() { local n; n=$(grep -c -- "$1" "$src" || true); [ "$n" -eq 1 ] || { echo "bias_loop: '$1' is in circuits/bias.sp $n times (1 expected)" >&2; exit 1; }; }
one '^\.subckt bias iref vb vtt vcc vdd vss$'
one '^\.ends bias$'
one '^XQref c_ref vb e_ref vss npn13G2 '
sed -e 's/^\.subckt bias iref vb vtt vcc vdd vss$/.subckt bias_brk iref vb vtt vcc vdd vss brk_x/' \
    -e 's/^\.ends bias$/.ends bias_brk/' \
    -e 's/^XQref c_ref vb e_ref vss npn13G2 /XQref c_ref brk_x e_ref vss npn13G2 /' "$src" > "$dir/bias_brk.inc"
rc=0
out=$(bash "$root/benches/unit/run.sh" bias_loop "$corner") || rc=$?
rm -f "$dir/bias_brk.inc"
[ "$rc" -eq 0 ] || { echo "$out"; echo "bias_loop: the deck failed at $corner" >&2; exit 1; }
log=$dir/run.log
num() { # the last value printed as 'name = number' in run.log (meas lines carry more after the number)
  local v; v=$(grep -E "^$1 *= *[-+0-9.]" "$log" | tail -n 1 | awk '{print $3}')
  awk -v v="$v" 'BEGIN { exit !(v ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }' \
    || { echo "bias_loop: no number for $1 in $log" >&2; exit 1; }
  echo "$v"; }
for n in chk_mag_err_pct chk_ph_err_deg chk_fc_hz chk_ref_fc_hz chk_pm_deg chk_ref_pm_deg chk_gm_db chk_ref_gm_db; do
  eval "$n=\$(num $n)"
done
awk -v m="$chk_mag_err_pct" -v p="$chk_ph_err_deg" -v f="$chk_fc_hz" -v fr="$chk_ref_fc_hz" \
    -v pm="$chk_pm_deg" -v pmr="$chk_ref_pm_deg" -v g="$chk_gm_db" -v gr="$chk_ref_gm_db" 'BEGIN {
  bad = 0
  if (m > 0.1 || p > 0.1) bad = 1
  if (f/fr - 1 > 0.001 || fr/f - 1 > 0.001) bad = 1
  if (pm/pmr - 1 > 0.001 || pmr/pm - 1 > 0.001) bad = 1
  if (g/gr - 1 > 0.001 || gr/g - 1 > 0.001) bad = 1
  printf "chk_mag_err_pct = %.4g\nchk_ph_err_deg = %.4g\nchk_fc_hz = %.6g\nchk_pm_deg = %.4f\nchk_gm_db = %.4f\n", m, p, f, pm, g
  exit bad }' || { echo "bias_loop: the known-answer loop misses its reference" >&2; exit 1; }
for n in vb_v iref_pin_v loop_t_1k_db loop_ph_1k_deg loop_fc_hz loop_pm_deg loop_ph_min_deg; do
  printf '%s = %s\n' "$n" "$(num $n)"
done
if grep -qE '^loop_f180_hz *= *[-+0-9.]' "$log"; then
  printf 'loop_f180_hz = %s\nloop_gm_db = %s\n' "$(num loop_f180_hz)" "$(num loop_gm_db)"
else
  echo "bias_loop: the phase does not fall through -180 deg below 100 GHz (lowest: loop_ph_min_deg); no gain margin figure"
fi
for n in t_db_1meg t_db_10meg t_db_100meg t_db_1g t_ph_10meg t_ph_100meg t_ph_1g; do
  printf '%s = %s\n' "$n" "$(num $n)"
done
