import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/layout/ft_core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ft_core")


# DRAWING PRIMITIVES
def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def shapes_of(cell, trans, layer):
    found = set()
    index = layout.layer(*LAYERS[layer])
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            box = shapes.shape().bbox().transformed(shapes.trans()).transformed(trans)
            found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        shapes.next()
    return sorted(found)


class Device:
    """A placed MOS PCell with its strips and gates in the top cell's coordinates."""

    def __init__(self, kind, w, l, ng, x, y, rotation=0):
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        trans = pya.Trans(rotation, False, nm(x), nm(y))
        top.insert(pya.CellInstArray(self.cell.cell_index(), trans))
        boxes = shapes_of(self.cell, trans, "activ")
        self.activ = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                      max(b[2] for b in boxes), max(b[3] for b in boxes))
        strips = shapes_of(self.cell, trans, "m1")
        self.strips = sorted({b for b in strips if not any(o != b and o[0] <= b[0] and o[1] <= b[1]
                                                           and o[2] >= b[2] and o[3] >= b[3] for o in strips)})
        self.gates = shapes_of(self.cell, trans, "poly")

    def strip_x(self, index):
        box = self.strips[index]
        return (box[0] + box[2]) / 2


def via(x, y, bottom, top_layer):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    if bottom == "GatPoly":
        rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)   # M1.d area
    if bottom == "Metal1" and top_layer == "Metal2":
        rect("m1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    if bottom in ("GatPoly", "Metal1") and top_layer == "Metal3":
        rect("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)   # M2.d area


def tap(kind, x, y, width, height):
    cell = pcell(kind, w=f"{width}u", l=f"{height}u")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


# NETS ON METAL3 AND THE METAL4 SPINE
# Every horizontal Metal3 track carries one net. A net drawn in more than one place
# runs its tracks to its own vertical Metal4 line in the spine, which stands between
# the array and the rows.
tracks = []        # (net, y, x_from, x_to)
PORTS = ["vdda", "vss", "vbp", "vbu", "sense", "tap", "inn", "cal", "calb",
         "trim_p0", "trim_p1", "trim_p2", "trim_p3", "trim_n0", "trim_n1", "trim_n2", "trim_n3",
         "dec", "da", "db"]


def track(net, y, x_from, x_to):
    tracks.append((net, y, x_from, x_to))


# Supplies and biases stand between the nets that swing (out, the hysteresis gate and
# the controls) and the decision nodes and inputs, in the spine and in every channel.
QUIET = ["vdda", "vss", "vbp", "vbu", "vbs"]
SENSITIVE = ["sense", "tap", "inp", "inn", "common", "da", "db"]


def rank(net):
    return 2 if net in SENSITIVE else 1 if net in QUIET else 0


# TRIM ARRAY
# Units sit in columns of PITCH. Band A (vdda well) holds the source and keeper,
# turned so their 12.5 um channels run vertically; band B the NMOS of the steering
# gate over a substrate-tie rail; band C (common well) the steering PMOS, the trim
# device and the dump, whose gates share one poly bridge. su and sd run on Metal2.
PITCH = 4.0
X0 = 0.0
BITS = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "h"]
Y_VBU = -8.5
# The hysteresis gate lines swing on every decision, so they keep 1.2 um from the
# static bit lines.
Y_BAR = {bit: -18.6 - 0.5 * index for index, bit in enumerate(BITS[:8])} | {"h": -23.3}
Y_HOLD = {bit: -25.9 - 0.5 * index for index, bit in enumerate(BITS[:8])} | {"h": -30.6}
Y_D = {"p": -33.85, "n": -34.35, "h": -34.35}
Y_IN = {"p": -35.2, "n": -35.9, "h": -35.9}
Y_VSS = -41.5


def interleaved_order():
    """Trim units at -15..15 about the middle, p0 and n0 nearest, then the groups in turn."""
    order = {-1: "p0", 1: "n0"}
    distance = 2
    for bit in (1, 2, 3):
        count = 2 ** bit // 2                 # positions a side for each group
        for _ in range(count):
            for side in ("p", "n"):
                order[-distance] = order[distance] = f"{side}{bit}"
                distance += 1
    return [order[position] for position in range(-15, 16) if position]


def unit_column(c, unit):
    dummy = unit is None
    side = None if dummy else unit[0]

    # band A
    source = Device("pmos", 1, 12.5, 1, c + 1.3, -15.1, rotation=1)
    keeper = Device("pmos", 0.5, 12.5, 1, c + 2.8, -15.1, rotation=1)
    rect("poly", c + 1.3, Y_VBU - 0.25, c + 2.3, Y_VBU + 0.25)
    for device in (source, keeper):
        low, high = device.activ[0] + 0.05, device.activ[2] - 0.05
        rect("m1", low, -2.23, high, -1.1)
    if dummy:
        via(c + 1.8, Y_VBU, "GatPoly", "Metal1")
        rect("m1", c + 0.35, -15.03, c + 2.75, -14.87)
        rect("m1", c + 1.65, -15.03, c + 1.95, -1.1)
    else:
        via(c + 1.8, Y_VBU, "GatPoly", "Metal3")
        via(c + 0.75, -14.95, "Metal1", "Metal2")
        rect("m1", c + 2.35, -15.03, c + 3.745, -14.87)
        via(c + 3.6, -14.95, "Metal1", "Metal2")

    # band B
    steer_n = Device("nmos", 1.5, 0.13, 1, c + 0.6, -17.7)
    gate = steer_n.gates[0]
    if dummy:
        rect("poly", gate[0], -18.5, gate[2], gate[1] + 0.05)
        via(c + 1.0, -18.35, "GatPoly", "Metal1")
        rect("m1", c + 0.67, -24.3, c + 1.34, -16.3)
    else:
        y = Y_BAR[unit]
        rect("poly", c + 0.905, y - 0.1, c + 1.105, gate[1] + 0.05)
        rect("poly", c + 0.905, y - 0.1, c + 2.15, y + 0.1)
        via(c + 2.0, y, "GatPoly", "Metal3")
        via(c + 0.75, -16.95, "Metal1", "Metal2")
        rect("m1", c + 1.18, -17.05, c + 3.745, -16.85)
        via(c + 3.6, -16.95, "Metal1", "Metal2")

    # band C
    steer_p = Device("pmos", 1.5, 0.13, 1, c + 0.6, -32.9)
    trim = Device("pmos", 1, 2, 1, c + 0.6, -34.6)
    dump = Device("pmos", 6, 2, 1, c + 0.6, -42.5)
    rect("poly", trim.gates[0][0], -36.5, trim.gates[0][2], -34.6)
    rect("psd", c + 0.42, -42.8, c + 3.38, -31.1)
    gate = steer_p.gates[0]
    if dummy:
        rect("poly", gate[0], gate[3] - 0.05, gate[2], -30.75)
        via(c + 1.0, -30.9, "GatPoly", "Metal1")
        rect("m1", c + 0.84, -31.4, c + 1.16, -30.74)
        rect("m1", c + 0.67, -32.9, c + 1.34, -31.4)
        rect("m1", c + 0.67, -43.5, c + 0.83, -31.4)
        via(c + 1.94, -35.5, "GatPoly", "Metal1")
        rect("m1", c + 0.67, -35.6, c + 2.1, -35.4)
        rect("m1", c + 2.97, -43.5, c + 3.13, -33.6)
    else:
        y = Y_HOLD[unit]
        rect("poly", c + 0.905, gate[3] - 0.05, c + 1.105, y + 0.1)
        rect("poly", c + 0.905, y - 0.1, c + 2.15, y + 0.1)
        via(c + 2.0, y, "GatPoly", "Metal3")
        via(c + 0.75, -32.15, "Metal1", "Metal2")
        rect("m1", c + 1.18, -32.25, c + 3.745, -32.05)
        via(c + 3.6, -32.15, "Metal1", "Metal2")
        via(c + 0.75, -34.1, "Metal1", "Metal2")
        via(c + 3.05, Y_D[side], "Metal1", "Metal3")
        via(c + 1.94, Y_IN[side], "GatPoly", "Metal3")
        via(c + 0.75, Y_VSS, "Metal1", "Metal3")
        rect("m1", c + 2.97, -37.1, c + 3.745, -36.9)
        via(c + 3.6, -37.0, "Metal1", "Metal2")
        rect("m2", c + 0.65, -34.1, c + 0.85, -14.95)     # su
        rect("m2", c + 3.5, -37.0, c + 3.7, -14.95)       # sd


# The hysteresis unit closes the array next to the spine. In the middle its gate
# lines ran 70 um over the common well and beside the da track, and the kick through
# about 1 fF to each turned the band negative on the extracted core.
columns = [None] + interleaved_order() + ["h", None]
for index, unit in enumerate(columns):
    unit_column(X0 + index * PITCH, unit)
ARRAY_RIGHT = X0 + len(columns) * PITCH

# wells and ties of the array
rect("nwell", X0 - 0.8, -15.5, ARRAY_RIGHT + 1.5, 0.0)
# The common well starts under the steering PMOS, so the hold lines above it face the
# substrate and not the pair's source node.
rect("nwell", X0 - 0.8, -44.7, ARRAY_RIGHT + 1.5, -31.0)
tap("ntap1", X0 - 0.5, -1.3, ARRAY_RIGHT + 1.5 - X0, 1)
rect("m1", X0 - 0.3, -1.22, ARRAY_RIGHT + 1.3, -0.38)
tap("ptap1", X0 - 0.5, -24.6, ARRAY_RIGHT + 1.5 - X0, 0.6)
rect("m1", X0 - 0.3, -24.43, ARRAY_RIGHT + 1.3, -24.17)
tap("ntap1", X0 - 0.5, -44.4, ARRAY_RIGHT + 1.5 - X0, 1)
rect("m1", X0 - 0.3, -44.32, ARRAY_RIGHT + 1.3, -43.48)
for net, y in (("vdda", -0.8), ("vss", -24.3), ("common", -43.9)):
    via(ARRAY_RIGHT + 1.0, y, "Metal1", "Metal3")
    track(net, y, ARRAY_RIGHT + 1.0, ARRAY_RIGHT + 1.0)

# array tracks
# Each track starts at the first column that uses it and runs right to the spine.
def first_column(test):
    return X0 + min(index for index, unit in enumerate(columns) if unit and test(unit)) * PITCH


# vbu serves the array alone, so it stops at the last unit and carries its own label
# there instead of a spine line that every hysteresis line would cross.
track("vbu", Y_VBU, first_column(lambda unit: True), first_column(lambda unit: unit == "h") + 1.8)
for bit in BITS[:8]:
    start = first_column(lambda unit: unit == bit)
    track(f"bar_{bit}", Y_BAR[bit], start, ARRAY_RIGHT)
    track(f"hold_{bit}", Y_HOLD[bit], start, ARRAY_RIGHT)
start = first_column(lambda unit: unit == "h")
track("bar_h", Y_BAR["h"], start, ARRAY_RIGHT)
track("hold_h", Y_HOLD["h"], start, ARRAY_RIGHT)
# A quarter of a femtofarad from hold_h to da or to the common well was enough to close
# the hysteresis band on the extracted chain, so a vss line runs between them.
track("vss", -31.55, start, ARRAY_RIGHT)
track("da", Y_D["p"], first_column(lambda unit: unit[0] == "p"), ARRAY_RIGHT)
track("db", Y_D["n"], first_column(lambda unit: unit[0] != "p"), ARRAY_RIGHT)
track("inp", Y_IN["p"], first_column(lambda unit: unit[0] == "p"), ARRAY_RIGHT)
track("inn", Y_IN["n"], first_column(lambda unit: unit[0] != "p"), ARRAY_RIGHT)
track("vss", Y_VSS, first_column(lambda unit: True), ARRAY_RIGHT)


# ROWS
# A row is a line of unturned devices under its own channel of Metal3 tracks, one a
# net. Each strip rises on Metal2 from a via at its top; each gate is strapped under
# its device to a contact beside it, whose Metal2 rises past the device.
class Row:
    def __init__(self, kind, tap_net, ring=False, order=None):
        self.kind, self.tap_net, self.ring, self.order = kind, tap_net, ring, order
        self.items = []

    def add(self, w, l, ng, strips, gate, space=0.0):
        self.items.append((w, l, ng, strips, gate, space))

    def nets(self):
        nets = []
        for _, _, _, strips, gate, _ in self.items:
            for net in [*strips, gate]:
                if net not in nets:
                    nets.append(net)
        if self.tap_net not in nets:
            nets.append(self.tap_net)
        if self.order:
            return sorted(nets, key=self.order.index)
        return sorted(nets, key=rank)

    def build(self, x0, y_top):
        self.x0, self.y_top = x0, y_top
        nets = self.nets()
        track_y, y = {}, self.y_top - 0.4
        for net in nets:
            while any(abs(y - other) < 0.55 for other in blocked):
                y -= 0.1
            track_y[net] = y
            y -= 0.6
        activ_top = min(track_y.values()) - (2.0 if self.ring else 1.0)
        taps = {net: [] for net in nets}
        x = self.x0
        bottoms = []
        for w, l, ng, strips, gate, space in self.items:
            x += space
            device = Device(self.kind, w, l, ng, x, activ_top - w / ng)
            _, bottom, right, _ = device.activ
            bottoms.append(bottom)
            assert len(device.strips) == len(strips), (strips, device.strips)
            for index, net in enumerate(strips):
                sx = device.strip_x(index)
                sy = device.strips[index][3] - 0.13
                via(sx, sy, "Metal1", "Metal2")
                rect("m2", sx - 0.1, sy, sx + 0.1, track_y[net])
                taps[net].append(sx)
            fingers = sorted(device.gates)
            contact = right + 0.55
            for finger in fingers:
                rect("poly", finger[0], bottom - 0.55, finger[2], finger[1] + 0.05)
            rect("poly", fingers[0][0], bottom - 0.55, contact + 0.15, bottom - 0.25)
            via(contact, bottom - 0.4, "GatPoly", "Metal2")
            rect("m2", contact - 0.1, bottom - 0.4, contact + 0.1, track_y[gate])
            taps[gate].append(contact)
            x = right + 1.2
        self.right = x
        low = min(bottoms) - 0.55
        if self.kind == "pmos":
            tap("ntap1", self.x0 - 0.5, low - 1.6, self.right + 1.0 - self.x0, 1)
            tap_y = low - 1.1
            rect("m1", self.x0 - 0.3, tap_y - 0.42, self.right + 0.3, tap_y + 0.42)
            stub = self.right - 0.1
            rect("nwell", self.x0 - 0.9, low - 1.9, self.right + 0.9, activ_top + 0.6)
            self.bottom = low - 1.9
        else:
            left_x, right_x = self.x0 - 1.2, self.right + 0.4
            tap("ptap1", left_x, low - 1.0, right_x - left_x, 0.6)
            tap("ptap1", left_x, activ_top + 0.6, right_x - left_x, 0.6)
            for side_x in (left_x, right_x - 0.6):
                tap("ptap1", side_x, low - 0.1, 0.6, activ_top + 0.3 - low)
                rect("m1", side_x + 0.17, low - 0.83, side_x + 0.43, activ_top + 1.03)
                rect("psd", side_x - 0.03, low - 1.03, side_x + 0.63, activ_top + 1.23)
            tap_y = activ_top + 0.9
            stub = right_x - 0.3
            self.bottom = low - 1.0
        via(stub, tap_y, "Metal1", "Metal2")
        rect("m2", stub - 0.1, tap_y, stub + 0.1, track_y[self.tap_net])
        taps[self.tap_net].append(stub)
        for net, xs in taps.items():
            track(net, track_y[net], min(xs), max(xs))
            for tx in xs:
                via(tx, track_y[net], "Metal2", "Metal3")
        return self


# SCHMITT TRIGGER, SWITCH AND BIT BUFFERS
# PMOS rows in vdda wells, NMOS rows in substrate-tie rings, partners in the same
# order. Each group has its own short channel, because a tall shared channel ran the
# hysteresis gate lines beside each other and beside dec for some 20 um.
SCHMITT_ORDER = ["bar_h", "vdda", "hold_h", "vss", "dec", "schmitt_p", "schmitt_n"]
schmitt_p = Row("pmos", "vdda", order=SCHMITT_ORDER)
schmitt_p.add(0.3, 0.13, 1, ["vdda", "schmitt_p"], "dec")
schmitt_p.add(0.3, 0.13, 1, ["schmitt_p", "bar_h"], "dec")
schmitt_p.add(0.6, 0.13, 1, ["vss", "schmitt_p"], "bar_h")
schmitt_p.add(0.15, 0.13, 1, ["vdda", "hold_h"], "bar_h")

schmitt_n = Row("nmos", "vss", ring=True, order=SCHMITT_ORDER)
schmitt_n.add(0.3, 0.13, 1, ["vss", "schmitt_n"], "dec")
schmitt_n.add(0.3, 0.13, 1, ["schmitt_n", "bar_h"], "dec")
schmitt_n.add(0.6, 0.13, 1, ["vdda", "schmitt_n"], "bar_h")
schmitt_n.add(0.15, 0.13, 1, ["vss", "hold_h"], "bar_h")

switch_p = Row("pmos", "vdda")
switch_p.add(1, 0.13, 1, ["sense", "inp"], "cal")
switch_p.add(1, 0.13, 1, ["tap", "inp"], "calb")
switch_p.add(12, 2, 6, ["vdda", "common", "vdda", "common", "vdda", "common", "vdda"], "vbp", space=2.0)
switch_p.add(2, 2, 1, ["vdda", "vbs"], "vbp")

switch_n = Row("nmos", "vss", ring=True)
switch_n.add(1, 0.13, 1, ["sense", "inp"], "calb")
switch_n.add(1, 0.13, 1, ["tap", "inp"], "cal")

buffer_p = Row("pmos", "vdda")
buffer_n = Row("nmos", "vss", ring=True)
for bit in BITS[:8]:
    buffer_p.add(0.15, 0.13, 1, ["vdda", f"bar_{bit}"], f"trim_{bit}")
    buffer_p.add(0.15, 0.13, 1, ["vdda", f"hold_{bit}"], f"bar_{bit}")
    buffer_n.add(0.15, 0.13, 1, ["vss", f"bar_{bit}"], f"trim_{bit}")
    buffer_n.add(0.15, 0.13, 1, ["vss", f"hold_{bit}"], f"bar_{bit}")

# LOADS
# Diodes and cross-coupled devices alternate a, b, a, b between shorted dummies.
load_row = Row("nmos", "vss", ring=True)
load_row.add(4.5, 4.5, 1, ["vss", "vss"], "vss")
load_row.add(4.5, 4.5, 1, ["vss", "da"], "da")
load_row.add(3, 4.5, 1, ["vss", "db"], "da")
load_row.add(3, 4.5, 1, ["vss", "da"], "db")
load_row.add(4.5, 4.5, 1, ["vss", "db"], "db")
load_row.add(4.5, 4.5, 1, ["vss", "vss"], "vss")

# SINKS
# The bias diode stands between the two sinks, with a shorted dummy at each end.
sink_row = Row("nmos", "vss", ring=True)
sink_row.add(3, 12, 1, ["vss", "vss"], "vss")
sink_row.add(6, 12, 1, ["vss", "da"], "vbs")
sink_row.add(3, 12, 1, ["vss", "vbs"], "vbs")
sink_row.add(6, 12, 1, ["vss", "db"], "vbs")
sink_row.add(3, 12, 1, ["vss", "vss"], "vss")

# INPUT PAIR
# Common-centroid quad: each input device is two 4 um fingers on a diagonal, in one
# common well with a shorted dummy at each row end.
pair_top = Row("pmos", "common")
for strips, gate in ((["common"] * 2, "common"), (["common", "da"], "inp"),
                     (["common", "db"], "inn"), (["common"] * 2, "common")):
    pair_top.add(4, 2, 1, strips, gate)
pair_low = Row("pmos", "common")
for strips, gate in ((["common"] * 2, "common"), (["common", "db"], "inn"),
                     (["common", "da"], "inp"), (["common"] * 2, "common")):
    pair_low.add(4, 2, 1, strips, gate)


# SPINE
# dec, bar_h and hold_h take the first spine lines, next to the array, so no row track
# crosses them. The Schmitt rows stand side by side at the top, and these lines cross
# only static bit lines and vss on their way down to the hysteresis unit.
rows = [schmitt_p, schmitt_n, switch_p, switch_n, buffer_p, buffer_n, sink_row, load_row, pair_top, pair_low]
regions = [{net for net, *_ in tracks}, *[set(row.nets()) for row in rows]]
spine_nets = sorted({net for region in regions for net in region
                     if net != "vbu" and (net in PORTS or sum(net in region for region in regions) > 1)},
                    key=lambda net: (rank(net), SENSITIVE.index(net) if net in SENSITIVE else net))
spine_nets.sort(key=lambda net: net not in ("hold_h", "bar_h", "dec"))
spine_x, x = {}, ARRAY_RIGHT + 3.0
for net in spine_nets:
    spine_x[net] = x
    x += 1.6 if net in ("bar_h", "hold_h", "dec", *SENSITIVE) else 0.8
rows_x = max(spine_x.values()) + 3.0
# Row tracks keep clear of the array's, since both run into the spine from either side.
blocked = [y for _, y, *_ in tracks]
schmitt_p.build(rows_x, 0.0)
schmitt_n.build(schmitt_p.right + 3.0, 0.0)
y_top = min(schmitt_p.bottom, schmitt_n.bottom) - 2.5
for row in rows[2:]:
    row.build(rows_x, y_top)
    y_top = row.bottom - (0.3 if row is pair_top else 2.5)

for net, y, x_from, x_to in tracks:
    x_end = spine_x.get(net, x_to)
    rect("m3", min(x_from, x_end) - 0.145, y - 0.12, max(x_to, x_end) + 0.145, y + 0.12)
    if net in spine_x:
        via(x_end, y, "Metal3", "Metal4")
vbu_x = first_column(lambda unit: unit == "h") + 1.8
rect("m3pin", vbu_x - 0.14, Y_VBU - 0.1, vbu_x + 0.14, Y_VBU + 0.1)
top.shapes(layout.layer(*LAYERS["m3text"])).insert(pya.Text("vbu", pya.Trans(nm(vbu_x), nm(Y_VBU))))
for net, x in spine_x.items():
    ys = [y for other, y, *_ in tracks if other == net]
    rect("m4", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
    if net in PORTS:
        y = max(ys)
        rect("m4pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.shapes(layout.layer(*LAYERS["m4text"])).insert(pya.Text(net, pya.Trans(nm(x), nm(y))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.bbox().width() / 1000:.1f} um x {top.bbox().height() / 1000:.1f} um")
