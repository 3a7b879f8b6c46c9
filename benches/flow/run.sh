#!/usr/bin/env bash
# flow: the logic through the kit's stock OpenROAD flow, and its routed timing at the slow and fast Liberty
# corners (a command bench without corners: signoff runs it from the project's root, `bash benches/flow/run.sh`).
# Steps, each a check that fails when it cannot run:
#   1. the stock flow from a clean build/flow/ (flow/run.sh: flow/config.mk, flow/constraint.sdc), to 6_final;
#   2. route_violations: the detailed router's last "Number of violations" in its log (5_2_route.log),
#      checked against the count of entries in its report 5_route_drc.rpt;
#   3. the timing of the routed database (6_final.odb) with the flow's extraction (6_final.spef) and the
#      committed SDC, in one openroad session a corner (benches/flow/sta.tcl): the kit's sg13g2_stdcell
#      slow_1p08V_125C, then fast_1p32V_m40C; every driver annotated;
#   4. derate_pct: the derate in effect, read back from that timing (sta.tcl: a register-to-register path's
#      arrival with and without the SDC's derates, late and early, at both corners; the least of the four);
#   5. the flow's own figures from its final metrics (6_report.json): cells, areas, utilisation, power.
# Prints
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns = X   (ns)
#   derate_pct = X      route_violations = N
#   and, as figures of record: cells, cells_std (no fill, tap or tie), std_cell_area_um2, core_area_um2,
#   utilisation_pct, power_slow_mw, power_fast_mw, flow_wall_s
# A figure whose report is missing, empty or unparsed is not printed, and the bench exits non-zero.
#   NUM_CORES (default 6, flow/run.sh): the flow's threads.  FLOW_TIMEOUT_S (default 5400): the flow's time-out.
#   Six threads: signoff starts this bench among its last (after the lanes and the rotator table), and the
#   routed result that met the rows was made with six (the run of the tree of commit f0463a3).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=$root/build/flow
res=$work/results/ihp-sg13g2/periodlock_logic/base
logs=$work/logs/ihp-sg13g2/periodlock_logic/base
reps=$work/reports/ihp-sg13g2/periodlock_logic/base
lib=${PDK_ROOT:?PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

cannot=0
norun() { echo "FAIL (could not run) $*"; cannot=1; }
have() { command -v "$1" >/dev/null 2>&1; }
for t in openroad yosys make timeout awk; do have "$t" || norun "tool $t is not installed"; done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || norun "FLOW_HOME does not hold the stock flow"
[ "$cannot" -eq 0 ] || exit 1

# ---- 1. the flow, from clean
rm -rf "$work"
mkdir -p "$work"
t0=$(date +%s)
timeout "${FLOW_TIMEOUT_S:-5400}" bash flow/run.sh finish > "$work/flow.log" 2>&1
rc=$?
t1=$(date +%s)
if [ "$rc" -ne 0 ]; then
  tail -20 "$work/flow.log"
  norun "the stock flow: exit $rc (124: timed out) after $((t1 - t0)) s (build/flow/flow.log)"
  exit 1
fi
echo "ok   the stock flow ran to 6_final in $((t1 - t0)) s (build/flow/flow.log)"
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds" "$logs/5_2_route.log" "$logs/6_report.json"; do
  [ -s "$f" ] || norun "missing or empty: ${f#$root/}"
done
[ -f "$reps/5_route_drc.rpt" ] || norun "missing: ${reps#$root/}/5_route_drc.rpt"
[ "$cannot" -eq 0 ] || exit 1

# ---- 2. route violations
viol=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -1)
entries=$(grep -c 'violation type' "$reps/5_route_drc.rpt" || true)
if [ -z "$viol" ]; then
  norun "route: no 'Number of violations' line in 5_2_route.log"; viol=""
elif [ "$viol" -ne "$entries" ]; then
  norun "route: the log's last count ($viol) and 5_route_drc.rpt's entries ($entries) disagree"; viol=""
else
  echo "ok   route: $viol violations after detailed routing (5_2_route.log, 5_route_drc.rpt: $entries entries)"
fi

