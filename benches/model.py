#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block figures, model predictions and the transistors
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import MeasureError, halve_threshold, logic_level, read_values  # noqa: E402
from rousemon_model import CODES, MIDDLE_CODE, Blocks, Device, ModelError, Settling, predict  # noqa: E402
from runner import ROOT, Session, compose, run_batch  # noqa: E402
from samples import DECK as SAMPLE_DECK, VREF, Simulator, code_bits  # noqa: E402
from timing import FIRE, READ  # noqa: E402

BENCHES = ROOT / "benches"
COMPARATOR = ROOT / "circuit" / "rm_comparator.spice"
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# ------------------------------------------------------------------------------
# bench times, as in the decks
# ------------------------------------------------------------------------------
EN = 2e-6                   # model_core.sp and model_comparator.sp
SETTLED = EN + 6e-6
TAP_READS = (0.5e-6, 1.0e-6)
VSTEP = 8.5e-6
REF_READS = (0.1e-6, 0.3e-6)
STOP = 10e-6
LARGEST_STEP = 50e-9

# ------------------------------------------------------------------------------
# search settings
# ------------------------------------------------------------------------------
OFFSET_SPAN = 0.016         # tap search either side of VREF
OFFSET_RESOLUTION = 0.1e-3
OVERDRIVE = 1e-3            # decision time for the noise bandwidth
TRANSISTOR_WINDOW = 0.032   # rail, about the model's untrimmed threshold
TRANSISTOR_STEPS = 6        # 0.5 mV
CORNER_OF_AGREEMENT = "typ"


# ------------------------------------------------------------------------------
# divider and reference
# ------------------------------------------------------------------------------
def core_transient(session, temp, hys):
    """Tap voltages, REFI and string current settled, the tap's approach and the reference's step."""
    taps = [f"t{code}" for code in range(CODES)]
    measures = [f"meas tran set_{node} find v(xh.xdut.{node}) at={SETTLED:.9g}" for node in taps + ["tap", "refi"]]
    measures += [f"meas tran set_rail find v(vrail) at={SETTLED:.9g}",
                 f"meas tran set_top find v(xh.xdut.xdiv.top) at={SETTLED:.9g}",
                 f"meas tran set_current find i(vrail) at={SETTLED:.9g}"]
    measures += [f"meas tran tap_{index} find v(xh.xdut.tap) at={EN + time:.9g}" for index, time in enumerate(TAP_READS)]
    measures += [f"meas tran refi_{index} find v(xh.xdut.refi) at={EN + time:.9g}"
                 for index, time in enumerate(TAP_READS)]
    measures += [f"meas tran step_{index} find v(xh.xdut.refi) at={VSTEP + time:.9g}"
                 for index, time in enumerate(REF_READS)]
    measures += [f"meas tran step_end find v(xh.xdut.refi) at={STOP - 1e-9:.9g}"]
    settings = {"hys": int(hys), **code_bits(MIDDLE_CODE)}
    output = session.transient(settings, STOP, LARGEST_STEP, measures, temp)
    names = [f"set_{node}" for node in taps + ["tap", "refi", "rail", "top", "current"]]
    names += ["tap_0", "tap_1", "refi_0", "refi_1", "step_0", "step_1", "step_end"]
    return read_values(output, names)


def time_constant(first, second, spacing):
    """tau of an exponential whose distance from its end falls from first to second over spacing."""
    if not first > second > 0:
        raise MeasureError(f"no exponential approach: {first:.4g} then {second:.4g}")
    return spacing / math.log(first / second)


def divider_figures(values, values_hys):
    rail = values["set_rail"]
    mux = values["set_tap"] - values["set_t8"]
    ratios = tuple((values[f"set_t{code}"] + mux) / rail for code in range(CODES))
    ratios_hys = tuple((values_hys[f"set_t{code}"] + values_hys["set_tap"] - values_hys["set_t8"]) / rail
                       for code in range(CODES))
    settled = values["set_tap"]
    errors = [(settled - values[f"tap_{index}"]) / settled for index in range(2)]
    tap = Settling(errors[0], TAP_READS[0], time_constant(*errors, TAP_READS[1] - TAP_READS[0]))

    # string's Thevenin resistance at the tap, from its current and the tap's share of TOP
    string = values["set_top"] / -values["set_current"]
    share = values["set_t8"] / values["set_top"]
    resistance = string * share * (1.0 - share)

    # reference: the kick at EN decays with the time constant of the 10 mV step
    end = values["step_end"]
    ref_tau = time_constant(end - values["step_0"], end - values["step_1"], REF_READS[1] - REF_READS[0])
    refi = values["set_refi"]
    ref = Settling((values["refi_0"] - refi) / refi, TAP_READS[0], ref_tau)
    return ratios, ratios_hys, refi, tap, ref, resistance


