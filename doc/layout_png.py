"""A GDS drawn as a PNG in the kit's layer colours (KLayout; run with $PYTHON_EXE)."""
import os

import pya

LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def save(gds, png, height, texts=True):
    """Draws the top cell of gds, 1 um of margin, height pixels high; returns (width, height) in um."""
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, int(height * box.width() / box.height()), height)
    return box.width(), box.height()
