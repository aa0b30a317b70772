"""Datasheet plots from the run folders of one signoff run of signoff/ramp_adc.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tester.linearity import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def columns(path, count):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        sys.exit(f"{path} is empty or garbled")
    return [[float(word) for word in row] for row in rows]


def need(path):
    if not path.is_file():
        sys.exit(f"missing {path}: run signoff run signoff/ramp_adc.toml first")
    return path


def linearity(spec, out):
    figure, (transfer, inl, dnl) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=False)
    for corner in CORNERS:
        rows = columns(need(spec / "model" / corner / "sweep_trimmed.txt"), 7)
        transfer.plot([row[0] for row in rows[::64]], [row[1] for row in rows[::64]],
                      color=COLOURS[corner], label=corner)
    transfer.set_xlabel("VIN (V)")
    transfer.set_ylabel("code")
    transfer.legend()
    transfer.set_title("Normal-mode transfer of the trimmed part, model, noise off")

    for name, style in (("", "-"), ("_plus", ":"), ("_minus", "--")):
        rows = columns(need(spec / "model" / "tt" / f"sweep_trimmed{name}.txt"), 7)
        result = measure([row[0] for row in rows], [int(row[1]) for row in rows])
        keys = sorted(result.inl)
        inl.plot(keys, [result.inl[k] for k in keys], style, linewidth=0.7,
                 label=f"{name.strip('_') or 'nominal'} offset")
        if not name:
            dnl.plot(keys, [result.dnl[k] for k in keys], linewidth=0.7, color="tab:blue")
    inl.set_ylabel("INL (LSB)")
    inl.set_title("tt, 50% transition levels, end-point corrected")
    inl.legend(fontsize=8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_xlabel("code")
    for axis in (inl, dnl):
        axis.axhline(0, color="black", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=90)


def ramp_current(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        rows = columns(need(spec / "model" / corner / "ramp_table_trimmed" / "current_0"), 2)
        levels = [row[0] for row in rows if 0.05 <= row[0] <= 1.2]
        currents = [row[1] for row in rows if 0.05 <= row[0] <= 1.2]
        middle = currents[len(currents) // 2]
        axis.plot(levels, [1e6 * (value / middle - 1) for value in currents], color=COLOURS[corner],
                  label=f"{corner}, {middle * 1e9:.1f} nA")
    axis.set_xlabel("RAMP (V)")
    axis.set_ylabel("I / I(mid) - 1 (ppm)")
    axis.set_title("Normal-mode ramp current against RAMP, transistors")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "ramp_current.png", dpi=90)


def comparator_noise(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        rows = columns(need(spec / "comparator_noise" / corner / "comparator_noise_density"), 2)
        axis.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows], color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Comparator noise density, .noise, extracted layout")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "comparator_noise.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run's folder, for example build/signoff/ramp_adc")
    parser.add_argument("out", type=Path)
    parser.add_argument("--noise-run", type=Path, help="another run's folder for the noise density")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    linearity(spec, arguments.out)
    ramp_current(spec, arguments.out)
    comparator_noise((arguments.noise_run or arguments.run) / "spec", arguments.out)


if __name__ == "__main__":
    main()
