#!/usr/bin/env bash
# Generates docs/plots/lane_eye_tt.png: the eye at the data-sampler input (the data bus, v(dbp) - v(dbn))
# from the lane bench at the typical corner (schematic), folded over two UI over the compared window, with
# the data-sampler clock's phase marked. Reads the raw of the last `make lane` run (signoff sim ... lane
# --corner tt), and makes that run first if there is none.
set -euo pipefail
cd "$(dirname "$0")/../.."
dir=build/signoff/periodlock.sim.lane/spec/lane/tt
[ -s "$dir/lane.raw" ] || make lane
from=$(sed -n 's/^skip_ns=\([0-9]*\).*/\1/p' benches/lane/run.sh)e-9
build/tools/rawdump "$dir/lane.raw" "v(xslice.dbp)" "v(xslice.dbn)" --from "$from" > build/lane_eye_tt.dat
phase=$(sed -n 's/^clock_phase_ps = //p' "$dir/eye.txt")
width=$(sed -n 's/^eye_width_ui = //p' "$dir/eye.txt")
bits=$(sed -n 's/^bits = //p' "$dir/bitcheck.txt")
gnuplot -e "datafile='build/lane_eye_tt.dat'; phase=$phase; width=$width; nbits=$bits" docs/plots/lane_eye.gp
