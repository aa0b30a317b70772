import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import procedure  # noqa: E402
from tester.procedure import calibrate, read_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tester"
IDEAL = CASES / "ideal.rec"
EXACT = 1e-12


def run(name):
    return calibrate(read_record(CASES / name))


def variant(folder, old, new):
    """The ideal record with one piece of text replaced."""
    text = IDEAL.read_text()
    assert text.count(old) == 1, old
    path = folder / "variant.rec"
    path.write_text(text.replace(old, new))
    return path


def run_command(record, output):
    return subprocess.run(
        [sys.executable, "-m", "tester", str(record), str(output)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


# Ideal part, worked by hand:
# test slope (161 - 51) / (2 * 0.6 V) = 91.667 counts/V, ratio 110 / 56 = 1.9643,
# offset (-1 + 0.5) / 2 = -0.25 counts = -0.25 / 91.667 V = -2.7273 mV,
# full scale at code 24 (161 - 51) / 2 * 1.2 / 0.6 * 8 = 880 counts, so code 49 (880 * 150 / 125 = 1056).
# The part's sum is 39 + 1760 counts/V, so at 0.1 V + k * h (h = 0.285 mV, k = 0..3) its levels are
# 215 + 0.5016 k, rounded to 215, 216, 216 and 217, and the same plus 1760 at 1.1 V.
# Both points hold the same pattern, so the least-squares slope of the sum is
# (8 * 0.5 V * 880 + 2 * 3h) / (8 * (0.5 V)^2 + 2 * 5h^2) = (1760 + 3h) / (1 + 5h^2) = 1760.00014 per volt.
# The line passes through the means, 1096 at 0.6 V + 1.5h, so the sum at 0 V is 39.2475. The rounded
# sums read 0.2476 above the true mean at each point (216 against 215.7524), close to the quarter count
# of the sum that four steps of a quarter LSB can leave at most.
# slope tolerance 0.01 + 2 / 110 + 2 / 1760, with 1760 the rise between the mean sums
IDEAL_OFFSET_MV = -0.25 * 1.2 / 110 * 1e3
STEP = 0.285e-3
IDEAL_SUM_SLOPE = (1760 + 3 * STEP) / (1 + 5 * STEP ** 2)
IDEAL_SUM_ZERO = 1096 - IDEAL_SUM_SLOPE * (0.6 + 1.5 * STEP)


def test_ideal_record():
    calibration = run("ideal.rec")

    assert calibration.trim_code == 49
    assert calibration.sum_gain_v == pytest.approx(1 / IDEAL_SUM_SLOPE, rel=EXACT)
    assert calibration.sum_gain_v == pytest.approx(1 / 1760.00014, rel=1e-9)
    assert calibration.sum_zero == pytest.approx(IDEAL_SUM_ZERO, rel=EXACT)
    assert calibration.sum_zero == pytest.approx(39.2475, abs=1e-4)
    assert calibration.test_slope == pytest.approx(110 / 1.2, rel=EXACT)
    assert calibration.test_ratio == pytest.approx(110 / 56, rel=EXACT)
    assert calibration.offset_counts == pytest.approx(-0.25, rel=EXACT)
    assert calibration.offset_mv == pytest.approx(IDEAL_OFFSET_MV, rel=EXACT)
    assert calibration.slope_error == pytest.approx(IDEAL_SUM_SLOPE / 1760 - 1, abs=EXACT)
    assert calibration.slope_tolerance == pytest.approx(0.01 + 2 / 110 + 2 / 1760, rel=EXACT)
    assert calibration.volts(1096) == pytest.approx(0.6 + 1.5 * STEP, rel=EXACT)
    assert calibration.volts(1000) == pytest.approx((1000 - IDEAL_SUM_ZERO) / IDEAL_SUM_SLOPE, rel=EXACT)


def test_trim_choice():
    assert procedure.choose_trim(read_record(IDEAL)) == 49


def test_command_writes_calibration(tmp_path):
    output = tmp_path / "part.json"
    done = run_command(IDEAL, output)

    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("PASS")
    written = json.loads(output.read_text())
    assert written["trim_code"] == 49
    assert written["sum_gain_v"] == pytest.approx(1 / IDEAL_SUM_SLOPE, rel=EXACT)
    assert written["sum_zero"] == pytest.approx(IDEAL_SUM_ZERO, rel=EXACT)
    assert written["offset_mv"] == pytest.approx(IDEAL_OFFSET_MV, rel=EXACT)
    assert [path.name for path in tmp_path.iterdir()] == ["part.json"]


# Slope errors

def test_test_slope_doubled():
    with pytest.raises(procedure.TesterError, match="test-mode slope of 183.33 counts/V"):
        run("test_slope_double.rec")


def test_normal_slope_halved():
    with pytest.raises(procedure.TesterError, match="normal-mode slope of 440.0 counts/V"):
        run("normal_slope_half.rec")


def test_slopes_disagree():
    with pytest.raises(procedure.TesterError,
                       match=r"\+6\.25% from eight times the test-mode slope scaled to trim code 49"):
        run("slope_mismatch.rec")


def test_ratio_outside(tmp_path):
    # 110 / 60
    path = variant(tmp_path, "test 24 0.5 53 54 51 0 0", "test 24 0.5 55 56 53 0 0")
    with pytest.raises(procedure.TesterError, match="test ratio of 1.833"):
        calibrate(read_record(path))


# The same sums with 0.5 V applied 1 mV high and 0.8 V 1 mV low give
# 110 / 0.599 / (56 / 0.301) * 2 = 1.97412 against 1.96429 at the nominal inputs.
def test_ratio_from_applied_inputs(tmp_path):
    path = variant(tmp_path, "test 24 0.5 53 54 51 0 0", "test 24 0.501 53 54 51 0 0")
    path.write_text(path.read_text().replace("test 24 0.8 80 81 78 0 0", "test 24 0.799 80 81 78 0 0"))
    calibration = calibrate(read_record(path))
    assert calibration.test_ratio == pytest.approx(110 / 0.599 / (56 / 0.301) * 2, rel=EXACT)
    assert calibration.test_ratio == pytest.approx(1.97412, abs=1e-5)


# Unequal half counts: offset (count_a - count_b + 0.5) / 2 counts at 110 / 1.2 counts/V

@pytest.mark.parametrize("name, counts, millivolts", [
    ("offset_a_high.rec", 0.75, 8.18182),
    ("offset_b_high.rec", -1.25, -13.63636),
])
def test_offset_sign_and_size(name, counts, millivolts):
    calibration = run(name)

    assert calibration.offset_counts == pytest.approx(counts, rel=EXACT)
    assert calibration.offset_mv == pytest.approx(millivolts, abs=1e-5)
    assert calibration.sum_gain_v == pytest.approx(1 / IDEAL_SUM_SLOPE, rel=EXACT)
    assert calibration.sum_zero == pytest.approx(IDEAL_SUM_ZERO, rel=EXACT)


# 1.25 and -1.75 counts
@pytest.mark.parametrize("name, millivolts", [
    ("offset_a_fail.rec", r"\+13\.64 mV"),
    ("offset_b_fail.rec", r"-19\.09 mV"),
])
def test_offset_outside(name, millivolts):
    with pytest.raises(procedure.TesterError, match=f"comparator offset of {millivolts}"):
        run(name)


# Truncated and garbled records

def test_truncated_record_leaves_no_output(tmp_path):
    output = tmp_path / "part.json"
    output.write_text("calibration of an earlier part\n")
    done = run_command(CASES / "truncated.rec", output)

    assert done.returncode == 1
    assert "truncated.rec" in done.stderr and "line 6" in done.stderr
    assert not output.exists()
    assert list(tmp_path.iterdir()) == []


def test_end_line_missing(tmp_path):
    path = variant(tmp_path, "end 12\n", "")
    with pytest.raises(procedure.TesterError, match="no end line"):
        read_record(path)


def test_end_line_count(tmp_path):
    path = variant(tmp_path, "end 12", "end 13")
    with pytest.raises(procedure.TesterError, match="end line gives 13 conversions but the record holds 12"):
        read_record(path)


def test_garbled_line(tmp_path):
    with pytest.raises(procedure.TesterError, match=r"line 5: count_a is not an integer: '5x'"):
        read_record(CASES / "garbled.rec")

    done = run_command(CASES / "garbled.rec", tmp_path / "part.json")
    assert done.returncode == 1
    assert not (tmp_path / "part.json").exists()


def test_missing_record(tmp_path):
    done = run_command(tmp_path / "absent.rec", tmp_path / "part.json")
    assert done.returncode == 1
    assert "absent.rec" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("ramp_adc tester record 2", "ramp_adc tester record 3", "expected the header"),
    ("test 24 0.8 80 81 78 0 0", "test 24 0.8 80 193 134 0 1", "count_b of 193 lies outside the test window"),
    ("test 24 0.8 80 81 78 0 0", "test 24 0.8 80 81 79 0 0", "code 79 does not match"),
    ("test 24 0.8 80 81 78 0 0", "test 24 0.8 80 81 78 1 0", "clip_low is 1"),
    ("test 24 0.8 80 81 78 0 0", "test 24 0.8 80 81 78 0 1", "clip_high is set"),
    ("test 24 0.8 80 81 78 0 0", "test 24 0.8 80 81 78 0 0 1", "expected 'mode trim input_v"),
    ("test 24 0.8 80 81 78 0 0", "test 0.8 80 81 78 0 0", "expected 'mode trim input_v"),
    ("test 24 0.8 80 81 78 0 0", "fast 24 0.8 80 81 78 0 0", "mode must be normal or test"),
    ("test 24 0.8 80 81 78 0 0", "test 24 1.3 80 81 78 0 0", "outside 0 to 1.2 V"),
    ("test 24 0.8 80 81 78 0 0", "test 64 0.8 80 81 78 0 0", "trim code 64 lies outside 0 to 63"),
    ("test 24 0.8 80 81 78 0 0", "test x 0.8 80 81 78 0 0", "trim is not an integer"),
    ("end 12", "end 12\ntest 24 0.8 80 81 78 0 0", "text after the end line"),
])
def test_inconsistent_record(tmp_path, old, new, message):
    with pytest.raises(procedure.TesterError, match=message):
        read_record(variant(tmp_path, old, new))


