import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from synth import ring_record, ring_taps, two_pulse_edges

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"\w+ = -?\d+(\.\d+)?(e[+-]\d+)?")


def post(args, run_dir=None, vdd="1.2"):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if run_dir is not None:
        environ["SIGNOFF_DIR"] = str(run_dir)
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    environ["SIGNOFF_CORNER"] = "tt"
    return subprocess.run([sys.executable, "-m", "braidmon.post", *args], cwd=ROOT, env=environ,
                          capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    tap0 = two_pulse_edges(0.3e-9, 20e-9, 0.8e-9, 0.5)
    ring_record(tmp_path / "ring.txt", 20e-9, ring_taps(tap0, np.full(8, 0.1e-9)))
    result = post(["ring"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 and all(FIGURE.fullmatch(line) for line in lines)
    assert lines[0] == "pulses = 2"


def test_command_line_uses_supply(tmp_path):
    # at 2.4 V the vdd/2 level sits above every pulse of a 1.2 V record
    tap0 = two_pulse_edges(0.3e-9, 20e-9, 0.8e-9, 0.5)
    ring_record(tmp_path / "ring.txt", 20e-9, ring_taps(tap0, np.full(8, 0.1e-9)))
    result = post(["ring"], tmp_path, vdd="2.4")
    assert result.returncode == 0 and result.stdout == "pulses = 0\n"


def test_missing_file_fails(tmp_path):
    result = post(["ring"], tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "ring.txt" in result.stderr


def test_missing_environment_fails(tmp_path):
    assert post(["enable"], None).returncode != 0
    result = post(["enable"], tmp_path, vdd=None)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
    assert post(["enable"], tmp_path, vdd="1.2V").returncode != 0


def test_unknown_bench_fails(tmp_path):
    assert post(["nobench"], tmp_path).returncode != 0
    assert post(["impulse"], tmp_path).returncode != 0
