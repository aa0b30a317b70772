"""Short cases for the measurements that the model bench makes itself."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("characterise", ROOT / "model/characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

RATE = 1e6


def write_sweep(folder, swap, capacitance, current=0.47e-6, vin_row=0.6):
    """A rising edge at RATE from -0.1 V to VIN, the source current less C times the rate."""
    lines = []
    step = 1e-9
    for k in range(0, 720):
        time = k * step
        level = -0.1 + RATE * time
        source = current - capacitance(level) * RATE
        lines.append(f"{time:.6e} {level:.9e} {time:.6e} {vin_row:.6e} {time:.6e} {source:.9e}")
    (folder / f"sweep_{swap}").write_text("\n".join(lines) + "\n")


def current_table(value=0.47e-6):
    return [[-0.04 + 0.01 * k, value] for k in range(230)]


def test_flat_capacitance_known_answer(tmp_path):
    write_sweep(tmp_path, 0, lambda level: 20e-12)
    rows = characterise.capacitance_rows(tmp_path, current_table(), RATE, 0)
    assert rows
    for swap, vin_row, level, value in rows:
        assert swap == 0 and vin_row == 0.6 and -0.04 <= level <= 0.6
        assert value == pytest.approx(20e-12, rel=1e-6)


def test_sloped_capacitance_sign(tmp_path):
    # C rising by 10 fF a volt must read rising, not falling or doubled
    write_sweep(tmp_path, 1, lambda level: 20e-12 + 10e-15 * level)
    rows = characterise.capacitance_rows(tmp_path, current_table(), RATE, 1)
    low = [value for _, _, level, value in rows if abs(level - 0.0) < 1e-9][0]
    high = [value for _, _, level, value in rows if abs(level - 0.5) < 1e-9][0]
    assert high - low == pytest.approx(5e-15, rel=0.05)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep_0").write_text("0 1 2\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.capacitance_rows(tmp_path, current_table(), RATE, 0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        characterise.capacitance_rows(tmp_path, current_table(), RATE, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_runs_in_both_orders(order):
    runs = [SimpleNamespace(inl_lsb=0.3, dnl_lsb=0.25), SimpleNamespace(inl_lsb=0.6, dnl_lsb=0.1)]
    inl, dnl = characterise.worst([runs[k] for k in order])
    assert (inl, dnl) == (0.6, 0.25)


def test_no_runs_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.worst([])


def test_garbled_table_line_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.tagged("offset 0 0.6 \n", "offset", 3, "lag_table")
    assert characterise.tagged("offset 0 0.6 -1.9e-3\n", "offset", 3, "lag_table") == [[0.0, 0.6, -1.9e-3]]
