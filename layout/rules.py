#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-line spacing
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import klayout.db as db

DBU_UM = 0.001

# ------------------------------------------------------------------------------
# layers, as the kit's deck derives them
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
GRID_UM = 0.1

# name, layers, least width, least run, limit, search distance, all in um
SPACING = [
    ("space_m1_wide_um", [METAL1], 0.3, 1.0, 0.22, 1.0),
    ("space_mx_wide_um", METALS, 0.39, 1.0, 0.24, 1.0),
    ("space_mx_huge_um", METALS, 10.0, 10.0, 0.6, 2.0),
    ("space_tm2_wide_um", [TOPMETAL2], 5.0, 50.0, 5.0, 10.0),
]
LIMITS = {"lub_worst_um": ("max", LU_B_UM), **{name: ("min", limit) for name, _, _, _, limit, _ in SPACING}}


class RuleError(RuntimeError):
    """A layout that cannot be judged."""


def um(value):
    return int(round(value / DBU_UM))


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    if abs(layout.dbu - DBU_UM) > 1e-9:
        result = result.transformed(db.ICplxTrans(layout.dbu / DBU_UM))
    return result


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def edge_distance(edge, point):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length))
    return math.hypot(x1 + share * dx - point.x, y1 + share * dy - point.y)


def tie_distance(layout, cell):
    """Largest distance in um from a point of N+ active outside the n-well to the nearest substrate tie,
    sampled on a 0.1 um grid over each N+ area and at its corners; None where there is no N+ area."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    tie_edges = list(ties.edges().each())
    tie_shapes = list(ties.each())
    worst = 0.0
    for polygon in nplus.each():
        box = polygon.bbox()
        points = list(polygon.each_point_hull())
        step = um(GRID_UM)
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                points.append(db.Point(x, y))
        for point in points:
            if not polygon.inside(point) and not any(point == corner for corner in polygon.each_point_hull()):
                continue
            if any(tie.inside(point) for tie in tie_shapes):
                continue
            worst = max(worst, DBU_UM * min(edge_distance(edge, point) for edge in tie_edges))
    return worst


# ------------------------------------------------------------------------------
# wide-line spacing
# ------------------------------------------------------------------------------
def wide_spacing(metal, width, run, search):
    """Smallest space in um between a part of the metal wider than width and any other metal, where the two
    face each other over more than run; None where no such pair lies within the search distance."""
    wide = metal.sized(-um(width) // 2 + 1).sized(um(width) // 2 - 1) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(um(search), False, db.Metrics.Projection, None, um(run))
    wide_edges = wide.edges()
    best = None
    for pair in pairs.each():
        first = db.Edges([pair.first])
        second = db.Edges([pair.second])
        if first.interacting(wide_edges.extended(1, 1, 1, 1, False)).is_empty() and \
                second.interacting(wide_edges.extended(1, 1, 1, 1, False)).is_empty():
            continue
        distance = pair.distance() * DBU_UM
        best = distance if best is None else min(best, distance)
    return best


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures, notes = {}, []
    lub = tie_distance(layout, cell)
    if lub is None:
        notes.append("lub_worst_um: no N+ area outside a well, 0 printed")
        lub = 0.0
    figures["lub_worst_um"] = lub
    for name, layers, width, run, _, search in SPACING:
        worst = None
        for layer in layers:
            found = wide_spacing(region(layout, cell, layer), width, run, search)
            if found is not None:
                worst = found if worst is None else min(worst, found)
        if worst is None:
            notes.append(f"{name}: no wide line with a neighbour within {search} um, the search distance printed")
            worst = search
        figures[name] = worst
    return figures, notes


def failures(figures):
    bad = []
    for name, (kind, limit) in LIMITS.items():
        value = figures[name]
        if (kind == "max" and value > limit) or (kind == "min" and value < limit - 1e-9):
            bad.append(f"{name} = {value:.3f} against {kind} {limit}")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-line spacing of a drawn block, the worst case of each",
        epilog="Figures: lub_worst_um (N+ outside a well to a substrate tie, 20 um), space_m1_wide_um (Metal1 "
               "beside lines wider than 0.3 um over a run above 1 um, 0.22 um), space_mx_wide_um (Metal2 to 5, "
               "wider than 0.39 um, 0.24 um), space_mx_huge_um (width and run past 10 um, 0.6 um) and "
               "space_tm2_wide_um (TopMetal2, wider than 5 um over 50 um, 5 um). A rule with nothing to judge "
               "prints its search distance, and says so on a line of its own.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        figures, notes = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    bad = failures(figures)
    for line in bad:
        print(f"violation: {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
