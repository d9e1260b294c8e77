#!/usr/bin/env python3
"""Layout of bootsw (spice/bootsw.spice) from the kit's PCells.

`$PYTHON_EXE layout/bootsw.py OUT.gds` writes the cell and prints its size. An NMOS and a mirrored
PMOS row, then two rows of capacitors, each with its channel of Metal3 tracks; each net's tracks end
on its own Metal4 column. The floor plan is in doc/circuits.md.
"""
import math
import os
import sys

K = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path += [K, K + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "MIM": (36, 0),
}
PORTS = ["vin", "vout", "track", "vdd", "vss"]
PROBED = ["g", "cbp", "cbn", "p", "k", "n1", "tb", "t", "d1", "td", "hl", "n2", "q"]

# Devices, left to right. (name, kind, w um, l um, layout fingers, strip nets, gate net). A finger's
# strips alternate source and drain; the schematic's sizes are the totals (LVS compares total w).
NROW = [
    ("tap0", "ptap1", 0, 0, 0, ["vss"], None),
    ("mq1", "nmos", 1.0, 0.13, 1, ["cbp", "q"], "vdd"),
    ("mq2", "nmos", 1.0, 0.13, 1, ["q", "p"], "tb"),
    ("i1n", "nmos", 1.0, 0.13, 1, ["vss", "tb"], "track"),
    ("i2n", "nmos", 1.0, 0.13, 1, ["vss", "t"], "tb"),
    ("i3n", "nmos", 4.0, 0.13, 1, ["vss", "k"], "t"),
    ("d1n", "nmos", 0.3, 0.13, 1, ["vss", "d1"], "t"),
    ("d2n", "nmos", 0.3, 0.13, 1, ["vss", "td"], "d1"),
    ("hn", "nmos", 1.0, 0.13, 1, ["vss", "hl"], "td"),
    ("tap1", "ptap1", 0, 0, 0, ["vss"], None),
    ("mc3", "nmos", 0.5, 0.13, 1, ["vss", "n2"], "k"),
    ("mc2", "nmos", 0.5, 0.13, 1, ["n2", "n1"], "hl"),
    ("mn", "nmos", 2.0, 0.13, 1, ["vss", "cbn"], "hl"),
    ("mbn", "nmos", 1.0, 0.13, 1, ["vin", "cbn"], "td"),
    ("md", "nmos", 0.3, 1.0, 1, ["n1", "g"], "vdd"),
    ("mpn", "nmos", 1.0, 0.13, 1, ["cbn", "p"], "g"),
    ("mx", "nmos", 6.0, 0.13, 2, ["cbn", "g", "cbn"], "p"),
    ("mb", "nmos", 2.0, 0.13, 1, ["cbn", "vin"], "g"),
    ("ms", "nmos", 9.0, 0.13, 4, ["vin", "vout", "vin", "vout", "vin"], "g"),
    ("tap2", "ptap1", 0, 0, 0, ["vss"], None),
]
# PMOS row; the well of each device in the last field (vdd or cbp), one NWell box per well.
PROW = [
    ("ntv", "ntap1", 0, 0, 0, ["vdd"], None, "vdd"),
    ("i1p", "pmos", 2.0, 0.13, 1, ["vdd", "tb"], "track", "vdd"),
    ("i2p", "pmos", 2.0, 0.13, 1, ["vdd", "t"], "tb", "vdd"),
    ("i3p", "pmos", 8.0, 0.13, 2, ["vdd", "k", "vdd"], "t", "vdd"),
    ("d1p", "pmos", 0.6, 0.13, 1, ["vdd", "d1"], "t", "vdd"),
    ("d2p", "pmos", 0.6, 0.13, 1, ["vdd", "td"], "d1", "vdd"),
    ("hp", "pmos", 0.3, 0.5, 1, ["vdd", "hl"], "td", "vdd"),
    ("mqp", "pmos", 0.3, 0.13, 1, ["vdd", "q"], "hl", "vdd"),
    ("mk", "pmos", 0.5, 0.13, 1, ["vdd", "n1"], "k", "vdd"),
    ("mk2", "pmos", 0.5, 0.13, 1, ["vdd", "n1"], "hl", "vdd"),
    ("mbp", "pmos", 1.0, 0.13, 1, ["vin", "cbn"], "hl", "vdd"),
    ("ntc", "ntap1", 0, 0, 0, ["cbp"], None, "cbp"),
    ("mc", "pmos", 1.0, 0.13, 1, ["vdd", "cbp"], "g", "cbp"),
    ("mr", "pmos", 2.0, 0.13, 1, ["cbp", "p"], "g", "cbp"),
    ("mp", "pmos", 4.0, 0.13, 1, ["cbp", "g"], "p", "cbp"),
]
# Capacitors: (name, side um, top-plate net (TopMetal1), bottom-plate net (Metal5)), two rows.
CAPS = [
    [("ck", 13.0, "p", "k"), ("cb", 26.0, "cbp", "cbn")],
    [("cd1", 3.6, "d1", "vss"), ("cd2", 3.6, "td", "vss"), ("ch", 3.2, "hl", "vss"),
     ("ca", 14.0, "cbn", "vss")],
]

