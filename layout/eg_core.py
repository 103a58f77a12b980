# eg_core layout: bipolar array, resistor array and PMOS sources of the bandgap core
import os
import sys

kl = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [kl + "/python", kl + "/python/pycell4klayout-api/source/python"]
import klayout.db as db
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0),
}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4"}
VIA = {1: "Via1", 2: "Via2", 3: "Via3"}

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("eg_core")
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}


# Drawing helpers

def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(metal, x1, x2, y, width=0.4):
    rect(METAL[metal], min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def vline(metal, x, y1, y2, width=0.4):
    rect(METAL[metal], x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)


def via(x, y, lower, upper):
    """A stack of single vias from one metal to another, with a landing pad on every level."""
    x, y = snap(x), snap(y)
    for level in range(lower, upper + 1):
        rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if level < upper:
            rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x1, x2, y):
    """A row of contacts centred on y, spread evenly between x1 and x2."""
    count = max(1, int((x2 - x1 - 0.16) / 0.36) + 1)
    step = (x2 - x1 - 0.16) / max(1, count - 1)
    for n in range(count):
        x = snap(x1 + n * step)
        rect("Cont", x, y - 0.08, x + 0.16, y + 0.08)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def label(metal, x, y, text):
    top.shapes(ly.layer(LAYERS[METAL[metal]][0], 25)).insert(db.DText(text, x, y))


def gate_contact(x, y):
    """Poly pad above a thick-oxide gate whose left edge is at (x, y), contacted up to Metal2."""
    rect("GatPoly", x, y, x + 0.5, y + 0.75)
    rect("Cont", x + 0.17, y + 0.4, x + 0.33, y + 0.56)
    rect("ThickGateOx", x - 0.96, y - 1.0, x + 1.46, y + 1.2)
    via(x + 0.25, y + 0.48, 1, 2)


# Devices

pmos = ly.create_cell("pmos", "SG13_dev", {"w": "10u", "l": "10u", "ng": "1"})
rppd = ly.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "9.4u", "b": "0"})
pmos_hv = ly.create_cell("pmosHV", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": "1"})
nmos_hv = ly.create_cell("nmosHV", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": "1"})
cascode = ly.create_cell("pmos", "SG13_dev", {"w": "96u", "l": "1u", "ng": "6"})
nmos_mirror = ly.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "4u", "ng": "1"})
nmos_follower = ly.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "4u", "ng": "1"})
ptap = ly.create_cell("ptap1", "SG13_dev", {})
ntap = ly.create_cell("ntap1", "SG13_dev", {})

# The DRC deck refuses generated bipolars, so the kit's own npn13G2 cell is copied in.
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


# Floorplan

SPINE = {"X1": 147.0, "X2": 148.5, "VREF": 150.0, "E2": 151.5, "VSS": 153.0}
GATE_X, VDD_X = -4.5, -2.5

RES_X0, RES_Y0 = 2.0, 4.8
SEGMENT_PITCH, ROW_PITCH, COLUMNS, FIRST = 2.0, 19.2, 70, 2

# Neighbouring npn13G2 cells share their substrate rings at this pitch.
UNIT_X, UNIT_Y, GRID = 5.8, 6.21, 20
NPN_X0, NPN_Y0 = 3.35, 85.5
E2_Y, VSS_Y, X1_Y = 80.0, 78.5, 209.0

PMOS_X0, PMOS_Y0, PMOS_PITCH, PMOS_ROW = 0.5, 213.0, 11.6, 16.5

# Cascode group in the free corner right of the bipolar array
D3_X, ND_X = 130.0, 134.5
CASCODE_X, CASCODE_Y = 124.0, 180.0
NMOS_X = 137.0


# Bipolar array

def cluster_net(row, column):
    if row in (0, GRID - 1) or column in (0, GRID - 1):
        return "VSS"
    return "X1" if 7 <= row <= 12 and 7 <= column <= 12 else "E2"


def unit_centre(row, column):
    return NPN_X0 + column * UNIT_X, NPN_Y0 + row * UNIT_Y


