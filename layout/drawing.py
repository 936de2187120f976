import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """The top cell that every helper below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def layer(spec):
    return layout.layer(*spec)


def box(level, x1, y1, x2, y2):
    top.shapes(layer(METAL[level])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, x1, y1, x2, y2, width=0.5):
    half = width / 2
    box(level, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(lower, x, y, pads=True):
    """Via from metal `lower` to the metal above, with 0.45 um pads.

    Metal1 gets no pad, because every Via1 here lands on a device's own Metal1.
    """
    top.shapes(layer(VIA[lower])).insert(pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    if pads:
        for level in (lower, lower + 1):
            if level > 1:
                box(level, x - 0.225, y - 0.225, x + 0.225, y + 0.225)


def stack(lower, upper, x, y):
    for level in range(lower, upper):
        via(level, x, y)


def label(level, text, x, y):
    top.shapes(layer(LABEL[level])).insert(pya.DText(text, pya.DTrans(x, y)))


def write(output):
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
