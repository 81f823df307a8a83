# ------------------------------------------------------------------------------
# rm_hyst.py  layout of the hysteresis switch
# ------------------------------------------------------------------------------
import os

import pya

CELL = "rm_hyst"
OUT = os.path.join("build", "layout", CELL + ".gds")

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
PSD         = (14, 0)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.Box(x1, y1, x2, y2))


def port(name, x1, y1, x2, y2):
    box(METAL1_PIN, x1, y1, x2, y2)
    top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def device(name, w, l, x, y):
    cell = layout.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": "1"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


# ------------------------------------------------------------------------------
# gate buffer, two thick-oxide inverters
# ------------------------------------------------------------------------------
# Each inverter has its PMOS above its NMOS with one poly gate between them.
# The 1.24 um gap is NW.d1 plus NW.c1, both 0.62 um inside ThickGateOx.
SECOND   = 1400            # x of the second inverter
NMOS_Y   = 600
PMOS_Y   = 2440
PAD_Y    = 1550            # gate contact pads, 0.26 by 0.4 um for M1.d
TAP_Y    = 4100
RAIL_Y   = 4030            # VDDA rail, 0.44 um over the n-well tap
WELL_TOP = 5020

device("pmosHV", "0.6u", "0.4u", 0, PMOS_Y)
device("nmosHV", "0.3u", "0.45u", 0, NMOS_Y)
device("pmosHV", "1.2u", "0.4u", SECOND, PMOS_Y)
device("nmosHV", "0.6u", "0.45u", SECOND, NMOS_Y)

for x, pmos_w, nmos_w in ((0, 600, 300), (SECOND, 1200, 600)):
    # gate and its contact
    box(GATPOLY, x + 340, NMOS_Y + nmos_w + 180, x + 740, PMOS_Y - 180)
    box(CONT, x + 460, PAD_Y + 120, x + 620, PAD_Y + 280)
    box(METAL1, x + 410, PAD_Y, x + 670, PAD_Y + 400)

    # drains joined
    box(METAL1, x + 850, NMOS_Y, x + 1060, PMOS_Y + pmos_w)

    # sources to the rails
    box(METAL1, x + 70, -220, x + 230, NMOS_Y)
    box(METAL1, x + 70, PMOS_Y + pmos_w, x + 230, RAIL_Y)

# HYSB, first drains to the second gate
box(METAL1, 1060, PAD_Y, SECOND + 670, PAD_Y + 260)

# n-well tap under the VDDA rail
box(ACTIV, 0, TAP_Y, SECOND + 1080, TAP_Y + 300)
for x in range(170, SECOND + 1080 - 230, 500):
    box(CONT, x, TAP_Y + 70, x + 160, TAP_Y + 230)
box(METAL1, 0, RAIL_Y, SECOND + 1080, RAIL_Y + 440)

# One well, one pSD and one ThickGateOx over both inverters, to avoid the
# notches that the devices' own shapes would leave between them.
WELL = (-620, PMOS_Y - 620, SECOND + 1700, WELL_TOP)
box(NWELL, *WELL)
box(PSD, -180, PMOS_Y - 400, SECOND + 1260, PMOS_Y + 1600)
box(THICK_OXIDE, WELL[0], NMOS_Y - 520, WELL[2], WELL_TOP)

# ------------------------------------------------------------------------------
# switch
# ------------------------------------------------------------------------------
# Two fingers with the drain strip in the middle, so H sees one drain area.
X0, Y0 = WELL[2] + 600, 600
switch = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": "2"})
top.insert(pya.CellInstArray(switch.cell_index(), pya.Trans(X0, Y0)))

# gate strap and contact above the channel
box(GATPOLY, X0 + 340, Y0 + 2180, X0 + 980, Y0 + 2500)
box(CONT, X0 + 580, Y0 + 2260, X0 + 740, Y0 + 2420)
box(METAL1, X0 + 530, Y0 + 2210, X0 + 790, Y0 + 2470)

# G, second drains to the gate contact
box(METAL1, SECOND + 1060, Y0 + 2210, X0 + 790, Y0 + 2470)

# sources to the VSS rail
box(METAL1, X0 + 70, -220, X0 + 230, Y0)
box(METAL1, X0 + 1090, -220, X0 + 1250, Y0)
box(METAL1, 0, -220, X0 + 1250, 220)

# ------------------------------------------------------------------------------
# guard ring
# ------------------------------------------------------------------------------
# A p+ ring tied to VSS encloses the block and keeps 0.6 um from the n-well,
# the ThickGateOx and the switch.
RING = 500
LEFT, BOTTOM, RIGHT, TOP = WELL[0] - 600, -820, X0 + 1320 + 600, WELL_TOP + 600
for x1, y1, x2, y2 in ((LEFT - RING, BOTTOM - RING, RIGHT + RING, BOTTOM),
                       (LEFT - RING, TOP, RIGHT + RING, TOP + RING),
                       (LEFT - RING, BOTTOM, LEFT, TOP),
                       (RIGHT, BOTTOM, RIGHT + RING, TOP)):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 30, y1 - 30, x2 + 30, y2 + 30)
    box(METAL1, x1, y1, x2, y2)
    pitch = 500
    if x2 - x1 > y2 - y1:
        for x in range(x1 + 170, x2 - 330, pitch):
            box(CONT, x, y1 + 170, x + 160, y1 + 330)
    else:
        for y in range(y1 + 170, y2 - 330, pitch):
            box(CONT, x1 + 170, y, x1 + 330, y + 160)

# ring to the VSS rail
box(METAL1, 3000, BOTTOM, 3300, -220)

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
port("HYS", 410, PAD_Y, 670, PAD_Y + 400)
port("H", X0 + 580, Y0 + 300, X0 + 740, Y0 + 1700)
port("VDDA", 0, RAIL_Y, SECOND + 1080, RAIL_Y + 440)
port("VSS", 0, -220, X0 + 1250, 220)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
