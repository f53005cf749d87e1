import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/error_amp.gds"
PICTURE = sys.argv[2] if len(sys.argv) > 2 else None

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "mim": (36, 0), "polyres": (128, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

PORTS = ["col", "out", "track", "code0", "code1", "code2", "code3", "code4", "half", "run", "tm",
         "nbias", "pbias", "ncas", "pcas", "ndac", "vdd", "vss"]

PITCH = 0.5  # M2 tracks and M3 lanes
GAP = 0.8    # between devices in a row

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("error_amp")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, net, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(net, snap(x), snap(y)))


# VIAS AND WIRES

def via1(x, y):
    square("v1", x, y, 0.19)
    rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("m2", x - 0.145, y - 0.12, x + 0.145, y + 0.12)


def via2(x, y):
    square("v2", x, y, 0.19)
    rect("m2", x - 0.145, y - 0.12, x + 0.145, y + 0.12)
    rect("m3", x - 0.12, y - 0.145, x + 0.12, y + 0.145)


def stack(x, y, upto):
    """Vias from an M2 track up to Metal4 or Metal5 at one point."""
    via2(x, y)
    square("m3", x, y, 0.4)
    square("v3", x, y, 0.19)
    square("m4", x, y, 0.4)
    if upto == "m5":
        square("v4", x, y, 0.19)
        square("m5", x, y, 0.6)


def contact(x, y):
    """Poly pad with one contact and its Metal1."""
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    rect("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


class Channel:
    """Horizontal M2 tracks between two rows, one for each net and side."""

    def __init__(self, upper, lower):
        self.upper, self.lower = upper, lower
        self.y, self.span = {}, {}

    @property
    def tracks(self):
        return [(net, "upper") for net in self.upper] + [(net, "lower") for net in self.lower]

    def place(self, top_y):
        for index, key in enumerate(self.tracks):
            self.y[key] = top_y - 0.6 - PITCH * index
        return top_y - 1.2 - PITCH * (len(self.tracks) - 1)

    def reach(self, net, side, x):
        low, high = self.span.get((net, side), (x, x))
        self.span[net, side] = (min(low, x), max(high, x))
        return self.y[net, side]

    def draw(self):
        for key, (low, high) in self.span.items():
            y = self.y[key]
            rect("m2", low - 0.3, y - 0.12, high + 0.3, y + 0.12)


def drop(x, y_from, channel, net, side):
    """Metal1 from a terminal at (x, y_from) to the net's track, with its via."""
    y = channel.reach(net, side, x)
    rect("m1", x - 0.08, y_from, x + 0.08, y)
    via1(x, y)


# DEVICES

class Device:
    def __init__(self, kind, params, x, y, rotation=0, anchor="activ"):
        cell = layout.create_cell(kind, "SG13_dev", params)
        # Merged, since the PCells draw some pins on the drawing layers too.
        shapes = lambda layer: sorted(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged().each(),
                                      key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        turn = db.DTrans(rotation, False, 0, 0)
        area = turn * db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[anchor]))).bbox().to_dtype(layout.dbu)
        place = db.DTrans(rotation, False, x - area.left, y - area.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        moved = lambda polygon: place * polygon.bbox().to_dtype(layout.dbu)
        self.columns = [moved(p) for p in shapes("m1")]
        self.gates = [moved(p) for p in shapes("poly")]
        self.active = place * db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[anchor]))).bbox().to_dtype(layout.dbu)
        self.box = place * cell.dbbox()


def mos(kind, finger, length, nets, gates, x, y, gates_up, sd_channel, gate_channel):
    """One PCell of len(gates) fingers, its active's bottom at y, every terminal dropped to its track."""
    count = len(gates)
    params = {"w": f"{finger * count:g}u", "l": f"{length:g}u", "ng": str(count)}
    device = Device(kind, params, x, y)
    for column, net in zip(device.columns, nets):
        if net:
            y_from = column.bottom if gates_up else column.top
            drop(column.center().x, y_from, sd_channel, net, "upper" if gates_up else "lower")
    for gate, net in zip(device.gates, gates):
        xc = gate.center().x
        yc = device.active.top + 0.4 if gates_up else device.active.bottom - 0.4
        rect("poly", gate.left, gate.top if gates_up else gate.bottom, gate.right, yc)
        contact(xc, yc)
        drop(xc, yc, gate_channel, net, "lower" if gates_up else "upper")
    return device


