import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SOURCES = [str(MODEL / "onest.sv"), str(MODEL / "onest_tb.sv")]
TIMEOUT_S = 600

sys.path.insert(0, str(ROOT / "benches" / "post"))
from model_fit import SV_PARAMETERS  # noqa: E402


def run(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not installed"
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)


def built(command, cwd):
    completed = run(command, cwd)
    assert completed.returncode == 0, completed.stdout + completed.stderr


def verdicts(completed):
    return [line for line in completed.stdout.splitlines() if line.startswith("onest_tb: ")]


def icarus(include, work):
    built(["iverilog", "-g2012", "-DONEST_FIT", f"-I{include}", "-o", "onest_tb.vvp", *SOURCES], work)
    return run(["vvp", "-n", "onest_tb.vvp"], work)


def fit_lines(text):
    return [re.fullmatch(r"\s*\.(\w+)\(([^()]+)\),", line)
            for line in text.splitlines() if not line.startswith("//")]


# COMMITTED FIT

def test_committed_fit_lists_every_parameter():
    lines = fit_lines((MODEL / "onest_fit.svh").read_text())
    assert all(lines)
    assert sorted(line[1] for line in lines) == sorted(SV_PARAMETERS)
    assert all(math.isfinite(float(line[2])) for line in lines)


def test_fitted_names_are_model_parameters():
    text = (MODEL / "onest.sv").read_text()
    header = re.sub(r"//.*", "", text[text.index("module onest #("):text.index(") (")])
    declared = re.findall(r"\b([A-Z][A-Z0-9_]*)\s*=", header)
    assert len(set(declared)) == len(declared)
    assert set(SV_PARAMETERS) <= set(declared) - {"RL", "CL", "VREF"}


# TESTBENCH

def test_icarus_passes(tmp_path):
    completed = icarus(MODEL, tmp_path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert verdicts(completed) == ["onest_tb: PASS"]


def test_icarus_fails_on_nan(tmp_path):
    # Without Cz the o1 integrator divides by zero and the output turns NaN.
    text, count = re.subn(r"\.CZ\([^()]*\)", ".CZ(0.0)", (MODEL / "onest_fit.svh").read_text())
    assert count == 1
    (tmp_path / "onest_fit.svh").write_text(text)
    completed = icarus(tmp_path, tmp_path)
    assert completed.returncode != 0
    lines = verdicts(completed)
    assert lines and all(line.startswith("onest_tb: FAIL") for line in lines)


def test_verilator_passes(tmp_path):
    build = tmp_path / "verilator"
    built(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-DONEST_FIT", f"-I{MODEL}", "--top-module", "onest_tb", "-Mdir", str(build),
           "-o", "onest_tb", *SOURCES], tmp_path)
    completed = run([str(build / "onest_tb")], tmp_path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert verdicts(completed) == ["onest_tb: PASS"]
