# ------------------------------------------------------------------------------
# rousemon_model.py  trip-point model of the brown-out monitor
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

TARGET = 2.90
TRIM_RANGE = 0.120
CODES = 16
MIDDLE_CODE = 8


class ModelError(ValueError):
    """Block figures that the model cannot use."""


@dataclass(frozen=True)
class Settling:
    """A node off its settled value by `error` (relative) at `after`, decaying with time constant `tau`."""
    error: float
    after: float
    tau: float

    def left_at(self, time):
        return self.error * math.exp(-(time - self.after) / self.tau)


@dataclass(frozen=True)
class Device:
    """Kit mismatch of one device and its operating point in the comparator."""
    sigma_vt: float       # threshold, V
    sigma_beta: float     # current factor, relative
    gm_over_id: float     # 1/V


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, as the model bench measures them."""
    ratios: tuple         # settled V(TAP) / V(rail) at each code, flag low
    ratios_hys: tuple     # the same with the hysteresis switch closed
    refi: float           # settled V(REFI), V
    tap: Settling         # V(TAP) short of settled, times from EN
    ref: Settling         # V(REFI) above settled after the kick at EN, times from EN
    fire: float           # EN to FIRE, s
    offset: float         # comparator offset at the tap, V
    pair: Device
    load: Device
    bulk_gain: float      # (gm + gmb) / gm of the input pair
    latch_level: float    # outputs at the balanced point, V
    noise: float          # tap-referred rms, V (estimate)

    def __post_init__(self):
        if len(self.ratios) != CODES or len(self.ratios_hys) != CODES:
            raise ModelError(f"the divider needs {CODES} ratios with and without hysteresis")
        for name, value in (("ratio", min(self.ratios + self.ratios_hys)), ("REFI", self.refi),
                            ("tap time constant", self.tap.tau), ("reference time constant", self.ref.tau),
                            ("FIRE", self.fire), ("bulk gain", self.bulk_gain),
                            ("latch level", self.latch_level)):
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, not {value}")
        for name, value in (("offset", self.offset), ("noise", self.noise)):
            if not math.isfinite(value):
                raise ModelError(f"{name} must be finite, not {value}")


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------
def tap_at_fire(blocks, ratio):
    """r * s_tap: the tap's share of the rail at FIRE."""
    return ratio * (1.0 - blocks.tap.left_at(blocks.fire))


def refi_at_fire(blocks):
    return blocks.refi * (1.0 + blocks.ref.left_at(blocks.fire))


def falling_threshold(blocks, code):
    """V_fall from r(code) s_tap V_fall = V_REFI s_ref + V_os, the comparator's balance at FIRE."""
    return (refi_at_fire(blocks) + blocks.offset) / tap_at_fire(blocks, blocks.ratios[check_code(code)])


def rising_threshold(blocks, code):
    """The same with the hysteresis switch closed, which releases the flag."""
    return (refi_at_fire(blocks) + blocks.offset) / tap_at_fire(blocks, blocks.ratios_hys[check_code(code)])


def trim_step(blocks, code=MIDDLE_CODE):
    """Rail threshold moved by one code about `code`."""
    return 0.5 * (falling_threshold(blocks, code + 1) - falling_threshold(blocks, code - 1))


def trim_code(blocks, target=TARGET):
    """The code whose falling threshold lies nearest the target; the lower code wins a tie."""
    return min(range(CODES), key=lambda code: (abs(falling_threshold(blocks, code) - target), code))


def check_code(code):
    if not 0 <= code < CODES:
        raise ModelError(f"trim code {code} is outside 0 to {CODES - 1}")
    return code


# ------------------------------------------------------------------------------
# spread
# ------------------------------------------------------------------------------
def device_offset(device):
    """Gate-referred sigma of one device's threshold and current factor."""
    return math.hypot(device.sigma_vt, device.sigma_beta / device.gm_over_id)


def integration_gain(blocks):
    """Output difference over input difference when the load pair starts to regenerate.

    The input pair charges the outputs from 0 V to the latch level with a
    current whose difference is (gm + gmb) times the input difference.
    """
    return blocks.pair.gm_over_id * blocks.bulk_gain * blocks.latch_level


def mismatch_sigma(blocks):
    """Tap-referred offset sigma of the comparator: both input devices and both load devices."""
    pair = math.sqrt(2.0) * device_offset(blocks.pair) / blocks.bulk_gain
    load = math.sqrt(2.0) * device_offset(blocks.load) / integration_gain(blocks)
    return math.hypot(pair, load)


def tap_sigma(blocks):
    return math.hypot(mismatch_sigma(blocks), blocks.noise)


def rail_sigma(blocks, code):
    return tap_sigma(blocks) / tap_at_fire(blocks, blocks.ratios[check_code(code)])


# ------------------------------------------------------------------------------
# summary
# ------------------------------------------------------------------------------
def predict(blocks):
    """Figures of the model at one corner, in volts."""
    code = trim_code(blocks)
    falling = falling_threshold(blocks, code)
    return {
        "untrimmed_v": falling_threshold(blocks, MIDDLE_CODE),
        "code": code,
        "trimmed_v": falling,
        "release_v": rising_threshold(blocks, code),
        "hyst_v": rising_threshold(blocks, code) - falling,
        "step_v": trim_step(blocks),
        "sigma_tap_v": tap_sigma(blocks),
        "sigma_mismatch_v": mismatch_sigma(blocks),
        "sigma_rail_v": rail_sigma(blocks, MIDDLE_CODE),
        "three_sigma_rail_v": 3.0 * rail_sigma(blocks, MIDDLE_CODE),
    }
