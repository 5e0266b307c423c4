"""Draws gm_array: the 28 unit cells of both LNTAs as one common-centroid array.

Run by make with $PYTHON_EXE (it needs the klayout module and the kit's PCells):
    $PYTHON_EXE layout/gm_array.py build/gds/gm_array.gds [build/gds/gm_array.png]

The unit cell is two rows of devices with a routing channel between them:
  - nMOS row at the bottom (sources into the VSS rail), gates toward the channel;
  - pMOS row at the top (sources into the VDD rail), gates toward the channel;
  - every other terminal rises or falls on Metal2 to a Metal3 track of its net in the
    channel: the nMOS row uses the lower tracks, the pMOS row the upper ones, and a net
    used by both rows is joined by a Metal2 riser at the right end of the channel;
  - Metal4 lines run up each column of cells: the eight enables, the four outputs, GN,
    GP, VCN, VCP, VDD and VSS. A cell's EN and OUT tracks drop a Via3 on the line of its
    group, which is the only thing that tells one group's cell from another's.
Metal5 bars at the top and bottom of the array join each net's column lines, and carry
the pins at the array's vertical axis.

Placement: a core of 7 columns x 5 rows. The centre column and two more places hold
inner dummies; LNTA-Q's cells are the mirror image of LNTA-I's about the centre column.
Every group's centroid is the array's centre, so a linear gradient in either direction
moves every group's weight alike; the mirror makes the I and Q groups' second moments
equal as well. A ring of dummy devices (full dummy rows above and below, a narrow dummy
column at each side) gives the edge cells the same surroundings as the inner ones.
"""
import os
import sys

P = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import shutil  # noqa: E402
import tempfile  # noqa: E402

