#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq_flow.py  flow, slack and power figures of the sequencer
# ------------------------------------------------------------------------------
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "seq_flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "rm_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "rm_seq" / "base"
STA = WORK / "sta"
CORNERS = ("slow", "fast")

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+(.*)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path}: empty")
    return text


def to_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{where}: not a number: '{word}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{where}: not a finite number: '{word}'")
    return value


# ------------------------------------------------------------------------------
# parsers
# ------------------------------------------------------------------------------
def worst_slack(text, where="report"):
    """Least slack of a report_checks report, in its own unit (ns)."""
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{where}:{number}: unread slack line '{line.strip()}'")
        value = to_number(match.group(1), f"{where}:{number}")
        if (match.group(2) == "MET") != (value >= 0):
            raise FlowError(f"{where}:{number}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{where}: no slack found")

    # A report cut short inside a path loses that path's slack line.
    paths = sum(1 for line in text.splitlines() if line.startswith("Startpoint:"))
    if paths != len(slacks):
        raise FlowError(f"{where}: {paths} paths but {len(slacks)} slack lines")
    return min(slacks)


def worst_of_corners(reports):
    """Least slack over the corners' reports, given as {corner: text}."""
    if not reports:
        raise FlowError("no corner reports")
    return min(worst_slack(text, corner) for corner, text in reports.items())


def derate_percent(sdc_text, where="sdc"):
    """Least early or late derate of write_sdc's output, in percent."""
    early = late = None
    for number, line in enumerate(sdc_text.splitlines(), 1):
        match = DERATE_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise FlowError(f"{where}:{number}: derate not on every cell and net: '{line.strip()}'")
        value = to_number(words[1], f"{where}:{number}")
        if words[0] == "-early":
            early = value
        else:
            late = value
    if early is None or late is None:
        raise FlowError(f"{where}: early and late derates not both set")
    return round(100.0 * min(1.0 - early, late - 1.0), 6)


def total_power_nw(text, where="power report"):
    """Total of report_power's table, which is in watts, in nW."""
    totals = [POWER_TOTAL.match(line) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"{where}: expected one Total row, found {len(totals)}")
    values = [to_number(word, where) for word in totals[0].groups()]
    internal, switching, leakage, total = values
    if min(values) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        raise FlowError(f"{where}: Total row does not add up: {values}")
    return total * 1e9


def route_violations(metrics_text, where="route metrics"):
    """Routing DRC errors plus antenna nets from the route stage's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where}: {error}") from None
    count = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"{where}: no {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{where}: {key} is not a count: {value!r}")
        count += value
    return count


# ------------------------------------------------------------------------------
# flow run
# ------------------------------------------------------------------------------
def run_flow():
    result = subprocess.run(["bash", str(ROOT / "flow" / "seq_flow.sh")], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/seq_flow.sh exited with {result.returncode}")


def figures():
    found = {}
    found["route_violations"] = route_violations(read_text(LOGS / "5_2_route.json"), "5_2_route.json")
    found["setup_slack_ns"] = worst_of_corners(
        {corner: read_text(STA / f"setup_{corner}.rpt") for corner in CORNERS})
    found["hold_slack_ns"] = worst_of_corners(
        {corner: read_text(STA / f"hold_{corner}.rpt") for corner in CORNERS})
    found["derate_pct"] = derate_percent(read_text(STA / "applied.sdc"), "applied.sdc")
    found["power_nw"] = total_power_nw(read_text(STA / "power.rpt"), "power.rpt")
    return found


def main():
    parser = argparse.ArgumentParser(description="Runs the sequencer's flow and prints its figures.")
    parser.add_argument("--no-run", action="store_true", help="read the last run's reports only")
    arguments = parser.parse_args()
    try:
        if not arguments.no_run:
            run_flow()
        found = figures()
    except (FlowError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