for row in range(GRID):
    for column in range(GRID):
        x, y = unit_centre(row, column)
        net = cluster_net(row, column)
        place(npn, x, y)

        # Collector to base, then up to the row's collector line
        rect("Metal1", x + 0.60, y - 1.25, x + 0.925, y + 2.4)
        via(x + 0.765, y + 2.2, 1, 2)
        if net == "VSS":  # dummy: collector and base go to its own emitter
            rect("Metal2", x + 0.565, y + 0.5, x + 0.965, y + 2.4)
        else:
            via(x + 0.765, y + 2.2, 2, 3)
            rect("Metal3", x - 2.6, y + 1.85, x + 2.6, y + 2.55)
            if column + 1 < GRID - 1 and cluster_net(row, column + 1) == net:
                rect("Metal3", x + 2.6, y + 1.85, x + 3.2, y + 2.55)

        # Emitter to the row's VSS line
        via(x - 0.55, y, 2, 3)
        via(x + 0.55, y, 2, 3)

    left, y = unit_centre(row, 0)
    right, _ = unit_centre(row, GRID - 1)
    rect("Metal3", left - 2.9, y - 0.45, right + 2.9, y + 0.45)

# Straps: E2 to the lower channel, X1 to the upper one, VSS at the array's sides
for column in range(GRID):
    x = unit_centre(0, column)[0] - 1.7
    if column in (0, GRID - 1):
        vline(4, x, VSS_Y, unit_centre(GRID - 1, column)[1], 1.0)
        via(x, VSS_Y, 3, 4)
        for row in range(GRID):
            via(x, unit_centre(row, column)[1], 3, 4)
    elif 7 <= column <= 12:
        vline(4, x, unit_centre(7, column)[1] + 2.2, X1_Y, 1.0)
        via(x, X1_Y, 3, 4)
        for row in range(7, 13):
            via(x, unit_centre(row, column)[1] + 2.2, 3, 4)
    else:
        vline(4, x, E2_Y, unit_centre(GRID - 2, column)[1] + 2.2, 1.0)
        via(x, E2_Y, 3, 4)
        for row in range(1, GRID - 1):
            via(x, unit_centre(row, column)[1] + 2.2, 3, 4)

hline(3, unit_centre(0, 1)[0] - 1.7, SPINE["E2"], E2_Y, 0.6)
hline(3, unit_centre(0, 0)[0] - 1.7, SPINE["VSS"], VSS_Y, 0.6)
hline(3, unit_centre(0, 7)[0] - 1.7, SPINE["X1"], X1_Y, 0.6)
via(SPINE["E2"], E2_Y, 3, 4)
via(SPINE["VSS"], VSS_Y, 3, 4)
via(SPINE["X1"], X1_Y, 3, 4)

# Substrate contacts on the outer ring of the array, tied to the VSS straps
x1, y1 = unit_centre(0, 0)
x2, y2 = unit_centre(GRID - 1, GRID - 1)
x1, y1, x2, y2 = x1 - 2.9, y1 - 2.88, x2 + 2.9, y2 + 3.33
for y in (y1, y2):
    contacts(x1 + 0.3, x2 - 0.3, y)
    hline(1, x1, x2, y, 0.3)
for x in (x1, x2):
    for n in range(int((y2 - y1 - 0.6) / 0.5)):
        rect("Cont", x - 0.08, y1 + 0.3 + n * 0.5, x + 0.08, y1 + 0.46 + n * 0.5)
    vline(1, x, y1, y2, 0.3)
for column in (0, GRID - 1):
    via(unit_centre(0, column)[0] - 1.7, y1, 1, 4)


# Resistor array

def interleave(counts):
    """Unit order that spreads every resistor evenly along the array."""
    total, placed, order = sum(counts.values()), dict.fromkeys(counts, 0), []
    for n in range(total):
        name = max(counts, key=lambda key: (n + 1) * counts[key] / total - placed[key])
        placed[name] += 1
        order.append(name)
    return order


