"""Layout of the comparator (spice/comparator.spice) from the kit's PCells.

`$PYTHON_EXE layout/comparator.py OUT.gds [OUT.png]` writes one top cell, `comparator`, and prints its
area. Rows of devices, each a mirror image about the cell's axis, are placed bottom to top and wired
through Metal3 tracks in the channels between them; the floor plan is in doc/circuits.md.

An NMOS row has its gates below it and its source and drain strips wired upward; a PMOS row above
it is drawn upside down (strips downward, gates above), so that the drains of both rows meet in the
one channel between them. The two nets of a differential pair that are drawn as mirror images share
one track, each on its own half of the cell, so they have the same neighbours by construction and
no track beside each other.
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
    return ("rppd", {"w": RES_W, "l": RES_L}, {"top": top_net, "bot": bottom_net})


PTAP = ("ptap1", {"w": "1u", "l": "1u"}, {"t": "vss"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"}, {"t": "vdd"})


class Row:
    """Devices placed in a row, mirror-symmetric: `pairs` from the axis outward (left, right)
    and `center` on the axis, left to right. `flip`: drawn upside down (PMOS rows)."""

    def __init__(self, pairs, center=(), nwell=False, gap=GAP, flip=False):
        self.pairs, self.center, self.nwell, self.gap, self.flip = pairs, list(center), nwell, gap, flip


def width(dev):
    kind, p, _ = dev
    c = pcell(kind, **p)
    a = boxes(c, ACTIV) if kind != "rppd" else boxes(c, POLY)
    return max(b[2] for b in a) - min(b[0] for b in a)


def height(dev):
    kind, p, _ = dev
    if kind in ("nmos", "pmos"):
        return float(p["w"][:-1]) / int(p["ng"])
    if kind == "rppd":
        return float(p["l"][:-1])
    return 1.0


def place(dev, x0, y0, mirror, flip):
    """Insert a device whose active (rppd: body) starts at x0 (its left edge after mirroring)
    and y0; return its terminals as (net, x, y, side) with side 'up' or 'down'. Upside down
    (flip), strips are wired downward and gates upward."""
    kind, p, nets = dev
    c = pcell(kind, **p)
    wd, hd = width(dev), height(dev)
    fx = (lambda x: x0 + wd - x) if mirror else (lambda x: x0 + x)           # noqa: E731
    fy = (lambda y: y0 + hd - y) if flip else (lambda y: y0 + y)             # noqa: E731
    rot = {(False, False): pya.Trans.R0, (True, False): pya.Trans.M90,
           (False, True): pya.Trans.M0, (True, True): pya.Trans.R180}[(mirror, flip)]
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(rot, um(x0 + wd if mirror else x0),
                                                           um(y0 + hd if flip else y0))))
    up, down = ("down", "up") if flip else ("up", "down")
    terms = []
    if kind in ("nmos", "pmos"):
        strips = sorted({(b[0], b[2]) for b in boxes(c, M1) if abs(b[1]) < 1e-6 and abs(b[3] - hd) < 1e-6})
        for i, (a, b) in enumerate(strips):
            x, y = fx((a + b) / 2), fy(hd - 0.15)
            terms.append((nets["s"] if i % 2 == 0 else nets["d"], x, y, up))
            via("Metal1", "Metal2", x, y)
        gates = sorted({(b[0], b[2]) for b in boxes(c, POLY)})
        for a, b in gates:
            x, y = fx((a + b) / 2), fy(GATE_Y)
            box(POLY, fx(a), fy(-0.18), fx(b), y)
            via("GatPoly", "Metal1", x, y)
            box(M1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)   # M1.d: 0.096 um2
            via("Metal1", "Metal2", x, y)
            terms.append((nets["g"], x, y, down))
    elif kind == "rppd":
        x = fx(0.5)
        via("Metal1", "Metal2", x, y0 - 0.28)
        via("Metal1", "Metal2", x, y0 + hd + 0.28)
        terms += [(nets["bot"], x, y0 - 0.28, "down"), (nets["top"], x, y0 + hd + 0.28, "up")]
    else:   # ptap1, ntap1
        x = fx(0.5)
        via("Metal1", "Metal2", x, y0 + 0.5)
        terms.append((nets["t"], x, y0 + 0.5, up))
    return terms


def layout_row(row, y0):
    """Place a row at y0; return its terminals and its x extent. In an upright PMOS row an ntap1
    sits 1 um up, inside the buried layer that the DRC deck derives from the row's NWell (NBL.a),
    which reaches 1 um past the row's ends for the same reason; upside down, its mirror image (its
    top 1 um below the row's top)."""
    g = row.gap
    h = row_height(row)
    dy = lambda d: (1.0 if not row.flip else h - 2.0) if d[0] == "ntap1" else 0.0      # noqa: E731
    terms = []
    wc = sum(width(d) for d in row.center) + g * max(0, len(row.center) - 1)
    x = -wc / 2
    for d in row.center:
        terms += place(d, x, y0 + dy(d), False, row.flip)
        x += width(d) + g
    edge = wc / 2
    for left, right in row.pairs:
        w = width(left)
        g = 1.0 if left[0] == "rppd" else row.gap       # Sal.b: SalBlock 0.42 apart
        xl = -(edge + g) - w if (row.center or edge > 0) else -g / 2 - w
        terms += place(left, xl, y0 + dy(left), False, row.flip)
        terms += place(right, -xl - w, y0 + dy(right), True, row.flip)
        edge = -xl
    if row.nwell:
        box(NWELL, -edge - 1.1, y0 - 0.31, edge + 1.1, y0 + h + 0.31)
    return terms, edge


