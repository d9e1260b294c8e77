"""Layout of the comparator (spice/comparator.spice) from the kit's PCells.

`$PYTHON_EXE layout/comparator.py OUT.gds [OUT.png]` writes one top cell, `comparator`, and prints its
area. Rows of devices, each a mirror image about the cell's axis, are placed bottom to top and wired
through Metal3 tracks in the channels between them; the floor plan is in doc/circuits.md.
"""
import os
import sys

K = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path += [K, K + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else None

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("comparator")
M1, M2, M3, M4 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0), ly.layer(50, 0)
POLY, NWELL, ACTIV = ly.layer(5, 0), ly.layer(31, 0), ly.layer(1, 0)
M3PIN = ly.layer(30, 2)

GAP = 0.8        # active to active inside a row
PITCH = 0.64     # Metal3 track pitch (0.24 wide, 0.21 space plus the via pads)
TRACK_W = 0.24
WIRE_W = 0.2     # Metal2 and Metal4 wires
GATE_Y = -0.38   # gate contact below the active (poly end at -0.18, contact 0.30 from the active)


def um(v):
    return int(round(v / ly.dbu / 5.0)) * 5     # to the 5 nm grid, in dbu


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


_cells = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", p)
    return _cells[key]


def via(bottom, top_layer, x, y):
    c = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1)
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(um(x), um(y))))