def test_version_1_refused(tmp_path):
    path = tmp_path / "old.rec"
    path.write_text("ramp_adc tester record 1\ntest 0.2 25 26 23 0 0\nend 1\n")
    with pytest.raises(procedure.TesterError, match="version 1 record gives no trim code"):
        read_record(path)

    done = run_command(path, tmp_path / "part.json")
    assert done.returncode == 1
    assert "version 1" in done.stderr
    assert not (tmp_path / "part.json").exists()


def test_zero_count_needs_clip_low(tmp_path):
    path = variant(tmp_path, "test 24 0.0 7 8 5 0 0", "test 24 0.0 0 8 1 1 0")
    assert read_record(path)[0].clip_low
    path = variant(tmp_path, "test 24 0.0 7 8 5 0 0", "test 24 0.0 0 8 1 0 0")
    with pytest.raises(procedure.TesterError, match="clip_low is 0"):
        read_record(path)


def test_full_window_without_clip_high(tmp_path):
    # a half that trips on the edge that fills the window keeps clip_high low
    path = variant(tmp_path, "test 24 0.0 7 8 5 0 0", "test 24 0.0 191 192 189 0 0")
    assert len(read_record(path)) == 12


@pytest.mark.parametrize("old, new, message", [
    ("normal 49 1.1 987 988 974 0 0\n", "", r"found 3 of the 4 normal conversions at 1\.1 V \+ k x 0\.285 mV"),
    ("test 24 0.2 25 26 23 0 0", "test 24 0.21 25 26 23 0 0", "no test conversion at 0.2 V at trim code 24"),
    ("end 12", "test 24 0.5 53 54 51 0 0\nend 13", "two test conversions at 0.5 V"),
    ("normal 49 1.1 987 988 974 0 0", "normal 49 1.1 1536 1536 1522 0 1", "normal conversion at 1.1 V .* is clipped"),
])
def test_required_conversions(tmp_path, old, new, message):
    if new == "":
        text = IDEAL.read_text().replace(old, "").replace("end 12", "end 11")
        path = tmp_path / "variant.rec"
        path.write_text(text)
    else:
        path = variant(tmp_path, old, new)
    with pytest.raises(procedure.TesterError, match=message):
        calibrate(read_record(path))


