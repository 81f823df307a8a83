#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet figures from sign-off run folders
# ------------------------------------------------------------------------------
"""Draws the datasheet's PNG figures from the folders that `signoff sim` leaves.

    python3 doc/plots.py monitor RUN/spec/monitor/fast/samples.txt doc/monitor_fast.png fast
    python3 doc/plots.py offset  RUN/spec/offset doc/offset_typ.png typical
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from flags import read_columns  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90


def monitor(samples, output, corner):
    times, _, flags, rails = read_columns(samples)
    figure, rail_axis = plt.subplots(figsize=SIZE)
    milliseconds = [1e3 * time for time in times]
    rail_axis.plot(milliseconds, rails, color="tab:blue", linewidth=1.0, label="VRAIL")
    for level, style in ((2.90, "--"), (3.00, ":")):
        rail_axis.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    rail_axis.set_xlabel("time (ms)")
    rail_axis.set_ylabel("VRAIL (V)")
    flag_axis = rail_axis.twinx()
    flag_axis.plot(milliseconds, flags, color="tab:red", linewidth=1.0, label="FLAG")
    flag_axis.set_ylabel("FLAG (V)")
    flag_axis.set_ylim(-0.1, 1.5)
    rail_axis.set_title(f"Whole monitor, {corner} corner, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def offset(folder, output, corner):
    values = []
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        match = re.search(r"(?m)^vos_mv = (\S+)$", log.read_text())
        if not match:
            raise SystemExit(f"plots.py: no vos_mv in {log}")
        values.append(float(match[1]))
    if not values:
        raise SystemExit(f"plots.py: no mismatch samples under {folder}")
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("tap-referred offset before trim (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples, {corner} corner, schematic: sigma {sigma:.2f} mV")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("monitor", "offset"):
        raise SystemExit(__doc__)
    {"monitor": monitor, "offset": offset}[sys.argv[1]](sys.argv[2], sys.argv[3], sys.argv[4])
