import sys

from drawing import box, label, layer, layout, pya, stack, start, via, wire, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds"
TOP_VIA = (125, 0)

top = start("vco_core")


def top_via(x, y):
    """Metal5 to TopMetal1, with the pads that TopVia1 needs."""
    top.shapes(layer(TOP_VIA)).insert(pya.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
    box(5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(6, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def place(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DTrans(pya.DTrans.M0, x, y) if mirror else pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


# The tank axis is y = 0. Every p-side net lies above it and its n-side image below, and the
# inductor side is on the left, where the tank and coupling ports are.

# ROWS AND CHANNEL TRACKS
ROW_Y = 5.6
TRACK_WIDTH = 0.3
TRACK_Y = {"e1": 0.6, "e3": 1.5, "bp": 2.4, "cbp": 3.3}
TRACK_Y.update({"e2": -0.6, "e4": -1.5, "bn": -2.4, "cbn": -3.3})
NEAR_BUS, FAR_BUS = ROW_Y + 4.6, ROW_Y + 6.0
COLLECTOR_BUS = {("top", "tp"): NEAR_BUS, ("top", "tn"): FAR_BUS,
                 ("bottom", "tn"): -NEAR_BUS, ("bottom", "tp"): -FAR_BUS}

# Each quad is a cross: the first half of a pair sits in the top row and its second half
# diagonally opposite in the bottom row, which is the top row mirrored about the tank axis.
SWITCHING_X = 5.5
COUPLING_X = 18.5
QUADS = [  # (name, Nx, centre x, row, collector, base, emitter)
    ("Q1A", 3, -SWITCHING_X, "top", "tp", "bp", "e1"),
    ("Q2A", 3, SWITCHING_X, "top", "tn", "bn", "e2"),
    ("Q2B", 3, -SWITCHING_X, "bottom", "tn", "bn", "e2"),
    ("Q1B", 3, SWITCHING_X, "bottom", "tp", "bp", "e1"),
    ("Q3A", 1, COUPLING_X - 3.65, "top", "tp", "cbp", "e3"),
    ("Q4A", 1, COUPLING_X + 3.65, "top", "tn", "cbn", "e4"),
    ("Q4B", 1, COUPLING_X - 3.65, "bottom", "tn", "cbn", "e4"),
    ("Q3B", 1, COUPLING_X + 3.65, "bottom", "tp", "cbp", "e3"),
]
# base and emitter straps of the two rows sit on opposite sides of the device centre, so that
# straps that cross the axis never meet
BASE_OFFSET = {3: 1.8, 1: 0.55}
EMITTER_OFFSET = {3: 0.6, 1: 0.5}
COLLECTOR_BAR = {3: 1.24, 1: 1.13}
BASE_BAR = 1.14

for name, fingers, centre, row, collector, base, emitter in QUADS:
    side = 1 if row == "top" else -1
    origin = centre - 1.85 * (fingers - 1) / 2
    place("npn13G2", {"Nx": fingers}, origin, side * ROW_Y, mirror=(side < 0))

    # collector up or down to its bus
    collector_y = side * (ROW_Y + COLLECTOR_BAR[fingers])
    bus = COLLECTOR_BUS[(row, collector)]
    via(1, centre, collector_y, pads=False)
    box(2, centre - 0.3, collector_y - side * 0.105, centre + 0.3, bus + side * 0.25)
    via(2, centre, bus)

    # base strap into the channel
    base_x = centre - side * BASE_OFFSET[fingers]
    base_y = side * (ROW_Y - BASE_BAR)
    track = TRACK_Y[base]
    via(1, base_x, base_y, pads=False)
    box(2, base_x - 0.2, base_y + side * 0.105, base_x + 0.2, track - side * 0.145)
    via(2, base_x, track)

    # emitter through a Metal3 pad and a Metal4 strap into the channel
    emitter_x = centre + side * EMITTER_OFFSET[fingers]
    stack(2, 4, emitter_x, side * ROW_Y)
    wire(4, emitter_x, side * ROW_Y, emitter_x, TRACK_Y[emitter])
    via(3, emitter_x, TRACK_Y[emitter])

# TANK STRAPS
# tp joins its near top bus to its far bottom bus on Metal5 just left of the centre line, tn the
# other way round just right of it. Each rises to TopMetal1 into its capacitor's top plate.
QUAD_LEFT = -SWITCHING_X - 0.3
QUAD_RIGHT = COUPLING_X + 3.65 + 0.3
TANK_STRAP_X = {"tp": -1.0, "tn": 1.0}
CAP_GAP_Y = ROW_Y + 8.1  # lower edge of the capacitors' Metal5 plates above the buses
TANK_RISE_Y = CAP_GAP_Y - 1.7  # 0.6 um of Metal5 space to the plate, which is wide
for net, x in TANK_STRAP_X.items():
    buses = [y for (row, bus_net), y in COLLECTOR_BUS.items() if bus_net == net]
    for y in buses:
        wire(3, QUAD_LEFT, y, QUAD_RIGHT, y, 0.8)
        stack(3, 5, x, y)
    rise_y = TANK_RISE_Y if net == "tn" else -TANK_RISE_Y
    wire(5, x, min(buses + [rise_y]), x, max(buses + [rise_y]), 1.0)
    top_via(x, rise_y)
    plate_y = rise_y + (3.0 if net == "tn" else -3.0)
    wire(6, x, rise_y, x, plate_y, 2.0)

# CROSS-COUPLING CAPACITORS
# C1 (tn over bp) above the axis, C2 (tp over bn) its image below, each top plate a tank port
CROSS_W = 14.09
CROSS_X = -10.8
BASE_RISER_X = 0.0
for base, tank, side in (("bp", "tn", 1), ("bn", "tp", -1)):
    origin_y = CAP_GAP_Y if side > 0 else -(CAP_GAP_Y + CROSS_W)
    place("cmim", {"w": f"{CROSS_W}u", "l": f"{CROSS_W}u"}, CROSS_X, origin_y)
    track = TRACK_Y[base]
    landing = side * (CAP_GAP_Y - 0.3)
    via(3, BASE_RISER_X, track)
    wire(4, BASE_RISER_X, track, BASE_RISER_X, landing, 0.4)
    via(4, BASE_RISER_X, landing)
    label(6, tank, CROSS_X + 1.5, side * (CAP_GAP_Y + CROSS_W / 2))

# CHANNEL TRACKS
# Emitter and base tracks run out to the right, where the degeneration and bias resistors stand.
COLUMN = {"re1": 27.0, "re3": 30.0, "r3": 34.0, "r5": 37.0, "r1": 38.6}
TRACK_END = {"e1": COLUMN["re1"] + 1.0, "e2": COLUMN["re1"] + 1.0,
             "e3": COLUMN["re3"] + 1.35, "e4": COLUMN["re3"] + 1.35,
             "cbp": COLUMN["r5"] + 0.25, "cbn": COLUMN["r5"] + 0.25,
             "bp": COLUMN["r1"] + 0.25, "bn": COLUMN["r1"] + 0.25}
TRACK_START = {"e1": -6.1, "e2": -6.1, "bp": -7.3, "bn": -7.3, "e3": COUPLING_X - 4.15, "e4": COUPLING_X - 4.15,
               "cbp": COUPLING_X - 4.2, "cbn": COUPLING_X - 4.2}
for net, y in TRACK_Y.items():
    start = TRACK_START[net]
    wire(3, start, y, TRACK_END[net], y, TRACK_WIDTH)


def resistor(model, width, length, x, bottom_pad_y, side):
    """A vertical resistor whose first pad lies on bottom_pad_y, mirrored below the axis.

    Returns the centre x and the y of its other pad."""
    params = {"w": f"{width}u", "l": f"{length}u"}
    if model == "rsil":
        first, second = -0.2, length + 0.2
    else:
        first, second = -0.28, length + 0.28
    origin_y = bottom_pad_y - first
    if side > 0:
        place(model, params, x, origin_y)
    else:
        place(model, params, x, -origin_y, mirror=True)
    return x + width / 2, side * (origin_y + second)


# DEGENERATION
ES_BUS, EC_BUS = NEAR_BUS, FAR_BUS
ES_JOIN_X, EC_JOIN_X = 26.3, 29.4
EC_JOG_Y = 4.3
for side in (1, -1):
    # RE1 and RE2 from the emitter tracks up to es
    x, es_pad = resistor("rsil", 2, 8.71, COLUMN["re1"], abs(TRACK_Y["e1"]), side)
    stack(1, 3, x, side * abs(TRACK_Y["e1"]))
    via(1, x, es_pad, pads=False)
    wire(2, x, es_pad, x, side * ES_BUS, 0.4)
    via(2, x, side * ES_BUS)

    # RE3 and RE4 from the emitter tracks to ec, through a jog above the channel
    x, ec_pad = resistor("rppd", 2.7, 0.5, COLUMN["re3"], abs(TRACK_Y["e3"]), side)
    stack(1, 3, x, side * abs(TRACK_Y["e3"]))
    via(1, x, ec_pad, pads=False)
    wire(2, x, ec_pad, x, side * EC_JOG_Y, 0.4)
    wire(2, EC_JOIN_X, side * EC_JOG_Y, x, side * EC_JOG_Y, 0.4)
    stack(2, 4, EC_JOIN_X, side * EC_JOG_Y)

wire(4, ES_JOIN_X, -ES_BUS, ES_JOIN_X, ES_BUS, 0.5)
wire(4, EC_JOIN_X, -EC_BUS, EC_JOIN_X, EC_BUS, 0.5)

# TAILS
# Q5 and Q7 in the top row, Q6 and Q8 as their images, bases on vb along the axis
TAIL_ORIGIN = {"es": 46.0, "ec": 67.0}
TAIL_RESISTOR = {"es": 40.2, "ec": 61.2}
for net, origin in TAIL_ORIGIN.items():
    centre = origin + 5.55
    emitter_x = origin + 2.0
    bus = ES_BUS if net == "es" else EC_BUS
    join = ES_JOIN_X if net == "es" else EC_JOIN_X
    for side in (1, -1):
        place("npn13G2", {"Nx": 7}, origin, side * ROW_Y, mirror=(side < 0))
        collector_y = side * (ROW_Y + 1.24)
        via(1, centre, collector_y, pads=False)
        box(2, centre - 0.3, collector_y - side * 0.105, centre + 0.3, side * bus + side * 0.25)
        via(2, centre, side * bus)
        wire(3, join, side * bus, centre + 0.3, side * bus, 0.8)
        via(3, join, side * bus)

        base_y = side * (ROW_Y - BASE_BAR)
        via(1, centre, base_y, pads=False)
        box(2, centre - 0.2, base_y + side * 0.105, centre + 0.2, 0)
        stack(2, 4, emitter_x, side * ROW_Y)
    via(2, centre, 0)
    wire(4, emitter_x, -ROW_Y, emitter_x, ROW_Y, 0.5)

    # R7 or R8 from the tail emitters to gnd, standing on the axis
    x, ts_pad = resistor("rppd", 2, 1.655, TAIL_RESISTOR[net], -1.105, 1)
    stack(1, 4, x, ts_pad)
    wire(4, x, ts_pad, emitter_x, ts_pad, 0.5)
    stack(1, 4, x, -1.105)

wire(3, TAIL_ORIGIN["es"] - 3.35, 0, TAIL_ORIGIN["ec"] + 14.45, 0, 0.5)
label(3, "vb", TAIL_ORIGIN["es"] + 5.55, 0)

# COUPLING INPUTS
# C3 (cp over xp) beside C1, R3 from xp to cbp, C5 from cbp to gnd, all mirrored below
COUPLING_W = 16.28
COUPLING_CAP_X = 5.4
LAG_CAP_X = 28.0
CBP_RISER_X = 36.2
XP_RISER_X = 35.0
LAG_CAP_Y = 15.0
for side in (1, -1):
    base = "cbp" if side > 0 else "cbn"
    port = "cp" if side > 0 else "cn"
    origin_y = CAP_GAP_Y if side > 0 else -(CAP_GAP_Y + COUPLING_W)
    place("cmim", {"w": f"{COUPLING_W}u", "l": f"{COUPLING_W}u"}, COUPLING_CAP_X, origin_y)

    # port on TopMetal1, brought over C1 to the inductor side
    port_y = side * (CAP_GAP_Y + CROSS_W + 2.6)
    wire(6, CROSS_X, port_y, COUPLING_CAP_X + 1.5, port_y, 2.0)
    label(6, port, CROSS_X, port_y)

    # R3 or R4, its xp pad up to a Metal5 strip from the capacitor's bottom plate
    x, xp_pad = resistor("rppd", 2, 0.965, COLUMN["r3"], abs(TRACK_Y[base]), side)
    stack(1, 3, x, TRACK_Y[base])
    via(1, x, xp_pad, pads=False)
    strip_y = side * (CAP_GAP_Y - 0.3)
    wire(2, x, xp_pad, x, strip_y, 0.4)
    stack(2, 5, x, strip_y)
    box(5, COUPLING_CAP_X + COUPLING_W, side * (CAP_GAP_Y - 0.6), x + 0.3, side * CAP_GAP_Y)

    # C5 or C6, top plate from the base track
    lag_origin = side * LAG_CAP_Y if side > 0 else -(LAG_CAP_Y + 6.0)
    place("cmim", {"w": "6u", "l": "6u"}, LAG_CAP_X, lag_origin)
    riser_top = side * (LAG_CAP_Y + 3.0)
    via(3, CBP_RISER_X, TRACK_Y[base])
    wire(4, CBP_RISER_X, TRACK_Y[base], CBP_RISER_X, riser_top, 0.5)
    via(4, CBP_RISER_X, riser_top)
    top_via(CBP_RISER_X, riser_top)
    wire(6, LAG_CAP_X + 1.5, riser_top, CBP_RISER_X, riser_top, 2.0)

    # R5 or R6 from the base track to cbias
    x, cbias_y = resistor("rppd", 0.5, 19.2, COLUMN["r5"], abs(TRACK_Y[base]), side)
    stack(1, 3, x, TRACK_Y[base])
    stack(1, 3, x, cbias_y)

    # R1 or R2 from the switching pair's base track to sbias
    bias_base = "bp" if side > 0 else "bn"
    x, sbias_y = resistor("rppd", 0.5, 19.2, COLUMN["r1"], abs(TRACK_Y[bias_base]), side)
    stack(1, 3, x, TRACK_Y[bias_base])
    stack(1, 3, x, sbias_y)

# BIAS DIVIDER AND BYPASS
CBIAS_SPINE, SBIAS_SPINE = 86.0, 88.0
DIVIDER_X, FOOT_X = 90.0, 92.0
BYPASS_X = 96.0
BYPASS_W = 25.77
cbias_y, sbias_y = abs(cbias_y), abs(sbias_y)
for side in (1, -1):
    wire(3, COLUMN["r5"] + 0.25, side * cbias_y, CBIAS_SPINE, side * cbias_y, 0.4)
    via(3, CBIAS_SPINE, side * cbias_y)
    wire(3, COLUMN["r1"] + 0.25, side * sbias_y, SBIAS_SPINE, side * sbias_y, 0.4)
    via(3, SBIAS_SPINE, side * sbias_y)
wire(4, CBIAS_SPINE, -cbias_y, CBIAS_SPINE, cbias_y, 0.5)
wire(4, SBIAS_SPINE, -sbias_y, SBIAS_SPINE, sbias_y, 0.5)

# R10 from sbias up to cbias, R9 on to vdd, R11 from sbias down to gnd
x, cbias_pad = resistor("rppd", 0.5, 2.65, DIVIDER_X, -1.74, 1)
stack(1, 3, x, -1.74)
wire(3, SBIAS_SPINE, -1.74, x, -1.74, 0.4)
via(3, SBIAS_SPINE, -1.74)
_, vdd_pad = resistor("rppd", 0.5, 4.59, DIVIDER_X, cbias_pad + 1.75, 1)
via(1, x, cbias_pad, pads=False)
via(1, x, cbias_pad + 1.75, pads=False)
wire(2, x, cbias_pad, x, cbias_pad + 1.75, 0.4)
stack(2, 3, x, cbias_pad + 0.875)
wire(3, CBIAS_SPINE, cbias_pad + 0.875, x, cbias_pad + 0.875, 0.4)
via(3, CBIAS_SPINE, cbias_pad + 0.875)
stack(1, 5, x, vdd_pad)
wire(5, x, vdd_pad, BYPASS_X, vdd_pad, 0.6)

foot_x, foot_top = resistor("rppd", 0.5, 40.6, FOOT_X, -20.58, 1)
stack(1, 3, foot_x, foot_top)
wire(3, SBIAS_SPINE, foot_top, foot_x, foot_top, 0.4)
via(3, SBIAS_SPINE, foot_top)

# C7 (cbias over vdd) above the axis, C8 (sbias over vdd) below, bottom plates joined at the far end
for net, spine, side in (("cbias", CBIAS_SPINE, 1), ("sbias", SBIAS_SPINE, -1)):
    origin_y = 1.0 if side > 0 else -(1.0 + BYPASS_W)
    place("cmim", {"w": f"{BYPASS_W}u", "l": f"{BYPASS_W}u"}, BYPASS_X, origin_y)
    riser_y = side * 14.0
    via(4, spine, riser_y)
    top_via(spine, riser_y)
    wire(6, spine, riser_y, BYPASS_X + 1.5, riser_y, 2.0)
far_end = BYPASS_X + BYPASS_W + 0.6
box(5, far_end - 0.9, -0.5, far_end, 0.5)
label(5, "vdd", far_end - 0.45, 0)

# GROUND
GND_Y = -36.0
GND_LEFT, GND_RIGHT = CROSS_X - 2.0, far_end
wire(3, GND_LEFT, GND_Y, GND_RIGHT, GND_Y, 1.0)
for x in (GND_LEFT + 1.0, 40.0, GND_RIGHT - 1.0):
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, GND_Y - 0.5)
    stack(1, 3, x, GND_Y)
label(3, "gnd", GND_LEFT + 1.0, GND_Y)

# lag capacitors' bottom plates, tail resistors and the divider foot
GND_RISER_X = 33.0
via(4, GND_RISER_X, LAG_CAP_Y - 0.3)
via(4, GND_RISER_X, -(LAG_CAP_Y - 0.3))
wire(4, GND_RISER_X, LAG_CAP_Y - 0.3, GND_RISER_X, GND_Y, 0.5)
via(3, GND_RISER_X, GND_Y)
for x in [TAIL_RESISTOR["es"] + 1.0, TAIL_RESISTOR["ec"] + 1.0]:
    wire(4, x, -1.105, x, GND_Y, 0.5)
    via(3, x, GND_Y)
stack(1, 4, foot_x, -20.58)
wire(4, foot_x, -20.58, foot_x, GND_Y, 0.5)
via(3, foot_x, GND_Y)

write(OUTPUT)
