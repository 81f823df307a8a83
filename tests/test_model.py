# ------------------------------------------------------------------------------
# test_model.py  trip-point model and the model bench's readers
# ------------------------------------------------------------------------------
import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model as bench  # noqa: E402
import rousemon_model as rm  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.001375       # tap ratio of one trim step


def blocks(**changes):
    ratios = tuple(0.2414 - (code - 8) * STEP for code in range(16))
    figures = dict(
        ratios=ratios,
        ratios_hys=tuple(ratio * 0.9667 for ratio in ratios),
        refi=0.7,
        tap=rm.Settling(0.0, 0.5e-6, 100e-9),
        ref=rm.Settling(0.0, 0.5e-6, 100e-9),
        fire=2.5e-6,
        offset=0.0,
        pair=rm.Device(1e-3, 0.0, 20.0),
        load=rm.Device(0.0, 0.0, 10.0),
        bulk_gain=1.0,
        latch_level=0.4,
        noise=0.0,
    )
    figures.update(changes)
    return rm.Blocks(**figures)


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------
def test_threshold_is_reference_over_ratio():
    assert rm.falling_threshold(blocks(), 8) == pytest.approx(0.7 / 0.2414, abs=1e-6)


def test_positive_offset_raises_the_falling_threshold():
    assert rm.falling_threshold(blocks(offset=1e-3), 8) == pytest.approx(0.701 / 0.2414, abs=1e-6)


def test_higher_code_raises_the_threshold_by_one_step():
    model = blocks()
    step = rm.falling_threshold(model, 9) - rm.falling_threshold(model, 8)
    assert step == pytest.approx(0.7 / (0.2414 - STEP) - 0.7 / 0.2414, abs=1e-9)
    assert rm.trim_step(model) == pytest.approx(0.7 * STEP / 0.2414 ** 2, rel=0.01)


def test_unsettled_tap_raises_the_threshold():
    # 1% short 2 us before FIRE with a 2 us time constant leaves 1/e of it
    model = blocks(tap=rm.Settling(0.01, 0.5e-6, 2e-6))
    assert rm.falling_threshold(model, 8) == pytest.approx(0.7 / (0.2414 * (1 - 0.01 / math.e)), abs=1e-6)


def test_reference_still_high_at_fire_raises_the_threshold():
    model = blocks(ref=rm.Settling(0.01, 0.5e-6, 2e-6))
    assert rm.falling_threshold(model, 8) == pytest.approx(0.7 * (1 + 0.01 / math.e) / 0.2414, abs=1e-6)


def test_release_is_above_the_falling_threshold():
    model = blocks()
    assert rm.rising_threshold(model, 8) - rm.falling_threshold(model, 8) == pytest.approx(
        0.7 / (0.2414 * 0.9667) - 0.7 / 0.2414, abs=1e-9)


def test_trim_code_moves_towards_the_target_either_way():
    # 0.2414 at code 8 puts the threshold 0.25 mV low; moving the ratios by two steps
    # either way moves the code by two the other way
    assert rm.trim_code(blocks()) == 8
    high = tuple(ratio + 2 * STEP for ratio in blocks().ratios)
    low = tuple(ratio - 2 * STEP for ratio in blocks().ratios)
    assert rm.trim_code(blocks(ratios=high)) == 10
    assert rm.trim_code(blocks(ratios=low)) == 6


def test_trim_code_takes_the_nearer_code_in_either_order():
    ratios = [0.25] * 16
    ratios[3] = 0.7 / 2.905
    ratios[5] = 0.7 / 2.89
    assert rm.trim_code(blocks(ratios=tuple(ratios))) == 3
    ratios[3], ratios[5] = ratios[5], ratios[3]
    assert rm.trim_code(blocks(ratios=tuple(ratios))) == 5


def test_trim_code_takes_the_lower_code_on_a_tie():
    ratios = [0.25] * 16
    ratios[3] = ratios[5] = 0.7 / 2.9
    assert rm.trim_code(blocks(ratios=tuple(ratios))) == 3


# ------------------------------------------------------------------------------
# spread
# ------------------------------------------------------------------------------
def test_pair_mismatch_adds_two_devices_over_the_bulk_gain():
    assert rm.mismatch_sigma(blocks()) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)
    assert rm.mismatch_sigma(blocks(bulk_gain=2.0)) == pytest.approx(math.sqrt(2) * 0.5e-3, rel=1e-9)


def test_load_mismatch_divides_by_the_integration_gain():
    # gm/Id 20 and bulk gain 1 charge the outputs to 0.4 V with a gain of 8
    model = blocks(pair=rm.Device(0.0, 0.0, 20.0), load=rm.Device(8e-3, 0.0, 10.0))
    assert rm.mismatch_sigma(model) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


def test_current_factor_counts_through_gm_over_id():
    model = blocks(pair=rm.Device(0.0, 0.02, 20.0))
    assert rm.mismatch_sigma(model) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


def test_noise_adds_in_power_and_rail_divides_by_the_ratio():
    model = blocks(pair=rm.Device(3e-3 / math.sqrt(2), 0.0, 20.0), noise=4e-3)
    assert rm.tap_sigma(model) == pytest.approx(5e-3, rel=1e-9)
    assert rm.rail_sigma(model, 8) == pytest.approx(5e-3 / 0.2414, rel=1e-9)


