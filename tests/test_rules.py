# ------------------------------------------------------------------------------
# test_rules.py  latch-up and wide-line checks on small drawn cases
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def gds(path, shapes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def nplus(left, bottom, size=1.0):
    return (rules.ACTIV, left, bottom, left + size, bottom + size)


def tie(left, bottom, size=1.0):
    return [(rules.ACTIV, left, bottom, left + size, bottom + size), (rules.PSD, left - 0.2, bottom - 0.2,
                                                                      left + size + 0.2, bottom + size + 0.2)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_within_reach_passes(tmp_path):
    figures, _ = rules.measure(gds(tmp_path / "near.gds", [nplus(0, 0), *tie(11, 0)]))
    assert figures["lub_worst_um"] == pytest.approx(11.0, abs=0.01)
    assert not [line for line in rules.failures(figures) if "lub" in line]


def test_far_tie_fails(tmp_path):
    figures, _ = rules.measure(gds(tmp_path / "far.gds", [nplus(0, 0), *tie(25, 0)]))
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert [line for line in rules.failures(figures) if "lub" in line]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_area_is_taken_in_both_orders(tmp_path, order):
    areas = [nplus(0, 0), nplus(30, 0)][::order]
    figures, _ = rules.measure(gds(tmp_path / f"two{order}.gds", [*areas, *tie(3, 0)]))
    assert figures["lub_worst_um"] == pytest.approx(27.0, abs=0.01)


def test_nplus_inside_a_well_is_not_judged(tmp_path):
    figures, notes = rules.measure(gds(tmp_path / "well.gds", [nplus(0, 0), (rules.NWELL, -1, -1, 2, 2), *tie(40, 0)]))
    assert figures["lub_worst_um"] == 0.0 and any("no N+ area" in note for note in notes)


# ------------------------------------------------------------------------------
# wide-line spacing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("layer, width, run, space, name, fails", [
    (rules.METAL1, 0.5, 5, 0.25, "space_m1_wide_um", False),
    (rules.METAL1, 0.5, 5, 0.20, "space_m1_wide_um", True),
    ((10, 0), 0.5, 5, 0.26, "space_mx_wide_um", False),
    ((30, 0), 0.5, 5, 0.23, "space_mx_wide_um", True),
    ((50, 0), 12, 12, 0.7, "space_mx_huge_um", False),
    ((67, 0), 12, 12, 0.5, "space_mx_huge_um", True),
    (rules.TOPMETAL2, 6, 60, 5.5, "space_tm2_wide_um", False),
    (rules.TOPMETAL2, 6, 60, 4.0, "space_tm2_wide_um", True),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, run, space, name, fails):
    shapes = [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + 0.2, run)]
    figures, _ = rules.measure(gds(tmp_path / "space.gds", shapes))
    assert figures[name] == pytest.approx(space, abs=0.002)
    assert bool([line for line in rules.failures(figures) if name in line]) == fails


def test_narrow_lines_and_short_runs_are_not_judged(tmp_path):
    narrow = [(rules.METAL1, 0, 0, 0.2, 5), (rules.METAL1, 0.4, 0, 0.6, 5)]
    short = [((10, 0), 0, 0, 0.5, 5), ((10, 0), 0.7, 0, 0.9, 0.8)]
    figures, notes = rules.measure(gds(tmp_path / "narrow.gds", narrow + short))
    assert figures["space_m1_wide_um"] == 1.0 and figures["space_mx_wide_um"] == 1.0
    assert any("space_m1_wide_um" in note for note in notes)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_neighbour_is_taken_in_both_orders(tmp_path, order):
    lines = [(rules.METAL1, 0, 0, 0.5, 5), (rules.METAL1, 0.8, 0, 1.0, 5), (rules.METAL1, -0.23 - 0.2, 0, -0.23, 5)]
    figures, _ = rules.measure(gds(tmp_path / f"order{order}.gds", lines[::order]))
    assert figures["space_m1_wide_um"] == pytest.approx(0.23, abs=0.002)


# ------------------------------------------------------------------------------
# inputs that cannot be judged
# ------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "missing.gds")
    assert rules.main([str(tmp_path / "missing.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 this is no stream")
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_main_prints_figures_and_fails_a_violation(tmp_path, capsys):
    path = gds(tmp_path / "bad.gds", [nplus(0, 0), *tie(25, 0)])
    assert rules.main([str(path)]) == 1
    assert "lub_worst_um = 25.000" in capsys.readouterr().out
