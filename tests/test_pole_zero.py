import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pole_zero.py"
CASES = ROOT / "tests" / "cases" / "pole_zero"
FIXTURES = ROOT / "tests" / "fixtures"

spec = importlib.util.spec_from_file_location("pole_zero", SCRIPT)
pole_zero = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pole_zero)


def run(log):
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def models():
    levels = pole_zero.read_log((CASES / "design.out").read_text())
    return {level["vodc"]: (level, pole_zero.level_model(level)) for level in levels}


def mhz(omega):
    return omega / (2 * math.pi * 1e6)


# KNOWN ANSWERS

def test_design_point():
    # Gma = 2 Gm1 and Cm from eq. (4) at 200 pF put the pair at 1.523 GBW with a
    # damping of 0.657 ("Ultra-area-efficient three-stage amplifier using current
    # buffer Miller compensation and parallel compensation", Block-level design).
    level, model = models()[0.9]
    assert mhz(model["gbw"]) == pytest.approx(5.3052, rel=1e-4)
    assert model["gm2"] == pytest.approx(28.642e-6, rel=1e-4)
    at_200 = model["loads"][200.0]
    assert at_200["k"] / model["gbw"] == pytest.approx(1.16, rel=1e-3)
    assert at_200["pair3_f"] / model["gbw"] == pytest.approx(math.sqrt(2.32), rel=1e-3)
    assert at_200["pair3_zeta"] == pytest.approx(1 / math.sqrt(2.32), rel=1e-3)
    assert model["cm_cz"] == pytest.approx(1.2e-12, rel=1e-9)


def test_zeros_and_poles_by_name():
    # Every pair of values is unequal, so a swap shows.
    level, model = models()[0.9]
    assert model["cbmc_zero"] == pytest.approx(60e-6 / 0.9e-12, rel=1e-9)
    assert model["o1_pole"] == pytest.approx(2e8, rel=1e-9)
    assert model["doublet_zero"] == pytest.approx(1 / 3e-8, rel=1e-9)
    assert model["doublet_pole"] == pytest.approx(3e7, rel=1e-9)
    assert model["gmf_zero"] == pytest.approx(28.642e-6 * 0.6e-3 / (0.6e-3 * 0.2e-12), rel=1e-4)
    assert model["loads"][20.0]["k"] == pytest.approx(10 * model["loads"][200.0]["k"], rel=1e-9)


def test_inner_loop_on_the_edge():
    # K = a + b at 20 pF, so the cubic has a root pair on the imaginary axis at sqrt(a b).
    level, model = models()[1.4]
    at_20 = model["loads"][20.0]
    assert at_20["k_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert at_20["pair_zeta"] == pytest.approx(0.0, abs=1e-6)
    assert at_20["pair_f"] == pytest.approx(math.sqrt(5e7 * 4e8), rel=1e-6)
    at_200 = model["loads"][200.0]
    assert at_200["pair3_f"] == pytest.approx(math.sqrt(4.5e7 * 5e7), rel=1e-6)
    assert at_200["pair3_zeta"] == pytest.approx(5e7 / (2 * math.sqrt(4.5e7 * 5e7)), rel=1e-6)
    assert 0 < at_200["pair_zeta"] < at_200["pair3_zeta"]


def test_integrator_limit():
    # With the inner loop and every other root far out, A = Gm1 / (s Cm) and the
    # loop crosses at GBW / 2 with 90 degrees.
    level, model = models()[0.4]
    for picofarad in (200.0, 20.0):
        figures = model["loads"][picofarad]
        assert mhz(figures["gbw_hand"]) == pytest.approx(4.7746, rel=0.005)
        assert mhz(figures["fc_hand"]) == pytest.approx(4.7746 / 2, rel=0.005)
        assert figures["pm_hand"] == pytest.approx(90, abs=0.5)


def test_table_flags_unstable_loads_only():
    completed = run(CASES / "design.out")
    assert completed.returncode == 0, completed.stderr
    blocks = completed.stdout.split("Output ")[1:]
    assert [block.split(" V")[0] for block in blocks] == ["0.4", "0.9", "1.4"]
    assert "K exceeds a + b at 20 pF," in blocks[1]
    assert "200 pF," not in blocks[1]
    assert "K exceeds" not in blocks[0]


def test_clamped_o2_leaves_its_rows_out():
    completed = run(CASES / "clamp.out")
    assert completed.returncode == 0, completed.stderr
    assert "Cp2 reads -6.53e+04 fF" in completed.stdout
    margin = next(line for line in completed.stdout.splitlines() if "Phase margin, hand" in line)
    assert margin.split()[-3:-1] == ["n/a", "n/a"]
    ac_margin = next(line for line in completed.stdout.splitlines() if "Phase margin, .ac" in line)
    assert ac_margin.split()[-3:-1] == ["88", "89"]


def test_ngspice_log_reads():
    # A log of the deck as ngspice prints it, with its notes and measure echoes.
    levels = pole_zero.read_log((FIXTURES / "pz_onest_tt.out").read_text())
    assert [level["vodc"] for level in levels] == [0.4, 0.9, 1.4]
    assert all(sorted(level["loads"]) == [20.0, 150.0, 200.0] for level in levels)
    assert run(FIXTURES / "pz_onest_tt.out").returncode == 0


# BAD INPUTS

def variant(tmp_path, old, new, count=1):
    text = (CASES / "design.out").read_text()
    assert old in text
    path = tmp_path / "pz.log"
    path.write_text(text.replace(old, new, count))
    return run(path)


@pytest.mark.parametrize("old, new, message", [
    ("cp1 = 5.000000e-14\n", "", "0.9 V lacks cp1"),
    ("gm1 = 3.000000e-05", "gm1 = nan", "not finite"),
    ("gm1 = 3.000000e-05", "gm1 = 3.0e-05x", "not a number"),
    ("rz = 1.000000e+05", "rz = 1.000000e+05\nrz = 1.000000e+05", "printed twice"),
    ("pm_c20 = 8.960000e+01\n", "", "20 pF lacks pm"),
    ("Note: Simulation", "Error: measure  m_gbw_c20  when(WHEN) : out of interval\nNote: Simulation", "ngspice reported"),
    ("m_gma               =  6.000000e-05", " meas ac m_gma find g_cb at=1.000000e+05 failed!", "ngspice reported"),
    ("vodc = 0.9", "Warning: singular matrix:  check node xcp1.x1.xrz.rz\nvodc = 0.9", "singular matrix"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    completed = variant(tmp_path, old, new)
    assert completed.returncode != 0 and message in completed.stderr
    assert completed.stdout == ""


def test_other_loads_fail(tmp_path):
    text = (CASES / "design.out").read_text()
    lines = text.splitlines()
    start = lines.index("vodc = 1.4")
    kept = lines[:start] + [line for line in lines[start:] if not re.search(r"_c20\s*=", line)]
    (tmp_path / "pz.log").write_text("\n".join(kept) + "\n")
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "other loads" in completed.stderr


@pytest.mark.parametrize("text", ["", "Circuit: * onest pole-zero table\n"])
def test_empty_log_fails(tmp_path, text):
    (tmp_path / "pz.log").write_text(text)
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "no output level" in completed.stderr


def test_missing_log_fails(tmp_path):
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "pz.log" in completed.stderr
    assert completed.stdout == ""