def test_predict_gives_every_figure():
    figures = rm.predict(blocks())
    assert figures["code"] == 8
    assert figures["three_sigma_rail_v"] == pytest.approx(3 * figures["sigma_rail_v"])
    assert figures["hyst_v"] > 0


# ------------------------------------------------------------------------------
# inputs the model refuses
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    {"ratios": tuple([0.24] * 15)},
    {"ratios_hys": tuple([0.24] * 17)},
    {"refi": float("nan")},
    {"offset": float("inf")},
    {"tap": rm.Settling(0.0, 0.5e-6, -1e-9)},
    {"bulk_gain": 0.0},
    {"latch_level": -0.4},
])
def test_bad_block_figures_fail(changes):
    with pytest.raises(rm.ModelError):
        blocks(**changes)


def test_code_outside_the_trim_fails():
    with pytest.raises(rm.ModelError):
        rm.falling_threshold(blocks(), 16)


# ------------------------------------------------------------------------------
# model bench readers
# ------------------------------------------------------------------------------
def test_time_constant_of_a_known_exponential():
    assert bench.time_constant(1e-3, 1e-3 * math.exp(-2), 200e-9) == pytest.approx(100e-9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (1e-3, 0.0), (1e-3, -1e-4)])
def test_time_constant_of_no_decay_fails(first, second):
    with pytest.raises(MeasureError):
        bench.time_constant(first, second, 200e-9)


def core_values(tap_shift=0.0):
    values = {f"set_t{code}": 0.7 - (code - 8) * 4e-3 for code in range(16)}
    tap = 0.7 + tap_shift
    values.update(set_tap=tap, set_refi=0.7, set_rail=2.9, set_top=2.9, set_current=-0.6e-6,
                  tap_0=tap * 0.9, tap_1=tap * (1 - 0.1 * math.exp(-5)), refi_0=0.707, refi_1=0.7,
                  step_0=0.71 - 0.01 * math.exp(-1), step_1=0.71 - 0.01 * math.exp(-3), step_end=0.71)
    return values


def test_divider_figures_of_a_known_string():
    ratios, ratios_hys, refi, tap, ref, resistance = bench.divider_figures(core_values(), core_values())
    assert ratios[8] == pytest.approx(0.7 / 2.9, rel=1e-9)
    assert ratios[9] < ratios[8] < ratios[7]
    assert tap.error == pytest.approx(0.1, rel=1e-9)
    assert tap.tau == pytest.approx(0.5e-6 / 5, rel=1e-9)
    assert ref.tau == pytest.approx(0.2e-6 / 2, rel=1e-9)
    assert ref.error == pytest.approx(0.01, rel=1e-9)
    # 2.9 V over 0.6 uA, tap at 0.7 / 2.9 of it
    share = 0.7 / 2.9
    assert resistance == pytest.approx(2.9 / 0.6e-6 * share * (1 - share), rel=1e-9)


def test_mux_drop_moves_every_ratio():
    ratios, *_ = bench.divider_figures(core_values(tap_shift=-1e-3), core_values())
    assert ratios[8] == pytest.approx(0.699 / 2.9, rel=1e-9)
    assert ratios[0] == pytest.approx((0.732 - 1e-3) / 2.9, rel=1e-9)


def test_device_sizes_of_the_comparator():
    (w_in, l_in, ng_in), (w_load, l_load, _) = bench.device_sizes()
    assert (bench.spice_value(w_in), bench.spice_value(l_in)) == (pytest.approx(8e-6), pytest.approx(0.3e-6))
    assert ng_in == "4"
    assert (bench.spice_value(w_load), bench.spice_value(l_load)) == (pytest.approx(1e-6), pytest.approx(0.5e-6))


def test_device_sizes_of_a_garbled_schematic_fail(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text("XM1 ON INP TAIL INP sg13_lv_pmos l=0.3u\nXM3 ON OP VSS VSS sg13_lv_nmos w=1u l=0.5u\n")
    with pytest.raises(MeasureError):
        bench.device_sizes(path)
    path.write_text("XM3 ON OP VSS VSS sg13_lv_nmos w=1u l=0.5u\n")
    with pytest.raises(MeasureError):
        bench.device_sizes(path)


def test_kit_mismatch_reads_its_constants():
    found = bench.kit_mismatch(CASES / "model_mismatch.lib")
    assert found[("pmos", "delvto")] == pytest.approx(0.0022)
    assert found[("nmos", "factuo")] == pytest.approx(0.005)


def test_kit_mismatch_without_a_constant_fails():
    with pytest.raises(MeasureError):
        bench.kit_mismatch(CASES / "model_mismatch_garbled.lib")


@pytest.mark.parametrize("text, value", [("8u", 8e-6), ("0.3u", 0.3e-6), ("4", 4.0), ("2.5n", 2.5e-9)])
def test_spice_values(text, value):
    assert bench.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "8x", "eight"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(MeasureError):
        bench.spice_value(text)


def test_blocks_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        blocks().offset = 1.0
