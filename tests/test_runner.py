# ------------------------------------------------------------------------------
# test_runner.py  deck assembly, checks and sessions of the runner
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402


@pytest.fixture
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_compose_puts_header_and_cells_after_the_title(kit, tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include circuit/rousemon_core.spice\n.tran 1n 4u 0 50n\n.end\n")
    lines = runner.compose(deck, ".temp -40\n.param vdd=1.08\n", "/run/cells.spice").splitlines()
    assert lines[0] == "bench title"
    assert lines[1:3] == [".temp -40", ".param vdd=1.08"]
    assert lines[3] == '.include "/run/cells.spice"'
    assert lines[4].endswith('sg13g2_stdcell.spice"')
    assert lines[5:] == [".include circuit/rousemon_core.spice", ".tran 1n 4u 0 50n", ".end"]


def test_compose_of_an_empty_deck_fails(kit, tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("")
    with pytest.raises(MeasureError):
        runner.compose(deck, "", "cells.spice")


def test_check_run_passes_a_clean_log():
    runner.check_run("dec0 = 1.19e+00\nError: measure  tdec  :  out of interval\n", 0, "deck")


@pytest.mark.parametrize("text, code", [
    ("Error on line 3: unknown subckt\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", 0),
    ("simulation(s) aborted\n", 0),
    ("Error: Transient op failed, timestep too small\n", 0),
    ("tran: no such command\n", 0),
    ("all fine\n", 1),
])
def test_check_run_fails_a_broken_run(text, code):
    with pytest.raises(MeasureError):
        runner.check_run(text, code, "deck")


# ------------------------------------------------------------------------------
# sessions on a real ngspice
# ------------------------------------------------------------------------------
RC_DECK = """rc step
.param r = 1k
vin in 0 pwl(0 0 1n 1)
r1 in out {r}
c1 out 0 1n
.tran 10n 2u
.end
"""


def session(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return runner.Session(RC_DECK, tmp_path, "rc")


def test_session_steps_a_parameter(tmp_path):
    """An RC step read at one time constant of 1 us, then with R doubled: 1 - 1/e, then 1 - 1/sqrt(e)."""
    rc = session(tmp_path)
    try:
        first = read_values(rc.transient({"r": 1000}, 2e-6, 10e-9, ["meas tran v1 find v(out) at=1.001u"], 27), ["v1"])
        second = read_values(rc.transient({"r": 2000}, 2e-6, 10e-9, ["meas tran v1 find v(out) at=1.001u"], 27), ["v1"])
    finally:
        rc.close()
    assert first["v1"] == pytest.approx(0.6321, abs=2e-3)
    assert second["v1"] == pytest.approx(0.3935, abs=2e-3)
    assert rc.transients == 2 and rc.attempts == 1 and rc.retries == 0


def test_session_reports_an_error(tmp_path):
    rc = session(tmp_path)
    try:
        with pytest.raises(MeasureError):
            rc.transient({"nothere": 1}, 2e-6, 10e-9, ["meas tran v1 find v(nonode) at=1u", "tran: bad"], 27)
    finally:
        rc.close()


# ------------------------------------------------------------------------------
# retries, on a fake session
# ------------------------------------------------------------------------------
class FakeSession(runner.Session):
    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.sent = []
        self.deck = Path("fake.sp")
        self.transients = self.retries = 0
        self.attempts = 1

    def command(self, lines):
        self.sent.append(lines)
        return self.outputs.pop(0)


def test_a_stall_is_run_once_more_on_another_grid():
    fake = FakeSession(["doAnalyses: TRAN:  Timestep too small\n", "v1 = 0.5\n"])
    output = fake.transient({"rail": 2.9}, 4e-6, 50e-9, [], 27)
    assert "v1" in output and fake.attempts == 2 and fake.retries == 1
    assert "tran 1e-09 4e-06 0 5e-08" in fake.sent[0] and "tran 7e-10 4e-06 0 2.5e-08" in fake.sent[1]
    assert "option temp=27" in fake.sent[1] and "alterparam rail = 2.9" in fake.sent[1]
    assert "reltol" not in " ".join(fake.sent[0] + fake.sent[1])


def test_two_stalls_fail():
    fake = FakeSession(["Timestep too small\n"] * 2)
    with pytest.raises(MeasureError):
        fake.transient({}, 4e-6, 50e-9, [], 27)


def test_other_errors_are_not_retried():
    fake = FakeSession(["Error: unknown subckt: xh\n", "v1 = 1\n"])
    with pytest.raises(MeasureError):
        fake.transient({}, 4e-6, 50e-9, [], 27)
    assert len(fake.sent) == 1


# ------------------------------------------------------------------------------
# batch runs
# ------------------------------------------------------------------------------
def fake_batch(monkeypatch, outputs):
    decks = []

    def run(command, cwd, capture_output, text):
        decks.append(Path(cwd, command[-1]).read_text())
        return runner.subprocess.CompletedProcess(command, 0, outputs[len(decks) - 1], "")
    monkeypatch.setattr(runner.subprocess, "run", run)
    return decks


def test_batch_runs_the_second_deck_after_a_stall(monkeypatch, tmp_path):
    decks = fake_batch(monkeypatch, ["doAnalyses: TRAN:  Timestep too small\n", "i_avg_na = 33.5\n"])
    output, attempts = runner.run_batch(["first deck\n", "second deck\n"], tmp_path, "power")
    assert attempts == 2 and "i_avg_na" in output and decks == ["first deck\n", "second deck\n"]


def test_batch_fails_after_two_stalls_and_never_retries_other_errors(monkeypatch, tmp_path):
    fake_batch(monkeypatch, ["Timestep too small\n"] * 2)
    with pytest.raises(MeasureError):
        runner.run_batch(["a\n", "b\n"], tmp_path, "power")
    decks = fake_batch(monkeypatch, ["Error: unknown subckt: xh\n", "i_avg_na = 1\n"])
    with pytest.raises(MeasureError):
        runner.run_batch(["a\n", "b\n"], tmp_path, "power")
    assert len(decks) == 1


def test_compose_puts_later_lines_ahead_of_the_end(kit, tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.param tmax = 0.5u\n.tran 1n 4u 0 {tmax}\n.end\n")
    lines = runner.compose(deck, "", "cells.spice", [".param tmax = 2.5e-07"]).splitlines()
    assert lines[-2:] == [".param tmax = 2.5e-07", ".end"]
    assert lines.index(".param tmax = 0.5u") < lines.index(".param tmax = 2.5e-07")
