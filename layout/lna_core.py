"""Layout of lna_core (ip/lna_core.spice) on IHP SG13G2: writes build/layout/lna_core.gds.

Hand-placed and hand-wired with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cmim).
Plan, top to bottom: the 1 pF input and feedback array (common centroid, dummy ring) with the
16 pF coupling pieces on its right; the Metal-top buses under them; four transistor rows, each
in its guard ring, with its drains and sources wired down to Metal3 tracks in the channel below
it and its gates up to Metal3 tracks in the channel above it; Metal4 trunks on the left join
the tracks of one net and carry the ports.
Run: $PYTHON_EXE layout/lna_core.py [out.gds]
"""

import os
import sys
from collections import defaultdict

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the PCell library SG13_dev)

# ---------------------------------------------------------------------------------------------
# Device table: one line per schematic device, named and sized as in ip/lna_core.spice.
# MOS: model, total w (um), l (um), fingers, drain, gate, source, bulk.
MOS = {
    "xpb":  ("pmos", 3, 4, 1, "ib", "ib", "vdd_lna", "vdd_lna"),
    "xptf": ("pmos", 36, 4, 12, "tp", "ib", "vdd_lna", "vdd_lna"),
    "xpnr": ("pmos", 3, 4, 1, "nr", "ib", "vdd_lna", "vdd_lna"),
    "xnr":  ("nmos", 2, 2, 1, "nr", "nr", "vss", "vss"),
    "xnt":  ("nmos", 40, 2, 20, "tn", "nr", "vss", "vss"),
    "xpc":  ("pmos", 1, 4, 1, "ibcm", "ibcm", "vdd_lna", "vdd_lna"),
    "xpcr": ("pmos", 1, 4, 1, "ncr", "ibcm", "vdd_lna", "vdd_lna"),
    "xncr": ("nmos", 1, 4, 1, "ncr", "ncr", "vss", "vss"),
    "xncp": ("nmos", 2, 4, 2, "cp", "ncr", "vss", "vss"),
    "xncn": ("nmos", 2, 4, 2, "cn", "ncr", "vss", "vss"),
    "xpgr": ("pmos", 0.5, 4, 1, "gnr", "ibcm", "vdd_lna", "vdd_lna"),
    "xngr": ("nmos", 10, 0.5, 1, "gnr", "gnr", "tr", "vss"),
    "xntr": ("nmos", 1, 2, 1, "tr", "tr", "vss", "vss"),
    "xpbn": ("pmos", 1, 4, 1, "vbn", "ibcm", "vdd_lna", "vdd_lna"),
    "xnbc": ("nmos", 0.3, 12, 1, "vbn", "vbn", "kb", "vss"),
    "xnbk": ("nmos", 2, 2, 1, "kb", "kb", "vss", "vss"),
    "xfp":  ("nmos", 1, 0.5, 1, "tp", "xp", "fop", "vss"),
    "xfn":  ("nmos", 1, 0.5, 1, "tp", "xn", "fon", "vss"),
    "xpfr": ("pmos", 0.5, 4, 1, "nfr", "ibcm", "vdd_lna", "vdd_lna"),
    "xnfr": ("nmos", 15, 4, 15, "nfr", "nfr", "vss", "vss"),
    "xnfp": ("nmos", 6, 4, 6, "fop", "nfr", "vss", "vss"),
    "xnfn": ("nmos", 6, 4, 6, "fon", "nfr", "vss", "vss"),
    "xepp": ("pmos", 2, 8, 1, "gpp", "mpp", "mpp", "gpp"),
    "xepq": ("pmos", 2, 8, 1, "mpp", "fop", "fop", "mpp"),
    "xepn": ("pmos", 2, 8, 1, "gpn", "mpn", "mpn", "gpn"),
    "xepr": ("pmos", 2, 8, 1, "mpn", "fon", "fon", "mpn"),
    "xenp": ("pmos", 0.15, 20, 1, "gnp", "gnr", "gnr", "gnp"),
    "xenq": ("pmos", 0.15, 20, 1, "gnr", "gnp", "gnp", "gnr"),
    "xenn": ("pmos", 0.15, 20, 1, "gnn", "gnr", "gnr", "gnn"),
    "xenr": ("pmos", 0.15, 20, 1, "gnr", "gnn", "gnn", "gnr"),
    "xhi":  ("pmos", 0.3, 0.5, 1, "holdb", "hold", "tp", "tp"),
    "xhn":  ("nmos", 0.3, 0.5, 1, "holdb", "hold", "vss", "vss"),
    "xrxp": ("pmos", 0.3, 0.5, 1, "xp", "holdb", "mxp", "mxp"),
    "xrxq": ("pmos", 0.3, 0.5, 1, "mxp", "holdb", "outn", "outn"),
    "xrxm": ("pmos", 0.3, 0.5, 1, "mxp", "hold", "vcm", "vcm"),
    "xrxn": ("pmos", 0.3, 0.5, 1, "xn", "holdb", "mxn", "mxn"),
    "xrxr": ("pmos", 0.3, 0.5, 1, "mxn", "holdb", "outp", "outp"),
    "xrxo": ("pmos", 0.3, 0.5, 1, "mxn", "hold", "vcm", "vcm"),
    "xrpp": ("nmos", 0.15, 0.5, 1, "gpp", "hold", "fop", "vss"),
    "xrpn": ("nmos", 0.15, 0.5, 1, "gpn", "hold", "fon", "vss"),
    "xrnp": ("nmos", 0.15, 5, 1, "gnp", "hold", "gnr", "vss"),
    "xrnn": ("nmos", 0.15, 5, 1, "gnn", "hold", "gnr", "vss"),
    "xmpp": ("pmos", 150, 2, 15, "odn", "gpp", "tp", "tp"),
    "xcnp": ("nmos", 40, 1, 4, "odn", "vbn", "dnn", "vss"),
    "xmnp": ("nmos", 400, 0.5, 40, "dnn", "gnp", "tn", "vss"),
    "xmpn": ("pmos", 150, 2, 15, "odp", "gpn", "tp", "tp"),
    "xzp":  ("pmos", 70, 0.13, 14, "odp", "gpp", "odp", "odp"),
    "xzn":  ("pmos", 70, 0.13, 14, "odn", "gpn", "odn", "odn"),
    "xzq":  ("nmos", 200, 0.13, 20, "dnp", "gnp", "dnp", "vss"),
    "xzr":  ("nmos", 200, 0.13, 20, "dnn", "gnn", "dnn", "vss"),
    "xcnn": ("nmos", 40, 1, 4, "odp", "vbn", "dnp", "vss"),
    "xmnn": ("nmos", 400, 0.5, 40, "dnp", "gnn", "tn", "vss"),
    "xcp1": ("nmos", 1, 4, 1, "s1", "outp", "cp", "vss"),
    "xcp2": ("nmos", 1, 4, 1, "s2", "vcm", "cp", "vss"),
    "xcn1": ("nmos", 1, 4, 1, "s1", "outn", "cn", "vss"),
    "xcn2": ("nmos", 1, 4, 1, "s2", "vcm", "cn", "vss"),
    "xcd1": ("pmos", 1, 2, 1, "s1", "s1", "vdd_lna", "vdd_lna"),
    "xcd2": ("pmos", 1, 2, 1, "s2", "s2", "vdd_lna", "vdd_lna"),
    "xptc": ("pmos", 8, 2, 8, "tp", "s2", "vdd_lna", "vdd_lna"),
}
# cmim groups: unit w, l (um), units, top plate (PLUS), bottom plate (MINUS, Metal5).
CAP = {
    "xccpp": (103, 103, 9, "gpp", "xp"),
    "xccnp": (103, 103, 2, "gnp", "xp"),
    "xccpn": (103, 103, 9, "gpn", "xn"),
    "xccnn": (103, 103, 2, "gnn", "xn"),
    "xcinp": (25.8, 25.8, 42, "inp", "xp"),
    "xcinn": (25.8, 25.8, 42, "inn", "xn"),
    "xcfp":  (25.8, 25.8, 2, "outn", "xp"),
    "xcfn":  (25.8, 25.8, 2, "outp", "xn"),
}
PORTS = "inp inn xp xn odp odn outp outn vcm ib ibcm hold vdd_lna vss".split()
MIM_MAX = 5625.0  # um2: the deck's largest MIM device (MIM.g); a larger unit is drawn as equal pieces in parallel

