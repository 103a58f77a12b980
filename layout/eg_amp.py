# eg_amp layout: usage eg_amp.py OUT.gds [--png PICTURE.png]
import os
import sys
from collections import defaultdict, namedtuple

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import klayout.db as db
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # registers SG13_dev

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("eg_amp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


# drawing primitives

def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(name, y, x1, x2, width=0.4):
    box(name, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def vwire(name, x, y1, y2, width=0.4):
    box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(x, y, low, high):
    for level in range(low, high):
        square(f"V{level}", x, y, 0.19)
    for level in range(low, high + 1):
        square(f"M{level}", x, y, 0.4)


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("M1", x, y, 0.32)


def label(name, text, x, y):
    number = LAYERS[name][0]
    pin = ly.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.shapes(pin).insert(db.DText(text, x, y))
    top.shapes(ly.layer(number, 25)).insert(db.DText(text, x, y))


# kit devices

Device = namedtuple("Device", "gates strips left right bottom top")
variants = {}


def merged(cell, spec):
    region = db.Region()
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        if (info.layer, info.datatype) == spec:
            region += db.Region(cell.begin_shapes_rec(index))
    boxes = [polygon.bbox().to_dtype(ly.dbu) for polygon in region.merged().each()]
    return sorted(boxes, key=lambda b: b.left)


def device(kind, x, y, right_edge=False, **params):
    """Place a kit PCell with its diffusion's lower left corner (or lower right) at x, y."""
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(kind, "SG13_dev", params)
    cell = variants[key]
    active = (merged(cell, LAYERS["Activ"]) or [db.DBox(0, 0, 0, 0)])[0]
    if right_edge:
        x -= active.right
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    gates = [(b.left + x, b.right + x) for b in merged(cell, LAYERS["GatPoly"])]
    strips = [b.center().x + x for b in merged(cell, LAYERS["M1"])]
    return Device(gates, strips, active.left + x, active.right + x, active.bottom + y, active.top + y)


# gates leave the diffusion on one side (step -1 down, +1 up); contacts sit 0.6 um out

def heads(gates, edge, step):
    for x1, x2 in gates:
        box("GatPoly", x1, edge, x2, edge + 0.9 * step)


def bar(gates, edge, step):
    box("GatPoly", gates[0][0] - 0.4, edge + 0.3 * step, gates[-1][1] + 0.4, edge + 0.9 * step)


def strip(x, y1, y2):
    vwire("M1", x, y1, y2, 0.3)


# buses are horizontal Metal2, drawn at the end across every point that lands on them
bus_points = defaultdict(list)


def land(net, y, x, low=1):
    via(x, y, low, low + 1)
    bus_points[net, y].append(x)


def drop(x, edge, net, y):
    strip(x, edge, y)
    land(net, y, x)


def dummy(kind, x, y, w, l, step, tap_y, right_edge=False):
    """A finger with gate, source and drain all on the tap's net."""
    finger = device(kind, x, y, right_edge, w=w, l=l, ng="1")
    edge = finger.top if step > 0 else finger.bottom
    heads(finger.gates, edge, step)
    gate_x = sum(finger.gates[0]) / 2
    poly_contact(gate_x, edge + 0.6 * step)
    hwire("M1", edge + 0.6 * step, finger.strips[0], finger.strips[-1], 0.32)
    reach = [edge + 0.6 * step, (finger.bottom + finger.top) / 2, tap_y]
    for x_strip in finger.strips:
        strip(x_strip, min(reach), max(reach))
    return finger


# floorplan (um): bias devices have their diffusion tops at y = 0, the input pair
# sits above them, the PMOS load above that and the MIM capacitor on the right

TAP_LOW, TAP_MID, TAP_TOP = 3.9, 40.9, 57.1
BIAS_BUS = {"TD": 1.0, "NB": 1.8, "VDD": 2.6, "TAIL": 2.6}
PAIR_BUS_LOW = {"OUT": 5.4, "DIODE": 6.2, "TAIL": 7.0}
GATE_BUS = {"INP": 22.1, "INN": 22.9}
PAIR_BUS_HIGH = {"TAIL": 38.0, "DIODE": 38.8, "OUT": 39.6}
LOAD_BUS = {"OUT": 42.8, "DIODE": 43.6}
RISER = {"TAIL": 54.0, "DIODE": 55.0, "OUT": 56.0}
RAIL = {"VSS": -15.0, "VDD": -16.0}
EDGE_LEFT, EDGE_RIGHT = -17.0, 66.0
FINGER_GAP = 0.4

# substrate and well taps
device("ptap1", -15.4, TAP_LOW - 0.5, w="79.6u", l="1u")
device("ptap1", -15.4, TAP_MID - 0.5, w="68.7u", l="1u")
device("ntap1", -11.08, TAP_TOP - 0.5, w="64u", l="1u")
box("NWell", -11.6, 42.2, 53.4, 58.1)
box("pSD", -11.3, 44.9, 53.1, 55.5)


# input pair: a cross-quad of 12.5 um fingers, MN1 on INP and MN2 on INN.
# Each row lists its gates, then its source and drain strips from left to right.
PAIR_ROWS = [
    (8.0, "INP INN INN INP", "DIODE TAIL OUT TAIL DIODE"),
    (24.5, "INN INP INP INN", "OUT TAIL DIODE TAIL OUT"),
]
for row, (y, gate_nets, strip_nets) in enumerate(PAIR_ROWS):
    quad = device("nmos", 0, y, w="50u", l="10u", ng="4")
    inward = 1 if row == 0 else -1
    gate_edge = quad.top if row == 0 else quad.bottom
    tap = TAP_LOW if row == 0 else TAP_MID
    bus = PAIR_BUS_LOW if row == 0 else PAIR_BUS_HIGH
    dummy("nmos", quad.left - FINGER_GAP, y, "12.5u", "10u", -inward, tap, right_edge=True)
    dummy("nmos", quad.right + FINGER_GAP, y, "12.5u", "10u", -inward, tap)

    # The two rows take their gate contacts at different points along the
    # finger, so the Metal1 drops of facing fingers never meet.
    heads(quad.gates, gate_edge, inward)
    for (x1, x2), net in zip(quad.gates, gate_nets.split()):
        x = x1 + (3.0 if row == 0 else 7.0)
        poly_contact(x, gate_edge + 0.6 * inward)
        drop(x, gate_edge + 0.6 * inward, net, GATE_BUS[net])
    for x, net in zip(quad.strips, strip_nets.split()):
        drop(x, (quad.bottom + quad.top) / 2, net, bus[net])


# PMOS load: MP1 MP2 MP2 MP1 with every gate on DIODE, one dummy each side
LOAD_Y = 45.2
load = device("pmos", 0, LOAD_Y, w="40u", l="10u", ng="4")
dummy("pmos", load.left - FINGER_GAP, LOAD_Y, "10u", "10u", 1, TAP_TOP, right_edge=True)
dummy("pmos", load.right + FINGER_GAP, LOAD_Y, "10u", "10u", 1, TAP_TOP)
heads(load.gates, load.bottom, -1)
bar(load.gates, load.bottom, -1)
for x, net in zip(load.strips, "DIODE VDD OUT VDD DIODE".split()):
    if net == "VDD":
        strip(x, load.bottom, TAP_TOP)
    else:
        drop(x, load.top, net, LOAD_BUS[net])
    if net == "DIODE":
        poly_contact(x, load.bottom - 0.6)


# bias leg source MB, in its own well with a tap underneath
mb = device("pmos", -11.2, -10.0, w="20u", l="10u", ng="2")
device("ntap1", -12.0, -12.2, w="22u", l="1u")
box("NWell", -12.4, -12.6, 10.2, 0.4)
box("M1", -16.2, -11.9, -11.0, -11.5)
via(RAIL["VDD"], -11.7, 1, 3)
for x, net in zip(mb.strips, "NB VDD NB".split()):
    drop(x, mb.bottom, net, BIAS_BUS[net])
heads(mb.gates, mb.bottom, -1)
bar(mb.gates, mb.bottom, -1)
bias_x = sum(mb.gates[0]) / 2
poly_contact(bias_x, mb.bottom - 0.6)
land("BIAS", mb.bottom - 0.6, bias_x)
bus_points["BIAS", mb.bottom - 0.6].append(EDGE_LEFT)

# diode MND between the tail copies MT[1] and MT[0], with dummies; all gates on NB
left = dummy("nmos", 11.5, -4.0, "4u", "8u", -1, TAP_LOW)
mirror = []
for index in range(3):
    mirror.append(device("nmos", left.right + FINGER_GAP, -4.0, w="4u", l="8u", ng="1"))
    left = mirror[-1]
dummy("nmos", left.right + FINGER_GAP, -4.0, "4u", "8u", -1, TAP_LOW)
gates = [gate for finger in mirror for gate in finger.gates]
heads(gates, -4.0, -1)
bar(gates, -4.0, -1)
for finger, nets in zip(mirror, ["TD VSS", "VSS NB", "VSS TD"]):
    for x, net in zip(finger.strips, nets.split()):
        if net == "VSS":
            strip(x, finger.bottom, TAP_LOW)
        else:
            drop(x, finger.bottom, net, BIAS_BUS[net])
diode_x = mirror[1].strips[1]
strip(diode_x, -4.0, -4.6)
poly_contact(diode_x, -4.6)

# tail switch MST and bias cut-off MOFF
mst = device("nmos", 58.0, -2.0, w="2u", l="2u", ng="1")
moff = device("nmosHV", 62.5, -1.0, w="1u", l="0.5u", ng="1")
for finger, nets in [(mst, "TD TAIL"), (moff, "NB VSS")]:
    for x, net in zip(finger.strips, nets.split()):
        if net == "VSS":
            strip(x, finger.bottom, TAP_LOW)
        else:
            drop(x, finger.bottom, net, BIAS_BUS[net])
for finger, net in [(mst, "EN"), (moff, "ENB")]:
    heads(finger.gates, finger.bottom, -1)
    x = sum(finger.gates[0]) / 2
    poly_contact(x, finger.bottom - 0.6)
    land(net, finger.bottom - 0.6, x)
    bus_points[net, finger.bottom - 0.6].append(EDGE_RIGHT)


# compensation capacitor, bottom plate on VDD and top plate on OUT
cap_x, cap_y = 58.6, 27.0
device("cmim", cap_x, cap_y, w="30u", l="30u")
box("M1", RAIL["VDD"] - 0.2, TAP_TOP - 0.2, cap_x + 11.6, TAP_TOP + 0.2)
via(cap_x + 11.4, TAP_TOP, 1, 5)
feed_x, feed_y = RISER["OUT"], 41.2
via(feed_x, feed_y, 3, 5)
square("M5", feed_x, feed_y, 0.7)
square("TV1", feed_x, feed_y, 0.42)
box("TM1", feed_x - 0.8, feed_y - 1.0, cap_x + 1.4, feed_y + 1.0)


# risers and rails in Metal3
for net, x in RISER.items():
    heights = [y for (bus_net, y) in list(bus_points) if bus_net == net]
    vwire("M3", x, min(heights), max(heights))
    for y in heights:
        land(net, y, x, low=2)
vwire("M3", RAIL["VSS"], TAP_LOW, TAP_MID)
via(RAIL["VSS"], TAP_LOW, 1, 3)
via(RAIL["VSS"], TAP_MID, 1, 3)
vwire("M3", RAIL["VDD"], -11.7, TAP_TOP)
via(RAIL["VDD"], TAP_TOP, 1, 3)
land("VDD", BIAS_BUS["VDD"], RAIL["VDD"], low=2)
for net in GATE_BUS:
    bus_points[net, GATE_BUS[net]].append(EDGE_LEFT)

for (net, y), xs in bus_points.items():
    hwire("M2", y, min(xs), max(xs))


# ports
for net in ("INP", "INN"):
    label("M2", net, EDGE_LEFT, GATE_BUS[net])
label("M2", "BIAS", EDGE_LEFT, mb.bottom - 0.6)
label("M2", "EN", EDGE_RIGHT, mst.bottom - 0.6)
label("M2", "ENB", EDGE_RIGHT, moff.bottom - 0.6)
label("M3", "VDD", RAIL["VDD"], 30.0)
label("M3", "VSS", RAIL["VSS"], 30.0)
label("M3", "OUT", RISER["OUT"], 30.0)


# output
gds = sys.argv[1]
os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
ly.write(gds, options)

if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 640, 420)
