# ------------------------------------------------------------------------------
# rm_latch.py  layout of the output latch
# ------------------------------------------------------------------------------
import os

import pya

OUT = "build/layout/rm_latch.gds"

# ------------------------------------------------------------------------------
# layers and rules
# ------------------------------------------------------------------------------
ACTIV    = (1, 0)
POLY     = (5, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
THICKOX  = (44, 0)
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
MX_WIDTH = 0.2
MX_LEAST = 0.75      # Metal2 and Metal3 least length at 0.2 um width (0.144 um2 area)
COLUMN   = 0.43      # Metal2 stub pitch
MX_PITCH = 0.41      # least pitch of two 0.2 um Metal2 lines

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


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found; is KLAYOUT_PATH set to the kit's klayout folder?")
        cells[key] = cell
    return cells[key]


def via1(x, y):
    half = VIA / 2
    box(VIA1, x - half, y - half, x + half, y + half)


def via2(x, y):
    half = VIA / 2
    box(VIA2, x - half, y - half, x + half, y + half)


def tap(x1, y1, x2, y2, substrate):
    """Activ strip with a row of contacts, P+ on the substrate or N+ in the well."""
    box(ACTIV, x1, y1, x2, y2)
    if substrate:
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    count = int((x2 - x1 - 0.14 - 0.16) / 0.34) + 1
    left = (x1 + x2 - (count - 1) * 0.34 - 0.16) / 2
    for index in range(count):
        x = left + index * 0.34
        box(CONT, x, (y1 + y2) / 2 - 0.08, x + 0.16, (y1 + y2) / 2 + 0.08)


# ------------------------------------------------------------------------------
# one half or one gate, drawn in its own coordinates
# ------------------------------------------------------------------------------
# A frame maps a local x to the block, x0 + side * x, so that side -1 draws the
# mirror image. The two halves that carry OP and ON are one frame each.
class Frame:
    def __init__(self, x0, side=1):
        self.x0, self.side = x0, side

    def x(self, local):
        return self.x0 + self.side * local

    def box(self, spec, x1, y1, x2, y2):
        box(spec, self.x(x1), y1, self.x(x2), y2)

    def place(self, cell, x, y):
        if self.side > 0:
            trans = pya.DTrans(self.x(x), y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, self.x(x), y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# ------------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------------
# NMOS tops and PMOS bottoms are aligned, so that every gate has the same
# channel between the rows. The channel holds, from the bottom, the bar that
# joins NMOS drains, the gate contacts and the bar that joins PMOS drains.
Y_VSS     = 0.0
Y_NTOP    = 1.6
Y_NBAR    = Y_NTOP + 0.28     # bar centres 0.18 um clear of the source strips
Y_GATE    = Y_NTOP + 0.74
Y_PBAR    = Y_NTOP + 1.20
Y_PBOT    = Y_NTOP + 1.48
Y_WELL    = Y_NTOP + 0.74     # n-well edge, 0.62 um or more from both rows (NW.c1, NW.d1)
Y_PSD     = (Y_PBOT - 0.40, Y_PBOT + 1.80 + 0.40)      # pSD.i1 about the tallest PMOS
Y_NTAP    = (Y_PSD[1] + 0.07, Y_PSD[1] + 0.37)
Y_VDDA    = sum(Y_NTAP) / 2
Y_TOP     = Y_NTAP[1] + 0.62  # NW.e1
RAIL_HALF = 0.22
GAP       = 0.25              # Activ gap between neighbouring gates

# strip pitch of single-finger devices that share their diffusion
STRIP = 0.38

rail_strips = {"VSS": [], "VDDA": []}
pins = {}


def pin(net, x, y):
    pins.setdefault(net, []).append((x, y))


def gate_contact(frame, column, net=None):
    frame.place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), column, Y_GATE)
    frame.box(METAL1, column - 0.13, Y_GATE - 0.18, column + 0.13, Y_GATE + 0.18)
    if net:
        pin(net, frame.x(column), Y_GATE)


