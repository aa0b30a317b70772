"""Short cases for the measurements that the model bench makes itself."""

import importlib.util
import statistics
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


# Offset cover, transition noise and agreement

def test_cover_moves_the_raw_offset_in_opposite_directions():
    offsets = [(0.0, 0.6, -1.9e-3), (1.0, 0.6, 1.9e-3)]
    cover = characterise.COVER_SIGMAS * characterise.RAW_OFFSET_SIGMA

    plus = characterise.shifted(offsets, 1)
    minus = characterise.shifted(offsets, -1)

    assert plus == [(0.0, 0.6, pytest.approx(-1.9e-3 + cover)), (1.0, 0.6, pytest.approx(1.9e-3 - cover))]
    assert minus == [(0.0, 0.6, pytest.approx(-1.9e-3 - cover)), (1.0, 0.6, pytest.approx(1.9e-3 + cover))]
    assert characterise.shifted(offsets, 0) == offsets


def test_probit_sigma_of_a_known_transition():
    # 200 conversions at each input, the share above following a normal CDF of 0.3 mV
    normal = statistics.NormalDist(0.6, 0.3e-3)
    rows = []
    for step in range(-20, 21):
        volts = 0.6 + step * 0.05e-3
        above = round(200 * normal.cdf(volts))
        rows += [[volts, 513]] * above + [[volts, 512]] * (200 - above)
    assert characterise.probit_sigma(rows, 513) == pytest.approx(0.3e-3, rel=0.03)


def test_probit_needs_a_transition():
    rows = [[0.6 + step * 1e-4, 512] for step in range(30)]
    with pytest.raises(characterise.CharacterisationError, match="probit band"):
        characterise.probit_sigma(rows, 513)


@pytest.mark.parametrize("model, transistor, expected", [
    ([6, 268, 529, 791, 1052], [6, 268, 529, 791, 1052], 0),
    ([6, 269, 529, 790, 1052], [6, 268, 529, 791, 1052], 1),
])
def test_largest_difference(model, transistor, expected):
    assert characterise.largest_difference(model, transistor) == expected


def test_largest_difference_needs_equal_lists():
    with pytest.raises(characterise.CharacterisationError):
        characterise.largest_difference([1, 2], [1])


def test_wrong_normal_gain_fails_the_agreement_row(tmp_path):
    """A model whose normal-mode current is doubled in its tables, held to the model with the right
    tables at the bench's five inputs, differs by far more than the row's one code."""
    tables = ROOT / "tests/cases/ctrl/ideal_tables.txt"
    doubled = tmp_path / "doubled.txt"
    lines = []
    for line in tables.read_text().splitlines():
        words = line.split()
        if words[:2] == ["current", "normal"]:
            line = f"current normal {words[2]} {2 * float(words[3]):.6e}"
        lines.append(line)
    doubled.write_text("\n".join(lines) + "\n")

    binary = characterise.compile_model(tmp_path)
    points = characterise.NORMAL_POINTS
    codes = {}
    for name, path in (("right", tables), ("doubled", doubled)):
        (tmp_path / f"tables_{name}.txt").write_text(path.read_text())
        rows = characterise.model_sweep(tmp_path, binary, f"tables_{name}.txt", name, points[0], 0.3, len(points))
        codes[name] = [row[1] for row in rows]

    error = characterise.largest_difference(codes["doubled"], codes["right"])
    assert error > 1, f"the agreement row would pass a doubled normal-mode gain ({error} codes)"
