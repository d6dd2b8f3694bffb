# First-integrator core layout

# common-centroid placement, one letter a group, d a dummy
# A is CS1, B CS2, C CDAC, F CF1 and G CCDS, in capitals on the p side and small letters on the n side
PLACEMENT = """
d d d d d d d d d d d d
d d f C f B b F c F d d
d f A g B f F b G a F d
d C f A c F f C a F c d
d c F a C f F c A f C d
d F a G b F f B g A f d
d d F c F b B f C f d d
d d d d d d d d d d d d
"""

import os
import sys

import klayout.db as db

# group: top plate, bottom plate, units a side
GROUPS = {
    "A": ("top1", "bottom1", 4),
    "B": ("top2", "bottom2", 4),
    "C": ("summing", "dac", 6),
    "F": ("feedback", "out", 12),
    "G": ("g", "summing", 2),
}

# p-side switches: name, terminals, nfet and pfet gates, nfet and pfet widths, from the centre outwards
SWITCHES = [
    ("integrate", "feedbackp", "summingp", "p1b", "p1", 4, 8),
    ("hold", "feedbackp", "gp", "p1", "p1b", 4, 8),
    ("reset", "feedbackp", "outp", "irst", "irstb", 2, 4),
    ("store", "summingp", "vcm", "p1", "p1b", 4, 8),
    ("join1", "top1p", "summingp", "p31", "p31b", 2, 4),
    ("park1", "top1p", "vcm", "p31b", "p31", 2, 4),
    ("join2", "top2p", "summingp", "p32", "p32b", 2, 4),
    ("park2", "top2p", "vcm", "p32b", "p32", 2, 4),
    ("sample1", "inputp", "bottom1p", "p11", "p11b", 2, 4),
    ("hold1", "vcm", "bottom1p", "p12", "p12b", 2, 4),
    ("sample2", "inputp", "bottom2p", "p12", "p12b", 2, 4),
    ("hold2", "vcm", "bottom2p", "p11", "p11b", 2, 4),
    ("resetdac", "vcm", "dacp", "p1", "p1b", 2, 4),
    ("delay1", "dacp", "dacgatep", "p11", "p11b", 2, 4),
    ("delay2", "dacp", "dacgatep", "p12", "p12b", 2, 4),
    ("high", "vrefp", "dacgatep", "pdp", "pdpb", 2, 4),
    ("low", "vrefn", "dacgatep", "pdn", "pdnb", 2, 4),
    ("mux", "vip", "inputp", "bypb", "byp", 2, 4),
    ("bypass", "atp", "inputp", "byp", "bypb", 2, 4),
]

CLOCKS = ["p11", "p11b", "p12", "p12b", "p1", "p1b", "p31", "p31b", "p32", "p32b",
          "pdp", "pdpb", "pdn", "pdnb", "irst", "irstb", "byp", "bypb"]
