# ------------------------------------------------------------------------------
# test_spice_netlist.py  sequencer netlist writer
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import spice_netlist  # noqa: E402

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n m=2
.ends
"""


def design(cells):
    return {"creator": "Yosys 0.69 (test)", "modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"mid": {"bits": [5]}},
        "cells": cells}}}


NAND_INV = {
    "g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]},
           "port_directions": {"A": "input", "B": "input", "Y": "output"}},
    "g2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]},
           "port_directions": {"A": "input", "Y": "output"}},
}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KIT)
    return spice_netlist.kit_cells(path)


def test_kit_port_order_and_transistors(kit):
    ports, transistors = kit
    assert ports["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert transistors == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 4}


def test_instances_follow_kit_port_order(kit):
    text = spice_netlist.write_subckt(design(NAND_INV), "top", kit, "Yosys 0.69", "top.json")
    assert ".subckt top a b y VDDD VSS" in text
    assert "x1 mid a b VDDD VSS sg13g2_nand2_1" in text
    assert "x2 y mid VDDD VSS sg13g2_inv_1" in text
    assert "* transistors       6" in text
    assert "* cells             2" in text


def test_unknown_cell_fails(kit):
    cells = dict(NAND_INV, g3={"type": "sg13g2_xor9_1", "connections": {}})
    with pytest.raises(ValueError, match="lacks"):
        spice_netlist.write_subckt(design(cells), "top", kit, "Yosys", "top.json")


def test_open_input_and_constant_fail(kit):
    cells = {"g1": dict(NAND_INV["g1"], connections={"A": [2], "Y": [5]})}
    with pytest.raises(ValueError, match="open"):
        spice_netlist.write_subckt(design(cells), "top", kit, "Yosys", "top.json")
    cells = {"g1": dict(NAND_INV["g1"], connections={"A": [2], "B": ["1"], "Y": [5]})}
    with pytest.raises(ValueError, match="tied"):
        spice_netlist.write_subckt(design(cells), "top", kit, "Yosys", "top.json")


def test_garbled_json_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(KIT)
    (tmp_path / "bad.json").write_text("{ not json")
    assert spice_netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "out.spice"),
                               "--top", "top", "--kit-spice", str(tmp_path / "cells.spice")]) != 0


def test_missing_module_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(KIT)
    (tmp_path / "d.json").write_text(json.dumps(design(NAND_INV)))
    assert spice_netlist.main([str(tmp_path / "d.json"), str(tmp_path / "out.spice"),
                               "--top", "other", "--kit-spice", str(tmp_path / "cells.spice")]) == 1
