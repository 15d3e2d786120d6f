import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "damping.py"
CASES = ROOT / "tests" / "cases" / "damping"

RISE, FALL, STOP = 1e-6, 6e-6, 11e-6
LEVEL = 0.9
STEP = 10e-3
FIGURES = {"damping_rise", "damping_fall", "damping"}


def run(run_dir, *args):
    return run_post(SCRIPT, run_dir, *args)


def write(path, time, out):
    rows = "\n".join(f"{t:.10e} {v:.10e}" for t, v in zip(time, out))
    path.write_text("time v(out)\n" + rows + "\n")


def time_grid(seed=7):
    # Uneven steps up to the deck's 5 ns, plus the edges.
    steps = np.random.default_rng(seed).uniform(1e-9, 5e-9, int(STOP / 2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < STOP], [RISE, FALL, STOP])))


def second_order(zeta, hertz):
    # Unit step response, zero before the edge
    sigma = 2 * np.pi * hertz * zeta
    omega = 2 * np.pi * hertz * math.sqrt(1 - zeta ** 2)

    def response(t):
        t = np.maximum(t, 0)
        return 1 - np.exp(-sigma * t) * (np.cos(omega * t) + sigma / omega * np.sin(omega * t))
    return response


def partial_ring(share, zeta, hertz):
    # A share of the step rings and the rest rises with 5 ns.
    ring = second_order(zeta, hertz)
    return lambda t: share * ring(t) + (1 - share) * (1 - np.exp(-np.maximum(t, 0) / 5e-9))


def step_record(path, rise, fall):
    time = time_grid()
    write(path / "step.txt", time, LEVEL + STEP * (rise(time - RISE) - fall(time - FALL)))


def from_overshoot(overshoot):
    return -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)


# KNOWN ANSWERS

@pytest.mark.parametrize("zeta", [0.1, 0.25, 0.5, 0.8])
def test_second_order(tmp_path, zeta):
    step_record(tmp_path, second_order(zeta, 6e6), second_order(zeta, 6e6))
    values = results(run(tmp_path))
    assert set(values) == FIGURES
    assert values["damping_rise"] == pytest.approx(zeta, rel=0.03)
    assert values["damping_fall"] == pytest.approx(zeta, rel=0.03)
    assert values["damping"] == min(values["damping_rise"], values["damping_fall"])


@pytest.mark.parametrize("rise, fall", [(0.2, 0.6), (0.6, 0.2)])
def test_worse_edge(tmp_path, rise, fall):
    step_record(tmp_path, second_order(rise, 5e6), second_order(fall, 5e6))
    values = results(run(tmp_path))
    assert values["damping_rise"] == pytest.approx(rise, rel=0.03)
    assert values["damping_fall"] == pytest.approx(fall, rel=0.03)
    assert values["damping"] == min(values["damping_rise"], values["damping_fall"])
    assert values["damping"] == pytest.approx(0.2, rel=0.03)


@pytest.mark.parametrize("ringing", ["rise", "fall"])
def test_small_ring_reads_from_decay(tmp_path, ringing):
    # A fifth of the step rings at 0.15, so the overshoot alone reads above 0.5.
    overshoot = 0.2 * math.exp(-math.pi * 0.15 / math.sqrt(1 - 0.15 ** 2))
    assert from_overshoot(overshoot) > 0.5
    ring, plain = partial_ring(0.2, 0.15, 5e6), second_order(0.45, 5e6)
    step_record(tmp_path, *((ring, plain) if ringing == "rise" else (plain, ring)))
    values = results(run(tmp_path))
    other = "fall" if ringing == "rise" else "rise"
    assert values[f"damping_{ringing}"] == pytest.approx(0.15, rel=0.03)
    assert values[f"damping_{other}"] == pytest.approx(0.45, rel=0.03)
    assert values["damping"] == values[f"damping_{ringing}"]


def test_slow_approach_is_not_a_ring(tmp_path):
    # ff_cold, 200 pF, 0.4 V: the output overshoots by 1.5% at 0.17 us, dips
    # 0.6% below its final value at 0.27 us and then rises slowly without a
    # second peak. Read as a ring, the dip gave a damping of 0.28.
    shutil.copy(CASES / "slow_approach.txt", tmp_path / "step.txt")
    values = results(run(tmp_path))
    assert values["damping_rise"] > 0.6
    assert values["damping"] > 0.6


def test_sustained_ring_fails(tmp_path):
    step_record(tmp_path, second_order(0.0, 5e6), second_order(0.7, 5e6))
    values = results(run(tmp_path))
    assert values["damping_rise"] < 0.005
    assert values["damping"] < 0.3


def test_growing_ring_reads_negative(tmp_path):
    step_record(tmp_path, second_order(-0.03, 5e6), second_order(0.7, 5e6))
    values = results(run(tmp_path))
    assert values["damping_rise"] == pytest.approx(-0.03, abs=0.003)
    assert values["damping"] < 0


def test_no_overshoot_reads_one(tmp_path):
    step_record(tmp_path, partial_ring(0, 0.5, 5e6), second_order(0.95, 5e6))
    values = results(run(tmp_path))
    assert values["damping_rise"] == values["damping_fall"] == values["damping"] == 1


# BAD RECORDS

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0 and "step.txt" in completed.stderr
    assert completed.stdout == ""


def test_missing_output_column_fails(tmp_path):
    shutil.copy(CASES / "no_output_column.txt", tmp_path / "step.txt")
    completed = run(tmp_path)
    assert completed.returncode != 0 and "no v(out) column" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("cut, message", [
    (lambda line: line, "covers"),           # at the end of a row
    (lambda line: line[:8], "line 1200"),    # inside the time
    (lambda line: line[:24], "covers"),      # inside v(out)
])
def test_truncated_file_fails(tmp_path, cut, message):
    lines = (CASES / "slow_approach.txt").read_text().splitlines()[:1200]
    lines[-1] = cut(lines[-1])
    (tmp_path / "step.txt").write_text("\n".join(lines))
    completed = run(tmp_path)
    assert completed.returncode != 0 and message in completed.stderr
    assert completed.stdout == ""


def test_flat_output_fails(tmp_path):
    time = time_grid()
    write(tmp_path / "step.txt", time, np.full_like(time, LEVEL))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "does not move" in completed.stderr
