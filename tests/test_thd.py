import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "thd.py"


def run(run_dir, *args):
    return run_post(SCRIPT, run_dir, *args)


def write(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def uneven_time(stop, points, seed=1):
    # Random steps, as the simulator's own step control gives.
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def tone(time, freq, amplitude, harmonics, offset=0.6):
    phase = 2 * np.pi * freq * time + 0.3
    wave = offset + amplitude * np.sin(phase)
    for order, (ratio, shift) in harmonics.items():
        wave += ratio * amplitude * np.sin(order * phase + shift)
    return wave


# KNOWN ANSWERS

def test_second_and_third_harmonic(tmp_path):
    time = uneven_time(2.37e-4, 20000)
    write(tmp_path / "thd.txt", ["time", "v(out)"],
          [time, tone(time, 10e3, 0.4, {2: (0.01, 0.0), 3: (0.005, 1.1)})])
    values = results(run(tmp_path))
    assert values["thd_db"] == pytest.approx(-39.03, abs=0.1)
    assert values["fundamental_vpp"] == pytest.approx(0.8, rel=0.005)


def test_extra_columns_and_frequency_option(tmp_path):
    time = uneven_time(1.1e-4, 20000, seed=2)
    wave = tone(time, 25e3, 0.25, {5: (0.02, 0.4)})
    write(tmp_path / "tone.txt", ["time", "v(in1)", "v(out)"], [time, 0 * time, wave])
    values = results(run(tmp_path, "--freq", "25e3", "--file", "tone.txt"))
    assert values["thd_db"] == pytest.approx(20 * np.log10(0.02), abs=0.1)
    assert values["fundamental_vpp"] == pytest.approx(0.5, rel=0.005)


def test_harmonics_option_limits_the_sum(tmp_path):
    time = uneven_time(3e-4, 30000, seed=3)
    write(tmp_path / "thd.txt", ["time", "v(out)"],
          [time, tone(time, 10e3, 0.5, {2: (0.01, 0.0), 4: (0.03, 0.0)})])
    assert results(run(tmp_path, "--harmonics", "3"))["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert results(run(tmp_path))["thd_db"] == pytest.approx(
        20 * np.log10(np.hypot(0.01, 0.03)), abs=0.1)


def test_tenth_harmonic_is_the_last_counted(tmp_path):
    time = uneven_time(2e-4, 40000, seed=6)
    write(tmp_path / "thd.txt", ["time", "v(out)"],
          [time, tone(time, 10e3, 0.5, {10: (0.01, 0.2), 11: (0.03, 0.0)})])
    assert results(run(tmp_path))["thd_db"] == pytest.approx(-40.0, abs=0.1)


def test_only_last_period_counts(tmp_path):
    time = uneven_time(3e-4, 30000, seed=4)
    early = tone(time, 10e3, 0.5, {2: (0.1, 0.0)})
    late = tone(time, 10e3, 0.5, {2: (0.001, 0.0)})
    write(tmp_path / "thd.txt", ["time", "v(out)"], [time, np.where(time < 1.9e-4, early, late)])
    assert results(run(tmp_path))["thd_db"] == pytest.approx(-60.0, abs=0.2)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0 and "thd.txt" in completed.stderr
    assert completed.stdout == ""


def test_missing_run_dir_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT)], env=env,
                               capture_output=True, text=True, cwd=tmp_path)
    assert completed.returncode != 0 and "SIGNOFF_DIR" in completed.stderr


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 0.5\n1e-4 0.6\n",
    "time v(in1)\n0 0.5\n1e-4 0.6\n",
    "time v(out)\n0 0.5\n5e-5 oops\n1e-4 0.6\n",
    "time v(out)\n0 0.5\n5e-5\n1e-4 0.6\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "thd.txt").write_text(text)
    completed = run(tmp_path)
    assert completed.returncode != 0 and completed.stderr
    assert "thd_db" not in completed.stdout


def test_short_record_fails(tmp_path):
    time = uneven_time(0.9e-4, 5000)
    write(tmp_path / "thd.txt", ["time", "v(out)"], [time, tone(time, 10e3, 0.5, {})])
    completed = run(tmp_path)
    assert completed.returncode != 0 and "period" in completed.stderr


def test_coarse_record_fails(tmp_path):
    time = np.linspace(0, 2e-4, 301)
    write(tmp_path / "thd.txt", ["time", "v(out)"], [time, tone(time, 10e3, 0.5, {2: (0.001, 0.0)})])
    completed = run(tmp_path)
    assert completed.returncode != 0 and "points" in completed.stderr
    assert "thd_db" not in completed.stdout


def test_flat_output_fails(tmp_path):
    time = uneven_time(2e-4, 5000)
    write(tmp_path / "thd.txt", ["time", "v(out)"], [time, 0.9 + 0 * time])
    completed = run(tmp_path)
    assert completed.returncode != 0 and "fundamental" in completed.stderr