def boxes(cell, layer):
    out = set()
    it = cell.begin_shapes_rec(layer)
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        out.add((b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
        it.next()
    return sorted(out)


# devices: (kind, PCell parameters, nets)
def mos(kind, w, l, ng, d, g, s):
    return (kind, {"w": w, "l": l, "ng": str(ng)}, {"d": d, "g": g, "s": s})


def nm(w, l, d, g, s, ng=1):
    return mos("nmos", w, l, ng, d, g, s)


def pm(w, l, d, g, s, ng=1):
    return mos("pmos", w, l, ng, d, g, s)


def res(top_net, bottom_net):
    return ("rppd", {"w": "1u", "l": "14u"}, {"top": top_net, "bot": bottom_net})


PTAP = ("ptap1", {"w": "1u", "l": "1u"}, {"t": "vss"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"}, {"t": "vdd"})


class Row:
    """Devices placed in a row, mirror-symmetric: `pairs` from the axis outward (left, right)
    and `center` on the axis, left to right."""

    def __init__(self, pairs, center=(), nwell=False, gap=GAP):
        self.pairs, self.center, self.nwell, self.gap = pairs, list(center), nwell, gap


def width(dev):
    kind, p, _ = dev
    c = pcell(kind, **p)
    a = boxes(c, ACTIV) if kind != "rppd" else boxes(c, POLY)
    return max(b[2] for b in a) - min(b[0] for b in a)


def place(dev, x0, y0, mirror):
    """Insert a device whose active (rppd: body) starts at x0 (its left edge after mirroring)
    and y0; return its terminals as (net, x, y, side) with side 'up' or 'down'."""
    kind, p, nets = dev
    c = pcell(kind, **p)
    wd = width(dev)
    if mirror:
        t = pya.Trans(pya.Trans.M90, um(x0 + wd), um(y0))
        fx = lambda x: x0 + wd - x                     # noqa: E731
    else:
        t = pya.Trans(um(x0), um(y0))
        fx = lambda x: x0 + x                          # noqa: E731
    top.insert(pya.CellInstArray(c.cell_index(), t))
    terms = []
    if kind in ("nmos", "pmos"):
        wmos = float(p["w"][:-1]) / int(p["ng"])
        strips = sorted({(b[0], b[2]) for b in boxes(c, M1) if abs(b[1]) < 1e-6 and abs(b[3] - wmos) < 1e-6})
        for i, (a, b) in enumerate(strips):
            x = fx((a + b) / 2)
            terms.append((nets["s"] if i % 2 == 0 else nets["d"], x, y0 + wmos - 0.15, "up"))
            via("Metal1", "Metal2", x, y0 + wmos - 0.15)
        gates = sorted({(b[0], b[2]) for b in boxes(c, POLY)})
        for a, b in gates:
            x = fx((a + b) / 2)
            box(POLY, fx(a), y0 - 0.18, fx(b), y0 + GATE_Y)
            via("GatPoly", "Metal1", x, y0 + GATE_Y)
            box(M1, x - 0.15, y0 + GATE_Y - 0.16, x + 0.15, y0 + GATE_Y + 0.16)   # M1.d: 0.096 um2
            via("Metal1", "Metal2", x, y0 + GATE_Y)
            terms.append((nets["g"], x, y0 + GATE_Y, "down"))
    elif kind == "rppd":
        lr = float(p["l"][:-1])
        x = fx(0.5)
        via("Metal1", "Metal2", x, y0 - 0.28)
        via("Metal1", "Metal2", x, y0 + lr + 0.28)
        terms += [(nets["bot"], x, y0 - 0.28, "down"), (nets["top"], x, y0 + lr + 0.28, "up")]
    else:   # ptap1, ntap1
        x = fx(0.5)
        via("Metal1", "Metal2", x, y0 + 0.5)
        terms.append((nets["t"], x, y0 + 0.5, "up"))
    return terms


def layout_row(row, y0):
    """Place a row at y0; return its terminals and its x extent. An ntap1 sits 1 um up, inside
    the buried layer that the DRC deck derives from a PMOS row's NWell (NBL.a), which reaches
    1 um past the row's ends for the same reason."""
    g = row.gap
    dy = lambda d: 1.0 if d[0] == "ntap1" else 0.0      # noqa: E731
    terms = []
    wc = sum(width(d) for d in row.center) + g * max(0, len(row.center) - 1)
    x = -wc / 2
    for d in row.center:
        terms += place(d, x, y0 + dy(d), False)
        x += width(d) + g
    edge = wc / 2
    for left, right in row.pairs:
        w = width(left)
        xl = -(edge + g) - w if (row.center or edge > 0) else -g / 2 - w
        terms += place(left, xl, y0 + dy(left), False)
        terms += place(right, -xl - w, y0 + dy(right), True)
        edge = -xl
    if row.nwell:
        box(NWELL, -edge - 1.1, y0 - 0.31, edge + 1.1, y0 + row_height(row) + 0.31)
    return terms, edge


def row_height(row):
    h = 0
    for d in row.center + [x for p in row.pairs for x in p]:
        kind, p, _ = d
        if kind in ("nmos", "pmos"):
            h = max(h, float(p["w"][:-1]) / int(p["ng"]))
        elif kind == "rppd":
            h = max(h, float(p["l"][:-1]))
        else:
            h = max(h, 1.0)
    return h


# the rows
unit_a = nm("5u", "0.5u", "outn", "inp", "cs")          # m1: gate inp, drain outn
unit_b = nm("5u", "0.5u", "outp", "inn", "cs")          # m2: gate inn, drain outp
dummy5 = nm("5u", "0.5u", "vss", "vss", "vss")
abba = [unit_a if c == "A" else unit_b for c in "ABBA" * 5]
pair_pairs = [(abba[9 - i], abba[10 + i]) for i in range(10)] + [(dummy5, dummy5), (PTAP, PTAP)]

ROWS = [
    # preamp loads: the two rppd between their shorted dummies; outputs at the top, next to the pair
    Row([(res("outn", "vdd"), res("outp", "vdd")), (res("vdd", "vdd"), res("vdd", "vdd"))], gap=1.0),
    Row(pair_pairs, center=[PTAP]),
    # StrongARM input pair and tail
    Row([(nm("12u", "0.3u", "dp", "outp", "tl", ng=2), nm("12u", "0.3u", "dn", "outn", "tl", ng=2)),
         (PTAP, PTAP)], center=[nm("2u", "0.13u", "tl", "cki", "vss", ng=2)]),
    # StrongARM cross-coupled NMOS
    Row([(nm("4u", "0.3u", "op", "on", "dp"), nm("4u", "0.3u", "on", "op", "dn")), (PTAP, PTAP)]),
    # StrongARM PMOS: cross-coupled, output and pair-drain precharge
    Row([(pm("3u", "0.2u", "op", "on", "vdd"), pm("3u", "0.2u", "on", "op", "vdd")),
         (pm("1u", "0.13u", "op", "cki", "vdd"), pm("1u", "0.13u", "on", "cki", "vdd")),
         (pm("1u", "0.13u", "dp", "cki", "vdd"), pm("1u", "0.13u", "dn", "cki", "vdd")),
         (NTAP, NTAP)], nwell=True),
    # buffers and SR latch, NMOS; clock buffer on the axis (first inverter as two fingers, the
    # second as two devices either side), so that the clock's wires are their own mirror image
    Row([(nm("2u", "0.13u", "cki", "ck1", "vss"), nm("2u", "0.13u", "cki", "ck1", "vss")),
         (nm("2u", "0.13u", "opb", "op", "vss"), nm("2u", "0.13u", "onb", "on", "vss")),
         (nm("2u", "0.13u", "sn", "opb", "vss"), nm("2u", "0.13u", "rn", "onb", "vss")),
         (nm("4u", "0.13u", "q", "sn", "sq"), nm("4u", "0.13u", "qb", "rn", "sb")),
         (nm("4u", "0.13u", "sq", "qb", "vss"), nm("4u", "0.13u", "sb", "q", "vss")),
         (PTAP, PTAP)], center=[nm("4u", "0.13u", "ck1", "clk", "vss", ng=2)]),
    # buffers and SR latch, PMOS; clock buffer as in the NMOS row; the preamp's TRACK inverter
    # and cs hold (static while comparing) at the ends
    Row([(pm("4u", "0.13u", "cki", "ck1", "vdd"), pm("4u", "0.13u", "cki", "ck1", "vdd")),
         (pm("4u", "0.13u", "opb", "op", "vdd"), pm("4u", "0.13u", "onb", "on", "vdd")),
         (pm("2u", "0.13u", "sn", "opb", "vdd"), pm("2u", "0.13u", "rn", "onb", "vdd")),
         (pm("2u", "0.13u", "q", "sn", "vdd"), pm("2u", "0.13u", "qb", "rn", "vdd")),
         (pm("2u", "0.13u", "q", "qb", "vdd"), pm("2u", "0.13u", "qb", "q", "vdd")),
         (pm("2u", "0.13u", "trackb", "track", "vdd"), pm("1u", "0.13u", "cs", "trackb", "vdd")),
         (NTAP, NTAP)],
        center=[pm("8u", "0.13u", "ck1", "clk", "vdd", ng=2)], nwell=True),
    # preamp bias: diode, tail (16 units), tail switch, TRACK inverter's NMOS; ptap on the axis (top row)
    Row([(nm("4u", "1u", "ibias", "ibias", "vss"), nm("1u", "0.13u", "trackb", "track", "vss")),
         (nm("64u", "1u", "tail", "ibias", "vss", ng=16), nm("20u", "0.13u", "cs", "trackb", "tail", ng=4)),
         (PTAP, PTAP)], center=[PTAP]),
]

# first pass: terminals of each row at y = 0, to size the channels
probe = []
for row in ROWS:
    terms, edge = layout_row(row, 0.0)
    probe.append((terms, edge))
top.clear()

PAIRS = [("inp", "inn"), ("outp", "outn"), ("dp", "dn"), ("op", "on"), ("opb", "onb"),
         ("sn", "rn"), ("sq", "sb"), ("q", "qb")]


def zone_order(nets):
    """Tracks of a zone, bottom to top. Every net of a pair lies between two tracks of a supply,
    so that both nets have the same neighbours and no coupling to each other (which switching
    in opposite directions would double); the lone nets lie apart, between supply tracks too."""
    pairs = [(a, b) for a, b in PAIRS if a in nets or b in nets]
    quiet = "vss" if "vss" in nets or "vdd" not in nets else "vdd"
    lone = sorted(n for n in nets if n not in ("vss", "vdd") and not any(n in p for p in PAIRS))
    if not pairs:
        return [n for n in ("vss", "vdd") if n in nets] + lone
    out = [n for n in ("vss", "vdd") if n in nets and n != quiet] + [quiet]
    if lone:
        out += lone + [quiet]
    for a, b in pairs:
        out += [a, quiet, b, quiet]
    return out


# channel k lies below row k (k = len(ROWS): above the last row); lower zone: the up-terminals of
# row k-1, upper zone: the down-terminals of row k
channels = []
for k in range(len(ROWS) + 1):
    low = zone_order({t[0] for t in probe[k - 1][0] if t[3] == "up"}) if k > 0 else []
    high = zone_order({t[0] for t in probe[k][0] if t[3] == "down"}) if k < len(ROWS) else []
    channels.append((low, high))

y = 0.0
row_y, tracks = [], []      # tracks: (net, channel, y)
for k in range(len(ROWS) + 1):
    low, high = channels[k]
    y += 0.6
    for n in low:
        tracks.append((n, k, y, "low"))
        y += PITCH
    for n in high:
        tracks.append((n, k, y, "high"))
        y += PITCH
    y += 0.6
    if k < len(ROWS):
        y0 = y - GATE_Y + 0.3
        row_y.append(y0)
        y = y0 + row_height(ROWS[k]) + 0.6

# second pass: place the rows
terms_all, xmax = [], 0.0
for k, row in enumerate(ROWS):
    terms, edge = layout_row(row, row_y[k])
    xmax = max(xmax, edge)
    for t in terms:
        terms_all.append((k, t))

# Metal4 wires joining a net's tracks in different channels
# Each runs straight up at a slot x = (s + 1/2) * PITCH near the mean x of its net's terminals (it
# crosses other nets' Metal3 tracks only); the two nets of a differential pair take mirrored slots.
multi = sorted({n for n, _, _, _ in tracks if len({c for m, c, _, _ in tracks if m == n}) > 1})
yspan = {n: (min(ty for m, _, ty, _ in tracks if m == n), max(ty for m, _, ty, _ in tracks if m == n))
         for n in multi}
slots = {}      # slot -> list of (ylo, yhi)
slot_of = {}


def paired(n):
    return any(n in p for p in PAIRS)


def free(s, n):
    """Slot s and both its neighbours are free for n over its height (wires one slot apart)."""
    lo, hi = yspan[n]
    clear = lambda a, b: hi + 0.7 < a or lo - 0.7 > b      # noqa: E731
    return all(clear(a, b) for t in (s - 1, s, s + 1) for a, b, _ in slots.get(t, []))


def take(s, n):
    slots.setdefault(s, []).append(yspan[n] + (n,))
    slot_of[n] = s


def mean_x(n):
    xs = [x for _, (m, x, _, _) in terms_all if m == n]
    return sum(xs) / len(xs)


order = [p for p in PAIRS if p[0] in multi] + [(n,) for n in multi if not any(n in p for p in PAIRS)]
for group in order:
    s0 = int(round(mean_x(group[0]) / PITCH - 0.5))
    if len(group) == 2:
        s0 = min(s0, -1)
    s0 = min(s0, -s0 - 1)
    for d in [0] + [v for k in range(1, 200) for v in (k, -k)]:
        s = s0 + d
        a, b = group[0], group[-1]
        if s >= 0 or not (free(s, a) and free(-s - 1, b)):
            continue
        take(-s - 1, b)
        take(s, a)
        break


def spine_xs(n):
    """A pair's net has one wire, mirrored by its partner's; a lone net has two, mirrored."""
    s = slot_of[n]
    return [(s + 0.5) * PITCH] if paired(n) else [(s + 0.5) * PITCH, (-s - 0.5) * PITCH]


side = slot_of

# tracks, terminal wires and their vias
track_of = {}
for n, k, ty, zone in tracks:
    track_of.setdefault((n, k, zone), []).append(ty)
for k, (net, x, ty_term, sd) in terms_all:
    ch = k + 1 if sd == "up" else k
    zone = "low" if sd == "up" else "high"
    tys = track_of[(net, ch, zone)]
    # through a supply's nearer track to its farther; a pair's net as far as its partner's track,
    # so that both nets' wires have the same length and cross the same tracks
    mate = [m for p in PAIRS for m in p if net in p and m != net]
    far = tys + (track_of.get((mate[0], ch, zone), []) if mate else [])
    ty = max(far) if sd == "up" else min(far)
    box(M2, x - WIRE_W / 2, ty_term, x + WIRE_W / 2, ty)
    for t in tys:
        via("Metal2", "Metal3", x, t)
track_x = {}
for n, k, ty, zone in tracks:
    xs = [x for kk, (m, x, _, sd) in terms_all
          if m == n and (kk + 1 if sd == "up" else kk) == k and (zone == "low") == (sd == "up")]
    if n in side:
        for xsp in spine_xs(n):
            xs.append(xsp)
            via("Metal3", "Metal4", xsp, ty)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < 0.8:                                  # M3.d: at least 0.144 um2
        x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
    track_x[(n, k, zone, ty)] = (x0, x1)
# the two nets of a pair in one zone get tracks of the same span (ABBA puts A at the ends)
for a, b in PAIRS:
    ka = [key for key in track_x if key[0] == a]
    for key in ka:
        kb = [kk for kk in track_x if kk[0] == b and kk[1:3] == key[1:3]]
        if kb:
            (a0, a1), (b0, b1) = track_x[key], track_x[kb[0]]
            track_x[key] = track_x[kb[0]] = (min(a0, b0), max(a1, b1))
for (n, k, zone, ty), (x0, x1) in track_x.items():
    box(M3, x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
for n in side:
    ys = [ty for m, _, ty, _ in tracks if m == n]
    for xsp in spine_xs(n):
        box(M4, xsp - WIRE_W / 2, min(ys) - 0.1, xsp + WIRE_W / 2, max(ys) + 0.1)

# labels: the ports and the inner nets that benches probe, on Metal3
LABELS = ["inp", "inn", "clk", "ibias", "track", "q", "qb", "vdd", "vss", "outp", "outn"]
for n in LABELS:
    n_, k, ty, zone = next(t for t in tracks if t[0] == n)
    x0, x1 = track_x[(n, k, zone, ty)]
    x = x0 + 0.15 if mean_x(n) <= 0 else x1 - 0.15
    top.shapes(M3PIN).insert(pya.Box(um(x - 0.1), um(ty - 0.1), um(x + 0.1), um(ty + 0.1)))
    top.shapes(M3PIN).insert(pya.Text(n, pya.Trans(um(x), um(ty))))

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
bb = top.bbox()
w, h = bb.width() * ly.dbu, bb.height() * ly.dbu
print(f"comparator: {w:.2f} um x {h:.2f} um = {w * h:.0f} um2")

if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 360, int(360 * h / w) if w > 0 else 360)
