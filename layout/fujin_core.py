"""Draws fujin_core: the HBT pair with its RF networks and loads above, the bias and DAC transistors below."""

import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [PDK + "/libs.tech/klayout/python",
             PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: F401,E402
import sg13g2_pycell_lib  # noqa: F401,E402
import klayout.db as db  # noqa: E402

# sizes shared with cells/fujin_detector.spice and cells/fujin_bias.spice
R_B = {"w": "1u", "l": "0.72u"}
R_C = {"w": "0.5u", "l": "24.3u"}
R_T = {"w": "22u", "l": "0.6u"}
C_T = {"w": "11.6u", "l": "11.6u", "wfeed": "2u"}
C_BLK = {"w": "11.6u", "l": "11.6u", "wfeed": "2u"}
C_DEC = {"w": "5u", "l": "5u"}
C_HBT = {"w": "20u", "l": "20u"}
C_DAC = {"w": "10u", "l": "10u"}

OUT = "build/layout/fujin_core.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fujin_core")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
          "tm1": (126, 0), "extblock": (111, 0)}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, db.DVector(x, y))))


def via(x1, y1, x2, y2, lower, upper):
    """Via arrays and landing metal between two metals over a rectangle."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cut = VIAS[level]
        size, space, margin = (0.42, 0.42, 0.45) if cut == "tv1" else (0.19, 0.22, 0.06)
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        if columns > 3 and rows > 3 and cut != "tv1":
            # large arrays need wider spacing (V1.b1 to V4.b1)
            space = 0.29
            columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
            rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                box(cut, x, y, x + size, y + size)


# kit devices, one PCell frozen at a time
frozen = {}


def device(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in frozen:
        variant = layout.create_cell(name, "SG13_dev", params)
        frozen[key] = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
    return frozen[key]


def copy_kit_cell(path, name):
    source = db.Layout()
    source.read(path)
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


npn = copy_kit_cell(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds", "npn13G2")
inverter = copy_kit_cell(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "sg13g2_inv_1")


# bias and DAC transistors: rows with M2 buses above (sources, drains, taps) and below (gates),
# reached by M1 stubs, and every bus running left to its net's M3 trunk
TRUNK_X0 = -2.0
trunks = {}
spans = {}


def trunk_x(net):
    if net not in trunks:
        trunks[net] = TRUNK_X0 - 0.8 * len(trunks)
    return trunks[net]


def reach(net, y):
    low, high = spans.get(net, (y, y))
    spans[net] = (min(low, y), max(high, y))


def bus(net, y, x_end):
    x = trunk_x(net)
    box("m2", x, y, x_end, y + 0.3)
    via(x, y, x + 0.4, y + 0.3, "m2", "m3")
    reach(net, y)
    reach(net, y + 0.3)


def stub(x, y_from, y_bus, up):
    y_end = y_bus + 0.3 if up else y_bus
    box("m1", x - 0.15, y_from, x + 0.15, y_end)
    via(x - 0.15, y_bus, x + 0.15, y_bus + 0.3, "m1", "m2")


# Nets of the DAC's current paths stay local: each row's bus runs only to a Metal3 strap, and the straps
# meet on Metal4 lines, because every femtofarad on them slows the collectors through the on switches.
LOCAL = ["srcf", "src5", "src4", "src3", "src2", "src1", "src0", "srch", "col_rf", "col_ref"]
INNER = ["srch_mid"]
strap_spans = {}
risers = {}


def strap(net, x, y):
    low, high = strap_spans.get((net, x), (y, y))
    strap_spans[(net, x)] = (min(low, y), max(high, y))


def channels(ups, downs, y_up, y_down, x_end, strap_of, riser=False):
    """Buses for the terminals of one row: ups start at y_up, downs end at y_down."""
    for terminals, upward in ((ups, True), (downs, False)):
        # collector buses go outermost, so their straps pass no other bus's via
        nets = sorted(dict.fromkeys(net for _, _, net in terminals), key=lambda name: name.startswith("col"))
        for index, net in enumerate(nets):
            y = y_up + 0.6 * index if upward else y_down - 0.3 - 0.6 * index
            xs = [x for x, _, name in terminals if name == net]
            if net in LOCAL:
                for x_strap in sorted(set(strap_of(net, x) for x in xs)):
                    near = [x for x in xs if strap_of(net, x) == x_strap] + [x_strap]
                    box("m2", min(near) - 0.3, y, max(near) + 0.3, y + 0.3)
                    if riser and not net.startswith("col"):
                        # the switches reach the source lines on Metal5, clear of the array's straps
                        via(x_strap - 0.15, y, x_strap + 0.15, y + 0.3, "m2", "m5")
                        for metal in ("m3", "m4"):
                            box(metal, x_strap - 0.2, y - 0.05, x_strap + 0.2, y + 0.35)
                        risers[(net, x_strap)] = y + 0.3
                        continue
                    via(x_strap - 0.15, y, x_strap + 0.15, y + 0.3, "m2", "m3")
                    strap(net, x_strap, y)
                    strap(net, x_strap, y + 0.3)
            else:
                bus(net, y, x_end)
            for x, y_from, name in terminals:
                if name == net:
                    stub(x, y_from, y, upward)
    count_up = len(set(n for _, _, n in ups))
    count_down = len(set(n for _, _, n in downs))
    return y_up + 0.6 * count_up, y_down - 0.6 * count_down


def mos_row(items, y0, well, x0=0.0, strap_of=None, riser=False):
    """items: (kind, w, l, nets) with nets (d, g, s) for a MOS or a pair of fingers with one drain, (net,) for
    a tap, ("dummy", w, l, None) for gate poly on field, or ("gap", width)."""
    x = x0
    ups, downs, inner = [], [], []
    height = max((item[1] for item in items if item[0] in ("pmos", "nmos", "pair", "dummy")), default=1)
    previous = None
    for item in items:
        kind = item[0]
        if previous is not None:
            x += 0.6 if "tap" in (kind + previous) else 0.3
        if kind == "gap":
            x += item[1]
        elif kind == "dummy":
            box("poly", x + 0.34, y0 - 0.18, x + 0.34 + item[2], y0 + item[1] + 0.18)
            x += item[2] + 0.68
        elif kind in ("ntap", "ptap"):
            # a tap as tall as the row keeps its buried layer clear of the well's corners (NBL.a)
            tall = height if kind == "ntap" else 1
            place(device(kind + "1", {"w": "1u", "l": f"{tall}u"}), x, y0)
            ups.append((x + 0.5, y0 + 0.5, item[1]))
            x += 1.0
        else:
            _, w, l, (drain, gate, source) = item[:4]
            if len(item) > 4 and item[4]:
                drain, source = source, drain
            if kind == "pair":
                place(device("pmos", {"w": f"{2 * w}u", "l": f"{l}u", "ng": 2}), x, y0)
                length = 2 * l + 1.06
                terminals = ((x + 0.15, source), (x + l + 0.53, drain), (x + length - 0.15, source))
                fingers = (x + 0.34, x + l + 0.72)
            else:
                place(device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}), x, y0)
                length = l + 0.68
                terminals = ((x + 0.15, source), (x + length - 0.15, drain))
                fingers = (x + 0.34,)
            for x_terminal, net in terminals:
                if net in INNER:
                    inner.append(x_terminal)
                else:
                    ups.append((x_terminal, y0, net))
            # gate heads: the PCell draws no gate contact
            for left in fingers:
                centre = left + l / 2
                box("poly", left, y0 - 0.63, left + l, y0)
                if l < 0.3:
                    # a short gate widens below the Activ to enclose its contact
                    box("poly", centre - 0.15, y0 - 0.63, centre + 0.15, y0 - 0.33)
                box("cont", centre - 0.08, y0 - 0.56, centre + 0.08, y0 - 0.40)
                box("m1", centre - 0.15, y0 - 0.61, centre + 0.15, y0 - 0.35)
                downs.append((centre, y0 - 0.35, gate))
            x += length
        previous = kind
    if inner:
        # the node inside the series half unit joins its two neighbouring strips on Metal1
        box("m1", min(inner) - 0.15, y0 + height / 2 - 0.25, max(inner) + 0.15, y0 + height / 2 + 0.25)
    if well:
        box("nwell", x0 - 0.31, y0 - 0.31, x + 0.31, y0 + height + 0.31)
    return channels(ups, downs, y0 + height + 0.5, y0 - 0.9, x, strap_of, riser)


def inverter_row(pairs, y0):
    """Kit inverters side by side; pairs are (input, output) nets. Rails go left to their trunks."""
    ups, downs = [], []
    for index, (net_in, net_out) in enumerate(pairs):
        x = 1.44 * index
        place(inverter, x, y0)
        # input climbs over the vdd rail on Metal2, output drops under the vss rail
        via(x + 0.375, y0 + 1.59, x + 0.565, y0 + 1.78, "m1", "m2")
        box("m2", x + 0.37, y0 + 1.52, x + 0.57, y0 + 4.6)
        via(x + 0.32, y0 + 4.3, x + 0.62, y0 + 4.6, "m1", "m2")
        ups.append((x + 0.47, y0 + 4.3, net_in))
        via(x + 0.875, y0 + 0.70, x + 1.065, y0 + 0.89, "m1", "m2")
        box("m2", x + 0.87, y0 - 0.8, x + 1.07, y0 + 0.95)
        via(x + 0.82, y0 - 0.8, x + 1.12, y0 - 0.5, "m1", "m2")
        downs.append((x + 0.97, y0 - 0.5, net_out))
    for net, y in (("vdd", y0 + 3.56), ("vss", y0 - 0.22)):
        box("m1", -1.2, y, 0, y + 0.44)
        via(-1.2, y + 0.07, -0.8, y + 0.37, "m1", "m2")
        bus(net, y + 0.07, -0.8)
    return channels(ups, downs, y0 + 4.9, y0 - 1.1, 1.44 * len(pairs), None)


# DAC units in common centroid: each place and its point reflection carry the same group
UNITS = {"vbp_dac": 110, "srcf": 32, "src5": 32, "src4": 16, "src3": 8, "src2": 4, "src1": 2, "src0": 1}
ROWS, COLUMNS = 9, 23
CENTRE = (ROWS // 2, COLUMNS // 2)
grid = [[None] * COLUMNS for _ in range(ROWS)]
grid[CENTRE[0]][CENTRE[1]] = "src0"
# the half unit is two units in series beside the LSB, and the diode takes their reflections
grid[CENTRE[0]][CENTRE[1] - 2], grid[CENTRE[0]][CENTRE[1] - 1] = "srch_top", "srch"
grid[CENTRE[0]][CENTRE[1] + 1] = grid[CENTRE[0]][CENTRE[1] + 2] = "vbp_dac"
# each group fills whole columns from the centre outwards on the left, and its reflection on the right, so
# its units sit in two compact blocks next to the switches and its wiring stays short
half = [(r, CENTRE[1]) for r in range(CENTRE[0])] + [(r, c) for c in reversed(range(CENTRE[1])) for r in range(ROWS)]
free = [place for place in half if grid[place[0]][place[1]] is None]
sequence = []
for net in ("srcf", "src5", "src4", "src3", "src2", "src1", "vbp_dac"):
    sequence += [net] * ((UNITS[net] - sum(row.count(net) for row in grid)) // 2)
assert len(free) == len(sequence)
for (r, c), net in zip(free, sequence):
    grid[r][c] = grid[ROWS - 1 - r][COLUMNS - 1 - c] = net
for net, count in UNITS.items():
    assert sum(row.count(net) for row in grid) == count, net

UNIT_W, UNIT_L = 4, 4
UNIT_LENGTH = UNIT_L + 0.68
UNIT = ("pmos", UNIT_W, UNIT_L)
# The ring is gate poly on field: dummy transistors would triple the extracted netlist's run time
# for no change in what it simulates.
DUMMY = ("dummy", UNIT_W, UNIT_L, None)
# taps placed symmetrically about the centre, and never between the two halves of the half unit
TAP_AFTER = {1, 5, 9, 14, 18, 22}


def dac_items(row):
    """One row of the ringed array: a dummy at each end, taps every four or five places."""
    places = [None] + row + [None]
    items = [("ntap", "vdd")]
    column = 0
    while column < len(places):
        net = places[column]
        shared = (column % 2 == 1 and column + 1 < len(places) and column not in TAP_AFTER
                  and net in UNITS and places[column + 1] == net)
        if shared:
            # Two units of one group share their drain as the fingers of one device, which shrinks the
            # drain junction that loads the collector; the gap keeps the columns of every row aligned.
            items.append(("pair", UNIT_W, UNIT_L, (net, "vbp_dac", "vdd")))
            items.append(("gap", 0.3))
            column += 1
        elif net is None:
            items.append(DUMMY)
        elif net == "srch_top":
            items.append(UNIT + (("srch_mid", "vbp_dac", "vdd"), False))
        elif net == "srch":
            items.append(UNIT + (("srch", "vbp_dac", "srch_mid"), False))
        else:
            # even columns face their drains onto the odd column on their left, to share one strap
            items.append(UNIT + ((net, "vbp_dac", "vdd"), column % 2 == 0))
        if column in TAP_AFTER or column == len(places) - 1:
            items.append(("ntap", "vdd"))
        column += 1
    return items


def interleave(pattern, devices):
    return [devices[letter] for letter in pattern]


def with_taps(items, tap, every):
    out = [tap]
    for index, item in enumerate(items):
        out.append(item)
        if (index + 1) % every == 0 or index == len(items) - 1:
            out.append(tap)
    return out


mirror = interleave("ABCDCCDCBAABCDCCDCBAABCDC", {
    "A": ("nmos", 2, 4, ("vbn", "vbn", "vss")),
    "B": ("nmos", 2, 4, ("hbt_x", "vbn", "vss")),
    "C": ("nmos", 2, 4, ("dac_x", "vbn", "vss")),
    "D": ("nmos", 2, 4, ("ibias_cmp", "vbn", "vss"))})
cascodes = interleave("ACBCCBCAACBCCBCAACBC", {
    "A": ("nmos", 2, 1, ("iptat", "iptat", "vbn")),
    "B": ("nmos", 2, 1, ("hbt_d", "iptat", "hbt_x")),
    "C": ("nmos", 2, 1, ("vbp_dac", "iptat", "dac_x"))})
hbt_mirror = interleave("BAAB", {
    "A": ("pmos", 4, 2, ("hbt_d", "hbt_d", "vdd")),
    "B": ("pmos", 4, 2, ("vb_hbt", "hbt_d", "vdd"))})
# each bit's switches are as wide as its units, so every unit sees the same drain voltage
# The LSB's and the half unit's switches stay at the narrowest contacted width instead.
SWITCH_W, SWITCH_L, SWITCH_MIN_W = 0.15, 0.13, 0.3
switches = []
for bit in range(6):
    width = max(SWITCH_W * 2 ** bit, SWITCH_MIN_W)
    switches.append(("pmos", width, SWITCH_L, ("col_ref", f"code{bit}_b", f"src{bit}")))
    switches.append(("pmos", width, SWITCH_L, ("vss", f"code{bit}", f"src{bit}")))
switches.append(("pmos", SWITCH_W * 32, SWITCH_L, ("col_rf", "vss", "srcf")))
switches.append(("pmos", SWITCH_MIN_W, SWITCH_L, ("col_rf", "done", "srch")))
switches.append(("pmos", SWITCH_MIN_W, SWITCH_L, ("vss", "done_b", "srch")))


def gate_nets(items):
    return len(set(item[3][1] for item in items if item[0] in ("pmos", "nmos", "pair")))


def positions(items, x0=0.0):
    """Left edge of each item as mos_row places them."""
    x, out, previous = x0, [], None
    for item in items:
        if previous is not None:
            x += 0.6 if "tap" in (item[0] + previous) else 0.3
        out.append(x)
        if item[0] in ("gap", "ntap", "ptap"):
            x += item[1] if item[0] == "gap" else 1.0
        else:
            x += 2 * item[2] + 1.06 if item[0] == "pair" else item[2] + 0.68
        previous = item[0]
    return out, x


ring = dac_items([None] * COLUMNS)
starts, DAC_RIGHT = positions(ring)
COLUMN_X = [x for x, item in zip(starts, ring) if item[0] == "dummy"]
DAC_MID = (COLUMN_X[0] + COLUMN_X[-1] + UNIT_LENGTH) / 2
AX = DAC_MID - 1.5 * 6.7


def dac_strap(net, x):
    column = max(index for index, c in enumerate(COLUMN_X) if c <= x + 0.3)
    pair = column if column % 2 else column - 1
    between = (COLUMN_X[pair] + UNIT_LENGTH + COLUMN_X[pair + 1]) / 2
    index = LOCAL.index(net)
    return between + 0.85 * ((index + 1) // 2) * (1 if index % 2 else -1)


def col_strap(net, x):
    if net == "col_rf":
        return AX + 6.7 / 2
    if net == "col_ref":
        return AX + 2.5 * 6.7
    return x


# rows from the bottom: NMOS mirror, cascodes, inverters, PMOS mirror, DAC array, switches
rows = [("mos", with_taps(mirror, ("ptap", "vss"), 4), False),
        ("mos", with_taps(cascodes, ("ptap", "vss"), 5), False),
        ("inv", [(f"code{bit}", f"code{bit}_b") for bit in range(6)] + [("done", "done_b")], True),
        ("mos", with_taps(hbt_mirror, ("ntap", "vdd"), 4), True)]
rows += [("mos", ring, True)] + [("mos", dac_items(row), True) for row in grid] + [("mos", ring, True)]

top_edge = 0.0
for kind, items, well in rows:
    if kind == "mos":
        y0 = top_edge + 1.1 + 0.6 * gate_nets(items)
        top_edge, _ = mos_row(items, y0, well, 0.0, dac_strap)
    else:
        y0 = top_edge + 1.3 + 0.6 * len(set(out for _, out in items))
        top_edge, _ = inverter_row(items, y0)

# Metal4 lines that join each source net's straps, then the switch row centred over them
# the two long lines (srcf, src5) lie apart, with short ones between them
JOIN = {net: top_edge + 1.0 + 1.6 * index
        for index, net in enumerate(["srcf", "src0", "src4", "src5", "src1", "src2", "src3", "srch"])}
top_edge += 1.0 + 1.6 * 8
switch_items = with_taps(switches, ("ntap", "vdd"), 8)
_, switch_end = positions(switch_items)
y0 = top_edge + 1.1 + 0.6 * gate_nets(switch_items)
MOS_TOP, _ = mos_row(switch_items, y0, True, DAC_MID - switch_end / 2, col_strap, True)


# HBT pair: rows of four in pairs that face their bases onto one shared Metal1 plane, in the order
# REF REF RF RF RF RF REF REF so both halves share one centroid and the RF feed stays short; a dummy row on
# top, the bias reference row below
PITCH = 6.7
NORMAL, FLIPPED = (3.78, 3.33), (3.33, 3.78)
ARRAY = [("dummy", NORMAL), ("ref", NORMAL), ("ref", FLIPPED), ("rf", NORMAL), ("rf", FLIPPED),
         ("rf", NORMAL), ("rf", FLIPPED), ("ref", NORMAL), ("ref", FLIPPED), ("bias", NORMAL)]

LINES = ["vdd", "vss", "vb_hbt", "vbp_dac"]
line_y = {net: MOS_TOP + 1.0 + 0.8 * index for index, net in enumerate(LINES)}
GROUND = MOS_TOP + 6.0


drops = {net: [] for net in LINES}


def line_drop(net, x, y_from, width=0.6):
    """Metal3 from y_from down to the net's Metal4 line."""
    y = line_y[net]
    drops[net].append(x + width / 2)
    box("m3", x - width / 2, y, x + width / 2, y_from)
    via(x - width / 2, y, x + width / 2, y + 0.4, "m3", "m4")


