#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mux_tree.py  gate tables of the trim mux and its replica
# ------------------------------------------------------------------------------

import sys

LEVELS = 4
REPLICA_CODE = 8
NMOS = "sg13_lv_nmos w=0.3u l=0.13u"
PMOS = "sg13_lv_pmos w=0.6u l=0.13u"

# Junctions of the drawn mux, from its extraction: each gate's root-side
# diffusion is shared with its twin, its leaf-side one is not.
NMOS_JUNCTIONS = "ad=0.102p pd=1.28u as=57f ps=0.68u"
PMOS_JUNCTIONS = "ad=0.204p pd=1.88u as=0.114p ps=0.98u"


def gate(name, left, control, right, bulk, model):
    return f"{name:<7}{left:<6}{control:<7}{right:<6}{bulk:<6}{model}"


def table(leaves, inner, output, select, junctions=False):
    """Lines of the tree, level by level; select(level, high) names a gate's drive. With junctions, each gate
    carries the drawn mux's diffusion areas, its drain on the leaf side."""
    nmos = f"{NMOS} {NMOS_JUNCTIONS}" if junctions else NMOS
    pmos = f"{PMOS} {PMOS_JUNCTIONS}" if junctions else PMOS
    lines = []
    for level in range(LEVELS):
        count = 2 ** (LEVELS - level)
        lines.append(f"* Level {level}" + (f", TRIM{level}" if select(level, True) == f"TRIM{level}" else ""))
        for index in range(count):
            left = leaves[index] if level == 0 else f"{inner[level - 1]}{index}"
            right = output if level == LEVELS - 1 else f"{inner[level]}{index // 2}"
            odd = index % 2 == 1
            lines.append(gate(f"XN{level}_{index}", left, select(level, odd), right, "VSS", nmos))
            lines.append(gate(f"XP{level}_{index}", left, select(level, not odd), right, "VDDA", pmos))
        lines.append("")
    return lines[:-1]


def trimmux():
    return table([f"T{index}" for index in range(16)], ["A", "B", "C"], "TAP",
                 lambda level, high: f"TRIM{level}" if high else f"SB{level}")


def replica():
    bits = [(REPLICA_CODE >> level) & 1 for level in range(LEVELS)]
    return table([f"RT{index}" for index in range(16)], ["MA", "MB", "MC"], "REFI",
                 lambda level, high: "VDDA" if high == bool(bits[level]) else "VSS", junctions=True)


if __name__ == "__main__":
    choice = sys.argv[1] if len(sys.argv) > 1 else "trimmux"
    print("\n".join({"trimmux": trimmux, "replica": replica}[choice]()))
