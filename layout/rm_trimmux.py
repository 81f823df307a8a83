# ------------------------------------------------------------------------------
# rm_trimmux.py  layout of the 16 to 1 trim mux
# ------------------------------------------------------------------------------
import os

import pya

CELL = "rm_trimmux"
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
THICKOX = layout.layer(44, 0)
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


def device(name, params, x, y, turn=pya.Trans.R90):
    """One PCell, turned a quarter unless told, so that its channel runs up the column."""
    cell = layout.create_cell(name, "SG13_dev", params)
    instance = top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(turn, um(x), um(y))))
    instance.flatten()


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y):
    """Metal1 to Metal3 at a node strap, with a Metal2 pad of just the least area."""
    via1(x, y)
    box(METAL2, x - 0.30, y - 0.12, x + 0.30, y + 0.12)
    via2(x, y)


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
# Levels are columns, TRIM0 at the left. Each pair of gates is one cell, and a
# pair sits exactly midway between its two inputs, so the two branches of every
# node are mirror images and every tap sees the same metal on its way to TAP.
PITCH_X = 6.2
COLUMN_X = [3.2 + PITCH_X * level for level in range(LEVELS)]   # PMOS left edge
PAIR_PITCH = 1.8
ROW_Y = 1.0                                         # top of the VSS bus
FIRST_Y = ROW_Y + 5.4

GAP = 0.62                                          # PMOS to NMOS, n-well rules
STRAPS = (0.15, 0.66, 1.17)                         # even input, output, odd input
GATES = (0.405, 0.915)                              # even gate, odd gate
CHANNEL = 4.0                                       # node wires between columns
TRIM_LEFT, SB_LEFT = -1.45, -0.95                   # select lines, over inverter A and Y
SB_RIGHT, TRIM_RIGHT = 2.47, 2.97
TIE_X = 3.35                                        # substrate tie of the column