# ---------------------------------------------------------------------------------------------
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "M1": (8, 0),
     "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
     "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25), "TM2": (134, 25)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("lna_core")


def nm(v):
    """um to database units, on the kit's 5 nm grid."""
    return 5 * int(round(v * 200))


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*L[layer])).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def sq(layer, x, y, a, b=None):
    b = a if b is None else b
    x, y = nm(x) / 1000, nm(y) / 1000  # centre on the grid, so that the size stays exact
    box(layer, x - a / 2, y - b / 2, x + a / 2, y + b / 2)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))


def via(x, y, lower, horizontal=True):
    """One via from metal `lower` (1..4) to the next, with pads on both metals."""
    a, b = (0.32, 0.26) if horizontal else (0.26, 0.32)
    sq(f"M{lower}", x, y, a, b)
    sq(f"V{lower}", x, y, 0.19)
    sq(f"M{lower + 1}", x, y, a, b)


def stack(x, y, lower, upper):
    """Vias from metal `lower` up to `upper` (1..7, 6 = TopMetal1, 7 = TopMetal2) at one place."""
    for m in range(lower, min(upper, 5)):
        via(x, y, m)
    if lower <= 5 < upper:
        sq("M5", x, y, 0.8)
        sq("TV1", x, y, 0.42)
        sq("TM1", x, y, 2.0)
    if upper == 7:
        sq("TM1", x, y, 2.0)
        sq("TV2", x, y, 0.9)
        sq("TM2", x, y, 2.0)


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    return cell