def row_height(row):
    return max(height(d) for d in row.center + [x for p in row.pairs for x in p])


# --- sizes (spice/preamp.spice, spice/latch.spice) ---
RES_W, RES_L = "2u", "14u"   # each load two segments in series (2 x 28 um)
PAIR_UNIT = "25u"        # the preamp pair: two units a side of two fingers each (drain shared)
SA_IN = ("20u", "0.4u", 4)
SA_X = ("8u", "0.35u", 2)
SA_P = ("4u", "0.2u", 2)
SA_TAIL = ("3u", "0.13u", 2)

# the preamp pair, ABBA: m1 (A: drain outn, gate inp) and m2 (B: drain outp, gate inn)
unit_a = nm(PAIR_UNIT, "0.5u", "outn", "inp", "cs", ng=2)
unit_b = nm(PAIR_UNIT, "0.5u", "outp", "inn", "cs", ng=2)
dummy_pair = nm(PAIR_UNIT, "0.5u", "vss", "vss", "vss", ng=2)

ROWS = [
    # preamp's PMOS: TRACK inverter and cs hold, both halves mirrored
    Row([(pm("1u", "0.13u", "trackb", "track", "vdd"), pm("1u", "0.13u", "trackb", "track", "vdd")),
         (pm("0.5u", "0.13u", "cs", "trackb", "vdd"), pm("0.5u", "0.13u", "cs", "trackb", "vdd")),
         (NTAP, NTAP)], nwell=True),
    # preamp bias: diode on the axis, tail mirror, tail switch, steering switch, TRACK inverter
    Row([(nm("32u", "1u", "tail", "ibias", "vss", ng=8), nm("32u", "1u", "tail", "ibias", "vss", ng=8)),
         (nm("10u", "0.13u", "cs", "trackb", "tail", ng=2), nm("10u", "0.13u", "cs", "trackb", "tail", ng=2)),
         (nm("2u", "0.13u", "vdd", "track", "tail"), nm("2u", "0.13u", "vdd", "track", "tail")),
         (nm("0.5u", "0.13u", "trackb", "track", "vss"), nm("0.5u", "0.13u", "trackb", "track", "vss")),
         (PTAP, PTAP)], center=[nm("4u", "1u", "ibias", "ibias", "vss")]),
    # preamp pair ABBA with dummies, its rppd loads (outputs up, each two segments joined below)
    # with dummies
    Row([(unit_b, unit_b), (unit_a, unit_a), (dummy_pair, dummy_pair),
         (res("outn", "mln"), res("outp", "mlp")), (res("vdd", "mln"), res("vdd", "mlp")),
         (res("vdd", "vdd"), res("vdd", "vdd")), (PTAP, PTAP)], center=[PTAP]),
    # StrongARM tail on the axis, input pair, cross-coupled NMOS (op over the inp side)
    Row([(nm(SA_IN[0], SA_IN[1], "dp", "outp", "tl", ng=SA_IN[2]), nm(SA_IN[0], SA_IN[1], "dn", "outn", "tl", ng=SA_IN[2])),
         (nm(SA_X[0], SA_X[1], "op", "on", "dp", ng=SA_X[2]), nm(SA_X[0], SA_X[1], "on", "op", "dn", ng=SA_X[2])),
         (PTAP, PTAP)], center=[nm(SA_TAIL[0], SA_TAIL[1], "tl", "cki", "vss", ng=SA_TAIL[2])]),
    # StrongARM PMOS, upside down: cross-coupled, output and pair-drain precharge
    Row([(pm(SA_P[0], SA_P[1], "op", "on", "vdd", ng=SA_P[2]), pm(SA_P[0], SA_P[1], "on", "op", "vdd", ng=SA_P[2])),
         (pm("1u", "0.13u", "op", "cki", "vdd"), pm("1u", "0.13u", "on", "cki", "vdd")),
         (pm("1u", "0.13u", "dp", "cki", "vdd"), pm("1u", "0.13u", "dn", "cki", "vdd")),
         (NTAP, NTAP)], nwell=True, flip=True),
    # buffers, SR latch and clock buffer, NMOS; clock buffer on the axis (first inverter as two
    # fingers, the second as two devices either side), so that the clock's wires are their own
    # mirror image
    Row([(nm("2u", "0.13u", "cki", "ck1", "vss"), nm("2u", "0.13u", "cki", "ck1", "vss")),
         (nm("2u", "0.13u", "opb", "op", "vss"), nm("2u", "0.13u", "onb", "on", "vss")),
         (nm("2u", "0.13u", "sn", "opb", "vss"), nm("2u", "0.13u", "rn", "onb", "vss")),
         (nm("4u", "0.13u", "q", "sn", "sq", ng=2), nm("4u", "0.13u", "qb", "rn", "sb", ng=2)),
         (nm("4u", "0.13u", "sq", "qb", "vss", ng=2), nm("4u", "0.13u", "sb", "q", "vss", ng=2)),
         (PTAP, PTAP)], center=[nm("4u", "0.13u", "ck1", "clk", "vss", ng=2)]),
    # buffers, SR latch and clock buffer, PMOS, upside down
    Row([(pm("4u", "0.13u", "cki", "ck1", "vdd", ng=2), pm("4u", "0.13u", "cki", "ck1", "vdd", ng=2)),
         (pm("4u", "0.13u", "opb", "op", "vdd", ng=2), pm("4u", "0.13u", "onb", "on", "vdd", ng=2)),
         (pm("2u", "0.13u", "sn", "opb", "vdd"), pm("2u", "0.13u", "rn", "onb", "vdd")),
         (pm("2u", "0.13u", "q", "sn", "vdd"), pm("2u", "0.13u", "qb", "rn", "vdd")),
         (pm("2u", "0.13u", "q", "qb", "vdd"), pm("2u", "0.13u", "qb", "q", "vdd")),
         (NTAP, NTAP)], center=[pm("8u", "0.13u", "ck1", "clk", "vdd", ng=4)], nwell=True, flip=True),
]

