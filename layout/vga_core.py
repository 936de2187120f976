import sys

from drawing import box, label, layout, pya, stack, start, via, wire, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vga_core.gds"

top = start("vga_core")


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    rotation = 2 if rotate else 0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


# TRANSISTOR ARRAY
# Two rows, I and Q in a checkerboard, row b turned by 180 degrees so that every
# pair and both quads are point symmetric about the origin. Columns 0 and 5 hold dummies.
PITCH = 6.7
QUADS = {  # (row, column): (name, collector, base, emitter)
    ("a", 1): ("Q1", "outn", "bip", "ei1"),
    ("a", 2): ("Q7", "outp", "bqp", "eq2"),
    ("a", 3): ("Q3", "outp", "bip", "ei2"),
    ("a", 4): ("Q5", "outn", "bqp", "eq1"),
    ("b", 1): ("Q6", "outp", "bqn", "eq1"),
    ("b", 2): ("Q4", "outn", "bin", "ei2"),
    ("b", 3): ("Q8", "outn", "bqn", "eq2"),
    ("b", 4): ("Q2", "outp", "bin", "ei1"),
}


def column_x(column):
    return (column - 2.5) * PITCH


# middle channel tracks on Metal3, top to bottom, with ground shields beside every base net
TRACKS = ["gnd", "bip", "gnd", "bqp", "gnd", "ei1", "ei2", "eq2", "eq1", "gnd", "bqn", "gnd", "bin", "gnd"]
TRACK_PITCH = 1.4
TRACK_WIDTH = 0.3  # base wiring kept narrow for its capacitance
track_y = {}
for index, net in enumerate(TRACKS):
    track_y.setdefault(net, []).append((len(TRACKS) - 1) / 2 * TRACK_PITCH - index * TRACK_PITCH)
FAR_BASE = {"a": track_y["bqp"][0], "b": track_y["bqn"][0]}

ROW_Y = round(track_y["gnd"][0] + 0.3 + 3.33 + 0.4, 1)
BUS_Y = {"outn": ROW_Y + 4.5, "outp": ROW_Y + 6.0}  # collector buses on Metal3 outside each row

ARRAY_EDGE = 3 * PITCH
SHIELD_X = ARRAY_EDGE + 0.9
INNER_BASE_X = ARRAY_EDGE + 1.9   # bin and bqn
OUTER_BASE_X = ARRAY_EDGE + 3.9   # bip and bqp
OUTPUT_X = {"outn": -1.75, "outp": 1.75}
COLLECTOR_REACH = 1.5 * PITCH
BASE_EXIT = {"bip": -OUTER_BASE_X, "bin": -INNER_BASE_X, "bqp": OUTER_BASE_X, "bqn": INNER_BASE_X}

for row in ("a", "b"):
    sign = 1 if row == "a" else -1
    y0 = sign * ROW_Y
    for column in range(6):
        x0 = column_x(column)
        place("npn13G2", {}, x0, y0, rotate=(row == "b"))
        collector_y = y0 + sign * 1.13
        base_y = y0 - sign * 1.14

        if (row, column) not in QUADS:
            # dummy: collector, base and emitter shorted on Metal1, emitter tied to the nearest shield
            box(1, x0 + 0.6, y0 - 1.26, x0 + 0.925, y0 + 1.25)
            box(1, x0 + 0.3, y0 - 0.2, x0 + 0.7, y0 + 0.2)
            shield = track_y["gnd"][0] if row == "a" else track_y["gnd"][-1]
            box(2, x0 - 0.3, y0, x0 + 0.3, shield)
            via(2, x0, shield)
            continue

        collector, base, emitter = QUADS[(row, column)][1:]
        side = -1 if column < 2.5 else 1

        # collector up (row a) or down (row b) to its bus
        bus = sign * BUS_Y[collector]
        via(1, x0, collector_y, pads=False)
        box(2, x0 - 0.3, collector_y - sign * 0.105, x0 + 0.3, bus + sign * 0.25)
        via(2, x0, bus)

        # Every base strap runs on to the row's far base track, so that both base nets
        # of a row cross the same shields and each other once.
        via(1, x0, base_y, pads=False)
        box(2, x0 - 0.2, base_y + sign * 0.105, x0 + 0.2, FAR_BASE[row] - sign * 0.225)
        via(2, x0, track_y[base][0])

        # emitter through a Metal3 pad and a Metal4 strap into the middle channel
        offset = -side * 0.6 if row == "a" else side * 0.6
        emitter_track = track_y[emitter][0]
        stack(2, 4, x0 + offset, y0)
        wire(4, x0 + offset, y0, x0 + offset, emitter_track)
        via(3, x0 + offset, emitter_track)

