# ------------------------------------------------------------------------------
# rm_latch.py  layout of the output latch
# ------------------------------------------------------------------------------
import os

import pya

STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUT = "build/layout/rm_latch.gds"

# ------------------------------------------------------------------------------
# layers and rules
# ------------------------------------------------------------------------------
ACTIV    = (1, 0)
POLY     = (5, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
PIN      = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT     = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

GRID     = 0.005
VIA      = 0.19
ENC_END  = 0.05      # via enclosure at the line ends
ENC_SIDE = 0.005
MX_WIDTH = 0.2
MX_LEAST = 0.75      # Metal2 and Metal3 least length at 0.2 um width (0.144 um2 area)

ROW_HEIGHT = 3.78
RAIL_HALF  = 0.22
WELL_LOW   = 1.75    # n-well edge of the kit cells

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rm_latch")


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / GRID) * GRID


def box(spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, name, x1, y1, x2, y2):
    box(PIN[metal], x1, y1, x2, y2)
    top.shapes(layer(TEXT[metal])).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y, mirror=False):
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def via1(x, y):
    half = VIA / 2
    box(VIA1, x - half, y - half, x + half, y + half)


def via2(x, y):
    half = VIA / 2
    box(VIA2, x - half, y - half, x + half, y + half)
    box(METAL3, x - half - ENC_END, y - MX_WIDTH / 2, x + half + ENC_END, y + MX_WIDTH / 2)


# ------------------------------------------------------------------------------
# kit cells, one abutted row
# ------------------------------------------------------------------------------
library = pya.Layout()
library.read(STDCELL_GDS)
kit = {}
for name in ("sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_nor3_1", "sg13g2_inv_1", "sg13g2_dlygate4sd3_1"):
    kit[name] = layout.create_cell(name)
    kit[name].copy_tree(library.cell(name))

WIDTH = {"sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92, "sg13g2_nor3_1": 2.40, "sg13g2_inv_1": 1.44,
         "sg13g2_dlygate4sd3_1": 4.32}

# via points of the cell pins, cell coordinates
PINS = {
    "sg13g2_nand2_1":       {"Y": (0.96, 2.60), "A": (1.435, 1.685), "B": (0.475, 1.685)},
    "sg13g2_nor2_1":        {"Y": (1.00, 0.90), "A": (0.515, 1.685), "B": (1.42, 1.685)},
    "sg13g2_nor3_1":        {"Y": (1.105, 2.52), "A": (0.48, 1.685), "B": (1.44, 1.685), "C": (1.92, 1.685)},
    "sg13g2_inv_1":         {"Y": (0.97, 2.40), "A": (0.47, 1.685)},
    "sg13g2_dlygate4sd3_1": {"X": (3.84, 2.60), "A": (0.60, 1.745)},
}

# instance, cell, pin nets in the schematic's order
ROW = [
    ("XDEC",   "sg13g2_nand2_1",       {"Y": "DEC",   "A": "ONB",   "B": "DECB"}),
    ("XDONEN", "sg13g2_nor2_1",        {"Y": "DONE_ON", "A": "ONB", "B": "DECB"}),
    ("XARM",   "sg13g2_nor3_1",        {"Y": "ARM",   "A": "DONE_ON", "B": "DONE_OP", "C": "CUT"}),
    ("XDONEP", "sg13g2_nor2_1",        {"Y": "DONE_OP", "A": "OPB", "B": "DEC"}),
    ("XDECB",  "sg13g2_nand2_1",       {"Y": "DECB",  "A": "OPB",   "B": "DEC"}),
    ("XCUT",   "sg13g2_nor2_1",        {"Y": "CUT",   "A": "FIREB", "B": "ARM"}),
    ("XFIREB", "sg13g2_inv_1",         {"Y": "FIREB", "A": "FIRE"}),
    ("XFIRED", "sg13g2_inv_1",         {"Y": "FIRED", "A": "FIREB"}),
    ("XTAILB", "sg13g2_nand2_1",       {"Y": "TAILB", "A": "FIRED", "B": "ARM"}),
    ("XRST",   "sg13g2_nand2_1",       {"Y": "RST",   "A": "FIRE",  "B": "CUTB"}),
    ("XCUTB",  "sg13g2_inv_1",         {"Y": "CUTB",  "A": "CUTD"}),
    ("XCUTD",  "sg13g2_dlygate4sd3_1", {"X": "CUTD",  "A": "CUT"}),
]

