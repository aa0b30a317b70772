#!/usr/bin/env python3
"""Controller testbench around the real-number model, and the controller's reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl/adc_ctrl.sv"
MODEL = ROOT / "model/ramp_adc_model.sv"
TABLES = ROOT / "tests/cases/ctrl/ideal_tables.txt"


def simulate(folder, name, sources, arguments=()):
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} exited with {done.returncode}")
    return done.stdout


def figure(text, name, bench):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise RuntimeError(f"{bench} printed {name} {len(found)} times")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = simulate(folder, "adc_ctrl_tb", [CONTROLLER, MODEL, ROOT / "tests/ctrl/adc_ctrl_tb.sv"],
                     [f"+tables={TABLES}"])
    reset = simulate(folder, "adc_ctrl_reset_tb", [CONTROLLER, ROOT / "tests/ctrl/adc_ctrl_reset_tb.sv"])

    for line in bench.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for line in reset.splitlines():
        if line.startswith(("unknown output", "FAIL")):
            print(line)

    failures = figure(bench, "failures", "adc_ctrl_tb") + figure(reset, "reset_failures", "adc_ctrl_reset_tb")
    unknowns = figure(bench, "reset_unknowns", "adc_ctrl_tb") + figure(reset, "reset_unknowns", "adc_ctrl_reset_tb")
    if figure(reset, "reset_checks", "adc_ctrl_reset_tb") < 100:
        raise RuntimeError("the reset test checked the outputs too few times")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"ctrl_bench failed: {error}", file=sys.stderr)
        sys.exit(1)
