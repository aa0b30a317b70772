"""Slope trim code of ramp_adc from two conversions at the default code, in either mode."""

import math

from tester.record import TRIM_CODES, Conversion, TesterError

DEFAULT_CODE = 24
CODES = TRIM_CODES

# The ramp capacitor is 0.16 pF x (101 + code), 20 pF at the default code, and the
# counts over a fixed input span scale with it.
CAPACITANCE_BASE = 101
DEFAULT_UNITS = CAPACITANCE_BASE + DEFAULT_CODE

FULL_SCALE_V = 1.2

# Test mode steers eight units onto the ramp against one in normal mode
MODE_SCALE = {"normal": 1, "test": 8}
TARGET_WINDOW = (1024.0, 1088.0)
TARGET_COUNTS = 1056.0

# A difference of two sums is quantised to within 2 counts. At 0.6 V apart that moves
# the full scale by at most 2 counts, a quarter of one trim step near the target. The
# tester's points at 0.2 and 0.8 V may each be 1 mV off, so 0.598 V is accepted.
MIN_SPAN_V = 0.598


def _usable(conversion, name):
    if not isinstance(conversion, Conversion):
        raise TesterError(f"{name} conversion is missing")
    if conversion.mode not in MODE_SCALE:
        raise TesterError(f"{name} conversion (line {conversion.line}) is in an unknown mode, {conversion.mode}")
    if conversion.clip_low or conversion.clip_high:
        raise TesterError(f"{name} conversion at {conversion.input_v:g} V (line {conversion.line}) is clipped")


def full_scale_counts(zero, full):
    _usable(zero, "zero")
    _usable(full, "full-scale")
    if zero.mode != full.mode:
        raise TesterError(f"zero conversion is in {zero.mode} mode and full-scale conversion in {full.mode} mode")

    span = full.input_v - zero.input_v
    if span < MIN_SPAN_V:
        raise TesterError(
            f"inputs of {zero.input_v:g} V and {full.input_v:g} V must rise by at least {MIN_SPAN_V:g} V")
    rise = full.total - zero.total
    if rise <= 0:
        raise TesterError(f"sum does not rise from {zero.input_v:g} V ({zero.total}) to {full.input_v:g} V ({full.total})")

    # Each sum holds both halves, so half the difference is in counts of one half. A
    # test-mode reading is scaled to normal-mode counts, so its sum quantisation weighs
    # eight times as much.
    return rise / 2 * FULL_SCALE_V / span * MODE_SCALE[full.mode]


def predicted_counts(counts_default, code):
    if code not in CODES:
        raise TesterError(f"trim code {code} lies outside {CODES[0]} to {CODES[-1]}")
    return counts_default * (CAPACITANCE_BASE + code) / DEFAULT_UNITS


def choose_code(counts_default):
    if not math.isfinite(counts_default) or counts_default <= 0:
        raise TesterError(f"full scale of {counts_default} counts at the default code is not a positive number")

    # The prediction rises with the code, so the code nearest the target is inside
    # the window whenever any code is.
    code = min(CODES, key=lambda trial: (abs(predicted_counts(counts_default, trial) - TARGET_COUNTS), trial))
    counts = predicted_counts(counts_default, code)
    if not TARGET_WINDOW[0] <= counts <= TARGET_WINDOW[1]:
        raise TesterError(
            f"full scale of {counts_default:.1f} counts at the default code is out of range: "
            f"the nearest code, {code}, gives {counts:.1f} counts, outside "
            f"{TARGET_WINDOW[0]:g} to {TARGET_WINDOW[1]:g}")
    return code