def mirror_x(x, side):
    return x if side == "rf" else 2 * AX + 3 * PITCH - x


def mbox(side, name, x1, y1, x2, y2):
    box(name, mirror_x(x1, side), y1, mirror_x(x2, side), y2)


def mvia(side, x1, y1, x2, y2, lower, upper):
    via(mirror_x(x1, side), y1, mirror_x(x2, side), y2, lower, upper)


def mplace(side, cell, x, y, rotation=0, mirror=False):
    trans = db.DTrans(rotation, mirror, db.DVector(x, y))
    if side == "ref":
        trans = db.DTrans(2, True, db.DVector(2 * AX + 3 * PITCH, 0)) * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# rows upwards from the bias row; bars reach past the cells to the straps at the ends
B_LENGTH, C_LENGTH = float(R_B["l"][:-1]), float(R_C["l"][:-1])
R_B_TOP = GROUND + B_LENGTH + C_LENGTH + 5.6
centres = []
edge = R_B_TOP + 1.0
for kind, (above, below) in reversed(ARRAY):
    centres.insert(0, edge + below)
    edge += below + above
bars = []
for (kind, orientation), yc in zip(ARRAY, centres):
    flipped = orientation is FLIPPED
    for column in range(4):
        place(npn, AX + PITCH * column, yc, 0, flipped)
    sign = -1 if flipped else 1
    collector = sorted((yc + sign * 1.01, yc + sign * 1.75))
    base = sorted((yc - sign * 1.02, yc - sign * 1.76))
    emitter = sorted((yc - sign * 0.785, yc + sign * 0.77))
    bars.append((kind, collector, base))
    box("m2", AX - 3.3, emitter[0], AX + 3 * PITCH + 3.3, emitter[1])
    box("m1", AX - 1.2, collector[0], AX + 3 * PITCH + 1.2, collector[1])
    right = AX + 3 * PITCH + 4.6 if kind == "ref" else AX + 3 * PITCH + 1.2
    box("m1", AX - 1.2, base[0], right, base[1])
    if kind == "dummy":
        box("m1", AX - 2.2, min(collector + base), AX - 1.2, max(collector + base))
        via(AX - 2.2, emitter[0] + 0.3, AX - 1.6, emitter[1] - 0.3, "m1", "m2")
    if kind == "bias":
        box("m1", AX + 3 * PITCH + 1.2, min(collector + base), AX + 3 * PITCH + 2.1, max(collector + base))
        via(AX + 3 * PITCH + 1.5, collector[0], AX + 3 * PITCH + 2.1, collector[1], "m1", "m3")
        line_drop("vb_hbt", AX + 3 * PITCH + 1.8, collector[1])