def row(frame, name, x, bottom, w, l, count):
    """Single-finger devices sharing their diffusion, left to right. Returns strip centres and gate edges."""
    cell = pcell(name, w=f"{w}u", l=f"{l}u", ng="1")
    for index in range(count):
        frame.place(cell, x + index * (l + STRIP), bottom)
    strips = [x + 0.15 + index * (l + STRIP) for index in range(count + 1)]
    gates = [(x + 0.34 + index * (l + STRIP), x + 0.34 + index * (l + STRIP) + l) for index in range(count)]
    return strips, gates


def width(count, l):
    return 0.68 + count * l + (count - 1) * STRIP


def logic(frame, x, kind, output, inputs, wn, wp, ln=0.45, lp=0.4):
    """An inverter, NAND2 or NOR with its output on the left strip of both rows. Returns its right edge."""
    count = len(inputs)
    n_strips, n_gates = row(frame, "nmosHV", x, Y_NTOP - wn, wn, ln, count)
    p_strips, p_gates = row(frame, "pmosHV", x, Y_PBOT, wp, lp, count)
    if kind == "nand":
        n_nets = [output, None, "VSS"]
        p_nets = [output, "VDDA", output]
    elif kind == "nor":
        n_nets = [output if index % 2 == 0 else "VSS" for index in range(count + 1)]
        p_nets = [output] + [None] * (count - 1) + ["VDDA"]
    else:
        n_nets, p_nets = [output, "VSS"], [output, "VDDA"]

    # output on the left strip of both rows, further drains joined by a bar
    frame.box(METAL1, x + 0.04, Y_NTOP - wn, x + 0.26, Y_PBOT + wp)
    pin(output, frame.x(x + 0.15), Y_GATE)
    drains = [strip for strip, net in list(zip(n_strips, n_nets))[1:] if net == output]
    for strip in drains:
        frame.box(METAL1, strip - 0.08, Y_NTOP - 0.10, strip + 0.08, Y_NBAR)
    if drains:
        frame.box(METAL1, x + 0.04, Y_NBAR - 0.10, drains[-1] + 0.08, Y_NBAR + 0.10)
    drains = [strip for strip, net in list(zip(p_strips, p_nets))[1:] if net == output]
    for strip in drains:
        frame.box(METAL1, strip - 0.08, Y_PBAR, strip + 0.08, Y_PBOT + 0.10)
    if drains:
        frame.box(METAL1, x + 0.04, Y_PBAR - 0.10, drains[-1] + 0.08, Y_PBAR + 0.10)

    # sources to the rails
    for strip, net in zip(n_strips, n_nets):
        if net == "VSS":
            rail_strips["VSS"].append((frame.x(strip), Y_NTOP - wn))
    for strip, net in zip(p_strips, p_nets):
        if net == "VDDA":
            rail_strips["VDDA"].append((frame.x(strip), Y_PBOT + wp))

    # gates, each joined through the channel to one contact
    column = x + 0.15
    for (n_low, n_high), (p_low, p_high), net in zip(n_gates, p_gates, inputs):
        low, high = min(n_low, p_low), max(n_high, p_high)
        frame.box(POLY, low, Y_NTOP + 0.18, high, Y_PBOT - 0.18)
        column = min(max(low + 0.15, column + COLUMN + 0.015), high - 0.15)
        gate_contact(frame, column, net)
    return x + max(width(count, ln), width(count, lp))


# ------------------------------------------------------------------------------
# output inverters and their feet
# ------------------------------------------------------------------------------
# The half that takes ON is drawn in the frame of the right side, and the half
# that takes OP is its mirror image about x = 0, so that OP and ON, and OPB and
# ONB, see the same devices, overlap and wiring.
THIN_X  = 0.20                       # thin NMOS left edge, drains 0.46 um apart
FOOT_X  = THIN_X + 1.75              # TGO.b from the thin PMOS, TGO.a about the foot
THICK_X = FOOT_X - 0.27              # edge of the thick-oxide region
NAND_X  = FOOT_X + 1.13 + 0.21


