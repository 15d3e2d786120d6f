import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plot_curves", ROOT / "tools" / "plot_curves.py")
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)


# KNOWN ANSWERS

def test_wrdata_reads():
    data = plot_curves.read_wrdata(CASES / "loop_gain.txt")
    assert list(data) == ["frequency", "t_db", "t_deg"]
    assert data["frequency"].tolist() == [1e3, 1e4, 1e5, 1e6]
    assert data["t_db"].tolist() == [40, 20, 10, -20]
    assert data["t_deg"].tolist() == [-90, -95, -135, -180]


def test_crossover_of_known_file():
    # 10 dB at 100 kHz and -20 dB at 1 MHz put 0 dB a third of a decade up,
    # where the phase is a third of the way from -135 to -180 degrees.
    data = plot_curves.read_wrdata(CASES / "loop_gain.txt")
    crossover, margin = plot_curves.unity_crossing(
        data["frequency"], data["t_db"], data["t_deg"], "case")
    assert crossover == pytest.approx(10 ** (5 + 1 / 3), rel=1e-9)
    assert margin == pytest.approx(30, abs=1e-9)


def test_crossings_sense():
    x = np.arange(7.0)
    y = np.array([40, 20, 5, -10, -20, -5, 10])
    for sign in (1, -1):
        found = plot_curves.crossings(x, sign * y, 0.0)
        assert [position for position, _ in found] == pytest.approx([2 + 1 / 3, 5 + 1 / 3])
        assert [sense for _, sense in found] == [-sign, sign]
    assert plot_curves.crossings(np.arange(3.0), np.array([1.0, 0.0, -1.0]), 0.0) == [(1.0, -1)]


def test_crossover_is_last_falling_crossing():
    frequency = 10.0 ** np.arange(3, 10)
    gain = np.array([40, -10, 10, -20, -30, -10, 10])
    phase = np.array([-90, -100, -110, -120, -200, -250, -300])
    crossover, margin = plot_curves.unity_crossing(frequency, gain, phase, "case")
    assert crossover == pytest.approx(10 ** (5 + 1 / 3), rel=1e-9)
    assert margin == pytest.approx(180 - 110 - 10 / 3, abs=1e-9)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="cannot read .*settle.txt"):
        plot_curves.read_wrdata(tmp_path / "settle.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "is empty"),
    ("no_header.txt", "no header line"),
    ("bad_number.txt", "line 4 is not a row of 2 numbers"),
    ("short_row.txt", "line 3 is not a row of 2 numbers"),
    ("nan_value.txt", "line 3 is not a row of 2 numbers"),
    ("one_row.txt", "fewer than two rows"),
    ("unordered.txt", "time is not strictly increasing"),
    ("repeated_time.txt", "time is not strictly increasing"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(plot_curves.PlotError, match=message):
        plot_curves.read_wrdata(CASES / name)


def test_missing_column_fails():
    data = plot_curves.read_wrdata(CASES / "loop_gain.txt")
    with pytest.raises(plot_curves.PlotError, match="no v\\(out\\) column"):
        plot_curves.column(data, "v(out)", "loop_gain.txt")


def test_gain_that_never_falls_fails():
    frequency = 10.0 ** np.arange(3, 7)
    with pytest.raises(plot_curves.PlotError, match="never falls through 0 dB"):
        plot_curves.unity_crossing(frequency, np.array([-10.0, 5, 10, 20]), np.zeros(4), "case")
