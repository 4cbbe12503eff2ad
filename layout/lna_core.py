"""Layout of lna_core (ip/lna_core.spice) on IHP SG13G2: writes build/layout/lna_core.gds.

Hand-placed and hand-wired with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, the thick-oxide
sg13_hv_nmos and sg13_hv_pmos, cmim).
The tables are checked against the netlist before anything is drawn.
Plan, bottom to top: transistor rows (the OTA's NMOS, the bias and reset devices, the two PMOS-gate
chains, the shares of the chains' replica, the PMOS), each group of devices in its guard ring,
with drains and sources wired down to Metal3 tracks in the channel below the row and gates up to
Metal3 tracks in the channel above it; Metal4 trunks on the left join the tracks of one net
and carry the ports; TopMetal1 buses for the capacitor nets; on top, the 1 pF input and feedback
array (common centroid, ring of narrow dummies) between the two 32 pF coupling blocks, the xp
side's on the left and the xn side's on the right. The replica loop's capacitor stands right of
the rows.
Run: $PYTHON_EXE layout/lna_core.py [out.gds]
"""

import os
import re
import sys
from collections import defaultdict

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the PCell library SG13_dev)

# ---------------------------------------------------------------------------------------------
# Device table: one line per schematic device, named and sized as in ip/lna_core.spice.
# MOS: PCell (nmos, pmos, nmosHV, pmosHV), total w (um), l (um), fingers, drain, gate, source, bulk.
MOS = {
    "xpb":    ("pmos", 3, 4, 1, "ib", "ib", "vdd_lna", "vdd_lna"),
    "xptf":   ("pmos", 36, 4, 12, "tp", "ib", "vdd_lna", "vdd_lna"),
    "xpnr":   ("pmos", 3, 4, 1, "nr", "ib", "vdd_lna", "vdd_lna"),
    "xnr":    ("nmos", 2, 2, 1, "nr", "nr", "vss", "vss"),
    "xnt":    ("nmos", 40, 2, 20, "tn", "nr", "vss", "vss"),
    "xpc":    ("pmos", 1, 4, 1, "ibcm", "ibcm", "vdd_lna", "vdd_lna"),
    "xpcr":   ("pmos", 1, 4, 1, "ncr", "ibcm", "vdd_lna", "vdd_lna"),
    "xncr":   ("nmos", 1, 4, 1, "ncr", "ncr", "vss", "vss"),
    "xncp":   ("nmos", 2, 4, 2, "cp", "ncr", "vss", "vss"),
    "xncn":   ("nmos", 2, 4, 2, "cn", "ncr", "vss", "vss"),
    "xpgr":   ("pmos", 0.5, 4, 1, "gnr", "ibcm", "vdd_lna", "vdd_lna"),
    "xngr":   ("nmos", 5, 1, 1, "gnr", "gnr", "tr", "vss"),
    "xntr":   ("nmos", 0.3, 3.5, 1, "tr", "gnr", "vss", "vss"),
    "xpbn":   ("pmos", 1, 4, 1, "vbn", "ibcm", "vdd_lna", "vdd_lna"),
    "xnbc":   ("nmos", 0.3, 18, 1, "vbn", "vbn", "tr", "vss"),
    "xfp":    ("nmosHV", 80, 0.5, 16, "tp", "xp", "fop", "vss"),
    "xfn":    ("nmosHV", 80, 0.5, 16, "tp", "xn", "fon", "vss"),
    "xpfr":   ("pmos", 0.5, 4, 1, "nfr", "ibcm", "vdd_lna", "vdd_lna"),
    "xnfr":   ("nmos", 15, 4, 15, "nfr", "nfr", "vss", "vss"),
    "xnfp":   ("nmos", 2, 4, 2, "fop", "nfr", "vss", "vss"),
    "xnfn":   ("nmos", 2, 4, 2, "fon", "nfr", "vss", "vss"),
    "xenp":   ("pmos", 0.15, 20, 1, "gnp", "gnr", "gnr", "gnp"),
    "xenq":   ("pmos", 0.15, 20, 1, "gnr", "gnp", "gnp", "gnr"),
    "xenn":   ("pmos", 0.15, 20, 1, "gnn", "gnr", "gnr", "gnn"),
    "xenr":   ("pmos", 0.15, 20, 1, "gnr", "gnn", "gnn", "gnr"),
    "xesp":   ("pmos", 0.6, 80, 1, "gnp", "tr", "gnr", "gnr"),
    "xesn":   ("pmos", 0.6, 80, 1, "gnn", "tr", "gnr", "gnr"),
    "xfg":    ("nmosHV", 80, 0.5, 16, "tp", "vcm", "vgg", "vss"),
    "xnfg":   ("nmos", 2, 4, 2, "vgg", "nfr", "vss", "vss"),
    "xnkd":   ("nmos", 1, 4, 1, "kd", "ncr", "vss", "vss"),
    "xpkd":   ("pmos", 50, 4, 50, "kd", "kd", "vdd_lna", "vdd_lna"),
    "xpgf":   ("pmos", 1, 4, 1, "rd", "kd", "vdd_lna", "vdd_lna"),
    "xngf":   ("nmos", 22.5, 20, 150, "rd", "vgf", "vgg", "vss"),
    "xnsf":   ("nmos", 0.15, 40, 1, "vdd_lna", "rd", "vgf", "vss"),
    "xnfv":   ("nmos", 3, 4, 3, "vgf", "nfr", "vss", "vss"),
    "xgpa1":  ("nmos", 0.15, 20, 1, "gpp", "vgf", "ep1", "vss"),
    "xgpa2":  ("nmos", 0.15, 20, 1, "ep1", "vgf", "ep2", "vss"),
    "xgpa3":  ("nmos", 0.15, 20, 1, "ep2", "vgf", "ep3", "vss"),
    "xgpa4":  ("nmos", 0.15, 20, 1, "ep3", "vgf", "ep4", "vss"),
    "xgpa5":  ("nmos", 0.15, 20, 1, "ep4", "vgf", "ep5", "vss"),
    "xgpa6":  ("nmos", 0.15, 20, 1, "ep5", "vgf", "ep6", "vss"),
    "xgpa7":  ("nmos", 0.15, 20, 1, "ep6", "vgf", "ep7", "vss"),
    "xgpa8":  ("nmos", 0.15, 20, 1, "ep7", "vgf", "ep8", "vss"),
    "xgpa9":  ("nmos", 0.15, 20, 1, "ep8", "vgf", "ep9", "vss"),
    "xgpa10": ("nmos", 0.15, 20, 1, "ep9", "vgf", "ep10", "vss"),
    "xgpa11": ("nmos", 0.15, 20, 1, "ep10", "vgf", "ep11", "vss"),
    "xgpa12": ("nmos", 0.15, 20, 1, "ep11", "vgf", "ep12", "vss"),
    "xgpa13": ("nmos", 0.15, 20, 1, "ep12", "vgf", "ep13", "vss"),
    "xgpa14": ("nmos", 0.15, 20, 1, "ep13", "vgf", "ep14", "vss"),
    "xgpa15": ("nmos", 0.15, 20, 1, "ep14", "vgf", "ep15", "vss"),
    "xgpa16": ("nmos", 0.15, 20, 1, "ep15", "vgf", "fop", "vss"),
    "xgna1":  ("nmos", 0.15, 20, 1, "gpn", "vgf", "en1", "vss"),
    "xgna2":  ("nmos", 0.15, 20, 1, "en1", "vgf", "en2", "vss"),
    "xgna3":  ("nmos", 0.15, 20, 1, "en2", "vgf", "en3", "vss"),
    "xgna4":  ("nmos", 0.15, 20, 1, "en3", "vgf", "en4", "vss"),
    "xgna5":  ("nmos", 0.15, 20, 1, "en4", "vgf", "en5", "vss"),
    "xgna6":  ("nmos", 0.15, 20, 1, "en5", "vgf", "en6", "vss"),
    "xgna7":  ("nmos", 0.15, 20, 1, "en6", "vgf", "en7", "vss"),
    "xgna8":  ("nmos", 0.15, 20, 1, "en7", "vgf", "en8", "vss"),
    "xgna9":  ("nmos", 0.15, 20, 1, "en8", "vgf", "en9", "vss"),
    "xgna10": ("nmos", 0.15, 20, 1, "en9", "vgf", "en10", "vss"),
    "xgna11": ("nmos", 0.15, 20, 1, "en10", "vgf", "en11", "vss"),
    "xgna12": ("nmos", 0.15, 20, 1, "en11", "vgf", "en12", "vss"),
    "xgna13": ("nmos", 0.15, 20, 1, "en12", "vgf", "en13", "vss"),
    "xgna14": ("nmos", 0.15, 20, 1, "en13", "vgf", "en14", "vss"),
    "xgna15": ("nmos", 0.15, 20, 1, "en14", "vgf", "en15", "vss"),
    "xgna16": ("nmos", 0.15, 20, 1, "en15", "vgf", "fon", "vss"),
    "xhi":    ("pmos", 0.3, 0.5, 1, "holdb", "hold", "tp", "tp"),
    "xhn":    ("nmos", 0.3, 0.5, 1, "holdb", "hold", "vss", "vss"),
    "xrxp":   ("pmos", 0.3, 0.5, 1, "xp", "holdb", "mxp", "mxp"),
    "xrxq":   ("pmos", 0.3, 0.5, 1, "mxp", "holdb", "outn", "outn"),
    "xrxm":   ("pmos", 0.3, 0.5, 1, "mxp", "hold", "vcm", "vcm"),
    "xrxn":   ("pmos", 0.3, 0.5, 1, "xn", "holdb", "mxn", "mxn"),
    "xrxr":   ("pmos", 0.3, 0.5, 1, "mxn", "holdb", "outp", "outp"),
    "xrxo":   ("pmos", 0.3, 0.5, 1, "mxn", "hold", "vcm", "vcm"),
    "xrnp":   ("nmos", 0.15, 5, 1, "gnp", "hold", "gnr", "vss"),
    "xrnn":   ("nmos", 0.15, 5, 1, "gnn", "hold", "gnr", "vss"),
    "xhgf":   ("pmos", 0.3, 0.5, 1, "vgf", "holdb", "tp", "tp"),
    "xbg":    ("nmos", 0.15, 10, 1, "bgate", "hold", "nfr", "vss"),
    "xbz":    ("nmos", 0.15, 10, 1, "bgate", "holdb", "vss", "vss"),
    "xbfp":   ("nmos", 9, 4, 9, "fop", "bgate", "holdb", "vss"),
    "xbfn":   ("nmos", 9, 4, 9, "fon", "bgate", "holdb", "vss"),
    "xmpp":   ("pmosHV", 75, 4, 15, "odn", "gpp", "tp", "tp"),
    "xcnp":   ("nmos", 40, 1, 4, "odn", "vbn", "dnn", "vss"),
    "xmnp":   ("nmos", 200, 1, 20, "dnn", "gnp", "tn", "vss"),
    "xmpn":   ("pmosHV", 75, 4, 15, "odp", "gpn", "tp", "tp"),
    "xzq":    ("nmos", 100, 0.13, 10, "dnp", "gnp", "dnp", "vss"),
    "xzr":    ("nmos", 100, 0.13, 10, "dnn", "gnn", "dnn", "vss"),
    "xcnn":   ("nmos", 40, 1, 4, "odp", "vbn", "dnp", "vss"),
    "xmnn":   ("nmos", 200, 1, 20, "dnp", "gnn", "tn", "vss"),
    "xcp1":   ("nmos", 1, 4, 1, "s1", "outp", "cp", "vss"),
    "xcp2":   ("nmos", 1, 4, 1, "s2", "vcm", "cp", "vss"),
    "xcn1":   ("nmos", 1, 4, 1, "s1", "outn", "cn", "vss"),
    "xcn2":   ("nmos", 1, 4, 1, "s2", "vcm", "cn", "vss"),
    "xcd1":   ("pmos", 1, 2, 1, "s1", "s1", "vdd_lna", "vdd_lna"),
    "xcd2":   ("pmos", 1, 2, 1, "s2", "s2", "vdd_lna", "vdd_lna"),
    "xptc":   ("pmos", 8, 2, 8, "tp", "s2", "vdd_lna", "vdd_lna"),
}
# cmim groups: unit w, l (um), units, top plate (PLUS, TopMetal1), bottom plate (MINUS, Metal5).
CAP = {
    "xccpp": (145.6, 145.6, 1, "xp", "gpp"),
    "xccnp": (145.6, 145.6, 1, "gnp", "xp"),
    "xccpn": (145.6, 145.6, 1, "xn", "gpn"),
    "xccnn": (145.6, 145.6, 1, "gnn", "xn"),
    "xcinp": (25.8, 25.8, 42, "inp", "xp"),
    "xcinn": (25.8, 25.8, 42, "inn", "xn"),
    "xcfp":  (25.8, 25.8, 2, "outn", "xp"),
    "xcfn":  (25.8, 25.8, 2, "outp", "xn"),
    "xcrd":  (25.8, 25.8, 1, "vss", "rd"),
}
PORTS = "inp inn xp xn odp odn outp outn vcm vg ib ibcm hold vdd_lna vss".split()
MIM_MAX = 5625.0  # um2: the deck's largest MIM device (MIM.g); a larger unit is drawn as equal pieces in parallel


