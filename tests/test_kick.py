# ------------------------------------------------------------------------------
# test_kick.py  kickback figures from a known waveform
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, interpolate, kick_figures, read_table  # noqa: E402

FIRE = 100e-9
END = 200e-9


def waveform(tap_after=0.716, refi_after=0.700, tap_step=0.040):
    """TAP and REFI settled at 0.700 V, stepped up by tap_step and 40 mV 1 ns after FIRE, split by 2 mV when the
    outputs part 0.1 V at FIRE + 5 ns, then TAP at tap_after and REFI at refi_after."""
    times = [index * 1e-9 for index in range(201)]
    tap, refi, plus, minus = [], [], [], []
    for time in times:
        if time < FIRE + 1e-9:
            tap.append(0.700), refi.append(0.700)
        elif time < FIRE + 5e-9:
            tap.append(0.700 + tap_step), refi.append(0.740)
        elif time < FIRE + 6e-9:
            tap.append(0.719), refi.append(0.721)
        else:
            tap.append(tap_after), refi.append(refi_after)
        parted = time >= FIRE + 5e-9
        plus.append(0.6 if parted else 0.2), minus.append(0.0 if parted else 0.2)
    return times, tap, refi, plus, minus


def test_early_difference_keeps_its_sign():
    above = kick_figures(*waveform(tap_step=0.0412), FIRE, END)
    below = kick_figures(*waveform(tap_step=0.0385), FIRE, END)
    assert above["diff_early_signed_mv"] == pytest.approx(1.2)
    assert below["diff_early_signed_mv"] == pytest.approx(-1.5)
    assert above["diff_early_mv"] == pytest.approx(1.2) and below["diff_early_mv"] == pytest.approx(1.5)


def test_interpolation_between_points():
    assert interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        interpolate([0.0, 1.0], [0.0, 1.0], 2.5)
    with pytest.raises(MeasureError):
        interpolate([], [], 0.0)


def test_known_kick():
    figures = kick_figures(*waveform(), FIRE, END)
    assert figures["t_split_ns"] == pytest.approx(5.0)
    assert figures["cm_step_mv"] == pytest.approx(40.0)
    assert figures["diff_at_decision_mv"] == pytest.approx(-2.0)
    assert figures["diff_early_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["peak_after_mv"] == pytest.approx(19.0)
    assert figures["peak_mv"] == pytest.approx(40.0)


def test_peak_after_takes_the_larger_side_in_both_orders():
    above = kick_figures(*waveform(tap_after=0.730), FIRE, END)
    below = kick_figures(*waveform(tap_after=0.650), FIRE, END)
    assert above["peak_after_mv"] == pytest.approx(30.0)
    assert below["peak_after_mv"] == pytest.approx(50.0)
    assert below["peak_mv"] == pytest.approx(50.0) and above["peak_mv"] == pytest.approx(40.0)


def test_no_decision_fails():
    times, tap, refi, plus, _ = waveform()
    with pytest.raises(MeasureError, match="did not decide"):
        kick_figures(times, tap, refi, plus, plus, FIRE, END)


def test_short_waveform_fails():
    times, tap, refi, plus, minus = waveform()
    with pytest.raises(MeasureError):
        kick_figures(times[:150], tap[:150], refi[:150], plus[:150], minus[:150], FIRE, END)


def test_table_reads_pairs_and_refuses_garbage(tmp_path):
    good = tmp_path / "kick.txt"
    good.write_text(" 0 0.7 0 0.7\n 1e-9 0.71 1e-9 0.69\n")
    times, tap, refi = read_table(good, 2)
    assert times == [0.0, 1e-9] and tap == [0.7, 0.71] and refi == [0.7, 0.69]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.7 0 nope\n 1e-9 0.71 1e-9 0.69\n")
    with pytest.raises(MeasureError):
        read_table(bad, 2)
    with pytest.raises(MeasureError):
        read_table(good, 3)
    with pytest.raises(OSError):
        read_table(tmp_path / "missing.txt", 2)
