"""Production screen and calibration of ramp_adc from a record of raw half counts.

The limits come from transistor runs of the whole converter and its blocks.

Test-mode slope, 84 to 135 counts per volt, and normal-mode slope, 670 to 1080
counts per volt. Normal-mode full scale (0 to 1.2 V) is 848 counts at ff_hot and
1234.5 at ss_cold, that is 707 to 1029 counts per volt. We widen this by 5% for
process and mismatch beyond the three corners, and the test mode, with eight
times the ramp current, gets the same window divided by 8. At 1080 counts per
volt a 1.2 V conversion still ends well inside the window of 1536 counts.

Test ratio, (S(0.8) - S(0.2)) / (S(0.5) - S(0.2)) with S the sum of the two half
counts, 1.88 to 2.12. This is the specification's limit.

Comparator offset, -14 to +10 mV. The raw offset over 30 mismatch samples at tt
is -7.2 to +3.1 mV (mean +/- 3 sigma). The estimate from three test-mode
conversions can be off by up to half a count, 6.0 mV at the slowest test slope
allowed, so the span is widened by that much and rounded outward. A part outside
it is an outlier. The converter itself only fails near 0 V, once the offset
approaches the 20 mV by which the ramp starts below ground.

Normal slope against eight times the test slope, within 1% plus 2 counts on
each of the two differences of sums. The unit ratio I_test / (8 I_normal) - 1 is
-0.96% to +0.97% at 3 sigma over 30 mismatch samples, and a difference of two
sums is quantised to within 2 counts because each sum truncates twice.
"""

import argparse
import json
import math
import os
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

HEADER = "ramp_adc tester record 1"

WINDOW = {"normal": 1536, "test": 192}
ZERO = {"normal": 14, "test": 3}

TEST_POINTS = (0.2, 0.5, 0.8)
CALIBRATION_POINTS = (0.1, 1.1)
POINT_TOLERANCE_V = 0.001

TEST_SLOPE_LIMITS = (84.0, 135.0)
NORMAL_SLOPE_LIMITS = (670.0, 1080.0)
RATIO_LIMITS = (1.88, 2.12)
OFFSET_LIMITS_MV = (-14.0, 10.0)
UNIT_RATIO_TOLERANCE = 0.01
SUM_QUANTISATION = 2


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    mode: str
    input_v: float
    count_a: int
    count_b: int
    code: int
    clip_low: int
    clip_high: int
    line: int

    @property
    def total(self):
        return self.count_a + self.count_b


@dataclass(frozen=True)
class Calibration:
    gain_v: float
    zero_code: float
    test_slope: float
    test_ratio: float
    offset_counts: float
    offset_mv: float
    slope_error: float
    slope_tolerance: float

    def volts(self, code):
        return self.gain_v * (code - self.zero_code)


def _integer(text, name, line):
    try:
        return int(text)
    except ValueError:
        raise TesterError(f"line {line}: {name} is not an integer: {text!r}") from None


def _conversion(fields, line):
    if len(fields) != 7:
        raise TesterError(
            f"line {line}: expected 'mode input_v count_a count_b code clip_low clip_high', "
            f"found {' '.join(fields)!r}")

    mode = fields[0]
    if mode not in WINDOW:
        raise TesterError(f"line {line}: mode must be normal or test, found {mode!r}")
    try:
        input_v = float(fields[1])
    except ValueError:
        raise TesterError(f"line {line}: input_v is not a number: {fields[1]!r}") from None
    if not math.isfinite(input_v) or not 0.0 <= input_v <= 1.2:
        raise TesterError(f"line {line}: input of {fields[1]} V lies outside 0 to 1.2 V")
    count_a, count_b, code, clip_low, clip_high = (
        _integer(text, name, line)
        for text, name in zip(fields[2:], ("count_a", "count_b", "code", "clip_low", "clip_high")))

    # Counts, code and flags as the controller forms them
    window = WINDOW[mode]
    for name, count in (("count_a", count_a), ("count_b", count_b)):
        if not 0 <= count <= window:
            raise TesterError(f"line {line}: {name} of {count} lies outside the {mode} window of 0 to {window}")
    if clip_low not in (0, 1) or clip_high not in (0, 1):
        raise TesterError(f"line {line}: clip flags must be 0 or 1, found {clip_low} and {clip_high}")

    average = (count_a + count_b + 1) // 2
    expected_code = max(0, average - ZERO[mode])
    if code != expected_code:
        raise TesterError(
            f"line {line}: code {code} does not match half counts {count_a} and {count_b}, "
            f"which give {expected_code}")
    expected_low = int(count_a == 0 or count_b == 0 or average <= ZERO[mode])
    if clip_low != expected_low:
        raise TesterError(
            f"line {line}: clip_low is {clip_low} but half counts {count_a} and {count_b} give {expected_low}")

    # A half that trips on the very edge that fills the window ends at the window
    # count with clip_high low, so only a raised flag without a full count is wrong.
    if clip_high and window not in (count_a, count_b):
        raise TesterError(
            f"line {line}: clip_high is set but neither half count {count_a} nor {count_b} "
            f"reached the window of {window}")

    return Conversion(mode, input_v, count_a, count_b, code, clip_low, clip_high, line)