# base tracks span their own devices and run out to their side verticals
for net, ys in track_y.items():
    for y in ys:
        if net == "gnd":
            wire(3, -SHIELD_X, y, SHIELD_X, y, TRACK_WIDTH)
        elif net in BASE_EXIT:
            devices = [column_x(column) for (row, column), quad in QUADS.items() if quad[2] == net]
            wire(3, min(devices + [BASE_EXIT[net]]), y, max(devices + [BASE_EXIT[net]]), y, TRACK_WIDTH)
        else:
            wire(3, -ARRAY_EDGE, y, ARRAY_EDGE, y, TRACK_WIDTH)
            label(3, net, 0, y)

# SUBSTRATE TAPS AND SHIELD JOINS
for side in (-1, 1):
    x = side * SHIELD_X
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, -0.5)
    via(1, x, 0)
    wire(2, x, track_y["gnd"][0], x, track_y["gnd"][-1], 0.6)
    for y in track_y["gnd"]:
        via(2, x, y)
label(1, "gnd", -SHIELD_X, 0)

# OUTPUT BUSES
# Top and bottom buses are joined by Metal5 straps through the middle of the array,
# which keeps them short and crosses every base track alike.
for net, y in BUS_Y.items():
    x = OUTPUT_X[net]
    for sign in (1, -1):
        wire(3, -COLLECTOR_REACH, sign * y, COLLECTOR_REACH, sign * y)
        stack(3, 5, x, sign * y)
    wire(5, x, -y, x, y)
    label(3, net, -x, y)

# LOAD RESISTORS
# Each load is two w = 1 um segments in parallel, laid A B B A between shorted dummies.
LOAD_PITCH = 3.0
LOAD_Y = ROW_Y + 8.0
LOADS = [None, "outp", "outn", "outn", "outp", None]
for index, net in enumerate(LOADS):
    x0 = (index - 2.5) * LOAD_PITCH
    place("rppd", {"w": "1u", "l": "1.85u"}, x0 - 0.5, LOAD_Y)
    if net is None:
        box(1, x0 - 0.48, LOAD_Y - 0.43, x0 + 0.48, LOAD_Y + 2.28)
        continue
    pad_y = LOAD_Y - 0.28
    via(1, x0, pad_y, pads=False)
    box(2, x0 - 0.3, pad_y + 0.105, x0 + 0.3, BUS_Y[net] - 0.25)
    via(2, x0, BUS_Y[net])
box(1, -2.5 * LOAD_PITCH - 0.48, LOAD_Y + 1.98, 2.5 * LOAD_PITCH + 0.48, LOAD_Y + 2.28)
label(1, "vdd", 0, LOAD_Y + 2.13)

# COUPLING CAPACITORS AND BASE BIAS
# One row, ip in qn qp, so that the Q half is the mirror image of the I half.
CAP_TOP = -(ROW_Y + 8.0)
CAP_ORIGIN_Y = CAP_TOP - 10.6
LANDING_Y = CAP_TOP - 0.25
CAPS = [("ip", "bip", -19.5), ("in", "bin", -6.5), ("qn", "bqn", 6.5), ("qp", "bqp", 19.5)]
BIAS_Y = CAP_ORIGIN_Y - 11.9
for port, base, x in CAPS:
    side = -1 if x < 0 else 1
    place("cmim", {"w": "10u", "l": "10u"}, x - 5.0, CAP_ORIGIN_Y)
    label(6, port, x, CAP_ORIGIN_Y + 5.0)

    base_y = track_y[base][0]
    vertical_x = BASE_EXIT[base]
    via(3, vertical_x, base_y)
    if base in ("bip", "bqp"):
        wire(4, vertical_x, base_y, vertical_x, LANDING_Y, TRACK_WIDTH)
    else:
        run_y = CAP_TOP + 1.0
        landing_x = x + side * 5.0
        wire(4, vertical_x, base_y, vertical_x, run_y, TRACK_WIDTH)
        wire(4, vertical_x, run_y, landing_x, run_y, TRACK_WIDTH)
        wire(4, landing_x, run_y, landing_x, LANDING_Y, TRACK_WIDTH)
        vertical_x = landing_x
    via(4, vertical_x, LANDING_Y)

    # bias resistor under its capacitor, top end on the bottom plate
    place("rppd", {"w": "0.5u", "l": "9u"}, x - 0.25, BIAS_Y)
    pad_y = BIAS_Y + 9.28
    wire(5, x, CAP_ORIGIN_Y - 0.6, x, pad_y, 0.6)
    stack(1, 5, x, pad_y)
box(1, -19.5 - 0.23, BIAS_Y - 0.43, 19.5 + 0.23, BIAS_Y - 0.13)
label(1, "vbq", 0, BIAS_Y - 0.28)

write(OUTPUT)
