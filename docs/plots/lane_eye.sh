#!/usr/bin/env bash
# Generates docs/plots/lane_eye_tt.png: the eye at the data-sampler input (the data bus, v(dbp) - v(dbn))
# from the lane bench at the typical corner (schematic), folded over two UI over the compared window, with
# the data-sampler clock's phase marked. Reads the raw of the lane's tt run in the folder given (default: the
# one `make lane` writes; the whole sign-off run's is build/signoff/periodlock/spec/lane/tt), and makes the
# `make lane` run first if the default folder has none. LANE_COMMIT names the commit of a run made in a
# copy of the tree without git (default: the commit of the folder's checkout).
set -euo pipefail
cd "$(dirname "$0")/../.."
dir=${1:-build/signoff/periodlock.sim.lane/spec/lane/tt}
[ -s "$dir/lane.raw" ] || { [ -z "${1:-}" ] && make lane; }
[ -s "$dir/lane.raw" ] || { echo "lane_eye: no $dir/lane.raw" >&2; exit 1; }
# the bench's compared window, as the run's deck found and printed it (lane.log: lane_t_from_s, lane_t_to_s)
from=$(sed -n 's/^lane_t_from_s = //p' "$dir/lane.log"); to=$(sed -n 's/^lane_t_to_s = //p' "$dir/lane.log")
[ -n "$from" ] && [ -n "$to" ] || { echo "lane_eye: $dir/lane.log holds no window (lane_t_from_s, lane_t_to_s)" >&2; exit 1; }
build/tools/rawdump "$dir/lane.raw" "v(xslice.dbp)" "v(xslice.dbn)" --from "$from" --to "$to" > build/lane_eye_tt.dat
phase=$(sed -n 's/^clock_phase_ps = //p' "$dir/eye.txt")
width=$(sed -n 's/^eye_width_ui = //p' "$dir/eye.txt")
bits=$(sed -n 's/^bits = //p' "$dir/bitcheck.txt")
gnuplot -e "datafile='build/lane_eye_tt.dat'; phase=$phase; width=$width; nbits=$bits; commit='${LANE_COMMIT:-$(git -C "$dir" rev-parse --short HEAD)}'" docs/plots/lane_eye.gp