DEV_GAP = 0.9      # active to active between neighbours in a row
TAP_GAP = 0.9      # tap to device
WELL_GAP = 2.6     # between the two NWell boxes (different nets: 1.8 um at least)
TRACK = 0.5        # Metal3 track pitch in a channel
COLUMN = 0.6       # Metal4 column pitch
PAD_LOW, PAD_HIGH = 0.45, 0.95   # heights of the staggered source/drain pads above the active
GATE_PAD = 0.55    # depth of the gate contact below the active
# Strips routed down to the gate channel instead of up: the main switch's input, so that its input
# and output stubs and tracks run on opposite sides of the device (vin-vout coupling: the held
# sample moves by the input's step times C(vin, vout) / 5.4 pF).
DOWN = {"ms": ("vin",)}
DOWN_PAD = 0.95    # depth of those strips' pads below the active


class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("bootsw")
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.vias = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y, mirror=False, drop=()):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if drop:
            # a static copy without the marker layers that Magic reads as an isolated substrate
            # (Substrate, 40/0, on ptap1) or as a deep n-well (nBuLay, 32/0, on ntap1)
            cell = self.ly.cell(self.ly.convert_cell_to_static(cell.cell_index()))
            for layer in drop:
                cell.shapes(self.ly.layer(*layer)).clear()
        trans = pya.DCplxTrans(1, 0, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, bottom, top, x, y):
        key = (bottom, top)
        if key not in self.vias:
            self.vias[key] = self.ly.create_cell(
                "via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        self.top.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DCplxTrans(1, 0, False, x, y)))

    def label(self, net, x, y):
        self.box("Metal4.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.li["Metal4.text"]).insert(pya.DText(net, x, y))


def shapes_of(cell, ly, layer):
    out = []
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))
    while not it.at_end():
        out.append(it.shape().dbox.transformed(it.dtrans()))
        it.next()
    return out


def stub(d, x, y, ty):
    """Metal2 from a pad at y to its track at ty, 0.75 um long at least (Metal2 area 0.144 um2)."""
    short = max(0.0, 0.75 - abs(ty - y))
    beyond = ty + (short if ty > y else -short)
    d.box("Metal2", x - 0.1, y, x + 0.1, beyond)


KEEPOUT = {}   # x range of each device named in COLUMN_KEEPOUT, filled by place_row
COLUMN_KEEPOUT = ("ms",)   # no Metal4 column runs over the main switch (its vin and vout strips)


