import math
from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post, write_wrdata as write

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "lsb.py"

FIRST, SECOND, STOP = 1e-6, 6e-6, 11e-6
RAMP = 10e-9
LSB = 1.76e-3
IN_HIGH = 0.9
OUT_LOW = 0.9


def run(run_dir, *args):
    return run_post(SCRIPT, run_dir, *args)


def time_grid(seed=3):
    # Uneven steps near 2 ns, plus the source breakpoints.
    steps = np.random.default_rng(seed).uniform(0.5e-9, 3.5e-9, int(STOP / 2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    breaks = [FIRST, FIRST + RAMP, SECOND, SECOND + RAMP, STOP]
    return np.unique(np.concatenate((time[time < STOP], breaks)))


def first_order(tau):
    return lambda t: np.exp(-t / tau)


def second_order(zeta, hertz):
    sigma = 2 * np.pi * hertz * zeta
    omega = 2 * np.pi * hertz * math.sqrt(1 - zeta ** 2)
    return lambda t: np.exp(-sigma * t) * (np.cos(omega * t) + sigma / omega * np.sin(omega * t))


def lsb_record(rise, fall, step=LSB, out_step=None, input_down_first=True, edges=(FIRST, SECOND)):
    # The input steps by one LSB and the output moves the other way. rise and
    # fall give the share of the output step still to go, from the ramp start.
    out_step = step if out_step is None else out_step
    time = time_grid()
    low, high = IN_HIGH - step, IN_HIGH
    level, target = (high, low) if input_down_first else (low, high)
    source = np.full_like(time, level)
    out = np.full_like(time, OUT_LOW if input_down_first else OUT_LOW + out_step)
    for edge in edges:
        ramp = level + (target - level) * np.clip((time - edge) / RAMP, 0, 1)
        source = np.where(time >= edge, ramp, source)
        going_up = target < level
        goal = OUT_LOW + out_step if going_up else OUT_LOW
        remaining = (rise if going_up else fall)(np.maximum(time - edge, 0))
        begin = np.interp(edge, time, out)
        out = np.where(time >= edge, goal + (begin - goal) * remaining, out)
        level, target = target, level
    return {"time": time, "v(out)": out, "v(in1)": source}


def last_exit_us(remaining, band_share=0.5):
    # Last time the remaining share of the step is outside the band, found on
    # a fine grid and refined by bisection, taken from the input midpoint.
    t = np.linspace(0, 4e-6, 400001)
    outside = np.flatnonzero(np.abs(remaining(t)) > band_share)
    low, high = t[outside[-1]], t[outside[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(remaining(middle)) > band_share else (low, middle)
    return (low - RAMP / 2) * 1e6


# KNOWN ANSWERS

@pytest.mark.parametrize("input_down_first", [True, False])
@pytest.mark.parametrize("tau_rise, tau_fall", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_one_pole_edges(tmp_path, input_down_first, tau_rise, tau_fall):
    write(tmp_path / "lsb.txt", lsb_record(first_order(tau_rise), first_order(tau_fall),
                                           input_down_first=input_down_first))
    values = results(run(tmp_path))
    assert set(values) == {"lsb_settle_rise_us", "lsb_settle_fall_us", "lsb_settle_us"}
    for edge, tau in (("rise", tau_rise), ("fall", tau_fall)):
        want_us = (tau * math.log(2) - RAMP / 2) * 1e6
        assert values[f"lsb_settle_{edge}_us"] == pytest.approx(want_us, rel=0.01)
    assert values["lsb_settle_us"] == max(values["lsb_settle_rise_us"], values["lsb_settle_fall_us"])


def test_ringing_edge(tmp_path):
    # Damping 0.1 overshoots by 73%, so the output leaves the band again on
    # later lobes of the ring.
    ring = second_order(0.1, 2e6)
    write(tmp_path / "lsb.txt", lsb_record(ring, first_order(0.1e-6)))
    values = results(run(tmp_path))
    want = last_exit_us(ring)
    assert want > 0.5
    assert values["lsb_settle_rise_us"] == pytest.approx(want, rel=0.01)
    assert values["lsb_settle_us"] == values["lsb_settle_rise_us"]


def test_lsb_option(tmp_path):
    # Two LSB of 1.76 mV read against a band of 0.88 mV, and one LSB of 3.52 mV
    # against its own half.
    write(tmp_path / "lsb.txt", lsb_record(first_order(0.2e-6), first_order(0.2e-6), step=2 * LSB))
    default = results(run(tmp_path))
    wide = results(run(tmp_path, "--lsb-mv", "3.52"))
    assert default["lsb_settle_us"] == pytest.approx((0.2e-6 * math.log(4) - RAMP / 2) * 1e6, rel=0.01)
    assert wide["lsb_settle_us"] == pytest.approx((0.2e-6 * math.log(2) - RAMP / 2) * 1e6, rel=0.01)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0 and "lsb.txt" in completed.stderr


def test_missing_output_column_fails(tmp_path):
    columns = lsb_record(first_order(0.1e-6), first_order(0.1e-6))
    del columns["v(out)"]
    write(tmp_path / "lsb.txt", columns)
    completed = run(tmp_path)
    assert completed.returncode != 0 and "v(out)" in completed.stderr


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "lsb.txt", lsb_record(first_order(0.1e-6), first_order(0.1e-6)))
    lines = (tmp_path / "lsb.txt").read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    (tmp_path / "lsb.txt").write_text("\n".join(lines) + "\n")
    completed = run(tmp_path)
    assert completed.returncode != 0 and "line 701" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("edges", [(FIRST,), (FIRST, SECOND, 9e-6)])
def test_wrong_edge_count_fails(tmp_path, edges):
    write(tmp_path / "lsb.txt", lsb_record(first_order(0.1e-6), first_order(0.1e-6), edges=edges))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "edges" in completed.stderr


@pytest.mark.parametrize("tau_rise, tau_fall", [(10e-6, 0.1e-6), (0.1e-6, 10e-6)])
def test_unsettled_output_fails(tmp_path, tau_rise, tau_fall):
    write(tmp_path / "lsb.txt", lsb_record(first_order(tau_rise), first_order(tau_fall)))
    completed = run(tmp_path)
    assert completed.returncode != 0 and completed.stdout == ""


def test_non_inverting_output_fails(tmp_path):
    columns = lsb_record(first_order(0.1e-6), first_order(0.1e-6))
    columns["v(out)"] = 2 * OUT_LOW + LSB - columns["v(out)"]
    write(tmp_path / "lsb.txt", columns)
    completed = run(tmp_path)
    assert completed.returncode != 0 and "invert" in completed.stderr
    assert completed.stdout == ""


def test_small_output_step_fails(tmp_path):
    # An output that moves by less than half an LSB never leaves the band.
    write(tmp_path / "lsb.txt", lsb_record(first_order(0.1e-6), first_order(0.1e-6), out_step=0.4 * LSB))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "does not leave the band" in completed.stderr


def test_bad_lsb_option_fails(tmp_path):
    write(tmp_path / "lsb.txt", lsb_record(first_order(0.1e-6), first_order(0.1e-6)))
    completed = run(tmp_path, "--lsb-mv", "-1.76")
    assert completed.returncode != 0 and "positive" in completed.stderr