# ------------------------------------------------------------------------------
# output inverters
# ------------------------------------------------------------------------------
# Inverter A (XM1, XM2) takes OP; inverter B (XM3, XM4) is its mirror image
# about AXIS, so that OP and ON see the same gate, overlap and wiring load.
XA     = 0.50
AXIS   = XA + 1.33     # drains 0.34 um apart on Metal1
Y_NMOS = 0.70
Y_PMOS = 2.60
Y_GATE = 1.84
X_ROW  = 2 * AXIS - XA + 0.50

pmos = pcell("pmos", w="0.15u", l="0.5u", ng="1")     # XM1, XM3: long and narrow for 2.5 uA crowbar
nmos = pcell("nmos", w="0.3u", l="0.5u", ng="1")      # XM2, XM4: threshold near 0.44 V
gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def inverter(sign, input_name):
    """Draws one inverter. A sign of -1 draws the mirror image about AXIS."""
    def x(offset):
        return XA + offset if sign > 0 else 2 * AXIS - XA - offset

    mirror = sign < 0
    place(nmos, x(0.0), Y_NMOS, mirror)
    place(pmos, x(-0.03), Y_PMOS, mirror)      # gate centres line up with the NMOS

    # gate poly and its contact
    box(POLY, x(0.34), Y_NMOS + 0.47, x(0.84), Y_PMOS - 0.095)
    place(gate_contact, x(0.59), Y_GATE)
    box(METAL1, x(0.43), Y_GATE - 0.16, x(0.75), Y_GATE + 0.16)
    via1(x(0.59), Y_GATE)
    box(METAL2, x(0.39), Y_GATE - 0.20, x(0.79), Y_GATE + 0.20)
    label(METAL2, input_name, x(0.39), Y_GATE - 0.20, x(0.79), Y_GATE + 0.20)

    # sources to the rails
    box(METAL1, x(0.07), -RAIL_HALF, x(0.23), Y_NMOS + 0.30)
    box(METAL1, x(0.04), Y_PMOS + 0.02, x(0.20), ROW_HEIGHT)

    # joined drains
    box(METAL1, x(0.94), Y_NMOS, x(1.16), Y_PMOS + 0.28)
    return x(1.05)


drain_a = inverter(+1, "OP")
drain_b = inverter(-1, "ON")

# ------------------------------------------------------------------------------
# rails, taps and wells
# ------------------------------------------------------------------------------
x = X_ROW
pins = {}
for instance, cell, nets in ROW:
    place(kit[cell], x, 0.0)
    for pin, net in nets.items():
        px, py = PINS[cell][pin]
        pins.setdefault(net, []).append((x + px, py))
    x += WIDTH[cell]
X_END = x

pins["OPB"].insert(0, (drain_a, 0.85))
pins["ONB"].insert(0, (drain_b, 0.85))

# Taps under both rails beside the inverters, as in the kit cells, so every
# device of the block has its well or substrate tie within 2 um.
section = X_ROW - 0.30
ptap = pcell("ptap1", w=f"{section:.2f}u", l="0.3u")
place(ptap, 0.0, -0.15)
# join the kit cells' pSD (pSD.b)
box(PSD, section, -0.18, X_ROW, 0.18)
box(PSD, 2 * AXIS - XA, Y_PMOS - 0.225, X_ROW, Y_PMOS + 0.525)
ntap = pcell("ntap1", w=f"{section:.2f}u", l="0.52u")      # 0.52 um keeps its n buried layer 1 um wide
place(ntap, 0.0, ROW_HEIGHT - 0.26)
box(NWELL, -0.40, WELL_LOW, X_ROW, ROW_HEIGHT + 0.53)
box(METAL1, 0.0, ROW_HEIGHT - RAIL_HALF, X_ROW, ROW_HEIGHT + RAIL_HALF)

# Substrate ring on VSS around the whole block. It collects the current that the
# switching kit cells inject before it reaches the comparator's input wells.
RING      = 0.30
RING_GAP  = 0.45
ring_x1   = -0.40 - RING_GAP - RING
ring_x2   = X_END + 0.24 + RING_GAP
ring_y1   = -0.15 - RING_GAP - RING
ring_y2   = ROW_HEIGHT + 0.53 + RING_GAP
ring_span = ring_x2 + RING - ring_x1
ring_rise = ring_y2 - ring_y1 - RING - 0.20
bottom = pcell("ptap1", w=f"{ring_span:.2f}u", l=f"{RING:.2f}u")
side   = pcell("ptap1", w=f"{RING:.2f}u", l=f"{ring_rise:.2f}u")
place(bottom, ring_x1, ring_y1)
place(bottom, ring_x1, ring_y2)
place(side, ring_x1, ring_y1 + RING + 0.10)
place(side, ring_x2, ring_y1 + RING + 0.10)