# shared base planes
planes = {}
for upper in range(len(ARRAY) - 1):
    kind, _, base_upper = bars[upper]
    below_kind, _, base_lower = bars[upper + 1]
    facing = ARRAY[upper][1] is NORMAL and ARRAY[upper + 1][1] is FLIPPED
    if kind == below_kind and kind in ("rf", "ref") and facing:
        left = AX - 4.6 if kind == "rf" else AX - 1.2
        right = AX + 3 * PITCH + 1.2 if kind == "rf" else AX + 3 * PITCH + 4.6
        box("m1", left, base_lower[0], right, base_upper[1])
        planes.setdefault(kind, []).append((base_lower[0], base_upper[1]))
rf_planes = planes["rf"]
YMID = (rf_planes[0][0] + rf_planes[1][1]) / 2

# end straps: bases on Metal1, emitters on Metal2
# the base straps are as wide as the gap to the row bars allows, for the least feed inductance
box("m1", AX - 4.6, min(p[0] for p in rf_planes), AX - 1.6, max(p[1] for p in rf_planes))
ref_bases = [b for k, _, b in bars if k == "ref"]
box("m1", mirror_x(AX - 1.6, "ref"), min(b[0] for b in ref_bases), mirror_x(AX - 4.6, "ref"),
    max(b[1] for b in ref_bases))
