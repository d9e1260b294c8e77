#!/usr/bin/env python3
"""Writes doc/bootsw_layout.png from build/gds/bootsw.gds, in the kit's layer colours.

Run with $PYTHON_EXE after `make build/gds/bootsw.gds`: `$PYTHON_EXE doc/plot_bootsw_layout.py`.
"""
import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bootsw.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/bootsw_layout.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
height = 900
view.save_image(PNG, int(height * box.width() / box.height()), height)
print(f"wrote {PNG}")
