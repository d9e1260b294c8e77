#!/usr/bin/env python3
"""Writes doc/sar_logic_layout.png, the routed logic block, from the flow's 6_final.gds.

Run with $PYTHON_EXE (it has the klayout module) after `make flow`: `make doc/sar_logic_layout.png`.
Colours are the kit's layer properties; the fill cells are left in.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_png import save  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/logic_flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/sar_logic_layout.png"
if not os.path.exists(GDS):
    sys.exit(f"missing {GDS}: run `make flow` first")

width, height = save(GDS, PNG, 500, texts=False)
print(f"wrote {PNG}: {width:.1f} x {height:.1f} um")
