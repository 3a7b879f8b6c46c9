#!/usr/bin/env python3
"""rotator_layout.py GDS PNG: draws the drawn rotator's layout (build/layout/rotator.gds, written by
layout/rotator.py) with the kit's layer colours, the kit cells' own text layers hidden. Run by
docs/plots/make_plots.sh with $PYTHON_EXE (klayout's LayoutView)."""
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: rotator_layout.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit("rotator_layout.py: no layout %s (make layout)" % gds)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 720)