def read_record(path):
    with open(path, encoding="ascii") as record:
        try:
            lines = record.readlines()
        except UnicodeDecodeError:
            raise TesterError("not a text file") from None

    conversions = []
    header_seen = False
    declared = None
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not header_seen:
            if text != HEADER:
                raise TesterError(f"line {number}: expected the header {HEADER!r}, found {text!r}")
            header_seen = True
            continue
        if declared is not None:
            raise TesterError(f"line {number}: text after the end line: {text!r}")

        fields = text.split()
        if fields[0] == "end":
            if len(fields) != 2 or not fields[1].isdigit():
                raise TesterError(f"line {number}: expected 'end N', found {text!r}")
            declared = int(fields[1])
            continue
        conversions.append(_conversion(fields, number))

    if not header_seen:
        raise TesterError("empty record, no header")
    if declared is None:
        raise TesterError("no end line, the record is truncated")
    if declared != len(conversions):
        raise TesterError(f"end line gives {declared} conversions but the record holds {len(conversions)}")
    return conversions


def _pick(conversions, mode, points):
    picked = {}
    for conversion in conversions:
        if conversion.mode != mode:
            continue
        for point in points:
            if abs(conversion.input_v - point) <= POINT_TOLERANCE_V:
                if point in picked:
                    raise TesterError(
                        f"two {mode} conversions at {point} V, lines {picked[point].line} and {conversion.line}")
                picked[point] = conversion

    for point in points:
        if point not in picked:
            raise TesterError(f"no {mode} conversion at {point} V")
        conversion = picked[point]
        if conversion.clip_low or conversion.clip_high:
            raise TesterError(f"{mode} conversion at {point} V (line {conversion.line}) is clipped")
    return [picked[point] for point in points]


def _within(value, limits):
    return limits[0] <= value <= limits[1]


def calibrate(conversions):
    low, middle, high = _pick(conversions, "test", TEST_POINTS)
    first, second = _pick(conversions, "normal", CALIBRATION_POINTS)

    # Test-mode screen
    test_rise = high.total - low.total
    test_slope = test_rise / (2 * (high.input_v - low.input_v))
    if not _within(test_slope, TEST_SLOPE_LIMITS):
        raise TesterError(
            f"test-mode slope of {test_slope:.2f} counts/V lies outside "
            f"{TEST_SLOPE_LIMITS[0]:g} to {TEST_SLOPE_LIMITS[1]:g}")
    if middle.total <= low.total:
        raise TesterError(f"test-mode sum does not rise from 0.2 V ({low.total}) to 0.5 V ({middle.total})")
    test_ratio = test_rise / (middle.total - low.total)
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

    # Normal-mode gain
    normal_rise = second.total - first.total
    normal_slope = normal_rise / (2 * (second.input_v - first.input_v))
    if not _within(normal_slope, NORMAL_SLOPE_LIMITS):
        raise TesterError(
            f"normal-mode slope of {normal_slope:.1f} counts/V lies outside "
            f"{NORMAL_SLOPE_LIMITS[0]:g} to {NORMAL_SLOPE_LIMITS[1]:g} counts/V "
            f"({1e3 / NORMAL_SLOPE_LIMITS[1]:.3f} to {1e3 / NORMAL_SLOPE_LIMITS[0]:.3f} mV per count)")
    slope_error = normal_slope / (8 * test_slope) - 1
    slope_tolerance = UNIT_RATIO_TOLERANCE + SUM_QUANTISATION / test_rise + SUM_QUANTISATION / normal_rise
    if abs(slope_error) > slope_tolerance:
        raise TesterError(
            f"normal-mode slope is {100 * slope_error:+.2f}% from eight times the test-mode slope, "
            f"allowed +/- {100 * slope_tolerance:.2f}%")

    # Each sum truncates twice and the late release adds half a count, so a sum
    # reads half a count below twice the ideal position on average.
    gain_v = 1 / normal_slope
    zero_code = (first.total + 0.5) / 2 - ZERO["normal"] - first.input_v * normal_slope

    return Calibration(
        gain_v=gain_v,
        zero_code=zero_code,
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

    print(f"PASS {arguments.record}: gain {1e3 * calibration.gain_v:.5f} mV per count, "
          f"zero code {calibration.zero_code:.3f}, test ratio {calibration.test_ratio:.3f}, "
          f"offset {calibration.offset_mv:+.2f} mV, slope error {100 * calibration.slope_error:+.2f}%")
    return 0
