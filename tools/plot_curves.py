#!/usr/bin/env python3
import csv
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import linearity  # noqa: E402
import model  # noqa: E402
import settle  # noqa: E402
import thd  # noqa: E402
import wrdata  # noqa: E402

BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CONFIG = "signoff/onest.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_COLORS = ("black", "tab:blue", "tab:purple", "tab:green", "tab:red")
LOOP_LOADS = ("200p", "20p")
LOOP_LEVEL = "0.9"
STEP_LOADS = ("20p", "200p")
STEP_LEVELS = ("0.4", "1.4")
BAND_MV = 1.0
MODEL_ORIGIN = "real-number model fitted to the extracted layout"
MODEL_LOGS = ("command.log",)
DPI = 100
FIGURE_SIZE = (6.4, 4.0)  # inches


class PlotError(Exception):
    pass


# READING

def read_wrdata(path):
    try:
        names, data = wrdata.read_wrdata(path)
    except wrdata.WrdataError as error:
        raise PlotError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: {names[0]} is not strictly increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name, path):
    if name not in data:
        raise PlotError(f"{path} has no {name} column")
    return data[name]


def printed_figure(folder, name, logs=("run.log", "post.log")):
    # A deck prints into run.log and a post script into post.log, and a command
    # bench into command.log. The first log must be there, the others may not.
    found = []
    for number, log in enumerate(logs):
        path = Path(folder) / log
        if number > 0 and not path.exists():
            continue
        try:
            text = path.read_text()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}") from None
        pattern = rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$"
        found += re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PlotError(f"{folder} prints no {name}")

    values = set()
    for text in found:
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{folder} prints {name} = {text}, not a number")
        values.add(value)
    if len(values) > 1:
        raise PlotError(f"{folder} prints {name} {len(values)} times with different values")
    return values.pop()


def agrees_with_printed(value, printed, name, path, rel=1e-3):
    # The bench prints four significant digits, so a tenth of a per cent
    # covers the rounding and nothing else.
    if not math.isclose(value, printed, rel_tol=rel):
        raise PlotError(f"{path} gives {name} = {value:.6g}, but the bench printed {printed:.6g}")
    return value


# CROSSINGS

def crossings(x, y, level):
    above = y > level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - y[i]) / (y[i + 1] - y[i])
        found.append((x[i] + fraction * (x[i + 1] - x[i]), 1 if above[i + 1] else -1))
    return found


def unity_crossing(frequency, gain, phase, path):
    # The injection lifts |T| above one again near 600 MHz, so the crossover
    # is the last falling crossing, as in the loop bench.
    log_frequency = np.log10(frequency)
    falling = [x for x, sense in crossings(log_frequency, gain, 0.0) if sense < 0]
    if not falling:
        raise PlotError(f"{path}: |T| never falls through 0 dB")
    return 10 ** falling[-1], 180 + np.interp(falling[-1], log_frequency, phase)


def worst_error_mv(error, printed_mv, path):
    # The file must hold the same error as the figure that signoff judges.
    worst = 1e3 * np.max(np.abs(error))
    if not math.isclose(worst, printed_mv, rel_tol=1e-6, abs_tol=1e-9):
        raise PlotError(f"{path}: worst error {worst:.6g} mV, but the bench printed "
                        f"error_mv = {printed_mv:.6g}")
    return worst


def tail_mean(time, out, start, stop):
    tail_time = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    tail_out = np.interp(tail_time, time, out)
    return np.sum(0.5 * (tail_out[1:] + tail_out[:-1]) * np.diff(tail_time)) / (stop - start)