# Close the ring corners. The pieces stay 0.1 um apart, so that their contact
# rows keep the contact spacing.
for rx in (ring_x1, ring_x2):
    for gap_y in (ring_y1 + RING, ring_y2 - 0.10):
        box(ACTIV, rx, gap_y - 0.05, rx + RING, gap_y + 0.15)
        box(PSD, rx - 0.03, gap_y - 0.05, rx + RING + 0.03, gap_y + 0.15)
    box(METAL1, rx + 0.07, ring_y1 + 0.02, rx + RING - 0.07, ring_y1 + RING + 0.25)
    box(METAL1, rx + 0.07, ring_y2 - 0.25, rx + RING - 0.07, ring_y2 + 0.28)

box(METAL1, ring_x1 + 0.07, -RAIL_HALF, ring_x2 + RING - 0.07, RAIL_HALF)
label(METAL1, "VSS", 0.0, -RAIL_HALF, 0.40, RAIL_HALF)
label(METAL1, "VDDA", 0.0, ROW_HEIGHT - RAIL_HALF, 0.40, ROW_HEIGHT + RAIL_HALF)

# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
# Every net runs on one Metal3 track over the row, and every pin reaches it by
# a vertical Metal2 stub. The table keeps the Metal2 and Metal3 spacing of this
# placement, and it must be redrawn by hand when a cell moves.
TRACKS = [0.35 + 0.42 * index for index in range(9)]
PORTS = {"DEC", "FIRE", "TAILB", "RST"}

# OPB and ONB sit two tracks apart. Beside each other they coupled 1.9 fF, and
# the falling side kicked the other through its weak 0.15 um pull-up.
tracks = {
    "OPB":     0,
    "ONB":     2,
    "ARM":     5,
    "DONE_OP": 1,
    "DONE_ON": 1,
    "CUT":     2,
    "DECB":    3,
    "DEC":     4,
    "FIRE":    0,
    "CUTD":    0,
    "FIREB":   1,
    "CUTB":    1,
    "FIRED":   1,
    "TAILB":   3,
    "RST":     3,
}
if set(tracks) != set(pins):
    raise RuntimeError("the track table does not list every net of the row")


def stub(px, py, ty):
    low, high = min(py, ty) - VIA / 2 - ENC_END, max(py, ty) + VIA / 2 + ENC_END
    if high - low < MX_LEAST:
        middle = (low + high) / 2
        low, high = middle - MX_LEAST / 2, middle + MX_LEAST / 2
    return px - MX_WIDTH / 2, low, px + MX_WIDTH / 2, high


def span(net):
    xs = [px for px, _ in pins[net]]
    low, high = min(xs) - VIA / 2 - ENC_END, max(xs) + VIA / 2 + ENC_END
    if high - low < 1.0:
        middle = (low + high) / 2
        low, high = middle - 0.5, middle + 0.5
    return low, high


# Both drain stubs take the union of their two lengths, so that OP and ON face
# the same Metal2 although OPB and ONB run on different tracks.
drain_stubs = [stub(*pins[net][0], TRACKS[tracks[net]]) for net in ("OPB", "ONB")]
drain_low = min(low for _, low, _, _ in drain_stubs)
drain_high = max(high for _, _, _, high in drain_stubs)

for net, track in tracks.items():
    ty = TRACKS[track]
    low, high = span(net)
    box(METAL3, low, ty - MX_WIDTH / 2, high, ty + MX_WIDTH / 2)
    for index, (px, py) in enumerate(pins[net]):
        via1(px, py)
        x1, y1, x2, y2 = stub(px, py, ty)
        if net in ("OPB", "ONB") and index == 0:
            y1, y2 = drain_low, drain_high
        box(METAL2, x1, y1, x2, y2)
        via2(px, ty)
    if net in PORTS:
        label(METAL3, net, low, ty - MX_WIDTH / 2, high, ty + MX_WIDTH / 2)

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"rm_latch {bbox.width():.2f} x {bbox.height():.2f} um")
