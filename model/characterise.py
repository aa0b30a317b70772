#!/usr/bin/env python3
"""The trimmed part at one corner on transistors, its real-number model, and the model held to it.

The slope trim is set as the tester sets it, from test-mode conversions at the default
code. The trimmed part then converts 0, 0.3, 0.6, 0.9 and 1.2 V in normal mode, which
gives its full scale, and its comparator lag is taken at its own slope. Block runs at
both codes give the model's tables. The model's linearity is judged on noise-free
sweeps, its transition noise with every noise source on, and its codes against the
transistors' at the same inputs. With --untrimmed only the model of an untrimmed part
is built and judged, which needs no conversion on transistors.
"""

import bisect
import math
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import ramp_noise  # noqa: E402
import trim_search  # noqa: E402
from ngspice_runs import KIT, STDCELL_SPICE, BenchError, deck, required, run_all, spiceinit, take  # noqa: E402
from tester import trim  # noqa: E402
from tester.linearity import LinearityError, measure  # noqa: E402
from tester.procedure import TesterError  # noqa: E402

# The 30-sample swap_offset run on the extracted comparator and swap network gave a
# raw offset of -7.19 to +3.12 mV as mean +/- 3 sigma at tt (CI run of c8f306c), so
# sigma is 1.72 mV. Mismatch is only run at tt, and we take the same sigma at every
# corner about that corner's own nominal offset.
RAW_OFFSET_SIGMA = 1.72e-3
COVER_SIGMAS = 3

# Noise-free sweep over the input range, 16 steps to a nominal LSB
SWEEP_LOW = 0.0
SWEEP_HIGH = 1.2
STEPS_PER_LSB = 16
NOMINAL_LSB = 1.2 / 1024

# Transition noise from the steepness of one transition at each of these inputs,
# 31 inputs over +/- 0.75 LSB and 40 conversions at each
NOISE_LEVELS = (0.1, 0.3, 0.6, 0.9, 1.1)
NOISE_SPAN_LSB = 0.75
NOISE_STEPS = 31
NOISE_REPEATS = 40
# Fractions outside this band carry little of the slope
PROBIT_BAND = (0.02, 0.98)

NORMAL_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
TEST_POINTS = (0.2, 0.5, 0.8)
# End of a test-mode run at the default code, as the trim search ends them
TEST_STOPS = {0.2: "12u", 0.5: "17u", 0.8: "21u"}

# Three ngspice runs at once; signoff runs other benches beside this one
WORKERS = 3
SEED = 1

# The ramp capacitor is 0.16 pF for each unit of CAPACITANCE_BASE + code
UNIT_CAPACITANCE = 20e-12 / trim.DEFAULT_UNITS
# The noise table starts 0.25 us after release, inside the band of the density table
NOISE_FIRST_TIME = 0.25e-6
NOISE_LEVEL_STEP = 0.05


class CharacterisationError(RuntimeError):
    pass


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


def label(volts):
    return f"{volts:.1f}".replace(".", "v")


# Block runs
class Blocks:
    """ngspice runs of the project's decks at this corner, each in a folder of its own."""

    def __init__(self, folder):
        self.folder = folder
        kit = Path(required("PDK_ROOT")) / KIT
        self.includes = [required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), kit / STDCELL_SPICE]
        self.init = spiceinit(kit)
        if not (ROOT / "build/cosim/adc_ctrl_cosim.vvp").is_file():
            raise BenchError("build/cosim/adc_ctrl_cosim.vvp is missing, run make build")

    def run(self, name, template, params=None):
        """Figures and log text of one deck; its written files stay in folder/name."""
        run_folder = self.folder / name
        text = deck(ROOT / template, self.includes, ROOT, params)
        figures = run_all({run_folder: {"run.sp": text, ".spiceinit": self.init}})[name]
        return figures, (run_folder / "run.log").read_text(errors="replace"), run_folder

    def convert(self, volts, mode, code, stop):
        tag = f"{mode}_{label(volts)}"
        records = trim_search.conversions(self.folder, self.init, self.includes, code,
                                          {tag: (volts, mode, stop)})
        return records[tag]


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


def ramp_tables(folder):
    """Current against RAMP per mode and C(V) per swap state, from one ramp_table run."""
    current = {mode: columns(folder / f"current_{mode}", 2) for mode in (0, 1)}
    capacitance = capacitance_rows(folder, current[0], 1e6, 0) + capacitance_rows(folder, current[0], 1e6, 1)
    return current, capacitance