def step_edges(time, out, source, band, path):
    """Edge, window end, final value and settling time of both output edges, by sense."""
    edges, step = settle.find_edges(time, source)
    if len(edges) != 2:
        raise PlotError(f"{path} holds {len(edges)} input edges, not 2")

    found = {}
    for number, (edge, _, level, input_rising) in enumerate(edges):
        # The first window ends where the input leaves its level for the
        # second edge, and its final value is the tail average, as in the
        # settle bench, so the band exits match the bench's settling times.
        if number == 0:
            held = np.abs(source[:edges[1][1] + 1] - level) <= settle.LEVEL_TOLERANCE * step
            stop = time[np.flatnonzero(held)[-1]] if held.any() else edge
        else:
            stop = time[-1]
        if stop <= edge:
            raise PlotError(f"{path}: the input does not settle after the edge at {edge:.6g} s")
        final = tail_mean(time, out, stop - settle.TAIL_FRACTION * (stop - edge), stop)

        # LAST BAND EXIT
        window_time = np.concatenate(([edge], time[(time > edge) & (time < stop)], [stop]))
        deviation = np.abs(np.interp(window_time, time, out) - final)
        outside = np.flatnonzero(deviation > band)
        if outside.size == 0 or outside[-1] == deviation.size - 1:
            raise PlotError(f"{path}: the output does not settle into the band after the edge "
                            f"at {edge:.6g} s")
        last = outside[-1]
        fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
        settled = window_time[last] + fraction * (window_time[last + 1] - window_time[last])

        rising = final > np.interp(edge, time, out)
        if rising == input_rising:
            raise PlotError(f"{path}: the output follows the input edge at {edge:.6g} s, "
                            f"the buffer must invert")
        found["rise" if rising else "fall"] = {"edge": edge, "stop": stop, "final": final,
                                               "settle": settled - edge}
    if len(found) != 2:
        raise PlotError(f"{path}: both edges move the output the same way")
    return found


def harmonic_spectrum(time, out, frequency, path):
    """Level of harmonics 1, 2, 3, ... in dBc over the last period, on the THD bench's grid."""
    period = 1.0 / frequency
    start = time[-1] - period
    if time[0] > start + 1e-9 * period:
        raise PlotError(f"{path} covers {(time[-1] - time[0]) * 1e6:.4g} us, less than one "
                        f"period of {frequency:g} Hz")
    points = thd.RESAMPLE_POINTS
    samples = np.interp(start + period * np.arange(points) / points, time, out)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / points
    if not amplitude[1] > thd.MIN_FUNDAMENTAL_V:
        raise PlotError(f"{path}: the fundamental at {frequency:g} Hz is zero")

    # The Nyquist bin holds half its amplitude and no harmonic, so it is left out.
    level = amplitude[1:points // 2]
    with np.errstate(divide="ignore"):
        return np.arange(1, points // 2), 20 * np.log10(level / amplitude[1])


def distortion_db(dbc, harmonics):
    return 10 * np.log10(np.sum(10 ** (dbc[1:harmonics] / 10)))


def ramp_curves(data, path):
    """Codes with the INL of every code and the DNL of every step after code 0, in LSB."""
    codes = column(data, "time", path)
    if np.any(codes != np.round(codes)):
        raise PlotError(f"{path}: a code is not a whole number")
    try:
        inl, dnl, _ = linearity.inl_dnl_curves(codes.astype(int), column(data, "v(out)", path))
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return codes.astype(int), inl, dnl


# RUNNING

def run_bench(bench, *at, corners=("tt",)):
    out = BUILD / bench
    # The curves are nominal, so the mismatch rows' samples are left out.
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "1",
               "--samples", "0", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout, end="")
    print(completed.stderr, end="", file=sys.stderr)

    # signoff also exits with 1 when a row is missed, so a failed run is told
    # by the values table, which lists no figure from a run that gave none.
    try:
        with open(out / "spec" / "values.csv") as handle:
            values = [float(row["value"]) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError):
        values = []
    if completed.returncode not in (0, 1) or not values:
        raise PlotError(f"signoff sim of {bench} gave no figures (see {out.relative_to(ROOT)})")
    return out / "spec" / bench


def save(figure, name, source, corners=("tt",), origin="extracted layout"):
    where = corners[0] if len(corners) == 1 else "corners " + " ".join(corners)
    figure.text(0.99, 0.01, f"{origin}, {where}, {source}", ha="right", va="bottom", fontsize=7)

    # Antialiased curves make thousands of shades, so the image is cut to a
    # 128-colour palette, which keeps a busy figure to a few tens of kB. The
    # octree method keeps the line colours, where median cut merges blue into green.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    image.save(DOC / name, optimize=True, dpi=(DPI, DPI))
    print(f"{name}: {(DOC / name).stat().st_size / 1024:.1f} kB")


# LOOP GAIN

def read_loop(runs, corner, load):
    path = runs / f"{corner}_cload_{load}_vodc_{LOOP_LEVEL}" / "loop.txt"
    data = read_wrdata(path)
    frequency = column(data, "frequency", path)
    gain = column(data, "tdb", path)
    phase = column(data, "tph", path)
    return frequency, gain, phase, unity_crossing(frequency, gain, phase, path)


def plot_loop(runs):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for load in LOOP_LOADS:
        frequency, gain, phase, (crossover, margin) = read_loop(runs, "tt", load)
        label = f"{load[:-1]} pF: {crossover / 1e6:.3f} MHz, PM {margin:.1f} deg"
        print(f"loop at {label}")
        line, = gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, color=line.get_color())
        gain_axis.plot(crossover, 0, "o", color=line.get_color())
        phase_axis.plot(crossover, margin - 180, "o", color=line.get_color())
        phase_axis.axvline(crossover, color=line.get_color(), linestyle=":", linewidth=0.8)

    gain_axis.axhline(0, color="gray", linewidth=0.8)
    phase_axis.axhline(-180, color="gray", linewidth=0.8)
    phase_axis.set_yticks(np.arange(-360, 1, 90))
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Loop gain T = -v(sum)/v(inn), gain of -1, output at 0.9 V", fontsize=10)
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "loop_tt.png", "loop bench")


