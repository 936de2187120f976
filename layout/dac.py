import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac.gds"

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
ACTIVE, POLY, CONTACT, NWELL, BURIED = (1, 0), (5, 0), (6, 0), (31, 0), (32, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac")
side = 1  # -1 draws the mirror image about x = 0


def rect(spec, x1, y1, x2, y2):
    x1, x2 = side * x1, side * x2
    top.shapes(layout.layer(*spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def box(level, x1, y1, x2, y2):
    rect(METAL[level], x1, y1, x2, y2)


def wire(level, x1, y1, x2, y2, width=0.26):
    half = width / 2
    box(level, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(lower, x, y, pad=0.29):
    rect(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in (lower, lower + 1):
        box(level, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(lower, upper, x, y):
    for level in range(lower, upper):
        via(level, x, y, pad=0.4)  # pads alone on the middle metals need their minimum area


def label(level, text, x, y):
    top.shapes(layout.layer(*LABEL[level])).insert(pya.DText(text, pya.DTrans(side * x, y)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if side < 0:
        transform = pya.DTrans(2, True, -x, y)
    else:
        transform = pya.DTrans(0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


# MOS WITH ITS GATE, SOURCE AND DRAIN STRAPS
def strip_x(x0, l, index):
    return x0 + 0.15 + index * (l + 0.38)


def mos(x0, y0, w, l, fingers, gate="top", source_reach=0.3):
    """An lv NMOS PCell with a poly bar and Metal1 gate strap on one side, a Metal1 source comb on
    the other and a Metal2 bar over its drains. Returns the y of the gate strap, source comb and drain bar."""
    finger = round(w / fingers, 3)
    place("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": fingers}, x0, y0)
    first, last = x0 + 0.34, x0 + 0.34 + (fingers - 1) * (l + 0.38) + l
    margin = max(0.0, (0.30 - l) / 2)  # room for a contact on a short gate
    if gate == "top":
        bar, contact, strap = (y0 + finger + 0.10, y0 + finger + 0.49), y0 + finger + 0.34, y0 + finger + 0.34
        comb = y0 - source_reach - 0.15
    else:
        bar, contact, strap = (y0 - 0.49, y0 - 0.10), y0 - 0.34, y0 - 0.34
        comb = y0 + finger + source_reach + 0.15
    rect(POLY, first - margin, bar[0], last + margin, bar[1])
    for index in range(fingers):
        centre = x0 + 0.34 + index * (l + 0.38) + l / 2
        rect(CONTACT, centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
    reach = max(0.09, (0.4 - (last - first)) / 2)  # a short strap needs its minimum area
    box(1, first - reach, strap - 0.13, last + reach, strap + 0.13)

    sources = range(0, fingers + 1, 2)
    for index in sources:
        x = strip_x(x0, l, index)
        box(1, x - 0.08, min(comb, y0), x + 0.08, max(comb, y0 + finger))
    box(1, strip_x(x0, l, 0) - 0.08, comb - 0.15, strip_x(x0, l, sources[-1]) + 0.08, comb + 0.15)

    drains = range(1, fingers + 1, 2)
    middle = round((y0 + finger / 2) / 0.005) * 0.005
    for index in drains:
        via(1, strip_x(x0, l, index), middle)
    wire(2, strip_x(x0, l, drains[0]), middle, strip_x(x0, l, drains[-1]), middle, 0.3)
    return strap, comb, middle


# HALF-UNIT ARRAY
# 8 x 8 slots inside a ring of dummies. The slots form quads of four points mirrored about both
# axes of the array, and each quad goes to one bit: its A half on one diagonal pair and its B half
# on the other, so both halves of every bit share the array's centre. The quads are dealt out by
# radius so that each bit spreads evenly from the centre outwards. The LSB halves are single units
# on the two central slots of one diagonal, with the two corner slots of that diagonal left as
# dummies, and bit 1 takes the two pairs that remain.
UNIT_W, UNIT_L = 1.17, 0.71
UNIT_WIDTH = UNIT_L + 0.68
DRAIN_X = strip_x(0, UNIT_L, 1)
GATE_X = 0.34 + UNIT_L / 2
PITCH_X = UNIT_WIDTH + 0.81  # leaves room for the iref spine between the middle columns
COLUMNS = 10
ORIGIN_X = -((COLUMNS - 1) * PITCH_X + UNIT_WIDTH) / 2
GND_X = -ORIGIN_X + 1.4  # substrate-tap columns on both sides


def column_x(column):
    return ORIGIN_X + column * PITCH_X


def unit(x0, y, dummy=False):
    """One half unit with its gate contact, its source down to the row's gnd rail and, for a
    dummy, its drain and gate on gnd too."""
    place("nmos", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u", "ng": 1}, x0, y)
    rect(POLY, x0 + 0.34, y + UNIT_W, x0 + 0.34 + UNIT_L, y + UNIT_W + 0.49)
    rect(CONTACT, x0 + GATE_X - 0.08, y + UNIT_W + 0.26, x0 + GATE_X + 0.08, y + UNIT_W + 0.42)
    box(1, x0 + 0.07, y - 0.45, x0 + 0.23, y)
    if dummy:
        box(1, x0 + DRAIN_X - 0.08, y - 0.45, x0 + DRAIN_X + 0.08, y)
        box(1, x0 + 0.07, y + UNIT_W, x0 + 0.23, y + UNIT_W + 0.47)
        box(1, x0 + 0.07, y + UNIT_W + 0.21, x0 + GATE_X + 0.15, y + UNIT_W + 0.47)


slots = {(3, 3): "ha_0", (4, 4): "hb_0", (0, 0): None, (7, 7): None,
         (3, 4): "ha_1", (4, 3): "ha_1", (0, 7): "hb_1", (7, 0): "hb_1"}
quads = sorted(((i, j) for i in range(4) for j in range(4) if (i, j) not in ((0, 0), (3, 3))),
               key=lambda corner: ((corner[0] - 3.5) ** 2 + (corner[1] - 3.5) ** 2, corner))
deal = sorted(((index + 0.5) / count, bit) for bit, count in ((4, 8), (3, 4), (2, 2)) for index in range(count))
for (_, bit), (i, j) in zip(deal, quads):
    first, second = ((i, j), (7 - i, 7 - j)), ((7 - i, j), (i, 7 - j))
    if (i + j) % 2:
        first, second = second, first
    for slot in first:
        slots[slot] = f"ha_{bit}"
    for slot in second:
        slots[slot] = f"hb_{bit}"
NETS = ["ha_4", "hb_4", "ha_3", "hb_3", "ha_2", "hb_2", "ha_1", "hb_1", "ha_0", "hb_0"]
for net in NETS:
    cells = [slot for slot, name in slots.items() if name == net]
    assert len(cells) == 2 ** int(net[-1]), net
    centroid = (sum(i for i, _ in cells) / len(cells), sum(j for _, j in cells) / len(cells))
    if net[-1] != "0":
        assert centroid == (3.5, 3.5), (net, centroid)
assert len(slots) == 64

TRACK_PITCH = 0.6
BUS_X = {net: GND_X + 1.1 + index * 0.7 for index, net in enumerate(NETS)}
rows = []
y = 0.0
for row in range(10):
    rows.append(y)
    if row in (0, 9):
        y += 2.6
        continue
    present = [net for net in NETS if net in {slots.get((i, row - 1)) for i in range(8)}]
    tracks = {net: y + 2.1 + index * TRACK_PITCH for index, net in enumerate(present)}
    units = []
    for column in range(COLUMNS):
        net = slots.get((column - 1, row - 1)) if 0 < column < 9 else None
        x0 = column_x(column)
        unit(x0, y, dummy=net is None)
        if net is None:
            continue
        units.append(x0)
        via(1, x0 + DRAIN_X, y + UNIT_W / 2)
        wire(2, x0 + DRAIN_X, y + UNIT_W / 2, x0 + DRAIN_X, tracks[net])
        via(2, x0 + DRAIN_X, tracks[net])
    box(1, min(units) + 0.25, y + UNIT_W + 0.21, max(units) + 0.43 + UNIT_L, y + UNIT_W + 0.47)  # iref strap
    via(1, 0, y + UNIT_W + 0.34)
    for net, track in tracks.items():
        first = min(column_x(i + 1) for i in range(8) if slots.get((i, row - 1)) == net)
        wire(3, first + DRAIN_X, track, BUS_X[net], track)
        via(3, BUS_X[net], track)
    y = max(y + 2.6, tracks[present[-1]] + 1.1)
ARRAY_TOP = rows[-1] + UNIT_W + 0.47

# rails, taps and dummies' rows
for index, y in enumerate(rows):
    if index in (0, 9):
        for column in range(COLUMNS):
            unit(column_x(column), y, dummy=True)
    box(1, -GND_X, y - 0.6, GND_X, y - 0.3)
    for x in (-GND_X, GND_X):
        place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y)

# MIRROR AND KEEP-ALIVE SOURCES
# The diode sits under the array's iref spine at x = 0, the keep-alive pair either side of it.
MIRROR_Y = rows[0] - 3.7
KEEP_W, KEEP_L, KEEP_FINGERS = 9.2, 0.5, 4
DIODE_W, DIODE_L = 4.07, 0.71
diode_y = MIRROR_Y + KEEP_W / KEEP_FINGERS - DIODE_W / 2
strap, comb, middle = mos(-strip_x(0, DIODE_L, 1), diode_y, DIODE_W, DIODE_L, 2, source_reach=0.3 + diode_y - MIRROR_Y)
wire(2, 0, middle, 0, rows[8] + UNIT_W + 0.34)
via(1, 0, MIRROR_Y + KEEP_W / KEEP_FINGERS + 0.34)
label(2, "iref", 0, rows[0] - 1.0)

KEEP_X = 2.4
A_TRACK_Y = MIRROR_Y - 1.5 - 10 * TRACK_PITCH
for side in (-1, 1):
    strap, comb, middle = mos(KEEP_X, MIRROR_Y, KEEP_W, KEEP_L, KEEP_FINGERS)
    for index in (1, 3):
        x = strip_x(KEEP_X, KEEP_L, index)
        wire(2, x, middle, x, A_TRACK_Y)
        via(2, x, A_TRACK_Y)
side = 1
box(1, -(KEEP_X + 3.82), MIRROR_Y + KEEP_W / KEEP_FINGERS + 0.21, KEEP_X + 3.82, MIRROR_Y + KEEP_W / KEEP_FINGERS + 0.47)
box(1, -GND_X, MIRROR_Y - 0.6, GND_X, MIRROR_Y - 0.3)
for x in (-GND_X, GND_X):
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, MIRROR_Y)
    box(1, x - 0.42, MIRROR_Y - 0.6, x + 0.42, rows[-1] + 1.0)
label(1, "gnd", -GND_X, rows[0] + 0.5)

# BIT BUSES
# Each bit net comes down the array's right side on Metal4 and runs across the switch row on Metal3.
BUS_Y = {net: MIRROR_Y - 1.5 - index * TRACK_PITCH for index, net in enumerate(NETS)}
SWITCH_END = 46.0
for net in NETS:
    wire(4, BUS_X[net], BUS_Y[net], BUS_X[net], ARRAY_TOP, 0.3)
    via(3, BUS_X[net], BUS_Y[net])
    wire(3, -SWITCH_END, BUS_Y[net], SWITCH_END, BUS_Y[net])

# SWITCHES AND CASCODES
# The a2 half is drawn at x > 0 and repeated as its mirror image for a1, so e1 and e2 are
# mirror images. Each bit's two switches on a side take the A and B halves of that bit.
SWITCH_Y = A_TRACK_Y - 4.2
SWITCH_START = 8.0
SWITCHES = [(bit, half) for bit in range(5) for half in "ab"]
SIZES = {0: (1.5, 1), 1: (3.0, 1), 2: (6.0, 2), 3: (12.0, 4), 4: (24.0, 8)}
RAIL_Y = SWITCH_Y - 1.5
VCAS_Y = SWITCH_Y - 3.0
VLOGIC_Y = SWITCH_Y - 3.8
for side, suffix, output in ((1, "2", "e2"), (-1, "1", "e1")):
    x = SWITCH_START
    taps = []
    for bit, half in SWITCHES:
        w, fingers = SIZES[bit]
        strap, comb, middle = mos(x, SWITCH_Y, w, 0.13, fingers, gate="bottom")
        label(1, f"g{half}{suffix}_{bit}", x + 0.4, strap)
        source_x = strip_x(x, 0.13, 0)
        via(1, source_x, comb)
        wire(2, source_x, comb, source_x, BUS_Y[f"h{half}_{bit}"])
        via(2, source_x, BUS_Y[f"h{half}_{bit}"])
        drain_x = strip_x(x, 0.13, 1)
        wire(2, drain_x, middle, drain_x, A_TRACK_Y)
        via(2, drain_x, A_TRACK_Y)
        taps.append(x + fingers * 0.51 / 2)
        x += fingers * 0.51 + 0.3 + 1.0

    # cascode in its own isolated p-well, body on its source
    cascode_x = x + 2.5  # the isolation ring keeps 1 um from the last switch
    strap, comb, middle = mos(cascode_x, SWITCH_Y, 44.0, 0.13, 22, gate="bottom")
    cascode_end = cascode_x + 11.52
    tap_x = cascode_end + 0.5
    place("ptap1", {"w": "1u", "l": "1u"}, tap_x, SWITCH_Y + 0.5)
    box(1, strip_x(cascode_x, 0.13, 22) - 0.08, comb - 0.15, tap_x + 0.92, comb + 0.15)
    box(1, tap_x + 0.08, SWITCH_Y + 0.6, tap_x + 0.92, comb)
    for index in range(0, 23, 4):
        sx = strip_x(cascode_x, 0.13, index)
        via(1, sx, comb)
        wire(2, sx, comb, sx, A_TRACK_Y)
        via(2, sx, A_TRACK_Y)
    label(2, output, cascode_x + 5.8, middle)
    inner = (cascode_x - 0.6, SWITCH_Y - 0.6, tap_x + 1.0 + 0.6, SWITCH_Y + 2.6)
    ring = 1.5
    rect(BURIED, inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
    rect(NWELL, inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[1])
    rect(NWELL, inner[0] - ring, inner[3], inner[2] + ring, inner[3] + ring)
    rect(NWELL, inner[0] - ring, inner[1], inner[0], inner[3])
    rect(NWELL, inner[2], inner[1], inner[2] + ring, inner[3])
    well_tap_x = inner[2] + ring / 2
    place("ntap1", {"w": "1u", "l": "1u"}, well_tap_x - 0.5, SWITCH_Y - 0.5)
    stack(1, 3, well_tap_x, SWITCH_Y)
    wire(3, well_tap_x, SWITCH_Y, well_tap_x, VLOGIC_Y)

    # vcas from the middle of the cascode's gate strap
    gate_x = cascode_x + 5.76
    via(1, gate_x, strap)
    wire(2, gate_x, strap, gate_x, VCAS_Y)

    # a1 or a2, and the substrate rail under the switches
    wire(3, 0.6, A_TRACK_Y, tap_x, A_TRACK_Y)
    box(1, SWITCH_START - 0.5, RAIL_Y - 0.42, inner[0] - ring - 0.6, RAIL_Y + 0.42)
    for tap in taps[::2]:
        place("ptap1", {"w": "1u", "l": "1u"}, tap - 0.5, RAIL_Y - 0.5)
    stack(1, 5, GND_X, RAIL_Y)
    stack(1, 5, GND_X, MIRROR_Y - 0.45)
    wire(5, GND_X, RAIL_Y, GND_X, MIRROR_Y - 0.45, 0.6)
side = 1

wire(2, -(cascode_x + 5.76), VCAS_Y, cascode_x + 5.76, VCAS_Y)
label(2, "vcas", 0, VCAS_Y)
wire(3, -well_tap_x, VLOGIC_Y, well_tap_x, VLOGIC_Y)
label(3, "vlogic", 0, VLOGIC_Y)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
