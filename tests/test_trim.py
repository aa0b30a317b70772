import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import procedure  # noqa: E402
from tester.trim import choose_code, full_scale_counts, predicted_counts  # noqa: E402

EXACT = 1e-12


def conversion(input_v, count_a, count_b, mode="normal", line=1):
    """A record line at the default code with code and clip flags formed as the controller forms them."""
    window, zero = (1536, 14) if mode == "normal" else (192, 3)
    average = (count_a + count_b + 1) // 2
    clip_low = int(count_a == 0 or count_b == 0 or average <= zero)
    clip_high = int(window in (count_a, count_b))
    return procedure.Conversion(mode, 24, input_v, count_a, count_b, max(0, average - zero), clip_low, clip_high,
                                line)


# Known part, worked by hand: sums 298 at 0.15 V and 1840 at 1.05 V, so
# (1840 - 298) / 2 * 1.2 / 0.9 = 1028 counts at code 24.
# Code 27 gives 1028 * 128 / 125 = 1052.672 (3.328 short of 1056) and code 28
# gives 1028 * 129 / 125 = 1060.896 (4.896 over), so the choice is 27.
ZERO = conversion(0.15, 149, 149)
FULL = conversion(1.05, 920, 920, line=2)


def test_known_part():
    counts = full_scale_counts(ZERO, FULL)
    assert counts == pytest.approx(1028.0, rel=EXACT)
    assert predicted_counts(counts, 27) == pytest.approx(1052.672, rel=EXACT)
    assert predicted_counts(counts, 28) == pytest.approx(1060.896, rel=EXACT)
    assert choose_code(counts) == 27


def test_capacitance_law():
    assert predicted_counts(1000.0, 24) == pytest.approx(1000.0, rel=EXACT)
    assert predicted_counts(1000.0, 0) == pytest.approx(808.0, rel=EXACT)
    assert predicted_counts(1000.0, 63) == pytest.approx(1312.0, rel=EXACT)
    for code in (-1, 64):
        with pytest.raises(procedure.TesterError, match="outside 0 to 63"):
            predicted_counts(1000.0, code)


# A fast part needs a higher code and a slow one a lower code:
# 1056 at code 24; 848 (ff_hot) gives 1058.304 at code 55 against 1051.52 at 54;
# 1234.5 (ss_cold) gives 1056.732 at code 6 against 1046.856 at 5.
@pytest.mark.parametrize("counts, code", [(1056.0, 24), (848.0, 55), (1234.5, 6)])
def test_code_follows_slope(counts, code):
    assert choose_code(counts) == code


# Window edges: 1346 * 101 / 125 = 1087.568 and 1347 * 101 / 125 = 1088.376 at code 0,
# 781 * 164 / 125 = 1024.672 and 780 * 164 / 125 = 1023.36 at code 63.
@pytest.mark.parametrize("counts, code", [(1346.0, 0), (781.0, 63)])
def test_window_edges_inside(counts, code):
    assert choose_code(counts) == code


@pytest.mark.parametrize("counts", [1347.0, 780.0])
def test_window_edges_outside(counts):
    with pytest.raises(procedure.TesterError, match="out of range"):
        choose_code(counts)


# Slope off by a factor of two either way: 514 counts reach 674.4 at code 63 and
# 2056 counts still give 1661.3 at code 0. The fast part would clip at 1.05 V, so
# it is read at 0.1 and 0.7 V: (2436 - 380) / 2 * 1.2 / 0.6 = 2056.
def test_slope_doubled_or_halved():
    slow = full_scale_counts(ZERO, conversion(1.05, 534, 535, line=2))
    assert slow == pytest.approx(514.0, rel=EXACT)
    fast = full_scale_counts(conversion(0.1, 190, 190), conversion(0.7, 1218, 1218, line=2))
    assert fast == pytest.approx(2056.0, rel=EXACT)
    for counts in (slow, fast):
        with pytest.raises(procedure.TesterError, match="out of range"):
            choose_code(counts)


# An offset splits the sums unevenly between the halves, in either direction
@pytest.mark.parametrize("zero, full", [
    (conversion(0.15, 151, 147), conversion(1.05, 922, 918, line=2)),
    (conversion(0.15, 147, 151), conversion(1.05, 918, 922, line=2)),
    (conversion(0.15, 148, 150), conversion(1.05, 923, 917, line=2)),
])
def test_offset_between_halves(zero, full):
    assert zero.count_a != zero.count_b and full.count_a != full.count_b
    assert full_scale_counts(zero, full) == pytest.approx(1028.0, rel=EXACT)
    assert choose_code(full_scale_counts(zero, full)) == 27


# The tester's test-mode points: sums 60 at 0.2 V and 188 at 0.8 V give
# (188 - 60) / 2 * 1.2 / 0.6 * 8 = 1024 normal-mode counts at code 24.
def test_test_mode_reading():
    low = conversion(0.2, 31, 29, mode="test")
    high = conversion(0.8, 93, 95, mode="test", line=2)
    assert full_scale_counts(low, high) == pytest.approx(1024.0, rel=EXACT)
    assert choose_code(full_scale_counts(low, high)) == 28


# The tester's points may each lie 1 mV inward: (188 - 60) / 2 * 1.2 / 0.598 * 8 = 1027.4
def test_test_mode_points_within_tolerance():
    low = conversion(0.201, 31, 29, mode="test")
    high = conversion(0.799, 93, 95, mode="test", line=2)
    assert full_scale_counts(low, high) == pytest.approx(64 * 1.2 / 0.598 * 8, rel=1e-9)


def test_refuses_mixed_modes():
    with pytest.raises(procedure.TesterError, match="test mode"):
        full_scale_counts(conversion(0.15, 20, 20, mode="test"), FULL)
    with pytest.raises(procedure.TesterError, match="test mode"):
        full_scale_counts(ZERO, conversion(1.05, 120, 120, mode="test", line=2))


def test_refuses_clipped():
    high = conversion(1.2, 1536, 1530, line=2)
    assert high.clip_high
    with pytest.raises(procedure.TesterError, match="clipped"):
        full_scale_counts(ZERO, high)
    low = conversion(0.0, 0, 20)
    assert low.clip_low
    with pytest.raises(procedure.TesterError, match="clipped"):
        full_scale_counts(low, FULL)


def test_refuses_swapped_inputs():
    with pytest.raises(procedure.TesterError, match="must rise"):
        full_scale_counts(FULL, ZERO)


def test_refuses_close_inputs():
    with pytest.raises(procedure.TesterError, match="must rise"):
        full_scale_counts(conversion(0.5, 450, 450), conversion(0.9, 795, 795, line=2))


def test_refuses_falling_sum():
    with pytest.raises(procedure.TesterError, match="does not rise"):
        full_scale_counts(conversion(0.15, 920, 920), conversion(1.05, 149, 149, line=2))


def test_refuses_missing_conversion():
    with pytest.raises(procedure.TesterError, match="missing"):
        full_scale_counts(None, FULL)
    with pytest.raises(procedure.TesterError, match="missing"):
        full_scale_counts(ZERO, None)


@pytest.mark.parametrize("counts", [0.0, -1028.0, float("nan"), float("inf")])
def test_refuses_nonsense_counts(counts):
    with pytest.raises(procedure.TesterError):
        choose_code(counts)