# R4 is 47 units in series with 0.6 of a unit, whose four segments sit at the VREF end of the first row
RESISTORS = {"R3A": 99, "R3B": 99, "R4": 47 + 4, "R1": 12}
TRACK = {"R1": 0, "R3A": 1, "R3B": 2, "R4": 3, "VSS": 4, "middle": 5}
ENDS = {"R1": ("X2", "E2"), "R3A": ("X1", "VSS"), "R3B": ("X2", "VSS"), "R4": ("VREF", "VSS")}
order = interleave(RESISTORS)
bounds = [round(row * len(order) / 4) for row in range(5)]
row_units = [order[a:b] for a, b in zip(bounds, bounds[1:])]


def row_origin(row):
    return RES_Y0 + (len(row_units) - 1 - row) * ROW_PITCH


def track_y(row, side, name):
    y = row_origin(row)
    return y + 10.5 + 0.8 * TRACK[name] if side == "top" else y - 1.1 - 0.8 * TRACK[name]


def segment_x(column):
    return RES_X0 + column * SEGMENT_PITCH


def edge_x(edge, name):
    if edge == "left":
        return segment_x(0) - 1.5 - 0.8 * TRACK[name]
    return segment_x(COLUMNS - 1) + 2.0 + 0.8 * TRACK[name]


def head(row, column, side, name):
    """Metal1 from one head of a segment to its track, and the via onto it."""
    x, y = segment_x(column) + 0.5, row_origin(row)
    head_y = y + 9.68 if side == "top" else y - 0.28
    rect("Metal1", x - 0.15, head_y, x + 0.15, track_y(row, side, name))
    via(x, track_y(row, side, name), 1, 2)


FLIP = {"top": "bottom", "bottom": "top"}
ends = {}
for row, units in enumerate(row_units):
    for column in range(COLUMNS):
        place(rppd, segment_x(column), row_origin(row))
        if not FIRST <= column < FIRST + len(units):
            head(row, column, "top", "VSS")
            head(row, column, "bottom", "VSS")
    for side in ("top", "bottom"):
        hline(2, segment_x(0) + 0.5, SPINE["VSS"], track_y(row, side, "VSS"))
        via(SPINE["VSS"], track_y(row, side, "VSS"), 2, 4)

    # A chain enters at the top of its first segment and its joins alternate between bottom and top, so the
    # joins that share a track never overlap. Rows run right to left and left to right in turn.
    leftward = row % 2 == 0
    for name in RESISTORS:
        chain = [FIRST + n for n, unit in enumerate(units) if unit == name]
        chain = chain[::-1] if leftward else chain
        side = "top"
        if row == 0 and name == "R4":  # the 0.6 of a unit comes first
            network, chain = chain[:4], chain[4:]
            side = "bottom"
        head(row, chain[0], side, name)
        for a, b in zip(chain, chain[1:]):
            side = FLIP[side]
            head(row, a, side, name)
            head(row, b, side, name)
            hline(2, segment_x(a) + 0.5, segment_x(b) + 0.5, track_y(row, side, name))
        head(row, chain[-1], FLIP[side], name)
        ends[row, name] = chain[0], chain[-1], FLIP[side], "left" if leftward else "right"

# R4's 0.6 of a unit, a segment in parallel with a segment and a pair. The series segment takes VREF on the
# bottom track and the single one on the top track. The series segment and the pair meet on an extra track
# above the row, and the single one and the pair join the chain on the bottom track.
series, single, *pair = network
for column in network:
    head(0, column, "top", "middle" if column != single else "R4")
    head(0, column, "bottom", "R4")
hline(2, segment_x(series) + 0.5, SPINE["VREF"], track_y(0, "bottom", "R4"))
via(SPINE["VREF"], track_y(0, "bottom", "R4"), 2, 4)
hline(2, segment_x(single) + 0.5, SPINE["VREF"], track_y(0, "top", "R4"))
via(SPINE["VREF"], track_y(0, "top", "R4"), 2, 4)
hline(2, segment_x(series) + 0.5, segment_x(pair[-1]) + 0.5, track_y(0, "top", "middle"))
hline(2, segment_x(single) + 0.5, segment_x(ends[0, "R4"][0]) + 0.5, track_y(0, "bottom", "R4"))

