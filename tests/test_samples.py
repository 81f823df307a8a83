# ------------------------------------------------------------------------------
# test_samples.py  trim code and run checks of the sample benches
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import samples  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_trim_code_moves_against_the_error():
    assert samples.trim_code(2.900) == 8
    assert samples.trim_code(2.930) == 6
    assert samples.trim_code(2.870) == 10
    assert samples.trim_code(2.9085) == 8
    assert samples.trim_code(2.9090) == 7


def test_trim_code_is_clamped():
    assert samples.trim_code(3.2) == 0
    assert samples.trim_code(2.6) == 15


def test_check_run_passes_a_clean_log():
    samples.check_run("dec0 = 1.19e+00\nerror: measure tdec failed\n", 0, "deck")
    samples.check_run("Error: measure  tdec  :  out of interval\n", 0, "deck")


@pytest.mark.parametrize("text, code", [
    ("Error on line 3: unknown subckt\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", 0),
    ("simulation(s) aborted\n", 0),
    ("all fine\n", 1),
])
def test_check_run_fails_a_broken_run(text, code):
    with pytest.raises(MeasureError):
        samples.check_run(text, code, "deck")


def test_deck_holds_each_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    sim = samples.Simulator(tmp_path, header, tmp_path / "cells.spice", 1.2, 27)
    text = sim.deck([2.95, 2.85], 5, 1.08, -40, samples.FIRE_DELAY, False, [])
    assert ".temp -40" in text and ".temp 27" not in text
    assert ".param vdd=1.08" in text
    assert "vc0     c0      0  1.08" in text and "vc1     c1      0  0" in text
    assert "vc2     c2      0  1.08" in text and "vc3     c3      0  0" in text
    assert "5.1e-05 2.950000 5.2e-05 2.850000" in text
    assert "0.0001035 0" in text and "0.0001035 1.08" not in text


def test_delay_measure_gives_a_known_delay(tmp_path):
    """Two PWL edges 7 ns apart, the target falling, after an earlier pulse that must be skipped."""
    measure = samples.delay_measure("delay", "v(a)", "v(b)", "0.6", "50n", "50n")
    deck = "\n".join([
        "delay measure check",
        "va a 0 pwl(0 0 10n 0 11n 1.2 20n 1.2 21n 0 100n 0 101n 1.2)",
        "vb b 0 pwl(0 1.2 30n 1.2 31n 0 40n 0 41n 1.2 107n 1.2 108n 0)",
        "ra a 0 1k",
        "rb b 0 1k",
        ".tran 0.1n 150n",
        measure,
        ".end",
    ])
    (tmp_path / "delay.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=tmp_path, capture_output=True, text=True)
    samples.check_run(done.stdout + done.stderr, done.returncode, "delay.sp")
    value = samples.read_values(done.stdout, ["delay"])["delay"]
    assert value == pytest.approx(7e-9, abs=0.1e-9)


def test_variant_overrides_method_after_the_header_options():
    text = ".option seed=1 method=gear reltol=1e-4\n.temp 27\n.tran 1n 4u 0 50n\n"
    trap = samples.variant(text, "50n", "method=trap")
    assert trap.index("method=trap") > trap.index("method=gear")
    assert trap.index("method=trap") < trap.index(".temp 27")
    finer = samples.variant(text, "20n", "")
    assert ".tran 1n 4u 0 20n\n" in finer and "method=trap" not in finer


def test_variant_from_zero_ramps_supplies_and_rail():
    text = ("vdda    vdda    0  {vdd}\nvbench  vbench  0  {vdd}\nvrail   railsrc 0  pwl(0 2.900000)\n"
            ".temp 27\n.tran 1n 4.2e-06 0 50n\n")
    cold = samples.variant(text, "50n", "", True)
    assert "vdda    vdda    0  pwl(0 0 20n {vdd})" in cold
    assert "vbench  vbench  0  pwl(0 0 20n {vdd})" in cold
    assert "vrail   railsrc 0  pwl(0 0 0.5u 2.900000)" in cold
    assert ".tran 1n 4.2e-06 0 50n uic" in cold
    assert samples.variant(text, "50n") == text


def fake_ngspice(outputs):
    decks = []

    def run(command, cwd, capture_output, text):
        decks.append(Path(cwd, command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, outputs[len(decks) - 1], "")
    return run, decks


def test_run_starts_from_zero_after_a_failed_operating_point(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    sim = samples.Simulator(tmp_path, header, tmp_path / "cells.spice", 1.2, 27)
    run, decks = fake_ngspice(["Error: Transient op failed, timestep too small\n", "dec0 = 1.2\n"])
    monkeypatch.setattr(samples.subprocess, "run", run)
    output = sim.run(sim.deck([2.9], 8, 1.2, 27, samples.FIRE_DELAY, False, []), "step")
    assert "dec0" in output and len(decks) == 2
    assert " uic" not in decks[0] and " uic" in decks[1]


def test_run_gives_up_after_three_stalls(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    sim = samples.Simulator(tmp_path, header, tmp_path / "cells.spice", 1.2, 27)
    run, decks = fake_ngspice(["doAnalyses: TRAN:  Timestep too small\n"] * 3)
    monkeypatch.setattr(samples.subprocess, "run", run)
    with pytest.raises(MeasureError):
        sim.run(sim.deck([2.9], 8, 1.2, 27, samples.FIRE_DELAY, False, []), "step")
    assert "method=trap" in decks[1] and " 0 20n\n" in decks[2]
