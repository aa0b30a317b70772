"""Production screen and calibration of ramp_adc from a record of raw half counts.

The limits come from transistor runs of the whole converter and its blocks.

The test-mode conversions are taken at the default trim code and choose the code
for the normal-mode ones.

Test-mode slope, 84 to 135 counts per volt, and normal-mode slope, 670 to 1080
counts per volt. Normal-mode full scale (0 to 1.2 V) at the default code is 848
counts at ff_hot and 1234.5 at ss_cold, that is 707 to 1029 counts per volt. We
widen this by 5% for process and mismatch beyond the three corners, and the test
mode, with eight times the ramp current, gets the same window divided by 8. A
trimmed part lands near 880 counts per volt, so the normal-mode window only
catches gross faults. At 1080 counts per volt a 1.2 V conversion still ends well
inside the window of 1536 counts.

Test ratio, (S(0.8) - S(0.2)) / (S(0.5) - S(0.2)) with S the sum of the two half
counts, 1.88 to 2.12. This is the specification's limit. Each rise is divided by
its own applied span and the ratio scaled to the nominal spacing.

Comparator offset, -14 to +10 mV. The raw offset over 30 mismatch samples at tt
is -7.2 to +3.1 mV (mean +/- 3 sigma). The estimate from three test-mode
conversions can be off by up to half a count, 6.0 mV at the slowest test slope
allowed, so the span is widened by that much and rounded outward. A part outside
it is an outlier. The converter itself only fails near 0 V, once the offset
approaches the 20 mV by which the ramp starts below ground.

Normal slope against eight times the test slope, scaled from the default code to
the chosen one by the ramp capacitor, within 1% plus 2 counts on each of the two
differences of sums. The unit ratio I_test / (8 I_normal) - 1 is
-0.96% to +0.97% at 3 sigma over 30 mismatch samples, and a difference of two
sums is quantised to within 2 counts because each sum truncates twice.
"""

import argparse
import json
import os
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from tester import trim
from tester.record import HEADER, Conversion, TesterError, read_record

__all__ = ["HEADER", "Calibration", "Conversion", "TesterError", "calibrate", "choose_trim", "main",
           "read_record", "write_calibration"]

TEST_POINTS = (0.2, 0.5, 0.8)
CALIBRATION_POINTS = (0.1, 1.1)
# 0.501 V lies a hair more than 1 mV from 0.5 V in binary, so 1 nV is allowed for rounding
POINT_TOLERANCE_V = 0.001 + 1e-9

TEST_SLOPE_LIMITS = (84.0, 135.0)
NORMAL_SLOPE_LIMITS = (670.0, 1080.0)
RATIO_LIMITS = (1.88, 2.12)
OFFSET_LIMITS_MV = (-14.0, 10.0)
UNIT_RATIO_TOLERANCE = 0.01
SUM_QUANTISATION = 2


@dataclass(frozen=True)
class Calibration:
    trim_code: int
    sum_gain_v: float
    sum_zero: float
    test_slope: float
    test_ratio: float
    offset_counts: float
    offset_mv: float
    slope_error: float
    slope_tolerance: float

    def volts(self, total):
        return self.sum_gain_v * (total - self.sum_zero)


def _pick(conversions, mode, points, code, which):
    picked = {}
    for conversion in conversions:
        if conversion.mode != mode or conversion.trim != code:
            continue
        for point in points:
            if abs(conversion.input_v - point) <= POINT_TOLERANCE_V:
                if point in picked:
                    raise TesterError(
                        f"two {mode} conversions at {point} V at trim code {code}, "
                        f"lines {picked[point].line} and {conversion.line}")
                picked[point] = conversion

    for point in points:
        if point not in picked:
            raise TesterError(f"no {mode} conversion at {point} V at trim code {code}, {which}")
        conversion = picked[point]
        if conversion.clip_low or conversion.clip_high:
            raise TesterError(f"{mode} conversion at {point} V (line {conversion.line}) is clipped")
    return [picked[point] for point in points]


def _test_points(conversions):
    return _pick(conversions, "test", TEST_POINTS, trim.DEFAULT_CODE, "the default code")


def choose_trim(conversions):
    """Trim code for the normal-mode conversions, from the test-mode ones at the default code."""
    low, _, high = _test_points(conversions)
    return trim.choose_code(trim.full_scale_counts(low, high))


def _within(value, limits):
    return limits[0] <= value <= limits[1]


