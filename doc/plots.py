#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet figures from sign-off run folders
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from flags import RISE0_TO_FIRE, read_columns, read_samples, sample_starts  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90
SOURCE = "drawn blocks extracted"
USAGE = """usage:
    python3 doc/plots.py monitor   RUN/spec/monitor/CORNER/samples.txt OUT.png CORNER
    python3 doc/plots.py offset    RUN/spec/trim OUT.png CORNER
    python3 doc/plots.py tempco    RUN/spec/tempco OUT.png
    python3 doc/plots.py overdrive RUN/spec/overdrive OUT.png"""
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def figures(log, pattern):
    """{name: value} of every line 'NAME = VALUE' of a command log whose name matches."""
    found = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)$", Path(log).read_text()):
        if re.fullmatch(pattern, match[1]):
            found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"plots.py: no figure like '{pattern}' in {log}")
    return found


def sample_times(samples, supply):
    times, starts, _, _ = read_columns(samples)
    return [rise + RISE0_TO_FIRE for rise in sample_starts(times, starts, supply)]


def corner_logs(folder):
    logs = {corner: Path(folder, corner, "command.log") for corner in CORNERS}
    missing = [str(log) for log in logs.values() if not log.is_file()]
    if missing:
        raise SystemExit(f"plots.py: missing {', '.join(missing)}")
    return logs


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def monitor(samples, output, corner):
    times, _, flags, rails = read_columns(samples)
    supply = max(flags)
    sampled_rails, states = read_samples(samples, supply)
    figure, rail_axis = plt.subplots(figsize=SIZE)
    milliseconds = [1e3 * time for time in times]
    rail_axis.plot(milliseconds, rails, color="tab:blue", linewidth=1.0, label="VRAIL")
    for level, style in ((2.90, "--"), (3.00, ":")):
        rail_axis.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    rail_axis.set_ylim(2.6, 3.4)
    rail_axis.set_xlabel("time (ms)")
    rail_axis.set_ylabel("VRAIL (V)")
    flag_axis = rail_axis.twinx()
    flag_axis.plot(milliseconds, flags, color="tab:red", linewidth=1.0, label="FLAG")
    flag_axis.set_ylabel("FLAG")
    flag_axis.set_ylim(-0.1, 4 * supply)
    starts = [time for time in sample_times(samples, supply)][:len(states)]
    rail_axis.scatter([1e3 * time for time in starts], sampled_rails, s=12,
                      c=["tab:red" if state else "tab:blue" for state in states], zorder=3)
    flag_axis.set_yticks([0, supply], ["low", "high"])
    rail_axis.set_title(f"Whole monitor, {corner} corner, {SOURCE}\nrail at each FIRE, red where the vote that follows sets FLAG",
                        fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def offset(folder, output, corner):
    values = []
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        values.append(figures(log, "vos_mv")["vos_mv"])
    if not values:
        raise SystemExit(f"plots.py: no mismatch samples under {folder}")
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("tap-referred offset before trim (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples, {corner} corner, {SOURCE}\n"
                   f"mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def tempco(folder, output):
    figure, axis = plt.subplots(figsize=SIZE)
    styles = {"1v08": ":", "1v20": "-", "1v32": "--"}
    for corner, log in corner_logs(folder).items():
        points = figures(log, r"thr_\dv\d\d_m?\d+c")
        for supply, style in styles.items():
            curve = sorted((float(name.split("_")[2][:-1].replace("m", "-")), value)
                           for name, value in points.items() if name.split("_")[1] == supply)
            axis.plot([temp for temp, _ in curve], [1000 * (value - 2.90) for _, value in curve], style,
                      color=COLOURS[corner], marker="o", markersize=3, linewidth=1.0,
                      label=f"{corner}, {supply.replace('v', '.')} V")
    for limit in (-30, 30):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("falling threshold less 2.90 V (mV)")
    axis.set_title(f"Threshold after the trim at 1.2 V and 27 C, {SOURCE}")
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def overdrive(folder, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, log in corner_logs(folder).items():
        times = figures(log, r"t_dec_(below|above)_\d+uv_ns")
        for side, style in (("below", "-"), ("above", "--")):
            curve = sorted((int(name.split("_")[3][:-2]) / 1000, value)
                           for name, value in times.items() if name.split("_")[2] == side)
            axis.plot([mv for mv, _ in curve], [value for _, value in curve], style, color=COLOURS[corner],
                      marker="o", markersize=3, linewidth=1.0, label=f"{corner}, rail {side}")
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("tap overdrive (mV)")
    axis.set_ylabel("FIRE to DEC (ns)")
    axis.set_title(f"Decision time, whole analog core, {SOURCE}")
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


if __name__ == "__main__":
    commands = {"monitor": (monitor, 3), "offset": (offset, 3), "tempco": (tempco, 2), "overdrive": (overdrive, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != 2 + commands[sys.argv[1]][1]:
        raise SystemExit(USAGE)
    commands[sys.argv[1]][0](*sys.argv[2:])
