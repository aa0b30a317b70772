"""Calibrated error of the tester's procedure on conversions of the real-number model."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import procedure, trim  # noqa: E402

SOURCES = [ROOT / "model/ramp_adc_model.sv", ROOT / "model/model_tb.sv", ROOT / "rtl/adc_ctrl.sv"]
TABLES = ROOT / "tests/cases/calibration/ideal_part.txt"

# 1.2 V at 0.46875 uA into 20 pF takes 1024 clocks, the full scale of the tables at the default code
FULL_SCALE_V = 1.2
FULL_SCALE_DEFAULT = 1024.0
ZERO_NORMAL = 14

# State A's offset in normal-mode counts of the trimmed part, state B's the opposite.
# Quarter counts make both halves step on the same input, so a single sum moves by 2 at
# once. The tester takes four sums a quarter LSB apart at each calibration point, and
# their total comes out the same for every offset that is a multiple of a quarter count,
# so the five quarter offsets give one calibration. Every odd eighth of a count lies
# halfway between them and gives a second one, the harder case, which +0.125 stands for.
OFFSETS = (-0.5, -0.25, 0.0, 0.125, 0.25, 0.5)
LIMIT_LSB = 0.5

# Every transition of the sum inside 16 windows is judged, about one in 37 of those
# from 0.01 to 1.19 V, with the windows at both ends of the range. A window is 3.5
# counts of the sum wide and swept in steps of 1/24 count. The transition lies between
# two steps, so its error is taken against whichever step is further from the
# calibrated level, which overstates it by at most one step, 1/48 LSB.
RANGE_V = (0.01, 1.19)
WINDOWS = 16
WINDOW_SUMS = 3.5
STEPS_PER_SUM = 24
WORKERS = 4


class ModelError(RuntimeError):
    pass


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def write_tables(folder, name, code, offset_v):
    """The ideal part at one trim code. The model has no trim input, so the capacitance rows are scaled."""
    lines = []
    noise = None
    scale = (trim.CAPACITANCE_BASE + code) / trim.DEFAULT_UNITS
    for line in TABLES.read_text().splitlines():
        words = line.split()
        if words and words[0] == "capacitance":
            if len(words) != 6:
                raise ModelError(f"{TABLES}: garbled line {line!r}")
            words[5] = f"{float(words[5]) * scale:.9e}"
        elif words and words[0] == "noise":
            noise = float(words[1])
        elif words and words[0] == "offset":
            raise ModelError(f"{TABLES} must leave the offsets to the test")
        lines.append(" ".join(words))
    if noise != 0.0:
        raise ModelError(f"{TABLES} must give noise 0, found {noise}")
    lines += [f"offset 0 0.6 {offset_v:.9e}", f"offset 1 0.6 {-offset_v:.9e}"]
    path = folder / f"tables_{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(binary, tables, output, low, step, points, test=False):
    """Rows of input, code, count_a, count_b, clip_low, clip_high and code_fine."""
    command = ["vvp", "-n", str(binary), f"+tables={tables}", f"+out={output}",
               f"+vin_low={low:.9f}", f"+vin_step={step:.9e}", f"+points={points}"]
    if test:
        command.append("+test")
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in (done.stdout + done.stderr).upper():
        raise ModelError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")

    rows = []
    for line in output.read_text().splitlines():
        words = line.split()
        if len(words) != 7:
            raise ModelError(f"{output}: expected 7 columns, found {line!r}")
        rows.append([float(words[0])] + [int(word) for word in words[1:]])
    if len(rows) != points:
        raise ModelError(f"{output}: {len(rows)} conversions of {points}")
    return rows


def record_lines(mode, code, rows):
    return [f"{mode} {code} {vin:.9f} {count_a} {count_b} {value} {clip_low} {clip_high}"
            for vin, value, count_a, count_b, clip_low, clip_high, _ in rows]


def write_record(path, lines):
    path.write_text("\n".join([procedure.HEADER, *lines, f"end {len(lines)}"]) + "\n")
    return procedure.read_record(path)


def calibrated_part(binary, folder, offset_v):
    """The tester's flow: test mode at the default code, trim, normal mode at the chosen code."""
    tables = write_tables(folder, "default", trim.DEFAULT_CODE, offset_v)
    test_rows = sweep(binary, tables, folder / "test.txt", 0.2, 0.3, 3, test=True)
    lines = record_lines("test", trim.DEFAULT_CODE, test_rows)
    code = procedure.choose_trim(write_record(folder / "test.rec", lines))

    tables = write_tables(folder, "trimmed", code, offset_v)
    for number, point in enumerate(procedure.CALIBRATION_POINTS):
        rows = sweep(binary, tables, folder / f"normal_{number}.txt", point, procedure.DITHER_STEP_V,
                     procedure.DITHER_COUNT)
        lines += record_lines("normal", code, rows)
    calibration = procedure.calibrate(write_record(folder / "part.rec", lines))
    return calibration, tables