def half(side, inp, out, dec, decb, done):
    frame = Frame(0.0, side)

    # XM3 or XM1 over XM4 or XM2, gate centres lined up
    frame.place(pcell("nmos", w="0.3u", l="0.5u", ng="1"), THIN_X, Y_NTOP - 0.3)
    frame.place(pcell("pmos", w="0.15u", l="0.5u", ng="1"), THIN_X - 0.03, Y_PBOT)
    frame.box(POLY, THIN_X + 0.34, Y_NTOP + 0.18, THIN_X + 0.84, Y_PBOT - 0.105)
    gate_contact(frame, THIN_X + 0.59)
    via1(frame.x(THIN_X + 0.59), Y_GATE)
    x1, x2 = sorted((frame.x(THIN_X + 0.49), frame.x(THIN_X + 0.69)))
    box(METAL2, x1, Y_GATE - 0.375, x2, Y_GATE + 0.375)
    label(METAL2, inp, x1, Y_GATE - 0.375, x2, Y_GATE + 0.375)
    port_columns.append(frame.x(THIN_X + 0.59))

    # joined drains, source up to VDDA
    frame.box(METAL1, THIN_X + 0.03, Y_NTOP - 0.3, THIN_X + 0.25, Y_PBOT + 0.28)
    pin(out, frame.x(THIN_X + 0.14), Y_GATE)
    rail_strips["VDDA"].append((frame.x(THIN_X + 1.06), Y_PBOT + 0.28))

    # thick-oxide foot on FIRE, source on VSS
    frame.place(pcell("nmosHV", w="1u", l="0.45u", ng="1"), FOOT_X, Y_NTOP - 1.0)
    frame.box(METAL1, THIN_X + 0.95, Y_NTOP - 0.27, FOOT_X + 0.23, Y_NTOP - 0.03)
    frame.box(POLY, FOOT_X + 0.34, Y_NTOP + 0.18, FOOT_X + 0.79, Y_GATE + 0.15)
    gate_contact(frame, FOOT_X + 0.565, "FIRE")
    rail_strips["VSS"].append((frame.x(FOOT_X + 0.98), Y_NTOP - 1.0))

    # decision latch NAND and done NOR
    right = logic(frame, NAND_X, "nand", dec, [out, decb], 0.6, 0.6)
    return logic(frame, right + GAP, "nor", done, [decb, out], 0.3, 1.2)


port_columns = []
half_right = half(+1, "ON", "ONB", "DEC", "DECB", "DONE_ON")
half(-1, "OP", "OPB", "DECB", "DEC", "DONE_OP")

# ------------------------------------------------------------------------------
# remaining logic, one row left of the OP half
# ------------------------------------------------------------------------------
# kind, output, inputs in the schematic's order of series devices, NMOS and PMOS width, lengths
LOGIC = [
    ("nand", "RST",   ["FIRE", "CUTB"],               0.6, 0.6),
    ("inv",  "CUTB",  ["CUTD"],                       0.3, 0.6),
    ("inv",  "CUTD",  ["CUTX"],                       0.3, 0.3, 2.0, 2.0),
    ("inv",  "CUTX",  ["CUT"],                        0.3, 0.3, 2.0, 2.0),
    ("nand", "TAILB", ["FIRED", "ARM"],               0.6, 0.6),
    ("inv",  "FIRED", ["FIREB"],                      0.3, 0.6),
    ("inv",  "FIREB", ["FIRE"],                       0.3, 0.6),
    ("nor",  "CUT",   ["ARM", "FIREB"],               0.3, 1.2),
    ("nor",  "ARM",   ["CUT", "DONE_OP", "DONE_ON"],  0.3, 1.8),
]


def logic_width(entry):
    count, lengths = len(entry[2]), entry[5:] or (0.45, 0.4)
    return max(width(count, lengths[0]), width(count, lengths[1]))


x = -half_right - sum(logic_width(entry) + GAP for entry in LOGIC)
X_LEFT = x
for entry in LOGIC:
    kind, output, inputs, wn, wp, *lengths = entry
    x = logic(Frame(0.0), x, kind, output, inputs, wn, wp, *lengths) + GAP
X_RIGHT = half_right

# ------------------------------------------------------------------------------
# rails, ties, wells and implants
# ------------------------------------------------------------------------------
box(METAL1, X_LEFT, Y_VSS - RAIL_HALF, X_RIGHT, Y_VSS + RAIL_HALF)
box(METAL1, X_LEFT, Y_VDDA - RAIL_HALF, X_RIGHT, Y_VDDA + RAIL_HALF)
for x, y in rail_strips["VSS"]:
    box(METAL1, x - 0.08, Y_VSS, x + 0.08, y + 0.1)
