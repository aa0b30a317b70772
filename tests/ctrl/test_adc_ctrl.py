"""Runs the controller's testbench and reset test through the ctrl_bench command."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_bench(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/ctrl_bench.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def test_controller_bench(tmp_path):
    text = run_bench(tmp_path)
    assert figure(text, "failures") == 0, text
    assert figure(text, "reset_unknowns") == 0, text