ARRAY_TOP = centres[0] + 3.78
for side in ("rf", "ref"):
    mbox(side, "m2", AX - 3.3, GROUND + 0.8, AX - 2.5, ARRAY_TOP)
    mvia(side, AX - 3.3, line_y["vss"], AX - 2.5, line_y["vss"] + 0.4, "m2", "m4")
    box("m2", mirror_x(AX - 3.3, side), line_y["vss"], mirror_x(AX - 2.5, side), GROUND + 0.8)

# collector and base straps down the column gaps on Metal3
GAP_LOW, GAP_HIGH = AX + PITCH / 2, AX + 2.5 * PITCH
straps = {"col_rf": GAP_LOW, "col_ref": GAP_HIGH, "base_rf": AX + 1.5 * PITCH - 1.0, "base_ref": AX + 1.5 * PITCH + 1.0}
for net, x in straps.items():
    kind = net.split("_")[1]
    spans_here = []
    for bar_kind, collector, base in bars:
        if bar_kind == kind:
            target = collector if net.startswith("col") else base
            spans_here.append(target)
    if net == "base_rf":
        spans_here = rf_planes
    if net == "base_ref":
        spans_here = [b for k, _, b in bars if k == "ref"]
    for low, high in spans_here:
        via(x - 0.3, low, x + 0.3, high, "m1", "m3")
    bottom = R_B_TOP - 0.3 if net.startswith("base") else strap_spans[(net, x)][0]
    box("m3", x - 0.3, bottom, x + 0.3, max(h for _, h in spans_here))