def plot_loop_corners(runs):
    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(8.0, 5.6))
    for (gain_axis, phase_axis), load in zip(axes.T, LOOP_LOADS):
        for corner, color in zip(CORNERS, CORNER_COLORS):
            frequency, gain, phase, (crossover, margin) = read_loop(runs, corner, load)
            label = f"{corner}: {crossover / 1e6:.2f} MHz, PM {margin:.1f} deg"
            print(f"loop at {load[:-1]} pF, {label}")
            gain_axis.semilogx(frequency, gain, color=color, linewidth=1, label=label)
            phase_axis.semilogx(frequency, phase, color=color, linewidth=1)
            gain_axis.plot(crossover, 0, "o", color=color, markersize=3)
            phase_axis.plot(crossover, margin - 180, "o", color=color, markersize=3)

        gain_axis.axhline(0, color="gray", linewidth=0.8)
        phase_axis.axhline(-180, color="gray", linewidth=0.8)
        gain_axis.set_title(f"{load[:-1]} pF || 10 kOhm", fontsize=9)
        gain_axis.legend(fontsize=7, loc="lower left")
        phase_axis.set_xlabel("frequency (Hz)")
        for axis in (gain_axis, phase_axis):
            axis.grid(True, which="major", linewidth=0.4)

    axes[1, 0].set_yticks(np.arange(-360, 1, 90))
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    figure.suptitle(f"Loop gain T = -v(sum)/v(inn), gain of -1, output at {LOOP_LEVEL} V",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "loop_corners.png", "loop bench", CORNERS)


# 1 V STEP

