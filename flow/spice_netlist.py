#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# spice_netlist.py  SPICE subcircuit from a mapped Yosys netlist
# -----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_POWER = {"VDD": "VDDD", "VSS": "VSS"}
RULE = "* " + "-" * 78
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")


def kit_cells(path):
    """Port order and transistor count of every kit cell, from its .subckt body."""
    ports = {}
    transistors = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            cell = fields[1]
            ports[cell] = fields[2:]
            transistors[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and any(MOS_MODEL.fullmatch(field) for field in fields):
            multiplier = re.search(r"\bm=(\d+)", line)
            transistors[cell] += int(multiplier.group(1)) if multiplier else 1
    if not ports:
        raise ValueError(f"no .subckt line in {path}")
    return ports, transistors


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


class NetNames(dict):
    """SPICE name of every bit: port names first, then public wires, then n<bit>.

    ngspice folds case, so names are kept distinct without regard to case.
    """

    def __init__(self, module, reserved):
        super().__init__()
        self.taken = {name.lower() for name in reserved}
        for name, port in module["ports"].items():
            for bit, candidate in self.bus(name, port["bits"]):
                if self.claim(bit, candidate) != candidate:
                    raise ValueError(f"port {name} shares its net or name with another port")
        for name, net in sorted(module["netnames"].items()):
            if not net.get("hide_name", 0):
                for bit, candidate in self.bus(name, net["bits"]):
                    self.claim(bit, candidate)

    @staticmethod
    def bus(name, bits):
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                yield bit, spice_name(name if len(bits) == 1 else f"{name}_{index}")

    def claim(self, bit, candidate):
        if bit in self:
            return self[bit]
        name = candidate
        suffix = 1
        while name.lower() in self.taken:
            name = f"{candidate}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        self[bit] = name
        return name


def write_subckt(design, top, kit, tool, source):
    ports_of, transistors_of = kit
    module = design["modules"][top]
    names = NetNames(module, KIT_POWER.values())

    # ports
    port_bits = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise ValueError(f"port {name} is {port['direction']}")
        port_bits.extend(port["bits"])
    if any(not isinstance(bit, int) for bit in port_bits):
        raise ValueError("a port is tied to a constant: map it to a tie cell first")
    pins = [names[bit] for bit in port_bits] + list(KIT_POWER.values())

    # instances
    lines = []
    floating = 0
    counts = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in ports_of:
            raise ValueError(f"cell {cell_name} is {kind}, which the kit's SPICE lacks")
        connections = cell["connections"]
        nodes = []
        for pin in ports_of[kind]:
            if pin in KIT_POWER:
                nodes.append(KIT_POWER[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise ValueError(f"pin {pin} of {cell_name} is a bus")
            if not bits:
                if cell.get("port_directions", {}).get(pin) != "output":
                    raise ValueError(f"input {pin} of {cell_name} ({kind}) is open")
                floating += 1
                nodes.append(names.claim(f"open {floating}", f"open_{floating}"))
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise ValueError(f"pin {pin} of {cell_name} is tied to {bit}: map it to a tie cell first")
            nodes.append(names.claim(bit, f"n{bit}"))
        unknown = set(connections) - set(ports_of[kind])
        if unknown:
            raise ValueError(f"{cell_name} ({kind}) has pins {sorted(unknown)} that the kit's SPICE lacks")
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")

    # text
    out = [RULE,
           f"* {top}.spice  sequencer netlist in sg13g2 cells",
           RULE,
           f"* Generated by flow/spice_netlist.py from {source} ({tool}). Do not edit.",
           "* Kit cells are not included here: the simulation setup supplies them.",
           "*"]
    width = max(len(kind) for kind in counts)
    for kind in sorted(counts):
        out.append(f"* {kind:<{width}}  {counts[kind]:>3}")
    out.append(f"* {'cells':<{width}}  {sum(counts.values()):>3}")
    total = sum(transistors_of[kind] * count for kind, count in counts.items())
    out.append(f"* {'transistors':<{width}}  {total:>3}")
    out += ["", f".subckt {top} " + " ".join(pins)]
    out += lines
    out += [f".ends {top}", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist of sg13g2 cells to one SPICE subcircuit")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="rm_seq")
    parser.add_argument("--kit-spice", help="kit cell SPICE (default under $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit_spice = args.kit_spice
    if kit_spice is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            parser.error("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = str(Path(root) / CELL_SPICE)

    try:
        design = json.loads(Path(args.json).read_text())
        if args.top not in design.get("modules", {}):
            raise ValueError(f"{args.json} has no module {args.top}")
        text = write_subckt(design, args.top, kit_cells(kit_spice),
                            design.get("creator", "Yosys").split(" (")[0], args.json)
    except (OSError, ValueError, KeyError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