R_B_X = {"base_rf": straps["base_rf"], "base_ref": straps["base_ref"]}

# base resistors side by side under the array, vb_hbt ends joined
rb = device("rppd", dict(R_B, b=0))
for net, x in R_B_X.items():
    place(rb, x - 0.25, R_B_TOP - B_LENGTH - 0.43)
    via(x - 0.23, R_B_TOP - 0.3, x + 0.23, R_B_TOP, "m1", "m3")
    box("m2", x - 0.3, R_B_TOP - 0.35, x + 0.3, R_B_TOP + 0.05)
R_B_BOTTOM = R_B_TOP - B_LENGTH - 0.86
box("m1", R_B_X["base_rf"] - 0.23, R_B_BOTTOM, AX + 3 * PITCH + 2.1, R_B_BOTTOM + 0.3)
via(AX + 3 * PITCH + 1.5, R_B_BOTTOM, AX + 3 * PITCH + 2.1, R_B_BOTTOM + 0.3, "m1", "m3")

# collector resistors side by side below them, reached by Metal4 jogs from the collector straps
JOG = R_B_BOTTOM - 1.44
rc = device("rppd", dict(R_C, b=0))
RC_TOP = JOG - 1.0
for strap, x in (("col_rf", R_B_X["base_rf"]), ("col_ref", R_B_X["base_ref"])):
    place(rc, x - 0.25, RC_TOP - C_LENGTH - 0.43)
    via(x - 0.23, RC_TOP - 0.3, x + 0.23, RC_TOP, "m1", "m3")
    box("m2", x - 0.3, RC_TOP - 0.35, x + 0.3, RC_TOP + 0.05)
    box("m3", x - 0.3, RC_TOP - 0.3, x + 0.3, JOG + 0.6)
    via(x - 0.3, JOG, x + 0.3, JOG + 0.6, "m3", "m4")
    via(straps[strap] - 0.3, JOG, straps[strap] + 0.3, JOG + 0.6, "m3", "m4")
    box("m4", min(x, straps[strap]) - 0.3, JOG, max(x, straps[strap]) + 0.3, JOG + 0.6)
