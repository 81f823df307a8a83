#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# samples.py  sample-by-sample searches on the analog core
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, find_threshold, halve_threshold, logic_level, read_values, worst_error  # noqa: E402
from runner import ROOT, Session, compose  # noqa: E402
from timing import FIRE, PERIOD, READ  # noqa: E402

DECK = ROOT / "benches" / "sample.sp"

# ------------------------------------------------------------------------------
# sample timing, as in sample.sp
# ------------------------------------------------------------------------------
FIRST = 2e-6
SECOND = FIRST + PERIOD
FIRE_DELAY = FIRE
READ_AFTER = READ
LARGEST_STEP = 50e-9

# ------------------------------------------------------------------------------
# monitor constants
# ------------------------------------------------------------------------------
TAP_RATIO = 0.2414
VREF = 0.7
TARGET = 2.90
TRIM_STEP = 0.0172
TAP_OVERDRIVE = 1e-3
UNTRIMMED_WINDOW = 0.064   # about three sigma of the untrimmed threshold over mismatch
TRIMMED_WINDOW = 0.008     # trim law predicts the trimmed point within 3 mV
POINT_WINDOW = 0.008       # supply and temperature corners lie within 4 mV of the trimmed point
FIRE_STEPS = 5             # earliest correct FIRE to 78 ns
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40.0, 105.0)
CURVE_SUPPLIES = (1.08, 1.2, 1.32)
CURVE_TEMPERATURES = (-40.0, -10.0, 27.0, 60.0, 105.0)
OVERDRIVES = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3)
RAIL_RANGE = (2.7, 3.6)
RESOLUTION = 0.001


def delay_measure(name, trigger, target, level, trigger_after, target_after):
    """A measure of the time from a rising trigger to the first crossing of the target, both at level."""
    return (f"meas tran {name} trig {trigger} val={level} rise=1 td={trigger_after} "
            f"targ {target} val={level} cross=1 td={target_after}")


def code_bits(code):
    if not 0 <= code <= 15:
        raise MeasureError(f"trim code {code} is outside 0 to 15")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}


class Simulator:
    """Monitor samples of the analog core, all in one ngspice session."""

    def __init__(self, session, vdd, temp):
        self.session = session
        self.vdd = vdd
        self.temp = temp

    def settings(self, rails, code, vdd, fire_delay, hys):
        return {"vdd": vdd, "rail_first": rails[0], "rail": rails[-1], "tfire": fire_delay, "hys": int(hys),
                **code_bits(code)}

    def decisions(self, rails, code=8, vdd=None, temp=None, fire_delay=FIRE_DELAY, hys=False):
        """Decisions of one or two samples, each at its own rail."""
        if len(rails) not in (1, 2):
            raise MeasureError("a step simulates one or two samples")
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        starts = [FIRST, SECOND][:len(rails)]
        measures = [f"meas tran step_dec{index} find v(dec) at={start + READ_AFTER:.9g}"
                    for index, start in enumerate(starts)]
        output = self.session.transient(self.settings(rails, code, vdd, fire_delay, hys),
                                        starts[-1] + READ_AFTER + 10e-9, LARGEST_STEP, measures, temp)
        values = read_values(output, [f"step_dec{index}" for index in range(len(rails))])
        return [logic_level(values[f"step_dec{index}"], vdd) for index in range(len(rails))]

    def trips(self, code=8, vdd=None, temp=None, hys=False):
        return lambda rail: self.decisions([rail], code, vdd, temp, hys=hys)[0]

    def edge(self, rails, code=8, fire_delay=FIRE_DELAY):
        """Times from EN and from FIRE of the second sample to its DEC edge, its decision and the input steps."""
        half = f"{0.5 * self.vdd:g}"
        fire = SECOND + fire_delay
        # Delays come from trig and targ, since a time printed with six digits at 100 us is only good to 1 ns.
        measures = [
            delay_measure("step_from_en", "v(xh.en)", "v(dec)", half, f"{SECOND - 0.1e-6:.9g}", f"{SECOND:.9g}"),
            delay_measure("step_from_fire", "v(xh.fire)", "v(dec)", half, f"{SECOND - 0.1e-6:.9g}", f"{SECOND:.9g}"),
            f"meas tran step_decision find v(dec) at={SECOND + READ_AFTER:.9g}",
            *(f"meas tran step_{node}_before find v(xh.xdut.{node}) at={fire - 2e-9:.9g}" for node in ("tap", "refi")),
            *(f"meas tran step_{node}_{kind} {kind} v(xh.xdut.{node}) from={fire:.9g} to={fire + 20e-9:.9g}"
              for node in ("tap", "refi") for kind in ("max", "min")),
        ]
        output = self.session.transient(self.settings(rails, code, self.vdd, fire_delay, False),
                                        SECOND + READ_AFTER + 10e-9, LARGEST_STEP, measures, self.temp)
        names = ["step_decision"] + [f"step_{node}_{kind}" for node in ("tap", "refi") for kind in ("before", "max", "min")]
        values = read_values(output, names)
        decision = logic_level(values["step_decision"], self.vdd)
        step = {node: max(values[f"step_{node}_max"] - values[f"step_{node}_before"],
                          values[f"step_{node}_before"] - values[f"step_{node}_min"]) for node in ("tap", "refi")}
        if "step_from_en" not in values or "step_from_fire" not in values or values["step_from_en"] > READ_AFTER:
            return None, None, decision, step
        return values["step_from_en"], values["step_from_fire"], decision, step

    def threshold(self, code=8, vdd=None, temp=None, centre=TARGET, window=UNTRIMMED_WINDOW, steps=6, hys=False,
                  widenings=4):
        trips = self.trips(code, vdd, temp, hys)
        return find_threshold(trips, centre - window / 2, centre + window / 2, steps, widenings)[0]


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def trim_code(untrimmed):
    return min(15, max(0, 8 - round((untrimmed - TARGET) / TRIM_STEP)))