# first pass: terminals of each row at y = 0, to size the channels
probe = []
for row in ROWS:
    terms, edge = layout_row(row, 0.0)
    probe.append((terms, edge))
top.clear()

PAIRS = [("inp", "inn"), ("outp", "outn"), ("mln", "mlp"), ("dp", "dn"), ("op", "on"), ("opb", "onb"),
         ("sn", "rn"), ("sq", "sb"), ("q", "qb")]
SUPPLIES = ("vss", "vdd")


def mirrored(a, b, terms):
    """True when net a's terminals lie left of the axis and b's are their mirror image."""
    xa = sorted(round(-x, 3) for n, x, _, _ in terms if n == a)
    xb = sorted(round(x, 3) for n, x, _, _ in terms if n == b)
    return bool(xa) and xa == xb and xa[0] > 0.2


def zone_order(terms):
    """Tracks of a zone, bottom to top: each a net, or a pair (a, b) drawn as mirror images that
    shares one track (a on the left half, b on the right). A pair that is not mirrored (the ABBA
    pair's drains) gets two tracks, each between two of a supply's, so both have the same
    neighbours; supplies first, then the lone nets, then the pairs."""
    nets = {t[0] for t in terms}
    quiet = "vss" if "vss" in nets or "vdd" not in nets else "vdd"
    out = [n for n in SUPPLIES if n in nets]
    lone = sorted(n for n in nets if n not in SUPPLIES and not any(n in p for p in PAIRS))
    out += lone
    for a, b in PAIRS:
        if a in nets and b in nets:
            if mirrored(a, b, terms):
                out.append((a, b))
            else:
                if out[-1] != quiet:
                    out.append(quiet)
                out += [a, quiet, b, quiet]
        elif a in nets or b in nets:
            out.append(a if a in nets else b)
    return out


def row_margins(row):
    """Room below and above a row's active: gate contacts on the gate side."""
    return (0.3, -GATE_Y + 0.6) if row.flip else (-GATE_Y + 0.3, 0.6)