# ---- 3, 4. timing at each corner, one corner a session
declare -A setup hold dlate dearly
for corner in slow fast; do
  case $corner in
    slow) libf=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libf=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/sta_$corner.log
  STA_LIB=$libf STA_ODB=$res/6_final.odb STA_SPEF=$res/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    timeout 1800 openroad -no_init -no_splash -exit benches/flow/sta.tcl > "$log" 2>&1
  rc=$?
  get() { sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -1; }
  s=$(get sta_setup_ns); h=$(get sta_hold_ns); l=$(get sta_derate_late); e=$(get sta_derate_early)
  u=$(get sta_unannotated_drivers); n=$(get sta_endpoints)
  if [ "$rc" -ne 0 ] || [ -z "$s" ] || [ -z "$h" ] || [ -z "$l" ] || [ -z "$e" ] || [ -z "$u" ]; then
    norun "timing at $corner: openroad exit $rc, setup '$s', hold '$h', derates '$l' '$e' (${log#$root/})"
    continue
  fi
  if [ "$u" -ne 0 ]; then
    norun "timing at $corner: $u drivers without parasitics from 6_final.spef (${log#$root/})"
    continue
  fi
  if grep -q '^\[ERROR' "$log"; then norun "timing at $corner: openroad reported an error (${log#$root/})"; continue; fi
  setup[$corner]=$s; hold[$corner]=$h; dlate[$corner]=$l; dearly[$corner]=$e
  echo "ok   timing at $corner ($(basename "$libf")): setup $s ns, hold $h ns over $n endpoints; derates read back $l late, $e early (${log#$root/})"
done

# ---- 5. the flow's own figures (6_report.json: the final stage's metrics)
metric() {  # metric KEY [N]: the number under "KEY" in 6_report.json, its Nth occurrence (default 1)
  sed -n "s/^[[:space:]]*\"$1\": *\([-+0-9.eE]*\),\{0,1\}\$/\1/p" "$logs/6_report.json" | sed -n "${2:-1}p"
}
cells=$(metric 'finish__design__instance__count')
cells_std=$(metric 'finish__design__instance__count__stdcell')
area=$(metric 'finish__design__instance__area__stdcell')
core=$(metric 'finish__design__core__area')
util=$(metric 'finish__design__instance__utilization')
# the flow reports power once a corner, in the order of CORNERS (slow fast), under one key
pslow=$(metric 'finish__power__total' 1)
pfast=$(metric 'finish__power__total' 2)

# ---- figures
[ -n "${setup[slow]:-}" ] && echo "setup_slack_slow_ns = ${setup[slow]}"
[ -n "${hold[slow]:-}" ]  && echo "hold_slack_slow_ns = ${hold[slow]}"
[ -n "${setup[fast]:-}" ] && echo "setup_slack_fast_ns = ${setup[fast]}"
[ -n "${hold[fast]:-}" ]  && echo "hold_slack_fast_ns = ${hold[fast]}"
if [ -n "${dlate[slow]:-}" ] && [ -n "${dlate[fast]:-}" ]; then
  # the least of the four derates: (late - 1) and (1 - early) at each corner, in %
  echo "derate_pct = $(awk -v a="${dlate[slow]}" -v b="${dearly[slow]}" -v c="${dlate[fast]}" -v d="${dearly[fast]}" \
    'BEGIN { m = a - 1; if (1 - b < m) m = 1 - b; if (c - 1 < m) m = c - 1; if (1 - d < m) m = 1 - d; printf "%.2f", 100 * m }')"
fi
[ -n "$viol" ] && echo "route_violations = $viol"
echo "flow_wall_s = $((t1 - t0))"
for kv in "cells=$cells" "cells_std=$cells_std" "std_cell_area_um2=$area" "core_area_um2=$core" \
          "utilisation_pct=$util" "power_slow_w=$pslow" "power_fast_w=$pfast"; do
  k=${kv%%=*}; v=${kv#*=}
  if [ -z "$v" ]; then norun "the flow's metric for $k is missing from 6_report.json"; continue; fi
  case $k in
    utilisation_pct) echo "$k = $(awk -v x="$v" 'BEGIN { printf "%.1f", 100 * x }')" ;;
    power_*_w) echo "${k%_w}_mw = $(awk -v x="$v" 'BEGIN { printf "%.3f", 1000 * x }')" ;;
    *) echo "$k = $v" ;;
  esac
done

if [ "$cannot" -ne 0 ]; then
  echo "flow bench: some checks could not run (listed above as 'could not run')" >&2
  exit 1
fi
exit 0
