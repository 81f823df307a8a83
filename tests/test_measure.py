# ------------------------------------------------------------------------------
# test_measure.py  searches, scores and parsing of the benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (MeasureError, find_threshold, flag_assertions, halve_threshold, ideal_flags,  # noqa: E402
                     logic_level, monitor_errors, read_values, samples_to_trip, worst_error)


# ------------------------------------------------------------------------------
# threshold search
# ------------------------------------------------------------------------------
def counted(threshold):
    calls = []

    def trips(rail):
        calls.append(rail)
        return rail < threshold
    return trips, calls


def test_threshold_inside_window():
    trips, calls = counted(2.9031)
    found, evaluations = find_threshold(trips, 2.884, 2.916, 8)
    assert found == pytest.approx(2.9031, abs=0.032 / 2 ** 8)
    assert evaluations == len(calls) == 8


def test_threshold_at_window_edge_checks_the_ends():
    for threshold in (2.8842, 2.9158):
        trips, calls = counted(threshold)
        found, evaluations = find_threshold(trips, 2.884, 2.916, 5)
        assert found == pytest.approx(threshold, abs=0.032 / 2 ** 5)
        assert evaluations == len(calls) == 7
        assert 2.884 in calls and 2.916 in calls


def test_threshold_above_window_is_followed():
    trips, _ = counted(2.945)
    found, _ = find_threshold(trips, 2.884, 2.916, 8)
    assert found == pytest.approx(2.945, abs=0.001)


def test_threshold_below_window_is_followed():
    trips, _ = counted(2.861)
    found, _ = find_threshold(trips, 2.884, 2.916, 8)
    assert found == pytest.approx(2.861, abs=0.001)


def test_threshold_out_of_reach_fails():
    trips, _ = counted(3.5)
    with pytest.raises(MeasureError, match="no crossing"):
        find_threshold(trips, 2.884, 2.916, 5, widenings=4)


def test_swapped_decision_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        find_threshold(lambda rail: rail > 2.9, 2.884, 2.916, 5)


def test_window_must_be_ordered():
    with pytest.raises(MeasureError):
        find_threshold(lambda rail: rail < 2.9, 2.916, 2.884, 5)


def test_halving_finds_a_crossing_anywhere_in_the_range():
    for threshold in (2.7013, 2.9982, 3.5987):
        trips, calls = counted(threshold)
        found, evaluations = halve_threshold(trips, 2.7, 3.6, 0.001)
        assert found == pytest.approx(threshold, abs=0.0005)
        assert evaluations == len(calls) == 10


def test_halving_without_a_crossing_reports_the_edge():
    found, _ = halve_threshold(lambda rail: True, 2.7, 3.6, 0.001)
    assert found == pytest.approx(3.6, abs=0.001)
    found, _ = halve_threshold(lambda rail: False, 2.7, 3.6, 0.001)
    assert found == pytest.approx(2.7, abs=0.001)


def test_halving_range_must_be_ordered():
    with pytest.raises(MeasureError):
        halve_threshold(lambda rail: rail < 2.9, 3.6, 2.7, 0.001)
    with pytest.raises(MeasureError):
        halve_threshold(lambda rail: rail < 2.9, 2.7, 3.6, 0.0)


def test_worst_error_either_order():
    assert worst_error({"a": 2.91, "b": 2.87}, 2.90) == ("b", pytest.approx(0.03))
    assert worst_error({"b": 2.87, "a": 2.91}, 2.90) == ("b", pytest.approx(0.03))
    assert worst_error({"a": 2.93, "b": 2.89}, 2.90) == ("a", pytest.approx(0.03))
    with pytest.raises(MeasureError):
        worst_error({}, 2.90)


# ------------------------------------------------------------------------------
# flag scores
# ------------------------------------------------------------------------------
def test_samples_to_trip_counts_first_sample_as_one():
    flags = [False, False, False, False, True, True]
    assert samples_to_trip(flags, 3) == 2
    assert samples_to_trip(flags, 4) == 1
    assert samples_to_trip([False] * 6, 2) == 5


def test_samples_to_trip_outside_fails():
    with pytest.raises(MeasureError):
        samples_to_trip([False, True], 2)


def test_flag_assertions_counts_rising_edges():
    assert flag_assertions([True, False, False, True, True, False, True], 1) == 2
    assert flag_assertions([True, False, False, True], 0) == 2
    assert flag_assertions([False, True, True, True], 1) == 1
    assert flag_assertions([False] * 5, 0) == 0


def test_ideal_monitor_has_hysteresis():
    assert ideal_flags([3.3, 2.95, 2.89, 2.95, 3.01], 2.90, 3.00) == [False, False, True, True, False]


def test_monitor_errors_perfect_and_late():
    rails = [3.3, 3.3, 3.3, 2.8, 2.8, 2.8, 2.8, 3.1, 3.1, 3.1, 3.1]
    perfect = [True, False, False, False, True, True, True, True, False, False, False]
    assert monitor_errors(rails, perfect) == 0
    late = perfect[:6] + [False] + perfect[7:]
    assert monitor_errors(rails, late) == 1
    stuck = [True] * len(rails)
    assert monitor_errors(rails, stuck) == 3


def test_monitor_errors_band_allows_either():
    rails = [3.3, 3.3, 3.3, 2.91, 2.91, 2.91, 2.91]
    assert monitor_errors(rails, [True, False, False, False, False, False, False]) == 0
    assert monitor_errors(rails, [True, False, False, False, True, True, True]) == 0


def test_monitor_errors_length_mismatch_fails():
    with pytest.raises(MeasureError):
        monitor_errors([3.3, 3.3], [True])


# ------------------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------------------
def test_read_values_takes_last_number():
    text = "dec0 = 1.2e+00 at= 3e-6\nnoise\ndec0 = 0.0012\ntdec = -4.5e-9 targ=1\n"
    values = read_values(text, ["dec0", "tdec"])
    assert values["dec0"] == pytest.approx(0.0012)
    assert values["tdec"] == pytest.approx(-4.5e-9)


def test_read_values_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="no value"):
        read_values("dec1 = 1.0\n", ["dec0"])
    with pytest.raises(MeasureError, match="no value"):
        read_values("dec0 = failed\n", ["dec0"])
    with pytest.raises(MeasureError, match="no value|not finite"):
        read_values("dec0 = nan\n", ["dec0"])


def test_logic_level():
    assert logic_level(1.19, 1.2) is True
    assert logic_level(0.01, 1.2) is False
    with pytest.raises(MeasureError, match="undecided"):
        logic_level(0.6, 1.2)
    with pytest.raises(MeasureError):
        logic_level(float("nan"), 1.2)
