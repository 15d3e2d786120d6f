import importlib.util
from pathlib import Path

import numpy as np
import pytest

from figures import run_folder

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


def test_printed_figures(tmp_path):
    folder = run_folder(CASES / "printed", tmp_path)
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


def test_model_figures_read_from_command_log(tmp_path):
    folder = run_folder(CASES / "printed_model", tmp_path)
    logs = plot_curves.MODEL_LOGS
    assert plot_curves.printed_figure(folder, "settle_error_pct", logs) == 13.8
    assert plot_curves.printed_figure(folder, "thd_1k_db", logs) == -100
    assert plot_curves.printed_figure(folder, "dnl_lsb", logs) == 0.0001809
    assert plot_curves.printed_figure(folder, "model_fall_us", logs) == 0.8028


def test_printed_agreement_allows_rounding_only():
    assert plot_curves.agrees_with_printed(0.71344, 0.7134, "settle_rise_us", "case") == 0.71344
    assert plot_curves.agrees_with_printed(-100.0373, -100, "thd_1k_db", "case") == -100.0373
    for value in (2 * 0.7134, 0.7134 / 2, -0.7134, 0.9314):
        with pytest.raises(plot_curves.PlotError, match="but the bench printed 0.7134"):
            plot_curves.agrees_with_printed(value, 0.7134, "settle_rise_us", "case")


def read_case_step():
    data = plot_curves.read_wrdata(CASES / "model_step.txt")
    return data["time"], data["v(out)"], data["v(in1)"]


def test_step_edges_of_known_record():
    # The output leaves 1 V behind each input midpoint and decays with 0.2 us on
    # the rise and 0.3 us on the fall, so it enters the 1 mV band ln(1000) time
    # constants after each edge.
    time, out, source = read_case_step()
    edges = plot_curves.step_edges(time, out, source, 1e-3, "case")
    assert edges["rise"]["edge"] == pytest.approx(2.005e-6, rel=1e-9)
    assert edges["fall"]["edge"] == pytest.approx(12.005e-6, rel=1e-9)
    assert edges["rise"]["final"] == pytest.approx(1.4, abs=1e-9)
    assert edges["fall"]["final"] == pytest.approx(0.4, abs=1e-9)
    assert edges["rise"]["settle"] == pytest.approx(0.2e-6 * np.log(1000), rel=1e-3)
    assert edges["fall"]["settle"] == pytest.approx(0.3e-6 * np.log(1000), rel=1e-3)
    assert edges["rise"]["stop"] == pytest.approx(12e-6, rel=1e-9)


def test_step_edges_match_settle_bench():
    time, out, source = read_case_step()
    edges = plot_curves.step_edges(time, out, source, 1e-3, "case")
    bench = plot_curves.settle.settle_both(time, out, source, 1e-3, "case")
    for sense in ("rise", "fall"):
        assert edges[sense]["settle"] == pytest.approx(bench[sense], rel=1e-12)


def test_spectrum_of_known_record():
    # 0.5 V at 1 kHz with 0.5 mV at 2 kHz and 5 mV at 3 kHz.
    data = plot_curves.read_wrdata(CASES / "model_sine.txt")
    harmonics, dbc = plot_curves.harmonic_spectrum(data["time"], data["v(out)"], 1e3, "case")
    assert harmonics[:4].tolist() == [1, 2, 3, 4]
    assert dbc[:3] == pytest.approx([0, -60, -40], abs=0.01)
    assert dbc[3:10].max() < -120
    distortion = plot_curves.distortion_db(dbc, 10)
    assert distortion == pytest.approx(10 * np.log10(1e-4 + 1e-6), abs=0.01)
    bench_db, _ = plot_curves.thd.harmonic_distortion(data["time"], data["v(out)"], 1e3, 10)
    assert distortion == pytest.approx(bench_db, abs=1e-9)


def test_ramp_curves_of_known_record():
    # 1 mV per code with a bow of 0.2 LSB times sin(pi code / 15).
    path = CASES / "model_ramp.txt"
    codes, inl, dnl = plot_curves.ramp_curves(plot_curves.read_wrdata(path), path)
    bow = 0.2 * np.sin(np.pi * np.arange(16) / 15)
    assert codes.tolist() == list(range(16))
    assert inl == pytest.approx(bow, abs=1e-5)
    assert dnl == pytest.approx(np.diff(bow), abs=1e-5)
    assert np.abs(inl).max() == pytest.approx(0.2 * np.sin(7 * np.pi / 15), abs=1e-5)


def test_model_named_on_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_curves, "DOC", tmp_path)
    figure = plot_curves.plt.figure()
    plot_curves.save(figure, "model.png", "model bench", origin=plot_curves.MODEL_ORIGIN)
    assert figure.texts[-1].get_text() == ("real-number model fitted to the extracted layout, tt, "
                                           "model bench")
    assert (tmp_path / "model.png").exists()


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
def test_bad_printed_figure_fails(folder, name, message, tmp_path):
    with pytest.raises(plot_curves.PlotError, match=message):
        plot_curves.printed_figure(run_folder(CASES / folder, tmp_path), name)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="cannot read .*run.log"):
        plot_curves.printed_figure(tmp_path, "error_mv")


