#!/usr/bin/env python3
"""Block tables at one corner, the real-number model's INL and DNL, and its test-mode code."""

import bisect
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester.linearity import measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# The 30-sample swap_offset run on the extracted comparator and swap network gave
# a raw offset of -7.19 to +3.12 mV (mean +/- 3 sigma, tt). The model is also run
# with this offset of either sign in place of the nominal one.
RAW_OFFSET_COVER = 7.5e-3

# Normal-mode sweep over the input range, 16 steps to a nominal LSB
SWEEP_LOW = 0.0
SWEEP_HIGH = 1.2
STEPS_PER_LSB = 16
NOMINAL_LSB = 1.2 / 1024

TEST_INPUT = 0.5
SEED = 1


class CharacterisationError(RuntimeError):
    pass


def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise CharacterisationError(f"{' '.join(map(str, command))} failed, see {log}")
    return text


def with_root(text, folder):
    """Puts the project's path for $ROOT, as signoff does for its decks, in included files too."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            source = ROOT / words[1].removeprefix("$ROOT/")
            copy = folder / source.name
            copy.write_text(with_root(source.read_text(), folder))
            line = f".include {copy}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def ngspice(folder, name, body, includes=(), params=()):
    """Runs one deck body after the corner's header, the cells and the kit's standard cells."""
    lines = [f"* model characterisation: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key} = {value}" for key, value in params]
    lines += [with_root(body, folder).rstrip().removesuffix(".end"), ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    text = run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    for line in text.splitlines():
        if line.startswith("Error") or "simulation interrupted" in line.lower():
            raise CharacterisationError(f"{name}: {line.strip()}, see {folder / (name + '.log')}")
    return text


def tagged(text, tag, fields, name):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != fields + 1:
                raise CharacterisationError(f"{name}: garbled line '{line}'")
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise CharacterisationError(f"{name}: no '{tag}' lines")
    return rows


def figure(text, name, deck):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise CharacterisationError(f"{deck}: no figure {name}")


def columns(path, count):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise CharacterisationError(f"{path}:{number}: expected {count} columns")
        rows.append([float(word) for word in words])
    if not rows:
        raise CharacterisationError(f"{path} is empty")
    return rows


def interpolate(xs, ys, x):
    k = min(max(bisect.bisect(xs, x) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# Tables from the transistor runs
def capacitance_rows(folder, current, rate, swap):
    """C(V) = (I_dc(V) - i(t)) / rate on the rising edges, averaged in 10 mV bins."""
    levels, currents = zip(*current)
    data = columns(folder / f"sweep_{swap}", 6)
    bins = {}
    for before, here, after in zip(data, data[1:], data[2:]):
        slope = (after[1] - before[1]) / (after[0] - before[0])
        if abs(slope / rate - 1) > 1e-3:
            continue
        vin_row = round(here[3], 1)
        level = round(here[1], 2)
        capacitance = (interpolate(levels, currents, here[1]) - here[5]) / rate
        bins.setdefault((vin_row, level), []).append(capacitance)
    rows = []
    for (vin_row, level), values in sorted(bins.items()):
        if levels[0] <= level <= vin_row and len(values) >= 2:
            rows.append((swap, vin_row, level, sum(values) / len(values)))
    if len(rows) < 20:
        raise CharacterisationError(f"sweep_{swap}: only {len(rows)} capacitance points")
    return rows


def characterise(folder):
    ramp_adc = ROOT / "spice/ramp_adc.spice"
    decks = ROOT / "model/decks"
    with ThreadPoolExecutor(max_workers=3) as pool:
        ramp_job = pool.submit(ngspice, folder, "ramp_table", (decks / "ramp_table.sp").read_text())
        start_job = pool.submit(ngspice, folder, "ramp_start", (decks / "ramp_start.sp").read_text(),
                                includes=[ramp_adc])
        noise_job = pool.submit(ngspice, folder, "comparator_noise",
                                (ROOT / "benches/comparator_noise.sp").read_text())
        convert_job = pool.submit(ngspice, folder, "convert", (ROOT / "benches/convert.sp").read_text())

        start_text = start_job.result()
        starts = {int(mode == "test"): value
                  for mode, value in ((row.split()[1], float(row.split()[2]))
                                      for row in start_text.splitlines() if row.startswith("start "))}
        if set(starts) != {0, 1}:
            raise CharacterisationError("ramp_start: no start level for both modes")
        slope_normal = (figure(start_text, "normal_2", "ramp_start")
                        - figure(start_text, "normal_1", "ramp_start")) / 1e-6
        slope_test = (figure(start_text, "test_2", "ramp_start")
                      - figure(start_text, "test_1", "ramp_start")) / 0.5e-6
        lag_job = pool.submit(ngspice, folder, "lag_table", (decks / "lag_table.sp").read_text(),
                              params=[("slope_normal", f"{slope_normal:.6g}"),
                                      ("slope_test", f"{slope_test:.6g}")])

        ramp_job.result()
        noise_text = noise_job.result()
        convert_text = convert_job.result()
        lag_text = lag_job.result()

    current = {mode: columns(folder / f"current_{mode}", 2) for mode in (0, 1)}
    rate = 1e6
    capacitance = capacitance_rows(folder, current[0], rate, 0) + capacitance_rows(folder, current[0], rate, 1)
    offsets = tagged(lag_text, "offset", 3, "lag_table")
    lags = tagged(lag_text, "lag", 4, "lag_table")
    noise_uv = figure(noise_text, "vn_uv", "comparator_noise")

    transistor = {name: figure(convert_text, name, "convert")
                  for name in ("code_0v5", "count_a_0v5", "count_b_0v5", "clip_low_0v5", "clip_high_0v5")}

    lines = []
    for mode, name in ((0, "normal"), (1, "test")):
        lines += [f"current {name} {level:.6g} {value:.9e}" for level, value in current[mode]]
        # The normal-mode capacitance serves both modes, see the deck.
        lines += [f"capacitance {name} {swap} {vin_row:.6g} {level:.6g} {value:.9e}"
                  for swap, vin_row, level, value in capacitance]
    lines += [f"lag {int(swap)} {vin_level:.6g} {slope:.6g} {value:.6e}" for swap, vin_level, slope, value in lags]
    lines += [f"noise {noise_uv * 1e-6:.6e}"]
    lines += [f"start {name} {starts[mode]:.6e}" for mode, name in ((0, "normal"), (1, "test"))]

    nominal = lines + [f"offset {int(swap)} {vin_level:.6g} {value:.6e}" for swap, vin_level, value in offsets]
    tables = {"nominal": nominal}
    for sign, name in ((1, "plus"), (-1, "minus")):
        # One raw offset, seen with opposite signs in the two swap states
        tables[name] = lines + [f"offset 0 0.6 {sign * RAW_OFFSET_COVER:.6e}",
                                f"offset 1 0.6 {-sign * RAW_OFFSET_COVER:.6e}"]
    for name, content in tables.items():
        (folder / f"tables_{name}.txt").write_text("\n".join(content) + "\n")

    summary = {
        "slope_normal": slope_normal,
        "slope_test": slope_test,
        "noise_uv": noise_uv,
        "offsets": offsets,
        "lags": lags,
        "starts": starts,
    }
    return summary, transistor


def worst(results):
    """Largest INL and largest DNL magnitude over the offset runs, each from its own run."""
    if not results:
        raise CharacterisationError("no model runs to judge")
    return max(result.inl_lsb for result in results), max(result.dnl_lsb for result in results)


# Model runs
def compile_model(folder):
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model/ramp_adc_model.sv", ROOT / "model/model_tb.sv", ROOT / "rtl/adc_ctrl.sv"]
    run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], folder, "iverilog.log")
    return binary


def model_sweep(folder, binary, tables, name, low, step, points, test=False):
    output = folder / f"sweep_{name}.txt"
    command = ["vvp", "-n", str(binary), f"+tables={folder / tables}", f"+out={output}",
               f"+vin_low={low:.9f}", f"+vin_step={step:.9e}", f"+points={points}", f"+seed={SEED}"]
    if test:
        command.append("+test")
    text = run(command, folder, f"model_{name}.log")
    if "FATAL" in text.upper() or "ERROR" in text.upper():
        raise CharacterisationError(f"model run {name} failed, see {folder / f'model_{name}.log'}")
    rows = columns(output, 7)
    if len(rows) != points:
        raise CharacterisationError(f"model run {name}: {len(rows)} conversions of {points}")
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    summary, transistor = characterise(folder)
    binary = compile_model(folder)

    step = NOMINAL_LSB / STEPS_PER_LSB
    points = int(round((SWEEP_HIGH - SWEEP_LOW) / step)) + 1
    runs = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(model_sweep, folder, binary, f"tables_{name}.txt", name,
                                  SWEEP_LOW, step, points)
                for name in ("nominal", "plus", "minus")}
        test_job = pool.submit(model_sweep, folder, binary, "tables_nominal.txt", "test_0v5",
                               TEST_INPUT, 0.0, 1, True)
        for name, job in jobs.items():
            rows = job.result()
            runs[name] = measure([row[0] for row in rows], [int(row[1]) for row in rows])
        test_rows = test_job.result()

    model_code = test_rows[0][1]
    print(f"slope_normal_v_per_us = {summary['slope_normal'] * 1e-6:.5f}")
    print(f"slope_test_v_per_us = {summary['slope_test'] * 1e-6:.5f}")
    print(f"start_normal_mv = {summary['starts'][0] * 1e3:.4f}")
    print(f"noise_uv = {summary['noise_uv']:.2f}")
    for swap, vin_level, value in summary["offsets"]:
        if abs(vin_level - 0.6) < 1e-6:
            print(f"offset_{'ab'[int(swap)]}_mv = {value * 1e3:.4f}")
    print(f"raw_offset_cover_mv = {RAW_OFFSET_COVER * 1e3:.2f}")
    for name, result in runs.items():
        print(f"inl_{name}_lsb = {result.inl_lsb:.4f}")
        print(f"dnl_{name}_lsb = {result.dnl_lsb:.4f}")
        print(f"lsb_{name}_mv = {result.lsb_v * 1e3:.5f}")
    inl, dnl = worst(list(runs.values()))
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"model_code_0v5 = {model_code:.0f}")
    print(f"transistor_code_0v5 = {transistor['code_0v5']:.0f}")
    print(f"model_count_a_0v5 = {test_rows[0][2]:.0f}")
    print(f"model_count_b_0v5 = {test_rows[0][3]:.0f}")
    print(f"transistor_count_a_0v5 = {transistor['count_a_0v5']:.0f}")
    print(f"transistor_count_b_0v5 = {transistor['count_b_0v5']:.0f}")
    print(f"test_code_error = {abs(model_code - round(transistor['code_0v5'])):.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench with a message
        print(f"model characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
