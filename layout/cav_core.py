# cav_core layout from the kit's PCells (doc/core_layout.rst describes it)
import os
import pya

UM = 1000  # database units per um

# layers (GDS layer, datatype)
L_ACT = (1, 0)
L_POLY = (5, 0)
L_CONT = (6, 0)
L_M1 = (8, 0)
L_V1 = (19, 0)
L_M2 = (10, 0)
L_V2 = (29, 0)
L_M3 = (30, 0)
L_M3_PIN = (30, 2)
L_M3_TEXT = (30, 25)
L_V3 = (49, 0)
L_M4 = (50, 0)
L_V4 = (66, 0)
L_M5 = (67, 0)
L_TV1 = (125, 0)
L_TM1 = (126, 0)
L_NWELL = (31, 0)
L_TGO = (44, 0)

PORTS = "KL KD GL GD S OA GA OB GB OC GC IBEQ IBPED PD VDD VSS".split()

# ---------------------------------------------------------------------------
# Device table: name -> (kind, drain, gate, source, well, finger w, l, fingers).
# Sizes and nets follow spice/cav_chains.spice, cav_eqn.spice and cav_eqp.spice.
# The well of an NMOS is the substrate (VSS).
DEV = {}


def dev(name, kind, d, g, s, well, w, l, n=1):
    DEV[name] = (kind, d, g, s, well, w, l, n)


# cathode followers and power-down clamps
dev("FL", "n", "XL", "GL", "KL", "VSS", 4, 2)
dev("FD", "n", "XD", "GD", "KD", "VSS", 4, 2)
dev("CKL", "n", "KL", "PD", "VSS", "VSS", 0.5, 1)
dev("CKD", "n", "KD", "PD", "VSS", "VSS", 0.5, 1)
dev("PRC", "n", "IBPED", "PD", "VSS", "VSS", 0.5, 1)

# pedestal reference (4 fingers), sinks and keep-alive stack, eight levels each
for k in range(1, 9):
    for tag, top, n in (("PR", "IBPED", 4), ("PL", "KL", 1), ("PD", "KD", 1), ("KN", "KAP", 1)):
        d = top if k == 1 else "%s%d" % (tag, k - 1)
        s = "VSS" if k == 8 else "%s%d" % (tag, k)
        dev("%s%d" % (tag, k), "n", d, "IBPED", s, "VSS", 7.75, 10, n)

# keep-alive PMOS, 5:1
dev("KD1", "p", "KAP", "KAP", "KD1", "KD1", 1, 10, 5)
dev("KD2", "p", "KD1", "KAP", "VDD", "VDD", 1, 10, 5)
dev("KO1", "p", "S", "KAP", "KO1", "KO1", 1, 10)
dev("KO2", "p", "KO1", "KAP", "VDD", "VDD", 1, 10)

# light and dark P mirrors with their cascodes
dev("ML1", "p", "XL", "XL", "VDD", "VDD", 10, 10, 22)
dev("ML2", "p", "BL", "XL", "VDD", "VDD", 10, 10, 22)
dev("MLC", "p", "S", "GA", "BL", "BL", 10, 1, 2)
dev("MD1", "p", "XD", "XD", "VDD", "VDD", 10, 10, 22)
dev("MD2", "p", "BD", "XD", "VDD", "VDD", 10, 10, 22)
dev("MDC", "p", "XN", "GB", "BD", "BD", 2, 1)

# dark N flip, stacks of five, and its cascode
for k in range(1, 6):
    for tag, top in (("NI", "XN"), ("NO", "BN")):
        d = top if k == 1 else "%s%d" % (tag, k - 1)
        s = "VSS" if k == 5 else "%s%d" % (tag, k)
        dev("%s%d" % (tag, k), "n", d, "XN", s, "VSS", 8, 9.2, 6)
dev("NOC", "n", "S", "GC", "BN", "VSS", 10, 1, 4)


def stack(prefix, kind, top, gate, bottom, well, w, l, levels):
    """Series stack: prefix1 (drain on top) down to prefix<levels> (source on bottom)."""
    for k in range(1, levels + 1):
        d = top if k == 1 else "%s_%d" % (prefix, k - 1)
        s = bottom if k == levels else "%s_%d" % (prefix, k)
        dev("%s%s" % (prefix, "ABCDEFG"[k - 1]), kind, d, gate, s, well, w, l)


