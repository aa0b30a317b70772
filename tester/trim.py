"""Slope trim code of one part from its conversions at the default code (draft)."""

from .procedure import TesterError

DEFAULT_CODE = 24
CODES = range(64)
BASE_UNITS = 101
WINDOW = (1024, 1088)
TARGET = 1056
TEST_RATIO = 8
FULL_SCALE_V = 1.2


def full_scale_counts(low, high):
    scale = TEST_RATIO if low.mode == "test" else 1
    return (high.total - low.total) / 2 * FULL_SCALE_V / (high.input_v - low.input_v) * scale


def predicted_counts(counts_default, code):
    return counts_default * (BASE_UNITS + code) / (BASE_UNITS + DEFAULT_CODE)


def choose_code(counts_default):
    code = min(CODES, key=lambda c: abs(predicted_counts(counts_default, c) - TARGET))
    if not WINDOW[0] <= predicted_counts(counts_default, code) <= WINDOW[1]:
        raise TesterError("out of range")
    return code
