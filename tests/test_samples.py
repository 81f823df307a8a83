# ------------------------------------------------------------------------------
# test_samples.py  trim code and run checks of the sample benches
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402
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
        ".control",
        "run",
        measure,
        ".endc",
        ".end",
    ])
    (tmp_path / "delay.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=tmp_path, capture_output=True, text=True)
    runner.check_run(done.stdout + done.stderr, done.returncode, "delay.sp")
    value = samples.read_values(done.stdout, ["delay"])["delay"]
    assert value == pytest.approx(7e-9, abs=0.1e-9)


def test_code_bits_spell_the_code():
    assert samples.code_bits(8) == {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1}
    assert samples.code_bits(5) == {"trim0": 1, "trim1": 0, "trim2": 1, "trim3": 0}
    with pytest.raises(MeasureError):
        samples.code_bits(16)


class FakeSession:
    """Trips below a fixed rail, and records what each step set."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.steps = []

    def transient(self, settings, stop, step, measures, temp):
        self.steps.append((settings, stop, temp))
        rails = [settings["rail_first"], settings["rail"]][-len(measures):] if len(measures) == 2 else [settings["rail"]]
        return "".join(f"step_dec{index} = {1.2 if rail < self.threshold else 0.0}\n" for index, rail in enumerate(rails))


def test_threshold_search_finds_a_known_rail():
    fake = FakeSession(2.9113)
    sim = samples.Simulator(fake, 1.2, 27)
    assert sim.threshold(8, steps=6) == pytest.approx(2.9113, abs=0.0006)
    assert all(stop < samples.SECOND for _, stop, _ in fake.steps)


def test_decisions_set_code_supply_and_temperature():
    fake = FakeSession(2.9)
    sim = samples.Simulator(fake, 1.2, 27)
    assert sim.decisions([2.95, 2.85], code=5, vdd=1.08, temp=-40) == [False, True]
    settings, stop, temp = fake.steps[0]
    assert settings["rail_first"] == 2.95 and settings["rail"] == 2.85 and settings["vdd"] == 1.08
    assert settings["trim0"] == 1 and settings["trim2"] == 1 and settings["trim3"] == 0
    assert temp == -40 and stop > samples.SECOND + samples.READ_AFTER


def test_undecided_sample_fails():
    class Undecided(FakeSession):
        def transient(self, settings, stop, step, measures, temp):
            return "step_dec0 = 0.6\n"
    with pytest.raises(MeasureError):
        samples.Simulator(Undecided(2.9), 1.2, 27).decisions([2.9])


class PointSession(FakeSession):
    """Trips below a rail that moves with supply and temperature, at each code by its trim step, and by a
    fixed step while the hysteresis switch is on."""

    def __init__(self, threshold, shifts, switched=0.0):
        super().__init__(threshold)
        self.shifts = shifts
        self.switched = switched

    def transient(self, settings, stop, step, measures, temp):
        self.steps.append((settings, stop, temp))
        code = sum(settings[f"trim{bit}"] << bit for bit in range(4))
        level = self.threshold + (code - 8) * samples.TRIM_STEP + self.shifts.get((settings["vdd"], temp), 0.0)
        level += self.switched if settings["hys"] else 0.0
        return f"step_dec0 = {1.2 if settings['rail'] < level else 0.0}\n"


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_trim_finds_each_point_to_a_millivolt(capsys):
    fake = PointSession(2.8852, {(1.08, -40.0): -0.0031, (1.32, 105.0): 0.0027})
    samples.trim(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == 9
    trimmed = 2.8852 + samples.TRIM_STEP
    assert printed["thr_1v20_27c"] == pytest.approx(trimmed, abs=0.0006)
    assert printed["thr_1v08_m40c"] == pytest.approx(trimmed - 0.0031, abs=0.0006)
    assert printed["thr_1v32_105c"] == pytest.approx(trimmed + 0.0027, abs=0.0006)
    assert printed["worst_vdd"] == 1.32 and printed["worst_temp"] == 105
    assert len(fake.steps) == 6 + 3 + 4 * 3
    assert {(settings["vdd"], temp) for settings, _, temp in fake.steps} == {
        (1.2, 27), (1.08, -40), (1.08, 105), (1.32, -40), (1.32, 105)}


def test_trim_at_code_8_keeps_the_untrimmed_point(capsys):
    fake = PointSession(2.8963, {(1.32, -40.0): 0.0021})
    samples.trim(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == 8
    assert printed["thr_1v20_27c"] == printed["untrimmed_v"]
    assert printed["thr_1v20_27c"] == pytest.approx(2.8963, abs=0.0006)
    assert printed["thr_err_mv"] == pytest.approx(3.7, abs=0.6)
    assert len(fake.steps) == 6 + 4 * 3


def test_trim_gives_the_tap_offset_of_its_untrimmed_point(capsys):
    fake = PointSession(2.9163, {})
    samples.trim(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["vos_mv"] == pytest.approx(1000 * (samples.TAP_RATIO * printed["untrimmed_v"] - samples.VREF),
                                              abs=0.001)
    assert printed["vos_mv"] == pytest.approx(1000 * (samples.TAP_RATIO * 2.9163 - samples.VREF), abs=0.25)


def test_trim_follows_a_point_outside_its_window(capsys):
    fake = PointSession(2.9003, {(1.08, 105.0): 0.0090})
    samples.trim(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["thr_1v08_105c"] == pytest.approx(2.9093, abs=0.0006)
    assert printed["thr_err_mv"] == pytest.approx(9.3, abs=0.6)


def test_hysteresis_of_a_known_switch(capsys):
    fake = PointSession(2.9127, {}, switched=0.0987)
    samples.hyst(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == 7
    assert printed["falling_v"] == pytest.approx(2.9127 - samples.TRIM_STEP, abs=0.0006)
    assert printed["hyst_mv"] == pytest.approx(98.7, abs=1.0)
    assert len(fake.steps) == 10 + 3 + 10


def test_hysteresis_of_the_wrong_sign_takes_as_few_steps(capsys):
    fake = PointSession(2.8866, {}, switched=-0.1912)
    samples.hyst(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["hyst_mv"] == pytest.approx(-191.2, abs=1.0)
    assert len(fake.steps) == 10 + 3 + 10


class WakeSession(FakeSession):
    """Decides a second sample rightly only when FIRE comes after the tap has settled, and repeats the first
    sample's decision before that."""

    def __init__(self, threshold, settled):
        super().__init__(threshold)
        self.settled = settled

    def transient(self, settings, stop, step, measures, temp):
        self.steps.append((settings, stop, temp))
        first = settings["rail_first"] < self.threshold
        second = settings["rail"] < self.threshold if settings["tfire"] >= self.settled else first
        if any("step_from_en" in line for line in measures):
            fire = settings["tfire"]
            lines = [f"step_from_en = {fire + 6e-9}", "step_from_fire = 6e-9", f"step_decision = {1.2 * second}"]
            lines += [f"step_{node}_{kind} = 0.7" for node in ("tap", "refi") for kind in ("before", "max", "min")]
            return "\n".join(lines) + "\n"
        return f"step_dec0 = {1.2 * first}\nstep_dec1 = {1.2 * second}\n"


def test_wake_times_the_decision(capsys):
    fake = WakeSession(2.9041, 1.13e-6)
    samples.wake(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["trip_v"] == pytest.approx(2.9041, abs=0.0006)
    assert printed["t_decide_ns"] == pytest.approx(2506, abs=0.5)
    assert "fire_min_ns" not in printed


def test_wake_that_never_settles_gives_no_time(capsys):
    samples.wake(samples.Simulator(WakeSession(2.9041, 3e-6), 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert printed["t_decide_ns"] == 1e9


def test_fire_finds_the_earliest_correct_fire(capsys):
    fake = WakeSession(2.9041, 1.13e-6)
    samples.fire(samples.Simulator(fake, 1.2, 27))
    printed = figures(capsys.readouterr().out)
    assert 1130 <= printed["fire_min_ns"] <= 1130 + 2500 / 2 ** samples.FIRE_STEPS


def test_fire_that_never_settles_fails():
    with pytest.raises(MeasureError, match="no crossing"):
        samples.fire(samples.Simulator(WakeSession(2.9041, 3e-6), 1.2, 27))
