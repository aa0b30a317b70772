"""Tester record of ramp_adc: one line per conversion with its trim code and raw half counts."""

import math
from dataclasses import dataclass

HEADER = "ramp_adc tester record 2"
OLD_HEADER = "ramp_adc tester record 1"
FIELDS = ("mode", "trim", "input_v", "count_a", "count_b", "code", "clip_low", "clip_high")

WINDOW = {"normal": 1536, "test": 192}
ZERO = {"normal": 14, "test": 3}
TRIM_CODES = range(64)


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    mode: str
    trim: int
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


def _integer(text, name, line):
    try:
        return int(text)
    except ValueError:
        raise TesterError(f"line {line}: {name} is not an integer: {text!r}") from None


def _conversion(fields, line):
    if len(fields) != len(FIELDS):
        raise TesterError(f"line {line}: expected '{' '.join(FIELDS)}', found {' '.join(fields)!r}")

    mode = fields[0]
    if mode not in WINDOW:
        raise TesterError(f"line {line}: mode must be normal or test, found {mode!r}")
    trim = _integer(fields[1], "trim", line)
    if trim not in TRIM_CODES:
        raise TesterError(f"line {line}: trim code {trim} lies outside {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    try:
        input_v = float(fields[2])
    except ValueError:
        raise TesterError(f"line {line}: input_v is not a number: {fields[2]!r}") from None
    if not math.isfinite(input_v) or not 0.0 <= input_v <= 1.2:
        raise TesterError(f"line {line}: input of {fields[2]} V lies outside 0 to 1.2 V")
    count_a, count_b, code, clip_low, clip_high = (
        _integer(text, name, line) for text, name in zip(fields[3:], FIELDS[3:]))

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

    return Conversion(mode, trim, input_v, count_a, count_b, code, clip_low, clip_high, line)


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
            # A version 1 record has no trim codes, so its normal-mode conversions
            # cannot be tied to the code that the test-mode ones choose.
            if text == OLD_HEADER:
                raise TesterError(
                    f"line {number}: a version 1 record gives no trim code for its conversions and is "
                    f"no longer read, so the part must be tested again")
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
