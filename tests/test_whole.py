# ------------------------------------------------------------------------------
# test_whole.py  deck assembly and retries of the whole-monitor benches
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.fixture
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_deck_takes_header_cells_and_step(kit):
    text = whole.deck_text("trip", ".temp -40\n.param vdd=1.08", "/run/cells.spice", "0.3u")
    lines = text.splitlines()
    assert lines[0] == "rousemon trip on a falling rail"
    assert lines[1:3] == [".temp -40", ".param vdd=1.08"]
    assert '.include "/run/cells.spice"' in lines
    assert f'.include "{whole.BENCHES.parent / "circuit" / "rousemon.spice"}"' in lines
    assert ".tran 100n 1420u 0 0.3u" in lines


def test_deck_without_largest_step_fails(kit, monkeypatch, tmp_path):
    (tmp_path / "bare.sp").write_text("bare deck\n.tran 1n 10n\n.end\n")
    monkeypatch.setattr(whole, "BENCHES", tmp_path)
    with pytest.raises(MeasureError, match="largest step"):
        whole.deck_text("bare", "", "cells.spice", "0.5u")


def fake_ngspice(outputs):
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append(Path(cwd, command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, outputs[len(calls) - 1], "")
    return run, calls


def test_timestep_failure_is_retried_with_trap_then_a_smaller_step(kit, monkeypatch, tmp_path):
    run, calls = fake_ngspice(["doAnalyses: TRAN:  Timestep too small; time = 3e-4\n"] * 2 + ["i_avg_na = 33.5\n"])
    monkeypatch.setattr(whole.subprocess, "run", run)
    output, attempts = whole.run("power", tmp_path, "", "cells.spice")
    assert attempts == 3 and "i_avg_na" in output
    assert ".option method=trap" not in calls[0] and " 0 0.5u\n" in calls[0]
    assert ".option method=trap" in calls[1] and " 0 0.5u\n" in calls[1]
    assert ".option method=trap" not in calls[2] and " 0 2.5e-07\n" in calls[2]


def test_every_step_failing_fails(kit, monkeypatch, tmp_path):
    run, calls = fake_ngspice(["Timestep too small\n"] * 5)
    monkeypatch.setattr(whole.subprocess, "run", run)
    with pytest.raises(MeasureError):
        whole.run("power", tmp_path, "", "cells.spice")
    assert len(calls) == 5
    assert ".option abstol=1e-10" in calls[3] and " 0 0.5u\n" in calls[3]
    assert ".option reltol=3e-4" in calls[4] and " 0 0.5u\n" in calls[4]


def test_other_errors_are_not_retried(kit, monkeypatch, tmp_path):
    run, calls = fake_ngspice(["Error: unknown subckt: xh\n", "i_avg_na = 1\n"])
    monkeypatch.setattr(whole.subprocess, "run", run)
    with pytest.raises(MeasureError):
        whole.run("power", tmp_path, "", "cells.spice")
    assert len(calls) == 1


def test_halved_reads_spice_times():
    assert whole.halved("0.5u") == "2.5e-07"
    assert whole.halved("50n") == "2.5e-08"
    assert whole.halved("5n") == "2.5e-09"
    with pytest.raises(MeasureError):
        whole.halved("fast")


def test_measures_pass_through_and_missing_ones_fail(tmp_path):
    values = whole.figures("stress", "vox_max_v = 2.66\nvds_max_v = 2.82\nmpg_vox = 2.1\n", tmp_path, 1.2)
    assert values["vox_max_v"] == pytest.approx(2.66) and values["vds_max_v"] == pytest.approx(2.82)
    with pytest.raises(MeasureError):
        whole.figures("stress", "vox_max_v = 2.66\n", tmp_path, 1.2)