def place_row(d, row, y0, sign, pins, wells=None):
    """Place a row of devices with their active bottoms on y0; sign -1 mirrors it (PMOS row).
    Appends (net, x, y_pad, 'sd' or 'g') to pins; returns the row's right edge and its tallest w."""
    x = 0.0
    wmax = 0.0
    extents = {}
    for entry in row:
        name, kind, w, l, ng, nets, gate = entry[:7]
        if kind in ("ptap1", "ntap1"):
            d.pcell(kind, {"w": "1u", "l": "1u"} if kind == "ntap1" else {}, x, y0, sign < 0,
                    drop=[(32, 0)] if kind == "ntap1" else [(40, 0)])
            side = 1.0 if kind == "ntap1" else 0.78
            # Magic drops a via stacked on a diffusion contact: the via sits on a Metal1 tongue
            d.box("Metal1", x + side / 2 - 0.145, y0 + sign * side / 2, x + side / 2 + 0.145,
                  y0 + sign * (side + PAD_LOW + 0.105))
            d.via("Metal1", "Metal2", x + side / 2, y0 + sign * (side + PAD_LOW))
            pins.append((nets[0], x + side / 2, y0 + sign * (side + PAD_LOW), "sd"))
            if wells is not None:
                extents.setdefault(entry[7], []).append((x, x + side))
            x += side + TAP_GAP
            wmax = max(wmax, side)
            continue
        cell = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y0, sign < 0)
        strips = sorted(b.center().x for b in shapes_of(cell, d.ly, "Metal1") if b.height() > 0.25)
        strips = sorted(set(round(s, 3) for s in strips))
        gates = sorted(set(round(b.center().x, 3) for b in shapes_of(cell, d.ly, "GatPoly")))
        assert len(strips) == len(nets), (name, strips)
        wf = w / ng
        down = DOWN.get(name, ())
        for i, (sx, net) in enumerate(zip(strips, nets)):
            if net in down:
                # to the gate channel, across the gates' poly bar (no contact there)
                d.box("Metal1", x + sx - 0.08, y0, x + sx + 0.08, y0 - sign * (DOWN_PAD + 0.105))
                d.via("Metal1", "Metal2", x + sx, y0 - sign * DOWN_PAD)
                pins.append((net, x + sx, y0 - sign * DOWN_PAD, "g"))
                continue
            e = PAD_LOW if i % 2 == 0 else PAD_HIGH
            d.box("Metal1", x + sx - 0.08, y0 + sign * wf, x + sx + 0.08, y0 + sign * (wf + e + 0.105))
            d.via("Metal1", "Metal2", x + sx, y0 + sign * (wf + e))
            pins.append((net, x + sx, y0 + sign * (wf + e), "sd"))
        if down:
            # one poly bar joins the gates below the active; its contact is left of the device
            d.box("GatPoly", x + gates[0] - l / 2, y0 - sign * 0.18, x + gates[-1] + l / 2, y0 - sign * 0.48)
            d.box("GatPoly", x - 0.7, y0 - sign * 0.18, x + gates[0], y0 - sign * 0.48)
            for gx in gates:
                d.box("GatPoly", x + gx - l / 2, y0 - sign * 0.18, x + gx + l / 2, y0 - sign * 0.48)
            cx, cy = x - 0.55, y0 - sign * 0.33
            d.via("GatPoly", "Metal1", cx, cy)
            d.box("Metal1", cx - 0.145, cy - 0.16, cx + 0.145, cy + 0.16)
            d.via("Metal1", "Metal2", cx, cy)
            pins.append((gate, cx, cy, "g"))
            gates = []
        for gx in gates:
            d.box("GatPoly", x + gx - l / 2, y0 - sign * 0.18, x + gx + l / 2, y0 - sign * GATE_PAD)
            d.via("GatPoly", "Metal1", x + gx, y0 - sign * GATE_PAD)
            d.box("Metal1", x + gx - 0.145, y0 - sign * (GATE_PAD - 0.16), x + gx + 0.145,
                  y0 - sign * (GATE_PAD + 0.16))   # Metal1 area 0.09 um2 at least
            d.via("Metal1", "Metal2", x + gx, y0 - sign * GATE_PAD)
            pins.append((gate, x + gx, y0 - sign * GATE_PAD, "g"))
        active = max(b.right for b in shapes_of(cell, d.ly, "Activ"))
        if wells is not None:
            extents.setdefault(entry[7], []).append((x, x + active))
        if name in COLUMN_KEEPOUT:
            KEEPOUT[name] = (x - 0.3, x + active + 0.3)
        x += active + DEV_GAP
        if wells is not None and entry is not row[-1] and row[row.index(entry) + 1][7] != entry[7]:
            x += WELL_GAP
        wmax = max(wmax, wf)
    if wells is not None:
        for net, spans in extents.items():
            wells.append((spans[0][0] - 0.31, spans[-1][1] + 0.31))
    return x, wmax


