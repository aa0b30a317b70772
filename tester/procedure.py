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
sums is quantised to within 2 counts because each sum truncates twice. The normal
difference is taken between the means of the four sums at each calibration point.

Calibration points, four at each of 0.1 and 1.1 V, 0.285 mV apart. The trim lands a
part at 1024 to 1088 counts over 1.2 V, an LSB of 1.103 to 1.172 mV, and 0.285 mV is
a quarter of 1.14 mV, the middle of that span. The mean of four sums a quarter LSB
apart lies within an eighth of an LSB of the true mean level at any offset, where a
single sum can be off by half an LSB, and within 0.14 LSB over the span of the trim.
A step may be off by 25%, which still holds the mean within 0.22 LSB. These bounds
are for an ideal quantiser, worst over the phase of the inputs and the offset.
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
DITHER_COUNT = 4
DITHER_STEP_V = 0.285e-3
DITHER_STEP_TOLERANCE = 0.25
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


def _dither_group(conversions, point, code, which):
    """The four normal-mode conversions of one calibration point, in order of input."""
    span = (DITHER_COUNT - 1) * DITHER_STEP_V
    group = sorted(
        (conversion for conversion in conversions
         if conversion.mode == "normal" and conversion.trim == code
         and point - POINT_TOLERANCE_V <= conversion.input_v <= point + span + POINT_TOLERANCE_V),
        key=lambda conversion: (conversion.input_v, conversion.line))
    step_mv = 1e3 * DITHER_STEP_V
    name = f"{point} V + k x {step_mv:g} mV at trim code {code}"

    # Duplicates first, because a duplicate beside a missing point still makes four
    for before, after in zip(group, group[1:]):
        if after.input_v - before.input_v < DITHER_STEP_V / 2:
            raise TesterError(
                f"two normal conversions at the same point of {name}: {before.input_v:.9g} V "
                f"(line {before.line}) and {after.input_v:.9g} V (line {after.line}) lie less than "
                f"half a step apart")

    if not group:
        raise TesterError(f"no normal conversion at {point} V at trim code {code}, {which}")
    lines = ("line " if len(group) == 1 else "lines ") + ", ".join(str(conversion.line) for conversion in group)
    if len(group) < DITHER_COUNT:
        holes = [f"{before.input_v:.9g} and {after.input_v:.9g} V" for before, after in zip(group, group[1:])
                 if after.input_v - before.input_v > 1.5 * DITHER_STEP_V]
        where = f", none between {' or '.join(holes)}" if holes else ""
        raise TesterError(
            f"found {len(group)} of the {DITHER_COUNT} normal conversions at {name}, {which} ({lines}){where}")
    if len(group) > DITHER_COUNT:
        raise TesterError(
            f"{len(group)} normal conversions at {name}, where {DITHER_COUNT} are needed ({lines})")

    shortest = (1 - DITHER_STEP_TOLERANCE) * DITHER_STEP_V
    longest = (1 + DITHER_STEP_TOLERANCE) * DITHER_STEP_V
    for before, after in zip(group, group[1:]):
        gap = after.input_v - before.input_v
        if not shortest <= gap <= longest:
            raise TesterError(
                f"normal conversions at {name} step by {1e3 * gap:.3f} mV from line {before.line} "
                f"to line {after.line}, outside {1e3 * shortest:.4f} to {1e3 * longest:.4f} mV")
    if group[0].input_v > point + POINT_TOLERANCE_V:
        raise TesterError(
            f"first normal conversion at {name} (line {group[0].line}) lies at {group[0].input_v:.9g} V, "
            f"more than 1 mV from {point} V")

    for conversion in group:
        if conversion.clip_low or conversion.clip_high:
            raise TesterError(
                f"normal conversion at {conversion.input_v:.9g} V (line {conversion.line}) is clipped")
    return group


def _fit(conversions):
    """Least-squares line of the sum against the applied input, as (counts of the sum per volt, sum at 0 V)."""
    inputs = [conversion.input_v for conversion in conversions]
    sums = [conversion.total for conversion in conversions]
    mean_input = sum(inputs) / len(inputs)
    mean_sum = sum(sums) / len(sums)
    spread = sum((value - mean_input) ** 2 for value in inputs)
    covariance = sum((value - mean_input) * (total - mean_sum) for value, total in zip(inputs, sums))
    slope = covariance / spread
    return slope, mean_sum - slope * mean_input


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
    first, second = (_dither_group(conversions, point, code, "the code chosen from the test-mode conversions")
                     for point in CALIBRATION_POINTS)

    # Normal-mode gain and zero over all eight points
    sum_slope, sum_zero = _fit(first + second)
    normal_slope = sum_slope / 2
    normal_rise = (sum(conversion.total for conversion in second)
                   - sum(conversion.total for conversion in first)) / DITHER_COUNT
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

    return Calibration(
        trim_code=code,
        sum_gain_v=1 / sum_slope,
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