RC_BOTTOM = RC_TOP - C_LENGTH - 0.86
box("m1", R_B_X["base_rf"] - 0.23, RC_BOTTOM, R_B_X["base_ref"] + 0.23, RC_BOTTOM + 0.3)
via(AX + 1.5 * PITCH - 0.3, RC_BOTTOM, AX + 1.5 * PITCH + 0.3, RC_BOTTOM + 0.3, "m1", "m3")
line_drop("vdd", AX + 1.5 * PITCH, RC_BOTTOM + 0.3)


def mim(params, x, y, top_net, bottom_net):
    """cap_cmim with tabs: the top plate's to the left, the bottom plate's to the right."""
    width = float(params["w"][:-1])
    place(device("cmim", params), x, y)
    box("tm1", x - 2.9, y + 0.6, x + 1.0, y + 2.6)
    via(x - 2.9, y + 0.6, x - 1.5, y + 2.0, "m3", "tm1")
    box("m3", x - 2.9, y, x - 1.5, y + 2.0)
    line_drop(top_net, x - 2.2, y + 1.4, 1.4)
    box("m5", x + width, y, x + width + 2.0, y + 1.4)
    via(x + width + 0.6, y, x + width + 2.0, y + 1.4, "m3", "m5")
    line_drop(bottom_net, x + width + 1.3, y + 1.4, 1.4)