def tap(kind, net, x, y, height, down, channel):
    """A substrate or well tie: active with a column of contacts."""
    rect("activ", x, y, x + 0.5, y + height)
    if kind == "p":
        rect("psd", x - 0.1, y - 0.1, x + 0.6, y + height + 0.1)
    for index in range(int((height - 0.14 + 0.18) / 0.34)):
        square("cont", x + 0.25, y + 0.15 + index * 0.34, 0.16)
    rect("m1", x + 0.17, y, x + 0.33, y + height)
    drop(x + 0.25, y if down else y + height, channel, net, "upper" if down else "lower")
    return db.DBox(x, y, x + 0.5, y + height)


def row(entries, x, y, gates_up, sd_channel, gate_channel, height):
    """Place a row's entries from left to right; returns {name: Device or tap box} and the right end."""
    placed = {}
    for entry in entries:
        name, kind = entry[0], entry[1]
        if kind in ("ptap", "ntap"):
            box = tap(kind[0], entry[2], x, y if gates_up else y - height, height, gates_up, sd_channel)
            placed[name] = box
            x = box.right + GAP
            continue
        _, _, finger, length, nets, gates = entry
        bottom = y if gates_up else y - max(finger, 0.3)
        device = mos(kind, finger, length, nets, gates, x, bottom, gates_up, sd_channel, gate_channel)
        placed[name] = device
        x = device.active.right + GAP
    return placed, x