def netlist():
    """Ports, MOS and cmim groups of ip/lna_core.spice, in the tables' form."""
    models = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "lna_core.spice")
    text = re.sub(r"\n\+", " ", open(path).read())
    ports, mos, cap = None, {}, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "lna_core"]:
            ports = words[2:]
        if not words or not words[0].lower().startswith("x"):
            continue
        size = {k.lower(): float(v.lower().rstrip("u")) for k, v in (w.split("=") for w in words if "=" in w)}
        nodes = [w for w in words[1:] if "=" not in w]
        if nodes[-1] in models:
            mos[words[0]] = (models[nodes[-1]], size["w"], size["l"], int(size.get("ng", 1)), *nodes[:4])
        elif nodes[-1] == "cap_cmim":
            group = re.sub(r"\d+$", "", words[0])
            w, l, n, top_net, bottom_net = cap.get(group, (size["w"], size["l"], 0, nodes[0], nodes[1]))
            assert (w, l, top_net, bottom_net) == (size["w"], size["l"], nodes[0], nodes[1]), f"{words[0]} differs from its group"
            cap[group] = (w, l, n + 1, top_net, bottom_net)
        else:
            raise ValueError(f"{words[0]}: no PCell for {nodes[-1]}")
    return ports, mos, cap


# the tables follow the netlist exactly
spice_ports, spice_mos, spice_cap = netlist()
assert spice_ports == PORTS, (spice_ports, PORTS)
assert spice_mos == MOS, sorted(set(spice_mos.items()) ^ set(MOS.items()))
assert spice_cap == CAP, sorted(set(spice_cap.items()) ^ set(CAP.items()))