def ramp_start(result):
    """Start level and slope of each mode (0 normal, 1 test) from a ramp_start run's result."""
    figures, text, _ = result
    starts = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "start" and words[1] in ("normal", "test"):
            starts[int(words[1] == "test")] = float(words[2])
    if set(starts) != {0, 1}:
        raise CharacterisationError("ramp_start: no start level for both modes")
    first, second, test_first, test_second = take(figures, ["normal_1", "normal_2", "test_1", "test_2"], "ramp_start")
    return starts, {0: (second - first) / 1e-6, 1: (test_second - test_first) / 0.5e-6}


def noise_rows(densities, starts, slopes, capacitance):
    """RMS of the ramp's own noise at each RAMP level, from the time taken to reach it."""
    rows = []
    for mode in (0, 1):
        frequency, density = densities[mode]
        level = starts[mode] + slopes[mode] * NOISE_FIRST_TIME
        while level <= 2.3:
            duration = (level - starts[mode]) / slopes[mode]
            rows.append((mode, level, ramp_noise.ramp_sigma(frequency, density, duration, capacitance)))
            level += NOISE_LEVEL_STEP
    return rows


def table_lines(current, capacitance, starts, offsets, lags, noise):
    lines = []
    for mode, name in ((0, "normal"), (1, "test")):
        lines += [f"current {name} {level:.6g} {value:.9e}" for level, value in current[mode]]
        # The normal-mode capacitance serves both modes, see the deck.
        lines += [f"capacitance {name} {swap} {vin_row:.6g} {level:.6g} {value:.9e}"
                  for swap, vin_row, level, value in capacitance]
        lines += [f"start {name} {starts[mode]:.6e}"]
    lines += [f"lag {int(swap)} {vin_level:.6g} {slope:.6g} {value:.6e}" for swap, vin_level, slope, value in lags]
    lines += [f"noise {noise['comparator']:.6e}", f"reset_noise {noise['reset']:.6e}"]
    lines += [f"ramp_noise {('normal', 'test')[mode]} {level:.6g} {value:.6e}" for mode, level, value in noise["ramp"]]
    lines += [f"offset {int(swap)} {vin_level:.6g} {value:.6e}" for swap, vin_level, value in offsets]
    return lines


def shifted(offsets, sign):
    """The raw offset moved by the cover; it is seen with opposite signs in the two swap states."""
    cover = sign * COVER_SIGMAS * RAW_OFFSET_SIGMA
    return [(swap, vin_level, value + (cover if swap == 0 else -cover)) for swap, vin_level, value in offsets]


def largest_difference(model_values, transistor_values):
    if len(model_values) != len(transistor_values) or not model_values:
        raise CharacterisationError(f"{len(model_values)} model values against {len(transistor_values)} from transistors")
    return max(abs(int(model) - int(transistor)) for model, transistor in zip(model_values, transistor_values))


def worst(results):
    """Largest INL and largest DNL magnitude over the offset runs, each from its own run."""
    if not results:
        raise CharacterisationError("no model runs to judge")
    return max(result.inl_lsb for result in results), max(result.dnl_lsb for result in results)


# Model runs
def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise CharacterisationError(f"{' '.join(map(str, command))} failed, see {log}")
    return text


def compile_model(folder):
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model/ramp_adc_model.sv", ROOT / "model/model_tb.sv", ROOT / "rtl/adc_ctrl.sv"]
    run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], folder, "iverilog.log")
    return binary


def model_sweep(folder, binary, tables, name, low, step, points, options=(), repeats=1):
    output = folder / f"sweep_{name}.txt"
    command = ["vvp", "-n", str(binary), f"+tables={folder / tables}", f"+out={output}",
               f"+vin_low={low:.9f}", f"+vin_step={step:.9e}", f"+points={points}",
               f"+repeat={repeats}", f"+seed={SEED}", *options]
    run(command, folder, f"model_{name}.log")
    rows = columns(output, 7)
    if len(rows) != points * repeats:
        raise CharacterisationError(f"model run {name}: {len(rows)} conversions of {points * repeats}")
    return rows