# Each part of the flow at its own code: test mode at the default code, normal mode at the chosen one

@pytest.mark.parametrize("old, new, message", [
    ("test 24 0.2 25 26 23 0 0", "test 49 0.2 25 26 23 0 0",
     "no test conversion at 0.2 V at trim code 24, the default code"),
    ("normal 49 0.1 107 108 94 0 0", "normal 24 0.1 107 108 94 0 0",
     "found 3 of the 4 normal conversions at 0.1 V .* at trim code 49, the code chosen from the test-mode conversions"),
    ("normal 49 1.1 987 988 974 0 0", "normal 48 1.1 987 988 974 0 0",
     "found 3 of the 4 normal conversions at 1.1 V .* at trim code 49"),
])
def test_conversions_at_the_wrong_code(tmp_path, old, new, message):
    with pytest.raises(procedure.TesterError, match=message):
        calibrate(read_record(variant(tmp_path, old, new)))


def test_conversions_at_other_codes_ignored(tmp_path):
    extra = "test 49 0.2 30 31 28 0 0\nnormal 24 0.1 90 91 77 0 0\nend 14"
    calibration = calibrate(read_record(variant(tmp_path, "end 12", extra)))
    assert calibration.trim_code == 49
    assert calibration.sum_zero == pytest.approx(IDEAL_SUM_ZERO, rel=EXACT)