def calibrate(conversions):
    low, middle, high = _test_points(conversions)

    # Test-mode screen
    test_rise = high.total - low.total
    test_slope = test_rise / (2 * (high.input_v - low.input_v))
    if not _within(test_slope, TEST_SLOPE_LIMITS):
        raise TesterError(
            f"test-mode slope of {test_slope:.2f} counts/V lies outside "
            f"{TEST_SLOPE_LIMITS[0]:g} to {TEST_SLOPE_LIMITS[1]:g}")
    if middle.total <= low.total:
        raise TesterError(f"test-mode sum does not rise from 0.2 V ({low.total}) to 0.5 V ({middle.total})")

    # Each rise is taken per volt of its own applied span, then scaled to the nominal
    # spacing, because a 1 mV error in a 0.3 V span alone moves the ratio by 0.3%.
    nominal_spacing = (TEST_POINTS[2] - TEST_POINTS[0]) / (TEST_POINTS[1] - TEST_POINTS[0])
    test_ratio = (test_rise / (high.input_v - low.input_v)
                  / ((middle.total - low.total) / (middle.input_v - low.input_v)) * nominal_spacing)
    if not _within(test_ratio, RATIO_LIMITS):
        raise TesterError(f"test ratio of {test_ratio:.3f} lies outside {RATIO_LIMITS[0]} to {RATIO_LIMITS[1]}")

    # The second half is released half a clock late, so count_b reads half a count
    # high on average, and we remove that before taking the offset.
    offset_counts = sum(c.count_a - c.count_b + 0.5 for c in (low, middle, high)) / 6
    offset_mv = 1e3 * offset_counts / test_slope
    if not _within(offset_mv, OFFSET_LIMITS_MV):
        raise TesterError(
            f"comparator offset of {offset_mv:+.2f} mV lies outside "
            f"{OFFSET_LIMITS_MV[0]:g} to {OFFSET_LIMITS_MV[1]:+g} mV")

    # Trim, then the normal-mode conversions taken at the chosen code
    code = trim.choose_code(trim.full_scale_counts(low, high))
    first, second = _pick(conversions, "normal", CALIBRATION_POINTS, code,
                          "the code chosen from the test-mode conversions")

    # Normal-mode gain
    normal_rise = second.total - first.total
    normal_slope = normal_rise / (2 * (second.input_v - first.input_v))
    if not _within(normal_slope, NORMAL_SLOPE_LIMITS):
        raise TesterError(
            f"normal-mode slope of {normal_slope:.1f} counts/V lies outside "
            f"{NORMAL_SLOPE_LIMITS[0]:g} to {NORMAL_SLOPE_LIMITS[1]:g} counts/V "
            f"({1e3 / NORMAL_SLOPE_LIMITS[1]:.3f} to {1e3 / NORMAL_SLOPE_LIMITS[0]:.3f} mV per count)")
    expected_slope = trim.predicted_counts(8 * test_slope, code)
    slope_error = normal_slope / expected_slope - 1
    slope_tolerance = UNIT_RATIO_TOLERANCE + SUM_QUANTISATION / test_rise + SUM_QUANTISATION / normal_rise
    if abs(slope_error) > slope_tolerance:
        raise TesterError(
            f"normal-mode slope is {100 * slope_error:+.2f}% from eight times the test-mode slope "
            f"scaled to trim code {code}, allowed +/- {100 * slope_tolerance:.2f}%")

    # A sum lies at the centre of the input span that gives it, whatever the
    # comparator offset, so the zero comes straight from the sum at the lower point.
    sum_gain_v = 1 / (2 * normal_slope)
    sum_zero = first.total - first.input_v / sum_gain_v

    return Calibration(
        trim_code=code,
        sum_gain_v=sum_gain_v,
        sum_zero=sum_zero,
        test_slope=test_slope,
        test_ratio=test_ratio,
        offset_counts=offset_counts,
        offset_mv=offset_mv,
        slope_error=slope_error,
        slope_tolerance=slope_tolerance,
    )


def write_calibration(calibration, path):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="ascii") as output:
            json.dump(asdict(calibration), output, indent=2)
            output.write("\n")
            output.flush()
            os.fsync(output.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester", description="Screen and calibrate one ramp_adc part.")
    parser.add_argument("record", help="record of raw half counts")
    parser.add_argument("output", help="calibration file, written only when every screen passes")
    arguments = parser.parse_args(argv)

    # Drop an earlier calibration first, so that a failing part never leaves one behind.
    output = Path(arguments.output)
    try:
        output.unlink(missing_ok=True)
        calibration = calibrate(read_record(arguments.record))
        write_calibration(calibration, output)
    except (TesterError, OSError) as error:
        print(f"FAIL {arguments.record}: {error}", file=sys.stderr)
        return 1

    print(f"PASS {arguments.record}: trim code {calibration.trim_code}, "
          f"{1e3 * calibration.sum_gain_v:.5f} mV per count of the sum, "
          f"sum {calibration.sum_zero:.2f} at 0 V, test ratio {calibration.test_ratio:.3f}, "
          f"offset {calibration.offset_mv:+.2f} mV, slope error {100 * calibration.slope_error:+.2f}%")
    return 0
