#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# samples.py  sample-by-sample searches on the analog core
# ------------------------------------------------------------------------------
"""Command benches that simulate real monitor samples of the analog core.

Each sample is EN, 2.5 us of settling, FIRE, and the decision read just before
EN falls. Every step of a search is a fresh ngspice run of one or two samples.
Run from the project root by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR; the figures go to stdout as 'name = number'.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, find_threshold, logic_level, read_values, worst_error  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# sample timing
# ------------------------------------------------------------------------------
START = 1e-6            # first EN edge
PERIOD = 100e-6         # 10 kHz sampling
FIRE_DELAY = 2.5e-6     # EN to FIRE
SAMPLE_END = 3.0e-6     # EN and FIRE fall
READ_AT = 2.95e-6       # decision read, before FIRE falls
EDGE = 1e-9
LARGEST_STEPS = ("50n", "20n")
OPERATING_POINT_FAILED = re.compile(r"operating point could not|Transient op failed", re.I)

TAP_RATIO = 0.2414
VREF = 0.7
TARGET = 2.90
TRIM_STEP = 0.0172
TAP_OVERDRIVE = 1e-3
RAIL_WINDOW = 0.032
NGSPICE_ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal)\b(?!\s*=)(?!: measure)|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|^Undefined parameter|could not find a valid modelname")


def variant(text, step, method="", from_zero=False):
    """The deck with another largest step, another integration method after the header's options, or a start
    from zero without an operating point: supplies rising in 20 ns and the rail in 0.5 us, before the first EN."""
    text = text.replace(f" 0 {LARGEST_STEPS[0]}\n", f" 0 {step}\n")
    if method:
        text = re.sub(r"(?m)^(\.temp .*)$", lambda match: f".option {method}\n{match[1]}", text, count=1)
    if from_zero:
        text = re.sub(r"(?m)^(vdda|vbench)( +\S+ +0 +)\{vdd\}$", r"\1\2pwl(0 0 20n {vdd})", text)
        text = re.sub(r"(?m)^(vrail +railsrc +0 +pwl\(0) ", r"\1 0 0.5u ", text)
        text = re.sub(r"(?m)^(\.tran .*)$", r"\1 uic", text)
    return text


def delay_measure(name, trigger, target, level, trigger_after, target_after):
    """A measure of the time from a rising trigger to the first crossing of the target, both at level."""
    return (f".meas tran {name} trig {trigger} val={level} rise=1 td={trigger_after} "
            f"targ {target} val={level} cross=1 td={target_after}")


def check_run(output, returncode, name):
    """An error for a run that failed, whatever it printed besides."""
    problem = NGSPICE_ERROR.search(output)
    if returncode != 0 or problem:
        reason = problem[0] if problem else f"exit code {returncode}"
        raise MeasureError(f"ngspice failed in {name}: {reason}")


class Simulator:
    """Writes and runs one deck a step, in its own numbered folder entry."""

    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.temp = temp
        self.runs = 0

    def header_at(self, vdd, temp):
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", self.header)
        return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)

    def deck(self, rails, code, vdd, temp, fire_delay, hys, measures):
        """One transient of len(rails) samples, each rail held through its sample."""
        bits = [(code >> bit) & 1 for bit in range(4)]
        points = [f"0 {rails[0]:.6f}"]
        for index in range(1, len(rails)):
            change = START + (index - 0.5) * PERIOD
            points += [f"{change:.9g} {rails[index - 1]:.6f}", f"{change + 1e-6:.9g} {rails[index]:.6f}"]
        enable, fire = ["0 0"], ["0 0"]
        for index in range(len(rails)):
            begin = START + index * PERIOD
            enable += [f"{begin:.9g} 0", f"{begin + EDGE:.9g} {vdd:g}",
                       f"{begin + SAMPLE_END:.9g} {vdd:g}", f"{begin + SAMPLE_END + EDGE:.9g} 0"]
            fire += [f"{begin + fire_delay:.9g} 0", f"{begin + fire_delay + EDGE:.9g} {vdd:g}",
                     f"{begin + SAMPLE_END:.9g} {vdd:g}", f"{begin + SAMPLE_END + EDGE:.9g} 0"]
        end = START + (len(rails) - 1) * PERIOD + SAMPLE_END + 0.2e-6
        lines = [
            f"* rousemon sample, code {code}, {vdd:g} V, {temp:g} C",
            self.header_at(vdd, temp),
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/circuit/rousemon_core.spice"',
            f'.include "{ROOT}/benches/harness.spice"',
            "",
            "vdda    vdda    0  {vdd}",
            "vbench  vbench  0  {vdd}",
            f"vrail   railsrc 0  pwl({' '.join(points)})",
            "rrail   railsrc vrail 10",
            "cvrail  vrail   0  100p",
            f"vref    vrefsrc 0  {VREF}",
            *(f"vc{bit}     c{bit}      0  {bits[bit] * vdd:g}" for bit in range(4)),
            f"ven     ens     0  pwl({' '.join(enable)})",
            f"vfire   fires   0  pwl({' '.join(fire)})",
            f"vhys    hyss    0  {vdd if hys else 0:g}",
            "xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core",
            "",
            f".tran 1n {end:.9g} 0 {LARGEST_STEPS[0]}",
            *measures,
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, text, name):
        """One ngspice run, repeated at most twice when ngspice stalls: a run whose operating point fails starts
        again from zero, and one that stops on its time step is tried with trapezoidal integration, then with a
        finer largest step."""
        fallbacks = [("50n", "method=trap", False), ("20n", "", False)]
        step, method, from_zero = LARGEST_STEPS[0], "", False
        for _ in range(3):
            self.runs += 1
            deck = self.folder / f"{self.runs:03d}_{name}.sp"
            deck.write_text(variant(text, step, method, from_zero))
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            output = done.stdout + done.stderr
            deck.with_suffix(".log").write_text(output)
            if OPERATING_POINT_FAILED.search(output) and not from_zero:
                from_zero = True
            elif "Timestep too small" in output and fallbacks:
                step, method, _ = fallbacks.pop(0)
            else:
                break
        check_run(output, done.returncode, deck.name)
        return output

    # --------------------------------------------------------------------------
    # single decisions
    # --------------------------------------------------------------------------
    def decisions(self, rails, code=8, vdd=None, temp=None, fire_delay=FIRE_DELAY, hys=False, name="sample"):
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        measures = [f".meas tran dec{index} find v(dec) at={START + index * PERIOD + READ_AT:.9g}"
                    for index in range(len(rails))]
        output = self.run(self.deck(rails, code, vdd, temp, fire_delay, hys, measures), name)
        values = read_values(output, [f"dec{index}" for index in range(len(rails))])
        return [logic_level(values[f"dec{index}"], vdd) for index in range(len(rails))]

    def trips(self, code=8, vdd=None, temp=None, hys=False):
        return lambda rail: self.decisions([rail], code, vdd, temp, hys=hys, name=f"code{code}")[0]

    def edge(self, rails, vdd=None, temp=None, code=8, fire_delay=FIRE_DELAY, name="edge"):
        """Times from EN and from FIRE of the last sample to its DEC edge, and its decision."""
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        last = START + (len(rails) - 1) * PERIOD
        half = f"{0.5 * vdd:g}"
        # Delays come from trig and targ, since a time printed with six digits at 100 us is only good to 1 ns.
        window = f"{last - 0.1e-6:.9g}"
        measures = [
            delay_measure("from_en", "v(xh.en)", "v(dec)", half, window, f"{last:.9g}"),
            delay_measure("from_fire", "v(xh.fire)", "v(dec)", half, window, f"{last:.9g}"),
            f".meas tran decision find v(dec) at={last + READ_AT:.9g}",
            f".meas tran tapbefore  find v(xh.xdut.tap)  at={last + fire_delay - 2e-9:.9g}",
            f".meas tran refbefore  find v(xh.xdut.refi) at={last + fire_delay - 2e-9:.9g}",
            f".meas tran tapmax max v(xh.xdut.tap)  from={last + fire_delay:.9g} to={last + fire_delay + 20e-9:.9g}",
            f".meas tran tapmin min v(xh.xdut.tap)  from={last + fire_delay:.9g} to={last + fire_delay + 20e-9:.9g}",
            f".meas tran refmax max v(xh.xdut.refi) from={last + fire_delay:.9g} to={last + fire_delay + 20e-9:.9g}",
            f".meas tran refmin min v(xh.xdut.refi) from={last + fire_delay:.9g} to={last + fire_delay + 20e-9:.9g}",
        ]
        output = self.run(self.deck(rails, code, vdd, temp, fire_delay, False, measures), name)
        values = read_values(output, ["decision", "tapbefore", "refbefore", "tapmax", "tapmin", "refmax", "refmin"])
        decision = logic_level(values["decision"], vdd)
        step = {
            "tap": max(abs(values["tapmax"] - values["tapbefore"]), abs(values["tapmin"] - values["tapbefore"])),
            "refi": max(abs(values["refmax"] - values["refbefore"]), abs(values["refmin"] - values["refbefore"])),
        }
        if "from_en" not in values or "from_fire" not in values or values["from_en"] > SAMPLE_END:
            return None, None, decision, step
        return values["from_en"], values["from_fire"], decision, step

    def threshold(self, code=8, vdd=None, temp=None, centre=TARGET, steps=5, hys=False, widenings=4):
        trips = self.trips(code, vdd, temp, hys)
        return find_threshold(trips, centre - RAIL_WINDOW / 2, centre + RAIL_WINDOW / 2, steps, widenings)[0]


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def trim_code(untrimmed):
    return min(15, max(0, 8 - round((untrimmed - TARGET) / TRIM_STEP)))


def trim(sim):
    untrimmed = sim.threshold(8, 1.2, 27)
    code = trim_code(untrimmed)
    trimmed = sim.threshold(code, 1.2, 27)
    points = {(1.2, 27.0): trimmed}
    for vdd in (1.08, 1.2, 1.32):
        for temp in (-40.0, 27.0, 105.0):
            if (vdd, temp) not in points:
                points[(vdd, temp)] = sim.threshold(code, vdd, temp, centre=trimmed)
    (vdd, temp), error = worst_error(points, TARGET)
    print(f"untrimmed_v = {untrimmed:.5f}")
    print(f"code = {code}")
    for (point_vdd, point_temp), value in sorted(points.items()):
        label = f"{point_vdd:.2f}".replace(".", "v") + "_" + f"{point_temp:g}".replace("-", "m")
        print(f"thr_{label}c = {value:.5f}")
    print(f"worst_vdd = {vdd:g}")
    print(f"worst_temp = {temp:g}")
    print(f"transients = {sim.runs}")
    print(f"thr_err_mv = {1000 * error:.3f}")


def hyst(sim):
    untrimmed = sim.threshold(8)
    code = trim_code(untrimmed)
    falling = sim.threshold(code, centre=untrimmed + (code - 8) * TRIM_STEP)
    # The release is searched over 0.1 V +- 0.29 V around the falling threshold, so that a switch of the wrong
    # phase still gives a figure (a negative hysteresis) rather than a failed search.
    rising = sim.threshold(code, centre=falling + 0.1, hys=True, widenings=9)
    print(f"untrimmed_v = {untrimmed:.5f}")
    print(f"code = {code}")
    print(f"falling_v = {falling:.5f}")
    print(f"transients = {sim.runs}")
    print(f"release_v = {rising:.5f}")
    print(f"hyst_mv = {1000 * (rising - falling):.3f}")


def offset(sim):
    rail = sim.threshold(8, steps=6)
    print(f"trip_v = {rail:.5f}")
    print(f"transients = {sim.runs}")
    print(f"vos_mv = {1000 * (TAP_RATIO * rail - VREF):.3f}")


def decide(sim):
    rail = sim.threshold(8, steps=7)
    overdrive = TAP_OVERDRIVE / TAP_RATIO
    times, steps = {}, {}
    for side, sign in (("below", -1), ("above", 1)):
        _, after_fire, decision, step = sim.edge([rail - sign * 0.02, rail + sign * overdrive], name=f"decide_{side}")
        if after_fire is None or decision != (sign < 0):
            raise MeasureError(f"no correct decision at 1 mV tap overdrive {side} the trip point")
        times[side], steps[side] = after_fire, step
    print(f"trip_v = {rail:.5f}")
    for side in times:
        print(f"t_dec_{side}_ns = {1e9 * times[side]:.3f}")
        print(f"fire_step_tap_{side}_mv = {1000 * steps[side]['tap']:.3f}")
        print(f"fire_step_refi_{side}_mv = {1000 * steps[side]['refi']:.3f}")
    print(f"transients = {sim.runs}")
    print(f"t_dec_ns = {1e9 * max(times.values()):.3f}")


def wake(sim):
    rail = sim.threshold(8)
    cases = {"below": (rail + 0.010, rail - 0.010, True), "above": (rail - 0.010, rail + 0.010, False)}
    times = {}
    for side, (before, level, wanted) in cases.items():
        after_enable, _, decision, _ = sim.edge([before, level], name=f"wake_{side}")
        times[side] = after_enable if after_enable is not None and decision == wanted else float("inf")

    def wrong(delay):
        for side, (before, level, wanted) in cases.items():
            if sim.decisions([before, level], fire_delay=delay, name=f"fire_{side}")[1] != wanted:
                return True
        return False

    earliest, _ = find_threshold(wrong, 0.0, FIRE_DELAY, 5, widenings=0)
    print(f"trip_v = {rail:.5f}")
    for side, value in times.items():
        print(f"t_decide_{side}_ns = {1e9 * value:.3f}" if value != float("inf") else f"t_decide_{side}_ns = 1e9")
    print(f"fire_min_ns = {1e9 * earliest:.1f}")
    print(f"transients = {sim.runs}")
    worst = max(times.values())
    print(f"t_decide_ns = {1e9 * worst:.3f}" if worst != float("inf") else "t_decide_ns = 1e9")


BENCHES = {"trim": trim, "hyst": hyst, "offset": offset, "decide": decide, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        sim = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        BENCHES[arguments.bench](sim)
    except KeyError as error:
        print(f"samples.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, OSError) as error:
        print(f"samples.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