def transitions(rows, calibration):
    """Error in LSB at each change of the sum in one window, and the input where it lies."""
    errors = []
    for before, after in zip(rows, rows[1:]):
        sums = []
        for vin, _, count_a, count_b, clip_low, clip_high, code_fine in (before, after):
            if clip_low or clip_high:
                raise ModelError(f"conversion at {vin:.6f} V is clipped")
            if code_fine != max(0, count_a + count_b - 2 * ZERO_NORMAL):
                raise ModelError(f"code_fine {code_fine} at {vin:.6f} V does not match counts {count_a} and {count_b}")
            sums.append(count_a + count_b)
        if sums[1] < sums[0]:
            raise ModelError(f"the sum falls from {sums[0]} to {sums[1]} at {after[0]:.6f} V")
        if sums[1] == sums[0]:
            continue
        level = calibration.volts((sums[0] + sums[1]) / 2)
        error = max(abs(level - before[0]), abs(level - after[0])) / (2 * calibration.sum_gain_v)
        errors.append((error, (before[0] + after[0]) / 2))
    return errors


@pytest.mark.parametrize("offset_counts", OFFSETS)
def test_calibrated_error_at_transitions(model, tmp_path, offset_counts):
    # The offset is given in counts of the trimmed part, so the code is worked out from the tables first
    expected_code = trim.choose_code(FULL_SCALE_DEFAULT)
    count_v = FULL_SCALE_V / trim.predicted_counts(FULL_SCALE_DEFAULT, expected_code)
    offset_v = offset_counts * count_v

    calibration, tables = calibrated_part(model, tmp_path, offset_v)
    assert calibration.trim_code == expected_code

    # Windows
    width = WINDOW_SUMS * calibration.sum_gain_v
    step = calibration.sum_gain_v / STEPS_PER_SUM
    points = int(WINDOW_SUMS * STEPS_PER_SUM) + 1
    starts = [RANGE_V[0] + k * (RANGE_V[1] - width - RANGE_V[0]) / (WINDOWS - 1) for k in range(WINDOWS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep, model, tables, tmp_path / f"window_{k}.txt", start, step, points)
                for k, start in enumerate(starts)]
        windows = [job.result() for job in jobs]

    errors = []
    for start, rows in zip(starts, windows):
        found = transitions(rows, calibration)
        if not found:
            raise ModelError(f"no transition of the sum in the window from {start:.6f} V")
        errors += found
    worst, where = max(errors)

    report = (f"offset {offset_counts:+.3f} counts ({1e3 * offset_v:+.4f} mV): trim code {calibration.trim_code}, "
              f"sum {calibration.sum_zero:.3f} at 0 V, {1e3 * calibration.sum_gain_v:.5f} mV per count of the sum, "
              f"{len(errors)} transitions judged, worst calibrated error {worst:.3f} LSB at {where:.4f} V")
    print(f"\n{report}")
    (tmp_path / "calibrated_error.txt").write_text(report + "\n")
    assert worst <= LIMIT_LSB, report