# drain equalisers A and B (cav_eqn): inputs, output
for e, inp, inn, out in (("A", "XL", "BL", "OA"), ("B", "XD", "BD", "OB")):
    dev(e + "IB", "p", "IBEQ", "IBEQ", "VDD", "VDD", 1, 10, 4)
    dev(e + "B", "p", e + "NB", "IBEQ", "VDD", "VDD", 1, 10)
    dev(e + "NB", "n", e + "NB", e + "NB", "VSS", "VSS", 2, 10)
    dev(e + "T", "n", e + "TAIL", e + "NB", "VSS", "VSS", 2, 10)
    stack(e + "I1", "n", e + "D1", inp, e + "TAIL", "VSS", 1.5, 10, 7)
    stack(e + "I2", "n", out, inn, e + "TAIL", "VSS", 1.5, 10, 7)
    dev(e + "P1", "p", e + "D1", e + "D1", "VDD", "VDD", 10, 10)
    dev(e + "P2", "p", out, e + "D1", "VDD", "VDD", 10, 10)

# drain equaliser C (cav_eqp)
dev("CIB", "p", "IBEQ", "IBEQ", "VDD", "VDD", 1, 10, 4)
dev("CT", "p", "CTAIL", "IBEQ", "VDD", "VDD", 1, 10)
stack("CI1", "p", "CD1", "XN", "CTAIL", "VDD", 1, 10, 7)
stack("CI2", "p", "OC", "BN", "CTAIL", "VDD", 1, 10, 7)
dev("CN1A", "n", "CD1", "CD1", "CNL1", "VSS", 10, 10)
dev("CN1B", "n", "CNL1", "CD1", "VSS", "VSS", 10, 10)
dev("CN2A", "n", "OC", "CD1", "CNL2", "VSS", 10, 10)
dev("CN2B", "n", "CNL2", "CD1", "VSS", "VSS", 10, 10)

# compensation capacitors: (top plate, bottom plate, side, host row). They stand right of
# the NMOS rows; their plates come down onto the host row's tracks.
CAPS = [("OA", "VDD", 62, 1), ("OB", "VDD", 62, 5), ("OC", "VSS", 62, 9)]

# ---------------------------------------------------------------------------
# Placement table, bottom row first. A row is a list of groups, one well or one
# substrate stretch each with its tie on the well its devices name; a group lists
# unit names, "-" for a dummy.
# A name stands for one finger of that device; a device appears as often as it
# has fingers.


def mirror_rows():
    """Both P mirrors in four rows s, s', s' reversed, s reversed: every device's centroid
    falls on the array's centre. A=ML1 B=ML2 C=MD1 D=MD2; s holds 6/5/5/6 of them, s' 5/6/6/5."""
    name = {"A": "ML1", "B": "ML2", "C": "MD1", "D": "MD2"}
    s = "ABCDDCBAABCDDCBAADCBAD"
    s2 = s.translate(str.maketrans("ABCD", "BADC"))
    return [["-"] + [name[c] for c in r] + ["-"] for r in (s, s2, s2[::-1], s[::-1])]


def pair_rows(a, b):
    """Input pair as a 2 x 7 checkerboard: each column holds one unit of each side."""
    abc = "ABCDEFG"
    r1, r2 = [], []
    ia = ib = 0
    for col in range(7):
        top, bot = (a, b) if col % 2 == 0 else (b, a)
        for row, side in ((r1, top), (r2, bot)):
            i = ia if side == a else ib
            row.append(side + abc[i])
            if side == a:
                ia += 1
            else:
                ib += 1
    return ["-"] + r1 + ["-"], ["-"] + r2 + ["-"]


def pedestal_row(k):
    """Level k: reference fingers around the keep-alive, light and dark sinks swapped each level."""
    l, d = ("PL%d" % k, "PD%d" % k) if k % 2 else ("PD%d" % k, "PL%d" % k)
    r = "PR%d" % k
    return ["-", r, l, r, "KN%d" % k, r, d, r, "-"]


def flip_row(k):
    a, b = "NI%d" % k, "NO%d" % k
    return ["-"] + [a, b, b, a] * 3 + ["-"]


ROWS = []  # (kind, [groups]); a group is a list of units sharing one well or substrate
ROWS.append(("n", [["FL", "CKL", "PRC", "NOC", "NOC", "NOC", "NOC", "CKD", "FD"]]))
for k in range(1, 6):
    ROWS.append(("n", [flip_row(k)]))
