#!/usr/bin/env python3
"""Slope trim at one corner as the tester sets it, with the trimmed part's full scale.

The tester reads the slope in test mode at the default code (0.2 V and 0.8 V), picks the
code with tester/trim.py, and the part is then converted at 0 V and 1.2 V in normal mode at
that code. The model bench does the same at the sign-off corners and more, so this bench
serves the range crossings.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ngspice_runs import KIT, STDCELL_SPICE, BenchError, deck, required, run_all, spiceinit, take  # noqa: E402
from tester import trim  # noqa: E402
from tester.procedure import Conversion, TesterError  # noqa: E402

PERIOD = 50e-9
# Every conversion starts at 2.2 us. Each half takes 41 clocks of preparation and its
# count, which the run allows 4% and 40 clocks beyond the prediction. The test-mode
# reading predicts the count to within about 31 clocks.
START = 2.2e-6
PREPARE_CLOCKS = 41
FIELDS = ["count_a", "count_b", "code", "clip_low", "clip_high"]

# Input, mode and end of each run whose length does not follow the trim. 12 us
# holds a 0.2 V test-mode or 0 V normal-mode conversion, and 21 us a 0.8 V
# test-mode one, of any part that the trim can reach (1346.5 counts untrimmed).
# A conversion that has not ended by then fails its measure of done.
MEASURE = {"measure_0v2": (0.2, "test", "12u"), "measure_0v8": (0.8, "test", "21u")}
ZERO = (0.0, "normal", "12u")


def record(figures, mode, trim_code, volts, source):
    count_a, count_b, code, clip_low, clip_high = (round(value) for value in take(figures, FIELDS, source))
    return Conversion(mode, trim_code, volts, count_a, count_b, code, clip_low, clip_high, 0)


def conversions(run_dir, init, includes, code, points):
    """Tester records of one conversion a point, each run in its own folder side by side."""
    folders = {}
    for tag, (volts, mode, stop) in points.items():
        params = {"vin_level": volts, "test": int(mode == "test"), "trim_code": code, "t_stop": stop}
        folders[run_dir / tag] = {"run.sp": deck(ROOT / "benches/conversion.sp", includes, ROOT, params),
                                  ".spiceinit": init}
    figures = run_all(folders)
    return {tag: record(figures[tag], mode, code, volts, f"conversion.sp in {tag}")
            for tag, (volts, mode, stop) in points.items()}


def stop_time(counts):
    """End of a normal-mode run expected to count this much in each half."""
    return f"{(START + 2 * (PREPARE_CLOCKS + 1.04 * counts + 40) * PERIOD) * 1e6:.1f}u"


def print_trim(counts_default, code, predicted, zero, full):
    """Figures of the trim and of the trimmed part's 0 V and 1.2 V conversions."""
    print(f"counts_default = {counts_default:.5g}")
    print(f"trim_code = {code}")
    print(f"counts_predicted = {predicted:.5g}")
    print(f"fs_counts = {(full.total - zero.total) / 2:g}")
    print(f"code_0v0 = {zero.code}")
    print(f"clip_low_0v0 = {zero.clip_low}")
    print(f"code_1v2 = {full.code}")
    print(f"clip_high_1v2 = {full.clip_high}")


def main():
    run_dir = Path(required("SIGNOFF_DIR"))
    kit = Path(required("PDK_ROOT")) / KIT
    includes = [required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), kit / STDCELL_SPICE]
    init = spiceinit(kit)
    if not (ROOT / "build/cosim/adc_ctrl_cosim.vvp").is_file():
        raise BenchError("build/cosim/adc_ctrl_cosim.vvp is missing, run make build")

    # Slope at the default code, from the tester's test-mode points
    measured = conversions(run_dir, init, includes, trim.DEFAULT_CODE, MEASURE)
    counts_default = trim.full_scale_counts(measured["measure_0v2"], measured["measure_0v8"])
    code = trim.choose_code(counts_default)

    # The trimmed part, 0 V and 1.2 V in normal mode
    predicted = trim.predicted_counts(counts_default, code)
    trimmed = conversions(run_dir, init, includes, code,
                          {"trimmed_0v0": ZERO, "trimmed_1v2": (1.2, "normal", stop_time(predicted))})
    zero, full = trimmed["trimmed_0v0"], trimmed["trimmed_1v2"]
    fs_counts = (full.total - zero.total) / 2
    if fs_counts <= 0:
        raise BenchError(f"the trimmed part gives {fs_counts} counts from 0 to 1.2 V")

    print_trim(counts_default, code, predicted, zero, full)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TesterError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
