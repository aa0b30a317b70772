"""Known answers and refusals of the ramp noise integral."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from ramp_noise import RampNoiseError, ramp_sigma, read_density, reset_sigma  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ramp_noise"
CAPACITANCE = 20e-12
EULER_GAMMA = 0.5772156649

# Ramp times of 0.1, 0.6 and 1.2 V in normal mode and of 0.1 V in test mode
RAMP_TIMES = [4.24e-6, 25.4e-6, 50.9e-6, 0.53e-6]


def flicker_table(constant, first=1.0, last=1e8, per_decade=20):
    frequency = np.logspace(math.log10(first), math.log10(last), int(per_decade * math.log10(last / first)) + 1)
    return frequency, np.sqrt(constant / frequency)


# Known answers

@pytest.mark.parametrize("ramp_time", RAMP_TIMES)
def test_white_file(ramp_time):
    frequency, density = read_density(CASES / "white.txt")
    expected = math.sqrt(density[0] ** 2 * ramp_time / 2) / CAPACITANCE
    assert ramp_sigma(frequency, density, ramp_time, CAPACITANCE) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("ramp_time", RAMP_TIMES)
def test_white_at_band_limits(ramp_time):
    # Just inside both limits the table loses at most 1.5% of the power
    frequency = np.array([0.0049, 20.1]) / ramp_time
    density = np.full(2, 0.2e-12)
    expected = math.sqrt(density[0] ** 2 * ramp_time / 2) / CAPACITANCE
    sigma = ramp_sigma(frequency, density, ramp_time, CAPACITANCE)
    assert sigma == pytest.approx(expected, rel=0.01)
    assert sigma < expected


@pytest.mark.parametrize("ramp_time", RAMP_TIMES)
def test_flicker_known_answer(ramp_time):
    # For S = K / f from f1 up, the variance is K T^2 (ln(1 / (pi f1 T)) + 3/2 - gamma - ln 2) / C^2
    constant = 1e-22
    frequency, density = flicker_table(constant)
    expected = math.sqrt(constant * ramp_time ** 2
                         * (math.log(1 / (math.pi * frequency[0] * ramp_time)) + 1.5 - EULER_GAMMA - math.log(2)))
    assert ramp_sigma(frequency, density, ramp_time, CAPACITANCE) == pytest.approx(expected / CAPACITANCE, rel=0.01)


def test_capacitance_scales():
    frequency, density = read_density(CASES / "white.txt")
    small = ramp_sigma(frequency, density, 25.4e-6, 10e-12)
    large = ramp_sigma(frequency, density, 25.4e-6, 20e-12)
    assert small == pytest.approx(2 * large, rel=1e-12)


def test_reset_noise():
    assert reset_sigma(CAPACITANCE, 300.15) == pytest.approx(14.39e-6, rel=1e-3)


# Tables that must be refused

@pytest.mark.parametrize("first, last", [(0.001, 1.0), (0.001, 19.0), (0.006, 1e3)])
def test_band_not_covered_fails(first, last):
    # first and last in units of 1 / T
    ramp_time = 25.4e-6
    frequency = np.array([first, last]) / ramp_time
    with pytest.raises(RampNoiseError, match="needs"):
        ramp_sigma(frequency, np.full(2, 0.2e-12), ramp_time, CAPACITANCE)


def test_short_ramp_against_deck_table_fails():
    # 100 MHz is 20 / T at 0.2 us, so a shorter ramp needs a wider table
    frequency, density = read_density(CASES / "white.txt")
    with pytest.raises(RampNoiseError, match="needs"):
        ramp_sigma(frequency, density, 0.15e-6, CAPACITANCE)


@pytest.mark.parametrize("name", ["nan_point.txt", "negative_point.txt", "three_columns.txt"])
def test_bad_file_fails(name):
    with pytest.raises(RampNoiseError):
        read_density(CASES / name)


@pytest.mark.parametrize("bad", [-1e-13, 0.0, float("nan"), float("inf")])
def test_bad_density_fails(bad):
    frequency, density = flicker_table(1e-22)
    density[40] = bad
    with pytest.raises(RampNoiseError, match="not positive"):
        ramp_sigma(frequency, density, 25.4e-6, CAPACITANCE)


def test_unsorted_frequencies_fail():
    frequency, density = flicker_table(1e-22)
    frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(RampNoiseError, match="rising"):
        ramp_sigma(frequency, density, 25.4e-6, CAPACITANCE)


def test_empty_file_fails(tmp_path):
    (tmp_path / "ramp_noise_0").write_text("\n")
    with pytest.raises(RampNoiseError, match="empty"):
        read_density(tmp_path / "ramp_noise_0")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_density(tmp_path / "ramp_noise_0")


@pytest.mark.parametrize("ramp_time, capacitance", [(0.0, 20e-12), (25.4e-6, 0.0), (-1e-6, 20e-12)])
def test_bad_ramp_fails(ramp_time, capacitance):
    frequency, density = read_density(CASES / "white.txt")
    with pytest.raises(RampNoiseError, match="positive"):
        ramp_sigma(frequency, density, ramp_time, capacitance)


def test_bad_reset_fails():
    with pytest.raises(RampNoiseError):
        reset_sigma(0.0, 300.15)
    with pytest.raises(RampNoiseError):
        reset_sigma(CAPACITANCE, 0.0)
