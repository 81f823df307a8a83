#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole.py  runs a whole-monitor deck and scores it
# ------------------------------------------------------------------------------
"""Runs one of the transient decks in benches/ with the models and cells that
signoff gives, and prints the bench's figures: the flag scores of the
whole-monitor decks, and the measures of the others as ngspice printed them.

The deck itself is a plain ngspice deck. ngspice can stop a long run with
"timestep too small" at a clock edge, so a run that stops that way is repeated
with trapezoidal integration, then with half the largest step, then with a
current tolerance of 100 pA, then with reltol of 3e-4, five runs at most.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flags  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402
from samples import check_run  # noqa: E402

BENCHES = Path(__file__).resolve().parent
WANTED = {"power": ["i_avg_na"], "stress": ["vox_max_v", "vds_max_v"], "start": ["i_up_na", "i_loss_na"],
          "kick": ["peak_mv"]}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
METHODS = ("", "method=trap", "", "abstol=1e-10", "reltol=3e-4")
TRAN = re.compile(r"(?m)^(\.tran\s+\S+\s+\S+\s+0\s+)(\S+)(.*)$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def halved(step):
    """Half of a SPICE time such as 0.5u or 50n, written in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m|)s?", step.lower())
    if not match:
        raise MeasureError(f"can't read the largest step '{step}'")
    return f"{float(match[1]) * SCALES[match[2]] / 2:.6g}"


def largest_step(bench):
    match = TRAN.search((BENCHES / f"{bench}.sp").read_text())
    if not match:
        raise MeasureError(f"{bench}.sp has no .tran line with a largest step")
    return match[2]


def deck_text(bench, header, netlist, step, method=""):
    """The bench's deck with signoff's header and cells, its includes made absolute and its largest step set."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f'.include "{(BENCHES / match[1]).resolve()}"', body)
    if not TRAN.search(body):
        raise MeasureError(f"{bench}.sp has no .tran line with a largest step")
    body = TRAN.sub(lambda match: match[1] + step + match[3], body)
    kit = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    options = [f".option {method}"] if method else []
    return "\n".join([lines[0], header, *options, f'.include "{netlist}"', f'.include "{kit}"', body]) + "\n"


def run(bench, folder, header, netlist):
    """Output of the first run that gets through, and the number of runs."""
    own = largest_step(bench)
    steps = (own, own, halved(own), own, own)
    for attempt, (step, method) in enumerate(zip(steps, METHODS), 1):
        deck = folder / f"{bench}_{attempt}.sp"
        deck.write_text(deck_text(bench, header, netlist, step, method))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(output)
        if "Timestep too small" not in output or attempt == len(steps):
            check_run(output, done.returncode, deck.name)
            return output, attempt
    raise MeasureError("no step was tried")


def figures(bench, output, folder, supply):
    if bench not in flags.FIGURES:
        values = read_values(output, WANTED.get(bench, ()))
        if not values:
            raise MeasureError(f"{bench} printed no measure")
        return values
    rails, states = flags.read_samples(folder / "samples.txt", supply)
    for index, (rail, flag) in enumerate(zip(rails, states)):
        print(f"sample {index:2d}: rail {rail:.4f} V, flag {int(flag)}")
    return flags.FIGURES[bench](rails, states)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["trip", "ripple", "monitor", "power", "stress", "start", "kick"])
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        output, attempts = run(arguments.bench, folder, header, os.environ["SIGNOFF_NETLIST"])
        print(f"attempts = {attempts}")
        for name, value in figures(arguments.bench, output, folder, float(os.environ["SIGNOFF_VDD"])).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except KeyError as error:
        print(f"whole.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, OSError) as error:
        print(f"whole.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
