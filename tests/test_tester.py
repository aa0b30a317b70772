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


# Ideal staircase, worked by hand:
# test slope (171 - 51) / (2 * 0.6 V) = 100 counts/V, ratio 120 / 60 = 2,
# offset (-1 + 0.5) / 2 = -0.25 counts = -2.5 mV, normal slope (1801 - 201) / (2 * 1 V) = 800 counts/V,
# gain 1.25 mV per count, zero code (201 + 0.5) / 2 - 14 - 80 = 6.75,
# slope tolerance 0.01 + 2 / 120 + 2 / 1600

def test_ideal_record():
    calibration = run("ideal.rec")

    assert calibration.gain_v == pytest.approx(1.25e-3, rel=EXACT)
    assert calibration.zero_code == pytest.approx(6.75, rel=EXACT)
    assert calibration.test_slope == pytest.approx(100.0, rel=EXACT)
    assert calibration.test_ratio == pytest.approx(2.0, rel=EXACT)
    assert calibration.offset_counts == pytest.approx(-0.25, rel=EXACT)
    assert calibration.offset_mv == pytest.approx(-2.5, rel=EXACT)
    assert calibration.slope_error == pytest.approx(0.0, abs=EXACT)
    assert calibration.slope_tolerance == pytest.approx(0.01 + 2 / 120 + 2 / 1600, rel=EXACT)
    assert calibration.volts(87) == pytest.approx(1.25e-3 * (87 - 6.75), rel=EXACT)


def test_command_writes_calibration(tmp_path):
    output = tmp_path / "part.json"
    done = run_command(IDEAL, output)

    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("PASS")
    written = json.loads(output.read_text())
    assert written["gain_v"] == pytest.approx(1.25e-3, rel=EXACT)
    assert written["zero_code"] == pytest.approx(6.75, rel=EXACT)
    assert written["offset_mv"] == pytest.approx(-2.5, rel=EXACT)
    assert [path.name for path in tmp_path.iterdir()] == ["part.json"]


# Slope errors

def test_test_slope_doubled():
    with pytest.raises(procedure.TesterError, match="test-mode slope of 200.00 counts/V"):
        run("test_slope_double.rec")


def test_normal_slope_halved():
    with pytest.raises(procedure.TesterError, match="normal-mode slope of 400.0 counts/V"):
        run("normal_slope_half.rec")


def test_slopes_disagree():
    with pytest.raises(procedure.TesterError, match=r"\+6\.25% from eight times the test-mode slope"):
        run("slope_mismatch.rec")


def test_ratio_outside(tmp_path):
    path = variant(tmp_path, "test 0.5 55 56 53 0 0", "test 0.5 59 60 57 0 0")
    with pytest.raises(procedure.TesterError, match="test ratio of 1.765"):
        calibrate(read_record(path))


# Unequal half counts: offset (count_a - count_b + 0.5) / 2 counts at 100 counts/V

@pytest.mark.parametrize("name, counts, millivolts", [
    ("offset_a_high.rec", 0.75, 7.5),
    ("offset_b_high.rec", -1.25, -12.5),
])
def test_offset_sign_and_size(name, counts, millivolts):
    calibration = run(name)

    assert calibration.offset_counts == pytest.approx(counts, rel=EXACT)
    assert calibration.offset_mv == pytest.approx(millivolts, rel=EXACT)
    assert calibration.gain_v == pytest.approx(1.25e-3, rel=EXACT)


@pytest.mark.parametrize("name, millivolts", [
    ("offset_a_fail.rec", r"\+12\.50 mV"),
    ("offset_b_fail.rec", r"-17\.50 mV"),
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
    path = variant(tmp_path, "end 6\n", "")
    with pytest.raises(procedure.TesterError, match="no end line"):
        read_record(path)


def test_end_line_count(tmp_path):
    path = variant(tmp_path, "end 6", "end 7")
    with pytest.raises(procedure.TesterError, match="end line gives 7 conversions but the record holds 6"):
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
    ("ramp_adc tester record 1", "ramp_adc tester record 2", "expected the header"),
    ("test 0.8 85 86 83 0 0", "test 0.8 85 193 139 0 1", "count_b of 193 lies outside the test window"),
    ("test 0.8 85 86 83 0 0", "test 0.8 85 86 84 0 0", "code 84 does not match"),
    ("test 0.8 85 86 83 0 0", "test 0.8 85 86 83 1 0", "clip_low is 1"),
    ("test 0.8 85 86 83 0 0", "test 0.8 85 86 83 0 1", "clip_high is set"),
    ("test 0.8 85 86 83 0 0", "test 0.8 85 86 83 0 0 1", "expected 'mode input_v"),
    ("test 0.8 85 86 83 0 0", "fast 0.8 85 86 83 0 0", "mode must be normal or test"),
    ("test 0.8 85 86 83 0 0", "test 1.3 85 86 83 0 0", "outside 0 to 1.2 V"),
    ("end 6", "end 6\ntest 0.8 85 86 83 0 0", "text after the end line"),
])
def test_inconsistent_record(tmp_path, old, new, message):
    with pytest.raises(procedure.TesterError, match=message):
        read_record(variant(tmp_path, old, new))


def test_zero_count_needs_clip_low(tmp_path):
    path = variant(tmp_path, "test 0.0 5 6 3 0 0", "test 0.0 0 6 0 0 0")
    with pytest.raises(procedure.TesterError, match="clip_low is 0"):
        read_record(path)


def test_full_window_without_clip_high(tmp_path):
    # a half that trips on the edge that fills the window keeps clip_high low
    path = variant(tmp_path, "test 0.0 5 6 3 0 0", "test 0.0 191 192 189 0 0")
    assert len(read_record(path)) == 6


@pytest.mark.parametrize("old, new, message", [
    ("normal 1.1 900 901 887 0 0\n", "", "no normal conversion at 1.1 V"),
    ("test 0.2 25 26 23 0 0", "test 0.21 25 26 23 0 0", "no test conversion at 0.2 V"),
    ("end 6", "test 0.5 55 56 53 0 0\nend 7", "two test conversions at 0.5 V"),
    ("normal 1.1 900 901 887 0 0", "normal 1.1 1536 1536 1522 0 1", "normal conversion at 1.1 V .* is clipped"),
])
def test_required_conversions(tmp_path, old, new, message):
    if new == "":
        text = IDEAL.read_text().replace(old, "").replace("end 6", "end 5")
        path = tmp_path / "variant.rec"
        path.write_text(text)
    else:
        path = variant(tmp_path, old, new)
    with pytest.raises(procedure.TesterError, match=message):
        calibrate(read_record(path))
