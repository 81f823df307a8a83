# ------------------------------------------------------------------------------
# rm_comparator.py  layout of the bulk-driven latch comparator
# ------------------------------------------------------------------------------
import pya

OUTPUT = "build/layout/rm_comparator.gds"

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)

LABELS = {METAL1: (8, 25), METAL2: (10, 25)}
NAMES = {POLY: "GatPoly", METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3",
         METAL4: "Metal4", METAL5: "Metal5", TOPMETAL1: "TopMetal1"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("rm_comparator")


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are those of the left half. Side +1 mirrors them about x = 0, so
# the two halves of the comparator are exact mirror images.
def box(layer, x1, y1, x2, y2, side=-1):
    if side > 0:
        x1, x2 = -x2, -x1
    top.shapes(layout.layer(*layer)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def label(layer, text, x, y, side=-1):
    x = -x if side > 0 else x
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, side=-1):
    if side > 0:
        trans = pya.Trans(pya.Trans.M90, um(-x), um(y))
    else:
        trans = pya.Trans(um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def via(bottom, upper, x, y, side=-1):
    place(pcell("via_stack", b_layer=NAMES[bottom], t_layer=NAMES[upper], vn_columns=1, vn_rows=1), x, y, side)


placed_contacts = []


def contacts(x1, y1, x2, y2):
    """An array of contacts in the box. One that would crowd a contact of a crossing strip is left out."""
    size, pitch = 0.16, 0.34
    across = int((x2 - x1 - size) / pitch + 1e-6) + 1
    along = int((y2 - y1 - size) / pitch + 1e-6) + 1
    left = (x1 + x2 - (across - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (along - 1) * pitch - size) / 2
    for i in range(across):
        for j in range(along):
            x, y = left + i * pitch, bottom + j * pitch
            if all(abs(x - u) >= pitch - 1e-6 or abs(y - v) >= pitch - 1e-6 for u, v in placed_contacts):
                placed_contacts.append((x, y))
                box(CONT, x, y, x + size, y + size)


def tap(x1, y1, x2, y2, substrate):
    """Activ strip with contacts and Metal1, P+ on the substrate or N+ in a well."""
    box(ACTIV, x1, y1, x2, y2)
    if substrate:
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    box(METAL1, x1, y1, x2, y2)


def gates(cell, x, y):
    """The poly gates of a device placed at (x, y), left to right."""
    found = set()
    for shape in cell.shapes(layout.layer(*POLY)).each():
        b = shape.bbox()
        found.add((x + b.left / 1000, y + b.bottom / 1000, x + b.right / 1000, y + b.top / 1000))
    return sorted(found)


# ------------------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------------------
# The input pair sits either side of x = 0 with the input capacitors outside
# it and the cross-coupled NMOS and reset switches below. The 80 um keeper
# sets the width, so it runs along the top in the VDDA well with the tail
# switch and the EN inverter.
WELL_GAP    = 1.8                  # NW.b1, wells on different nets
PITCH       = 0.68                 # strip pitch of a 0.3 um finger
DUMMY_GAP   = 0.3                  # Activ gap to the dummy islands
DEVICE      = 4 * PITCH + 0.3
DUMMY       = PITCH + 0.3
PAIR_WIDTH  = DEVICE + 2 * (DUMMY + DUMMY_GAP)
PAIR_X      = -(WELL_GAP / 2 + 0.31 + PAIR_WIDTH)
DEVICE_X    = PAIR_X + DUMMY + DUMMY_GAP
STRIPS      = [DEVICE_X + 0.15 + PITCH * k for k in range(5)]

TAIL_Y      = -1.0                 # tail track under the pair
DRAIN_Y     = -1.5                 # ON and OP tracks
CROSS_Y     = -2.02                # cross-coupling runs
CROSS_X     = 1.3
NMOS_Y      = -3.6
RST_Y       = -4.05
WELL_TAP    = (2.95, 3.25)
WELL_TOP    = WELL_TAP[1] + 0.24
STACK_X     = PAIR_X - 0.41        # input to the capacitor top plate
MIM_X       = STACK_X - 0.31 - 0.29 - 5.0   # Metal5 plate 0.29 clear of the stack
MIM_TIE_X   = MIM_X - 0.9

RING_LEFT   = -14.6
RING_RIGHT  = 69.65
RING_BOTTOM = -4.75
RING_TOP    = 9.63
RING        = 0.3
GAP_TAP     = (3.75, 4.05)         # substrate strip between the input and VDDA wells

VDDA_WELL   = 5.35                 # NW.b1 above the input wells
VDDA_TAP    = (5.59, 5.89)
SWITCH_Y    = 6.4
KEEPER_X    = -12.0
KEEPER_Y    = 8.1
TOP_TAP     = (8.85, 9.15)
INVERTER_X  = 2.0


# ------------------------------------------------------------------------------
# input pair and its half of the load, one side at a time
# ------------------------------------------------------------------------------
def half(side, inp, drain):
    device = pcell("pmos", w="8u", l="0.3u", ng="4")                       # XM1, XM2
    dummy = pcell("pmos", w="2u", l="0.3u", ng="1")
    dummy_x = (PAIR_X, DEVICE_X + DEVICE + DUMMY_GAP)
    place(device, DEVICE_X, 0, side)
    for x in dummy_x:
        place(dummy, x, 0, side)
    fingers = [*gates(dummy, dummy_x[0], 0), *gates(device, DEVICE_X, 0), *gates(dummy, dummy_x[1], 0)]

    # own n-well, mirrored about the centre line
    box(NWELL, PAIR_X - 0.31, -0.31, -WELL_GAP / 2, WELL_TOP, side)

    # well tap and gate bar, joined by the input wire itself
    x1, x2 = PAIR_X, PAIR_X + PAIR_WIDTH
    tap(*((x1, WELL_TAP[0], x2, WELL_TAP[1]) if side < 0 else (-x2, WELL_TAP[0], -x1, WELL_TAP[1])), substrate=False)
    box(METAL1, STACK_X - 0.145, WELL_TAP[0], PAIR_X, WELL_TAP[1], side)
    box(POLY, fingers[0][0], 2.13, fingers[-1][2], 2.48, side)
    for finger in fingers:
        centre = (finger[0] + finger[2]) / 2
        box(CONT, centre - 0.08, 2.25, centre + 0.08, 2.41, side)
    box(METAL1, fingers[0][0] - 0.3, 2.20, fingers[-1][2] + 0.3, 2.46, side)
    for finger in (fingers[0], fingers[-1]):
        centre = (finger[0] + finger[2]) / 2
        box(METAL1, centre - 0.13, 2.20, centre + 0.13, WELL_TAP[0], side)
    label(METAL1, inp, PAIR_X + 0.2, sum(WELL_TAP) / 2, side)

    # dummy islands wholly on the input, so LVS drops them and no output
    # couples into its own input through a dummy gate
    for x in dummy_x:
        for strip in (x + 0.15, x + 0.15 + PITCH):
            box(METAL1, strip - 0.08, 2.0, strip + 0.08, 2.20, side)

    # sources to the tail track, drains to the drain track
    for k in (1, 3):
        box(METAL1, STRIPS[k] - 0.08, TAIL_Y, STRIPS[k] + 0.08, 0, side)
        via(METAL1, METAL2, STRIPS[k], TAIL_Y, side)
    for k in (0, 2, 4):
        box(METAL1, STRIPS[k] - 0.08, NMOS_Y + 0.3 if k == 2 else DRAIN_Y, STRIPS[k] + 0.08, 0, side)
        via(METAL1, METAL2, STRIPS[k], DRAIN_Y, side)
    box(METAL2, STRIPS[0] - 0.145, DRAIN_Y - 0.1, -CROSS_X + 0.145, DRAIN_Y + 0.1, side)
    label(METAL2, drain, STRIPS[0], DRAIN_Y, side)

    # input capacitor, top plate on the input, mirrored like the well
    place(pcell("cmim", w="4.4u", l="4.4u"), MIM_X, 0, side)             # 30 fF
    via(METAL1, TOPMETAL1, STACK_X, sum(WELL_TAP) / 2, side)
    box(TOPMETAL1, MIM_X + 4.0, sum(WELL_TAP) / 2 - 0.82, STACK_X + 0.82, sum(WELL_TAP) / 2 + 0.82, side)
    box(METAL5, MIM_TIE_X - 0.35, GAP_TAP[0] - 0.25, MIM_X - 0.6, GAP_TAP[1] + 0.25, side)
    via(METAL1, METAL5, MIM_TIE_X, sum(GAP_TAP) / 2, side)

    # cross-coupled NMOS
    load = pcell("nmos", w="1u", l="0.5u", ng="1")                        # XM3, XM4
    load_x = STRIPS[4] - 0.15
    place(load, load_x, NMOS_Y, side)
    gate = gates(load, load_x, NMOS_Y)[0]
    centre = (gate[0] + gate[2]) / 2
    box(METAL1, load_x + 0.07, NMOS_Y + 1.0, load_x + 0.23, DRAIN_Y, side)
    box(POLY, gate[0], NMOS_Y + 1.0, gate[2], -2.12, side)
    via(POLY, METAL1, centre, -2.27, side)
    box(METAL1, load_x + 0.95, -3.3, -0.13, -3.04, side)

    # reset switch, drain on the middle strip of the pair
    reset = pcell("nmos", w="0.3u", l="0.13u", ng="1")                    # XM5, XM6
    reset_x = STRIPS[2] - 0.66
    place(reset, reset_x, NMOS_Y, side)
    gate = gates(reset, reset_x, NMOS_Y)[0]
    box(POLY, gate[0], RST_Y - 0.15, gate[2], NMOS_Y, side)
    box(POLY, gate[0], RST_Y - 0.15, STRIPS[2] + 0.15, RST_Y + 0.15, side)
    via(POLY, METAL1, STRIPS[2], RST_Y, side)
    via(METAL1, METAL2, STRIPS[2], RST_Y, side)
    box(METAL1, reset_x + 0.07, RING_BOTTOM + RING, reset_x + 0.23, NMOS_Y + 0.3, side)
    return centre


gate_centre = half(-1, "INP", "ON")
half(+1, "INN", "OP")

# ------------------------------------------------------------------------------
# cross coupling
# ------------------------------------------------------------------------------
# ON runs to the right gate on Metal3 and OP to the left gate on Metal4 along
# mirrored paths, so each gate sees the same wire.
via(METAL2, METAL3, -CROSS_X, DRAIN_Y)
box(METAL3, -CROSS_X - 0.1, CROSS_Y - 0.1, -CROSS_X + 0.1, DRAIN_Y)
box(METAL3, -CROSS_X - 0.1, CROSS_Y - 0.1, -gate_centre + 0.1, CROSS_Y + 0.1)
box(METAL3, -gate_centre - 0.145, -2.27, -gate_centre + 0.145, CROSS_Y + 0.1)
via(METAL1, METAL2, -gate_centre, -2.27)
via(METAL2, METAL3, -gate_centre, -2.27)

via(METAL2, METAL3, CROSS_X, DRAIN_Y)
via(METAL3, METAL4, CROSS_X, DRAIN_Y)
box(METAL4, CROSS_X - 0.1, CROSS_Y - 0.1, CROSS_X + 0.1, DRAIN_Y)
box(METAL4, gate_centre - 0.1, CROSS_Y - 0.1, CROSS_X + 0.1, CROSS_Y + 0.1)
box(METAL4, gate_centre - 0.145, -2.27, gate_centre + 0.145, CROSS_Y + 0.1)
via(METAL1, METAL2, gate_centre, -2.27)
via(METAL2, METAL3, gate_centre, -2.27)
via(METAL3, METAL4, gate_centre, -2.27)

# ------------------------------------------------------------------------------
# tail and reset tracks
# ------------------------------------------------------------------------------
box(METAL2, STRIPS[1] - 0.145, TAIL_Y - 0.1, -STRIPS[1] + 0.145, TAIL_Y + 0.1)
via(METAL2, METAL3, 0, TAIL_Y)
box(METAL3, -0.1, TAIL_Y, 0.1, KEEPER_Y + 0.15)
box(METAL2, STRIPS[2], RST_Y - 0.1, -STRIPS[2], RST_Y + 0.1)
label(METAL2, "RST", 0, RST_Y)

# ------------------------------------------------------------------------------
# substrate ties
# ------------------------------------------------------------------------------
# A ring of ptap around the block, a strip between the input and VDDA wells
# and a spine between the two input wells keep every N+ area within a few um
# of a tie and shield the inputs from each other.
tap(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + RING, substrate=True)
tap(RING_LEFT, RING_TOP, RING_RIGHT, RING_TOP + RING, substrate=True)
tap(RING_LEFT, RING_BOTTOM, RING_LEFT + RING, RING_TOP + RING, substrate=True)
tap(RING_RIGHT - RING, RING_BOTTOM, RING_RIGHT, RING_TOP + RING, substrate=True)
tap(RING_LEFT, GAP_TAP[0], RING_RIGHT, GAP_TAP[1], substrate=True)
tap(-0.15, RING_BOTTOM, 0.15, GAP_TAP[1], substrate=True)
label(METAL1, "VSS", 0, RING_BOTTOM + RING / 2)

# ------------------------------------------------------------------------------
# VDDA well: tail switch, keeper and EN inverter
# ------------------------------------------------------------------------------
keeper = pcell("pmos", w="0.15u", l="80u", ng="1")                        # XM8, 48 nA
keeper_right = KEEPER_X + 80.74
box(NWELL, KEEPER_X - 0.31, VDDA_WELL, keeper_right + 0.31, TOP_TAP[1] + 0.24)

# well ties, above and below the devices so no PMOS is far from one
tap(KEEPER_X, TOP_TAP[0], keeper_right, TOP_TAP[1], substrate=False)
tap(KEEPER_X, VDDA_TAP[0], INVERTER_X + 0.2, VDDA_TAP[1], substrate=False)
tap(INVERTER_X + 1.0, VDDA_TAP[0], keeper_right, VDDA_TAP[1], substrate=False)
label(METAL1, "VDDA", 0, sum(TOP_TAP) / 2)

# keeper, drain on the tail at its left end
place(keeper, KEEPER_X, KEEPER_Y)
box(METAL1, keeper_right - 0.23, VDDA_TAP[0], keeper_right - 0.07, TOP_TAP[1])
via(METAL1, METAL2, KEEPER_X + 0.15, KEEPER_Y + 0.15)
box(METAL2, KEEPER_X + 0.005, KEEPER_Y + 0.05, 0.1, KEEPER_Y + 0.25)
via(METAL2, METAL3, 0, KEEPER_Y + 0.15)

# tail switch, drain on the left
switch = pcell("pmos", w="0.6u", l="0.8u", ng="1")                        # XM7
switch_x = -0.74
place(switch, switch_x, SWITCH_Y)
box(METAL1, switch_x + 1.25, VDDA_TAP[1], switch_x + 1.41, SWITCH_Y)
via(METAL1, METAL2, switch_x + 0.15, SWITCH_Y + 0.3)
box(METAL2, switch_x + 0.05, SWITCH_Y + 0.3, switch_x + 0.25, KEEPER_Y + 0.25)
box(POLY, -0.4, SWITCH_Y + 0.6, 0.4, 7.6)
via(POLY, METAL1, 0, 7.45)
label(METAL1, "TAILB", 0, 7.45)

# EN inverter, one poly gate through the well edge
upper = pcell("pmos", w="0.3u", l="0.13u", ng="1")                        # XM9
lower = pcell("nmos", w="0.15u", l="0.13u", ng="1")                       # XM10
lower_y = GAP_TAP[1] + 0.3
place(upper, INVERTER_X, SWITCH_Y)
place(lower, INVERTER_X - 0.03, lower_y)
gate = gates(upper, INVERTER_X, SWITCH_Y)[0]
box(POLY, gate[0], lower_y, gate[2], SWITCH_Y)
box(POLY, INVERTER_X - 0.45, 4.8, gate[2], 5.1)
via(POLY, METAL1, INVERTER_X - 0.3, 4.95)
label(METAL1, "EN", INVERTER_X - 0.3, 4.95)
box(METAL1, INVERTER_X + 0.07, VDDA_TAP[0], INVERTER_X + 0.23, TOP_TAP[0])
box(METAL1, INVERTER_X + 0.04, GAP_TAP[1], INVERTER_X + 0.20, lower_y + 0.1)
box(METAL1, INVERTER_X + 0.58, lower_y, INVERTER_X + 0.77, SWITCH_Y + 0.3)

# ENB to the keeper gate
box(METAL1, INVERTER_X + 0.58, SWITCH_Y + 0.3, INVERTER_X + 0.74, 7.8)
box(POLY, INVERTER_X + 0.51, 7.65, INVERTER_X + 0.81, KEEPER_Y)
via(POLY, METAL1, INVERTER_X + 0.66, 7.8)

# tail clamp, beside the EN inverter's NMOS
clamp_x = INVERTER_X + 1.3                                                  # XM11
place(lower, clamp_x, lower_y)
clamp_gate = gates(lower, clamp_x, lower_y)[0]
clamp_centre = (clamp_gate[0] + clamp_gate[2]) / 2
box(POLY, clamp_gate[0], clamp_gate[3] - 0.05, clamp_gate[2], 5.2)
via(POLY, METAL1, clamp_centre, 5.05)
box(METAL1, INVERTER_X + 0.58, 4.9, clamp_centre + 0.15, 5.2)
box(METAL1, clamp_x + 0.07, GAP_TAP[1], clamp_x + 0.23, lower_y + 0.1)
via(METAL1, METAL2, clamp_x + 0.7, lower_y + 0.15)
box(METAL2, -0.1, lower_y + 0.05, clamp_x + 0.8, lower_y + 0.25)
via(METAL2, METAL3, 0, lower_y + 0.15)

# ------------------------------------------------------------------------------
# minimum metal area
# ------------------------------------------------------------------------------
# A lone via pad is below M1.d or Mx.d, so each small island gets a square
# that stays under the wide-line widths.
def fill_small(layer, least, side):
    index = layout.layer(*layer)
    islands = pya.Region(top.begin_shapes_rec(index)).merged()
    for island in islands.each():
        if island.area() < um(1) * um(1) * least:
            centre = island.bbox().center()
            half_side = um(side / 2)
            top.shapes(index).insert(pya.Box(centre.x - half_side, centre.y - half_side, centre.x + half_side, centre.y + half_side))


fill_small(METAL1, 0.09, 0.31)
for metal in (METAL2, METAL3, METAL4):
    fill_small(metal, 0.144, 0.38)

layout.write(OUTPUT)
