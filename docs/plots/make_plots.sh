#!/usr/bin/env bash
# Regenerates the committed PNGs of docs/plots from fresh runs (make plots). Each PNG's own generator
# (a .gp file beside it) names the run whose data it draws.
#   channel_loss.png  the three bench channels' |Sdd21|, from tests/channel/channel_loss.sp
#   lane_eye_tt.png   the eye at the data-sampler input, from the lane bench at the typical corner
#   model_*.png       the link model's training trace, jitter tolerance and bathtub (docs/plots/model_plots.sh)
#   eye_scan.png      errors against the data rotators' code offset: the model's code scans of the model bench
#                     at each corner (needs `signoff sim signoff/periodlock.toml model --corner tt,slow,
#                     slow_cold,fast` first; a corner not run is named in the plot) and the transistor lane's
#                     recorded scan docs/eye_scan_tt.txt (make eye-scan, about an hour and a half: not rerun here)
#   rotator_layout.png the drawn rotator (build/layout/rotator.gds, make layout), by layout_png.py, with an inset
#   sampler_layout.png the drawn sampler (build/layout/sampler.gds, make layout), by layout_png.py, with an inset
#   logic_layout.png  the placed and routed logic (the stock flow's 6_final.gds, make flow), by layout_png.py
set -euo pipefail
cd "$(dirname "$0")/../.."
make -s -C tests/channel plot
bash docs/plots/lane_eye.sh
bash docs/plots/model_plots.sh
bash docs/plots/eye_scan.sh
make -s layout
"${PYTHON_EXE:-python3}" docs/plots/layout_png.py build/layout/rotator.gds docs/plots/rotator_layout.png 900 1250 \
  --inset 0.5 -2.6 49.6 16.6   # the inset: pair row 0 (A0), its tie ring, inverter sa0, a dummy and unit 0
"${PYTHON_EXE:-python3}" docs/plots/layout_png.py build/layout/sampler.gds docs/plots/sampler_layout.png 700 1500 \
  --inset -16 18.6 16 27.2     # the inset: the master latch's data and hold pairs, the hold pair's cross
make -s flow
"${PYTHON_EXE:-python3}" docs/plots/layout_png.py \
  build/flow/results/ihp-sg13g2/periodlock_logic/base/6_final.gds docs/plots/logic_layout.png 500 500
