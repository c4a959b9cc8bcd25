# VCDU pair layout

import os

import pya

# Device sizes: kind, finger width (um), length (um), fingers drawn
# The Wilson pair, the references and the input pair are split into equal fingers for
# interdigitation. LVS merges parallel fingers, so each total must equal the schematic's width.
# Matched pairs (XM1 and XM3, XM7 and XM8, XM10 and XM11) share one PCell drawn from the first
# device's entry, so the two entries of a pair must stay equal.
SIZES = {
    # clock_buffer
    "XMn1": ("nmos", 0.5, 0.13, 2),
    "XMp1": ("pmos", 1.0, 0.13, 2),
    "XMn2": ("nmos", 1.0, 0.13, 2),
    "XMp2": ("pmos", 2.0, 0.13, 2),
    "XMn3": ("nmos", 2.0, 0.13, 2),
    "XMp3": ("pmos", 4.0, 0.13, 2),
    "XMn4": ("nmos", 2.0, 0.13, 2),
    "XMp4": ("pmos", 4.0, 0.13, 2),
    # vcdu_bias
    "XMin": ("nmos", 4.0, 8.0, 2),
    "XMrefp": ("nmos", 4.0, 8.0, 11),
    "XMrefn": ("nmos", 4.0, 8.0, 11),
    "XMtail_sink": ("nmos", 4.0, 8.0, 2),
    "XMtail_diode": ("pmos", 8.0, 1.0, 4),
    "XMcasc_sink": ("nmos", 2.0, 8.0, 1),
    "XMcasc_diode": ("pmos", 0.5, 8.0, 1),
    # vcdu_core
    "XM1": ("pmos", 8.75, 1.4, 8),
    "XM3": ("pmos", 8.75, 1.4, 8),
    "XM4": ("pmos", 6.0, 0.5, 2),
    "XM2": ("pmos", 6.0, 0.5, 2),
    "XMtn": ("nmos", 4.0, 0.13, 1),
    "XMtp": ("pmos", 3.0, 0.13, 1),
    "XMdummy": ("nmos", 2.0, 0.13, 1),
    "XMreset": ("nmos", 1.0, 0.13, 1),
    "XM7": ("pmos", 5.0, 0.3, 4),
    "XM8": ("pmos", 5.0, 0.3, 4),
    "XM9": ("pmos", 8.0, 1.0, 11),
    "XM10": ("nmos", 4.0, 1.0, 1),
    "XM11": ("nmos", 4.0, 1.0, 1),
    "XM12": ("nmos", 4.0, 0.5, 1),
    "XM13": ("nmos", 0.3, 0.13, 1),
    "XM14": ("pmos", 0.6, 0.13, 1),
    "XM15": ("pmos", 0.3, 1.0, 1),
    "XM16": ("pmos", 1.0, 0.13, 1),
    "XM17": ("nmos", 1.0, 0.13, 1),
    "XM18": ("pmos", 2.0, 0.13, 1),
    "XCramp": ("cmim", 11.2, 11.2, 1),
}

OUTPUT = "build/layout/vcdu_pair.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, name, points, width=0.3):
    # Square-ended segments, so corners fill without a separate patch
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, low=1, high=2, pad=0.4, bottom=None, sizes=None):
    # Pads of 0.4 um meet the minimum metal areas on every level of a stack
    for level in range(low, high):
        half = 0.095
        box(cell, VIAS[level - 1], x - half, y - half, x + half, y + half)
    for level in range(low, high + 1):
        sx, sy = (pad, pad)
        if level == low and bottom is not None:
            sx, sy = bottom
        if sizes and level in sizes:
            sx, sy = sizes[level]
        box(cell, METALS[level - 1], x - sx / 2, y - sy / 2, x + sx / 2, y + sy / 2)


def strip_via(cell, x, y, track=None):
    """Via from a source or drain strip to metal2, the strip extended to the via."""
    via(cell, x, y, 1, 2, sizes={1: (0.21, 0.4), 2: (0.24, 0.4)})
    if track is not None:
        box(cell, "metal1", x - 0.08, min(y, track), x + 0.08, max(y, track))


def stack(cell, x, y, low, high, flat=False):
    """Via stack whose first metal fits on a gate bar and whose pads meet the minimum areas."""
    pad = (0.5, 0.3) if flat else (0.3, 0.5)
    via(cell, x, y, low, high, sizes={1: (0.29, 0.21), 2: pad, 3: pad})


def label(cell, metal, x, y, text):
    cell.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(text, x, y))


