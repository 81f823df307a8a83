# ------------------------------------------------------------------------------
# measure.py  searches and scores over monitor samples
# ------------------------------------------------------------------------------

import math
import re


class MeasureError(RuntimeError):
    """A measurement that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# log parsing
# ------------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


def read_values(text, wanted=()):
    """Values printed as 'name = number', the last one of each name.

    A name in wanted that is missing, or printed as anything but a number, is
    an error, since a figure built on it would be worthless.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    for name in wanted:
        if name.lower() not in found:
            raise MeasureError(f"no value '{name}' in the simulator's output")
        if not math.isfinite(found[name.lower()]):
            raise MeasureError(f"value '{name}' is not finite")
    return found


def logic_level(volts, supply):
    """True or False for a settled logic node, an error for one in between."""
    if not math.isfinite(volts) or volts < -0.2 * supply or volts > 1.2 * supply:
        raise MeasureError(f"logic node at {volts} V on a {supply} V supply")
    if 0.3 * supply < volts < 0.7 * supply:
        raise MeasureError(f"logic node undecided at {volts:.3f} V on a {supply} V supply")
    return volts > 0.5 * supply


# ------------------------------------------------------------------------------
# threshold search
# ------------------------------------------------------------------------------
def find_threshold(trips, low, high, steps, widenings=4):
    """Rail voltage at which the monitor starts to trip, by bisection.

    trips(rail) is True when a sample at that rail flags it as low. The window is
    bisected first. Where the steps saw both decisions, both ends of the final
    interval were simulated and bracket the crossing. Where every step gave the
    same decision, the untouched window ends are simulated too: a window whose low
    end passes and whose high end trips is an error, since the decision has the
    wrong sign, and ends that agree move the window by its own width towards the
    crossing, at most `widenings` times, before it is bisected again.
    Returns (threshold, evaluations).
    """
    if not high > low or steps < 1:
        raise MeasureError("the search window must be ordered and take at least one step")
    width = high - low
    evaluations = 0
    for moves in range(widenings + 1):
        bottom, top = low, high
        seen = set()
        for _ in range(steps):
            middle = 0.5 * (bottom + top)
            decision = trips(middle)
            evaluations += 1
            seen.add(decision)
            if decision:
                bottom = middle
            else:
                top = middle
        if len(seen) == 2:
            return 0.5 * (bottom + top), evaluations

        # every step agreed: judge the window by its ends
        low_trips, high_trips = trips(low), trips(high)
        evaluations += 2
        if low_trips and not high_trips:
            return 0.5 * (bottom + top), evaluations
        if high_trips and not low_trips:
            raise MeasureError(f"the decision has the wrong sign: {low:.4f} V passes and {high:.4f} V trips")
        if moves == widenings:
            break
        shift = width if low_trips else -width
        low, high = low + shift, high + shift
    raise MeasureError(f"no crossing between {low:.4f} and {high:.4f} V after {widenings} moves")


def halve_threshold(trips, low, high, resolution):
    """Rail voltage at which the monitor starts to trip, by halving the whole range.

    trips(rail) is True when a sample at that rail flags it as low. The range is
    halved until the bracket is at most `resolution` wide, so the search takes
    the same steps wherever the crossing lies. Where there is no crossing in the
    range, the result lies within `resolution` of the range's edge that every
    step pointed to. Returns (threshold, evaluations).
    """
    if not high > low or not resolution > 0:
        raise MeasureError("the search range must be ordered and the resolution positive")
    bottom, top = low, high
    evaluations = 0
    while top - bottom > resolution:
        middle = 0.5 * (bottom + top)
        evaluations += 1
        if trips(middle):
            bottom = middle
        else:
            top = middle
    return 0.5 * (bottom + top), evaluations


def worst_error(points, target):
    """(point, error) of the point whose value lies furthest from target."""
    if not points:
        raise MeasureError("no points to judge")
    key = max(points, key=lambda name: abs(points[name] - target))
    return key, abs(points[key] - target)


