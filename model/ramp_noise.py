"""RAMP voltage noise from the ramp source's current-noise density, and the reset kT/C."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# A white density loses 2 f_first T of its power below the table's first point
# and 1 / (pi^2 f_last T) above its last one. We ask for 0.005 / T to 20 / T,
# which keeps those losses under 1% and 0.5%.
FIRST_LIMIT = 0.005
LAST_LIMIT = 20

# The kernel's lobes are followed up to SPLIT / T and taken at their mean above
SPLIT = 64
LOBE_POINTS = 32
DECADE_POINTS = 200


class RampNoiseError(ValueError):
    pass


def read_density(path):
    """Frequency and density in A/sqrt(Hz), two columns as ngspice's wrdata writes them."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RampNoiseError(f"{path}:{number}: expected frequency and density")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RampNoiseError(f"{path}:{number}: not a number") from None
    if not rows:
        raise RampNoiseError(f"{path} is empty")
    frequency, density = np.array(rows).T
    return checked(frequency, density, str(path))


def checked(frequency, density, source="density table"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise RampNoiseError(f"{source}: needs matching frequency and density columns of two points or more")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RampNoiseError(f"{source}: frequencies must be positive and rising")

    # A negative noise power reaches the table as nan, so both are refused
    bad = ~(np.isfinite(density) & (density > 0))
    if bad.any():
        first = np.flatnonzero(bad)[0]
        raise RampNoiseError(f"{source}: density {density[first]} at {frequency[first]:.6g} Hz is not positive")
    return frequency, density


def power(frequency, density, at):
    """One-sided power density in A^2/Hz, a power law between table points."""
    return np.exp(np.interp(np.log(at), np.log(frequency), 2 * np.log(density)))


def area(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def ramp_sigma(frequency, density, ramp_time, capacitance):
    """RMS voltage of the current noise integrated over ramp_time onto capacitance.

    The variance is the integral of S_i(f) (sin(pi f T) / (pi f))^2 over the table, over C^2.
    """
    if not (ramp_time > 0 and capacitance > 0):
        raise RampNoiseError(f"ramp time {ramp_time} s and capacitance {capacitance} F must be positive")
    frequency, density = checked(frequency, density)
    first, last = frequency[0], frequency[-1]
    if first > FIRST_LIMIT / ramp_time or last < LAST_LIMIT / ramp_time:
        raise RampNoiseError(f"density table spans {first:.4g} to {last:.4g} Hz, but a {ramp_time * 1e6:.4g} us "
                             f"ramp needs {FIRST_LIMIT / ramp_time:.4g} to {LAST_LIMIT / ramp_time:.4g} Hz")

    # Full kernel
    split = min(last, SPLIT / ramp_time)
    grid = np.union1d(np.geomspace(first, split, int(DECADE_POINTS * math.log10(split / first)) + 2),
                      np.arange(first, split, 1 / (LOBE_POINTS * ramp_time)))
    kernel = (ramp_time * np.sinc(grid * ramp_time)) ** 2
    variance = area(grid, power(frequency, density, grid) * kernel)

    # Mean kernel above the split
    if last > split:
        grid = np.geomspace(split, last, int(DECADE_POINTS * math.log10(last / split)) + 2)
        variance += area(grid, power(frequency, density, grid) / (2 * (math.pi * grid) ** 2))

    return math.sqrt(variance) / capacitance


def reset_sigma(capacitance, kelvin):
    """RMS of the kT/C noise that the reset switch leaves on the capacitor."""
    if not (capacitance > 0 and kelvin > 0):
        raise RampNoiseError(f"capacitance {capacitance} F and temperature {kelvin} K must be positive")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)
