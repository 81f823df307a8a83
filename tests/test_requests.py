# ------------------------------------------------------------------------------
# test_requests.py  request waveforms equal their generator
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def generated():
    return subprocess.run([sys.executable, str(BENCHES / "requests.py")], capture_output=True, text=True, check=True).stdout


def test_committed_file_is_generated():
    assert (BENCHES / "requests.spice").read_text() == generated()


def test_five_clock_rises_a_sample_one_start_each():
    text = generated().replace("\n+", " ")
    clock = re.search(r"vclk\s+CLKS VSS pwl\(([^)]*)\)", text)[1].split()
    start = re.search(r"vstart\s+STARTS VSS pwl\(([^)]*)\)", text)[1].split()
    clock_rises = [float(clock[index].rstrip("u")) for index in range(2, len(clock), 2)
                   if clock[index + 1] == "{vdd}" and clock[index - 1] == "0"]
    assert clock_rises[:6] == [10.0001, 11.0001, 12.0001, 13.0001, 14.0001, 110.0001]
    assert len(clock_rises) == 150
    start_rises = [float(start[index].rstrip("u")) for index in range(2, len(start), 2)
                   if start[index + 1] == "{vdd}" and start[index - 1] == "0"]
    assert start_rises[:2] == [9.5001, 109.5001] and len(start_rises) == 30


def test_one_step_limit_from_each_fire():
    # FIRE rises on the third clock fall, 2.5 us after a sample's first clock rise.
    starts = [float(value) for value in re.findall(r"step_limit start=([0-9.]+)u", generated())]
    assert starts[:2] == [12.5, 112.5] and len(starts) == 30
    assert all(abs(later - earlier - 100.0) < 1e-9 for earlier, later in zip(starts, starts[1:]))