class Mos:
    """One PCell transistor; the active's lower-left corner sits at (x, y)."""

    def __init__(self, cell, name, x, y, fingers=None, width=None, rotated=False):
        kind, finger, length, count = SIZES[name]
        self.finger = width if width is not None else finger
        self.length = length
        self.fingers = fingers if fingers is not None else count
        self.pitch = length + 0.38
        self.kind = kind
        self.x, self.y = x, y
        self.span = self.fingers * self.pitch + 0.30
        params = {"w": um(self.finger * self.fingers), "l": um(length), "ng": str(self.fingers)}
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if rotated:
            trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + self.finger, y))
        else:
            trans = pya.DTrans(pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        self.top = y + self.finger

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2

    def gate_bar(self, cell, gates, side):
        """Poly bar with contacts on a contiguous run of gates, above (side=1) or below (-1)."""
        first, last = min(gates), max(gates)
        x0 = min(self.gate(first) - self.length / 2, self.gate(first) - 0.15)
        x1 = max(self.gate(last) + self.length / 2, self.gate(last) + 0.15)
        edge = self.top if side > 0 else self.y
        near, far = edge + side * 0.18, edge + side * 0.48
        box(cell, "gatpoly", x0, near, x1, far)
        middle = (near + far) / 2
        for index in range(first, last + 1):
            centre = self.gate(index)
            box(cell, "cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        box(cell, "metal1", x0 - 0.05, near, x1 + 0.05, far)
        return middle


def ptap(cell, x, y, length, height=0.6):
    pcell = layout.create_cell("ptap1", "SG13_dev", {"w": um(length), "l": um(height)})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def ntap(cell, x, y, length, height=1.0):
    pcell = layout.create_cell("ntap1", "SG13_dev", {"w": um(length), "l": um(height)})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# Bias row
# Rotated fingers, 4 um wide and 8 um long, at a 4.6 um pitch with gate contacts in the gaps.
# P and N are the two references, I the input diode, T the tail sink, D a dummy tied to vss. The
# pattern puts the references' centroids within 0.05 of a pitch of the input diode's, and the tail
# sink's on it.
BIAS_PATTERN = "DTPNNPNPNPPNPIINPNNPNPNPPNTD"
BIAS_PITCH = 4.6
BIAS_X0 = -64.1
BIAS_Y = 1.6
BIAS_TRACKS = {"irefn": 10.98, "irefp": 11.58, "vtail": 12.18, "vcasc": 12.78}
BIAS_NAMES = {"P": "XMrefp", "N": "XMrefn", "I": "XMin", "T": "XMtail_sink", "D": "XMin"}
# drain column of each kind inside its finger, mirror images about the axis
BIAS_COLUMNS = {"P": 1.2, "N": 2.8, "T": 2.0}
BIAS_DRAINS = {"P": "irefp", "N": "irefn", "T": "vtail"}

# Core n is drawn in its own frame, inner edge at x = 0; core p is its mirror image
CORE_X = 3.8
CORE_Y = 13.3
CORE_TOP = 22.1
CORE_RIGHT = 61.3
ISLAND = (44.0, 1.1, 54.5, 8.0)
TAIL_DIODE_X = 54.1

# Ends of the bias rail; the raised-gate sink sits beyond the right dummy
BLOCK_LEFT = -(CORE_X + CORE_RIGHT)
BLOCK_RIGHT = 68.2


def draw_bias(cell):
    ptap(cell, BLOCK_LEFT + 0.1, 0.3, BLOCK_RIGHT - BLOCK_LEFT - 0.2)
    box(cell, "metal1", BLOCK_LEFT, 0.2, BLOCK_RIGHT, 1.0)
    length = SIZES["XMin"][2]
    top = BIAS_Y + 0.68 + length
    gate_y = BIAS_Y + 0.34 + length / 2
    xs = []
    for index, kind in enumerate(BIAS_PATTERN):
        x = BIAS_X0 + index * BIAS_PITCH
        xs.append(x)
        Mos(cell, BIAS_NAMES[kind], x, BIAS_Y, fingers=1, rotated=True)
        # source strip to the rail
        box(cell, "metal1", x + 0.5, 0.6, x + 3.5, BIAS_Y + 0.23)

    # Join the gates between the fingers
    for index in range(1, len(BIAS_PATTERN) - 2):
        x = xs[index] + 4.0
        box(cell, "gatpoly", x, gate_y - 0.15, x + 0.6, gate_y + 0.15)
        box(cell, "cont", x + 0.22, gate_y - 0.08, x + 0.38, gate_y + 0.08)
    box(cell, "metal1", xs[1] + 3.8, gate_y - 0.16, xs[-2] + 0.2, gate_y + 0.16)

    # Tie the dummies' gate, source and drain to vss
    for x, outer in ((xs[0], xs[0] - 0.6), (xs[-1], xs[-1] + 4.0)):
        box(cell, "gatpoly", outer, gate_y - 0.15, outer + 0.6, gate_y + 0.15)
        box(cell, "cont", outer + 0.22, gate_y - 0.08, outer + 0.38, gate_y + 0.08)
        if outer < x:
            box(cell, "metal1", outer + 0.14, 0.6, x + 0.2, top - 0.07)
            box(cell, "metal1", outer + 0.14, top - 0.23, x + 0.5, top - 0.07)
        else:
            box(cell, "metal1", x + 3.8, 0.6, outer + 0.46, top - 0.07)
            box(cell, "metal1", x + 3.5, top - 0.23, outer + 0.46, top - 0.07)

    # Take the input diode's drains to its gate line and the others up to their tracks
    drain_y = top - 0.15
    for index, kind in enumerate(BIAS_PATTERN):
        x = xs[index]
        if kind == "I":
            box(cell, "metal1", x + 1.8, gate_y, x + 2.2, top - 0.07)
        elif kind in BIAS_COLUMNS:
            column = x + BIAS_COLUMNS[kind]
            track = BIAS_TRACKS[BIAS_DRAINS[kind]]
            via(cell, column, drain_y, 1, 2, bottom=(0.4, 0.26))
            wire(cell, "metal2", [(column, drain_y), (column, track)])
            via(cell, column, track, 2, 3)
    for kind in "PNT":
        first = BIAS_PATTERN.index(kind)
        last = BIAS_PATTERN.rindex(kind)
        track = BIAS_TRACKS[BIAS_DRAINS[kind]]
        start = xs[first] + BIAS_COLUMNS[kind]
        if kind == "T":
            start = -(CORE_X + TAIL_DIODE_X) - 0.8
        wire(cell, "metal3", [(start, track), (xs[last] + BIAS_COLUMNS[kind], track)])
    wire(cell, "metal3", [(-(CORE_X + 25.33), BIAS_TRACKS["vcasc"]), (xs[-1] + 6.2, BIAS_TRACKS["vcasc"])])

    # Raised-gate sink outside the right dummy, gate reached on metal2
    x, outer = xs[-1] + 5.2, xs[-1] + 7.2
    Mos(cell, "XMcasc_sink", x, BIAS_Y, rotated=True)
    box(cell, "metal1", x + 0.3, 0.6, x + 1.7, BIAS_Y + 0.23)
    box(cell, "gatpoly", outer, gate_y - 0.15, outer + 0.6, gate_y + 0.15)
    box(cell, "cont", outer + 0.22, gate_y - 0.08, outer + 0.38, gate_y + 0.08)
    via(cell, outer + 0.3, gate_y, 1, 2)
    inner = xs[-2] - 0.3
    via(cell, inner, gate_y, 1, 2)
    wire(cell, "metal2", [(outer + 0.3, gate_y), (inner, gate_y)])
    via(cell, x + 1.0, drain_y, 1, 2, bottom=(0.4, 0.26))
    wire(cell, "metal2", [(x + 1.0, drain_y), (x + 1.0, BIAS_TRACKS["vcasc"])])
    via(cell, x + 1.0, BIAS_TRACKS["vcasc"], 2, 3)
    return xs, gate_y, top


# Core rows and tracks, core frame
# Row A holds the switches and the latch, bottom-gated at y = 2.0 with metal2 tracks above.
# Row B holds the Wilson source, gated from below and sourced to the top rail.
ROW_A_Y = 2.0
ROW_A_BAR = 1.67
ROW_A_TRACKS = {"vss": 2.45, "ramp": 3.25, "source": 4.05, "p": 4.85, "q": 5.65, "out": 6.45, "vdd": 7.25}
CLOCK_LINES = {"clkb_int": 0.4, "clk_int": 1.0}
ROW_B_Y = 8.6
ROW_B_TRACKS = {"source": 9.6, "x": 10.4, "c": 12.0, "b": 13.0}
RAIL_TOP = (20.9, 21.7)
MIM_STACK = (18.2, 3.25)
MIM_TOP = -0.91

# Wilson row: A is XM1 (drain c), B is XM3 (drain b), D a dummy on vdd
WILSON_PATTERN = "DAABBBBAAAABBBBAAD"
WILSON_X = 28.3

# Amplifier: input pair at the bottom, its ramp bar level with the ramp track, then the well tap
# and the tail, in one n-well on vdd. A is XM7 (gate vin, drain x), B is XM8 (gate ramp, drain y).
PAIR_PATTERN = "ABBAABBA"
PAIR_X = 8.0
PAIR_Y = ROW_A_TRACKS["ramp"] + 0.33
AMP_TRACKS = {"y": PAIR_Y + 0.8, "tail": PAIR_Y + 2.0, "x": PAIR_Y + 3.2}
AMP_TAP_Y = PAIR_Y + 5.68
TAIL_X = 2.2
TAIL_Y = AMP_TAP_Y + 1.6
TAIL_BUS = TAIL_Y + SIZES["XM9"][1] / 2
X_RISER = 18.0
AMP_TIES = (1.8, 19.3)


def draw_amplifier(cell):
    # Guard ring of substrate ties; the row A rail closes its bottom side
    ptap(cell, 0.1, 0.7, 0.6, 19.2)
    ptap(cell, 21.0, 0.7, 0.6, 19.2)
    ptap(cell, 0.1, 19.9, 21.5, 0.6)
    box(cell, "metal1", 0.1, 0.4, 0.7, 1.2)
    box(cell, "metal1", 21.0, 0.4, 21.6, 1.2)

    # NMOS loads, XM10 drains x and XM11 is the diode on y
    loads = Mos(cell, "XM10", 2.0, 1.4, fingers=2)
    loads.gate_bar(cell, [0, 1], 1)
    box(cell, "metal1", loads.strip(1) - 0.08, 0.4, loads.strip(1) + 0.08, 1.4)
    box(cell, "metal1", loads.strip(2) - 0.31, loads.top - 0.1, loads.strip(2) + 0.08, loads.top + 0.48)
    strip_via(cell, loads.strip(0), 3.0)
    strip_via(cell, loads.strip(2), 3.0)
    wire(cell, "metal2", [(loads.strip(0), 3.0), (loads.strip(0), AMP_TRACKS["x"])], 0.24)
    wire(cell, "metal2", [(loads.strip(2), 3.0), (loads.strip(2), AMP_TRACKS["y"])], 0.24)

    # One well for the pair, its dummies and the tail, tapped between pair and tail
    box(cell, "nwell", 5.6, PAIR_Y - 0.6, 16.1, AMP_TAP_Y)
    box(cell, "nwell", 1.0, AMP_TAP_Y - 0.4, 20.7, 19.44)
    ntap(cell, 1.3, AMP_TAP_Y, 18.6)
    tap_middle = AMP_TAP_Y + 0.5

    # Input pair in common centroid, dummies on vdd at both ends
    box(cell, "psd", PAIR_X - 1.76, PAIR_Y - 0.3, PAIR_X + 7.5, PAIR_Y + 5.3)
    pair = Mos(cell, "XM7", PAIR_X, PAIR_Y, fingers=8)
    nets = ["x", "tail", "y", "tail", "x", "tail", "y", "tail", "x"]
    for index, net in enumerate(nets):
        strip_via(cell, pair.strip(index), AMP_TRACKS[net])
    for gates in ([0], [3, 4], [7]):
        pair.gate_bar(cell, gates, 1)
    for gates in ([1, 2], [5, 6]):
        pair.gate_bar(cell, gates, -1)
    box(cell, "metal1", pair.gate(0) - 0.2, PAIR_Y + 5.18, pair.gate(7) + 0.2, PAIR_Y + 5.48)
    box(cell, "metal1", pair.gate(1) - 0.2, PAIR_Y - 0.48, pair.gate(6) + 0.2, PAIR_Y - 0.18)
    for x in (PAIR_X - 1.58, PAIR_X + pair.span + 0.6):
        dummy = Mos(cell, "XM7", x, PAIR_Y, fingers=1)
        dummy.gate_bar(cell, [0], 1)
        box(cell, "metal1", x + 0.07, PAIR_Y + 5.0, x + 0.91, AMP_TAP_Y + 0.1)
    wire(cell, "metal2", [(loads.strip(2), AMP_TRACKS["y"]), (pair.strip(6), AMP_TRACKS["y"])])
    wire(cell, "metal2", [(pair.strip(1), AMP_TRACKS["tail"]), (pair.strip(7), AMP_TRACKS["tail"])])

    # Take x past the tail to the latch on its row B track
    wire(cell, "metal2", [(loads.strip(0), AMP_TRACKS["x"]), (X_RISER, AMP_TRACKS["x"]),
                          (X_RISER, ROW_B_TRACKS["x"]), (37.59, ROW_B_TRACKS["x"])])

    # vin from the top edge, ramp straight along its track from the switches
    stack(cell, 10.2, PAIR_Y + 5.33, 1, 3)
    wire(cell, "metal3", [(10.2, PAIR_Y + 5.33), (10.2, CORE_TOP)])
    via(cell, 12.0, PAIR_Y - 0.33, 1, 2, sizes={1: (0.29, 0.21)})
    wire(cell, "metal2", [(12.0, ROW_A_TRACKS["ramp"]), (MIM_STACK[0], ROW_A_TRACKS["ramp"])])

    # Tail, gated from above, sources down to the well tap
    tail = Mos(cell, "XM9", TAIL_X, TAIL_Y)
    tail.gate_bar(cell, list(range(tail.fingers)), 1)
    tail_bar = tail.top + 0.33
    box(cell, "metal1", tail.gate(tail.fingers - 1), tail_bar - 0.15, 20.25, tail_bar + 0.15)
    drains = []
    for index in range(tail.fingers + 1):
        if index % 2 == 0:
            box(cell, "metal1", tail.strip(index) - 0.08, AMP_TAP_Y + 0.9, tail.strip(index) + 0.08, TAIL_Y + 0.1)
        else:
            strip_via(cell, tail.strip(index), TAIL_BUS)
            drains.append(tail.strip(index))
    wire(cell, "metal2", [(min(drains), TAIL_BUS), (max(drains), TAIL_BUS)])
    stack(cell, pair.strip(7), AMP_TRACKS["tail"], 2, 3)
    stack(cell, pair.strip(7), TAIL_BUS, 2, 3)
    wire(cell, "metal3", [(pair.strip(7), AMP_TRACKS["tail"]), (pair.strip(7), TAIL_BUS)])

    # Tie the well tap to the top rail on metal3
    for x in AMP_TIES:
        stack(cell, x, tap_middle, 1, 3)
        stack(cell, x, sum(RAIL_TOP) / 2, 1, 3)
        wire(cell, "metal3", [(x, tap_middle), (x, sum(RAIL_TOP) / 2)])
    return pair, tail, tail_bar


def draw_switches_and_latch(cell):
    # Row A: bottom-gated at ROW_A_Y, each strip climbs to its net's track
    tracks = ROW_A_TRACKS
    devices = [
        ("XMreset", 22.4, ["vss", "ramp"], "clkb_int"),
        ("XMtn", 23.8, ["ramp", "source"], "clk_int"),
        ("XMdummy", 25.2, ["source", "vss"], "clkb_int"),
        ("XMtp", 27.2, ["source", "ramp"], "clkb_int"),
        ("XM14", 28.8, ["vdd", "q"], "p"),
        ("XM18", 30.4, ["vdd", "out"], "p"),
        ("XM16", 32.0, ["vdd", "p"], "clk_int"),
        ("XM15", 33.6, ["vdd", "p"], "q"),
        ("XM12", 37.0, ["vss", "p"], "x"),
        ("XM13", 38.8, ["vss", "q"], "p"),
        ("XM17", 40.4, ["vss", "out"], "p"),
    ]
    box(cell, "nwell", 26.6, 1.1, 36.4, 8.0)
    gates = {}
    for name, x, nets, gate in devices:
        device = Mos(cell, name, x, ROW_A_Y)
        device.gate_bar(cell, [0], -1)
        for index, net in enumerate(nets):
            strip_via(cell, device.strip(index), tracks[net], device.top)
        gates[name] = (device.gate(0), gate)
    spans = {"vss": (22.55, 41.8), "ramp": (17.0, 27.86), "source": (24.46, 27.35), "p": (29.205, 40.805),
             "q": (29.46, 39.46), "out": (31.06, 42.0), "vdd": (28.95, 36.0)}
    for net, (x0, x1) in spans.items():
        wire(cell, "metal2", [(x0, tracks[net]), (x1, tracks[net])])

    # Gates: clock lines below the row, latch nets on metal3 up to their tracks
    for name, (x, net) in gates.items():
        if net == "clk_int":
            stack(cell, x, ROW_A_BAR, 1, 3, flat=True)
            wire(cell, "metal3", [(x, CLOCK_LINES["clk_int"]), (x, ROW_A_BAR)])
        elif net == "clkb_int":
            via(cell, x, ROW_A_BAR, 1, 2, sizes={1: (0.29, 0.21), 2: (0.5, 0.3)})
            wire(cell, "metal2", [(x, CLOCK_LINES["clkb_int"]), (x, ROW_A_BAR)])
            via(cell, x, CLOCK_LINES["clkb_int"], 2, 3)
        elif net in ("p", "q"):
            stack(cell, x, ROW_A_BAR, 1, 3, flat=True)
            stack(cell, x, tracks[net], 2, 3)
            wire(cell, "metal3", [(x, ROW_A_BAR), (x, tracks[net])])
        elif net == "x":
            stack(cell, x, ROW_A_BAR, 1, 3, flat=True)
            stack(cell, x, ROW_B_TRACKS["x"], 2, 3)
            wire(cell, "metal3", [(x, ROW_A_BAR), (x, ROW_B_TRACKS["x"])])
    wire(cell, "metal3", [(-CORE_X, CLOCK_LINES["clk_int"]), (32.405, CLOCK_LINES["clk_int"])])
    wire(cell, "metal3", [(-CORE_X, CLOCK_LINES["clkb_int"]), (27.605, CLOCK_LINES["clkb_int"])])

    # vss down to the rail, island vdd and out up to the top
    for x in (36.3, 41.8):
        via(cell, x, 0.4, 1, 2)
        wire(cell, "metal2", [(x, 0.4), (x, tracks["vss"])])
    stack(cell, 36.0, tracks["vdd"], 2, 3)
    stack(cell, 36.0, sum(RAIL_TOP) / 2, 1, 3)
    wire(cell, "metal3", [(36.0, tracks["vdd"]), (36.0, sum(RAIL_TOP) / 2)])
    stack(cell, 42.0, tracks["out"], 2, 3)
    wire(cell, "metal3", [(42.0, tracks["out"]), (42.0, CORE_TOP)])


def draw_wilson(cell):
    # Middle devices, their gates joined on one bar
    box(cell, "nwell", 22.0, 7.8, CORE_RIGHT, CORE_TOP)
    box(cell, "psd", 22.82, ROW_B_Y - 0.3, WILSON_X + 32.52, ROW_B_Y + 9.05)
    middle_c = Mos(cell, "XM4", 23.0, ROW_B_Y)
    middle_b = Mos(cell, "XM2", 25.6, ROW_B_Y)
    middle_c.gate_bar(cell, [0, 1], -1)
    middle_b.gate_bar(cell, [0, 1], -1)
    bar_y = ROW_B_Y - 0.33
    box(cell, "metal1", middle_c.gate(1), bar_y - 0.15, middle_b.gate(0), bar_y + 0.15)
    for device, outer, inner in ((middle_c, "c", "iref"), (middle_b, "b", "source")):
        strip_via(cell, device.strip(0), ROW_B_TRACKS[outer])
        strip_via(cell, device.strip(2), ROW_B_TRACKS[outer])
    strip_via(cell, middle_b.strip(1), ROW_B_TRACKS["source"])
    stack(cell, middle_b.strip(1), ROW_B_TRACKS["source"], 2, 3)
    stack(cell, middle_b.strip(1), ROW_A_TRACKS["source"], 2, 3)
    wire(cell, "metal3", [(middle_b.strip(1), ROW_B_TRACKS["source"]), (middle_b.strip(1), ROW_A_TRACKS["source"])])

    # Mirror pair, interdigitated, gates on one bar below, dummies on vdd
    mirror = Mos(cell, "XM1", WILSON_X, ROW_B_Y, fingers=len(WILSON_PATTERN))
    mirror.gate_bar(cell, list(range(1, len(WILSON_PATTERN) - 1)), -1)
    last = len(WILSON_PATTERN) - 1
    for index in (0, last):
        mirror.gate_bar(cell, [index], -1)
    box(cell, "metal1", mirror.strip(0) - 0.08, bar_y - 0.15, mirror.strip(0) + 0.4, ROW_B_Y + 0.3)
    box(cell, "metal1", mirror.strip(last + 1) - 0.4, bar_y - 0.15, mirror.strip(last + 1) + 0.08, ROW_B_Y + 0.3)
    for index in range(len(WILSON_PATTERN) + 1):
        left = WILSON_PATTERN[index - 1] if index > 0 else "D"
        right = WILSON_PATTERN[index] if index < len(WILSON_PATTERN) else "D"
        if index % 2 == 1 or index in (0, last + 1):
            box(cell, "metal1", mirror.strip(index) - 0.08, mirror.top, mirror.strip(index) + 0.08, RAIL_TOP[0] + 0.1)
        else:
            net = "c" if left == "A" else "b"
            strip_via(cell, mirror.strip(index), ROW_B_TRACKS[net])
    c_strips = [mirror.strip(i) for i in range(2, last, 2) if WILSON_PATTERN[i - 1] == "A"]
    b_strips = [mirror.strip(i) for i in range(2, last, 2) if WILSON_PATTERN[i - 1] == "B"]
    wire(cell, "metal2", [(middle_c.strip(0), ROW_B_TRACKS["c"]), (max(c_strips), ROW_B_TRACKS["c"])])
    wire(cell, "metal2", [(middle_b.strip(0), ROW_B_TRACKS["b"]), (max(b_strips), ROW_B_TRACKS["b"])])

    # Sense node: the middle device's drain and the mirror gates, reached from the bias row on metal4
    iref_x = middle_c.strip(1)
    stack(cell, iref_x, 9.0, 1, 4)
    via(cell, mirror.gate(1), bar_y, 1, 4, sizes={2: (0.3, 0.5), 3: (0.3, 0.5)})
    wire(cell, "metal4", [(iref_x, 9.0), (mirror.gate(1), 9.0), (mirror.gate(1), bar_y)])
    wire(cell, "metal4", [(iref_x, 9.0), (iref_x, -CORE_Y + BIAS_TRACKS["irefn"])])
    vcasc_x = (middle_c.gate(1) + middle_b.gate(0)) / 2
    stack(cell, vcasc_x, bar_y, 1, 4)
    wire(cell, "metal4", [(vcasc_x, bar_y), (vcasc_x, -CORE_Y + BIAS_TRACKS["vcasc"])])
    return mirror


def draw_core(core):
    # Rails
    ptap(core, 0.1, 0.1, CORE_RIGHT - 0.2)
    box(core, "metal1", -CORE_X, 0.0, CORE_RIGHT, 0.8)
    box(core, "metal1", -CORE_X, RAIL_TOP[0], CORE_RIGHT, RAIL_TOP[1])
    ntap(core, 22.4, 20.8, CORE_RIGHT - 22.8)

    pair, tail, tail_bar = draw_amplifier(core)
    draw_switches_and_latch(core)
    draw_wilson(core)

    # vtail from the bias row on metal4
    stack(core, 20.0, tail_bar, 1, 4)
    wire(core, "metal4", [(20.0, tail_bar), (20.0, -CORE_Y + BIAS_TRACKS["vtail"])])

    # Ramp: top plate reached through a stack from the ramp track
    size = SIZES["XCramp"][1]
    via(core, MIM_STACK[0], MIM_STACK[1], 2, 5, pad=0.62, sizes={2: (0.4, 0.4)})
    mim_x, mim_y = MIM_STACK[0] - size / 2, MIM_TOP - size
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": um(size), "l": um(size)})
    core.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(pya.DVector(mim_x, mim_y))))
    box(core, "topvia1", MIM_STACK[0] - 0.21, MIM_STACK[1] - 0.21, MIM_STACK[0] + 0.21, MIM_STACK[1] + 0.21)
    box(core, "topmetal1", MIM_STACK[0] - 0.82, MIM_TOP - 1.95, MIM_STACK[0] + 0.82, MIM_STACK[1] + 0.82)

    # Bottom plate down to the bias row's rail
    for x in (mim_x + 1.0, mim_x + size - 1.0):
        stack(core, x, -CORE_Y + 1.0, 1, 5)

    # Island well for the bias diodes placed by the top cell
    box(core, "nwell", *ISLAND)


