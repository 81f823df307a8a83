# ------------------------------------------------------------------------------
# test_mux_tree.py  committed gate tables equal their generator
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

CIRCUIT = Path(__file__).resolve().parent.parent / "circuit"
sys.path.insert(0, str(CIRCUIT))
import mux_tree  # noqa: E402


def test_trimmux_table_is_generated():
    assert "\n".join(mux_tree.trimmux()) in (CIRCUIT / "rm_trimmux.spice").read_text()


def test_replica_table_is_generated():
    assert "\n".join(mux_tree.replica()) in (CIRCUIT / "rm_refin.spice").read_text()


def test_replica_holds_the_code_8_path_on():
    lines = mux_tree.replica()
    on = {line.split()[0] for line in lines if line.startswith("XN") and line.split()[2] == "VDDA"}
    assert {"XN0_8", "XN1_4", "XN2_2", "XN3_1"} <= on
    assert "XN0_9" not in on and "XN3_0" not in on