def plot_settle():
    path = run_bench("settle") / "tt" / "settle.txt"
    data = read_wrdata(path)
    time = column(data, "time", path)
    out = column(data, "v(out)", path)
    source = column(data, "v(in1)", path)

    edges = [x for x, _ in crossings(time, source, (source.min() + source.max()) / 2)]
    if len(edges) != 2:
        raise PlotError(f"{path} holds {len(edges)} input edges, not 2")

    figure, (wave_axis, zoom_axis) = plt.subplots(2, 1, figsize=FIGURE_SIZE)
    wave_axis.plot(time * 1e6, out, label="v(out)")
    wave_axis.plot(time * 1e6, source, label="v(in1)", linewidth=0.8)
    wave_axis.set_xlabel("time (us)")
    wave_axis.set_ylabel("V")
    wave_axis.legend(fontsize=8, loc="center right")

    # FINAL VALUES
    # Each window ends at the next input edge, and its final value is the
    # median of its last 5 per cent.
    ends = edges[1:] + [time[-1]]
    for start, end in zip(edges, ends):
        window = (time >= start) & (time < end)
        tail = window & (time >= end - 0.05 * (end - start))
        final = np.median(out[tail])
        sense = "rising" if final > out[window][0] else "falling"
        label = f"{sense} output, final {final:.4f} V"
        zoom_axis.plot((time[window] - start) * 1e6, (out[window] - final) * 1e3, label=label)

    zoom_axis.axhspan(-BAND_MV, BAND_MV, color="gray", alpha=0.3, label=f"+/-{BAND_MV:g} mV band")
    zoom_axis.set_ylim(-5 * BAND_MV, 5 * BAND_MV)
    zoom_axis.set_xlabel("time after input edge (us)")
    zoom_axis.set_ylabel("v(out) - final (mV)")
    zoom_axis.legend(fontsize=7, loc="upper right")
    wave_axis.set_title("1 V output step into 150 pF || 10 kOhm", fontsize=10)
    for axis in (wave_axis, zoom_axis):
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "step_tt.png", "settle bench")


# 10 MV STEP

def plot_small_step():
    runs = run_bench("step", "cload=" + ",".join(STEP_LOADS), "vodc=" + ",".join(STEP_LEVELS))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for level, style in zip(STEP_LEVELS, ("-", "--")):
        for load in STEP_LOADS:
            path = runs / f"tt_cload_{load}_vodc_{level}" / "step.txt"
            data = read_wrdata(path)
            time = column(data, "time", path)
            out = column(data, "v(out)", path)
            label = f"{load[:-1]} pF, from {level} V"
            axis.plot(time * 1e6, (out - out[0]) * 1e3, style, label=label)

    axis.set_xlabel("time (us)")
    axis.set_ylabel("v(out) - initial value (mV)")
    axis.set_title("10 mV output step at 0.4 V and 1.4 V, 10 kOhm load", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "step10mv_tt.png", "step bench")


# OUTPUT NOISE