CLOCK_BANDS = [
    # inverter, NMOS, PMOS, active bottom, output height
    (1, "XMn1", "XMp1", 29.8, 30.05),
    (2, "XMn2", "XMp2", 26.4, 26.9),
    (3, "XMn3", "XMp3", 21.0, 22.0),
    (4, "XMn4", "XMp4", 15.6, 16.6),
]


def draw_clock(cell):
    # NMOS on the left, PMOS on the right; each output joins the axis
    box(cell, "nwell", 0.76, 14.8, 3.4, 35.1)
    ntap(cell, 1.0, 32.2, 2.2)
    box(cell, "metal1", -3.4, CORE_Y, -3.1, 31.3)
    box(cell, "metal1", 2.9, 15.6, 3.2, CORE_Y + RAIL_TOP[0] + 0.1)
    bars = {}
    for number, nmos, pmos, bottom, middle in CLOCK_BANDS:
        for name, x, rail in ((nmos, -2.6, -3.4), (pmos, 1.28, 3.2)):
            device = Mos(cell, name, x, bottom)
            device.gate_bar(cell, [0, 1], -1)
            top = device.top
            box(cell, "metal1", device.strip(0) - 0.08, top, device.strip(0) + 0.08, top + 0.5)
            box(cell, "metal1", device.strip(2) - 0.08, top, device.strip(2) + 0.08, top + 0.5)
            box(cell, "metal1", min(rail, device.strip(0) - 0.08), top + 0.2, max(rail, device.strip(2) + 0.08), top + 0.5)
            strip_via(cell, device.strip(1), middle)
        bar = bottom - 0.33
        box(cell, "metal1", -1.6, bar - 0.15, 1.6, bar + 0.15)
        bars[number] = bar
        wire(cell, "metal2", [(-1.94, middle), (1.94, middle)])

    # Input and links between stages, alternating metal3 and metal4 on the axis
    top_edge = CORE_Y + CORE_TOP
    wire(cell, "metal3", [(0.7, top_edge), (0.7, bars[1])])
    stack(cell, 0.7, bars[1], 1, 3, flat=True)
    links = [(1, 2, 4, 0.0, -0.7), (2, 3, 3, 0.7, 0.7), (3, 4, 4, 0.0, -0.7)]
    for source, target, metal, x, landing in links:
        middle = CLOCK_BANDS[source - 1][4]
        via(cell, x, middle, 2, metal, sizes={3: (0.3, 0.5)})
        name = METALS[metal - 1]
        end = bars[target] if source != 3 else CORE_Y + CLOCK_LINES["clkb_int"]
        wire(cell, name, [(x, middle), (x, end)])
        wire(cell, name, [(x, bars[target]), (landing, bars[target])])
        stack(cell, landing, bars[target], 1, metal, flat=True)
    via(cell, 0, CORE_Y + CLOCK_LINES["clkb_int"], 3, 4)
    via(cell, 0, CLOCK_BANDS[3][4], 2, 3)
    wire(cell, "metal3", [(0, CLOCK_BANDS[3][4]), (0, CORE_Y + CLOCK_LINES["clk_int"])])