def shapes_of(cell, layer):
    return sorted((p.bbox() for p in db.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).merged().each()), key=lambda b: b.left)


# ---------------------------------------------------------------------------------------------
# Transistors. A device is one PCell; its strips (sources and drains) and fingers get nets.
# Each strip takes a Via1 near its lower end and a Metal2 stub down to its net's track in the
# channel below the row; each run of fingers on one net shares a poly bar above the active,
# contacted once, with a Metal2 stub up to its net's track in the channel above the row.
STUB_W = 0.28
stubs = defaultdict(list)  # channel -> [(net, x, y)]


def transistor(kind, x, y, w_finger, l, strips, gates, channels):
    ng = len(gates)
    cell = pcell(kind, x, y, w=f"{w_finger * ng:.4g}u", l=f"{l:g}u", ng=ng)
    m1 = [b for b in shapes_of(cell, "M1")]
    poly = shapes_of(cell, "GatPoly")
    act = db.Region(cell.begin_shapes_rec(ly.layer(*L["Activ"]))).bbox()
    assert len(m1) == ng + 1 and len(poly) == ng, (kind, l, ng, len(m1), len(poly))
    x0, y0, a_top = x, y + act.bottom / 1000, y + act.top / 1000
    for strip, net in zip(m1, strips):
        sx = x + strip.center().x / 1000
        vy = y + strip.bottom / 1000 + min(0.2, strip.height() / 2000)
        sq("M1", sx, vy, 0.24, 0.42)
        sq("V1", sx, vy, 0.19)
        stubs[channels[0]].append((net, sx, vy))
    g_top = y + max(p.top for p in poly) / 1000
    bar0 = max(a_top + 0.08, g_top - 0.06)
    i = 0
    while i < ng:
        j = i
        while j + 1 < ng and gates[j + 1] == gates[i]:
            j += 1
        left, right = x + poly[i].left / 1000, x + poly[j].right / 1000
        cx = (left + right) / 2
        left, right = min(left, cx - 0.17), max(right, cx + 0.17)
        box("GatPoly", left, bar0, right, bar0 + 0.6)
        cy = bar0 + 0.35
        sq("Cont", cx, cy, 0.16)
        sq("M1", cx, cy, 0.32)
        sq("V1", cx, cy, 0.19)
        stubs[channels[1]].append((gates[i], cx, cy))
        i = j + 1
    return x + act.right / 1000, x0, y0, bar0 + 0.6


def simple(name):
    kind, w, l, ng, d, g, s, b = MOS[name]
    strips = [s if i % 2 == 0 else d for i in range(ng + 1)]
    return kind, w / ng, l, strips, [g] * ng


