import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# the PCell code picks its KLayout branches by this name
os.environ.setdefault("KLAYOUT", "1")
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vga_core.gds"

CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
CUT, PAD = 0.19, 0.4
# cut pitch kept at the wider spacing that large via arrays need
CUT_PITCH, CUT_MARGIN = 0.48, 0.06

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga_core")


def grid(value):
    return round(value / 0.005) * 0.005


def shape(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
    index = layout.layer(*layer)
    top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def metal(level, x1, y1, x2, y2):
    shape(METAL[level], x1, y1, x2, y2)


def hline(level, x1, x2, y, width):
    metal(level, x1, y - width / 2, x2, y + width / 2)


def vline(level, x, y1, y2, width):
    metal(level, x - width / 2, y1, x + width / 2, y2)


def cut(level, x, y):
    shape(VIA[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via(lower, upper, x, y):
    for level in range(lower, upper):
        cut(level, x, y)
    for level in range(lower, upper + 1):
        metal(level, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def positions(low, high):
    count = max(1, int((high - low - 2 * CUT_MARGIN - CUT) / CUT_PITCH) + 1)
    middle = (low + high) / 2
    return [middle + (index - (count - 1) / 2) * CUT_PITCH for index in range(count)]


def via_array(lower, upper, x1, y1, x2, y2):
    for level in range(lower, upper):
        for x in positions(x1, x2):
            for y in positions(y1, y2):
                cut(level, x, y)
    for level in range(lower, upper + 1):
        metal(level, x1, y1, x2, y2)


def contacts(x1, y1, x2, y2):
    count = int((max(x2 - x1, y2 - y1) - 0.16) / 0.4) + 1
    for index in range(count):
        x = x1 + 0.08 + (index * 0.4 if x2 - x1 > y2 - y1 else 0)
        y = y1 + 0.08 + (index * 0.4 if y2 - y1 >= x2 - x1 else 0)
        shape(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    metal(1, x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07)


def label(level, name, x, y, half=0.3):
    x, y = grid(x), grid(y)
    pin = (METAL[level][0], 2)
    shape(pin, x - half, y - half, x + half, y + half)
    top.shapes(layout.layer(*pin)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# PCells, one variant at a time
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
re_half = layout.create_cell("rppd", "SG13_dev", {"w": "5u", "l": "2.8u", "b": 0})
rl_half = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "5.93u", "b": 0})


def ptap(x1, y1, x2, y2):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"})
    place(cell, x1, y1)


# npn array
# Neighbouring npn13G2 cells share their substrate rings, so the pitch is the
# cell's width and height less one ring.
PITCH_X, PITCH_Y = 5.8, 6.21
COLUMNS = 10
CENTRE = (COLUMNS - 1) * PITCH_X / 2

# npn13G2 pins from the cell's origin: collector and base bars on Metal1, emitter on Metal2
COLLECTOR_Y, BASE_Y = 1.13, -1.14
EMITTER_LOW, EMITTER_HIGH = -0.785, 0.77
M2_SPACE = 0.22

DEVICES = {
    "p": ("nap", "inp", "e1p"),
    "n": ("nan", "inn", "e1n"),
    "lp": ("outp", "ctlp", "nap"),
    "dp": ("vcc", "ctln", "nap"),
    "ln": ("outn", "ctlp", "nan"),
    "dn": ("vcc", "ctln", "nan"),
    "rl": ("vcc", "ctlp", "rep"),
    "rd": ("vcc", "ctln", "rep"),
    "d": ("gnd", "gnd", "gnd"),
}

# common centroid, rows from the bottom
ROWS = [
    "d p n p n p n p n d".split(),
    "d n p n p n p n p d".split(),
    "rl lp ln dp dn dn dp ln lp d".split(),
    "d dn dp ln lp lp ln dp dn rd".split(),
]

# Metal3 buses as (centre, width) from the row's origin: collectors in the channel
# above the row, bases in the channel below, emitters through the row's centre.
# The pair's collector and emitter buses carry up to 0.6 mA, so they are wider.
COLLECTOR_SLOTS = {
    "nap": (1.75, 0.7), "nan": (2.7, 0.7),
    "outp": (1.6, 0.4), "outn": (2.25, 0.4), "vcc": (2.9, 0.4),
}
BASE_SLOTS = {"inp": (3.65 - PITCH_Y, 0.4), "inn": (4.3 - PITCH_Y, 0.4), "ctlp": (3.65 - PITCH_Y, 0.4),
              "ctln": (4.3 - PITCH_Y, 0.4)}
EMITTER_SLOTS = {"e1p": (0.66, 0.96), "nap": (0.66, 0.96), "e1n": (-0.54, 0.96), "nan": (-0.54, 0.96)}
EMITTER_CUT = {0.66: 0.395, -0.54: -0.445}

# odd rows swap each net's slot with its twin's, so both sides get the same wiring
TWINS = [("nap", "nan"), ("outp", "outn"), ("inp", "inn"), ("ctlp", "ctln"), ("e1p", "e1n")]
TWIN = {a: b for pair in TWINS for a, b in (pair, pair[::-1])}


def slot_of(slots, net, row):
    return slots[TWIN.get(net, net) if row % 2 else net]


buses = {}


def bus(net, y, width, x):
    low, high = buses.get((net, y, width), (x, x))
    buses[(net, y, width)] = (min(low, x), max(high, x))


for row, pattern in enumerate(ROWS):
    y = row * PITCH_Y
    for column, kind in enumerate(pattern):
        x = column * PITCH_X
        # an npn dummy would sit at zero current with its thermal node, which stalls the
        # operating point of the extracted core, so its place is left empty
        if kind == "d":
            continue
        place(npn, x, y)
        collector, base, emitter = DEVICES[kind]

        # collector up, base down, on Metal2
        slot, width = slot_of(COLLECTOR_SLOTS, collector, row)
        cut(1, x, y + COLLECTOR_Y)
        vline(2, x, y + EMITTER_HIGH + M2_SPACE, y + slot + 0.2, PAD)
        via(2, 3, x, y + slot)
        bus(collector, y + slot, width, x)

        slot, width = slot_of(BASE_SLOTS, base, row)
        cut(1, x, y + BASE_Y)
        vline(2, x, y + slot - 0.2, y + EMITTER_LOW - M2_SPACE, PAD)
        via(2, 3, x, y + slot)
        bus(base, y + slot, width, x)

        if emitter == "rep":
            via(2, 4, x, y + EMITTER_CUT[0.66])
            continue
        slot, width = slot_of(EMITTER_SLOTS, emitter, row)
        for offset in (-0.25, 0.25):
            cut(2, x + offset, y + EMITTER_CUT[slot])
        bus(emitter, y + slot, width, x)

# trunks on Metal4, mirrored about the centre
TRUNKS = {
    "vcc": 0.0, "outp": -4.0, "outn": 4.0, "ctlp": -8.0, "ctln": 8.0, "nap": -12.0, "nan": 12.0,
    "e1p": -16.0, "e1n": 16.0, "inp": -20.0, "inn": 20.0,
}
TRUNK_WIDTH = {"e1p": 1.6, "e1n": 1.6, "nap": 1.6, "nan": 1.6, "vcc": 1.6}
reach = {}


def tap(net, y, width, low=None, high=None):
    """a Metal3 line from low to high, run on to the net's trunk and joined to it"""
    x = CENTRE + TRUNKS[net]
    half = TRUNK_WIDTH.get(net, 1.0) / 2
    low, high = min(x, x if low is None else low), max(x, x if high is None else high)
    hline(3, min(low - 0.5, x - half), max(high + 0.5, x + half), y, width)
    via_array(3, 4, x - half, y - width / 2, x + half, y + width / 2)
    bottom, top_end = reach.get(net, (y, y))
    reach[net] = (min(bottom, y - width / 2), max(top_end, y + width / 2))


for (net, y, width), (low, high) in buses.items():
    tap(net, y, width, low, high)

RE_Y, RL_Y = -10.4, 25.0
BOTTOM, TOP = RE_Y - 3.6, RL_Y + 8.0
RING = 0.78

# emitter legs, split in halves, ABBA with a dummy at each end
# Each leg carries 1.6 mA, so its lines are 1.6 um wide and its joints via arrays.
RE_PITCH = 6.0
RE_ROW = ["d", "e1p", "e1n", "e1n", "e1p", "d"]
E1_LINES = {"e1p": -3.8, "e1n": -5.7}
for index, net in enumerate(RE_ROW):
    x = CENTRE + (index - 2.5) * RE_PITCH - 2.5
    place(re_half, x, RE_Y)
    if net == "d":
        side = x - 1.0 if index == 0 else x + 5.6
        metal(1, min(side, x + 0.5), RE_Y - 0.43, max(side + 0.4, x + 4.5), RE_Y - 0.13)
        metal(1, min(side, x + 0.5), RE_Y + 2.93, max(side + 0.4, x + 4.5), RE_Y + 3.23)
        metal(1, side, BOTTOM + 0.4, side + 0.4, RE_Y + 3.23)
        continue
    via_array(1, 2, x + 0.3, RE_Y + 2.93, x + 4.7, RE_Y + 3.23)
    line = E1_LINES[net]
    metal(2, x + 1.5, RE_Y + 2.93, x + 3.5, line + 0.8)
    via_array(2, 3, x + 1.5, line - 0.8, x + 3.5, line + 0.8)
for net, y in E1_LINES.items():
    ends = [CENTRE + (i - 2.5) * RE_PITCH for i, n in enumerate(RE_ROW) if n == net]
    tap(net, y, 1.6, min(ends) - 1.0, max(ends) + 1.0)

# tail across the legs' lower ends, 2 um wide for 3.2 mA
metal(1, CENTRE - 1.5 * RE_PITCH - 2.5, RE_Y - 2.43, CENTRE + 1.5 * RE_PITCH + 2.5, RE_Y - 0.13)
label(1, "tail", CENTRE, RE_Y - 1.3)

# loads, split in halves, ABBA with a dummy at each end
RL_PITCH = 3.0
RL_ROW = ["d", "outp", "outn", "outn", "outp", "d"]
OUT_LINES = {"outp": 22.9, "outn": 23.8}
for index, net in enumerate(RL_ROW):
    x = CENTRE + (index - 2.5) * RL_PITCH - 0.5
    place(rl_half, x, RL_Y)
    if net == "d":
        side = x - 0.8 if index == 0 else x + 1.4
        metal(1, min(side, x + 0.1), RL_Y - 0.43, max(side + 0.4, x + 0.9), RL_Y - 0.13)
        metal(1, min(side, x + 0.1), RL_Y + 6.06, max(side + 0.4, x + 0.9), RL_Y + 6.36)
        metal(1, side, RL_Y - 0.43, side + 0.4, TOP - 0.4)
        continue
    via(1, 2, x + 0.5, RL_Y - 0.28)
    vline(2, x + 0.5, RL_Y - 0.28, OUT_LINES[net], PAD)
    via(2, 3, x + 0.5, OUT_LINES[net])
for net, y in OUT_LINES.items():
    ends = [CENTRE + (i - 2.5) * RL_PITCH for i, n in enumerate(RL_ROW) if n == net]
    tap(net, y, 0.6, min(ends), max(ends))

# vcc across the loads' upper ends, and down to its trunk
metal(1, CENTRE - 1.5 * RL_PITCH - 0.5, RL_Y + 6.06, CENTRE + 1.5 * RL_PITCH + 0.5, RL_Y + 6.9)
via_array(1, 4, CENTRE - 0.8, RL_Y + 6.06, CENTRE + 0.8, RL_Y + 6.9)
reach["vcc"] = (reach["vcc"][0], RL_Y + 6.9)

for net, (low, high) in reach.items():
    vline(4, CENTRE + TRUNKS[net], low, high, TRUNK_WIDTH.get(net, 1.0))

for net in ("inp", "inn", "ctlp", "ctln", "nap", "nan", "outp", "outn", "vcc"):
    low, high = reach[net]
    label(4, net, CENTRE + TRUNKS[net], (low + high) / 2)

# replica emitters, at opposite corners of the quad, joined on Metal5 above all
REP_Y = TOP + 0.8
for column, row in ((0, 2), (COLUMNS - 1, 3)):
    x = column * PITCH_X
    vline(4, x, row * PITCH_Y, REP_Y + 0.5, 1.0)
    via(4, 5, x, REP_Y)
hline(5, -0.5, (COLUMNS - 1) * PITCH_X + 0.5, REP_Y, 1.0)
label(5, "rep", CENTRE, REP_Y)

# substrate contacts on the npn rings: every row boundary and both outer columns
RING_X = (-2.9, (COLUMNS - 1) * PITCH_X + 2.9)
RING_Y = [row * PITCH_Y - 2.88 for row in range(len(ROWS) + 1)]
# only where a ring is drawn, since the dummies' places are empty
def occupied(row, column):
    return 0 <= row < len(ROWS) and ROWS[row][column] != "d"


for boundary, y in enumerate(RING_Y):
    start = None
    for column in range(COLUMNS + 1):
        edge = column < COLUMNS and (occupied(boundary - 1, column) or occupied(boundary, column))
        if edge and start is None:
            start = column
        if not edge and start is not None:
            contacts(start * PITCH_X - 3.06, y - 0.08, (column - 1) * PITCH_X + 3.06, y + 0.08)
            start = None
for column, x in ((0, RING_X[0]), (COLUMNS - 1, RING_X[1])):
    for row, (low, high) in enumerate(zip(RING_Y, RING_Y[1:])):
        if occupied(row, column):
            contacts(x - 0.08, low + 0.4, x + 0.08, high - 0.4)
    metal(1, x - 0.15, RING_Y[0], x + 0.15, RING_Y[-1])

# guard ring of ptap around all, with Metal1 over its corners
LEFT, RIGHT = RING_X[0] - 0.45 - 1.0 - RING, RING_X[1] + 0.45 + 1.0
ptap(LEFT, BOTTOM, RIGHT + RING, BOTTOM + RING)
ptap(LEFT, TOP - RING, RIGHT + RING, TOP)
for x in (LEFT, RIGHT):
    ptap(x, BOTTOM + RING + 0.4, x + RING, TOP - RING - 0.4)
    metal(1, x + 0.08, BOTTOM + 0.08, x + RING - 0.08, TOP - 0.08)
for y in RING_Y:
    metal(1, LEFT + 0.4, y - 0.15, RIGHT + 0.4, y + 0.15)
label(1, "gnd", LEFT + RING / 2, BOTTOM + RING / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