for k in range(1, 9):
    ROWS.append(("n", [pedestal_row(k)]))
ROWS.append(("n", [["-", "ANB", "AT", "BT", "BNB", "-", "CN1A", "CN2A", "CN2B", "CN1B", "-"]]))
for e in "AB":
    for r in pair_rows(e + "I1", e + "I2"):
        ROWS.append(("n", [r]))
for r in pair_rows("CI1", "CI2"):
    ROWS.append(("p", [r]))
ROWS.append(("p", [["-", "AIB", "AIB", "AB", "AIB", "AIB", "BIB", "BIB", "BB", "BIB", "BIB",
                    "CIB", "CIB", "CT", "CIB", "CIB", "-",
                    "KD2", "KD2", "KD2", "KO2", "KD2", "KD2", "-"]]))
ROWS.append(("p", [["-", "AP1", "AP2", "-", "BP2", "BP1", "-"]]))
ROWS.append(("p", [["MLC", "MLC"], ["MDC"], ["KO1"], ["KD1"] * 5]))
for r in mirror_rows():
    ROWS.append(("p", [r]))

# ---------------------------------------------------------------------------
# Geometry (um)
ACT_GAP = 1.0      # active to active between units
# single-finger pmosHV/nmosHV: active is l + SD_EXT long, gate SD_EXT / 2 in, contact
# strips SD_MID from each active end
SD_EXT = 0.68
SD_MID = 0.15
TIE_W = 1.2        # tie strip column at a group's left
GROUP_GAP = 8.0    # between wells: NW.b1 and the tie's buried layer rules
STRIP = 0.3        # Metal1 strip width below a unit
TRACK_W = 0.4      # Metal2 track
TRACK_P = 0.9      # Metal2 track pitch
SPINE_W = 0.4      # Metal3 spine
SPINE_P = 1.0
GATE_ZONE = 1.2    # gate contacts below the actives
TAP_GAP = 1.0      # active top to tie active
TAP_L = {"p": 1.0, "n": 0.5}
ROW_GAP = 1.5      # tie well edge to the next row's lowest track
CAP_GAP = 6.0      # capacitor column right of the NMOS rows

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 1.0 / UM
top = ly.create_cell("cav_core")
_layers = {}


def layer(spec):
    if spec not in _layers:
        _layers[spec] = ly.layer(spec[0], spec[1])
    return _layers[spec]


def box(spec, x0, y0, x1, y1):
    top.shapes(layer(spec)).insert(pya.Box(round(min(x0, x1) * UM), round(min(y0, y1) * UM),
                                           round(max(x0, x1) * UM), round(max(y0, y1) * UM)))


def sq(spec, x, y, a):
    box(spec, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


_pcells = {}


def place(pcell, params, x, y):
    key = (pcell, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(_pcells[key].cell_index(),
                                 pya.Trans(round(x * UM), round(y * UM))))


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".") + "u"


# x placement of every row; rows start at 0, spines stand left of it
placed = []     # per row: tie, unit and group-end items
for ri, (kind, groups) in enumerate(ROWS):
    x = 0.0
    items = []
    for gi, units in enumerate(groups):
        # the group's tie: the well its devices name, the rail for NMOS and dummies
        wells = {DEV[u][4] for u in units if u != "-"}
        assert len(wells) == 1, (ri, wells)
        well = wells.pop()
        if gi:
            x += GROUP_GAP
        gx0 = x
        items.append(("tie", x, well))
        x += TIE_W
        for u in units:
            if u == "-":
                # dummy: the row's largest finger, every terminal on the rail
                ref = next(DEV[v] for v in units if v != "-")
                rail = "VDD" if kind == "p" else "VSS"
                spec = (kind, rail, rail, rail, rail, ref[5], ref[6], 1)
            else:
                spec = DEV[u]
            items.append(("mos", x, spec, u))
            x += spec[6] + SD_EXT + ACT_GAP
        x -= ACT_GAP
        gw = max(it[2][5] for it in items if it[0] == "mos" and it[1] >= gx0)
        items.append(("end", x, gx0, well, gw))
    placed.append(items)

# units of each device must add up to its fingers
count = {}
for items in placed:
    for it in items:
        if it[0] == "mos" and it[3] != "-":
            count[it[3]] = count.get(it[3], 0) + 1