def point_label(vdd, temp):
    return f"{vdd:.2f}".replace(".", "v") + "_" + f"{temp:g}".replace("-", "m")


def tap_offset_mv(rail):
    return 1000 * (TAP_RATIO * rail - VREF)


def print_points(points):
    for (vdd, temp), value in sorted(points.items()):
        print(f"thr_{point_label(vdd, temp)}c = {value:.5f}")


def trimmed_at_27(sim):
    """Untrimmed threshold, trim code and trimmed threshold at 1.2 V and 27 C. Code 8 leaves the point as it
    was searched, so it is not searched again."""
    untrimmed = sim.threshold(8, 1.2, 27)
    code = trim_code(untrimmed)
    if code == 8:
        return untrimmed, code, untrimmed
    predicted = untrimmed + (code - 8) * TRIM_STEP
    return untrimmed, code, sim.threshold(code, 1.2, 27, centre=predicted, window=TRIMMED_WINDOW, steps=3)


def trim(sim):
    untrimmed, code, trimmed = trimmed_at_27(sim)
    points = {(1.2, 27.0): trimmed}

    # Only the four corners of supply and temperature are searched. With the
    # edge midpoints searched too, the worst point was never one of them.
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            points[(vdd, temp)] = sim.threshold(code, vdd, temp, centre=trimmed, window=POINT_WINDOW, steps=3)
    (vdd, temp), error = worst_error(points, TARGET)
    print(f"untrimmed_v = {untrimmed:.5f}")
    print(f"vos_mv = {tap_offset_mv(untrimmed):.3f}")
    print(f"code = {code}")
    print_points(points)
    print(f"worst_vdd = {vdd:g}")
    print(f"worst_temp = {temp:g}")
    print(f"thr_err_mv = {1000 * error:.3f}")


def hyst(sim):
    # The untrimmed and release thresholds are found by halving the whole rail range, so that a switch of the
    # wrong phase, which moves both by about 0.1 V, still gives a figure (a negative hysteresis) in as few steps
    # as a working one.
    untrimmed, _ = halve_threshold(sim.trips(8), *RAIL_RANGE, RESOLUTION)
    code = trim_code(untrimmed)
    if code == 8:
        falling = untrimmed
    else:
        falling = sim.threshold(code, centre=untrimmed + (code - 8) * TRIM_STEP, window=TRIMMED_WINDOW, steps=3)
    rising, _ = halve_threshold(sim.trips(code, hys=True), *RAIL_RANGE, RESOLUTION)
    print(f"untrimmed_v = {untrimmed:.5f}")
    print(f"code = {code}")
    print(f"falling_v = {falling:.5f}")
    print(f"release_v = {rising:.5f}")
    print(f"hyst_mv = {1000 * (rising - falling):.3f}")


def offset(sim):
    rail = sim.threshold(8, steps=7)
    print(f"trip_v = {rail:.5f}")
    print(f"vos_mv = {tap_offset_mv(rail):.3f}")