SHARED = ["vcm", "vrefp", "vrefn"]
LOCAL = ["vip", "atp", "inputp", "dacgatep"]
ARRAY_NETS = ["outp", "feedbackp", "gp", "summingp", "dacp", "top1p", "bottom1p", "top2p", "bottom2p"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

UNIT = 27.24
PITCH_X = 30.84
PITCH_Y = 29.24
CENTRE_GAP = 6.0
ARRAY_BASE = 57.0

# switch rows, from the bottom
N_TOP = 6.0
P_BOTTOM = 24.8
CLOCK_BASE = 7.5
CLOCK_PITCH = 0.9
BUS_BASE = 35.8
BUS_PITCH = 1.2
SWITCH_PITCH = 4.0
SWITCH_START = 18.0
CONTACT = 0.9
DIFF_HALF = 1.1
PAD = 0.35


def other(net):
    """The same net on the other side."""
    if net in CLOCKS or net == "vcm":
        return net
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


shapes = {name: db.Region() for name in LAYERS}


def box(layer, x0, y0, x1, y1):
    snap = [int(round(value * 200)) * 5 for value in (x0, y0, x1, y1)]
    shapes[layer].insert(db.Box(min(snap[0], snap[2]), min(snap[1], snap[3]),
                                max(snap[0], snap[2]), max(snap[1], snap[3])))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via1", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def via3(x, y):
    square("via3", x, y, 0.2)


# check the grid
rows = [line.split() for line in PLACEMENT.strip().splitlines()]
height, width = len(rows), len(rows[0])
assert all(len(row) == width for row in rows) and width % 2 == 0
for r in range(height):
    for c in range(width):
        letter = rows[r][c]
        ring = r in (0, height - 1) or c in (0, width - 1)
        assert letter == "d" or not ring, "the outer ring holds dummies only"
        assert rows[height - 1 - r][width - 1 - c] == letter, "each group is centred"
        mirror = rows[r][width - 1 - c]
        assert mirror == (letter if letter == "d" else letter.swapcase()), "the sides mirror"
for letter, (_, _, units) in GROUPS.items():
    for side in (letter, letter.lower()):
        assert sum(row.count(side) for row in rows) == units, side
print(f"layout: grid of {height} x {width} units, "
      f"{sum(row.count('d') for row in rows)} of them dummies")


def unit_nets(r, c):
    """Top and bottom plate nets of the unit at a place of the grid."""
    letter = rows[r][c]
    top, bottom, _ = GROUPS[letter.upper()]
    side = "p" if letter.isupper() else "n"
    return top + side, bottom + side


def column_left(c):
    if c >= width // 2:
        return -column_left(width - 1 - c) - UNIT
    return -CENTRE_GAP / 2 - UNIT - (width // 2 - 1 - c) * PITCH_X


def row_bottom(r):
    return ARRAY_BASE + (height - 1 - r) * PITCH_Y


def strip_x(c):
    """Centre of the bottom-plate strip on a unit's outer side."""
    left = column_left(c)
    return left - 0.5 if c < width // 2 else left + UNIT + 0.5


def island_x(c):
    """Centre of the top-plate island in the channel on a unit's inner side."""
    left = column_left(c)
    return left + UNIT + 1.75 if c < width // 2 else left - 1.75


# give each net a track under each row of units
# The p track lies below its n twin in the upper rows and above it in the lower rows,
# so that both sides carry the same wiring capacitance.
row_nets = {}
order = [name for net in ARRAY_NETS for name in (net, other(net))]
for r in range(1, height - 1):
    present = set()
    for c, letter in enumerate(rows[r]):
        if letter != "d":
            present.update(unit_nets(r, c))
    rank = order.index if r < height // 2 else (lambda net: order.index(other(net)))
    row_nets[r] = {net: row_bottom(r) + 2.0 + k * BUS_PITCH
                   for k, net in enumerate(sorted(present, key=rank))}

vertical_x = {}
for k, net in enumerate(ARRAY_NETS):
    vertical_x[net] = -(4.6 + k * BUS_PITCH)
    vertical_x[other(net)] = 4.6 + k * BUS_PITCH

bus_y = {}
for k, net in enumerate(SHARED):
    bus_y[net] = BUS_BASE + k * BUS_PITCH
for k, net in enumerate(LOCAL + ARRAY_NETS):
    bus_y[net] = bus_y[other(net)] = BUS_BASE + (len(SHARED) + k) * BUS_PITCH
clock_y = {net: CLOCK_BASE + k * CLOCK_PITCH for k, net in enumerate(CLOCKS)}

cell_left = column_left(0) - 1.0
cell_right = -cell_left
top_edge = row_bottom(0) + UNIT + 1.5

# draw the MIM units
for r in range(height):
    for c in range(width):
        letter = rows[r][c]
        left, bottom = column_left(c), row_bottom(r)
        right, top = left + UNIT, bottom + UNIT
        box("capm", left, bottom, right, top)
        box("met3", left - 0.14, bottom - 0.14, right + 0.14, top + 0.14)
        sx = strip_x(c)
        box("met3", sx - 0.5, bottom - 0.14, sx + 0.5, top + 0.14)
        # Strap the top plate with two met4 stripes rather than a full plate, because Magic
        # counts met4 over capm as wiring to the bottom plate (about 70 fF a unit when full).
        stripes = (left + UNIT / 4, left + 3 * UNIT / 4)
        for x in stripes:
            box("met4", x - 0.5, bottom + 0.2, x + 0.5, top - 0.2)
            for j in range(int((UNIT - 0.8) / 0.8) + 1):
                for offset in (-0.2, 0.2):
                    via3(x + offset, bottom + 0.4 + j * 0.8)
        if letter == "d":
            # Tie a dummy's top plate to its bottom plate through the strip, so LVS drops it.
            y = bottom + UNIT / 2
            box("met4", min(sx, stripes[0]) - 0.5, y - 0.5, max(sx, stripes[1]) + 0.5, y + 0.5)
            via3(sx, y - 0.2)
            via3(sx, y + 0.2)
            continue
        top_net, bottom_net = unit_nets(r, c)
        via2(sx, row_nets[r][bottom_net])
        ix, y = island_x(c), row_nets[r][top_net]
        box("met3", ix - 0.3, y - 0.3, ix + 0.3, y + 0.9)
        via2(ix, y)
        via3(ix, y + 0.55)
        box("met4", min(ix, stripes[0]) - 0.3, y + 0.25, max(ix, stripes[1]) + 0.3, y + 0.85)

# join neighbouring dummies into one ring
for r in range(height):
    for c in range(width):
        if rows[r][c] != "d":
            continue
        left, bottom = column_left(c), row_bottom(r)
        if c + 1 < width and rows[r][c + 1] == "d":
            box("met3", left + UNIT, bottom + 10.0, column_left(c + 1), bottom + 17.0)
        if r + 1 < height and rows[r + 1][c] == "d":
            box("met3", left + 10.0, row_bottom(r + 1) + UNIT, left + 17.0, bottom)

# run the tracks under the rows
for r, nets in row_nets.items():
    for net, y in nets.items():
        points = [vertical_x[net]]
        for c, letter in enumerate(rows[r]):
            if letter == "d":
                continue
            top_net, bottom_net = unit_nets(r, c)
            if net == bottom_net:
                points.append(strip_x(c))
            if net == top_net:
                points.append(island_x(c))
        box("met2", min(points) - 0.4, y - 0.25, max(points) + 0.4, y + 0.25)
        via1(vertical_x[net], y)

# drop verticals from the rows to the bus
for net, x in vertical_x.items():
    ends = [y for nets in row_nets.values() for name, y in nets.items() if name == net]
    high = top_edge if net in ("gp", "gn", "outp", "outn") else max(ends) + 0.25
    box("met1", x - 0.25, bus_y[net] - 0.25, x + 0.25, high)
    via1(x, bus_y[net])

# tie the dummy ring to vssa at both bottom corners
for c in (0, width - 1):
    x, y = strip_x(c), row_bottom(height - 1) + 3.0
    box("met1", x - 0.25, 0.1, x + 0.25, y + 0.3)
    box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via1(x, y)
    via2(x, y)


# draw the switches
def contacts(x, y0, y1):
    """Diffusion contacts from li up to met1 along one side of a device."""
    count = int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for k in range(count):
        square("licon", x, first + k * 0.34, 0.17)
    span = (count - 1) * 0.34 + 0.33
    box("li", x - 0.165, first - 0.165, x + 0.165, first - 0.165 + span)
    count = int((span - 0.17) / 0.36) + 1
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for k in range(count):
        square("mcon", x, first + k * 0.36, 0.17)


def gate_pad(x, y):
    box("poly", x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)
    square("mcon", x, y, 0.17)


def transistor(x, bottom, w, length, pad_x, pad_y):
    box("diff", x - DIFF_HALF, bottom, x + DIFF_HALF, bottom + w)
    box("poly", x - length / 2, min(bottom - 0.13, pad_y), x + length / 2, max(bottom + w + 0.13, pad_y))
    box("poly", min(pad_x, x - length / 2), pad_y - 0.205, max(pad_x, x + length / 2), pad_y + 0.205)
    gate_pad(pad_x, pad_y)
    for side in (-1, 1):
        contacts(x + side * CONTACT, bottom, bottom + w)


def switch(x, mirror, a, b, gate_n, gate_p, wn, wp):
    n_pad = (x - PAD * mirror, N_TOP + 0.65)
    p_pad = (x + PAD * mirror, P_BOTTOM - 0.65)
    transistor(x, N_TOP - wn, wn, 0.15, *n_pad)
    transistor(x, P_BOTTOM, wp, 0.35, *p_pad)
    for net, side in ((a, -mirror), (b, mirror)):
        terminal = x + side * CONTACT
        box("met1", terminal - 0.2, N_TOP - wn - 0.1, terminal + 0.2, bus_y[net] + 0.25)
        via1(terminal, bus_y[net])
    box("met1", n_pad[0] - 0.15, n_pad[1] - 0.145, n_pad[0] + 0.15, clock_y[gate_n] + 0.2)
    via1(n_pad[0], clock_y[gate_n])
    box("met1", p_pad[0] - 0.15, clock_y[gate_p] - 0.2, p_pad[0] + 0.15, p_pad[1] + 0.145)
    via1(p_pad[0], clock_y[gate_p])


stubs = {}
for k, (name, a, b, gate_n, gate_p, wn, wp) in enumerate(SWITCHES):
    x = SWITCH_START + k * SWITCH_PITCH
    switch(-x, 1, a, b, gate_n, gate_p, wn, wp)
    switch(x, -1, other(a), other(b), gate_n, gate_p, wn, wp)
    for net, position in ((a, -x - CONTACT), (b, -x + CONTACT),
                          (other(a), x + CONTACT), (other(b), x - CONTACT)):
        stubs.setdefault(net, []).append(position)
print(f"layout: {4 * len(SWITCHES)} transistors in {2 * len(SWITCHES)} transmission gates")

# draw implants, wells and taps
edge = SWITCH_START + (len(SWITCHES) - 1) * SWITCH_PITCH + 3.0
box("nsdm", -edge, N_TOP - 4.125, edge, N_TOP + 0.125)
box("lvtn", -edge, N_TOP - 4.3, edge, N_TOP + 0.3)
box("psdm", -edge, P_BOTTOM - 0.3, edge, P_BOTTOM + 8.3)
box("lvtn", -edge, P_BOTTOM - 0.3, edge, P_BOTTOM + 8.3)
box("nwell", -edge - 1.0, P_BOTTOM - 1.2, edge + 1.0, P_BOTTOM + 10.0)
tap_n, tap_p = 0.7, P_BOTTOM + 9.3
box("tap", -edge, tap_n - 0.3, edge, tap_n + 0.3)
box("psdm", -edge - 0.125, tap_n - 0.425, edge + 0.125, tap_n + 0.425)
box("tap", -edge, tap_p - 0.3, edge, tap_p + 0.3)
box("nsdm", -edge - 0.125, tap_p - 0.425, edge + 0.125, tap_p + 0.425)
for y in (tap_n, tap_p):
    box("li", -edge, y - 0.3, edge, y + 0.3)
spots = [sign * (SWITCH_START - SWITCH_PITCH / 2 + k * SWITCH_PITCH)
         for k in range(len(SWITCHES) + 1) for sign in (-1, 1)]
for x in spots:
    for y in (tap_n, tap_p):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    box("met1", x - 0.2, tap_p - 0.4, x + 0.2, tap_p + 0.4)
    via1(x, tap_p)

# draw the supply rails
box("met1", cell_left, tap_n - 0.6, cell_right, tap_n + 0.6)
box("met2", cell_left, tap_p - 0.5, cell_right, tap_p + 0.5)

# run the clock tracks, with ports on the left edge
for net, y in clock_y.items():
    box("met2", cell_left, y - 0.2, edge, y + 0.2)

# run the bus tracks
for net, y in bus_y.items():
    points = stubs.get(net, []) + ([vertical_x[net]] if net in vertical_x else [])
    if net in SHARED or net in ("vip", "atp"):
        points.append(cell_left + 0.4)
    if net in ("vin", "atn"):
        points.append(cell_right - 0.4)
    box("met2", min(points) - 0.4, y - 0.25, max(points) + 0.4, y + 0.25)

# label the ports
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("integ1_core")


def label(layer, name, x, y):
    index = layout.layer(*TEXT[layer])
    cell.shapes(index).insert(db.Text(name, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


label("met1", "vssa", cell_left + 0.5, tap_n)
label("met2", "vdda", cell_left + 0.5, tap_p)
for net, y in clock_y.items():
    label("met2", net, cell_left + 0.5, y)
for net in SHARED + ["vip", "atp"]:
    label("met2", net, cell_left + 0.5, bus_y[net])
for net in ("vin", "atn"):
    label("met2", net, cell_right - 0.5, bus_y[net])
for net in ("gp", "gn", "outp", "outn"):
    label("met1", net, vertical_x[net], top_edge - 0.3)

# write the GDS
for name, region in shapes.items():
    cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ1_core.gds"
os.makedirs(os.path.dirname(path), exist_ok=True)
layout.write(path)
bounds = cell.dbbox()
print(f"layout: wrote {path}, {bounds.width():.2f} x {bounds.height():.2f} um")
