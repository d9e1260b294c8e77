#!/usr/bin/env python3
"""Writes doc/sar_logic_layout.png, the routed logic block, from the flow's 6_final.gds.

Run with $PYTHON_EXE (it has the klayout module) after `make flow`: `make doc/sar_logic_layout.png`.
Colours are the kit's layer properties; the fill cells are left in.
"""
import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/logic_flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/sar_logic_layout.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(GDS):
    sys.exit(f"missing {GDS}: run `make flow` first")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
height = 500
view.save_image(PNG, int(height * box.width() / box.height()), height)
print(f"wrote {PNG}: {box.width():.1f} x {box.height():.1f} um")