def decide(sim):
    rail = sim.threshold(8, steps=8)
    overdrive = TAP_OVERDRIVE / TAP_RATIO
    times, steps = {}, {}
    for side, sign in (("below", -1), ("above", 1)):
        _, after_fire, decision, step = sim.edge([rail - sign * 0.02, rail + sign * overdrive])
        if after_fire is None or decision != (sign < 0):
            raise MeasureError(f"no correct decision at 1 mV tap overdrive {side} the trip point")
        times[side], steps[side] = after_fire, step
    print(f"trip_v = {rail:.5f}")
    for side in times:
        print(f"t_dec_{side}_ns = {1e9 * times[side]:.3f}")
        print(f"fire_step_tap_{side}_mv = {1000 * steps[side]['tap']:.3f}")
        print(f"fire_step_refi_{side}_mv = {1000 * steps[side]['refi']:.3f}")
    print(f"t_dec_ns = {1e9 * max(times.values()):.3f}")


def wake_cases(rail):
    """(rail of the sample before, rail of the sample judged, wanted decision) 10 mV either side."""
    return {"below": (rail + 0.010, rail - 0.010, True), "above": (rail - 0.010, rail + 0.010, False)}


def wake(sim):
    rail = sim.threshold(8)
    times = {}
    for side, (before, level, wanted) in wake_cases(rail).items():
        after_enable, _, decision, _ = sim.edge([before, level])
        times[side] = after_enable if after_enable is not None and decision == wanted else float("inf")
    print(f"trip_v = {rail:.5f}")
    for side, value in times.items():
        print(f"t_decide_{side}_ns = {1e9 * value:.3f}" if value != float("inf") else f"t_decide_{side}_ns = 1e9")
    worst = max(times.values())
    print(f"t_decide_ns = {1e9 * worst:.3f}" if worst != float("inf") else "t_decide_ns = 1e9")


# ------------------------------------------------------------------------------
# curves for the datasheet, outside CI
# ------------------------------------------------------------------------------
def tempco(sim):
    _, code, trimmed = trimmed_at_27(sim)
    points = {(1.2, 27.0): trimmed}
    for vdd in CURVE_SUPPLIES:
        for temp in CURVE_TEMPERATURES:
            if (vdd, temp) not in points:
                points[(vdd, temp)] = sim.threshold(code, vdd, temp, centre=trimmed, window=POINT_WINDOW, steps=5)
    print(f"code = {code}")
    print_points(points)
    print(f"thr_err_mv = {1000 * worst_error(points, TARGET)[1]:.3f}")


def overdrive(sim):
    rail = sim.threshold(8, steps=8)
    print(f"trip_v = {rail:.5f}")
    worst = 0.0
    for tap_overdrive in OVERDRIVES:
        for side, sign in (("below", -1), ("above", 1)):
            _, after_fire, decision, _ = sim.edge([rail - sign * 0.02, rail + sign * tap_overdrive / TAP_RATIO])
            if after_fire is None or decision != (sign < 0):
                raise MeasureError(f"no correct decision at {1000 * tap_overdrive:g} mV {side} the trip point")
            print(f"t_dec_{side}_{round(1e6 * tap_overdrive)}uv_ns = {1e9 * after_fire:.3f}")
            worst = max(worst, after_fire)
    print(f"t_dec_ns = {1e9 * worst:.3f}")


def fire(sim):
    rail = sim.threshold(8)
    cases = wake_cases(rail)

    def wrong(delay):
        for before, level, wanted in cases.values():
            if sim.decisions([before, level], fire_delay=delay)[1] != wanted:
                return True
        return False

    earliest, _ = find_threshold(wrong, 0.0, FIRE_DELAY, FIRE_STEPS, widenings=0)
    print(f"trip_v = {rail:.5f}")
    print(f"fire_min_ns = {1e9 * earliest:.1f}")


BENCHES = {"trim": trim, "hyst": hyst, "offset": offset, "decide": decide, "wake": wake, "tempco": tempco,
           "overdrive": overdrive, "fire": fire}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sample-by-sample searches on the analog core")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    session = None
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = compose(DECK, Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"])
        session = Session(text, folder, arguments.bench)
        BENCHES[arguments.bench](Simulator(session, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])))
        print(f"transients = {session.transients}")
        print(f"retries = {session.retries}")
        print(f"attempts = {session.attempts}")
    except KeyError as error:
        print(f"samples.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, OSError) as error:
        print(f"samples.py: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