# Chain ends: the first row's to its net, the rest linked row to row at the sides
for name in RESISTORS:
    for row in range(len(row_units)):
        start, end, end_side, end_edge = ends[row, name]
        if row == 0 and name != "R4":
            hline(2, segment_x(start) + 0.5, SPINE[ENDS[name][0]], track_y(row, "top", name))
            via(SPINE[ENDS[name][0]], track_y(row, "top", name), 2, 4)
        if row == len(row_units) - 1:
            hline(2, segment_x(end) + 0.5, SPINE[ENDS[name][1]], track_y(row, end_side, name))
            via(SPINE[ENDS[name][1]], track_y(row, end_side, name), 2, 4)
            continue
        following = ends[row + 1, name][0]
        x = edge_x(end_edge, name)
        upper, lower = track_y(row, end_side, name), track_y(row + 1, "top", name)
        hline(2, segment_x(end) + 0.5, x, upper)
        hline(2, segment_x(following) + 0.5, x, lower)
        via(x, upper, 2, 3)
        via(x, lower, 2, 3)
        vline(3, x, upper, lower)


# PMOS sources

PATTERN = ["ABCABCAB", "CABCABCA", "BCABCABC"]
DRAIN = {"A": "X1", "B": "X2", "C": "D3", "E": "ND"}
DRAIN_TRACK = {"X1": 11.5, "X2": 12.3, "D3": 13.1, "ND": 13.9}
GATE_TRACK = 10.46
COUNT = len(PATTERN[0]) + 2

# M4, the follower's bias, sits past the dummy at the end of the first row.
for row, pattern in enumerate(PATTERN):
    y = PMOS_Y0 + row * PMOS_ROW
    kinds = "D" + pattern + "D" + ("E" if row == 0 else "")
    right = PMOS_X0 + (len(kinds) - 1) * PMOS_PITCH + 10.68
    for n, kind in enumerate(kinds):
        x = PMOS_X0 + n * PMOS_PITCH
        place(pmos, x, y)

        # Gate pad across the middle of the 10 um gate
        rect("GatPoly", x + 2.0, y + 10.0, x + 8.68, y + 10.85)
        contacts(x + 2.4, x + 8.2, y + 10.46)
        rect("Metal1", x + 2.3, y + 10.28, x + 8.4, y + 10.64)

        # Source down to the n-well tap
        rect("Metal1", x + 0.07, y - 0.9, x + 0.23, y + 0.1)
        if kind == "D":  # dummy: gate and drain on the VDD rail too
            rect("Metal1", x + 10.45, y - 0.9, x + 10.61, y + 10.64)
            rect("Metal1", x + 8.4, y + 10.28, x + 10.61, y + 10.64)
            continue
        for xg in (3.0, 5.34, 7.7):
            via(x + xg, y + GATE_TRACK, 1, 2)
        net = DRAIN[kind]
        rect("Metal1", x + 10.38, y + 9.9, x + 10.68, y + DRAIN_TRACK[net])
        via(x + 10.53, y + DRAIN_TRACK[net], 1, 2)

    # N-well tap and VDD rail
    rect("Activ", PMOS_X0 - 0.5, y - 1.4, right, y - 0.8)
    contacts(PMOS_X0 - 0.3, right - 0.2, y - 1.1)
    rect("Metal1", VDD_X - 0.2, y - 1.45, right, y - 0.75)
    via(VDD_X, y - 1.1, 1, 4)

    hline(2, GATE_X, right - 2.3, y + GATE_TRACK)
    via(GATE_X, y + GATE_TRACK, 2, 4)
    for net in ("X1", "X2"):
        hline(2, PMOS_X0 + 10.53, SPINE[net], y + DRAIN_TRACK[net])
        via(SPINE[net], y + DRAIN_TRACK[net], 2, 4)
    hline(2, PMOS_X0 + 10.53, D3_X, y + DRAIN_TRACK["D3"])
    via(D3_X, y + DRAIN_TRACK["D3"], 2, 4)
    if row == 0:
        hline(2, right - 0.15, ND_X, y + DRAIN_TRACK["ND"])
        via(ND_X, y + DRAIN_TRACK["ND"], 2, 4)
        # VDD rail carried on to the follower's drain
        rect("Metal1", right, y - 1.45, NMOS_X + 5.0, y - 0.75)

