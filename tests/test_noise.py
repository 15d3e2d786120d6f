import math
from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "noise.py"

BAND = (1.0, 10e6)


def run(run_dir, *args):
    return run_post(SCRIPT, run_dir, *args)


def write(path, frequency, density, names=("frequency", "onoise_spectrum")):
    rows = np.column_stack((frequency, density))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def sweep(start=1.0, stop=10e6, per_decade=100):
    # Points of ngspice's dec sweep.
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# KNOWN ANSWERS

def test_white_noise(tmp_path):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 100e-9))
    values = results(run(tmp_path))
    assert set(values) == {"noise_mv", "density_100k_nv", "density_3meg_nv"}
    assert values["noise_mv"] == pytest.approx(1e3 * 100e-9 * math.sqrt(BAND[1] - BAND[0]), rel=1e-4)
    assert values["density_100k_nv"] == pytest.approx(100, rel=1e-4)
    assert values["density_3meg_nv"] == pytest.approx(100, rel=1e-4)


def test_one_pole(tmp_path):
    frequency = sweep()
    corner, low = 300e3, 200e-9
    write(tmp_path / "noise.txt", frequency, low / np.sqrt(1 + (frequency / corner) ** 2))
    values = results(run(tmp_path))
    power = low ** 2 * corner * (math.atan(BAND[1] / corner) - math.atan(BAND[0] / corner))
    assert values["noise_mv"] == pytest.approx(1e3 * math.sqrt(power), rel=1e-3)
    for name, hertz in (("density_100k_nv", 100e3), ("density_3meg_nv", 3e6)):
        assert values[name] == pytest.approx(1e9 * low / math.sqrt(1 + (hertz / corner) ** 2), rel=1e-3)


def test_flicker_and_white(tmp_path):
    # The 1/f corner lies between the two spot frequencies, so swapping them shows.
    frequency = sweep()
    flicker, white = 30e-6, 20e-9
    write(tmp_path / "noise.txt", frequency, np.sqrt(flicker ** 2 / frequency + white ** 2))
    values = results(run(tmp_path))
    power = flicker ** 2 * math.log(BAND[1] / BAND[0]) + white ** 2 * (BAND[1] - BAND[0])
    assert values["noise_mv"] == pytest.approx(1e3 * math.sqrt(power), rel=1e-3)
    for name, hertz in (("density_100k_nv", 100e3), ("density_3meg_nv", 3e6)):
        assert values[name] == pytest.approx(1e9 * math.sqrt(flicker ** 2 / hertz + white ** 2), rel=1e-3)
    assert values["density_100k_nv"] > 3 * values["density_3meg_nv"]


def test_only_the_band_counts(tmp_path):
    # A wider sweep on a coarse grid that misses both band edges.
    frequency = sweep(0.37, 370e6, 7)
    density = np.where(frequency < 20e6, 50e-9, 5e-6)
    write(tmp_path / "noise.txt", frequency, density)
    values = results(run(tmp_path))
    assert values["noise_mv"] == pytest.approx(1e3 * 50e-9 * math.sqrt(BAND[1] - BAND[0]), rel=1e-4)


def test_band_options(tmp_path):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 100e-9))
    values = results(run(tmp_path, "--low-hz", "10", "--high-hz", "1e6"))
    assert values["noise_mv"] == pytest.approx(1e3 * 100e-9 * math.sqrt(1e6 - 10), rel=1e-4)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0 and "noise.txt" in completed.stderr


@pytest.mark.parametrize("names, word", [(("frequency", "v(out)"), "onoise_spectrum"),
                                         (("time", "onoise_spectrum"), "frequency")])
def test_wrong_columns_fail(tmp_path, names, word):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8), names)
    completed = run(tmp_path)
    assert completed.returncode != 0 and word in completed.stderr
    assert completed.stdout == ""


def garble(path, line, change):
    lines = path.read_text().splitlines()
    lines[line] = change(lines[line])
    path.write_text("\n".join(lines) + "\n")


def test_garbled_row_fails(tmp_path):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    garble(tmp_path / "noise.txt", 300, lambda line: line.replace("e", "x", 1))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "line 301" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.xfail(strict=True, reason="a row cut inside a number still reads as two numbers "
                   "(1.0 for 1.0e-08), and neither wrdata.py nor noise.py checks the format")
def test_row_cut_inside_a_number_fails(tmp_path):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    garble(tmp_path / "noise.txt", 300, lambda line: line[:20])
    completed = run(tmp_path)
    assert completed.returncode != 0 and "line 301" in completed.stderr


@pytest.mark.parametrize("start, stop", [(1.0, 1e6), (10.0, 10e6)])
def test_short_sweep_fails(tmp_path, start, stop):
    frequency = sweep(start, stop)
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "short of the band" in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("value", [0.0, -1e-8])
def test_density_not_positive_fails(tmp_path, value):
    frequency = sweep()
    density = np.full_like(frequency, 1e-8)
    density[400] = value
    write(tmp_path / "noise.txt", frequency, density)
    completed = run(tmp_path)
    assert completed.returncode != 0 and "not positive" in completed.stderr


def test_unordered_frequency_fails(tmp_path):
    frequency = sweep()
    frequency[[200, 201]] = frequency[[201, 200]]
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    completed = run(tmp_path)
    assert completed.returncode != 0 and "increasing" in completed.stderr


def test_empty_band_fails(tmp_path):
    frequency = sweep()
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    completed = run(tmp_path, "--low-hz", "1e6", "--high-hz", "1e3")
    assert completed.returncode != 0 and completed.stdout == ""


def test_spot_outside_sweep_fails(tmp_path):
    # A band narrower than the default one is accepted, but 3 MHz must still be swept.
    frequency = sweep(1.0, 1e6)
    write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    completed = run(tmp_path, "--high-hz", "1e6")
    assert completed.returncode != 0 and "3e+06 Hz" in completed.stderr
    assert completed.stdout == ""
