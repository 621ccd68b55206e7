# ---------------------------------------------------------------------------
# core.py   layout of the delay core
# ---------------------------------------------------------------------------
#
# The divider is an array of MIM columns under TopMetal1 stripes. A coarse
# column holds two coarse units (32 fine cells) of one bit, and the coarse
# columns mirror about the bit 5 column, so the coarse bits share one
# centroid. Bit 4 and the fine bits take short columns at the right edge,
# with the trims XT2 to XT4 at the top of their own columns, and are topped
# up with cells on res that belong to the reservoir: a fixed charge on a
# fine node costs its weight in trims on every coarse bit, so the fine
# stripes see only nodes of the divider. Dummies on vss close the array on
# the left and at the top. Every column leaves the array at the bottom, each
# bit's switches sit right under one of its columns, the other columns of a
# coarse bit reach them over a Metal3 bus, which also reaches the bit's trim
# below, and res runs the long way to the reservoir and the unit on the right.

import math
import os

import pya

OUTPUT   = "build/layout/core.gds"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
GATPOLY  = (5, 0)
CONT     = (6, 0)
NWELL    = (31, 0)
METAL    = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT      = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
CELL     = 1.15                 # smallest square MIM of 1.30 um2 or more
PITCH_X  = 3.28                 # column pitch, two stripe widths
PITCH_Y  = 1.75                 # MIM space 0.60 along a column
STRIPE   = 1.64                 # TopMetal1 width and space
PLATE    = 0.055                # PCell TopMetal1 beyond the MIM, where a bit's stripe ends
ROWS     = 32

COLUMNS  = ["9"] * 8 + ["8"] * 4 + ["7"] * 2 + ["6", "5", "6"] + ["7"] * 2 + ["8"] * 4 + ["9"] * 8 \
         + ["4", "3", "2", "1", "0"]
CELLS    = {"0": 1, "1": 2, "2": 5, "3": 10, "4": 20}     # rows of a short column, trim included
COLUMN_TRIM = {"3": (1.31, 2.90, 2), "4": (1.50, 6.04, 4)}  # XT3 and XT4 as w, l and rows taken
SWITCHED = {"5": 16, "6": 17, "7": 18, "8": 20, "9": 24, "4": 32, "3": 33, "2": 34, "1": 35, "0": 36}
TAPS     = [19, 22, 26, 31]
RECHARGE = 28

# ---------------------------------------------------------------------------
# Switch rows, widths as in circuits/core.spice
# ---------------------------------------------------------------------------
ROW_Y    = {"sp": -3.0, "sn": -4.8, "pd": -6.6, "pu": -8.4}   # Activ bottom
MODEL    = {"sp": "pmos", "sn": "nmos", "pd": "nmos", "pu": "pmos"}
WIDTH    = {"sp": {"7": 0.3, "8": 0.6, "9": 1.2},
            "sn": {"7": 0.3, "8": 0.6, "9": 1.2},
            "pd": {"8": 0.3, "9": 0.6},
            "pu": {"7": 0.3, "8": 0.6, "9": 1.2}}
FINGER   = 0.6                  # widest finger, sets the row pitch
LEAD     = {"sp": -1.15, "sn": -1.15, "pd": -1.15, "pu": -1.75}  # gate lead left of the source
GATE_Y   = -0.6                 # gate contact under the Activ
STACK_Y  = -2.0                 # column lead down to Metal2
WELL_TOP = -0.3                 # share well up to the array's Metal5
BUS_Y    = {"9": -10.0, "8": -10.7, "7": -11.4, "6": -12.1, "5": -12.8}
BOTTOM   = -31.0

# carry trims under the buses, each centred on a column edge clear of the gate leads
TRIMS    = {"8": 13.16, "7": 9.205, "6": 6.39, "5": 4.365, "9": 18.515}
TRIM_AT  = {"8": 23, "7": 12, "6": 19, "5": 15, "9": 42}
TRIM_TOP = -15.5

