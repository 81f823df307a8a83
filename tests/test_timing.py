# ------------------------------------------------------------------------------
# test_timing.py  sample timing read from timing.spice
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import timing  # noqa: E402


def test_sample_timing():
    assert timing.PERIOD == pytest.approx(100e-6, rel=1e-12)
    assert timing.CYCLE == pytest.approx(1e-6, rel=1e-12)
    assert timing.FIRE == pytest.approx(2.5e-6, rel=1e-12)
    assert timing.WIDTH == pytest.approx(3 * timing.CYCLE, rel=1e-12)
    assert timing.FIRE < timing.READ < timing.WIDTH
    assert timing.CYCLES == 5


def test_units_and_comments(tmp_path):
    path = tmp_path / "timing.spice"
    path.write_text("* title\n.param a = 2.5u   $ FIRE\n.param b = 100n\n.param c = 3\n.PARAM D=4m\n")
    assert timing.read(path) == {"a": pytest.approx(2.5e-6), "b": pytest.approx(1e-7), "c": 3.0,
                                 "d": pytest.approx(4e-3)}


@pytest.mark.parametrize("line", [".param a = 2.5x", ".param a = {b + 1}", "vsrc a 0 1", ".param = 3"])
def test_garbled_lines_fail(tmp_path, line):
    path = tmp_path / "timing.spice"
    path.write_text(f"* title\n{line}\n")
    with pytest.raises(timing.TimingError):
        timing.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        timing.read(tmp_path / "none.spice")
