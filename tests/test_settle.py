from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post, write_wrdata as write

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "settle.py"

FIRST, SECOND, STOP = 20e-6, 120e-6, 220e-6
RAMP = 10e-9
IN_LOW, IN_HIGH = 0.9, 1.2
OUT_LOW, OUT_HIGH = 0.7, 1.1


def run(run_dir, *args):
    return run_post(SCRIPT, run_dir, *args)


def time_grid(seed=5):
    # Uneven steps near 10 ns, plus the source breakpoints.
    steps = np.random.default_rng(seed).uniform(2e-9, 18e-9, int(STOP / 10e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    breaks = [FIRST, FIRST + RAMP, SECOND, SECOND + RAMP, STOP]
    return np.unique(np.concatenate((time[time < STOP], breaks)))


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / RAMP, 0, 1)


def step_record(input_up_first, tau_rise, tau_fall, edges=(FIRST, SECOND)):
    # The output starts its exponential at the start of each input ramp,
    # so it is already moving before the input midpoint.
    time = time_grid()
    start, other = (IN_LOW, IN_HIGH) if input_up_first else (IN_HIGH, IN_LOW)
    source = np.full_like(time, start)
    out = np.full_like(time, OUT_HIGH if input_up_first else OUT_LOW)
    level, target = start, other
    for edge in edges:
        source = np.where(time >= edge, ramp(time, edge, level, target), source)
        goal = OUT_LOW if target > level else OUT_HIGH
        tau = tau_rise if goal == OUT_HIGH else tau_fall
        begin = np.interp(edge, time, out)
        out = np.where(time >= edge, goal + (begin - goal) * np.exp(-(time - edge) / tau), out)
        level, target = target, level
    return {"time": time, "v(out)": out, "v(in1)": source}


def expected_us(tau, band=1e-3):
    return (tau * np.log((OUT_HIGH - OUT_LOW) / band) - RAMP / 2) * 1e6


def dip(time, center, depth):
    return 1 - depth * np.exp(-(((time - center) / 0.5e-6) ** 2))


# KNOWN ANSWERS

@pytest.mark.parametrize("input_up_first", [True, False])
@pytest.mark.parametrize("tau_rise, tau_fall", [(2e-6, 0.7e-6), (0.7e-6, 2e-6)])
def test_two_edges(tmp_path, input_up_first, tau_rise, tau_fall):
    write(tmp_path / "settle.txt", step_record(input_up_first, tau_rise, tau_fall))
    values = results(run(tmp_path))
    assert set(values) == {"settle_rise_us", "settle_fall_us", "settle_us"}
    assert values["settle_rise_us"] == pytest.approx(expected_us(tau_rise), rel=0.02)
    assert values["settle_fall_us"] == pytest.approx(expected_us(tau_fall), rel=0.02)
    assert values["settle_us"] == pytest.approx(expected_us(max(tau_rise, tau_fall)), rel=0.02)


def test_band_option(tmp_path):
    write(tmp_path / "settle.txt", step_record(True, 1.5e-6, 0.5e-6))
    values = results(run(tmp_path, "--band-mv", "5"))
    assert values["settle_rise_us"] == pytest.approx(expected_us(1.5e-6, 5e-3), rel=0.02)
    assert values["settle_fall_us"] == pytest.approx(expected_us(0.5e-6, 5e-3), rel=0.02)


def test_slow_tail_counts(tmp_path):
    # A small slow term on the falling edge outlasts the fast main exponential.
    columns = step_record(True, 0.3e-6, 0.3e-6)
    time = columns["time"]
    after = (time >= FIRST) & (time < SECOND)
    columns["v(out)"] = columns["v(out)"] + np.where(after, 3e-3 * np.exp(-(time - FIRST) / 2e-6), 0)
    write(tmp_path / "settle.txt", columns)
    values = results(run(tmp_path))

    low, high = 0.0, 20e-6
    for _ in range(60):
        middle = (low + high) / 2
        error = 0.4 * np.exp(-middle / 0.3e-6) + 3e-3 * np.exp(-middle / 2e-6)
        low, high = (middle, high) if error > 1e-3 else (low, middle)
    assert values["settle_fall_us"] == pytest.approx((low - RAMP / 2) * 1e6, rel=0.02)
    assert values["settle_rise_us"] == pytest.approx(expected_us(0.3e-6), rel=0.02)
    assert values["settle_us"] == values["settle_fall_us"]


@pytest.mark.parametrize("swap", [False, True])
def test_device_currents(tmp_path, swap):
    columns = step_record(True, 1e-6, 1e-6)
    time = columns["time"]
    branches = [20e-6 * dip(time, FIRST, 0.75), -25e-6 * dip(time, SECOND, 0.52)]
    outputs = [30e-6 * dip(time, FIRST, 0.7), -40e-6 * dip(time, SECOND, 0.925)]
    if swap:
        branches.reverse()
        outputs.reverse()
    columns.update({"i_cas_a": branches[0], "i_cas_b": branches[1],
                    "i_mp": outputs[0], "i_mn": outputs[1], "i_bias": 0.1e-6 + 0 * time})
    write(tmp_path / "settle.txt", columns)
    values = results(run(tmp_path))
    assert values["branch_min_ua"] == pytest.approx(5.0, rel=0.01)
    assert values["output_min_ua"] == pytest.approx(3.0, rel=0.01)


def test_reversed_current_reads_negative(tmp_path):
    columns = step_record(True, 1e-6, 1e-6)
    time = columns["time"]
    columns["i_cas_a"] = 20e-6 * dip(time, FIRST, 1.2)
    columns["i_cas_b"] = -15e-6 + 0 * time
    write(tmp_path / "settle.txt", columns)
    assert results(run(tmp_path))["branch_min_ua"] == pytest.approx(-4.0, rel=0.01)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0 and "settle.txt" in completed.stderr


def test_missing_input_column_fails(tmp_path):
    columns = step_record(True, 1e-6, 1e-6)
    del columns["v(in1)"]
    write(tmp_path / "settle.txt", columns)
    completed = run(tmp_path)
    assert completed.returncode != 0 and "v(in1)" in completed.stderr


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "settle.txt", step_record(True, 1e-6, 1e-6))
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    completed = run(tmp_path)
    assert completed.returncode != 0 and "line 501" in completed.stderr
    assert "settle" not in completed.stdout


@pytest.mark.parametrize("edges", [(FIRST,), (FIRST, SECOND, 180e-6)])
def test_wrong_edge_count_fails(tmp_path, edges):
    write(tmp_path / "settle.txt", step_record(True, 1e-6, 1e-6, edges=edges))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "edges" in completed.stderr


@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-6, 1e-6), (1e-6, 30e-6)])
def test_unsettled_output_fails(tmp_path, tau_rise, tau_fall):
    write(tmp_path / "settle.txt", step_record(False, tau_rise, tau_fall))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "band" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("input_up_first", [True, False])
def test_non_inverting_output_fails(tmp_path, input_up_first):
    columns = step_record(input_up_first, 1e-6, 1e-6)
    columns["v(out)"] = OUT_LOW + OUT_HIGH - columns["v(out)"]
    write(tmp_path / "settle.txt", columns)
    completed = run(tmp_path)
    assert completed.returncode != 0 and "invert" in completed.stderr
    assert completed.stdout == ""


def test_still_output_fails(tmp_path):
    columns = step_record(True, 1e-6, 1e-6)
    columns["v(out)"] = 0.9 + 0 * columns["time"]
    write(tmp_path / "settle.txt", columns)
    completed = run(tmp_path)
    assert completed.returncode != 0 and completed.stdout == ""