def plot_noise():
    runs = run_bench("noise", corners=CORNERS)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, color in zip(CORNERS, CORNER_COLORS):
        folder = runs / corner
        path = folder / "noise.txt"
        data = read_wrdata(path)
        frequency = column(data, "frequency", path)
        density = column(data, "onoise_spectrum", path)

        total = printed_figure(folder, "noise_mv")
        spot = printed_figure(folder, "density_100k_nv")
        label = f"{corner}: {total:.3f} mV rms"
        print(f"noise at {label} from 1 Hz to 10 MHz, {spot:.0f} nV/rtHz at 100 kHz")
        axis.loglog(frequency, density, color=color, linewidth=1, label=label)

    axis.set_xlim(1, 10e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (V/rtHz)")
    axis.set_title("Output noise, gain of -1, output at 0.9 V, 150 pF || 10 kOhm", fontsize=10)
    axis.legend(fontsize=8, title="integrated from 1 Hz to 10 MHz", title_fontsize=8)
    axis.grid(True, which="major", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "noise_density.png", "noise bench", CORNERS)


# SUPPLY REJECTION

def plot_psrr():
    runs = run_bench("psrr", corners=CORNERS)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, color in zip(CORNERS, CORNER_COLORS):
        folder = runs / corner
        path = folder / "psrr.txt"
        data = read_wrdata(path)
        frequency = column(data, "frequency", path)
        for name, style in (("vdd", "-"), ("vss", "--")):
            gain = column(data, f"{name}_db", path)
            agrees_with_printed(float(np.interp(1e5, frequency, gain)),
                                printed_figure(folder, f"psrr_{name}_100k_db"), f"{name} at 100 kHz", path,
                                rel=1e-2)
            label = f"{corner}, out/{name}" if corner == "tt" or name == "vdd" else None
            axis.semilogx(frequency, gain, style, color=color, linewidth=1, label=label)

    axis.set_xlim(1, 100e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the supply to out (dB)")
    axis.set_title("Supply rejection, gain of -1, 150 pF || 10 kOhm (solid vdd, dashed vss)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, which="major", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "psrr.png", "psrr bench", CORNERS)


# DC TRANSFER ERROR

def plot_transfer():
    runs = run_bench("transfer", corners=CORNERS)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, color in zip(CORNERS, CORNER_COLORS):
        folder = runs / corner
        path = folder / "transfer.txt"
        data = read_wrdata(path)
        out = column(data, "v(out)", path)
        error = column(data, "error", path)

        worst = worst_error_mv(error, printed_figure(folder, "error_mv"), path)
        label = f"{corner}: worst {worst:.3f} mV"
        print(f"transfer at {label}, error {1e3 * error.min():+.3f} to {1e3 * error.max():+.3f} mV "
              f"over {out.min():.3f} to {out.max():.3f} V")
        axis.plot(out, error * 1e3, color=color, linewidth=1, label=label)

    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlim(0.4, 1.4)
    axis.set_xlabel("v(out) (V)")
    axis.set_ylabel("v(out) - (2 v(inp) - v(in1)) (mV)")
    axis.set_title("DC transfer error of the -1 buffer, 10 kOhm load", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "transfer_error.png", "transfer bench", CORNERS)


# MODEL AGAINST TRANSISTORS

def read_step_record(path, band):
    data = read_wrdata(path)
    time = column(data, "time", path)
    out = column(data, "v(out)", path)
    return time, out, step_edges(time, out, column(data, "v(in1)", path), band, path)


def plot_model_step(run):
    band = BAND_MV * 1e-3
    records = {"extracted layout": read_step_record(run / "step.txt", band),
               "model": read_step_record(run / "icarus_step.txt", band)}
    printed = {name: printed_figure(run, name, MODEL_LOGS)
               for name in ("settle_rise_us", "settle_fall_us", "model_rise_us", "model_fall_us",
                            "settle_error_pct")}

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for axis, sense, title in zip(axes, ("rise", "fall"), ("rising output", "falling output")):
        for (name, (time, out, edges)), prefix, style in zip(records.items(), ("settle", "model"),
                                                              ("-", "--")):
            edge = edges[sense]
            figure_name = f"{prefix}_{sense}_us"
            seconds = agrees_with_printed(edge["settle"] * 1e6, printed[figure_name], figure_name,
                                          run / "command.log") * 1e-6
            label = f"{name}, settles in {printed[figure_name]:.4g} us"
            print(f"model step, {sense} of the output, {label}, final {edge['final']:.4f} V")
            window = (time >= edge["edge"] - 0.2e-6) & (time <= edge["stop"])
            line, = axis.plot((time[window] - edge["edge"]) * 1e6,
                              (out[window] - edge["final"]) * 1e3, style, label=label)
            axis.axvline(seconds * 1e6, color=line.get_color(), linestyle=":", linewidth=0.8)

        axis.axhspan(-BAND_MV, BAND_MV, color="gray", alpha=0.3,
                     label=f"+/-{BAND_MV:g} mV band")
        axis.set_ylim(-5 * BAND_MV, 5 * BAND_MV)
        axis.set_ylabel("v(out) - final (mV)")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(True, linewidth=0.4)

    axes[1].set_xlim(-0.2, 3.0)
    axes[1].set_xlabel("time after input edge (us)")
    figure.suptitle(f"1 V step into 150 pF || 10 kOhm, model against transistors, settling "
                    f"error {printed['settle_error_pct']:.3g}%", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "model_step.png", "model bench", origin=MODEL_ORIGIN)


def plot_spectrum(run):
    path = run / "sine.txt"
    data = read_wrdata(path)
    time = column(data, "time", path)
    out = column(data, "v(out)", path)
    harmonics, dbc = harmonic_spectrum(time, out, model.THD_FREQ_HZ, path)
    distortion = distortion_db(dbc, model.THD_HARMONICS)
    try:
        bench_db, _ = thd.harmonic_distortion(time, out, model.THD_FREQ_HZ, model.THD_HARMONICS)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if not math.isclose(distortion, bench_db, abs_tol=1e-6):
        raise PlotError(f"{path}: the spectrum gives THD {distortion:.6g} dB, the THD script "
                        f"{bench_db:.6g} dB")
    printed = printed_figure(run, "thd_1k_db", MODEL_LOGS)
    agrees_with_printed(distortion, printed, "thd_1k_db", run / "command.log")

    counted = slice(0, model.THD_HARMONICS)
    floor = np.median(dbc[10 * model.THD_HARMONICS:])
    print(f"model spectrum, THD {distortion:.2f} dB over harmonics 2 to {model.THD_HARMONICS}, "
          f"{distortion_db(dbc, dbc.size):.2f} dB over all, floor {floor:.0f} dBc")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.vlines(harmonics, -300, dbc, color="tab:blue", linewidth=0.6)
    axis.plot(harmonics[counted], dbc[counted], "o", color="tab:red", markersize=4,
              label=f"harmonics 1 to {model.THD_HARMONICS}")

    # Odd harmonics stand above the even ones, so their labels go on top.
    for harmonic, level in zip(harmonics[1:model.THD_HARMONICS], dbc[1:model.THD_HARMONICS]):
        above = harmonic % 2 == 1
        axis.annotate(f"{level:.0f}", (harmonic, level), textcoords="offset points",
                      xytext=(0, 5 if above else -6), ha="center", va="bottom" if above else "top",
                      fontsize=6)
    axis.set_xscale("log")
    axis.set_xlim(0.8, harmonics[-1] * 1.25)
    axis.set_ylim(-240, 10)
    axis.set_xlabel(f"harmonic of {model.THD_FREQ_HZ / 1e3:g} kHz")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Output spectrum, {model.THD_FREQ_HZ / 1e3:g} kHz tone of 1.0 Vpp, one period, "
                   f"THD {printed:.4g} dB", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(True, which="major", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "thd_spectrum.png", "model bench", origin=MODEL_ORIGIN)


def plot_ramp(run):
    path = run / "ramp.txt"
    codes, inl, dnl = ramp_curves(read_wrdata(path), path)
    printed = {name: printed_figure(run, name, MODEL_LOGS) for name in ("inl_lsb", "dnl_lsb")}
    agrees_with_printed(np.abs(inl).max(), printed["inl_lsb"], "inl_lsb", run / "command.log")
    agrees_with_printed(np.abs(dnl).max(), printed["dnl_lsb"], "dnl_lsb", run / "command.log")
    print(f"model ramp, INL {inl.min():+.3g} to {inl.max():+.3g} LSB at code "
          f"{np.abs(inl).argmax()}, DNL {dnl.min():+.3g} to {dnl.max():+.3g} LSB at code "
          f"{np.abs(dnl).argmax() + 1}")

    # INL and DNL stay far below an LSB, so they are drawn in thousandths of one.
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    inl_axis.plot(codes, inl * 1e3, linewidth=1)
    dnl_axis.plot(codes[1:], dnl * 1e3, linewidth=1)
    inl_axis.set_ylabel("INL (mLSB)")
    dnl_axis.set_ylabel("DNL (mLSB)")
    dnl_axis.set_xlabel("code")
    dnl_axis.set_xlim(0, codes[-1])
    inl_axis.set_title(f"{codes.size}-code ramp, end-point line, INL {printed['inl_lsb']:.3g} LSB, "
                       f"DNL {printed['dnl_lsb']:.3g} LSB", fontsize=10)
    for axis in (inl_axis, dnl_axis):
        axis.axhline(0, color="gray", linewidth=0.8)
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "ramp_inl.png", "model bench", origin=MODEL_ORIGIN)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(exist_ok=True)
    try:
        loop_runs = run_bench("loop", "cload=" + ",".join(LOOP_LOADS), "vodc=" + LOOP_LEVEL,
                              corners=CORNERS)
        plot_loop(loop_runs)
        plot_loop_corners(loop_runs)
        plot_settle()
        plot_small_step()
        plot_noise()
        plot_psrr()
        plot_transfer()
        model_run = run_bench("model") / "tt"
        plot_model_step(model_run)
        plot_spectrum(model_run)
        plot_ramp(model_run)
    except PlotError as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