# reservoir right of the array (side, x, y), the unit under it
RES_SIDE = 21.61
RESERVOIR = [(RES_SIDE, 126.0 + column * (RES_SIDE + 0.6), 14.0 + row * (RES_SIDE + 0.6)) for row in (1, 0) for column in (0, 1)]
RES_LEAD = (135.0, 12.79)
UNIT_X   = 128.0
UNIT_Y   = 1.0

# ---------------------------------------------------------------------------
# Drawing helpers, in um
# ---------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(level, x, y):
    """Cut from a metal to the one above, with both landings."""
    if level == 5:
        square(CUT[5], x, y, 0.42)
        square(METAL[5], x, y, 0.62)
        square(METAL[6], x, y, STRIPE)
        return
    square(CUT[level], x, y, 0.19)
    for metal in (level, level + 1):
        square(METAL[metal], x, y, 0.29 if metal == 1 else 0.4)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def label(metal, text, x, y):
    top.shapes(layout.layer(METAL[metal][0], 25)).insert(pya.Text(text, nm(x), nm(y)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    return cell


def shapes(cell, layer):
    """Merged shapes of a cell on one layer, left to right, in um."""
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda found: found.left)


def column_x(column):
    return (column + 0.5) * PITCH_X


def row_y(row):
    return (row + 0.5) * PITCH_Y


def mim(x, y, width=CELL, length=None):
    """A cmim with its lower left corner at x, y."""
    return pcell("cmim", x, y, w=f"{width:g}u", l=f"{length or width:g}u")


def switch(model, width, x_node, y, lead, levels, fingers=None):
    """Switch of one or two fingers: drain on the node line, sources to their rail, gate lead left."""
    fingers = fingers or math.ceil(round(width / FINGER, 3))
    params = {"w": f"{width:g}u", "l": "0.13u", "ng": f"{fingers:g}"}
    pads = shapes(layout.create_cell(model, "SG13_dev", params), METAL[1])
    x0 = x_node - pads[1].center().x
    cell = pcell(model, x0, y, **params)
    poly = shapes(cell, GATPOLY)
    y_gate, y_pad = y + GATE_Y, y + 0.15

    # drain and source landings
    for index, pad in enumerate(pads):
        x = x0 + pad.center().x
        box(METAL[1], x - 0.145, y_pad - 0.17, x + 0.145, y_pad + 0.17)
        square(CUT[1], x, y_pad, 0.19)
        if index % 2 == 0:
            box(METAL[2], x - 0.145, y_pad - 0.25, x + 0.145, y_pad + 0.25)
            square(CUT[2], x, y_pad, 0.19)

    # gate contact and lead
    gate = x0 + poly[0].center().x
    for finger in poly:
        box(GATPOLY, x0 + finger.left, y_gate, x0 + finger.right, y + finger.bottom)
    box(GATPOLY, x0 + poly[0].left, y_gate - 0.1, x0 + poly[-1].right, y_gate + 0.1)
    square(GATPOLY, gate, y_gate, 0.36)
    square(CONT, gate, y_gate, 0.16)
    box(METAL[1], x_node + lead - 0.2, y_gate - 0.15, gate + 0.15, y_gate + 0.15)
    stack(x_node + lead, y_gate, 1, levels)
    return x_node + lead, y_gate


def tap(name, x, y, size):
    """Well or substrate tap with its via up to the rail at y + 0.15."""
    pcell(name, x - size / 2, y, w=f"{size:g}u", l=f"{size:g}u")
    box(METAL[1], x - 0.145, y + 0.15 - 0.17, x + 0.145, y + 0.15 + 0.17)
    square(CUT[1], x, y + 0.15, 0.19)
    box(METAL[2], x - 0.145, y - 0.1, x + 0.145, y + 0.4)
    square(CUT[2], x, y + 0.15, 0.19)
    square(METAL[3], x, y + 0.15, 0.4)


# ---------------------------------------------------------------------------
# MIM array
# ---------------------------------------------------------------------------
last = len(COLUMNS) + 1
first_short = COLUMNS.index("4") + 1
ring_y = ROWS * PITCH_Y + 1.5 * STRIPE
left, right = column_x(0) - CELL / 2 - 0.6, column_x(last) + CELL / 2 + 0.6

for column in range(last + 1):
    x = column_x(column)
    bit = COLUMNS[column - 1] if 0 < column < last else None
    count = CELLS.get(bit, ROWS) if bit else -1
    mim(x - CELL / 2, ring_y - CELL / 2)
    width, length, rows = COLUMN_TRIM.get(bit, (0, 0, 0))
    for row in range(ROWS):
        if row != count and not count - rows <= row < count:
            mim(x - CELL / 2, row_y(row) - CELL / 2)
    if rows:
        mim(x - width / 2, row_y(count - 1) + CELL / 2 - length, width, length)

    # the bit's stripe with its exit, then res or dummy cells up to the ring
    if bit:
        box(METAL[6], x - STRIPE / 2, -1.54, x + STRIPE / 2, row_y(count - 1) + CELL / 2 + PLATE)
        via(5, x, -0.91)
    if count < ROWS:
        box(METAL[6], x - STRIPE / 2, (count + 1) * PITCH_Y, x + STRIPE / 2, ring_y)

# ring: vss over the coarse columns, res over the short ones
for first, final in ((0, first_short - 1), (first_short, last)):
    box(METAL[6], column_x(first) - STRIPE / 2, ring_y - STRIPE / 2, column_x(final) + STRIPE / 2, ring_y + STRIPE / 2)
box(METAL[5], left, -0.3, right, ring_y + CELL / 2 + 0.6)

# vss dummies down to the bottom plate, never in the res part of the ring
for column in (1, 9, 16, 23, first_short - 2):
    square(CUT[5], column_x(column) + PITCH_X / 2, ring_y, 0.42)

# ---------------------------------------------------------------------------
# Column leads, Metal5 down to the switches or to the bus
# ---------------------------------------------------------------------------
for column, bit in enumerate(COLUMNS, start=1):
    x = column_x(column)
    if SWITCHED[bit] == column:
        box(METAL[5], x - 0.31, STACK_Y - 0.3, x + 0.31, -0.6)
        stack(x - 0.1, STACK_Y, 2, 5)
    else:
        box(METAL[5], x - 0.31, BUS_Y[bit] - 0.3, x + 0.31, -0.6)
        stack(x, BUS_Y[bit], 3, 5)

# ---------------------------------------------------------------------------
# Switch rows
# ---------------------------------------------------------------------------
for bit, column in SWITCHED.items():
    x_node = column_x(column) - 0.1
    for kind, y in ROW_Y.items():
        lead = switch(MODEL[kind], WIDTH[kind].get(bit, 0.15), x_node, y, LEAD[kind], 3 if kind in ("sp", "sn") else 4)
        if kind in ("pd", "pu"):
            box(METAL[4], lead[0] - 0.15, BOTTOM, lead[0] + 0.15, lead[1])
            label(4, ("pd" if kind == "pd" else "pu_n") + bit, lead[0], BOTTOM + 0.2)
    end = BUS_Y[bit] if bit in BUS_Y else ROW_Y["pu"] + 0.15
    box(METAL[2], x_node - 0.12, end - 0.2, x_node + 0.12, STACK_Y + 0.2)
    if bit in BUS_Y:
        stack(x_node, end, 2, 3)

# recharge switch in the vdd row, its drain up to the res rail
x_node = column_x(RECHARGE) - 0.1
lead = switch("pmos", 1.5, x_node, ROW_Y["pu"], LEAD["pu"], 4, fingers=1)
box(METAL[4], lead[0] - 0.15, BOTTOM, lead[0] + 0.15, lead[1])
label(4, "rchg_n", lead[0], BOTTOM + 0.2)
box(METAL[2], x_node - 0.12, ROW_Y["pu"], x_node + 0.12, ROW_Y["sn"] + 0.35)
square(CUT[2], x_node, ROW_Y["sn"] + 0.15, 0.19)

# taps, and the two res rails joined at each
for column in TAPS:
    x = column_x(column)
    tap("ntap1", x, ROW_Y["sp"], 1.0)
    tap("ptap1", x, ROW_Y["pd"], 0.78)
    tap("ntap1", x, ROW_Y["pu"], 1.0)
    box(METAL[2], x - 0.12, ROW_Y["sn"], x + 0.12, ROW_Y["sp"] + 0.3)
    square(CUT[2], x, ROW_Y["sn"] + 0.15, 0.19)

# wells and rails
# The share well on res reaches up to the array, so the column exits couple
# to res, which every node meets at SHARE, and not to the substrate on vss.
west, east = column_x(min(SWITCHED.values())) - 2.5, column_x(max(SWITCHED.values())) + 1.5
box(NWELL, west, ROW_Y["sp"] - 0.5, east, WELL_TOP)
box(NWELL, west, ROW_Y["pu"] - 0.5, east, ROW_Y["pd"] - 0.5)
box(NWELL, column_x(RECHARGE) - 1.3, ROW_Y["pu"] - 0.5, column_x(RECHARGE) + 0.9, ROW_Y["pu"] + 1.81)
rails = [("sp", 0.15, west, RES_LEAD[0] + 0.3, "res"), ("sp", GATE_Y, west, east, "share_n"),
         ("sn", 0.15, west, east, None), ("sn", GATE_Y, west, east, "share"),
         ("pd", 0.15, left + 1.0, right - 0.9, "vss"), ("pu", 0.15, west, east, "vdd")]
for kind, offset, x1, x2, name in rails:
    box(METAL[3], x1, ROW_Y[kind] + offset - 0.2, x2, ROW_Y[kind] + offset + 0.2)
    if name:
        label(3, name, west + 0.3, ROW_Y[kind] + offset)

# ---------------------------------------------------------------------------
# Buses and carry trims
# ---------------------------------------------------------------------------
for bit, side in TRIMS.items():
    y = BUS_Y[bit]
    x_trim = TRIM_AT[bit] * PITCH_X
    x_left = x_trim - side / 2
    ends = [column_x(c) for c, b in enumerate(COLUMNS, start=1) if b == bit] + [x_trim]
    box(METAL[3], min(ends) - 0.3, y - 0.2, max(ends) + 0.3, y + 0.2)

    mim(x_left, TRIM_TOP - side, side)
    y_via = TRIM_TOP + 1.21
    box(METAL[6], x_left - 0.06, TRIM_TOP - side - 0.06, x_left + side + 0.06, TRIM_TOP + 0.06)
    box(METAL[6], x_trim - STRIPE / 2, TRIM_TOP, x_trim + STRIPE / 2, y_via + 0.63)
    via(5, x_trim, y_via)
    box(METAL[5], x_trim - 0.31, y_via, x_trim + 0.31, y + 0.3)
    stack(x_trim, y, 3, 5)
    box(METAL[5], x_left - 0.6, BOTTOM + 1.2, x_left + side + 0.6, TRIM_TOP - side)

# vss frame: straps down both sides to a bottom strip, rail ends on the straps
box(METAL[5], left + 0.1, BOTTOM + 0.8, left + 1.9, 0.0)
box(METAL[5], right - 1.9, BOTTOM + 0.8, right - 0.1, 0.0)
box(METAL[5], left + 0.1, BOTTOM + 0.8, TRIM_AT["9"] * PITCH_X + TRIMS["9"] / 2 + 0.6, BOTTOM + 1.6)
stack(left + 1.0, ROW_Y["pd"] + 0.15, 3, 5)
stack(right - 1.0, ROW_Y["pd"] + 0.15, 3, 5)
label(5, "vss", left + 1.0, BOTTOM + 1.2)

# ---------------------------------------------------------------------------
# Reservoir, its plates joined to the res cells of the array
# ---------------------------------------------------------------------------
for side, x, y in RESERVOIR:
    mim(x, y, side)
x1, y1 = min(x for _, x, _ in RESERVOIR), min(y for _, _, y in RESERVOIR)
x2, y2 = max(x + side for side, x, _ in RESERVOIR), max(y + side for side, _, y in RESERVOIR)
box(METAL[6], column_x(last), y1 - 0.06, x2 + 0.06, y2 + 0.06)
box(METAL[5], right - 0.5, y1 - 0.6, x1, ring_y)

# res lead from the plates down to the rail
x, y = RES_LEAD
box(METAL[6], x - STRIPE / 2, y - 0.63, x + STRIPE / 2, y1 + 0.5)
via(5, x, y)
box(METAL[5], x - 0.31, ROW_Y["sp"] + 0.15, x + 0.31, y)
stack(x, ROW_Y["sp"] + 0.15, 3, 5)

# ---------------------------------------------------------------------------
# Delay unit
# ---------------------------------------------------------------------------
unit_p = pcell("pmos", UNIT_X, UNIT_Y, w="32u", l="0.18u", ng=16)
unit_n_x = UNIT_X + 11.5
unit_n = pcell("nmos", unit_n_x, UNIT_Y, w="16u", l="0.18u", ng=8)
y_source, y_drain, y_gate = UNIT_Y + 0.3, UNIT_Y + 1.7, UNIT_Y - 0.34

for cell, x0 in ((unit_p, UNIT_X), (unit_n, unit_n_x)):
    stripes = shapes(cell, METAL[1])
    fingers = shapes(cell, GATPOLY)
    for index, stripe in enumerate(stripes):
        y = y_source if index % 2 == 0 else y_drain
        square(METAL[1], x0 + stripe.center().x, y, 0.29)
        square(CUT[1], x0 + stripe.center().x, y, 0.19)
    box(METAL[2], x0 + stripes[0].left - 0.1, y_source - 0.15, x0 + stripes[-1].right + 0.1, y_source + 0.15)
    box(GATPOLY, x0 + fingers[0].left - 0.1, UNIT_Y - 0.5, x0 + fingers[-1].right + 0.1, UNIT_Y - 0.18)
    for finger in fingers:
        square(CONT, x0 + finger.center().x, y_gate, 0.16)

# gate and drain bars, the output
box(METAL[1], UNIT_X + 0.2, y_gate - 0.13, unit_n_x + 4.6, y_gate + 0.13)
label(1, "in", UNIT_X + 0.5, y_gate)
box(METAL[2], UNIT_X + 0.5, y_drain - 0.15, unit_n_x + 4.4, y_drain + 0.15)
label(2, "out", UNIT_X + 0.8, y_drain)

# PMOS well on res with its tap, sources down to the res rail
box(NWELL, UNIT_X - 2.2, UNIT_Y - 0.31, UNIT_X + 9.57, UNIT_Y + 2.31)
tap("ntap1", UNIT_X - 1.2, UNIT_Y, 1.0)
box(METAL[2], UNIT_X - 1.35, y_source - 0.15, UNIT_X + 0.3, y_source + 0.15)
square(CUT[2], UNIT_X + 0.4, y_source, 0.19)
box(METAL[3], UNIT_X + 0.2, ROW_Y["sp"] - 0.05, UNIT_X + 0.6, y_source + 0.2)

# NMOS sources and substrate tap up to the vss plate of the reservoir
tap("ptap1", unit_n_x + 5.6, UNIT_Y, 0.78)
box(METAL[2], unit_n_x + 4.5, y_source - 0.15, unit_n_x + 5.75, y_source + 0.15)
stack(unit_n_x + 2.4, y_source, 2, 5)
box(METAL[5], unit_n_x + 2.09, y_source, unit_n_x + 2.71, y1)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
