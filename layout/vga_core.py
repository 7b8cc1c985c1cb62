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

# npn13G2 pins from the cell's origin: collector and base bars on Metal1, emitter on Metal2
COLLECTOR_Y, BASE_Y = 1.13, -1.14
EMITTER_LOW, EMITTER_HIGH = -0.785, 0.77
M2_SPACE = 0.22
CENTRE = (COLUMNS - 1) * PITCH_X / 2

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

# bus slots in the channel above a row: its collectors low, the next row's bases high
COLLECTOR_SLOTS = {"nap": 1.6, "nan": 2.25, "outp": 1.6, "outn": 2.25, "vcc": 2.9}
BASE_SLOTS = {"inp": 3.65, "inn": 4.3, "ctlp": 3.65, "ctln": 4.3}
# emitter lines through the row's centre
EMITTER_LINES = {"e1p": 0.395, "nap": 0.395, "e1n": -0.445, "nan": -0.445}
BUS_WIDTH, EMITTER_WIDTH = 0.4, 0.55

# odd rows swap each net's slot with its twin's, so both sides get the same wiring
TWINS = [("nap", "nan"), ("outp", "outn"), ("inp", "inn"), ("ctlp", "ctln"), ("e1p", "e1n")]
TWIN = {a: b for pair in TWINS for a, b in (pair, pair[::-1])}


def slot_of(slots, net, row):
    return slots[TWIN.get(net, net) if row % 2 else net]


buses = {}


def bus(net, y, x, width=BUS_WIDTH):
    low, high = buses.get((net, y, width), (x, x))
    buses[(net, y, width)] = (min(low, x), max(high, x))


for row, pattern in enumerate(ROWS):
    y = row * PITCH_Y
    for column, kind in enumerate(pattern):
        x = column * PITCH_X
        place(npn, x, y)
        collector, base, emitter = DEVICES[kind]

        if kind == "d":
            # collector, emitter and base tied together and out to the ring
            vline(1, x, y - 1.2, y + 1.2, 0.7)
            side = -1 if column == 0 else 1
            hline(1, x, x + side * 2.9, y + COLLECTOR_Y, 0.24)
            hline(1, x, x + side * 2.9, y + BASE_Y, 0.24)
            continue

        # collector up, base down, on Metal2
        slot = y + slot_of(COLLECTOR_SLOTS, collector, row)
        cut(1, x, y + COLLECTOR_Y)
        vline(2, x, y + EMITTER_HIGH + M2_SPACE, slot + 0.2, PAD)
        via(2, 3, x, slot)
        bus(collector, slot, x)

        slot = y - PITCH_Y + slot_of(BASE_SLOTS, base, row)
        cut(1, x, y + BASE_Y)
        vline(2, x, slot - 0.2, y + EMITTER_LOW - M2_SPACE, PAD)
        via(2, 3, x, slot)
        bus(base, slot, x)

        if emitter == "rep":
            via(2, 4, x, y + 0.395)
            continue
        line = y + slot_of(EMITTER_LINES, emitter, row)
        via(2, 3, x, line)
        bus(emitter, line, x, EMITTER_WIDTH)

# trunks on Metal4, mirrored about the centre
TRUNKS = {
    "vcc": 0.0, "outp": -4.0, "outn": 4.0, "ctlp": -8.0, "ctln": 8.0, "nap": -12.0, "nan": 12.0,
    "e1p": -16.0, "e1n": 16.0, "inp": -20.0, "inn": 20.0,
}
TRUNK_WIDTH = {"e1p": 1.6, "e1n": 1.6, "vcc": 1.6}

for (net, y, width), (low, high) in buses.items():
    trunk = CENTRE + TRUNKS[net]
    hline(3, min(low, trunk) - 0.3, max(high, trunk) + 0.3, y, width)
    via(3, 4, trunk, y)

reach = {}
for (net, y, width) in buses:
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))

RE_Y, RL_Y = -8.5, 25.0
BOTTOM, TOP = RE_Y - 2.7, RL_Y + 8.0
RING = 0.78

# emitter legs, split in halves, ABBA with a dummy at each end
RE_PITCH = 6.0
RE_ROW = ["d", "e1p", "e1n", "e1n", "e1p", "d"]
E1_LINES = {"e1p": -3.4, "e1n": -4.3}
for index, net in enumerate(RE_ROW):
    x = CENTRE + (index - 2.5) * RE_PITCH - 2.5
    place(re_half, x, RE_Y)
    if net == "d":
        side = x - 1.0 if index == 0 else x + 5.6
        metal(1, min(side, x + 0.5), RE_Y - 0.43, max(side + 0.4, x + 4.5), RE_Y - 0.13)
        metal(1, min(side, x + 0.5), RE_Y + 2.93, max(side + 0.4, x + 4.5), RE_Y + 3.23)
        metal(1, side, BOTTOM + 0.4, side + 0.4, RE_Y + 3.23)
        continue
    via(1, 2, x + 2.5, RE_Y + 3.08)
    vline(2, x + 2.5, RE_Y + 3.08, E1_LINES[net], PAD)
    via(2, 3, x + 2.5, E1_LINES[net])
    reach[net] = (E1_LINES[net], reach[net][1])
for net, y in E1_LINES.items():
    ends = [CENTRE + (i - 2.5) * RE_PITCH for i, n in enumerate(RE_ROW) if n == net] + [CENTRE + TRUNKS[net]]
    hline(3, min(ends) - 0.3, max(ends) + 0.3, y, 0.6)
    via(3, 4, CENTRE + TRUNKS[net], y)

# tail along the legs' lower ends
tail_low = CENTRE - 1.5 * RE_PITCH - 2.5
hline(1, tail_low, CENTRE + 1.5 * RE_PITCH + 2.5, RE_Y - 0.28, 0.3)
label(1, "tail", CENTRE, RE_Y - 0.28, 0.12)

# loads, split in halves, ABBA with a dummy at each end
RL_PITCH = 3.0
RL_ROW = ["d", "outp", "outn", "outn", "outp", "d"]
OUT_LINES = {"outp": 22.6 + 0.3, "outn": 23.5 + 0.3}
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
    ends = [CENTRE + (i - 2.5) * RL_PITCH for i, n in enumerate(RL_ROW) if n == net] + [CENTRE + TRUNKS[net]]
    hline(3, min(ends) - 0.3, max(ends) + 0.3, y, 0.6)
    via(3, 4, CENTRE + TRUNKS[net], y)
    reach[net] = (reach[net][0], y)

# vcc across the loads' upper ends
hline(1, CENTRE - 1.5 * RL_PITCH - 0.5, CENTRE + 1.5 * RL_PITCH + 0.5, RL_Y + 6.21, 0.3)
via(1, 4, CENTRE, RL_Y + 6.21)
reach["vcc"] = (reach["vcc"][0], RL_Y + 6.21)

for net, (low, high) in reach.items():
    x = CENTRE + TRUNKS[net]
    vline(4, x, low - 0.5, high + 0.5, TRUNK_WIDTH.get(net, 1.0))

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
for y in RING_Y:
    contacts(RING_X[0] - 0.16, y - 0.08, RING_X[1] + 0.16, y + 0.08)
for x in RING_X:
    for low, high in zip(RING_Y, RING_Y[1:]):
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