def draw_diode(cell, name, x, track):
    # Bias diode in a core's well island: gate and drain on the bar, source up to vdd on metal3
    device = Mos(cell, name, x, CORE_Y + ROW_A_Y)
    bar = device.y - 0.33
    device.gate_bar(cell, [0], -1)
    box(cell, "metal1", device.gate(0), bar - 0.15, device.strip(1) + 0.08, bar + 0.15)
    box(cell, "metal1", device.strip(1) - 0.08, bar - 0.15, device.strip(1) + 0.08, device.y + 0.2)
    stack(cell, device.strip(0), device.top + 0.6, 1, 3)
    box(cell, "metal1", device.strip(0) - 0.08, device.top, device.strip(0) + 0.08, device.top + 0.6)
    rail = CORE_Y + sum(RAIL_TOP) / 2
    stack(cell, device.strip(0), rail, 1, 3)
    wire(cell, "metal3", [(device.strip(0), device.top + 0.6), (device.strip(0), rail)])
    landing = device.gate(0)
    stack(cell, landing, bar, 1, 4, flat=True)
    wire(cell, "metal4", [(landing, bar), (landing, track)])
    via(cell, landing, track, 3, 4)


def draw_tail_diode(cell):
    # Tail diode turned on its side in core p's island, so its 8 um fingers fit under the Wilson row
    x = -(CORE_X + TAIL_DIODE_X)
    y = CORE_Y + 1.6
    device = Mos(cell, "XMtail_diode", x, y, rotated=True)
    strips = [y + 0.15 + index * device.pitch for index in range(device.fingers + 1)]
    gates = [y + 0.34 + index * device.pitch + device.length / 2 for index in range(device.fingers)]
    right = x + device.finger

    # Join the gate ends on the outer side and tie the drains to them
    box(cell, "gatpoly", x - 0.48, gates[0] - 0.5, x - 0.18, gates[-1] + 0.5)
    for gate in gates:
        box(cell, "cont", x - 0.41, gate - 0.08, x - 0.25, gate + 0.08)
    box(cell, "metal1", x - 0.48, strips[0] - 0.08, x - 0.18, strips[-1] + 0.08)
    for strip in strips[1::2]:
        box(cell, "metal1", x - 0.48, strip - 0.08, x + 0.4, strip + 0.08)

    # Join the sources on the inner side and take them up to vdd on metal3
    sources = strips[0::2]
    box(cell, "metal1", right + 0.18, sources[0] - 0.08, right + 0.48, sources[-1] + 0.08)
    for strip in sources:
        box(cell, "metal1", right - 0.4, strip - 0.08, right + 0.48, strip + 0.08)
    middle = (strips[0] + strips[-1]) / 2
    rail = CORE_Y + sum(RAIL_TOP) / 2
    stack(cell, right + 0.33, middle, 1, 3)
    stack(cell, right + 0.33, rail, 1, 3)
    wire(cell, "metal3", [(right + 0.33, middle), (right + 0.33, rail)])

    # Take the gate down to the vtail track on metal4
    stack(cell, x - 0.33, middle, 1, 4)
    wire(cell, "metal4", [(x - 0.33, middle), (x - 0.33, BIAS_TRACKS["vtail"])])
    via(cell, x - 0.33, BIAS_TRACKS["vtail"], 3, 4)


