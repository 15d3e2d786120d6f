import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "idle_variance.py"
CASES = ROOT / "tests" / "cases" / "idle_variance"

spec = importlib.util.spec_from_file_location("idle_variance", SCRIPT)
idle_variance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle_variance)


# THRESHOLD SIGMA
# Known answers from the kit's delvto: 5.856 mV um / sqrt(0.36 um2) for one MP
# unit, and the geometry terms of nfet_01v8 at 1/0.15 um.

def test_pfet_unit_sigma():
    assert idle_variance.threshold_sigma("pfet_01v8", 2, 0.18, 1) == pytest.approx(9.76e-3, rel=1e-3)


def test_nfet_narrow_unit_carries_geometry_terms():
    assert idle_variance.threshold_sigma("nfet_01v8", 1, 0.15, 1) == pytest.approx(20.41e-3, rel=1e-3)
    assert idle_variance.threshold_sigma("nfet_01v8_lvt", 1, 0.15, 1) == pytest.approx(
        5.456e-3 / math.sqrt(0.15), rel=1e-6)


def test_copies_shrink_sigma_by_root_of_count():
    one = idle_variance.threshold_sigma("pfet_01v8_lvt", 4, 4, 1)
    six = idle_variance.threshold_sigma("pfet_01v8_lvt", 4, 4, 6)
    assert one / six == pytest.approx(math.sqrt(6))


@pytest.mark.parametrize("model, w, l, mult", [
    ("nokit_nfet", 1, 1, 1), ("pfet_01v8", 0, 1, 1), ("pfet_01v8", 1, 1, 0)])
def test_bad_device_fails(model, w, l, mult):
    with pytest.raises(idle_variance.VarianceError):
        idle_variance.threshold_sigma(model, w, l, mult)


# NETLIST

def test_gate_sources_are_inserted():
    text, devices = idle_variance.offset_leaf((CASES / "two_devices.spice").read_text(), "example")
    assert [d["name"] for d in devices] == ["M1", "M2"]
    assert (devices[0]["w"], devices[0]["l"], devices[0]["mult"]) == (1, 0.15, 16)
    assert (devices[1]["model"], devices[1]["mult"]) == ("pfet_01v8_lvt", 6)
    assert "XM1 b gate_m1 vss vss sky130_fd_pr__nfet_01v8" in text
    assert "VGm1 gate_m1 a {dv_example_m1}" in text
    # The diode keeps its drain on b and takes its gate through the source.
    assert "XM2 b gate_m2 vdd vdd" in text and "VGm2 gate_m2 b {dv_example_m2}" in text
    assert "XR1 a vss vss sky130_fd_pr__res_high_po" in text


@pytest.mark.parametrize("case", ["no_width.spice", "unknown_model.spice"])
def test_garbled_device_fails(case):
    with pytest.raises(idle_variance.VarianceError):
        idle_variance.offset_leaf((CASES / case).read_text(), "example")


# RUN LOG

def test_currents_are_read():
    currents = idle_variance.read_currents((CASES / "run.log.txt").read_text(), 2)
    assert currents == {-1: 27.5, 0: 27.8, 1: 27.2}


@pytest.mark.parametrize("case", ["run_missing.log.txt", "run_twice.log.txt", "run_garbled.log.txt"])
def test_bad_log_fails(case):
    with pytest.raises(idle_variance.VarianceError):
        idle_variance.read_currents((CASES / case).read_text(), 2)


# TABLE

def device(name, sigma_mv):
    # A pfet_01v8 of 1 um2 has a 5.856 mV sigma; the area sets the wanted sigma.
    area = (5.856 / sigma_mv) ** 2
    return dict(cell="example", name=name, model="pfet_01v8", param=f"dv_{name}", w=area, l=1, mult=1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shares_and_worst_first(order):
    devices = [device("A", 2.0), device("B", 1.0)]
    shifts = {"A": 0.3, "B": -0.4}               # uA for the 1 mV step
    devices = [devices[i] for i in order]
    currents = {-1: 20.0}
    for index, d in enumerate(devices):
        currents[index] = 20.0 + shifts[d["name"]]
    nominal, total, rows = idle_variance.table(devices, currents)
    assert nominal == 20.0
    # A: 0.3 uA/mV x 2 mV = 0.6 uA, B: 0.4 uA/mV x 1 mV = 0.4 uA
    assert total == pytest.approx(math.hypot(0.6, 0.4), rel=1e-3)
    assert [r["name"] for r in rows] == ["A", "B"]
    assert rows[0]["share"] == pytest.approx(0.36 / 0.52, rel=1e-3)
    assert rows[1]["slope"] == pytest.approx(-0.4)


def test_no_moving_device_fails():
    with pytest.raises(idle_variance.VarianceError):
        idle_variance.table([device("A", 1.0)], {-1: 20.0, 0: 20.0})


def test_missing_spiceinit_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "onest_example.spice").write_text((CASES / "two_devices.spice").read_text())
    run = subprocess.run([sys.executable, str(SCRIPT), "--netlists", str(netlists),
                          "--top", str(CASES / "two_devices.spice"), "--header", str(CASES / "two_devices.spice"),
                          "--work", str(tmp_path / "work")], capture_output=True, text=True)
    assert run.returncode != 0 and "spiceinit" in run.stderr