for x, y in rail_strips["VDDA"]:
    box(METAL1, x - 0.08, y - 0.1, x + 0.08, Y_VDDA)
label(METAL1, "VSS", X_LEFT, Y_VSS - RAIL_HALF, X_LEFT + 0.40, Y_VSS + RAIL_HALF)
label(METAL1, "VDDA", X_LEFT, Y_VDDA - RAIL_HALF, X_LEFT + 0.40, Y_VDDA + RAIL_HALF)

# Ties stop 0.27 um short of each thick-oxide edge (TGO.a, TGO.b).
for x1, x2 in ((X_LEFT, -THICK_X - 0.27), (-THICK_X + 0.27, THICK_X - 0.27), (THICK_X + 0.27, X_RIGHT)):
    tap(x1, Y_VSS - 0.15, x2, Y_VSS + 0.15, substrate=True)
    tap(x1, Y_NTAP[0], x2, Y_NTAP[1], substrate=False)

box(NWELL, X_LEFT - 0.62, Y_WELL, X_RIGHT + 0.62, Y_TOP)
box(PSD, X_LEFT - 0.18, Y_PSD[0], X_RIGHT + 0.18, Y_PSD[1])
box(THICKOX, X_LEFT - 0.62, Y_VSS - 0.45, -THICK_X, Y_TOP)
box(THICKOX, THICK_X, Y_VSS - 0.45, X_RIGHT + 0.62, Y_TOP)

# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
# Every net runs on one Metal3 track over the row, and every pin reaches it by
# a vertical Metal2 stub in a column of its own. OPB and ONB share one track,
# mirrored, below the gate contacts, where no stub of another net crosses it.
# FIRE runs on over the ON half as well, so that the first track above both
# halves is the same, and DEC and DECB lie above it.
TRACKS = {
    "OPB":     1.92,
    "ONB":     1.92,
    "FIRE":    3.18,
    "DEC":     3.60,
    "DECB":    4.02,
    "DONE_ON": 4.44,
    "DONE_OP": 4.02,
    "CUT":     4.02,
    "ARM":     1.08,
    "FIREB":   1.92,
    "FIRED":   1.50,
    "CUTX":    1.92,
    "CUTD":    1.08,
    "CUTB":    1.92,
    "TAILB":   2.76,
    "RST":     2.76,
}
PORTS = {"DEC", "FIRE", "TAILB", "RST"}
if set(TRACKS) != set(pins):
    raise RuntimeError(f"the track table and the pins differ: {sorted(set(TRACKS) ^ set(pins))}")

columns = sorted([px for net in pins for px, _ in pins[net]] + port_columns)
for left, right in zip(columns, columns[1:]):
    if right - left < MX_PITCH - 1e-6:
        raise RuntimeError(f"Metal2 columns at {left:.3f} and {right:.3f} um are too close")


def stub(px, py, ty):
    low, high = min(py, ty) - VIA / 2 - ENC_END, max(py, ty) + VIA / 2 + ENC_END
    if high - low < MX_LEAST:
        middle = (low + high) / 2
        low, high = middle - MX_LEAST / 2, middle + MX_LEAST / 2
    return px - MX_WIDTH / 2, low, px + MX_WIDTH / 2, high


def span(net):
    xs = [px for px, _ in pins[net]]
    low, high = min(xs) - VIA / 2 - ENC_END, max(xs) + VIA / 2 + ENC_END
    return low, max(high, low + 1.0)


spans = {}
for net, ty in TRACKS.items():
    low, high = span(net)
    if net == "FIRE":
        high = X_RIGHT - 0.3
    for other, (other_low, other_high, other_y) in spans.items():
        if other_y == ty and low < other_high + 0.21 and other_low < high + 0.21:
            raise RuntimeError(f"{net} and {other} overlap on the track at {ty} um")
    spans[net] = (low, high, ty)
    box(METAL3, low, ty - MX_WIDTH / 2, high, ty + MX_WIDTH / 2)
    for px, py in pins[net]:
        via1(px, py)
        box(METAL2, *stub(px, py, ty))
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