def common_centroid(a, b):
    """Pairs a and b in units of two fingers that share their drain, ABBA...; with an odd count each
    device's last finger stands at one end (a left, b right), beside a dummy finger tied to that drain."""
    kind, w, l, ng, da, ga, s, bulk = MOS[a]
    _, wb, lb, ngb, db_, gb, sb, _ = MOS[b]
    assert (w, l, ng, s) == (wb, lb, ngb, sb)
    odd = ng % 2
    units = ("ABBA" * ng)[:ng - odd]
    strips, gates = ([da, da, s], [da, ga]) if odd else ([s, s], [s])
    for u in units:
        strips += [da if u == "A" else db_, s]
        gates += [ga if u == "A" else gb] * 2
    if odd:
        strips += [db_, db_]
        gates += [gb, db_]
    else:
        strips.append(s)
        gates.append(s)
    return kind, w / ng, l, strips, gates


RING_W, RING_GAP = 0.5, 1.0


def ring(x0, y0, x1, y1, net, kind, channel):
    """A tie ring round (x0, y0, x1, y1): p+ in the substrate for NMOS, n+ in the well for PMOS."""
    X0, Y0, X1, Y1 = x0 - RING_GAP - RING_W, y0 - RING_GAP - RING_W, x1 + RING_GAP + RING_W, y1 + RING_GAP + RING_W
    for (a, b, c, d) in ((X0, Y0, X1, Y0 + RING_W), (X0, Y1 - RING_W, X1, Y1), (X0, Y0, X0 + RING_W, Y1), (X1 - RING_W, Y0, X1, Y1)):
        box("Activ", a, b, c, d)
        box("M1", a, b, c, d)
        along = c - a > d - b
        start, end = (a, c) if along else (b + RING_W, d - RING_W)  # the sides' contacts stop short of the corners
        n = int((end - start - 0.6) / 0.6)
        for k in range(n + 1):
            t = start + 0.3 + (end - start - 0.6) * k / max(n, 1)
            sq("Cont", t if along else (a + c) / 2, (b + d) / 2 if along else t, 0.16)
    if kind == "nmos":
        box("pSD", X0 - 0.1, Y0 - 0.1, X0 + RING_W + 0.1, Y1 + 0.1)
        box("pSD", X1 - RING_W - 0.1, Y0 - 0.1, X1 + 0.1, Y1 + 0.1)
        box("pSD", X0 - 0.1, Y0 - 0.1, X1 + 0.1, Y0 + RING_W + 0.1)
        box("pSD", X0 - 0.1, Y1 - RING_W - 0.1, X1 + 0.1, Y1 + 0.1)
    else:
        box("NWell", X0 - 0.4, Y0 - 0.4, X1 + 0.4, Y1 + 0.4)
    sx, sy = X0 + RING_W / 2, Y0 + RING_W / 2
    sq("V1", sx, sy, 0.19)
    stubs[channel].append((net, sx, sy))
    return X0, Y0, X1, Y1


def row(name, y, groups, x=0.0):
    """Places groups [(bulk net, kind, [device names or (a, b) pairs])] left to right, each in a ring."""
    channels = (name + ".sd", name + ".gate")
    height = 0
    for bulk, kind, devices in groups:
        gx = x + RING_GAP + RING_W
        tops, lefts = [], gx
        for dev in devices:
            k, wf, l, strips, gates = common_centroid(*dev) if isinstance(dev, tuple) else simple(dev)
            right, _, _, bar_top = transistor(k, gx, y, wf, l, strips, gates, channels)
            tops.append(bar_top)
            gx = right + 1.2
        X0, Y0, X1, Y1 = ring(lefts, y, gx - 1.2, max(tops), bulk, kind, channels[0])
        height = max(height, Y1 - y)
        x = X1 + (3.0 if kind == "pmos" else 0.0) + 0.6
    return x, height


# ---------------------------------------------------------------------------------------------
# Rows, from the top down. Each row's y is its actives' lower edge; channels sit between rows.
TRACK = 0.8  # Metal3 track pitch


def channel_height(n):
    return 1.2 + n * TRACK