for name, spec in DEV.items():
    assert count.get(name, 0) == spec[7], (name, count.get(name, 0), spec[7])


def row_nets(items):
    nets = {}
    for it in items:
        if it[0] == "mos":
            kind, d, g, s, well, w, l, n = it[2]
            x = it[1]
            for net, sx in ((s, x + SD_MID), (g, x + (SD_EXT + l) / 2),
                            (d, x + l + SD_EXT - SD_MID)):
                nets.setdefault(net, []).append(sx)
        elif it[0] == "tie":
            nets.setdefault(it[2], []).append(it[1] + 0.38)
    return nets


row_terms = [row_nets(items) for items in placed]
cap_x = max(it[1] for ri, items in enumerate(placed) for it in items
            if ROWS[ri][0] == "n") + CAP_GAP
for tp, bp, side, host in CAPS:
    row_terms[host].setdefault(tp, []).append(cap_x + side * 0.7)
    row_terms[host].setdefault(bp, []).append(cap_x + side * 0.3)

# spines: nets in two rows or more, and every port
rows_of = {}
for ri, nets in enumerate(row_terms):
    for net in nets:
        rows_of.setdefault(net, []).append(ri)
spined = sorted(n for n in rows_of if len(rows_of[n]) > 1 or n in PORTS)
for p in PORTS:
    assert p in rows_of, p

# Metal2 tracks in each channel: left-edge assignment
tracks = []  # per row: net -> (track index, x0, x1)
for ri, nets in enumerate(row_terms):
    segs = []
    for net, xs in nets.items():
        x0 = -1.0 if net in spined else min(xs)  # spined tracks reach the spine field
        segs.append((x0, max(xs), net))
    segs.sort()
    ends = []
    tr = {}
    for x0, x1, net in segs:
        for ti, e in enumerate(ends):
            if x0 > e + 1.2:
                ends[ti] = x1
                break
        else:
            ends.append(x1)
            ti = len(ends) - 1
        tr[net] = (ti, x0, x1)
    tracks.append(tr)

# row heights
y = 0.0
row_base = []
for ri in range(len(row_terms)):
    ntr = max(t[0] for t in tracks[ri].values()) + 1
    base = y + 0.6 + (ntr - 1) * TRACK_P + GATE_ZONE
    row_base.append(base)
    wmax = max(it[2][5] for it in placed[ri] if it[0] == "mos")
    kind = ROWS[ri][0]
    y = base + wmax + TAP_GAP + TAP_L[kind] + 0.62 + ROW_GAP


def track_y(ri, net):
    return row_base[ri] - GATE_ZONE - tracks[ri][net][0] * TRACK_P


# spine columns: left-edge on the rows they span
spine_x = {}
cols = []
for net in sorted(spined, key=lambda n: min(rows_of[n])):
    lo, hi = min(rows_of[net]), max(rows_of[net])
    for ci, last in enumerate(cols):
        if lo > last:
            cols[ci] = hi
            break
    else:
        cols.append(hi)
        ci = len(cols) - 1
    spine_x[net] = -2.0 - ci * SPINE_P
x_spines = -2.0 - (len(cols) - 1) * SPINE_P

# ---------------------------------------------------------------------------
# draw the rows
for ri, items in enumerate(placed):
    kind = ROWS[ri][0]
    y0 = row_base[ri]
    for it in items:
        if it[0] == "mos":
            x = it[1]
            k, d, g, s, well, w, l, n = it[2]
            place("pmosHV" if k == "p" else "nmosHV", {"w": fmt(w), "l": fmt(l), "ng": 1}, x, y0)
            # gate contact below the active
            gx = x + (SD_EXT + l) / 2
            box(L_POLY, x + SD_EXT / 2, y0 - 0.18, x + SD_EXT / 2 + l, y0 - 0.85)
            sq(L_CONT, gx, y0 - 0.6, 0.16)
            # drain and source strips
            for net, sx, ytop in ((s, x + SD_MID, y0 + 0.5), (d, x + l + SD_EXT - SD_MID, y0 + 0.5),
                                  (g, gx, y0 - 0.45)):
                yt = track_y(ri, net)
                box(L_M1, sx - STRIP / 2, yt - 0.25, sx + STRIP / 2, ytop)
                sq(L_V1, sx, yt, 0.19)
        elif it[0] == "end":
            x1, gx0, well, gw = it[1:]
            ty = y0 + gw + TAP_GAP  # tie just above the group's widest unit
            tap = "ntap1" if kind == "p" else "ptap1"
            place(tap, {"w": fmt(x1 - gx0), "l": fmt(TAP_L[kind])}, gx0, ty)
            sx = gx0 + 0.38
            yt = track_y(ri, well)
            box(L_M1, sx - STRIP / 2, yt - 0.25, sx + STRIP / 2, ty + 0.5)
            sq(L_V1, sx, yt, 0.19)
            if kind == "p":
                nw = (gx0 - 0.62, y0 - 0.62, x1 + 0.62, ty + TAP_L[kind] + 0.62)
                box(L_NWELL, *nw)
                if well != "VDD":
                    a, b = nw[2] - nw[0], nw[3] - nw[1]
                    print("own well %s: %.1f x %.1f um" % (well, a, b))

