"""INL and DNL of a converter from the code transitions of a slow, uniform input sweep.

Transition T(k) is the input at which half the conversions give code k or above
(IEEE Std 1241). From one conversion a step it is estimated with the cumulative
histogram, T(k) = inputs[0] + step * (samples with code < k) - step / 2, which is
exact to half a step on a noise-free sweep. The lowest and highest codes seen are
not judged, so both transitions of every judged code lie inside the sweep. With
the end points of the judged codes taken as the reference, the average code width
is W = (T(last + 1) - T(first)) / (last + 1 - first), DNL(k) = (T(k + 1) - T(k)) / W - 1
and INL(k) = (T(k) - T(first)) / W - (k - first), both in LSB. A missing code has
DNL = -1.

The histogram cannot see a code out of order, so a record is rejected when a
code lies more than one code below the highest code before it, when a code's
samples are split by another code, or when a code first appears after a higher
one (two codes swapped over their whole width). A code is split when the whole
run of another code lies between two of its samples, or when a run of at least
MIN_SAMPLES_PER_CODE samples of another code does, which leaves room for noise
near a transition.
"""

import math
from dataclasses import dataclass

# Inputs may stray from the uniform grid by 1% of a step, which leaves room for
# rounding in a printed sweep and moves a transition by far less than an LSB.
STEP_TOLERANCE = 0.01
MIN_SAMPLES_PER_CODE = 4
MIN_JUDGED_CODES = 4


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    step_v: float
    lsb_v: float
    first_code: int
    last_code: int
    transitions: dict
    inl: dict
    dnl: dict
    inl_lsb: float
    inl_code: int
    dnl_lsb: float
    dnl_code: int


def _check_sweep(inputs, codes):
    if len(inputs) != len(codes):
        raise LinearityError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 2:
        raise LinearityError(f"sweep of {len(inputs)} samples is too short to have a step")

    for index, value in enumerate(inputs):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LinearityError(f"input {index} is not a finite number: {value!r}")
    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int):
            raise LinearityError(f"code {index} is not an integer: {code!r}")

    for index in range(1, len(inputs)):
        if inputs[index] <= inputs[index - 1]:
            raise LinearityError(
                f"inputs must ascend, but input {index} ({inputs[index]!r} V) "
                f"does not exceed input {index - 1} ({inputs[index - 1]!r} V)")

    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    for index, value in enumerate(inputs):
        if abs(value - (inputs[0] + index * step)) > STEP_TOLERANCE * step:
            raise LinearityError(
                f"step is not uniform: input {index} is {value!r} V, "
                f"expected {inputs[0] + index * step!r} V for a step of {step!r} V")
    return step


def _check_monotonic(inputs, codes):
    highest = codes[0]
    for index, code in enumerate(codes):
        if code < highest - 1:
            raise LinearityError(
                f"non-monotonic record: code {code} at {inputs[index]!r} V lies more than one code "
                f"below code {highest}, seen at a lower input")
        if code > highest:
            highest = code

    # First and last sample of each code, in the order the codes first appear
    spans = {}
    for index, code in enumerate(codes):
        first, _ = spans.get(code, (index, index))
        spans[code] = (first, index)
    order = sorted(spans, key=lambda code: spans[code][0])

    for earlier, later in zip(order, order[1:]):
        if later < earlier:
            raise LinearityError(
                f"non-monotonic record: code {later} first appears at {inputs[spans[later][0]]!r} V, "
                f"after code {earlier}")

    # Runs of equal codes; a code seen again after a long run of another is split
    runs = []
    for index, code in enumerate(codes):
        if runs and runs[-1][0] == code:
            runs[-1][2] = index
        else:
            runs.append([code, index, index])
    last_run = {}
    for number, (code, first, last) in enumerate(runs):
        if code in last_run:
            for other, other_first, other_last in runs[last_run[code] + 1:number]:
                if other_last - other_first + 1 >= MIN_SAMPLES_PER_CODE:
                    raise LinearityError(
                        f"non-monotonic record: the run of code {code} is split by code {other} "
                        f"from {inputs[other_first]!r} V to {inputs[other_last]!r} V")
        last_run[code] = number

    # A code that starts before another and ends after it encloses that code's run
    enclosing = order[0]
    for code in order[1:]:
        if spans[enclosing][1] > spans[code][1]:
            first, last = spans[code]
            raise LinearityError(
                f"non-monotonic record: the run of code {enclosing} is split by code {code} "
                f"from {inputs[first]!r} V to {inputs[last]!r} V")
        if spans[code][1] > spans[enclosing][1]:
            enclosing = code


def _worst(values):
    code = max(values, key=lambda k: abs(values[k]))
    return abs(values[code]), code


def measure(inputs, codes):
    inputs = list(inputs)
    codes = list(codes)
    step = _check_sweep(inputs, codes)
    _check_monotonic(inputs, codes)

    first = min(codes) + 1
    last = max(codes) - 1
    if last - first + 1 < MIN_JUDGED_CODES:
        raise LinearityError(
            f"codes {min(codes)} to {max(codes)} leave {max(0, last - first + 1)} judged codes, "
            f"at least {MIN_JUDGED_CODES} are needed")

    # Cumulative histogram
    histogram = {}
    for code in codes:
        histogram[code] = histogram.get(code, 0) + 1
    transitions = {}
    below = histogram[first - 1]
    for k in range(first, last + 2):
        transitions[k] = inputs[0] + step * below - step / 2
        below += histogram.get(k, 0)

    width = (transitions[last + 1] - transitions[first]) / (last + 1 - first)
    if width < MIN_SAMPLES_PER_CODE * step:
        raise LinearityError(
            f"sweep is too coarse: step of {step!r} V against an average code width of {width!r} V, "
            f"at least {MIN_SAMPLES_PER_CODE} samples per code are needed")

    dnl = {k: (transitions[k + 1] - transitions[k]) / width - 1 for k in range(first, last + 1)}
    inl = {k: (transitions[k] - transitions[first]) / width - (k - first) for k in range(first, last + 1)}
    inl_lsb, inl_code = _worst(inl)
    dnl_lsb, dnl_code = _worst(dnl)

    return Linearity(
        step_v=step,
        lsb_v=width,
        first_code=first,
        last_code=last,
        transitions=transitions,
        inl=inl,
        dnl=dnl,
        inl_lsb=inl_lsb,
        inl_code=inl_code,
        dnl_lsb=dnl_lsb,
        dnl_code=dnl_code,
    )


def read_sweep(path):
    """Inputs and codes from a text file of "input_v code" lines, # starting a comment."""
    with open(path, encoding="ascii") as sweep:
        try:
            lines = sweep.readlines()
        except UnicodeDecodeError:
            raise LinearityError(f"{path}: not a text file") from None

    inputs = []
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise LinearityError(f"{path}:{number}: expected 'input_v code', found {line.strip()!r}")
        try:
            value = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise LinearityError(f"{path}:{number}: expected 'input_v code', found {line.strip()!r}") from None
        if not math.isfinite(value):
            raise LinearityError(f"{path}:{number}: input is not a finite number: {fields[0]!r}")
        inputs.append(value)
        codes.append(code)

    if not inputs:
        raise LinearityError(f"{path}: no samples")
    return inputs, codes