# The kit's PCell library writes preprocessed modules into the temporary folder under fixed
# names and removes them, so two runs at once remove each other's files. Give each its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="gm_array_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# layers of the kit (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NSD, M1, M2, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0)
VIA1, VIA2, M3, NWELL, VIA3, M4, VIA4, M5 = (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (66, 0), (67, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

# enable lines, in the order of the array's EN[7:0] ports
EN_LINES = ["I_P_A", "I_P_B", "I_N_A", "I_N_B", "Q_P_A", "Q_P_B", "Q_N_A", "Q_N_B"]
OUT_OF_GROUP = {"I_P": "OUT_IP", "I_N": "OUT_IN", "Q_P": "OUT_QP", "Q_N": "OUT_QN"}

# placement of LNTA-I's groups on the core grid (x -3..3, y -2..2); LNTA-Q is the mirror x -> -x.
# Each group's coordinates sum to zero, so its centroid is the array's centre.
I_PLACES = {
    "I_P_A": [(2, -2), (2, -1), (-3, 0), (-3, 1), (2, 2)],
    "I_N_A": [(-3, -2), (3, -1), (1, 0), (2, 1), (-3, 2)],
    "I_P_B": [(-1, -2), (1, 2)],
    "I_N_B": [(-1, -1), (1, 1)],
}

# ---- unit-cell geometry (um) ----
Y_N0 = 1.2          # bottom of the nMOS actives
Y_TRACK0 = 7.1      # first lower channel track
PITCH = 0.45        # channel track pitch (0.2 um Metal3, 0.25 um space)
# The output tracks lie between a supply track and each other, away from every switching net.
LOWER = ["SN", "GN", "VCP", "ENI", "ENB", "ENT", "ENC", "CN", "CP", "EN", "VDD", "OUT"]
UPPER = ["OUT", "VSS", "EN", "CP", "CN", "ENC", "ENT", "ENB", "ENI", "VCN", "GP", "SP"]
Y_TRACK_UP0 = Y_TRACK0 + PITCH * len(LOWER) + 0.15   # risers of both rows may meet at one x
Y_P0 = 18.4         # bottom of the pMOS actives
CELL_H = 28.0
VSS_RAIL = (0.2, 0.8)
VDD_RAIL = (26.8, 27.4)
JOINED = ["ENI", "ENB", "ENT", "ENC", "CN", "CP"]   # nets of both rows, joined by a riser
TAPPED = ["GN", "VCP", "VDD", "GP", "VCN", "VSS"]   # tracks tapped by their column line
GAP = 0.75          # from one device's active to the next one's

# devices of gm_cell: name, kind, total width (um), fingers, gate net, even-strip net, odd-strip net.
# Sizes are the schematic's (circuits/gm_array.spice gives the reasons).
N_ROW = [
    ("MN1", "nmos", 40, 8, "GN", "VSS", "SN"),
    ("MN2", "nmos", 40, 8, "CN", "SN", "OUT"),
    ("MCN", "nmos", 3, 1, "GN", "ENC", "ENC"),
    ("MDN2", "nmos", 1.06, 1, "ENB", "VSS", "CN"),
    ("MDP1", "nmos", 7, 2, "ENT", "VCP", "CP"),
    ("MK1", "nmos", 0.15, 1, "ENB", "VSS", "ENT"),
    ("MK3", "nmos", 0.15, 1, "ENT", "VSS", "ENB"),
    ("MA1", "nmos", 1.7, 1, "ENI", "VSS", "ENT"),
    ("MT1", "nmos", 3, 1, "VDD", "ENI", "ENB"),
    ("MI1", "nmos", 3, 1, "EN", "VSS", "ENI"),
    ("MCI1", "nmos", 1, 1, "EN", "VSS", "ENC"),
]
P_ROW = [
    ("MP1", "pmos", 28, 8, "GP", "VDD", "SP"),
    ("MP2", "pmos", 64, 8, "CP", "SP", "OUT"),
    ("MCP", "pmos", 5, 1, "GP", "EN", "EN"),
    ("MDP2", "pmos", 1.7, 2, "ENT", "VDD", "CP"),
    ("MK2", "pmos", 0.15, 1, "ENB", "VDD", "ENT"),
    ("MK4", "pmos", 0.15, 1, "ENT", "VDD", "ENB"),
    ("MA2", "pmos", 3.4, 1, "ENI", "VDD", "ENT"),
    ("MT2", "pmos", 6, 1, "VSS", "ENI", "ENB"),
    ("MI2", "pmos", 6, 1, "EN", "VDD", "ENI"),
    ("MCI2", "pmos", 2, 1, "EN", "VDD", "ENC"),
]
# the CN driver's pull-up sits in a well of its own at VCN
VCN_DEV = ("MDN1", "pmos", 20, 4, "ENB", "VCN", "CN")
WELL_GAP = 1.8      # between the VDD well and the VCN well

# Metal4 column lines: name, x of the left edge in the cell, width. Supply lines shield the
# enable and output bundles, so that every enable line and every output line has two
# neighbours at one spacing. A supply line also parts LNTA-I's outputs from LNTA-Q's, because
# coupling between an I and a Q output turns into a phase error between them.
OUT_ORDER = ["OUT_IP", "OUT_IN", "OUT_QN", "OUT_QP"]
LINE_SPACE = 0.8
COLUMN_LINES = []
_x = 0.6
for _name, _w in ([("VDD", 1.0)] + [(n, 0.3) for n in EN_LINES] + [("VSS", 1.0)] + [(o, 0.6) for o in OUT_ORDER[:2]]
                  + [("VDD", 1.0)] + [(o, 0.6) for o in OUT_ORDER[2:]]
                  + [("VSS", 1.0), ("GN", 0.3), ("VCP", 0.6), ("VCN", 0.6), ("GP", 0.3), ("VDD", 1.0)]):
    COLUMN_LINES.append((_name, _x, _w))
    _x += _w + LINE_SPACE
LINES_END = _x
EN_SPAN = (COLUMN_LINES[1][1], COLUMN_LINES[8][1] + COLUMN_LINES[8][2])
OUT_SPAN = (COLUMN_LINES[10][1], COLUMN_LINES[14][1] + COLUMN_LINES[14][2])


def um(v):
    return int(round(v * 1000))


class Drawer:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.ly.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.ly.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))

    def via4_run(self, x, y, w):
        """Via4s across a horizontal Metal5 bar of width w whose bottom is at y."""
        n = max(1, int((w - 0.29) / 0.5) + 1)
        y0 = y + (w - 0.5 * (n - 1)) / 2
        for k in range(n):
            self.via4(x, y0 + 0.5 * k)

    # one Via1 with its Metal1 and Metal2 enclosures; a tall Metal1 pad where the strip is short (M1.d)
    def via1(self, x, y, tall=False):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        h = 0.225 if tall else 0.145
        self.box(M1, x - 0.105, y - h, x + 0.105, y + h)
        self.box(M2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    # a via between a vertical wire and a horizontal track: each metal's end enclosure lies along its run
    def via_cross(self, cut, vertical, horizontal, x, y):
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(vertical, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(horizontal, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    # Via2 between a vertical Metal2 wire and a horizontal Metal3 track
    def via2(self, x, y):
        self.via_cross(VIA2, M2, M3, x, y)

    # Via3 between a horizontal Metal3 track and a vertical Metal4 line
    def via3(self, x, y):
        self.via_cross(VIA3, M4, M3, x, y)

    def via4(self, x, y):
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(M5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


_pcells = {}


def pcell(layout, kind, w, l, ng):
    key = (kind, w, ng)
    if key not in _pcells:
        c = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        m1 = sorted({(b.left, b.right, b.bottom, b.top) for b in
                     (s.bbox() for s in c.each_shape(layout.layer(*M1)))})
        strips = sorted({(l_ / 1000, r / 1000, b / 1000, t / 1000) for l_, r, b, t in m1})
        polys = sorted({(s.bbox().left / 1000, s.bbox().right / 1000, s.bbox().bottom / 1000,
                         s.bbox().top / 1000) for s in c.each_shape(layout.layer(*GATPOLY))})
        act = db.Region(c.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        _pcells[key] = (c, strips, polys, (act.left / 1000, act.bottom / 1000, act.right / 1000, act.top / 1000))
    return _pcells[key]


def device(d, kind, w, ng, x, y, gate_side, nets, rails, vias_along=False):
    """Place one device with its gate bar and terminal wires.

    gate_side is 'top' or 'bottom' (the channel side); nets = (gate, even strips, odd strips).
    A strip whose net is in rails runs away from the channel into the rail at rail_y.
    Returns the Metal2 risers as (net, x, y_start) and the active's right edge.
    """
    c, strips, polys, act = pcell(d.ly, kind, w, 0.13, ng)
    d.cell.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(um(x), um(y)))))
    risers = []
    ax2 = x + act[2]
    gate, even, odd = nets
    up = gate_side == "top"
    # gate bar beyond the poly ends on the channel side, with its contact right of the active
    pe = y + (polys[0][3] if up else polys[0][2])
    y1, y2 = (pe, pe + 0.40) if up else (pe - 0.40, pe)
    xg = ax2 + 0.35
    d.box(GATPOLY, x + polys[0][0], y1, xg + 0.15, y2)
    ym = (y1 + y2) / 2
    d.contact(xg, ym)
    d.box(M1, xg - 0.18, ym - 0.145, xg + 0.18, ym + 0.145)
    d.via1(xg, ym)
    risers.append((gate, xg, ym))
    for i, (sx1, sx2, sy1, sy2) in enumerate(strips):
        net = even if i % 2 == 0 else odd
        xc = x + (sx1 + sx2) / 2
        if net in rails:
            ry = rails[net]
            if up:
                d.box(M1, x + sx1, ry, x + sx2, y + sy2)
            else:
                d.box(M1, x + sx1, y + sy1, x + sx2, ry)
            continue
        # a via near the channel end of the strip, and along it for the wide devices
        short = sy2 - sy1 < 0.4
        yv = y + (sy1 + sy2) / 2 if short else y + (sy2 - 0.2 if up else sy1 + 0.2)
        d.via1(xc, yv, tall=short)
        if vias_along:
            d.box(M1, xc - 0.105, y + sy1, xc + 0.105, y + sy2)
            n_v = int((sy2 - sy1 - 0.3) / 0.6)
            for k in range(n_v + 1):
                yy = y + sy1 + 0.15 + k * 0.6
                if abs(yy - yv) > 0.45:
                    d.via1(xc, yy)
            far = y + sy1 + 0.15 if up else y + sy2 - 0.15
            d.box(M2, xc - 0.1, far, xc + 0.1, yv)
        risers.append((net, xc, yv))
    return risers, ax2


def track_y(net, half):
    names = LOWER if half == "lower" else UPPER
    y0 = Y_TRACK0 if half == "lower" else Y_TRACK_UP0
    return y0 + PITCH * names.index(net)


def draw_rails(d, width, vdd_well_to, wells=True):
    """VSS rail with its substrate ties, VDD rail with its well ties, both on Metal1 and Metal2."""
    for y1, y2 in (VSS_RAIL, VDD_RAIL):
        d.box(M1, 0, y1, width, y2)
        d.box(M2, 0, y1, width, y2)
        x = 0.5
        while x < width - 0.4:
            d.via1(x, (y1 + y2) / 2)
            x += 1.0
    # substrate ties under VSS
    d.box(ACTIV, 0.3, 0.3, width - 0.3, 0.7)
    d.box(PSD, 0.2, 0.2, width - 0.2, 0.8)
    x = 0.5
    while x < width - 0.4:
        d.contact(x, 0.5)
        x += 0.5
    # well ties under VDD
    if wells:
        d.box(ACTIV, 0.3, 26.9, vdd_well_to - 0.3, 27.3)
        x = 0.5
        while x < vdd_well_to - 0.4:
            d.contact(x, 27.1)
            x += 0.5


def column_line_x(name):
    """Centre of the first column line of a net."""
    for n, x, w in COLUMN_LINES:
        if n == name:
            return x + w / 2
    raise KeyError(name)


def build_unit_cell(ly):
    """gm_cell as drawn: returns the cell, its width, and the Metal3 y of its EN and OUT tracks."""
    cell = ly.create_cell("gm_cell")
    d = Drawer(ly, cell)
    risers = {"lower": [], "upper": []}
    x = 0.6
    for name, kind, w, ng, g, a, b in N_ROW:
        r, ax2 = device(d, kind, w, ng, x, Y_N0, "top", (g, a, b), {"VSS": VSS_RAIL[1] - 0.1},
                        vias_along=ng == 8)
        risers["lower"] += r
        x = ax2 + 0.35 + GAP
    n_end = x
    x = 0.6
    for name, kind, w, ng, g, a, b in P_ROW:
        r, ax2 = device(d, kind, w, ng, x, Y_P0, "bottom", (g, a, b), {"VDD": VDD_RAIL[0] + 0.1},
                        vias_along=ng == 8)
        risers["upper"] += r
        x = ax2 + 0.35 + GAP
    vdd_well_to = x - 0.3
    # the VCN well and its tie
    xw = vdd_well_to + WELL_GAP + 0.31
    name, kind, w, ng, g, a, b = VCN_DEV
    r, ax2 = device(d, kind, w, ng, xw, Y_P0, "bottom", (g, a, b), {})
    risers["upper"] += r
    tie_x = ax2 + 0.35 + 0.6
    d.box(ACTIV, tie_x, Y_P0 + 1.0, tie_x + 0.4, Y_P0 + 4.0)
    for k in range(5):
        d.contact(tie_x + 0.2, Y_P0 + 1.3 + 0.6 * k)
    d.box(M1, tie_x + 0.1, Y_P0 + 1.0, tie_x + 0.3, Y_P0 + 4.0)
    d.via1(tie_x + 0.2, Y_P0 + 1.3)
    risers["upper"].append(("VCN", tie_x + 0.2, Y_P0 + 1.3))
    vcn_well = (xw - 0.31 - 0.2, tie_x + 0.4 + 0.4)
    d.box(NWELL, vcn_well[0], Y_P0 - 0.31 - 0.6, vcn_well[1], Y_P0 + 5.0 + 0.5)
    # the VDD well
    d.box(NWELL, 0, Y_P0 - 0.31 - 0.6, vdd_well_to, CELL_H - 0.4)
    # risers to the channel tracks
    spans = {}
    for half, lst in risers.items():
        for net, xr, yr in lst:
            yt = track_y(net, half)
            d.box(M2, xr - 0.1, min(yr, yt), xr + 0.1, max(yr, yt))
            d.via2(xr, yt)
            spans.setdefault((net, half), []).append(xr)
    # joining risers at the right of the channel
    xj = max(n_end, vcn_well[1] + 0.5, LINES_END) + 0.3
    for net in JOINED:
        ylo, yhi = track_y(net, "lower"), track_y(net, "upper")
        d.box(M2, xj - 0.1, ylo, xj + 0.1, yhi)
        d.via2(xj, ylo)
        d.via2(xj, yhi)
        spans[(net, "lower")].append(xj)
        spans[(net, "upper")].append(xj)
        xj += 0.5
    width = round(xj + 0.5, 1)
    # EN and OUT tracks cross their whole bundle, so that every cell has the same wire whatever its group
    for half in ("lower", "upper"):
        spans[("EN", half)] += [EN_SPAN[0] + 0.15, EN_SPAN[1] - 0.15]
        spans[("OUT", half)] += [OUT_SPAN[0] + 0.3, OUT_SPAN[1] - 0.3]
    for net in TAPPED:
        half = "lower" if net in LOWER else "upper"
        spans[(net, half)].append(column_line_x(net))
    for (net, half), xs in spans.items():
        y = track_y(net, half)
        x1, x2 = min(xs) - 0.145, max(xs) + 0.145
        if x2 - x1 < 0.8:      # M3.d, minimum area
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        d.box(M3, x1, y - 0.1, x2, y + 0.1)
    draw_rails(d, width, vdd_well_to)
    return cell, width


def build_dummy_cell(ly, width, name="gm_dummy", with_devices=True):
    """The unit cell's outline with its four large devices off (every terminal on its rail)."""
    cell = ly.create_cell(name)
    d = Drawer(ly, cell)
    if with_devices:
        x = 0.6
        for kind, w, yb, side, net, rail in (("nmos", 40, Y_N0, "top", "VSS", VSS_RAIL[1] - 0.1),
                                             ("nmos", 40, Y_N0, "top", "VSS", VSS_RAIL[1] - 0.1)):
            r, ax2 = device(d, kind, w, 8, x, yb, side, (net, net, net), {net: rail})
            xg, yg = r[0][1], r[0][2]
            d.box(M2, xg - 0.1, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, xg + 0.1, yg)
            x = ax2 + 0.35 + GAP
        x = 0.6
        for w in (28, 64):
            r, ax2 = device(d, "pmos", w, 8, x, Y_P0, "bottom", ("VDD", "VDD", "VDD"), {"VDD": VDD_RAIL[0] + 0.1})
            xg, yg = r[0][1], r[0][2]
            d.box(M2, xg - 0.1, yg, xg + 0.1, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
            x = ax2 + 0.35 + GAP
    d.box(NWELL, 0, Y_P0 - 0.31 - 0.6, width, CELL_H - 0.4)
    draw_rails(d, width, width)
    return cell


def core_map():
    """{(x, y): group} for the 28 cells; the other places of the 7 x 5 core are dummies."""
    places = {}
    for group, cells in I_PLACES.items():
        q = "Q" + group[1:]
        for x, y in cells:
            places[(x, y)] = group
            places[(-x, y)] = q
    assert len(places) == 28
    for group in EN_LINES:
        pts = [p for p, g in places.items() if g == group]
        assert sum(p[0] for p in pts) == 0 and sum(p[1] for p in pts) == 0, group
    return places


def build_array(ly):
    unit, cw = build_unit_cell(ly)
    dummy = build_dummy_cell(ly, cw)
    edge_w = 6.0
    edge = build_dummy_cell(ly, edge_w, "gm_edge", with_devices=False)
    top = ly.create_cell("gm_array")
    d = Drawer(ly, top)
    places = core_map()
    cols = 7 + 2           # dummy row cells above and below span the core columns and the edges
    rows = 5 + 2
    x_of = lambda c: edge_w + (c + 3) * cw          # noqa: E731  left edge of core column c
    y_of = lambda r: (r + 3) * CELL_H               # noqa: E731  bottom of core row r (-3 and 3 are dummy rows)
    taps = []
    for r in range(-3, 4):
        top.insert(db.CellInstArray(edge.cell_index(), db.Trans(db.Point(0, um(y_of(r))))))
        top.insert(db.CellInstArray(edge.cell_index(), db.Trans(db.Point(um(x_of(4)), um(y_of(r))))))
        for c in range(-3, 4):
            group = places.get((c, r)) if abs(r) <= 2 else None
            cell = unit if group else dummy
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x_of(c)), um(y_of(r))))))
            if group:
                taps.append((c, r, group))
    width = x_of(4) + edge_w
    height = y_of(4)
    core_cols = [c for c in range(-3, 4) if any(t[0] == c for t in taps)]
    # column lines over every core column that holds cells: enables and outputs from the bars
    # below to the top core row, bias lines from the bottom core row to the bars above, supplies
    # through every row
    for c in core_cols:
        for name, x, w in COLUMN_LINES:
            if name in EN_LINES or name in OUT_ORDER:
                y1, y2 = y_of(-3), y_of(3)
            elif name in ("GN", "GP", "VCN", "VCP"):
                y1, y2 = y_of(-2), y_of(4)
            else:
                y1, y2 = y_of(-3), y_of(4)
            d.box(M4, x_of(c) + x, y1, x_of(c) + x + w, y2)
        # bias and supply taps in every core row; supplies also reach the rails of the dummy rows
        for r in range(-3, 4):
            ox, oy = x_of(c), y_of(r)
            if (c, r) in places:
                for net in ("GN", "GP", "VCN", "VCP"):
                    half = "lower" if net in LOWER else "upper"
                    d.via3(ox + column_line_x(net), oy + track_y(net, half))
                d.via3(ox + column_line_x("VDD"), oy + track_y("VDD", "lower"))
                d.via3(ox + column_line_x("VSS"), oy + track_y("VSS", "upper"))
            for name, x, w in COLUMN_LINES:
                if name not in ("VDD", "VSS"):
                    continue
                a, b = VSS_RAIL if name == "VSS" else VDD_RAIL
                xx = ox + x + w / 2
                for dx in (-0.21, 0.21):
                    yy = oy + (a + b) / 2
                    d.box(VIA2, xx + dx - 0.095, yy - 0.095, xx + dx + 0.095, yy + 0.095)
                    d.box(VIA3, xx + dx - 0.095, yy - 0.095, xx + dx + 0.095, yy + 0.095)
                d.box(M3, xx - 0.5, oy + a, xx + 0.5, oy + b)
    # each cell's enable and output taps: the cell's group picks the lines
    for c, r, group in taps:
        en_line = group
        out_line = OUT_OF_GROUP[group[:3]]
        ox, oy = x_of(c), y_of(r)
        for half in ("lower", "upper"):
            d.via3(ox + column_line_x(en_line), oy + track_y("EN", half))
            d.via3(ox + column_line_x(out_line), oy + track_y("OUT", half))
    # Metal5 bars: supplies and bias along the top dummy row, enables and outputs along the bottom
    # one, with VSS bars at both ends of each bundle for the same reason as the column lines
    pins = {}
    stacks = ((y_of(3) + 1.5, [("VSS", 2.5), ("VDD", 2.5), ("VCP", 1.5), ("VCN", 1.5), ("GP", 1.0), ("GN", 1.0)]),
              (y_of(-3) + 1.2, [("VSS", 1.0)] + [(n, 0.5) for n in EN_LINES] + [("VSS", 1.0)]
               + [(o, 1.0) for o in OUT_ORDER[:2]] + [("VDD", 1.0)] + [(o, 1.0) for o in OUT_ORDER[2:]] + [("VSS", 1.0)]))
    for y, bars in stacks:
        for net, w in bars:
            d.box(M5, edge_w, y, width - edge_w, y + w)
            for c in core_cols:
                for name, x, lw in COLUMN_LINES:
                    if name == net:
                        d.via4_run(x_of(c) + x + lw / 2, y, w)
            pins.setdefault(net, (width / 2, y + w / 2))
            y += w + 0.9
    port = {n: "EN%d" % i for i, n in enumerate(EN_LINES)}
    for net, (x, y) in pins.items():
        d.label(M5, port.get(net, net), x, y)
    return top, width, height


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_array.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top, w, h = build_array(ly)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    print("gm_array: %.1f x %.1f um, written to %s" % (w, h, out))


if __name__ == "__main__":
    main()