def channel(tracks_of, pins, y_start, direction, kind):
    """Give each net among pins of this kind a Metal3 track, from y_start in direction (+1 up, -1
    down). Returns the far edge and fills tracks_of[net] with (y, x_min, x_max)."""
    nets = []
    for net, x, y, k in pins:
        if k == kind and net not in nets:
            nets.append(net)
    # the sampled node and the input first, next to the row: short, apart-running stubs on ms
    nets.sort(key=lambda n: {"vout": 0, "vin": 1}.get(n, 2))
    ys = {}
    for i, net in enumerate(nets):
        ys[net] = y_start + direction * (0.35 + i * TRACK)
    return ys, y_start + direction * (0.35 + len(nets) * TRACK + 0.2)


def main(out):
    d = Drawing()
    tracks = []   # (net, track y, pin x)
    cap_stack_x = []   # x of the capacitors' via stacks, whose Metal4 pads no column may cross
    # NMOS row
    npins = []
    ny0 = 0.0
    nright, nw = place_row(d, NROW, ny0, +1, npins)
    g_ys, _ = channel(None, npins, ny0 - GATE_PAD - 0.2, -1, "g")
    sd_ys, ntop = channel(None, npins, ny0 + nw + PAD_HIGH + 0.25, +1, "sd")
    for net, x, y, kind in npins:
        ty = (g_ys if kind == "g" else sd_ys)[net]
        stub(d, x, y, ty)
        d.via("Metal2", "Metal3", x, ty)
        tracks.append((net, ty, x))
    # PMOS row, mirrored: its source/drain channel right above the NMOS one
    ppins = []
    pnets = []
    for entry in PROW:
        for n in entry[5]:
            if n not in pnets:
                pnets.append(n)
    # the PMOS row's tallest finger is 4 um; its active tops sit on py0 (mirrored: bottoms up)
    pw = max(e[2] / e[4] if e[4] else 1.0 for e in PROW)
    n_psd = len(set(n for e in PROW for n in e[5]))
    py0 = ntop + 0.35 + n_psd * TRACK + 0.2 + PAD_HIGH + 0.25 + pw
    wells = []
    pright, _ = place_row(d, PROW, py0, -1, ppins, wells)
    # mirrored: the active of each device spans py0 - wf .. py0; the wells cover the tallest
    for x1, x2 in wells:
        d.box("NWell", x1, py0 - pw - 0.31, x2, py0 + 0.31)
    psd_ys, _ = channel(None, ppins, ntop, +1, "sd")
    pg_ys, ptop = channel(None, ppins, py0 + GATE_PAD + 0.2, +1, "g")
    for net, x, y, kind in ppins:
        ty = (pg_ys if kind == "g" else psd_ys)[net]
        stub(d, x, y, ty)
        d.via("Metal2", "Metal3", x, ty)
        tracks.append((net, ty, x))
    # capacitor rows, each above its channel
    y = ptop
    for caps in CAPS:
        cpins = []
        x = 0.6
        for name, side, top, bottom in caps:
            cpins.append((top, x + side - 1.2, 0, "c"))
            cpins.append((bottom, x + 0.3, 0, "c"))
            x += side + 1.2 + 1.0
        c_ys, ctop = channel(None, cpins, y, +1, "c")
        cy = ctop + 1.2 + 0.6     # MIM bottom edge: Metal5 plate 0.6 below, TopMetal1 stack pads below that
        x = 0.6
        row_top = []
        for name, side, top, bottom in caps:
            cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, cy)
            # the PCell's own plates (its origin is not always the MIM's corner)
            m5 = shapes_of(cap, d.ly, "Metal5")[0].moved(x, cy)
            tm = shapes_of(cap, d.ly, "TopMetal1")[0].moved(x, cy)
            mim = shapes_of(cap, d.ly, "MIM")[0].moved(x, cy)
            row_top.append(max(tm.top, m5.top))
            # bottom plate: Metal5 strip down to the net's track
            yb = c_ys[bottom]
            xb = m5.left + 0.6
            d.box("Metal5", m5.left, m5.bottom + 0.6, m5.left + 1.2, yb)
            d.via("Metal3", "Metal5", xb, yb)
            d.box("Metal4", xb - 0.145, yb - 0.3, xb + 0.145, yb + 0.3)   # Metal4 area 0.144 um2 at least
            tracks.append((bottom, yb, xb))
            cap_stack_x.append(xb)
            # top plate: TopMetal1 strip down to the net's track
            yt = c_ys[top]
            xt = mim.left + max(side / 2, 1.9)   # 0.6 um inside the MIM's edges (MIM.e), clear of the bottom strip
            d.box("TopMetal1", xt - 0.82, tm.bottom + 0.5, xt + 0.82, yt)
            d.via("Metal3", "TopMetal1", xt, yt)
            d.box("Metal4", xt - 0.145, yt - 0.3, xt + 0.145, yt + 0.3)
            tracks.append((top, yt, xt))
            cap_stack_x.append(xt)
            x += side + 1.2 + 1.0
        # next channel: its TopMetal1 pads 1.64 um clear of this row's top plates
        y = max(row_top) + 2.2
    top_edge = y
    # Metal4 columns: each net's column near the middle of its pins, vout's at the right edge
    right_edge = max(nright, pright, max(sum(c[1] + 2.2 for c in caps) + 0.6 for caps in CAPS)) + 0.5
    colx = {"vout": right_edge}
    taken = [right_edge] + cap_stack_x
    pins_x = {}
    for net, ty, x in tracks:
        pins_x.setdefault(net, []).append(x)
    for net in sorted(pins_x, key=lambda n: -len(pins_x[n])):
        if net in colx:
            continue
        xs = sorted(pins_x[net])
        want = round(xs[len(xs) // 2] / COLUMN) * COLUMN
        for k in range(200):
            cand = want + COLUMN * ((k + 1) // 2) * (1 if k % 2 else -1)
            if (all(abs(cand - t) >= COLUMN - 1e-6 for t in taken) and -0.5 <= cand <= right_edge - COLUMN
                    and not any(a <= cand <= b for a, b in KEEPOUT.values())):
                break
        colx[net] = cand
        taken.append(cand)
    spans = {}
    for net, ty, x in tracks:
        spans.setdefault((net, ty), []).append(x)
    for (net, ty), xs in spans.items():
        cx = colx[net]
        x1, x2 = min(xs + [cx]) - 0.145, max(xs + [cx]) + 0.145
        grow = math.ceil(max(0.0, 0.8 - (x2 - x1)) / 2 / 0.005) * 0.005   # Metal3 area 0.144 um2 at least
        d.box("Metal3", x1 - grow, ty - 0.1, x2 + grow, ty + 0.1)
        d.via("Metal3", "Metal4", cx, ty)
    for net, cx in colx.items():
        ys = [ty for (n, ty) in spans if n == net]
        d.box("Metal4", cx - 0.1, min(ys) - 0.4, cx + 0.1, max(ys) + 0.4)
        if net in PORTS or net in PROBED:
            d.label(net, cx, (min(ys) + max(ys)) / 2)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d.ly.write(out)
    bbox = d.top.dbbox()
    print(f"bootsw: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2"
          f" (top edge {top_edge:.2f})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bootsw.gds")
