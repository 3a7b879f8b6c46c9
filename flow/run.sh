#!/usr/bin/env bash
# flow/run.sh: the logic (rtl/, top periodlock_logic) through the stock OpenROAD flow, platform ihp-sg13g2,
# out of tree: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk with WORK_HOME=build/flow, so that
# results, logs, reports and objects land under build/flow/ and nothing is written in $FLOW_HOME.
#   bash flow/run.sh [TARGET]      from anywhere; TARGET defaults to the flow's `finish` (6_final.*)
# NUM_CORES (default 6) is the flow's thread count. Exits with the flow's status.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set (the folder that holds the kit ihp-sg13g2)}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no $FLOW_HOME/Makefile" >&2; exit 2; }
work=$root/build/flow
mkdir -p "$work"
cd "$work"
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long: give it a short TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-6}
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PL_ROOT="$root" \
  WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "${1:-finish}"
