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
# the bench's compared window: [skip, skip + words x word]
val() { sed -n "s/^$1=\([0-9]*\).*/\1/p" benches/lane/run.sh; }
skip=$(val skip_ps); words=$(val words); word=$(val word_ps)
[ -n "$skip" ] && [ -n "$words" ] && [ -n "$word" ] || { echo "lane_eye: window not found in benches/lane/run.sh" >&2; exit 1; }
build/tools/rawdump "$dir/lane.raw" "v(xslice.dbp)" "v(xslice.dbn)" --from "${skip}e-12" \
  --to "$(( skip + words * word ))e-12" > build/lane_eye_tt.dat
phase=$(sed -n 's/^clock_phase_ps = //p' "$dir/eye.txt")
width=$(sed -n 's/^eye_width_ui = //p' "$dir/eye.txt")
bits=$(sed -n 's/^bits = //p' "$dir/bitcheck.txt")
gnuplot -e "datafile='build/lane_eye_tt.dat'; phase=$phase; width=$width; nbits=$bits; commit='${LANE_COMMIT:-$(git -C "$dir" rev-parse --short HEAD)}'" docs/plots/lane_eye.gp