ROWS = [
    ("psmall", [("vdd_lna", "pmos", ["xpb", "xptf", "xpnr", "xpc", "xpcr", "xpgr", "xpbn", "xpfr", "xcd1", "xcd2", "xptc"]),
                ("mxp", "pmos", ["xrxp"]), ("outn", "pmos", ["xrxq"]), ("vcm", "pmos", ["xrxm", "xrxo"]), ("outp", "pmos", ["xrxr"]),
                ("mxn", "pmos", ["xrxn"]), ("gpp", "pmos", ["xepp"]), ("mpp", "pmos", ["xepq"]), ("gpn", "pmos", ["xepn"]),
                ("mpn", "pmos", ["xepr"]), ("gnp", "pmos", ["xenp"]), ("gnr", "pmos", ["xenq", "xenr"]), ("gnn", "pmos", ["xenn"])]),
    ("nsmall", [("vss", "nmos", ["xnr", "xncr", "xncp", "xncn", "xngr", "xntr", "xnbc", "xnbk", "xfp", "xfn", "xnfr", "xnfp",
                                 "xnfn", "xhn", "xrpp", "xrpn", "xrnp", "xrnn", "xcp1", "xcp2", "xcn1", "xcn2"])]),
    ("pbig", [("tp", "pmos", [("xmpp", "xmpn"), "xhi"]), ("odp", "pmos", ["xzp"]), ("odn", "pmos", ["xzn"])]),
    ("nbig", [("vss", "nmos", [("xmnp", "xmnn"), "xzq", "xzr", "xcnp", "xcnn", "xnt"])]),
]

ROWS.reverse()  # placed from the bottom up


def nets_of(groups, gate):
    found = []
    for bulk, _, devices in groups:
        found += [] if gate else [bulk]
        for dev in devices:
            for part in dev if isinstance(dev, tuple) else (dev,):
                d, g, s = MOS[part][4:7]
                found += ([g] + ([s] if isinstance(dev, tuple) else [])) if gate else [d, s]
    return list(dict.fromkeys(found))


channel_y = {}  # channel -> (y of its first track, direction)
y = 0.0
for i, (name, groups) in enumerate(ROWS):
    if i:
        y += channel_height(len(nets_of(groups, False))) + 2.0
    channel_y[name + ".sd"] = (y - RING_GAP - RING_W - 1.0, -1)
    width, height = row(name, y, groups)
    channel_y[name + ".gate"] = (y + height + 1.0, 1)
    y += height + channel_height(len(nets_of(groups, True)))
rows_top = y

# ---------------------------------------------------------------------------------------------
# Capacitors. Every cmim's bottom plate (Metal5) is on a summing node and its top plate
# (TopMetal1) on the other net. The 1 pF units: columns A B B A A B B A (A on xp, B on xn), the
# two feedback units of each side on the middle row at mirrored columns, so that both inputs
# and both feedbacks share the array's centre; a ring of dummy units, each shorted top to bottom
# on the Metal5 frame. Column plates are joined by Metal5 across the row gaps, and reach the
# Metal4 summing-node lines in the middle gap; top plates reach TopMetal2 strips that run down
# to TopMetal1 buses under the array.
U = CAP["xcinp"][0]
GX, GY = 3.0, 5.0  # gaps between units' MIM
PX, PY = U + GX, U + GY
COLS, ROWS_C = 8, 11
SIDE = "ABBAABBA"
FEEDBACK = {(0, 5): "xcfp", (7, 5): "xcfp", (1, 5): "xcfn", (6, 5): "xcfn"}
assert CAP["xcinp"][2] + CAP["xcfp"][2] == CAP["xcinn"][2] + CAP["xcfn"][2] == COLS * ROWS_C // 2
BUS_PITCH, BUS_W = 4.0, 2.0
BUSES = ["inp", "inn", "gpp", "gnp", "gpn", "gnn", "outn", "outp"]  # top to bottom: inputs and outputs apart
bus_y = {}
ax = 0.0
ay = rows_top + 4.0 + len(BUSES) * BUS_PITCH + 8.0
for k, net in enumerate(BUSES):
    bus_y[net] = ay - 4.0 - 3.0 - BUS_W / 2 - k * BUS_PITCH
bus_x = defaultdict(list)  # net -> x of the strips that land on its bus


