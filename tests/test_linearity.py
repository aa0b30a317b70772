import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester.linearity import LinearityError, measure, read_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tester"
EXACT = 1e-9


def sweep(shifts=(), codes=10, per_code=20, lsb=1e-3):
    """Sweep through codes 0 to codes - 1, with transition k moved by shifts[k] LSB."""
    shifts = dict(shifts)
    step = lsb / per_code
    levels = [(k + shifts.get(k, 0.0)) * lsb for k in range(1, codes)]
    inputs = [(index + 0.5) * step for index in range(codes * per_code)]
    return inputs, [sum(1 for level in levels if level <= value) for value in inputs]


def assert_zero_except(values, expected):
    for code, value in values.items():
        assert value == pytest.approx(expected.get(code, 0.0), abs=EXACT), f"code {code}"


# Ideal staircase

def test_staircase_file():
    inputs, codes = read_sweep(CASES / "staircase.txt")
    result = measure(inputs, codes)

    assert (result.first_code, result.last_code) == (1, 6)
    assert result.lsb_v == pytest.approx(1.25e-3, rel=1e-9)
    assert result.step_v == pytest.approx(0.25e-3, rel=1e-9)
    for k, level in result.transitions.items():
        assert level == pytest.approx(k * 1.25e-3, abs=1e-12)
    assert_zero_except(result.inl, {})
    assert_zero_except(result.dnl, {})
    assert result.inl_lsb == pytest.approx(0.0, abs=EXACT)
    assert result.dnl_lsb == pytest.approx(0.0, abs=EXACT)


def test_offset_and_gain_are_removed():
    inputs, codes = sweep()
    shifted = measure([0.3 + 1.7 * value for value in inputs], codes)

    assert shifted.lsb_v == pytest.approx(1.7e-3, rel=1e-9)
    assert shifted.inl_lsb == pytest.approx(0.0, abs=EXACT)
    assert shifted.dnl_lsb == pytest.approx(0.0, abs=EXACT)


def test_noisy_codes_near_transitions():
    inputs, codes = sweep()
    # one sample each side of transition 5 reads the other code, so the histogram is unchanged
    below = next(index for index, code in enumerate(codes) if code == 5) - 1
    codes[below], codes[below + 1] = 5, 4
    result = measure(inputs, codes)

    assert result.inl_lsb == pytest.approx(0.0, abs=EXACT)
    assert result.dnl_lsb == pytest.approx(0.0, abs=EXACT)


# Known INL and DNL

def test_transition_moved_up():
    result = measure(*sweep({4: 0.3}))

    assert_zero_except(result.dnl, {3: 0.3, 4: -0.3})
    assert_zero_except(result.inl, {4: 0.3})
    assert result.inl_lsb == pytest.approx(0.3, abs=EXACT)
    assert result.inl_code == 4


def test_transition_moved_down():
    result = measure(*sweep({4: -0.3}))

    assert_zero_except(result.dnl, {3: -0.3, 4: 0.3})
    assert_zero_except(result.inl, {4: -0.3})
    assert result.inl_lsb == pytest.approx(0.3, abs=EXACT)
    assert result.inl_code == 4


def test_worst_dnl_low_code_positive():
    result = measure(*sweep({2: -0.1, 3: 0.3}))

    assert_zero_except(result.dnl, {1: -0.1, 2: 0.4, 3: -0.3})
    assert_zero_except(result.inl, {2: -0.1, 3: 0.3})
    assert (result.dnl_code, result.dnl[result.dnl_code]) == (2, pytest.approx(0.4, abs=EXACT))
    assert (result.inl_code, result.inl[result.inl_code]) == (3, pytest.approx(0.3, abs=EXACT))
    assert result.dnl_lsb == pytest.approx(0.4, abs=EXACT)


def test_worst_dnl_high_code_negative():
    result = measure(*sweep({6: 0.1, 7: -0.3}))

    assert_zero_except(result.dnl, {5: 0.1, 6: -0.4, 7: 0.3})
    assert_zero_except(result.inl, {6: 0.1, 7: -0.3})
    assert (result.dnl_code, result.dnl[result.dnl_code]) == (6, pytest.approx(-0.4, abs=EXACT))
    assert (result.inl_code, result.inl[result.inl_code]) == (7, pytest.approx(-0.3, abs=EXACT))
    assert result.dnl_lsb == pytest.approx(0.4, abs=EXACT)