# collector decoupling beside the collector straps, top plates straight onto them
for side, net in (("rf", "col_rf"), ("ref", "col_ref")):
    side_length = float(C_DEC["w"][:-1])
    x, y = straps["col_rf"] - 2.85 - side_length, GROUND + 3.0
    mplace(side, device("cmim", C_DEC), x, y)
    mbox(side, "tm1", x + side_length - 1.0, y + 0.6, straps["col_rf"] + 0.7, y + 2.6)
    mvia(side, straps["col_rf"] - 0.7, y + 0.6, straps["col_rf"] + 0.7, y + 2.0, "m3", "tm1")
    mbox(side, "m5", x - 2.0, y, x, y + 1.4)
    mvia(side, x - 2.0, y, x - 0.6, y + 1.4, "m3", "m5")
    line_drop("vss", mirror_x(x - 1.3, side), y + 1.4, 1.4)
mim(C_HBT, AX + 38.0, GROUND + 3.0, "vb_hbt", "vss")
mim(C_DAC, AX - 35.0, GROUND + 3.0, "vbp_dac", "vdd")

# RF networks at the outer ends of the base straps: R_T along the strap, DC block above, C_T below
rt = device("rppd", dict(R_T, b=0))
rfcmim_blk = device("rfcmim", C_BLK)
rfcmim_t = device("rfcmim", C_T)
RT_WIDTH = float(R_T["w"][:-1])
FEED_BLK, FEED_T = YMID + 7.0, YMID - 16.3
for side, port in (("rf", "rf_in"), ("ref", "rf_ref")):
    mplace(side, rt, AX - 4.93, YMID - RT_WIDTH / 2, 1)
    # termination node: R_T's outer strip to C_T's top plate feed
    mbox(side, "m1", AX - 7.8, FEED_T - 1.0, AX - 5.66, YMID - RT_WIDTH / 2 + 0.5)
    mplace(side, rfcmim_t, AX - 14.1, FEED_T + 5.8, 2)
    mbox(side, "tm1", AX - 8.6, FEED_T - 1.0, AX - 6.3, FEED_T + 1.0)
    mvia(side, AX - 7.8, FEED_T - 1.0, AX - 6.3, FEED_T + 1.0, "m1", "tm1")
    # C_T's bottom plate feed onto its own guard ring
    mvia(side, AX - 31.1, FEED_T - 1.0, AX - 29.5, FEED_T + 1.0, "m1", "m5")
    # DC block: bottom plate feed onto the base strap
    mplace(side, rfcmim_blk, AX - 24.1, FEED_BLK - 5.8)
    mbox(side, "m5", AX - 7.0, FEED_BLK - 1.0, AX - 3.6, FEED_BLK + 1.0)
    mvia(side, AX - 4.6, FEED_BLK - 1.0, AX - 3.6, FEED_BLK + 1.0, "m1", "m5")
    # guard rings to the emitter strap
    for ring_x, y in ((AX - 8.7, FEED_BLK + 6.0), (AX - 10.3, FEED_T - 7.7)):
        mvia(side, ring_x, y - 0.5, ring_x + 1.6, y + 0.5, "m1", "m2")
        mbox(side, "m2", ring_x, y - 0.5, AX - 2.5, y + 0.5)
    x_port = mirror_x(AX - 24.1 - 4.6, side)
    label("tm1", port, x_port, FEED_BLK)