def unit_at(c, r):
    return ax + (c + 1) * PX, ay + (r + 1) * PY


y_mid = ay + (5 + 1) * PY + U + GY / 2  # middle row gap (between inner rows 5 and 6)
line_y = {"xp": y_mid - 0.9, "xn": y_mid + 0.9}
frame = (ax - 0.6 - 3.4, ay - 0.6 - 3.4, ax + (COLS + 1) * PX + U + 0.6 + 3.4, ay + (ROWS_C + 1) * PY + U + 0.6 + 3.4)
fx0, fy0, fx1, fy1 = frame
inner = (ax + PX - GX + 0.6, ay + PY - GY + 0.6, ax + COLS * PX + U + GX - 0.6, ay + ROWS_C * PY + U + GY - 0.6)
m5 = db.Region(db.Box(nm(fx0), nm(fy0), nm(fx1), nm(fy1))) - db.Region(db.Box(*(nm(v) for v in inner)))
top.shapes(ly.layer(*L["M5"])).insert(m5)
for c in range(-1, COLS + 1):
    for r in range(-1, ROWS_C + 1):
        x, y = unit_at(c, r)
        pcell("cmim", x, y, w=f"{U}u", l=f"{U}u")
        cx, cy = x + U / 2, y + U / 2
        if c in (-1, COLS) or r in (-1, ROWS_C):  # dummy: TopMetal2 from its plate to a pad on the frame
            if r in (-1, ROWS_C):
                px, py, vx, vy = cx - 8, (y - 2.5 if r == -1 else y + U + 2.5), cx - 8, (y + 3 if r == -1 else y + U - 3)
            else:
                px, py, vx, vy = (x - 2.5 if c == -1 else x + U + 2.5), cy, (x + 3 if c == -1 else x + U - 3), cy
            box("TM2", min(px, vx) - 1, min(py, vy) - 1, max(px, vx) + 1, max(py, vy) + 1)
            sq("TV2", vx, vy, 0.9)
            sq("TM1", px, py, 2.0)
            sq("TV1", px, py, 0.42)
            sq("TV2", px, py, 0.9)
            continue
        side = SIDE[c]
        net_x = "xp" if side == "A" else "xn"
        if r < ROWS_C - 1:  # Metal5 to the unit above
            box("M5", cx - 3, y + U, cx + 3, y + PY)
        if r == 5:
            sq("V4", cx, line_y[net_x], 0.19)
        group = FEEDBACK.get((c, r), "xcinp" if side == "A" else "xcinn")
        assert CAP[group][4] == net_x
        sx = cx + 8 if group in ("xcfp", "xcfn") else cx
        sq("TV2", sx, cy, 0.9)
        if group.startswith("xcin") and r == ROWS_C - 1 or group.startswith("xcf"):
            tnet = CAP[group][3]
            box("TM2", sx - 1.5, bus_y[tnet] - 1.0, sx + 1.5, cy + 1.0)
            sq("TV2", sx, bus_y[tnet], 0.9)
            bus_x[tnet].append(sx)
array_right = fx1