# ------------------------------------------------------------------------------
# comparator
# ------------------------------------------------------------------------------
def comparator_offset(session, vdd, temp):
    """Tap voltage less VREF at which DEC changes, between two divider replicas, and the time from FIRE to
    the winning output 1 mV below it."""
    read = f"meas tran step_dec find v(dec) at={EN + READ:.9g}"

    def trips(vtap):
        output = session.transient({"vtap": vtap}, EN + READ + 10e-9, LARGEST_STEP, [read], temp)
        return logic_level(read_values(output, ["step_dec"])["step_dec"], vdd)

    vtap, _ = halve_threshold(trips, VREF - OFFSET_SPAN, VREF + OFFSET_SPAN, OFFSET_RESOLUTION)
    if abs(vtap - VREF) > OFFSET_SPAN - OFFSET_RESOLUTION:
        raise MeasureError(f"no comparator decision change within {1000 * OFFSET_SPAN:g} mV of VREF")
    # DEC can power up high, so the delay runs to the winning output, ON, which reset holds low until FIRE.
    half = f"{0.5 * vdd:g}"
    delay = (f"meas tran step_delay trig v(fire) val={half} rise=1 td={EN:.9g} "
             f"targ v(on) val={half} rise=1 td={EN + FIRE - 1e-9:.9g}")
    output = session.transient({"vtap": vtap - OVERDRIVE}, EN + READ + 10e-9, LARGEST_STEP, [delay], temp)
    return vtap - VREF, read_values(output, ["step_delay"])["step_delay"]


def noise_figures(folder, header, netlist, bandwidth):
    text = compose(BENCHES / "model_noise.sp", header, netlist, [f".param bw = {bandwidth:.6g}"])
    output, _ = run_batch([text], folder, "model_noise")
    return read_values(output, ["inoise_total", "tail_v", "latch_v", "latch_off_v"])


def device_sizes(path=COMPARATOR):
    """(w, l, ng) of the input device XM1 and the load device XM3 of the comparator's schematic."""
    text = Path(path).read_text()
    sizes = {}
    for name in ("XM1", "XM3"):
        match = re.search(rf"^{name}\s+.*$", text, re.M)
        if not match:
            raise MeasureError(f"{path} has no device {name}")
        words = dict(re.findall(r"(\w+)=(\S+)", match[0].split("$")[0]))
        try:
            sizes[name] = (words["w"], words["l"], words.get("ng", "1"))
        except KeyError as missing:
            raise MeasureError(f"{path}: {name} has no {missing.args[0]}") from None
    return sizes["XM1"], sizes["XM3"]


def spice_value(text):
    exponents = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3}
    try:
        if text[-1].lower() in exponents:
            return float(f"{text[:-1]}e{exponents[text[-1].lower()]}")
        return float(text)
    except (ValueError, IndexError):
        raise MeasureError(f"'{text}' is no SPICE number") from None


def kit_mismatch(path):
    """delvto and factuo constants of the kit's LV devices (V um, um)."""
    text = Path(path).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise MeasureError(f"{path} gives no sg13g2_lv_{kind}_{name}_mm")
            found[(kind, name)] = spice_value(match[1])
    return found