@pytest.mark.parametrize("shifts, code, value", [
    ({2: 0.35, 7: -0.15}, 2, 0.35),
    ({2: 0.15, 7: -0.35}, 7, -0.35),
])
def test_worst_inl_in_both_orders(shifts, code, value):
    result = measure(*sweep(shifts))

    assert result.inl_code == code
    assert result.inl[code] == pytest.approx(value, abs=EXACT)
    assert result.inl_lsb == pytest.approx(abs(value), abs=EXACT)


def test_missing_code():
    inputs, codes = sweep()
    codes = [5 if code == 4 else code for code in codes]
    result = measure(inputs, codes)

    assert_zero_except(result.dnl, {4: -1.0, 5: 1.0})
    assert_zero_except(result.inl, {5: -1.0})
    assert (result.dnl_lsb, result.inl_lsb) == (pytest.approx(1.0, abs=EXACT), pytest.approx(1.0, abs=EXACT))


def test_partial_end_codes_are_not_judged():
    inputs, codes = sweep()
    result = measure(inputs[7:-13], codes[7:-13])

    assert (result.first_code, result.last_code) == (1, 8)
    assert result.lsb_v == pytest.approx(1e-3, rel=1e-9)
    assert result.inl_lsb == pytest.approx(0.0, abs=EXACT)
    assert result.dnl_lsb == pytest.approx(0.0, abs=EXACT)


# Non-monotonic records

def test_code_far_below_running_maximum():
    inputs, codes = sweep()
    # one sample in the middle of code 7 reads 5
    index = codes.index(7) + 10
    codes[index] = 5
    with pytest.raises(LinearityError, match="code 5 .* more than one code below code 7"):
        measure(inputs, codes)


def test_run_split_by_another_code():
    inputs, codes = sweep()
    # the middle of code 4 reads 5 for six samples, a neighbour only one code up
    start = codes.index(4) + 7
    codes[start:start + 6] = [5] * 6
    with pytest.raises(LinearityError, match="run of code 4 is split by code 5"):
        measure(inputs, codes)


def test_codes_swapped_over_their_width():
    inputs, codes = sweep()
    codes = [{4: 5, 5: 4}.get(code, code) for code in codes]
    with pytest.raises(LinearityError, match="code 4 first appears .* after code 5"):
        measure(inputs, codes)


def test_dither_between_neighbours_is_allowed():
    inputs, codes = sweep()
    # codes 3 and 4 alternate over the last and first three samples of each
    edge = codes.index(4)
    codes[edge - 3:edge + 3] = [3, 4, 3, 4, 3, 4]
    result = measure(inputs, codes)

    assert result.dnl_lsb == pytest.approx(0.0, abs=EXACT)


# Rejected sweeps

def test_descending_sweep():
    inputs, codes = sweep()
    with pytest.raises(LinearityError, match="ascend"):
        measure(inputs[::-1], codes[::-1])


def test_unequal_lengths():
    inputs, codes = sweep()
    with pytest.raises(LinearityError, match="200 inputs but 199 codes"):
        measure(inputs, codes[:-1])


@pytest.mark.parametrize("inputs, codes", [([], []), ([0.1], [3])])
def test_empty_or_single_sample(inputs, codes):
    with pytest.raises(LinearityError, match="too short"):
        measure(inputs, codes)


def test_non_uniform_step():
    inputs, codes = sweep()
    inputs[50] += 0.3 * (inputs[1] - inputs[0])
    with pytest.raises(LinearityError, match="not uniform"):
        measure(inputs, codes)


def test_non_integer_code():
    inputs, codes = sweep()
    codes[10] = 0.5
    with pytest.raises(LinearityError, match="code 10 is not an integer"):
        measure(inputs, codes)


def test_too_few_judged_codes():
    with pytest.raises(LinearityError, match="at least 4"):
        measure(*sweep(codes=5))


def test_too_coarse():
    with pytest.raises(LinearityError, match="too coarse"):
        measure(*sweep(per_code=3))


def test_missing_sweep_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "absent.txt")


def test_garbled_sweep_file():
    with pytest.raises(LinearityError, match=r"garbled_sweep\.txt:8:"):
        read_sweep(CASES / "garbled_sweep.txt")


def test_empty_sweep_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing measured\n")
    with pytest.raises(LinearityError, match="no samples"):
        read_sweep(path)
