# ------------------------------------------------------------------------------
# rm_hyst.py  layout of the hysteresis switch
# ------------------------------------------------------------------------------
import os

import pya

CELL = "rm_hyst"
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUT = os.path.join("build", "layout", CELL + ".gds")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.Box(x1, y1, x2, y2))


def port(name, x1, y1, x2, y2):
    box(METAL1_PIN, x1, y1, x2, y2)
    top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


# ------------------------------------------------------------------------------
# gate buffer, two kit inverters abutted
# ------------------------------------------------------------------------------
library = pya.Layout()
library.read(STDCELLS)
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))
WIDTH = 1440
top.insert(pya.CellInstArray(inverter.cell_index(), pya.Trans(0, 0)))
top.insert(pya.CellInstArray(inverter.cell_index(), pya.Trans(WIDTH, 0)))

# HYSB, first Y to second A
box(METAL1, 855, 1520, WIDTH + 625, 1850)

# ------------------------------------------------------------------------------
# switch
# ------------------------------------------------------------------------------
# Two fingers with the drain strip in the middle, so H sees one drain area.
X0, Y0 = 3600, 600
switch = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": "2"})
top.insert(pya.CellInstArray(switch.cell_index(), pya.Trans(X0, Y0)))

# gate strap and contact above the channel
box(GATPOLY, X0 + 340, Y0 + 2180, X0 + 980, Y0 + 2500)
box(CONT, X0 + 580, Y0 + 2260, X0 + 740, Y0 + 2420)
box(METAL1, X0 + 530, Y0 + 2210, X0 + 790, Y0 + 2470)

# G, second Y to the gate contact
box(METAL1, WIDTH + 855, Y0 + 2210, X0 + 790, Y0 + 2470)

# sources to the VSS rail
box(METAL1, X0 + 70, -220, X0 + 230, Y0)
box(METAL1, X0 + 1090, -220, X0 + 1250, Y0)
box(METAL1, 2 * WIDTH, -220, X0 + 1250, 220)

# ------------------------------------------------------------------------------
# guard ring
# ------------------------------------------------------------------------------
# A p+ ring tied to VSS encloses the block and keeps 0.6 um from the n-well and the switch.
RING = 500
LEFT, BOTTOM, RIGHT, TOP = -840, -820, X0 + 1320 + 600, 4770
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
port("HYS", 310, 1520, 625, 1850)
port("H", X0 + 580, Y0 + 300, X0 + 740, Y0 + 1700)
port("VDDA", 0, 3560, 2 * WIDTH, 4000)
port("VSS", 0, -220, 2 * WIDTH, 220)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
