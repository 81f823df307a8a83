#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole.py  runs a whole-monitor deck and scores it
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flags  # noqa: E402
from measure import MeasureError, kick_figures, read_table, read_values  # noqa: E402
from runner import SECOND_LARGEST, SECOND_PRINT, compose, run_batch  # noqa: E402

BENCHES = Path(__file__).resolve().parent
WANTED = {"power": ["i_avg_na", "i_vdda_na", "i_vrail_na"], "settle": ["settle_uv", "vref_dip_mv", "vref_rise_mv"],
          "stress": ["vox_max_v", "vds_max_v"], "start": ["i_up_na", "i_loss_na"],
          "kick": ["peak_mv"]}
KICK_FIRE = 103.5e-6      # second FIRE of kick.sp
KICK_END = 104e-6


def deck_step(deck, name="tmax"):
    """A step of the deck in seconds, from its line '.param NAME = VALUE' (tmax the largest, tstep the print
    step)."""
    for line in Path(deck).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:3] == [".param", name, "="] and len(words) == 4:
            return spice_number(words[3])
    raise MeasureError(f"{deck} sets no '.param {name}'")


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1].lower() in scales:
            return float(text[:-1]) * scales[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise MeasureError(f"'{text}' is no SPICE number") from None


def figures(bench, output, folder, supply):
    if bench == "kick":
        read_values(output, WANTED["kick"])
        times, tap, refi, plus, minus = read_table(folder / "kick.txt", 4)
        return kick_figures(times, tap, refi, plus, minus, KICK_FIRE, KICK_END)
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
    parser = argparse.ArgumentParser(description="runs a whole-monitor deck and scores it")
    parser.add_argument("bench", choices=["trip", "ripple", "monitor", "power", "stress", "start", "kick", "settle"])
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        deck = BENCHES / f"{arguments.bench}.sp"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        second = [f".param tmax = {deck_step(deck) * SECOND_LARGEST:.6g}",
                  f".param tstep = {deck_step(deck, 'tstep') * SECOND_PRINT:.6g}"]
        texts = [compose(deck, header, os.environ["SIGNOFF_NETLIST"]),
                 compose(deck, header, os.environ["SIGNOFF_NETLIST"], second)]
        output, attempts = run_batch(texts, folder, arguments.bench)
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