rect("NWell", -14.5, PMOS_Y0 - 2.2, PMOS_X0 + COUNT * PMOS_PITCH + 12.0,
     PMOS_Y0 + (len(PATTERN) - 1) * PMOS_ROW + 11.5)


# Power-down switches

# GATE pull-up, in the sources' n-well
x, y = -11.0, PMOS_Y0 + 20.0
place(pmos_hv, x, y)
gate_contact(x + 0.34, y + 1.0)
label(2, x + 0.59, y + 1.48, "EN")
rect("Metal1", x + 0.0, y - 0.6, x + 0.3, y + 0.1)
via(x + 0.15, y - 0.4, 1, 2)
hline(2, x + 0.15, VDD_X, y - 0.4)
via(VDD_X, y - 0.4, 2, 4)
rect("Metal1", x + 0.88, y - 1.3, x + 1.18, y + 0.1)
via(x + 1.03, y - 1.1, 1, 2)
hline(2, x + 1.03, GATE_X, y - 1.1)
via(GATE_X, y - 1.1, 2, 4)

rect("Metal2", x - 3.0, y + 1.28, x - 1.5, y + 1.68)
label(2, x - 2.25, y + 1.48, "ENB")

# VREF clamp, beside the spine with its own substrate tap. Its two Metal2 feeds cross the spine between the
# tracks of two resistor rows, which also run out to the spine on Metal2.
x, y = 157.0, 48.0
place(nmos_hv, x, y)
gate_contact(x + 0.34, y + 1.0)
label(2, x + 0.59, y + 1.48, "CLAMP")
rect("Metal1", x + 0.0, y - 2.1, x + 0.3, y + 0.1)
via(x + 0.15, y - 0.4, 1, 2)
hline(2, x + 0.15, SPINE["VSS"], y - 0.4)
via(SPINE["VSS"], y - 0.4, 2, 4)
place(ptap, x - 0.24, y - 2.7)
rect("Metal1", x + 0.88, y - 1.3, x + 1.18, y + 0.1)
via(x + 1.03, y - 1.1, 1, 2)
hline(2, x + 1.03, SPINE["VREF"], y - 1.1)
via(SPINE["VREF"], y - 1.1, 2, 4)


# M3 cascode and its bias

def nmos_gate(x, y):
    """Poly pad above an NMOS gate whose active ends at y, contacted on Metal1."""
    rect("GatPoly", x + 0.34, y, x + 4.34, y + 0.8)
    contacts(x + 0.8, x + 3.9, y + 0.48)
    rect("Metal1", x + 0.6, y + 0.28, x + 4.0, y + 0.68)


# Cascode in its own n-well, tied to its source D3. Sources on the outer strips and every
# other one, drains between them.
x, y = CASCODE_X, CASCODE_Y
place(cascode, x, y)
strips = [x + 0.07 + 1.38 * n for n in range(7)]
rect("GatPoly", x + 0.34, y + 16.18, x + 8.24, y + 17.0)
contacts(x + 0.6, x + 8.0, y + 16.62)
rect("Metal1", x + 0.5, y + 16.42, NMOS_X + 0.23, y + 16.82)
for n, sx in enumerate(strips):
    if n % 2 == 0:
        rect("Metal1", sx, y - 1.2, sx + 0.16, y)
    else:
        via(sx + 0.08, y + 8.0, 1, 2)
rect("Metal1", strips[0], y - 1.2, strips[-1] + 0.16, y - 0.8)
via(D3_X, y - 1.0, 1, 4)
hline(2, strips[1] + 0.08, SPINE["VREF"], y + 8.0)
via(SPINE["VREF"], y + 8.0, 2, 4)
place(ntap, x - 2.2, y + 7.6)
rect("Metal1", x - 2.0, y + 7.8, strips[0] + 0.16, y + 8.2)
rect("NWell", x - 2.5, y - 0.31, x + 8.89, y + 16.31)

