# ------------------------------------------------------------------------------
# test_flags.py  flag scores from whole-monitor waveforms
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flags  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2


def waveform(path, rails, flag_after, period=100e-6, first=10e-6):
    """A waveform file like wrdata's, one START pulse, rail and flag a sample."""
    rows = []
    for index, (rail, flag) in enumerate(zip(rails, flag_after)):
        begin = first + index * period
        before = flag_after[index - 1] if index else True
        for time, start, level in ((begin - 0.6e-6, 0, before), (begin - 0.5e-6, SUPPLY, before),
                                   (begin + 0.5e-6, 0, before), (begin + 3.0e-6, 0, before),
                                   (begin + 3.1e-6, 0, flag), (begin + 50e-6, 0, flag)):
            rows.append((time, start, SUPPLY * level, rail))
    path.write_text("".join(f"{t:.9e} {s:g} {t:.9e} {f:g} {t:.9e} {r:g}\n" for t, s, f, r in rows))
    return path


def test_reads_rail_and_flag_of_each_sample(tmp_path):
    path = waveform(tmp_path / "samples.txt", [3.3, 3.1, 2.8], [False, False, True])
    rails, states = flags.read_samples(path, SUPPLY)
    assert rails == pytest.approx([3.3, 3.1, 2.8])
    assert states == [False, False, True]


def test_trip_counts_from_first_sample_below(tmp_path):
    path = waveform(tmp_path / "samples.txt", [3.3, 3.3, 2.95, 2.899, 2.88, 2.86], [True, False, False, False, True, True])
    rails, states = flags.read_samples(path, SUPPLY)
    assert flags.trip(rails, states)["samples_to_trip"] == 2


def test_trip_needs_a_clear_flag_first(tmp_path):
    path = waveform(tmp_path / "samples.txt", [3.3, 2.95, 2.899, 2.88], [True, True, True, True])
    with pytest.raises(MeasureError, match="not clear"):
        flags.trip(*flags.read_samples(path, SUPPLY))


def test_ripple_and_monitor_scores(tmp_path):
    path = waveform(tmp_path / "samples.txt", [3.3] * 3 + [3.05] * 4, [True, False, False, False, True, False, False])
    rails, states = flags.read_samples(path, SUPPLY)
    assert flags.ripple(rails, states)["false_trips"] == 1
    assert flags.monitor(rails, states)["errors"] == 1


def test_value_at_interpolates_and_bounds():
    assert flags.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        flags.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


@pytest.mark.parametrize("name", ["samples_garbled.txt", "samples_not_number.txt"])
def test_garbled_waveform_fails(name):
    with pytest.raises(MeasureError):
        flags.read_columns(CASES / name)


def test_missing_waveform_fails(tmp_path):
    assert flags.main(["trip", "--samples", str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 1