# ---------------------------------------------------------------------------------------------
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0), "M1": (8, 0),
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
    """Vias from metal `lower` up to `upper` (1..6, 6 = TopMetal1) at one place."""
    for m in range(lower, min(upper, 5)):
        via(x, y, m)
    if lower <= 5 < upper:
        sq("M5", x, y, 0.8)
        sq("TV1", x, y, 0.42)
        sq("TM1", x, y, 2.0)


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


def transistor(kind, x, y, w_finger, l, strips, gates, channels, on_finger=False):
    """One PCell; with on_finger each gate contact sits over a finger, never over a strip, so that
    the strips' stubs of a device stacked above pass it by."""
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
        if net is None:  # a chain's inner strip: Metal1 for its area (M1.d), no via
            continue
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
        if on_finger:
            cx = x + poly[i + (j - i) // 2].center().x / 1000
        left, right = min(left, cx - 0.17), max(right, cx + 0.17)
        box("GatPoly", left, bar0, right, bar0 + 0.6)
        cy = bar0 + 0.35
        sq("Cont", cx, cy, 0.16)
        sq("M1", cx, cy, 0.32)
        sq("V1", cx, cy, 0.19)
        stubs[channels[1]].append((gates[i], cx, cy))
        i = j + 1
    tgo = db.Region(cell.begin_shapes_rec(ly.layer(*L["TGO"]))).bbox().moved(nm(x), nm(y))
    return x + act.right / 1000, bar0 + 0.6, tgo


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


def chain(prefix):
    """A series chain prefix1..prefixN as one PCell: its inner strips are shared and left unwired."""
    names = sorted((n for n in MOS if re.fullmatch(prefix + r"\d+", n)), key=lambda n: int(n[len(prefix):]))
    kind, w, l, ng, d, g, s, bulk = MOS[names[0]]
    strips = [d]
    for name in names:
        k, wk, lk, ngk, dk, gk, sk, bk = MOS[name]
        assert (k, wk, lk, ngk, dk, gk, bk) == (kind, w, l, 1, strips[-1], g, bulk), name
        strips.append(sk)
    return tuple(names), (kind, w, l, [strips[0]] + [None] * (len(names) - 1) + [strips[-1]], [g] * len(names))


def share(name, fingers):
    """Some of the fingers of a many-finger device; its shares are placed apart and wired in parallel."""
    kind, w, l, ng, d, g, s, bulk = MOS[name]
    return kind, w / ng, l, [s if i % 2 == 0 else d for i in range(fingers + 1)], [g] * fingers


def expand(dev):
    """(names, (PCell, finger w, l, strips, gates)) of a placed item: a device name, a common-centroid
    pair (a, b), a share (name, fingers) or a chain ("chain", prefix)."""
    if isinstance(dev, str):
        return (dev,), simple(dev)
    if dev[0] == "chain":
        return chain(dev[1])
    if isinstance(dev[1], int):
        return ((dev[0], dev[1]),), share(*dev)
    return dev, common_centroid(*dev)


def placements(dev):
    """(names, [(x offset, item, on_finger)]) of a placed item or of a stack ("stack", [(x offset, item)]),
    whose items stand one above the other in one ring, their strips' stubs passing the items below
    where those have the same net or no via."""
    if dev[0] != "stack":
        names, item = expand(dev)
        return names, [(0.0, item, False)]
    found = [(expand(d), dx) for dx, d in dev[1]]
    return tuple(n for (names, _), _ in found for n in names), [(dx, item, True) for (_, item), dx in found]


def strip_pitch(kind, l):
    """Distance between neighbouring strips of a PCell of gate length l."""
    scratch = db.Layout()
    scratch.dbu = ly.dbu
    cell = scratch.create_cell(kind, "SG13_dev", {"w": "0.3u", "l": f"{l:g}u", "ng": "2"})
    m1 = sorted(db.Region(cell.begin_shapes_rec(scratch.layer(*L["M1"]))).merged().each(), key=lambda p: p.bbox().left)
    return (m1[1].bbox().center().x - m1[0].bbox().center().x) / 1000


RING_W, RING_GAP = 0.5, 1.0
STACK_GAP = 0.6  # from a gate bar to the active of the device stacked above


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
    height, last = 0, None
    for bulk, kind, devices in groups:
        x += 3.0 if (last, kind) == ("nmos", "pmos") else 0.0  # a well beside a substrate tie
        last = kind
        gx = x + RING_GAP + RING_W
        tops, lefts, thick = [], gx, db.Box()
        for dev in devices:
            level, right = y, gx
            for dx, (k, wf, l, strips, gates), on_finger in placements(dev)[1]:
                end, bar_top, tgo = transistor(k, gx + dx, level, wf, l, strips, gates, channels, on_finger)
                tops.append(bar_top)
                level, right = bar_top + STACK_GAP, max(right, end)
            gx = right + 1.2
            thick += tgo  # neighbouring thick-oxide devices share one ThickGateOx (TGO.e)
            if not tgo.empty() and thick != tgo:
                top.shapes(ly.layer(*L["TGO"])).insert(thick)
            thick = thick if not tgo.empty() else db.Box()
        X0, Y0, X1, Y1 = ring(lefts, y, gx - 1.2, max(tops), bulk, kind, channels[0])
        height = max(height, Y1 - y)
        x = X1 + (3.0 if kind == "pmos" else 0.0) + 0.6
    return x, height


# ---------------------------------------------------------------------------------------------
# Rows, from the bottom up. Each row's y is its actives' lower edge; channels sit below and above.
# The thick-oxide followers stand together; the input pairs are common centroid with dummy fingers
# at the ends. Each sixteen-device chain is one PCell, and the replica's 150 fingers are shares of
# about 22 in seven rows: the extraction splits every device into fingers of one, and the match
# merges parallel ones.
TRACK = 0.8  # Metal3 track pitch


def channel_height(n):
    return 1.2 + n * TRACK


ROWS = [
    ("n", [("vss", "nmos", [("xmnp", "xmnn"), "xzq", "xzr", "xcnp", "xcnn", "xnt", "xnr", "xncr", "xncp", "xncn", "xngr",
                            "xntr", "xnbc", "xfp", "xfn", "xfg", "xnfr", "xnfp", "xnfn", "xnfg", "xhn", "xrnp",
                            "xrnn", "xcp1", "xcp2", "xcn1", "xcn2"]),
           ("gnp", "pmos", ["xenp"]), ("gnn", "pmos", ["xenn"])]),
    ("b", [("vss", "nmos", ["xnkd", "xnfv", "xnsf", "xbg", "xbz", "xbfp", "xbfn"]),
           ("vdd_lna", "pmos", ["xpkd", "xpgf"])]),
    ("c", [("vss", "nmos", [("stack", [(0.0, ("chain", "xgna")), (strip_pitch("nmos", 20), ("chain", "xgpa"))])]),
           ("gnr", "pmos", [("stack", [(0.0, "xesn"), (1.0, "xesp")])])]),
    ("f", [("vss", "nmos", [("stack", [(0.0, ("xngf", n)) for n in (22, 22, 22, 21, 21, 21, 21)])])]),
    ("p", [("tp", "pmos", [("xmpp", "xmpn"), "xhi", "xhgf"]),
           ("vdd_lna", "pmos", ["xpb", "xptf", "xpnr", "xpc", "xpcr", "xpgr", "xpbn", "xpfr", "xcd1", "xcd2", "xptc"]),
           ("mxp", "pmos", ["xrxp"]), ("outn", "pmos", ["xrxq"]), ("vcm", "pmos", ["xrxm", "xrxo"]), ("outp", "pmos", ["xrxr"]),
           ("mxn", "pmos", ["xrxn"]), ("gnr", "pmos", ["xenq", "xenr"])]),
]


def nets_of(groups, gate):
    found = []
    for bulk, _, devices in groups:
        found += [] if gate else [bulk]
        for dev in devices:
            for _, (_, _, _, strips, gates), _ in placements(dev)[1]:
                found += gates if gate else strips
    return [n for n in dict.fromkeys(found) if n is not None]


drawn = [name for _, groups in ROWS for _, _, devices in groups for dev in devices for name in placements(dev)[0]]
fingers = defaultdict(int)
for name in drawn:
    if isinstance(name, tuple):
        fingers[name[0]] += name[1]
drawn = [name for name in drawn if isinstance(name, str)] + list(fingers)
assert all(fingers[name] == MOS[name][3] for name in fingers), dict(fingers)
assert sorted(drawn) == sorted(MOS), set(drawn) ^ set(MOS)
channel_y = {}  # channel -> (y of its first track, direction)
y, rows_right = 0.0, 0.0
for i, (name, groups) in enumerate(ROWS):
    if i:
        y += channel_height(len(nets_of(groups, False))) + 2.0
    channel_y[name + ".sd"] = (y - RING_GAP - RING_W - 1.0, -1)
    width, height = row(name, y, groups)
    rows_right = max(rows_right, width)
    channel_y[name + ".gate"] = (y + height + 1.0, 1)
    y += height + channel_height(len(nets_of(groups, True)))
rows_top = y

# ---------------------------------------------------------------------------------------------
# Metal4 trunks on the left, one for each net that leaves its channel or is a port; the buses'
# nets nearest the rows, since only their trunks climb to the buses, under the xp coupling block.
BUSES = ["vss", "gpp", "gnp", "gpn", "gnn", "xp", "xn", "inp", "inn", "outn", "outp"]  # top to bottom: inputs and outputs apart
BUS_PITCH, BUS_W = 4.0, 2.0
seen = defaultdict(set)
for ch, items in stubs.items():
    for net, _, _ in items:
        seen[net].add(ch)
trunk_nets = [n for n in BUSES if n in seen] + [n for n in seen if n not in BUSES and (len(seen[n]) > 1 or n in PORTS)]
trunk_nets += [n for n in PORTS if n not in trunk_nets and n not in BUSES]
trunk_x = {net: -3.0 - k * 1.2 for k, net in enumerate(trunk_nets)}
bus_trunks = (min(trunk_x[n] for n in BUSES if n in trunk_x) - 1.5, max(trunk_x.values()) + 1.5)
bus_y = {net: rows_top + 3.0 + BUS_W / 2 + (len(BUSES) - 1 - k) * BUS_PITCH for k, net in enumerate(BUSES)}
bus_x = defaultdict(list)  # net -> x of the strips that land on its bus

# ---------------------------------------------------------------------------------------------
# Capacitors. Every cmim's top plate (TopMetal1) is reached by TopMetal2 strips that land on its
# net's TopMetal1 bus; its bottom plate (Metal5) is joined by Metal5 to the plates of its net.
# The 1 pF units: columns A B B A A B B A (A on xp, B on xn), the two feedback units of each side
# on the middle row at mirrored columns, so that both inputs and both feedbacks share the array's
# centre; a ring of narrow dummy strips at the units' spacing, each shorted top to bottom on the
# Metal5 frame, which is on vss. The columns' plates are joined across the row gaps by Metal5 and
# reach Metal4 lines xp and xn in the middle gap, which leave the array on its left and climb to
# their buses.
U = CAP["xcinp"][0]
GX, GY = 3.0, 4.0  # gaps between units' MIM
PX, PY = U + GX, U + GY
COLS, ROWS_C = 8, 11
SIDE = "ABBAABBA"
FEEDBACK = {(0, 5): "xcfp", (7, 5): "xcfp", (1, 5): "xcfn", (6, 5): "xcfn"}
assert CAP["xcinp"][2] + CAP["xcfp"][2] == CAP["xcinn"][2] + CAP["xcfn"][2] == COLS * ROWS_C // 2
DW = 6.0  # dummy strip width
EDGE = 4.0  # Metal5 frame beyond the dummies, room for their shorting pads
span = 2 * DW + GY + ROWS_C * PY  # height of the MIM, dummies included
fy0 = rows_top + 3.0 + len(BUSES) * BUS_PITCH + 3.0
yb = fy0 + EDGE  # lower edge of the lower dummies

# The coupling capacitors: each gate's unit as pieces of equal area under the deck's largest MIM,
# one column a gate in a block beside the array, as tall as the array: the PMOS gate outside.
# Each column's bottom plates are joined by Metal5 and go down to their bus, its top plates by a
# TopMetal2 strip to theirs; the PMOS gates' bottom plates are the gates, the NMOS gates' the
# summing nodes (as in the schematic).
CGX, CGY, GAP = 3.0, 4.0, 6.0
blocks = {}
for side_net in ("xp", "xn"):
    cols = [(name, tnet, bnet, w * l * n) for name, (w, l, n, tnet, bnet) in CAP.items()
            if side_net in (tnet, bnet) and not name.startswith(("xcin", "xcf"))]
    cols.sort(key=lambda c: not {"gpp", "gpn"} & {c[1], c[2]})  # PMOS gate outermost
    blocks[side_net] = cols
pieces = int(-(-max(c[3] for cs in blocks.values() for c in cs) // MIM_MAX))  # pieces a column
cl = round((span - (pieces - 1) * CGY) / pieces, 2)
cw = round(blocks["xp"][0][3] / pieces / cl, 2)
assert all(c[3] == blocks["xp"][0][3] for cs in blocks.values() for c in cs) and cw * cl <= MIM_MAX
xL = min(trunk_x.values()) - 1.5
fx0 = xL + 2 * cw + CGX + GAP
ax = fx0 + EDGE + DW + GX  # first unit column
ay = yb + DW + GY  # first unit row
fx1 = ax + COLS * PX + DW + EDGE
fy1 = yb + span + EDGE
xR = fx1 + GAP


def coupling(x0, cols, outer):
    """A block of columns from x0; each column's Metal5 goes down near its side `outer` (-1 left, 1 right)."""
    for k, (_, tnet, bnet, _) in enumerate(cols):
        x = x0 + k * (cw + CGX)
        cx, dx = x + cw / 2, x + cw / 2 + outer * (cw / 2 - 4)
        for r in range(pieces):
            y = yb + r * (cl + CGY)
            pcell("cmim", x, y, w=f"{cw:g}u", l=f"{cl:g}u")
            sq("TV2", cx, y + cl / 2, 0.9)
            if r:
                box("M5", cx - 6, y - CGY, cx + 6, y)
        assert not (bus_trunks[0] < dx + 3 and dx - 3 < bus_trunks[1]), "a coupling column's Metal5 meets a trunk's stack"
        box("M5", dx - 3, bus_y[bnet] - 1.0, dx + 3, yb)
        stack(dx, bus_y[bnet], 5, 6)
        box("TM2", cx - 1.5, bus_y[tnet] - 1.0, cx + 1.5, yb + (pieces - 0.5) * (cl + CGY))
        sq("TV2", cx, bus_y[tnet], 0.9)
        bus_x[tnet].append(cx)
        bus_x[bnet].append(dx)


coupling(xL, blocks["xp"], -1)
coupling(xR, blocks["xn"][::-1], 1)


def unit_at(c, r):
    return ax + c * PX, ay + r * PY


def dummy(x, y, w, h, out):
    """A dummy strip, its top plate shorted through TopMetal2 to a pad on the frame on side `out`."""
    pcell("cmim", x, y, w=f"{w:g}u", l=f"{h:g}u")
    dx, dy = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}[out]
    vx, vy = x + w / 2 - (8 if out == "down" else 0), y + h / 2  # the lower row lets the columns' strips pass
    px = vx if dx == 0 else (x - 2.5 if dx < 0 else x + w + 2.5)
    py = vy if dy == 0 else (y - 2.5 if dy < 0 else y + h + 2.5)
    box("TM2", min(px, vx) - 1, min(py, vy) - 1, max(px, vx) + 1, max(py, vy) + 1)
    sq("TV2", vx, vy, 0.9)
    sq("TM1", px, py, 2.0)
    sq("TV1", px, py, 0.42)
    sq("TV2", px, py, 0.9)


m5 = db.Region(db.Box(nm(fx0), nm(fy0), nm(fx1), nm(fy1))) - db.Region(db.Box(nm(ax - GX + 0.6), nm(ay - GY + 0.6),
                                                                        nm(ax + COLS * PX - 0.6), nm(ay + ROWS_C * PY - 0.6)))
top.shapes(ly.layer(*L["M5"])).insert(m5)
for c in range(COLS):
    x, _ = unit_at(c, 0)
    dummy(x, yb, U, DW, "down")
    dummy(x, ay + ROWS_C * PY, U, DW, "up")
for r in range(ROWS_C):
    _, y = unit_at(0, r)
    dummy(ax - GX - DW, y, DW, U, "left")
    dummy(ax + COLS * PX, y, DW, U, "right")
y_mid = ay + 5 * PY + U + GY / 2  # middle row gap (between rows 5 and 6)
line_y = {"xp": y_mid - 0.9, "xn": y_mid + 0.9}
line_x = {"xp": fx0 - 2.0, "xn": fx0 - 3.4}
for c in range(COLS):
    for r in range(ROWS_C):
        x, y = unit_at(c, r)
        pcell("cmim", x, y, w=f"{U}u", l=f"{U}u")
        cx, cy = x + U / 2, y + U / 2
        net_x = "xp" if SIDE[c] == "A" else "xn"
        if r < ROWS_C - 1:  # Metal5 to the unit above
            box("M5", cx - 3, y + U, cx + 3, y + PY)
        if r == 5:
            sq("V4", cx, line_y[net_x], 0.19)
        group = FEEDBACK.get((c, r), "xcinp" if net_x == "xp" else "xcinn")
        assert CAP[group][4] == net_x
        sx = cx + 8 if group in ("xcfp", "xcfn") else cx
        sq("TV2", sx, cy, 0.9)
        if group.startswith("xcin") and r == ROWS_C - 1 or group.startswith("xcf"):
            tnet = CAP[group][3]
            box("TM2", sx - 1.5, bus_y[tnet] - 1.0, sx + 1.5, cy + 1.0)
            sq("TV2", sx, bus_y[tnet], 0.9)
            bus_x[tnet].append(sx)
for net in ("xp", "xn"):
    box("M4", line_x[net] - 0.5, line_y[net] - 0.5, ax + COLS * PX, line_y[net] + 0.5)
    box("M4", line_x[net] - 0.5, bus_y[net] - 0.5, line_x[net] + 0.5, line_y[net] + 0.5)
    stack(line_x[net], bus_y[net], 4, 6)
    bus_x[net].append(line_x[net])
# the frame to the vss bus
sq("TV1", fx0 + 2.0, fy0 + 2.0, 0.42)
box("TM1", fx0 + 1.0, bus_y["vss"], fx0 + 3.0, fy0 + 3.0)
bus_x["vss"].append(fx0 + 2.0)

# ---------------------------------------------------------------------------------------------
# Wiring: Metal2 stubs to Metal3 tracks in each channel, Metal4 trunks on the left, TopMetal1 buses.
reach = defaultdict(list)  # net -> y where its trunk is joined

# the replica loop's capacitor stands right of the rows, tapped from its nets' tracks below row b
RD_CAP, RD_CHANNEL = "xcrd", "b.sd"
rd_w, rd_l, rd_n, rd_top, rd_bottom = CAP[RD_CAP]
rd_x = rows_right + 3.0
rd_taps, rd_track = {rd_bottom: rd_x - 1.5, rd_top: rd_x + rd_w + 2.0}, {}
assert rd_n == 1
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
        if ch == RD_CHANNEL and net in rd_taps:
            xs.append(rd_taps[net])
            rd_track[net] = ty
        left = min(xs)
        if net in trunk_x:
            left = trunk_x[net]
            sq("V3", left, ty, 0.19)
            reach[net].append(ty)
        box("M3", left - 0.25, ty - 0.2, max(xs) + 0.25, ty + 0.2)
y_cap = rd_track[rd_bottom] - rd_l / 2
pcell("cmim", rd_x, y_cap, w=f"{rd_w:g}u", l=f"{rd_l:g}u")
for net, x in rd_taps.items():
    sq("M4", x, rd_track[net], 0.5)  # M4.d
stack(rd_taps[rd_bottom], rd_track[rd_bottom], 3, 5)
box("M5", rd_taps[rd_bottom] - 0.4, rd_track[rd_bottom] - 0.5, rd_x + 1.0, rd_track[rd_bottom] + 0.5)
stack(rd_taps[rd_top], rd_track[rd_top], 3, 6)
box("TM1", rd_x + rd_w - 1.0, rd_track[rd_top] - 1.0, rd_taps[rd_top] + 1.0, rd_track[rd_top] + 1.0)

for net in BUSES:
    xs = bus_x[net]
    if net in trunk_x:
        xs = xs + [trunk_x[net]]
        stack(trunk_x[net], bus_y[net], 4, 6)
        reach[net].append(bus_y[net])
    else:
        label("TM1", net, min(xs) - 1.0, bus_y[net])
    box("TM1", min(xs) - 1.5, bus_y[net] - BUS_W / 2, max(xs) + 1.5, bus_y[net] + BUS_W / 2)
for net, x in trunk_x.items():
    ys = reach[net] or [0.0]  # a port that no device uses: a labelled stub
    box("M4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    if net in PORTS:
        label("M4", net, x, min(ys))

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bb = top.bbox()
mim = db.Region(top.begin_shapes_rec(ly.layer(36, 0))).merged().area() / 1e6
print(f"wrote {out}: {bb.width() / 1000:.1f} x {bb.height() / 1000:.1f} um, {bb.width() * bb.height() / 1e6:.0f} um2, "
      f"MIM {mim:.0f} um2")