def cover(layer, items, margin):
    boxes = [item.box if isinstance(item, Device) else item for item in items]
    box = boxes[0]
    for one in boxes[1:]:
        box = box + one
    rect(layer, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    return box


# CHANNELS
# Each channel has an upper set of tracks for the row above and a lower set for the row below, so no
# two drops from opposite rows can meet. A net with tracks in several places is joined by a lane.
# Nets that move in the loop (out, o1, o1r, mir, the folding nodes, n1) get a quiet net or an empty
# slot (None) beside them: 35 fF between out and o1r cost the loop 100 degrees. They also take the
# tracks nearest their own row, because long drops beside vdd and vss loaded out with 20 fF.

C0 = Channel(["out", None, "n1", None, "vss"],
             ["vdd", "nsink", "ds", None, "runb", "nr", "preset", "top1", "presetb", "top2", "vb", "c0b", "c1b", "c2b", "c3b", "c4b",
              "hb", "tail", None, "aw", None, "o1r", None, "mir", None, "o1", None, "out"])
C1 = Channel(["o1", "pbias", "mir", "pcas", None, "o1r", None, "aw", None, "run", "tm", "preset", "presetb",
              "code0", "code1", "code2", "code3", "code4", "half"],
             [None, "col", "vss", "fold1", "runb", "n1", None, "x2", None, "track"])
C2 = Channel(["fold1", None, "fold2", None, "tail", None, "o1", None, "n1", None, "o1r", None, "o1s", None,
              "track", None, "x2"],
             ["vss", "nsink", "ds", None, "col", None, None, "track", None, "x2", None, "o1r", None, "vb", None, "aw", None, "o1", None,
              "mir", None, "fold2", None, "fold1", None, "out"])
C3 = Channel(["nsink", "nbias", "ncas", "fold1", "vss", "runb", "ds", "vb"],
             ["run", "runb", "tm", "preset", "code0", "code1", "code2", "code3", "code4", "half",
              "c0b", "c1b", "c2b", "c3b", "c4b", "hb"])
C4 = Channel(["fold1", "vss", "fold2", "runb", "o1", "vb", "preset", "presetb", "c0b", "c1b", "c2b",
              "c3b", "c4b", "hb", "d0", "d1", "d2", "d3", "d4", "dh"],
             ["d0", "d1", "d2", "d3", "d4", "dh", "vss", "ndac"])
C5 = Channel(["vss", "dhm", "ndac"], ["ds", "nbias"])
C6 = Channel(["vss"], ["vss", "nbias", "ncas", "track", None, "o1r", None, "col"])
CHANNELS = [C0, C1, C2, C3, C4, C5, C6]

# ROWS
# (name, PCell, finger width, length, diffusion nets, gate nets), and the taps between them

P1 = [
    ("t1", "ntap", "vdd"),
    ("XMtail", "pmos", 0.5, 0.5, ["vdd", "tail"] * 4 + ["vdd"], ["pbias"] * 8),
    ("XMsp", "pmos", 0.5, 0.5, ["vdd", "nsink", "vdd"], ["pbias"] * 2),
    ("XMbi", "pmos", 0.5, 2, ["vdd", "vb"], ["pbias"]),
    ("XM7", "pmos", 2, 1, ["vdd", "top1", "vdd"], ["mir"] * 2),
    ("XM9", "pmos", 2, 0.5, ["top1", "o1", "top1"], ["pcas"] * 2),
    ("XM10", "pmos", 2, 0.5, ["top2", "mir", "top2"], ["pcas"] * 2),
    ("XM8", "pmos", 2, 1, ["vdd", "top2", "vdd"], ["mir"] * 2),
    ("XM11", "pmos", 1, 0.5, ["vdd", "out"] * 4 + ["vdd"], ["o1"] * 8),
    ("XMpout", "pmos", 0.5, 0.13, ["vdd", "out"], ["presetb"]),
    ("t2", "ntap", "vdd"),
    ("XMd1", "pmos", 1, 0.5, ["vdd", "o1r"], ["o1r"]),
    ("XPaw", "pmos", 2, 1, ["vdd", "aw", "vdd"], ["aw"] * 2),
    ("XPaw2", "pmos", 2, 1, ["vdd", "ds", "vdd", "ds"], ["aw"] * 3),
    ("XMrip", "pmos", 0.3, 0.13, ["vdd", "runb"], ["run"]),
    ("XMnr1", "pmos", 0.3, 0.13, ["vdd", "nr"], ["run"]),
    ("XMnr2", "pmos", 0.3, 0.13, ["nr", "preset"], ["tm"]),
    ("XMpb", "pmos", 0.3, 0.13, ["vdd", "presetb"], ["preset"]),
    ("t3", "ntap", "vdd"),
    *[(f"XMi{bit}p", "pmos", 0.3, 0.13, ["vdd", f"c{bit}b"], [f"code{bit}"]) for bit in range(5)],
    ("XMihp", "pmos", 0.3, 0.13, ["vdd", "hb"], ["half"]),
    ("t4", "ntap", "vdd"),
]

# The input pair is ABBA four times in one active, with a shorted dummy at each end.
PAIR_NETS = ["fold1"] + ["fold1", "tail", "fold2", "tail"] * 4 + ["fold1", "fold1"]
PAIR_GATES = ["fold1"] + ["col", "vss", "vss", "col"] * 4 + ["fold1"]
P2_TAIL = [
    ("t5", "ntap", "tail"),
    ("XM1_2", "pmosHV", 2, 1, PAIR_NETS, PAIR_GATES),
    ("t5b", "ntap", "tail"),   # a tie at each end, since the pair is longer than LU.a's 20 um
]
P2_O1 = [
    ("t6", "ntap", "o1"),
    ("XMz", "pmos", 1, 1, ["o1", "n1"], ["track"]),
    ("XDa", "pmos", 1, 0.5, ["o1", "n1"], ["n1"]),
    ("XMz2", "pmos", 0.15, 60, ["n1", "o1"], ["x2"]),   # n1 end beside Da, so n1 stays short
]
P2_O1R = [
    ("t7", "ntap", "o1r"),
    ("XMrs", "pmos", 0.5, 0.13, ["o1r", "o1s"], ["runb"]),
    ("XMr", "pmos", 1, 1, ["o1s", "track"], ["track"]),
    ("XMr2", "pmos", 2, 1, ["o1r", "x2", "o1r"], ["x2"] * 2),
]

# The folding sinks are AABBBBAA twice, sources shared, and their diode's two fingers stand at the ends.
SINK_NETS = ["nsink"] + ["vss", "fold1", "vss", "fold2", "vss", "fold2", "vss", "fold1"] * 2 + ["vss", "nsink"]
SINK_GATES = ["nsink"] * 18
N1 = [
    ("t8", "ptap", "vss"),
    ("XM3_4", "nmos", 1.5, 2, SINK_NETS, SINK_GATES),
    ("XM5", "nmos", 2, 0.5, ["fold1", "o1"], ["ncas"]),
    ("XM6", "nmos", 2, 0.5, ["fold2", "mir"], ["ncas"]),
    ("t9", "ptap", "vss"),
    # XM12 in two halves of eight 0.5 um fingers (as Mbl) with a substrate tie between, so every part
    # of its active lies within LU.b's 20 um of a tie.
    ("XM12", "nmos", 0.5, 2, ["vss", "out"] * 4 + ["vss"], ["nbias"] * 8),
    ("t9b", "ptap", "vss"),
    ("XM12b", "nmos", 0.5, 2, ["vss", "out"] * 4 + ["vss"], ["nbias"] * 8),
    ("XMbl", "nmos", 0.5, 1, ["vss", "o1r", "vss"], ["nbias"] * 2),
    ("XMf", "nmos", 0.5, 5, ["vss", "x2"], ["nbias"]),
    ("t10", "ptap", "vss"),
]
N1_HV = [
    ("XMxr", "nmosHV", 0.5, 0.5, ["vss", "track"], ["runb"]),
    ("XMdsr", "nmosHV", 0.5, 0.5, ["vss", "ds"], ["runb"]),
    ("XDs", "nmosHV", 1.5, 1, ["vss", "ds"] * 2 + ["vss", "ds"], ["ds"] * 5),
    ("XMsk", "nmosHV", 2, 1, ["vss", "col", "vss"], ["ds"] * 2),
    ("XMb", "nmosHV", 1, 1, ["x2", "vb"], ["vb"]),
    ("XMaw", "nmosHV", 0.3, 0.45, ["o1", "aw"], ["vb"]),
]
N2 = [
    ("t12", "ptap", "vss"),
    ("XMrin", "nmos", 0.15, 0.13, ["vss", "runb"], ["run"]),
    ("XMvbr", "nmos", 0.3, 0.13, ["vss", "vb"], ["runb"]),
    ("XMnr3", "nmos", 0.15, 0.13, ["vss", "preset"], ["run"]),
    ("XMnr4", "nmos", 0.15, 0.13, ["vss", "preset"], ["tm"]),
    ("XMpbn", "nmos", 0.15, 0.13, ["vss", "presetb"], ["preset"]),
    ("XMpo1", "nmos", 0.3, 0.13, ["vss", "o1"], ["preset"]),
    ("t13", "ptap", "vss"),
    *[(f"XMi{bit}n", "nmos", 0.15, 0.13, ["vss", f"c{bit}b"], [f"code{bit}"]) for bit in range(5)],
    ("XMihn", "nmos", 0.15, 0.13, ["vss", "hb"], ["half"]),
    ("t14", "ptap", "vss"),
    # Each steering pair shares its DAC node: a-side gate first.
    *[(f"XMs{bit}", "nmos", 0.3, 0.13, ["fold1", f"d{bit}", "fold2"], [f"code{bit}", f"c{bit}b"]) for bit in range(5)],
    ("XMsh", "nmos", 0.3, 0.13, ["fold2", "dh", "fold1"], ["half", "hb"]),
    ("t15", "ptap", "vss"),
]

# TRIM DAC ARRAY
# 33 unit fingers placed symmetrically about the LSB, three spare fingers for a later centering
# cell, and a dummy at each end. Spares and dummies have every terminal on ndac, so they are
# dropped from the match.

def dac_order():
    pattern = {1: "d4", 2: "d3", 3: "d4", 4: "d2", 5: "d4", 6: "d3", 7: "d4", 8: "d1"}
    actives = [None] * 33
    actives[16] = "d0"
    for k in range(1, 17):
        bit = "dh" if k == 16 else pattern[(k - 1) % 8 + 1]
        actives[16 - k], actives[16 + k] = (bit, "dh2") if bit == "dh" else (bit, bit)
    return ["dummy"] + actives + ["spare"] * 3 + ["dummy"]


DAC_ENDS = {"dh": ("dh", "dhm"), "dh2": ("vss", "dhm"), "dummy": ("ndac", "ndac"), "spare": ("ndac", "ndac")}
DAC_PITCH = 1.3


def dac(x, y):
    """Fingers turned so the 16 um gates run up the page and merge into one poly band."""
    fingers = []
    for index, name in enumerate(dac_order()):
        finger = Device("nmos", {"w": "1u", "l": "16u", "ng": "1"}, x + index * DAC_PITCH, y, rotation=1)
        upper, lower = DAC_ENDS.get(name, (name, "vss"))
        below, above = sorted(finger.columns, key=lambda box: box.bottom)
        drop(above.center().x, above.top, C4, upper, "lower")
        drop(below.center().x, below.bottom, C5, lower, "upper")
        fingers.append(finger)
    band = fingers[0].gates[0] + fingers[-1].gates[0]
    for xc in (band.left - 0.31, band.right + 0.31):
        rect("poly", xc - 0.31, band.bottom, xc + 0.31, band.top)
        for k in range(12):
            square("cont", xc, band.bottom + 1.0 + k * 1.25, 0.16)
        rect("m1", xc - 0.08, band.bottom + 0.87, xc + 0.08, band.top)
        drop(xc, band.top, C4, "ndac", "lower")
    # Substrate tie under the array, contacted between fingers.
    tie_y = fingers[0].active.bottom - 1.2
    rect("activ", band.left - 1.0, tie_y, band.right + 1.0, tie_y + 0.4)
    rect("psd", band.left - 1.1, tie_y - 0.1, band.right + 1.1, tie_y + 0.5)
    for index in range(0, len(fingers) - 1, 6):
        xc = fingers[index].active.right + (DAC_PITCH - 1.0) / 2
        square("cont", xc, tie_y + 0.2, 0.16)
        rect("m1", xc - 0.08, tie_y + 0.07, xc + 0.08, tie_y + 0.33)
        drop(xc, tie_y + 0.33, C5, "vss", "upper")
    return fingers, band


# Mdz: one 0.15 um / 60 um device, since a stack of pieces in series left nodes floating at the
# pd edge that stalled ngspice (see Design failures).
def mdz(x, y):
    piece = Device("nmos", {"w": "0.15u", "l": "60u", "ng": "1"}, x, y)
    xm = x + 30
    yc = piece.active.top + 0.4
    rect("poly", xm - 0.15, piece.gates[0].top, xm + 0.15, yc)
    contact(xm, yc)
    rect("m1", xm - 0.08, piece.active.top + 0.27, xm + 0.08, piece.active.top + 0.53)
    drop(xm, piece.active.top + 0.53, C5, "nbias", "lower")
    vss_end, ds_end = piece.columns
    drop(ds_end.center().x, ds_end.top, C5, "ds", "lower")
    # Substrate tie beside the device, which also takes its vss end.
    tie = tap("p", "vss", x - 2.0, piece.active.bottom - 0.4, 1.0, True, C6)
    rect("m1", tie.left + 0.17, vss_end.bottom, vss_end.right, vss_end.top)
    return piece


# COMPENSATION
# Cc and Rs sit above the top channel, so m stays local and the out and n1 lanes stay short.
# Rs is six straight 0.5 um / 85 um rhigh segments in series, each drawn at its own length, because
# the kit's LVS deck reads a bent rhigh at least w longer than drawn.
RS_SEGMENTS = 6
RS_LENGTH = 85
RS_PITCH = 1.6


def compensation(rs_x, y):
    cc = Device("cmim", {"w": "8.94u", "l": "8.94u"}, rs_x - 3.0 - 8.94, y + 0.6, anchor="mim")
    segments = [Device("rhigh", {"w": "0.5u", "l": f"{RS_LENGTH:g}u", "b": "0", "ps": "0.18u"},
                       rs_x, y + (RS_SEGMENTS - 1 - k) * RS_PITCH, 1, "polyres") for k in range(RS_SEGMENTS)]
    heads = [sorted(segment.columns, key=lambda box: box.left) for segment in segments]
    for k in range(RS_SEGMENTS - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = heads[k][side], heads[k + 1][side]
        rect("m1", a.left, b.bottom, a.right, a.top)

    # m: Rs end up to Cc's bottom plate
    head = heads[0][0]
    xs, ym = head.left - 0.8, head.center().y
    rect("m1", xs - 0.105, head.bottom, head.right, head.top)
    via1(xs, ym)
    square("m2", xs, ym, 0.4)
    stack(xs, ym, "m5")
    rect("m5", cc.active.right, ym - 0.3, xs + 0.3, ym + 0.3)

    # n1: Cc's top plate, taken at the n1 riser where that crosses the plate, so their vias coincide
    xt = cc.active.left + 3.2
    if cc.active.left + 1.0 < RISERS["n1"] < cc.active.right - 1.0:
        xt = RISERS["n1"]
    yt = C0.reach("n1", "upper", xt)
    rect("tm1", xt - 0.9, yt - 0.9, xt + 0.9, cc.active.bottom + 1.0)
    square("tv1", xt, yt, 0.42)
    rect("m5", xt - 0.5, yt - 0.5, xt + 0.5, yt + 0.5)
    stack(xt, yt, "m5")

    last = heads[-1][0]
    drop(last.center().x, last.bottom, C0, "out", "upper")
    return cc, segments


# MIM capacitors: (name, side, top plate net, bottom plate net)
CAPS = [("XCz", 36.5, "col", "vss"), ("XCx", 25.8, "track", "o1r"), ("XCn", 25.8, "nbias", "vss"),
        ("XCnc", 25.8, "ncas", "vss")]


def capacitors(x, y_top):
    placed = []
    for name, side, top_net, bottom_net in CAPS:
        cap = Device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y_top - side, anchor="mim")
        mim = cap.active
        # Bottom plate: a Metal5 tab up to its track.
        yb = C6.reach(bottom_net, "lower", x + 1.0)
        rect("m5", x + 0.6, mim.top, x + 1.4, yb + 0.3)
        stack(x + 1.0, yb, "m5")
        # Top plate: TopMetal1 out to a TopVia1 on a Metal5 pad, then down to its track.
        xt = x + 3.2
        yt = C6.reach(top_net, "lower", xt)
        rect("tm1", xt - 0.9, mim.top - 1.0, xt + 0.9, yt + 0.9)
        square("tv1", xt, yt, 0.42)
        rect("m5", xt - 0.5, yt - 0.5, xt + 0.5, yt + 0.5)
        stack(xt, yt, "m5")
        placed.append(cap)
        x += side + 4.0
    return placed


# FLOORPLAN
# Both channels beside a row are placed before the row is drawn.
X0 = 1.0
y = C0.place(0.0)
p1_y = y - 0.9
y = C1.place(p1_y - 2.0 - 0.4 - 0.6)
p2_y = y - 0.4 - 0.6 - 2.0
p1, p1_end = row(P1, X0, p1_y, False, C0, C1, 2.0)
rect("nwell", X0 - 0.6, p1_y - 2.0 - 0.6, p1_end, p1_y + 0.6)

y = C2.place(p2_y - 0.2)
n1_y = y - 0.6
p2_tail, x = row(P2_TAIL, X0 + 0.62, p2_y, True, C2, C1, 2.0)
well = cover("nwell", p2_tail.values(), 0.62)
cover("tgo", p2_tail.values(), 0.62)
p2_o1, x = row(P2_O1, well.right + 0.62 + 2.2 + 0.31, p2_y, True, C2, C1, 1.0)
well = cover("nwell", p2_o1.values(), 0.31)

# Mz2 is 60 um long, so a well tie runs under it (LU.a), joined to its o1 end on the right.
mz2 = p2_o1["XMz2"]
near, far = mz2.columns
tie = db.DBox(near.right + 0.6, mz2.active.bottom - 0.85, mz2.active.right, mz2.active.bottom - 0.45)
rect("activ", tie.left, tie.bottom, tie.right, tie.top)
rect("nwell", tie.left - 0.3, tie.bottom - 0.3, tie.right + 0.3, tie.top)
for index in range(int((tie.width() - 0.6) / 1.5) + 1):
    square("cont", tie.right - 0.3 - index * 1.5, tie.center().y, 0.16)
rect("m1", tie.left + 0.07, tie.center().y - 0.13, far.right, tie.center().y + 0.13)
p2_o1r, x = row(P2_O1R, well.right + 0.31 + 2.2 + 0.31, p2_y, True, C2, C1, 1.0)
cover("nwell", p2_o1r.values(), 0.31)

y = C3.place(n1_y - 2.0 - 0.4 - 0.6)
n2_y = y - 0.4 - 0.6 - 0.3
n1, x = row(N1, X0, n1_y, False, C2, C3, 2.0)
n1_hv, x = row(N1_HV, x + 1.2, n1_y, False, C2, C3, 2.0)
cover("tgo", n1_hv.values(), 0.3)
row([("t11", "ptap", "vss")], x + 1.2, n1_y, False, C2, C3, 2.0)

y = C4.place(n2_y - 0.3)
dac_y = y - 1.0 - 16.68
n2, x = row(N2, X0, n2_y, True, C4, C3, 0.6)

y = C5.place(dac_y + 0.34 - 1.8)
stack_top = y - 1.5
fingers, band = dac(X0 + 1.5, dac_y)

y = C6.place(stack_top - 1.0)
mdz(X0 + 2.5, stack_top)
caps = capacitors(X0 + 1.0, y - 2.0)

# RISERS
# out, n1 and mir join their tracks with a Metal3 riser beside their own devices instead of a lane at the
# edge, which keeps both nets short.
RISERS = {"out": (p1["XMpout"].active.right + n1["XM12"].active.left) / 2, "n1": p2_o1["XDa"].active.center().x,
          "mir": p1["XM8"].active.center().x}
cc, segments = compensation(RISERS["out"] + 0.3, 1.0)

# LANES
# Every other net with tracks in more than one place gets a vertical Metal3 lane at the left edge,
# the moving nets between quiet ones or empty slots. col and the sink's gate ds lie beside vdd and vss,
# far from the lines that switch at trim exit and during the search: 8.7 fF from preset to col had
# put 2.5 mV on the column at trim exit.

LANES = ["vdd", None, "col", None, "vss", "ds", "nsink", "vb", None, "o1", None, "nbias", None, "ncas", "o1r", None, "fold1",
         "pcas", "fold2", None, "ndac", "run", "tail", None, "runb", "x2", None, "track", None, "tm", "preset", "presetb",
         "half", "hb", "code0", "code1", "code2", "code3", "code4", "c0b", "c1b", "c2b", "c3b", "c4b",
         "d0", "d1", "d2", "d3", "d4", "dh", "dhm", None, "aw"]

places = {}
for channel in CHANNELS:
    for key in channel.span:
        places.setdefault(key[0], []).append((channel, key))
lanes = [net for net in LANES if net is None or len(places.get(net, [])) > 1]
for index, net in enumerate(lanes + list(RISERS)):
    if net is None:
        continue
    x = RISERS.get(net, -0.6 - PITCH * index)
    ys = []
    for channel, key in places[net]:
        channel.reach(*key, x)
        via2(x, channel.y[key])
        ys.append(channel.y[key])
    rect("m3", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)
    if net in PORTS:
        label("m3", net, x, max(ys))

for channel in CHANNELS:
    channel.draw()
for net in PORTS:
    if net not in lanes and net not in RISERS:
        channel, key = places[net][0]
        low, high = channel.span[key]
        label("m2", net, (low + high) / 2, channel.y[key])

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"error_amp: {box.width():.1f} um x {box.height():.1f} um, {len(lanes)} lanes")

# PICTURE
if PICTURE:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PICTURE, 560, 840)