def probit_sigma(rows, code):
    """Input-referred sigma of one transition from the share of conversions at or above code."""
    shares = {}
    for row in rows:
        counted, above = shares.get(row[0], (0, 0))
        shares[row[0]] = (counted + 1, above + (row[1] >= code))
    normal = statistics.NormalDist()
    points = [(volts, normal.inv_cdf(above / counted)) for volts, (counted, above) in sorted(shares.items())
              if PROBIT_BAND[0] <= above / counted <= PROBIT_BAND[1]]
    if len(points) < 3:
        raise CharacterisationError(f"transition to code {code}: only {len(points)} inputs inside the probit band")
    slope = statistics.linear_regression(*zip(*points)).slope
    if slope <= 0:
        raise CharacterisationError(f"transition to code {code}: the share of higher codes does not rise")
    return 1 / slope


def linearity(folder, binary, code_options, name):
    step = NOMINAL_LSB / STEPS_PER_LSB
    points = int(round((SWEEP_HIGH - SWEEP_LOW) / step)) + 1
    rows = model_sweep(folder, binary, f"tables_{name}.txt", name, SWEEP_LOW, step, points,
                       ["+noiseless", *code_options])
    try:
        return measure([row[0] for row in rows], [int(row[1]) for row in rows])
    except LinearityError as error:
        raise CharacterisationError(f"model sweep {name}: {error}") from None


# Whole bench
def block_tables(blocks, pool, code, tag):
    """Tables of one trim code: ramp current and capacitance, start level and slope."""
    return (pool.submit(blocks.run, f"ramp_table_{tag}", "model/decks/ramp_table.sp", {"trim_code": code}),
            pool.submit(blocks.run, f"ramp_start_{tag}", "model/decks/ramp_start.sp", {"trim_code": code}))


def noise_figures(noise_job, ramp_noise_job, starts, slopes, code):
    figures, _, _ = noise_job.result()
    _, _, ramp_folder = ramp_noise_job.result()
    densities = {mode: ramp_noise.read_density(ramp_folder / f"ramp_noise_{mode}") for mode in (0, 1)}
    capacitance = UNIT_CAPACITANCE * (trim.CAPACITANCE_BASE + code)
    kelvin = float(required("SIGNOFF_TEMP")) + 273.15
    return {"comparator": take(figures, ["vn_uv"], "comparator_noise")[0] * 1e-6,
            "reset": ramp_noise.reset_sigma(capacitance, kelvin),
            "ramp": noise_rows(densities, starts, slopes, capacitance)}


def write_tables(folder, name, table_jobs, lags, offsets, noise_job, ramp_noise_job, code):
    _, _, table_folder = table_jobs[0].result()
    current, capacitance = ramp_tables(table_folder)
    starts, slopes = ramp_start(table_jobs[1].result())
    noise = noise_figures(noise_job, ramp_noise_job, starts, slopes, code)
    for suffix, sign in (("", 0), ("_plus", 1), ("_minus", -1)):
        lines = table_lines(current, capacitance, starts, shifted(offsets, sign), lags, noise)
        (folder / f"tables_{name}{suffix}.txt").write_text("\n".join(lines) + "\n")
    return noise


def lag_rows(text):
    offsets = tagged(text, "offset", 3, "lag_table")
    lags = tagged(text, "lag", 4, "lag_table")
    return offsets, lags