def device_figures(folder, header, netlist, tail, outputs, mismatch):
    """Device mismatch, gm/Id of the input and load devices, and the input pair's bulk gain."""
    (w_in, l_in, ng_in), (w_load, l_load, ng_load) = device_sizes()
    params = (f".param w_in = {w_in} l_in = {l_in} ng_in = {ng_in} w_load = {w_load} l_load = {l_load} "
              f"ng_load = {ng_load} vtail = {tail:.6g} vout = {outputs:.6g}")
    output, _ = run_batch([compose(BENCHES / "model_devices.sp", header, netlist, [params])], folder, "model_devices")
    current = read_values(output, ["ip0", "ip1", "ip2", "in0", "in1"])
    step = 1e-3
    pair_gm = (current["ip0"] - current["ip2"]) / step
    pair_both = (current["ip0"] - current["ip1"]) / step
    load_gm = (current["in1"] - current["in0"]) / step
    if not (pair_gm > 0 and pair_both > 0 and load_gm > 0):
        raise MeasureError("a device's current does not rise with its drive")

    def device(kind, width, length, gm, drain):
        root_area = math.sqrt(spice_value(width) * spice_value(length) * 1e12)
        return Device(mismatch[(kind, "delvto")] / root_area, mismatch[(kind, "factuo")] / root_area, gm / drain)

    pair = device("pmos", w_in, l_in, pair_gm, current["ip0"])
    load = device("nmos", w_load, l_load, load_gm, current["in0"])
    return pair, load, pair_both / pair_gm


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    sessions = []
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
        mismatch = kit_mismatch(Path(os.environ["PDK_ROOT"], KIT_MISMATCH))

        # divider and reference
        core = Session(compose(BENCHES / "model_core.sp", header, netlist), folder, "model_core")
        sessions.append(core)
        low = core_transient(core, temp, hys=False)
        high = core_transient(core, temp, hys=True)
        ratios, ratios_hys, refi, tap, ref, resistance = divider_figures(low, high)

        # comparator
        comparator = Session(compose(BENCHES / "model_comparator.sp", header, netlist), folder, "model_comparator")
        sessions.append(comparator)
        offset, decision = comparator_offset(comparator, vdd, temp)
        bandwidth = 1.0 / (2.0 * decision)
        noise = noise_figures(folder, header, netlist, bandwidth)
        if abs(noise["latch_off_v"]) > 1e-3:
            raise MeasureError(f"the comparator's DC point is not balanced: outputs {noise['latch_off_v']:.4f} V apart")
        pair, load, bulk_gain = device_figures(folder, header, netlist, noise["tail_v"], noise["latch_v"],
                                               mismatch)

        blocks = Blocks(ratios=ratios, ratios_hys=ratios_hys, refi=refi, tap=tap, ref=ref, fire=FIRE,
                        offset=offset, pair=pair, load=load, bulk_gain=bulk_gain, latch_level=noise["latch_v"],
                        noise=noise["inoise_total"])
        figures = predict(blocks)

        # block figures
        print(f"ratio_8 = {ratios[MIDDLE_CODE]:.6f}")
        print(f"ratio_hys_8 = {ratios_hys[MIDDLE_CODE]:.6f}")
        print(f"refi_v = {refi:.6f}")
        print(f"r_tap_kohm = {resistance / 1e3:.1f}")
        print(f"tau_tap_ns = {1e9 * tap.tau:.1f}")
        print(f"c_tap_ff = {1e15 * tap.tau / resistance:.1f}")
        print(f"tau_ref_ns = {1e9 * ref.tau:.1f}")
        print(f"tap_left_uv = {1e6 * refi * tap.left_at(FIRE):.3f}")
        print(f"ref_left_uv = {1e6 * refi * ref.left_at(FIRE):.3f}")
        print(f"vos_mv = {1000 * offset:.3f}")
        print(f"t_dec_ns = {1e9 * decision:.3f}")
        print(f"noise_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"noise_uv = {1e6 * noise['inoise_total']:.2f}")
        print(f"bulk_gain = {bulk_gain:.4f}")
        print(f"latch_level_v = {noise['latch_v']:.4f}")

        # model
        print(f"untrimmed_v = {figures['untrimmed_v']:.5f}")
        print(f"code = {figures['code']}")
        print(f"trimmed_v = {figures['trimmed_v']:.5f}")
        print(f"release_v = {figures['release_v']:.5f}")
        print(f"hyst_mv = {1000 * figures['hyst_v']:.3f}")
        print(f"step_mv = {1000 * figures['step_v']:.3f}")
        print(f"sigma_mismatch_mv = {1000 * figures['sigma_mismatch_v']:.3f}")
        print(f"sigma_tap_mv = {1000 * figures['sigma_tap_v']:.3f}")
        print(f"sigma_rail_mv = {1000 * figures['sigma_rail_v']:.3f}")
        print(f"three_sigma_rail_mv = {1000 * figures['three_sigma_rail_v']:.3f}")
        sys.stdout.flush()

        # transistors, at the corner of the agreement row alone
        if corner == CORNER_OF_AGREEMENT:
            text = compose(SAMPLE_DECK, header, netlist)
            sample = Session(text, folder, "model_sample")
            sessions.append(sample)
            # The window is centred on the model's prediction, and moves by its own width where both its
            # ends agree, so a prediction far off costs transients but never a wrong figure.
            simulator = Simulator(sample, vdd, temp)
            transistors = simulator.threshold(MIDDLE_CODE, centre=figures["untrimmed_v"], window=TRANSISTOR_WINDOW,
                                              steps=TRANSISTOR_STEPS)
            print(f"transistor_v = {transistors:.5f}")
            print(f"agree_mv = {1000 * abs(figures['untrimmed_v'] - transistors):.3f}")
        print(f"attempts = {max(session.attempts for session in sessions)}")
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, ModelError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