# Metal4 lines from the trunks to the drops
for net, y in line_y.items():
    x = trunk_x(net)
    reach(net, y + 0.4)
    via(x, y, x + 0.4, y + 0.4, "m3", "m4")
    box("m4", x, y, max(drops[net] + [mirror_x(AX - 2.5, "ref")]) if net == "vss" else max(drops[net]), y + 0.4)

PORTS = ["vdd", "vss", "iptat", "vbn", "ibias_cmp", "done"] + [f"code{bit}" for bit in range(6)]


def finish():
    for (net, x), (low, high) in strap_spans.items():
        if net in JOIN:
            low, high = min(low, JOIN[net]), max(high, JOIN[net] + 0.4)
            via(x - 0.15, JOIN[net], x + 0.15, JOIN[net] + 0.4, "m3", "m4")
        box("m3", x - 0.15, low, x + 0.15, high)
        if net in ("col_rf", "col_ref"):
            label("m3", net, x, low + 0.2)
    for (net, x), high in risers.items():
        box("m5", x - 0.15, JOIN[net], x + 0.15, high)
        via(x - 0.15, JOIN[net], x + 0.15, JOIN[net] + 0.4, "m4", "m5")
    for net, y in JOIN.items():
        xs = [x for (name, x) in list(strap_spans) + list(risers) if name == net]
        box("m4", min(xs) - 0.15, y, max(xs) + 0.15, y + 0.4)
    for net, x in trunks.items():
        low, high = spans[net]
        high = max(high, low + 1.0)
        box("m3", x, low, x + 0.4, high)
        if net in PORTS:
            label("m3", net, x + 0.2, low + 0.5)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)


finish()
