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


def test_printed_figures():
    folder = CASES / "printed"
    assert plot_curves.printed_figure(folder, "dc_gain_db") == 103.7416
    assert plot_curves.printed_figure(folder, "phase_unity") == -122.1538
    assert plot_curves.printed_figure(folder, "error_mv") == 0.15631197034
    assert plot_curves.printed_figure(folder, "noise_mv") == 0.78398


def test_transfer_error_reads():
    # Worst error 0.4 mV at 0.8 V, of negative sign.
    data = plot_curves.read_wrdata(CASES / "transfer.txt")
    assert list(data) == ["v-sweep", "v(out)", "error"]
    assert data["v(out)"].tolist() == [1.4, 1.1, 0.8, 0.4]
    assert 1e3 * data["error"].min() == pytest.approx(-0.4, rel=1e-12)
    assert plot_curves.worst_error_mv(data["error"], 0.4, "case") == pytest.approx(0.4, rel=1e-12)


def test_corners_named_on_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_curves, "DOC", tmp_path)
    for corners, note in [(("tt",), "extracted layout, tt, noise bench"),
                          (plot_curves.CORNERS, "extracted layout, corners tt ss_cold ss_hot "
                                                "ff_cold ff_hot, noise bench")]:
        figure = plot_curves.plt.figure()
        plot_curves.save(figure, "noise.png", "noise bench", corners)
        assert figure.texts[-1].get_text() == note
        with plot_curves.Image.open(tmp_path / "noise.png") as image:
            assert image.info["dpi"] == pytest.approx((100, 100), abs=0.01)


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


@pytest.mark.parametrize("folder, name, message", [
    ("printed", "gbw_mhz", "prints no gbw_mhz"),
    ("printed", "pm", "prints no pm$"),
    ("printed_twice", "error_mv", "prints error_mv 2 times with different values"),
    ("printed_garbled", "error_mv", "error_mv = 1.56.31e-01, not a number"),
])
def test_bad_printed_figure_fails(folder, name, message):
    with pytest.raises(plot_curves.PlotError, match=message):
        plot_curves.printed_figure(CASES / folder, name)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="cannot read .*run.log"):
        plot_curves.printed_figure(tmp_path, "error_mv")


@pytest.mark.parametrize("printed_mv", [0.2, 0.8, 0.25, 4e-4])
def test_transfer_error_unlike_printed_fails(printed_mv):
    data = plot_curves.read_wrdata(CASES / "transfer.txt")
    with pytest.raises(plot_curves.PlotError, match="but the bench printed"):
        plot_curves.worst_error_mv(data["error"], printed_mv, "case")
