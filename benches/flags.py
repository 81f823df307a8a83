#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flags.py  flag scores of the whole-monitor benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, flag_assertions, logic_level, monitor_errors, samples_to_trip  # noqa: E402
from timing import CYCLE, FIRE, WIDTH  # noqa: E402

# ------------------------------------------------------------------------------
# sample timing
# ------------------------------------------------------------------------------
START_TO_RISE0 = CYCLE / 2        # START rises half a CLK period before rise 0
RISE0_TO_FIRE = FIRE
RISE0_TO_FLAG = WIDTH + CYCLE     # a cycle after rise 3, where FLAG is voted
FALLING = 2.90
RIPPLE_FROM = 2             # two samples at 3.3 V clear the reset flag


def read_columns(path):
    """Time and the three vectors, from wrdata's time-value column pairs."""
    times, starts, flags, rails = [], [], [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise MeasureError(f"{path}:{number}: expected 6 columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        times.append(values[0])
        starts.append(values[1])
        flags.append(values[3])
        rails.append(values[5])
    if len(times) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return times, starts, flags, rails


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside it."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.3e} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def sample_starts(times, starts, supply):
    """Rise 0 of each sample, found from START's rising edges."""
    found = []
    half = 0.5 * supply
    for index in range(1, len(times)):
        if starts[index - 1] < half <= starts[index]:
            before, after = times[index - 1], times[index]
            share = (half - starts[index - 1]) / (starts[index] - starts[index - 1])
            found.append(before + share * (after - before) + START_TO_RISE0)
    return found


def read_samples(path, supply):
    """(rail at FIRE, FLAG after the vote) for each complete sample."""
    times, starts, flags, rails = read_columns(path)
    samples = []
    for rise in sample_starts(times, starts, supply):
        if rise + RISE0_TO_FLAG > times[-1]:
            break
        samples.append((value_at(times, rails, rise + RISE0_TO_FIRE),
                        logic_level(value_at(times, flags, rise + RISE0_TO_FLAG), supply)))
    if not samples:
        raise MeasureError(f"{path} holds no complete sample")
    return [rail for rail, _ in samples], [flag for _, flag in samples]


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def trip(rails, flags):
    below = [index for index, rail in enumerate(rails) if rail < FALLING]
    if not below:
        raise MeasureError("no sample read below 2.90 V")
    first = below[0]
    if first == 0 or flags[first - 1]:
        raise MeasureError("the flag was not clear before the rail fell, so the latency means nothing")
    return {"first_below_v": rails[first], "samples_to_trip": samples_to_trip(flags, first)}


def ripple(rails, flags):
    return {"samples": len(flags), "false_trips": flag_assertions(flags, RIPPLE_FROM)}


def monitor(rails, flags):
    return {"samples": len(flags), "errors": monitor_errors(rails, flags)}


FIGURES = {"trip": trip, "ripple": ripple, "monitor": monitor}


def main(argv=None):
    parser = argparse.ArgumentParser(description="flag scores of the whole-monitor benches")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--samples", help="waveform file (default: $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--vdd", type=float, help="logic supply (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.samples or Path(os.environ["SIGNOFF_DIR"], "samples.txt")
        supply = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        rails, flags = read_samples(path, supply)
        for index, (rail, flag) in enumerate(zip(rails, flags)):
            print(f"sample {index:2d}: rail {rail:.4f} V, flag {int(flag)}")
        for name, value in FIGURES[arguments.bench](rails, flags).items():
            print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    except KeyError as error:
        print(f"flags.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, OSError) as error:
        print(f"flags.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
