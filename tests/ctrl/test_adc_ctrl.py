"""Runs the controller's Icarus testbench and reads its failure counts."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "adc_ctrl.sv", Path(__file__).with_name("adc_ctrl_tb.sv")]


def run_bench(folder):
    binary = folder / "adc_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return done.stdout


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def test_controller_bench(tmp_path):
    text = run_bench(tmp_path)
    assert figure(text, "failures") == 0, text
    assert figure(text, "reset_unknowns") == 0, text