def untrimmed(folder):
    blocks = Blocks(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        table_jobs = block_tables(blocks, pool, trim.DEFAULT_CODE, "default")
        noise_job = pool.submit(blocks.run, "comparator_noise", "benches/comparator_noise.sp")
        ramp_noise_job = pool.submit(blocks.run, "ramp_noise", "model/decks/ramp_noise.sp")
        _, slopes = ramp_start(table_jobs[1].result())
        _, lag_text, _ = blocks.run("lag_table", "model/decks/lag_table.sp",
                                    {"slope_normal": f"{slopes[0]:.6g}", "slope_test": f"{slopes[1]:.6g}"})
        offsets, lags = lag_rows(lag_text)
        write_tables(folder, "default", table_jobs, lags, offsets, noise_job, ramp_noise_job, trim.DEFAULT_CODE)

    binary = compile_model(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {suffix: pool.submit(linearity, folder, binary, [f"+trim={trim.DEFAULT_CODE}"], f"default{suffix}")
                for suffix in ("", "_plus", "_minus")}
        results = {suffix: job.result() for suffix, job in jobs.items()}
    for suffix, result in results.items():
        print(f"inl{suffix or '_nominal'}_lsb = {result.inl_lsb:.4f}")
        print(f"dnl{suffix or '_nominal'}_lsb = {result.dnl_lsb:.4f}")
    inl, dnl = worst(list(results.values()))
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


def trimmed(folder):
    blocks = Blocks(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Slope at the default code, from the tester's test-mode points
        tests = {volts: pool.submit(blocks.convert, volts, "test", trim.DEFAULT_CODE, TEST_STOPS[volts])
                 for volts in (0.8, 0.5, 0.2)}
        default_jobs = block_tables(blocks, pool, trim.DEFAULT_CODE, "default")
        noise_job = pool.submit(blocks.run, "comparator_noise", "benches/comparator_noise.sp")
        ramp_noise_job = pool.submit(blocks.run, "ramp_noise", "model/decks/ramp_noise.sp")
        measured = {volts: job.result() for volts, job in tests.items()}
        counts_default = trim.full_scale_counts(measured[0.2], measured[0.8])
        code = trim.choose_code(counts_default)
        predicted = trim.predicted_counts(counts_default, code)

        # The trimmed part. The two longest conversions start at once and the lag
        # table as soon as the slopes are known, so that the rest has finished
        # when the 1.2 V conversion does.
        def convert(volts):
            counts = predicted * volts / trim.FULL_SCALE_V + 20
            return pool.submit(blocks.convert, volts, "normal", code, trim_search.stop_time(counts))

        start_job = pool.submit(blocks.run, "ramp_start_trimmed", "model/decks/ramp_start.sp", {"trim_code": code})
        normals = {volts: convert(volts) for volts in (1.2, 0.9)}
        _, slopes_trimmed = ramp_start(start_job.result())
        _, slopes_default = ramp_start(default_jobs[1].result())
        lag_job = pool.submit(blocks.run, "lag_table", "model/decks/lag_table.sp",
                              {"slope_normal": f"{slopes_trimmed[0]:.6g}", "slope_test": f"{slopes_default[1]:.6g}"})
        normals[0.0] = convert(0.0)
        table_job = pool.submit(blocks.run, "ramp_table_trimmed", "model/decks/ramp_table.sp", {"trim_code": code})
        normals.update({volts: convert(volts) for volts in (0.6, 0.3)})
        trimmed_jobs = (table_job, start_job)

        converted = {volts: job.result() for volts, job in normals.items()}
        zero, full = converted[0.0], converted[1.2]
        fs_counts = (full.total - zero.total) / 2
        if fs_counts <= 0:
            raise CharacterisationError(f"the trimmed part gives {fs_counts} counts from 0 to 1.2 V")

        # Comparator lag at the trimmed part's own normal slope
        slope = trim.FULL_SCALE_V / (fs_counts * trim_search.PERIOD)
        delay_figures, _, _ = blocks.run("lag", "benches/swap_offset.sp", {"slope_normal": f"{slope:.6g}"})
        delay, lag_a, lag_b = take(delay_figures, ["delay_ns", "lag_a_normal_ns", "lag_b_normal_ns"], "swap_offset.sp")

        offsets, lags = lag_rows(lag_job.result()[1])
        noise = write_tables(folder, "trimmed", trimmed_jobs, lags, offsets, noise_job, ramp_noise_job, code)
        write_tables(folder, "default", default_jobs, lags, offsets, noise_job, ramp_noise_job, trim.DEFAULT_CODE)

    # Model runs: noise-free sweeps of the trimmed part, then its codes at the
    # transistors' inputs with every noise source on
    binary = compile_model(folder)
    trimmed_option = [f"+trim={code}"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = {suffix: pool.submit(linearity, folder, binary, trimmed_option, f"trimmed{suffix}")
                  for suffix in ("", "_plus", "_minus")}
        normal_job = pool.submit(model_sweep, folder, binary, "tables_trimmed.txt", "normal_points",
                                 NORMAL_POINTS[0], 0.3, len(NORMAL_POINTS), trimmed_option)
        test_job = pool.submit(model_sweep, folder, binary, "tables_default.txt", "test_points",
                               TEST_POINTS[0], 0.3, len(TEST_POINTS), ["+test", f"+trim={trim.DEFAULT_CODE}"])
        results = {suffix: job.result() for suffix, job in sweeps.items()}
        nominal = results[""]

        # One transition near each noise level, found on the noise-free sweep
        transitions = {}
        for level in NOISE_LEVELS:
            k = min(nominal.transitions, key=lambda key: abs(nominal.transitions[key] - level))
            transitions[level] = (k, nominal.transitions[k])
        span = NOISE_SPAN_LSB * nominal.lsb_v
        step = 2 * span / (NOISE_STEPS - 1)
        noisy = {level: pool.submit(model_sweep, folder, binary, "tables_trimmed.txt", f"noise_{label(level)}",
                                    where - span, step, NOISE_STEPS, trimmed_option, NOISE_REPEATS)
                 for level, (k, where) in transitions.items()}
        normal_rows = normal_job.result()
        test_rows = test_job.result()
        sigmas = {level: probit_sigma(job.result(), transitions[level][0]) for level, job in noisy.items()}

    # Transistors and model side by side
    trim_search.print_trim(counts_default, code, predicted, zero, full)
    print(f"slope_vms = {slope * 1e-3:.5g}")
    print(f"lag_a_ns = {lag_a:.4g}")
    print(f"lag_b_ns = {lag_b:.4g}")
    print(f"delay_ns = {delay:.4g}")

    for volts, row in zip(NORMAL_POINTS, normal_rows):
        print(f"normal_code_{label(volts)}_transistor = {converted[volts].code}")
        print(f"normal_code_{label(volts)}_model = {int(row[1])}")
    print(f"normal_code_error = "
          f"{largest_difference([row[1] for row in normal_rows], [converted[v].code for v in NORMAL_POINTS])}")

    model_counts, transistor_counts = [], []
    for volts, row in zip(TEST_POINTS, test_rows):
        for half, model_count, transistor_count in (("a", row[2], measured[volts].count_a),
                                                    ("b", row[3], measured[volts].count_b)):
            model_counts.append(model_count)
            transistor_counts.append(transistor_count)
            print(f"test_count_{half}_{label(volts)}_transistor = {transistor_count}")
            print(f"test_count_{half}_{label(volts)}_model = {int(model_count)}")
    print(f"test_count_error = {largest_difference(model_counts, transistor_counts)}")
    model_code = int(test_rows[TEST_POINTS.index(0.5)][1])
    print(f"model_code_0v5 = {model_code}")
    print(f"transistor_code_0v5 = {measured[0.5].code}")
    print(f"test_code_error = {abs(model_code - measured[0.5].code)}")

    # Linearity on 50% transition levels, noise off
    for suffix, result in results.items():
        print(f"inl{suffix or '_nominal'}_lsb = {result.inl_lsb:.4f}")
        print(f"dnl{suffix or '_nominal'}_lsb = {result.dnl_lsb:.4f}")
    print(f"lsb_mv = {nominal.lsb_v * 1e3:.5f}")
    print(f"raw_offset_cover_mv = {COVER_SIGMAS * RAW_OFFSET_SIGMA * 1e3:.2f}")
    inl, dnl = worst(list(results.values()))
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")

    # Transition noise and its sources. Each code transition is the step of one
    # half, so the noise of one decision is what a transition should show.
    levels, values = zip(*[(level, value) for mode, level, value in noise["ramp"] if mode == 0])
    print(f"comparator_noise_uv = {noise['comparator'] * 1e6:.2f}")
    print(f"reset_noise_uv = {noise['reset'] * 1e6:.2f}")
    for level, sigma in sigmas.items():
        ramp_part = interpolate(levels, values, level)
        decision = math.sqrt(noise["comparator"] ** 2 + noise["reset"] ** 2 + ramp_part ** 2)
        print(f"ramp_noise_{label(level)}_uv = {ramp_part * 1e6:.2f}")
        print(f"decision_noise_{label(level)}_lsb = {decision / nominal.lsb_v:.4f}")
        print(f"transition_noise_{label(level)}_lsb = {sigma / nominal.lsb_v:.4f}")
    print(f"transition_noise_lsb = {max(sigmas.values()) / nominal.lsb_v:.4f}")


def main():
    folder = Path(required("SIGNOFF_DIR"))
    if sys.argv[1:] == ["--untrimmed"]:
        untrimmed(folder)
    elif not sys.argv[1:]:
        trimmed(folder)
    else:
        raise CharacterisationError(f"unknown arguments {' '.join(sys.argv[1:])}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, BenchError, TesterError, ramp_noise.RampNoiseError, OSError) as error:
        print(f"model characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