@pytest.mark.parametrize("printed_mv", [0.2, 0.8, 0.25, 4e-4])
def test_transfer_error_unlike_printed_fails(printed_mv):
    data = plot_curves.read_wrdata(CASES / "transfer.txt")
    with pytest.raises(plot_curves.PlotError, match="but the bench printed"):
        plot_curves.worst_error_mv(data["error"], printed_mv, "case")


def test_model_log_without_figure_fails(tmp_path):
    folder = run_folder(CASES / "printed_model", tmp_path)
    with pytest.raises(plot_curves.PlotError, match="prints no thd_10k_db"):
        plot_curves.printed_figure(folder, "thd_10k_db", plot_curves.MODEL_LOGS)
    with pytest.raises(plot_curves.PlotError, match="cannot read .*run.log"):
        plot_curves.printed_figure(folder, "thd_1k_db")


def test_step_with_one_edge_fails():
    time, out, source = read_case_step()
    kept = time < 11e-6
    with pytest.raises(plot_curves.PlotError, match="holds 1 input edges, not 2"):
        plot_curves.step_edges(time[kept], out[kept], source[kept], 1e-3, "case")


def test_step_that_follows_the_input_fails():
    time, out, source = read_case_step()
    with pytest.raises(plot_curves.PlotError, match="the buffer must invert"):
        plot_curves.step_edges(time, out, 1.8 - source, 1e-3, "case")


def test_step_that_never_settles_fails():
    time, out, source = read_case_step()
    drift = out + 2e4 * time
    with pytest.raises(plot_curves.PlotError, match="does not settle into the band"):
        plot_curves.step_edges(time, drift, source, 1e-3, "case")


def test_spectrum_of_short_or_flat_record_fails():
    data = plot_curves.read_wrdata(CASES / "model_sine.txt")
    time, out = data["time"], data["v(out)"]
    half = time > 0.5e-3
    with pytest.raises(plot_curves.PlotError, match="less than one period"):
        plot_curves.harmonic_spectrum(time[half], out[half], 1e3, "case")
    with pytest.raises(plot_curves.PlotError, match="fundamental at 1000 Hz is zero"):
        plot_curves.harmonic_spectrum(time, np.full(time.shape, 0.9), 1e3, "case")


def test_ramp_with_bad_codes_fails():
    path = CASES / "model_ramp_fraction.txt"
    with pytest.raises(plot_curves.PlotError, match="a code is not a whole number"):
        plot_curves.ramp_curves(plot_curves.read_wrdata(path), path)

    data = plot_curves.read_wrdata(CASES / "model_ramp.txt")
    gap = {name: np.delete(values, 5) for name, values in data.items()}
    with pytest.raises(plot_curves.PlotError, match="do not run 0, 1, 2"):
        plot_curves.ramp_curves(gap, "case")
    flat = dict(data, **{"v(out)": np.full(16, 0.9)})
    with pytest.raises(plot_curves.PlotError, match="the ramp does not move"):
        plot_curves.ramp_curves(flat, "case")
    del data["v(out)"]
    with pytest.raises(plot_curves.PlotError, match="no v\\(out\\) column"):
        plot_curves.ramp_curves(data, "case")


# SUPPLY REJECTION

def psrr_runs(folder, printed_vdd):
    # A flat -60 dB from vdd and -25 dB from vss at every corner, on the decks'
    # grid of 50 points a decade, with the figures the bench would print.
    frequency = np.logspace(0, 8, 8 * 50 + 1)
    for corner in plot_curves.CORNERS:
        run = folder / corner
        run.mkdir(parents=True)
        rows = "\n".join(f" {f:.10e} {-60.0:.10e} {-25.0:.10e}" for f in frequency)
        (run / "psrr.txt").write_text(" frequency vdd_db vss_db\n" + rows + "\n")
        (run / "run.log").write_text(f"psrr_vdd_100k_db = {printed_vdd}\npsrr_vss_100k_db = -25.0\n")
    return folder


def test_psrr_plot_of_known_runs(tmp_path, monkeypatch):
    runs = psrr_runs(tmp_path / "runs", -60.0)
    monkeypatch.setattr(plot_curves, "DOC", tmp_path)
    monkeypatch.setattr(plot_curves, "run_bench", lambda *args, **kwargs: runs)
    plot_curves.plot_psrr()
    assert (tmp_path / "psrr.png").is_file()


def test_psrr_plot_unlike_printed_fails(tmp_path, monkeypatch):
    runs = psrr_runs(tmp_path / "runs", -54.0)
    monkeypatch.setattr(plot_curves, "DOC", tmp_path)
    monkeypatch.setattr(plot_curves, "run_bench", lambda *args, **kwargs: runs)
    with pytest.raises(plot_curves.PlotError):
        plot_curves.plot_psrr()