def build():
    top_cell = layout.create_cell("vcdu_pair")
    draw_bias(top_cell)
    core = layout.create_cell("vcdu_core")
    draw_core(core)
    top_cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DVector(CORE_X, CORE_Y))))
    top_cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(-CORE_X, CORE_Y))))
    draw_clock(top_cell)

    # Landings of the cores' metal4 links on the bias tracks
    for side, track in ((1, "irefn"), (-1, "irefp")):
        via(top_cell, side * (CORE_X + 24.03), BIAS_TRACKS[track], 3, 4)
    for side in (1, -1):
        via(top_cell, side * (CORE_X + 20.0), BIAS_TRACKS["vtail"], 3, 4)
        via(top_cell, side * (CORE_X + 25.33), BIAS_TRACKS["vcasc"], 3, 4)
    draw_diode(top_cell, "XMcasc_diode", CORE_X + 45.0, BIAS_TRACKS["vcasc"])
    draw_tail_diode(top_cell)

    # vss between the bias rail and the cores' rail
    for side in (1, -1):
        box(top_cell, "metal1", side * 64.3, 0.2, side * 64.9, CORE_Y + 0.8)

    # ibias from the input diode's gate line
    via(top_cell, 0, 6.0, 1, 2)
    wire(top_cell, "metal2", [(0, 6.0), (0, 0.0)])

    # Ports
    top_edge = CORE_Y + CORE_TOP
    for text, metal, x, y in (("vdd", "metal1", 0, CORE_Y + sum(RAIL_TOP) / 2), ("vss", "metal1", -20.0, 0.6),
                              ("ibias", "metal2", 0, 0.2), ("clk", "metal3", 0.7, top_edge - 0.2),
                              ("clk_int", "metal3", 0, CORE_Y + CLOCK_LINES["clk_int"]),
                              ("vinn", "metal3", CORE_X + 10.2, top_edge - 0.2),
                              ("vinp", "metal3", -(CORE_X + 10.2), top_edge - 0.2),
                              ("outn", "metal3", CORE_X + 42.0, top_edge - 0.2),
                              ("outp", "metal3", -(CORE_X + 42.0), top_edge - 0.2)):
        label(top_cell, metal, x, y, text)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"layout: wrote {OUTPUT}")


build()