# ------------------------------------------------------------------------------
# flag scoring
# ------------------------------------------------------------------------------
def samples_to_trip(flags, first):
    """Samples from the first one below threshold (counted as 1) to the flag.

    flags holds FLAG after each sample. A flag that never rises gives one more
    than the samples that were watched, so that it fails any bound on them.
    """
    if not 0 <= first < len(flags):
        raise MeasureError(f"sample {first} is outside the {len(flags)} samples read")
    for index in range(first, len(flags)):
        if flags[index]:
            return index - first + 1
    return len(flags) - first + 1


def flag_assertions(flags, start):
    """Times FLAG was asserted from sample start on; a flag already set counts."""
    if not 0 <= start < len(flags):
        raise MeasureError(f"sample {start} is outside the {len(flags)} samples read")
    count = 0
    for index in range(start, len(flags)):
        before = flags[index - 1] if index > start else False
        if flags[index] and not before:
            count += 1
    return count


def ideal_flags(rails, falling, rising, flagged=True):
    """FLAG of a perfect monitor with hysteresis, one value a sample."""
    states = []
    for rail in rails:
        if rail < falling:
            flagged = True
        elif rail > rising:
            flagged = False
        states.append(flagged)
    return states


def monitor_errors(rails, flags, falling=2.90, rising=3.00, latency=3, band=0.030, flagged=True):
    """Samples where FLAG differs from every ideal monitor that the tolerances allow.

    An ideal monitor may sit anywhere within `band` of each threshold, and the
    flag may show its state of up to latency - 1 samples before.
    """
    if len(rails) != len(flags):
        raise MeasureError(f"{len(rails)} rail values against {len(flags)} flags")
    if latency < 1:
        raise MeasureError("latency counts the sample itself, so it is at least 1")
    monitors = [[flagged] + ideal_flags(rails, falling + shift, rising + shift, flagged) for shift in (-band, 0.0, band)]
    errors = 0
    for index, flag in enumerate(flags):
        allowed = set()
        for states in monitors:
            allowed.update(states[max(0, index + 2 - latency): index + 2])
        if flag not in allowed:
            errors += 1
    return errors


# ------------------------------------------------------------------------------
# kickback
# ------------------------------------------------------------------------------
def read_table(path, count):
    """Time and count vectors from wrdata's time-value column pairs."""
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(open(path).read().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        columns[0].append(values[0])
        for index in range(count):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return columns


def interpolate(times, values, time):
    """The value at a time inside the table, on the straight line between its neighbours."""
    if not times or not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the waveform")
    index = next(index for index, later in enumerate(times) if later >= time)
    if index == 0 or times[index] == time:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def kick_figures(times, tap, refi, plus, minus, fire, end, split=0.1, step_window=3e-9, settle_before=10e-9,
                 early=2e-9):
    """Kickback at the tap in mV, each against its value settled just before FIRE: the common-mode step of TAP
    and REFI over the first ns after FIRE, TAP less REFI early after FIRE (signed and its size) and at the
    decision (where the comparator's outputs first lie split volts apart), the peak of TAP after it, and the
    peak of TAP over the whole of FIRE."""
    before = [index for index, time in enumerate(times) if time <= fire - settle_before]
    if not before or times[-1] < end:
        raise MeasureError("the waveform does not span the FIRE window")
    settled = before[-1]
    tap0, refi0 = tap[settled], refi[settled]
    window = [index for index, time in enumerate(times) if fire <= time <= end]
    decided = next((index for index in window if abs(plus[index] - minus[index]) >= split), None)
    if decided is None:
        raise MeasureError("the comparator did not decide while FIRE was high")
    common = [abs(0.5 * (tap[index] + refi[index]) - 0.5 * (tap0 + refi0))
              for index in window if times[index] <= fire + step_window]
    after = [abs(tap[index] - tap0) for index in window if index >= decided]
    difference = [tap[index] - refi[index] for index in range(len(times))]
    early_difference = 1000 * (interpolate(times, difference, fire + early) - (tap0 - refi0))
    return {
        "diff_early_signed_mv": early_difference,
        "diff_early_mv": abs(early_difference),
        "t_split_ns": 1e9 * (times[decided] - fire),
        "cm_step_mv": 1000 * max(common),
        "diff_at_decision_mv": 1000 * ((tap[decided] - refi[decided]) - (tap0 - refi0)),
        "peak_after_mv": 1000 * max(after),
        "peak_mv": 1000 * max(abs(tap[index] - tap0) for index in window),
    }