# Four conversions a quarter LSB apart at each calibration point

STEPS = [
    "normal 49 0.1 107 108 94 0 0",
    "normal 49 0.100285 108 108 94 0 0",
    "normal 49 0.10057 108 108 94 0 0",
    "normal 49 0.100855 108 109 95 0 0",
]


def low_point(folder, lines):
    """The ideal record with other conversions in place of its four at 0.1 V."""
    text = IDEAL.read_text()
    block = "".join(f"{line}\n" for line in STEPS)
    assert text.count(block) == 1
    text = text.replace(block, "".join(f"{line}\n" for line in lines))
    path = folder / "variant.rec"
    path.write_text(text.replace("end 12", f"end {8 + len(lines)}"))
    return path


@pytest.mark.parametrize("lines, message", [
    ([STEPS[0], STEPS[1], STEPS[3]],
     r"found 3 of the 4 normal conversions at 0\.1 V \+ k x 0\.285 mV at trim code 49, "
     r"the code chosen from the test-mode conversions \(lines 10, 11, 12\), "
     r"none between 0\.100285 and 0\.100855 V"),
    ([STEPS[0]], r"found 1 of the 4 normal conversions at 0\.1 V .* \(line 10\)"),
    ([], "no normal conversion at 0.1 V at trim code 49"),
    ([STEPS[0], STEPS[1], STEPS[1], STEPS[2], STEPS[3]],
     r"two normal conversions at the same point of 0\.1 V \+ k x 0\.285 mV at trim code 49: "
     r"0\.100285 V \(line 11\) and 0\.100285 V \(line 12\)"),
    ([STEPS[0], STEPS[1], STEPS[1], STEPS[3]],
     r"two normal conversions at the same point .* \(line 11\) .* \(line 12\)"),
    ([*STEPS, "normal 49 0.10114 109 109 95 0 0"], r"5 normal conversions at 0\.1 V .* where 4 are needed"),
    ([STEPS[0], STEPS[1], "normal 49 0.1007 108 108 94 0 0", STEPS[3]],
     "step by 0.415 mV from line 11 to line 12"),
    (["normal 49 0.10102 107 108 94 0 0", "normal 49 0.10126 108 108 94 0 0",
      "normal 49 0.1015 108 108 94 0 0", "normal 49 0.10174 108 109 95 0 0"],
     r"first normal conversion .* \(line 10\) lies at 0\.10102 V, more than 1 mV from 0\.1 V"),
])
def test_calibration_steps_refused(tmp_path, lines, message):
    with pytest.raises(procedure.TesterError, match=message):
        calibrate(read_record(low_point(tmp_path, lines)))


@pytest.mark.parametrize("name, message", [
    ("step_missing.rec", r"found 3 of the 4 normal conversions at 0\.1 V .* \(lines 8, 9, 10\), "
                         r"none between 0\.100285 and 0\.100855 V"),
    ("step_repeated.rec", r"two normal conversions at the same point of 1\.1 V .* "
                          r"1\.10057 V \(line 14\) and 1\.10057 V \(line 16\)"),
])
def test_calibration_step_record(tmp_path, name, message):
    with pytest.raises(procedure.TesterError, match=message):
        run(name)

    output = tmp_path / "part.json"
    done = run_command(CASES / name, output)
    assert done.returncode == 1
    assert name in done.stderr
    assert not output.exists()


def test_calibration_steps_in_any_order(tmp_path):
    calibration = calibrate(read_record(low_point(tmp_path, STEPS[::-1])))
    assert calibration.sum_gain_v == pytest.approx(1 / IDEAL_SUM_SLOPE, rel=EXACT)
    assert calibration.sum_zero == pytest.approx(IDEAL_SUM_ZERO, rel=EXACT)


# The source may be 1 mV off as long as it steps evenly
@pytest.mark.parametrize("shift", [-0.001, 0.001])
def test_calibration_steps_shifted(tmp_path, shift):
    lines = []
    for line in STEPS:
        words = line.split()
        words[2] = f"{float(words[2]) + shift:.6f}"
        lines.append(" ".join(words))
    calibration = calibrate(read_record(low_point(tmp_path, lines)))
    assert calibration.trim_code == 49