# Coupling pieces: each 16 pF unit as equal pieces under the deck's largest MIM, in four
# columns (A B B A) of four; the minority net of each side at the column ends.
cpl = {}
for side_net in ("xp", "xn"):
    pieces = []
    for name, (w, l, n, tnet, bnet) in CAP.items():
        if bnet == side_net and w * l > MIM_MAX:
            split = -(-int(w * l) // int(MIM_MAX))
            pieces += [(name, w / split, l, tnet)] * (n * split)
    counts = {t: sum(p[3] == t for p in pieces) for t in dict.fromkeys(p[3] for p in pieces)}
    major = [p for p in pieces if counts[p[3]] == max(counts.values())]
    minor = [p for p in pieces if counts[p[3]] != max(counts.values())]
    half, k = len(pieces) // 2, len(minor) // 2
    col_a = minor[:k] + major[:half - k]
    cpl[side_net] = (col_a, major[half - k:] + minor[k:])
cw, cl = cpl["xp"][0][0][1], cpl["xp"][0][0][2]
CPX, CPY = cw + 3.0, cl + 5.0
cx0 = array_right + 6.0 + 0.6
cy0 = y_mid - GY / 2 - cl - CPY
columns = [cpl["xp"][0], cpl["xn"][0], cpl["xn"][1], cpl["xp"][1]]
for k, (pieces, bnet) in enumerate(zip(columns, ["xp", "xn", "xn", "xp"])):
    nets = list(dict.fromkeys(p[3] for p in pieces))
    for r, (name, w, l, tnet) in enumerate(pieces):
        x, y = cx0 + k * CPX, cy0 + r * CPY
        pcell("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")
        cx, cy = x + w / 2, y + l / 2
        if r < len(pieces) - 1:
            box("M5", cx - 6, y + l, cx + 6, y + CPY)
        if r == 1:
            sq("V4", cx, line_y[bnet], 0.19)
        sx = cx + (-12 if tnet == nets[0] else 12)
        sq("TV2", sx, cy, 0.9)
    for tnet in nets:
        sx = cx + (-12 if tnet == nets[0] else 12)
        ys = [cy0 + r * CPY + cl / 2 for r, p in enumerate(pieces) if p[3] == tnet]
        box("TM2", sx - 1.5, bus_y[tnet] - 1.0, sx + 1.5, max(ys) + 1.0)
        sq("TV2", sx, bus_y[tnet], 0.9)
        bus_x[tnet].append(sx)
cap_right = cx0 + 4 * CPX

# ---------------------------------------------------------------------------------------------
# Wiring: Metal2 stubs to Metal3 tracks in each channel, Metal4 trunks on the left.
seen = defaultdict(set)
for ch, items in stubs.items():
    for net, _, _ in items:
        seen[net].add(ch)
CAP_NETS = ["outp", "outn", "gpp", "gnp", "gpn", "gnn"]
trunk_nets = ["xp", "xn"] + [n for n in dict.fromkeys(n for items in stubs.values() for n, _, _ in items)
                             if n not in ("xp", "xn") and (len(seen[n]) > 1 or n in PORTS or n in CAP_NETS)]
trunk_x = {net: -3.0 - k * 1.2 for k, net in enumerate(trunk_nets)}
reach = defaultdict(list)  # net -> y where its trunk is joined
for ch, items in stubs.items():
    y0, step = channel_y[ch]
    order = list(dict.fromkeys(n for n, _, _ in items))
    for k, net in enumerate(order):
        ty = y0 + step * k * TRACK
        xs = [x for n, x, _ in items if n == net]
        for n, x, sy in items:
            if n == net:
                box("M2", x - STUB_W / 2, min(sy, ty) - 0.15, x + STUB_W / 2, max(sy, ty) + 0.15)
                sq("V2", x, ty, 0.19)
        left = min(xs)
        if net in trunk_x:
            left = trunk_x[net]
            sq("V3", left, ty, 0.19)
            reach[net].append(ty)
        box("M3", left - 0.25, ty - 0.2, max(xs) + 0.25, ty + 0.2)
for net in BUSES:
    xs = bus_x[net]
    left = min(xs) - 2.0
    if net in trunk_x:
        left = trunk_x[net] - 1.0
        stack(trunk_x[net], bus_y[net], 4, 6)
        reach[net].append(bus_y[net])
    else:
        label("TM1", net, left + 1.0, bus_y[net])
    box("TM1", left, bus_y[net] - BUS_W / 2, max(xs) + 1.5, bus_y[net] + BUS_W / 2)
for net in ("xp", "xn"):
    box("M4", trunk_x[net] - 0.25, line_y[net] - 0.5, cap_right, line_y[net] + 0.5)
    reach[net].append(line_y[net])
# the dummy frame of the array on vss
tie_y = fy0 + 2.0
box("M5", trunk_x["vss"] - 0.4, tie_y - 0.4, fx0 + 1.0, tie_y + 0.4)
via(trunk_x["vss"], tie_y, 4)
reach["vss"].append(tie_y)
for net, x in trunk_x.items():
    ys = reach[net]
    box("M4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    if net in PORTS:
        label("M4", net, x, min(ys))

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bb = top.bbox()
print(f"wrote {out}: {bb.width() / 1000:.1f} x {bb.height() / 1000:.1f} um, {bb.width() * bb.height() / 1e6:.0f} um2")