origins = [[FIRST_Y + index * PAIR_PITCH for index in range(8)]]
for level in range(1, LEVELS):
    below = origins[-1]
    origins.append([(below[2 * index] + below[2 * index + 1]) / 2 for index in range(len(below) // 2)])

RING_TOP = origins[0][-1] + 2.3
RING_RIGHT = COLUMN_X[-1] + 4.2


def gap_x(level):
    return COLUMN_X[level] + 0.6 + GAP / 2


# ------------------------------------------------------------------------------
# transmission gate pairs
# ------------------------------------------------------------------------------
# The two PMOS of a pair share the output diffusion, and so do the two NMOS,
# which halves the junction on every inner node. The PMOS stack is at the left
# and the NMOS stack at the right, so that each input strap runs straight
# across, and each device takes its gate contact on its own outer side.
def pair(level, index):
    x0 = COLUMN_X[level]
    y0 = origins[level][index]
    xn = x0 + 0.6 + GAP
    xr = xn + 0.3

    for shift in (0.0, 0.51):
        device("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}, x0 + 0.6, y0 + shift)   # twice the NMOS, carries 0.7 V
        device("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, xr, y0 + shift)         # schematic size

    # straps across both stacks
    for offset in STRAPS:
        box(METAL1, x0, y0 + offset - 0.105, xr, y0 + offset + 0.105)
        stack(gap_x(level), y0 + offset)

    # gate contacts, PMOS to the left lines and NMOS to the right lines
    for offset, left, right in ((GATES[0], TRIM_LEFT, SB_RIGHT), (GATES[1], SB_LEFT, TRIM_RIGHT)):
        y = y0 + offset
        box(POLY, x0 - 0.41, y - 0.15, x0 - 0.11, y + 0.15)
        box(CONT, x0 - 0.34, y - 0.08, x0 - 0.18, y + 0.08)
        box(METAL1, x0 + left - 0.145, y - 0.13, x0 - 0.18, y + 0.13)
        via1(x0 + left, y)
        box(POLY, xr + 0.11, y - 0.15, xr + 0.41, y + 0.15)
        box(CONT, xr + 0.18, y - 0.08, xr + 0.34, y + 0.08)
        box(METAL1, xr + 0.18, y - 0.13, x0 + right + 0.145, y + 0.13)
        via1(x0 + right, y)


for level in range(LEVELS):
    for index in range(len(origins[level])):
        pair(level, index)

# ------------------------------------------------------------------------------
# taps, nodes and TAP
# ------------------------------------------------------------------------------
# Node wires run on Metal3, the highest metal here, and lie along no supply
# line, because every femtofarad on them loads the divider string.
for index, y0 in enumerate(origins[0]):
    for offset, tap in ((STRAPS[0], 2 * index), (STRAPS[2], 2 * index + 1)):
        y = y0 + offset
        box(METAL3, 0.0, y - 0.1, gap_x(0) + 0.145, y + 0.1)
        pin(METAL3, f"T{tap}", 0.0, y - 0.1, 0.4, y + 0.1)

for level in range(LEVELS):
    wire = COLUMN_X[level] + CHANNEL
    for index, y0 in enumerate(origins[level]):
        y = y0 + STRAPS[1]
        if level + 1 == LEVELS:
            box(METAL3, gap_x(level) - 0.145, y - 0.1, RING_RIGHT + 0.6, y + 0.1)
            pin(METAL3, "TAP", RING_RIGHT + 0.2, y - 0.1, RING_RIGHT + 0.6, y + 0.1)
            continue
        parent = origins[level + 1][index // 2] + STRAPS[2 if index % 2 else 0]
        box(METAL3, gap_x(level) - 0.145, y - 0.1, wire + 0.1, y + 0.1)
        box(METAL3, wire - 0.1, min(y, parent) - 0.1, wire + 0.1, max(y, parent) + 0.1)
        box(METAL3, wire - 0.1, parent - 0.1, gap_x(level + 1) + 0.145, parent + 0.1)

# ------------------------------------------------------------------------------
# select inverters and lines
# ------------------------------------------------------------------------------
# The inverter's devices are not turned, so that one gate runs up from the NMOS
# over the VSS bus to the PMOS under the VDDA rail. Their origin keeps the
# ThickGateOx 0.28 um clear of the ring beside level 0 (TGO.b asks 0.27).
INVERTER_X = -1.6                                   # device origin, from the column
NMOS_Y = ROW_Y + 0.6
PMOS_Y = ROW_Y + 2.7
GATE_Y = ROW_Y + 1.85                               # gate contact and TRIM via
SB_Y = ROW_Y + 2.40                                 # drain to SB
JUMPER_Y = ROW_Y + 4.85

for level in range(LEVELS):
    x0 = COLUMN_X[level]
    xi = x0 + INVERTER_X
    highest = max(origins[level]) + GATES[1] + 0.145

    # thick-oxide pair
    device("pmosHV", {"w": "0.6u", "l": "0.4u", "ng": "1"}, xi, PMOS_Y, pya.Trans.R0)
    device("nmosHV", {"w": "0.3u", "l": "0.45u", "ng": "1"}, xi, NMOS_Y, pya.Trans.R0)
    # One ThickGateOx box covers both devices, because their own boxes lie closer than TGO.e allows.
    box(THICKOX, xi - 0.62, NMOS_Y - 0.52, xi + 1.70, PMOS_Y + 1.22)
    box(NWELL, xi - 0.62, PMOS_Y - 0.62, x0 + 0.91, ROW_Y + 5.0)

    # gate, sources and drains
    box(POLY, xi + 0.34, NMOS_Y + 0.48, xi + 0.74, PMOS_Y - 0.18)
    box(CONT, xi + 0.46, GATE_Y - 0.08, xi + 0.62, GATE_Y + 0.08)
    box(METAL1, x0 + TRIM_LEFT - 0.145, GATE_Y - 0.13, xi + 0.67, GATE_Y + 0.13)
    box(METAL1, xi + 0.07, ROW_Y, xi + 0.23, NMOS_Y + 0.3)
    box(METAL1, xi + 0.07, PMOS_Y, xi + 0.23, ROW_Y + 3.56)
    box(METAL1, xi + 0.85, NMOS_Y, xi + 1.06, PMOS_Y + 0.6)
    box(METAL1, x0 + SB_LEFT - 0.145, SB_Y - 0.13, xi + 1.06, SB_Y + 0.13)

    # left lines from the inverter, right lines from the jumpers
    via1(x0 + TRIM_LEFT, GATE_Y)
    via1(x0 + SB_LEFT, SB_Y)
    box(METAL2, x0 + TRIM_LEFT - 0.1, 0.0, x0 + TRIM_LEFT + 0.1, highest)
    box(METAL2, x0 + SB_LEFT - 0.1, ROW_Y + 2.255, x0 + SB_LEFT + 0.1, highest)
    box(METAL2, x0 + SB_RIGHT - 0.1, JUMPER_Y - 0.145, x0 + SB_RIGHT + 0.1, highest)
    box(METAL2, x0 + TRIM_RIGHT - 0.1, JUMPER_Y - 0.145, x0 + TRIM_RIGHT + 0.1, highest)
    pin(METAL2, f"TRIM{level}", x0 + TRIM_LEFT - 0.1, 0.0, x0 + TRIM_LEFT + 0.1, 0.4)

    # SB joins inside the TRIM lines on Metal2, TRIM joins over them on Metal3
    box(METAL2, x0 + SB_LEFT - 0.1, JUMPER_Y - 0.1, x0 + SB_RIGHT + 0.1, JUMPER_Y + 0.1)
    box(METAL3, x0 + TRIM_LEFT - 0.145, JUMPER_Y - 0.1, x0 + TRIM_RIGHT + 0.145, JUMPER_Y + 0.1)
    via2(x0 + TRIM_LEFT, JUMPER_Y)
    via2(x0 + TRIM_RIGHT, JUMPER_Y)

# The PCells bring pin shapes of their own, which would read as unlabelled ports.
for layer in (layout.layer(8, 2), layout.layer(5, 2), layout.layer(63, 0)):
    top.shapes(layer).clear()

# ------------------------------------------------------------------------------
# supplies and guards
# ------------------------------------------------------------------------------
# VDDA rail
rail_low, rail_high = ROW_Y + 3.56, ROW_Y + 4.00
box(METAL1, COLUMN_X[0] + TRIM_LEFT - 0.47, rail_low, COLUMN_X[-1] + 0.5, rail_high)
pin(METAL1, "VDDA", COLUMN_X[0] - 1.8, rail_low, COLUMN_X[0] - 1.4, rail_high)

for level, x0 in enumerate(COLUMN_X):
    # PMOS well, joined to the inverter's well over its own tie
    highest = max(origins[level]) + 1.63
    box(NWELL, x0 - 0.31, ROW_Y + 3.5, x0 + 0.91, highest)
    ntap(x0 - 0.1, ROW_Y + 4.3, x0 + 0.5, ROW_Y + 4.6)
    box(METAL1, x0 - 0.1, ROW_Y + 4.3, x0 + 0.5, ROW_Y + 4.6)
    box(METAL1, x0 + 0.1, rail_low, x0 + 0.3, ROW_Y + 4.3)

    # substrate tie beside the NMOS stack, up to the ring
    ptap(x0 + TIE_X, ROW_Y + 4.3, x0 + TIE_X + 0.3, RING_TOP - 0.25)
    box(ACTIV, x0 + TIE_X, RING_TOP - 0.3, x0 + TIE_X + 0.3, RING_TOP + 0.1)
    box(PSD, x0 + TIE_X - 0.03, RING_TOP - 0.3, x0 + TIE_X + 0.33, RING_TOP + 0.1)
    box(METAL1, x0 + TIE_X, RING_TOP - 0.3, x0 + TIE_X + 0.3, RING_TOP + 0.1)

    # one implant over the whole PMOS stack, to avoid pSD notches between pairs
    box(PSD, x0 - 0.3, min(origins[level]) - 0.18, x0 + 0.9, max(origins[level]) + 1.5)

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
box(METAL1, 0.4, 0.1, RING_RIGHT + 0.3, ROW_Y)     # VSS bus under the inverters
pin(METAL1, "VSS", 1.0, 0.1, 1.4, 0.4)

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write(f"build/layout/{CELL}.gds")