# capacitors: bottom plate on Metal5, top plate on TopMetal1, both down to a track


def via_stack(x, y, upto):
    """Metal2 up to Metal5 at one point, single vias."""
    for m in (L_M2, L_M3, L_M4, L_M5):
        sq(m, x, y, 0.6)
    for v in (L_V2, L_V3, L_V4):
        sq(v, x, y, 0.19)


cap_top = 0.0
for tp, bp, side, host in CAPS:
    y0 = row_base[host]
    assert y0 > cap_top + CAP_GAP, "capacitors overlap: move the host rows"
    place("cmim", {"w": fmt(side), "l": fmt(side)}, cap_x, y0)
    cap_top = y0 + side
    # bottom plate tab down to its track
    bx, yb = cap_x + side * 0.3, track_y(host, bp)
    box(L_M5, bx - 0.5, y0, bx + 0.5, yb - 0.3)
    via_stack(bx, yb, 5)
    # top plate tab down past the bottom plate, through TopVia1 to a Metal5 island
    tx, yt = cap_x + side * 0.7, track_y(host, tp)
    box(L_TM1, tx - 1.0, y0 + 0.13, tx + 1.0, y0 - 3.0)
    box(L_M5, tx - 0.6, max(yt + 0.3, y0 - 1.6), tx + 0.6, min(yt, y0 - 2.2) - 0.5)
    sq(L_TV1, tx, y0 - 2.2, 0.42)
    via_stack(tx, yt, 5)
# the capacitors stand beside NMOS rows only
assert cap_top < min(row_base[ri] for ri in range(len(ROWS)) if ROWS[ri][0] == "p") - 5.0

# Metal2 tracks and Metal3 spines
span = {}
for ri, tr in enumerate(tracks):
    for net, (ti, x0, x1) in tr.items():
        yt = track_y(ri, net)
        if net in spined:
            x0 = spine_x[net]
            sq(L_V2, x0, yt, 0.19)
            lo, hi = span.get(net, (yt, yt))
            span[net] = (min(lo, yt), max(hi, yt))
        box(L_M2, x0 - 0.3, yt - TRACK_W / 2, x1 + 0.3, yt + TRACK_W / 2)
for net, (lo, hi) in span.items():
    sx = spine_x[net]
    box(L_M3, sx - SPINE_W / 2, lo - 0.3, sx + SPINE_W / 2, hi + 0.3)

# one label a port, on its spine
for net in PORTS:
    lo, hi = span[net]
    sx = spine_x[net]
    box(L_M3_PIN, sx - SPINE_W / 2, lo - 0.3, sx + SPINE_W / 2, lo + 0.3)
    top.shapes(layer(L_M3_TEXT)).insert(pya.Text(net, pya.Trans(round(sx * UM), round(lo * UM))))

# thick gate oxide over the whole transistor area
bb = top.bbox()
box(L_TGO, x_spines - 1.0, bb.bottom / UM - 1.0, bb.right / UM + 1.0, bb.top / UM + 1.0)

# ---------------------------------------------------------------------------
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "cav_core.gds")
os.makedirs(os.path.dirname(gds), exist_ok=True)
ly.write(gds)
print("cav_core: %d rows, %.0f x %.0f um, %d spines" % (
    len(ROWS), top.bbox().width() / UM, top.bbox().height() / UM, len(cols)))

png = os.environ.get("CAV_CORE_PNG", os.path.join(root, "doc", "img", "cav_core_layout.png"))
if png:
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