# Follower MN over the mirror MS, MD: CG on the left strips, VDD and VSS on the right
follower_y, sink_y, diode_y = y + 13.0, y + 8.0, y + 3.0
place(nmos_follower, NMOS_X, follower_y)
place(nmos_mirror, NMOS_X, sink_y)
place(nmos_mirror, NMOS_X, diode_y)
nmos_gate(NMOS_X, follower_y + 1.0)
nmos_gate(NMOS_X, sink_y + 2.0)
nmos_gate(NMOS_X, diode_y + 2.0)

rect("Metal1", NMOS_X + 0.07, sink_y, NMOS_X + 0.23, y + 16.82)

via(ND_X, diode_y + 1.5, 1, 4)
rect("Metal1", ND_X, diode_y + 1.3, NMOS_X + 0.23, diode_y + 1.7)
rect("Metal1", NMOS_X + 0.07, diode_y + 1.3, NMOS_X + 0.8, diode_y + 2.68)
via(ND_X, sink_y + 2.48, 2, 4)
via(NMOS_X + 2.3, sink_y + 2.48, 1, 2)
hline(2, ND_X, NMOS_X + 2.3, sink_y + 2.48)

rect("Metal1", NMOS_X + 4.45, diode_y, NMOS_X + 4.61, sink_y + 2.0)
place(ptap, NMOS_X + 5.5, sink_y - 1.9)
rect("Metal1", NMOS_X + 4.45, sink_y - 1.7, NMOS_X + 5.9, sink_y - 1.3)
via(NMOS_X + 4.53, sink_y - 1.5, 1, 2)
hline(2, NMOS_X + 4.53, SPINE["VSS"], sink_y - 1.5)
via(SPINE["VSS"], sink_y - 1.5, 2, 4)

via(NMOS_X + 2.3, follower_y + 1.48, 1, 3)
hline(3, NMOS_X + 2.3, SPINE["X1"], follower_y + 1.48)
via(SPINE["X1"], follower_y + 1.48, 3, 4)
via(NMOS_X + 4.53, follower_y + 0.5, 1, 2)
vline(2, NMOS_X + 4.53, follower_y + 0.5, PMOS_Y0 - 1.1)
via(NMOS_X + 4.53, PMOS_Y0 - 1.1, 1, 2)


# Vertical nets and ports

bottom = track_y(len(row_units) - 1, "bottom", "VSS")
upper = PMOS_Y0 + (len(PATTERN) - 1) * PMOS_ROW + max(DRAIN_TRACK.values())
for net in ("X1", "X2"):
    vline(4, SPINE[net], bottom, upper, 0.8)
vline(4, SPINE["VREF"], bottom, CASCODE_Y + 8.0, 0.8)
vline(4, SPINE["E2"], bottom, E2_Y, 0.8)
vline(4, SPINE["VSS"], bottom, CASCODE_Y + 6.5, 0.8)
vline(4, D3_X, CASCODE_Y - 1.0, upper)
vline(4, ND_X, CASCODE_Y + 4.5, PMOS_Y0 + DRAIN_TRACK["ND"])
vline(4, GATE_X, PMOS_Y0 + GATE_TRACK, upper, 0.8)
vline(4, VDD_X, PMOS_Y0 - 1.1, upper, 0.8)

for net in ("X1", "X2", "VREF"):
    label(4, SPINE[net], 100.0, net)
label(4, SPINE["VSS"], 30.0, "VSS")
label(4, GATE_X, PMOS_Y0 + 30.0, "GATE")
label(4, VDD_X, PMOS_Y0 + 30.0, "VDD")


# Output

if __name__ == "__main__":
    gds = sys.argv[1]
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    ly.write(gds)
    if "--png" in sys.argv:
        import klayout.lay as lay
        png = sys.argv[sys.argv.index("--png") + 1]
        view = lay.LayoutView()
        view.load_layout(gds)
        view.load_layer_props(os.path.join(kl, "tech/sg13g2.lyp"))
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        box = top.dbbox()
        view.save_image(png, int(500 * box.width() / box.height()), 500)
