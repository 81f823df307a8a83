# ------------------------------------------------------------------------------
# rm_trimmux.py  layout of the 16 to 1 trim mux
# ------------------------------------------------------------------------------
import os

import pya

CELL = "rm_trimmux"
STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LEVELS = 4

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------
ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
PSD = layout.layer(14, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pin(layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PIN[layer])).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    top.shapes(layout.layer(*TEXT[layer])).insert(text)


def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    instance = top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    instance.flatten()


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x1, y1, x2, y2):
    """Row of contacts along a tie strip, 0.36 um pitch."""
    vertical = (y2 - y1) > (x2 - x1)
    length = (y2 - y1) if vertical else (x2 - x1)
    count = int((length - 0.36) // 0.36) + 1
    start = round((length - 0.16 - (count - 1) * 0.36) / 2, 2)
    for index in range(count):
        offset = start + index * 0.36
        if vertical:
            cx, cy = (x1 + x2) / 2 - 0.08, y1 + offset
        else:
            cx, cy = x1 + offset, (y1 + y2) / 2 - 0.08
        box(CONT, cx, cy, cx + 0.16, cy + 0.16)


def ptap(x1, y1, x2, y2, metal=True):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if metal:
        box(METAL1, x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)


def ntap(x1, y1, x2, y2):
    box(ACTIV, x1, y1, x2, y2)
    box(NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    contacts(x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# Levels are columns, TRIM0 at the left. Every gate sits exactly midway between
# its two inputs, so the two branches of each node are mirror images and every
# tap sees the same metal, length and vias on its way to TAP.
PITCH_X = 3.5
COLUMN_X = [3.0 + PITCH_X * level for level in range(LEVELS)]
ROW_Y = 1.0                                         # inverter row origin
PAIR_GAP = 3.5                                      # PMOS sides facing
PAIR_PITCH = 6.4                                    # plus 2.9 with NMOS sides facing
FIRST_Y = ROW_Y + 5.7

centres = [[FIRST_Y + (index // 2) * PAIR_PITCH + (index % 2) * PAIR_GAP for index in range(16)]]
for level in range(1, LEVELS):
    below = centres[-1]
    centres.append([(below[2 * index] + below[2 * index + 1]) / 2 for index in range(len(below) // 2)])

RING_TOP = centres[0][15] + 1.65
RING_RIGHT = COLUMN_X[-1] + 2.35
CHANNEL = 1.6                                       # node wire, over the column's n-well tie
TRIM_X = -1.30                                      # select lines, over inverter A and Y
SB_X = -0.80

# ------------------------------------------------------------------------------
# transmission gates
# ------------------------------------------------------------------------------
# Each gate has its NMOS and PMOS at the same x, input strap on the left and
# output strap on the right, joined by Metal2 at the gate's centre line. Odd
# gates are flipped, so that the PMOS of a pair face each other in one well.
def gate(level, index):
    x0 = COLUMN_X[level]
    yc = centres[level][index]
    side = -1 if index % 2 else 1

    def y(offset):
        return yc + side * offset

    nmos_y = yc - 0.70 if side > 0 else yc + 0.40
    pmos_y = yc + 0.40 if side > 0 else yc - 1.00
    device("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x0, nmos_y)   # schematic size
    device("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, x0, pmos_y)   # twice the NMOS, carries 0.7 V

    # source and drain straps
    for strap in (0.15, 0.66):
        box(METAL1, x0 + strap - 0.105, y(-0.55), x0 + strap + 0.105, y(0.70))
        via1(x0 + strap, yc)
    box(METAL2, x0 + 0.005, yc - 0.1, x0 + 0.295, yc + 0.1)
    box(METAL2, x0 + 0.515, yc - 0.1, x0 + 0.805, yc + 0.1)

    # gate contacts, NMOS away from the PMOS and PMOS away from the NMOS
    odd = index % 2 == 1
    for edge, away, line in ((-0.70, -1, TRIM_X if odd else SB_X), (1.00, 1, SB_X if odd else TRIM_X)):
        box(POLY, x0 + 0.255, y(edge + away * 0.11), x0 + 0.555, y(edge + away * 0.41))
        box(CONT, x0 + 0.325, y(edge + away * 0.18), x0 + 0.485, y(edge + away * 0.34))
        box(METAL1, x0 + 0.275, y(edge + away * 0.18), x0 + 0.535, y(edge + away * 0.65))
        stub = y(edge + away * 0.505)
        via1(x0 + 0.405, stub)
        box(METAL2, x0 + line - 0.145, stub - 0.1, x0 + 0.55, stub + 0.1)
        via2(x0 + line, stub)

    # well of the PMOS joined to the column's tie
    box(NWELL, x0 - 0.31, y(0.09), x0 + 2.05, y(1.31))


for level in range(LEVELS):
    for index in range(len(centres[level])):
        gate(level, index)

    # pair wells merged across the facing PMOS
    x0 = COLUMN_X[level]
    for pair in range(0, len(centres[level]), 2):
        box(NWELL, x0 - 0.31, centres[level][pair] + 0.09, x0 + 2.05, centres[level][pair + 1] - 0.09)

# The PCells bring pin shapes of their own, which would read as unlabelled ports.
for layer in (layout.layer(8, 2), layout.layer(5, 2), layout.layer(63, 0)):
    top.shapes(layer).clear()

# ------------------------------------------------------------------------------
# taps, nodes and TAP
# ------------------------------------------------------------------------------
for index, yc in enumerate(centres[0]):
    box(METAL2, 0.0, yc - 0.1, COLUMN_X[0] + 0.295, yc + 0.1)
    pin(METAL2, f"T{index}", 0.0, yc - 0.1, 0.4, yc + 0.1)

for level in range(LEVELS):
    x0 = COLUMN_X[level]
    wire = x0 + CHANNEL
    for pair in range(0, len(centres[level]), 2):
        low, high = centres[level][pair], centres[level][pair + 1]
        box(METAL2, wire - 0.1, low - 0.1, wire + 0.1, high + 0.1)
        for yc in (low, high):
            box(METAL2, x0 + 0.515, yc - 0.1, wire + 0.1, yc + 0.1)
        middle = (low + high) / 2
        if level + 1 < LEVELS:
            box(METAL2, wire - 0.1, middle - 0.1, COLUMN_X[level + 1] + 0.295, middle + 0.1)
        else:
            box(METAL2, wire - 0.1, middle - 0.1, RING_RIGHT + 0.6, middle + 0.1)
            pin(METAL2, "TAP", RING_RIGHT + 0.2, middle - 0.1, RING_RIGHT + 0.6, middle + 0.1)

# ------------------------------------------------------------------------------
# select inverters and lines
# ------------------------------------------------------------------------------
library = pya.Layout()
library.read(STDCELL_GDS)
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))

for level in range(LEVELS):
    x0 = COLUMN_X[level]
    origin = x0 - 1.77
    top.insert(pya.CellInstArray(inverter.cell_index(), pya.Trans(um(origin), um(ROW_Y))))

    trim = x0 + TRIM_X
    sb = x0 + SB_X
    for x, y, pad in ((trim, ROW_Y + 1.685, 0.25), (sb, ROW_Y + 2.40, 0.25)):
        via1(x, y)
        box(METAL2, x - 0.145, y - pad, x + 0.145, y + pad)
        via2(x, y)

    highest = max(centres[level]) + 1.505 + 0.145
    box(METAL3, trim - 0.1, 0.0, trim + 0.1, highest)
    box(METAL3, sb - 0.1, ROW_Y + 2.15, sb + 0.1, highest)
    pin(METAL3, f"TRIM{level}", trim - 0.1, 0.0, trim + 0.1, 0.4)

# ------------------------------------------------------------------------------
# supplies and guards
# ------------------------------------------------------------------------------
# VDDA rail over the inverters' own rails
rail_low, rail_high = ROW_Y + 3.56, ROW_Y + 4.00
box(METAL1, COLUMN_X[0] - 1.77, rail_low, COLUMN_X[-1] + 1.71, rail_high)
pin(METAL1, "VDDA", COLUMN_X[0] - 1.6, rail_low, COLUMN_X[0] - 1.2, rail_high)

for x0 in COLUMN_X:
    # n-well tie beside each column, which also holds every PMOS well of it
    ntap(x0 + 1.45, ROW_Y + 4.30, x0 + 1.75, RING_TOP - 0.6)
    box(NWELL, x0 + 1.15, ROW_Y + 3.40, x0 + 2.05, RING_TOP - 0.3)
    box(METAL1, x0 + 1.49, rail_low, x0 + 1.71, RING_TOP - 0.6)

    # substrate tie along each column, within 1 um of every NMOS
    ptap(x0 - 0.95, ROW_Y + 4.45, x0 - 0.65, RING_TOP - 0.25, metal=False)
    box(ACTIV, x0 - 0.95, RING_TOP - 0.3, x0 - 0.65, RING_TOP + 0.1)
    box(PSD, x0 - 0.98, RING_TOP - 0.3, x0 - 0.62, RING_TOP + 0.1)
    box(METAL1, x0 - 0.90, ROW_Y + 4.45, x0 - 0.70, RING_TOP)

# Substrate ring around the block, to keep injected charge out of the taps.
ptap(0.4, 0.1, RING_RIGHT + 0.3, 0.4)
ptap(0.4, RING_TOP, RING_RIGHT + 0.3, RING_TOP + 0.3)
ptap(0.4, 0.6, 0.7, RING_TOP - 0.2)
ptap(RING_RIGHT, 0.6, RING_RIGHT + 0.3, RING_TOP - 0.2)
box(ACTIV, 0.4, 0.1, 0.7, RING_TOP + 0.3)
box(ACTIV, RING_RIGHT, 0.1, RING_RIGHT + 0.3, RING_TOP + 0.3)
box(PSD, 0.37, 0.07, 0.73, RING_TOP + 0.33)
box(PSD, RING_RIGHT - 0.03, 0.07, RING_RIGHT + 0.33, RING_TOP + 0.33)
box(METAL1, 0.4, 0.1, 0.7, RING_TOP + 0.3)
box(METAL1, RING_RIGHT, 0.1, RING_RIGHT + 0.3, RING_TOP + 0.3)
box(METAL1, 0.4, 0.1, RING_RIGHT + 0.3, ROW_Y)     # joins the inverters' VSS rails
pin(METAL1, "VSS", 1.0, 0.1, 1.4, 0.4)

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write(f"build/layout/{CELL}.gds")