# channel k lies below row k (k = len(ROWS): above the last row); lower zone: the up-terminals of
# row k-1, upper zone: the down-terminals of row k
channels = []
for k in range(len(ROWS) + 1):
    low = zone_order([t for t in probe[k - 1][0] if t[3] == "up"]) if k > 0 else []
    high = zone_order([t for t in probe[k][0] if t[3] == "down"]) if k < len(ROWS) else []
    channels.append((low, high))

y = 0.0
row_y, tracks = [], []      # tracks: (item, channel, y, zone); item a net or a pair
for k in range(len(ROWS) + 1):
    low, high = channels[k]
    y += 0.6 if low or high else 0.0
    for n in low:
        tracks.append((n, k, y, "low"))
        y += PITCH
    for n in high:
        tracks.append((n, k, y, "high"))
        y += PITCH
    if k < len(ROWS):
        below, above = row_margins(ROWS[k])
        y0 = y + below - (0.0 if low or high else 0.3)
        row_y.append(y0)
        y = y0 + row_height(ROWS[k]) + above


def track_nets(item):
    return item if isinstance(item, tuple) else (item,)


# net tracks: (net, channel, y, zone, half) with half -1 (left), +1 (right) or 0 (both)
ntracks = []
for item, k, ty, zone in tracks:
    if isinstance(item, tuple):
        ntracks += [(item[0], k, ty, zone, -1), (item[1], k, ty, zone, 1)]
    else:
        ntracks.append((item, k, ty, zone, 0))

# second pass: place the rows
terms_all, xmax = [], 0.0
for k, row in enumerate(ROWS):
    terms, edge = layout_row(row, row_y[k])
    xmax = max(xmax, edge)
    for t in terms:
        terms_all.append((k, t))

# Metal4 wires joining a net's tracks (in different channels, or both zones of one)
# Each runs straight up at a slot x = (s + 1/2) * PITCH near the mean x of its net's terminals (it
# crosses other nets' Metal3 tracks only); the two nets of a differential pair take mirrored slots.
count = {}
for n, _, _, _, _ in ntracks:
    count[n] = count.get(n, 0) + 1
multi = sorted(n for n, c in count.items() if c > 1)
yspan = {n: (min(t[2] for t in ntracks if t[0] == n), max(t[2] for t in ntracks if t[0] == n))
         for n in multi}
# the two nets of a pair get wires of the same height (a pair's tracks may lie at different heights)
for a, b in PAIRS:
    if a in yspan and b in yspan:
        yspan[a] = yspan[b] = (min(yspan[a][0], yspan[b][0]), max(yspan[a][1], yspan[b][1]))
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


# tracks, terminal wires and their vias
track_of = {}
for n, k, ty, zone, half in ntracks:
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
for n, k, ty, zone, half in ntracks:
    xs = [x for kk, (m, x, _, sd) in terms_all
          if m == n and (kk + 1 if sd == "up" else kk) == k and (zone == "low") == (sd == "up")]
    if n in slot_of:
        for xsp in spine_xs(n):
            xs.append(xsp)
            via("Metal3", "Metal4", xsp, ty)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    if x1 - x0 < 0.8:                                  # M3.d: at least 0.144 um2
        x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
    track_x[(n, k, zone, ty)] = (x0, x1)
# the two nets of a pair in one zone get tracks of the same span, mirrored when they share a track
for a, b in PAIRS:
    for key in [kk for kk in track_x if kk[0] == a]:
        kb = [kk for kk in track_x if kk[0] == b and kk[1:3] == key[1:3]]
        if not kb:
            continue
        (a0, a1), (b0, b1) = track_x[key], track_x[kb[0]]
        if key[3] == kb[0][3]:          # one track, two halves
            lo, hi = min(a0, -b1), max(a1, -b0)
            track_x[key], track_x[kb[0]] = (lo, hi), (-hi, -lo)
        else:
            track_x[key] = track_x[kb[0]] = (min(a0, b0), max(a1, b1))
for (n, k, zone, ty), (x0, x1) in track_x.items():
    box(M3, x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
for n in slot_of:
    for xsp in spine_xs(n):
        box(M4, xsp - WIRE_W / 2, yspan[n][0] - 0.1, xsp + WIRE_W / 2, yspan[n][1] + 0.1)

# labels: the ports and the inner nets that benches probe, on Metal3
LABELS = ["inp", "inn", "clk", "ibias", "track", "q", "qb", "vdd", "vss", "outp", "outn"]
for n in LABELS:
    key = next(kk for kk in track_x if kk[0] == n)
    x0, x1 = track_x[key]
    ty = key[3]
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
