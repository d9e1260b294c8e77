#!/usr/bin/env python3
"""Writes doc/bootsw_layout.png from build/gds/bootsw.gds, in the kit's layer colours.

Run with $PYTHON_EXE after `make build/gds/bootsw.gds`: `$PYTHON_EXE doc/plot_bootsw_layout.py`.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_png import save  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bootsw.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/bootsw_layout.png"

save(GDS, PNG, 900)
print(f"wrote {PNG}")
