import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "benches" / "post"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

EDGES = ((2e-6, 12e-6, "rise"), (12e-6, 22e-6, "fall"))
O1Q, WQ = 0.745, 0.834


# AC TABLES

def test_read_complex():
    table = model_fit.read_complex(CASES / "ac_small.txt", ("v(out)", "v(x1.o1)"))
    assert list(table) == ["frequency", "v(out)", "v(inn)", "v(x1.o1)"]
    assert table["frequency"].tolist() == [1e3, 1e4, 1e5, 1e6]
    assert table["v(out)"].tolist() == pytest.approx(
        [0.999 - 2.5e-3j, 0.98 - 0.02j, 0.7 - 0.4j, -0.1 - 0.5j], rel=1e-12)
    assert table["v(inn)"][0] == pytest.approx(-2e-5 + 1e-7j, rel=1e-12)
    assert table["v(x1.o1)"][3] == pytest.approx(-1e-3 - 1e-2j, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("ac_unpaired.txt", "columns 3 and 4 are not one vector"),
    ("ac_descending.txt", "not strictly increasing"),
    ("ac_repeated.txt", "not strictly increasing"),
    ("ac_odd_columns.txt", "not an AC table"),
    ("missing.txt", "cannot read"),
])
def test_bad_ac_table_fails(case, message):
    with pytest.raises(FitError, match=message):
        model_fit.read_complex(CASES / case, ("v(out)",))


def test_missing_vector_fails():
    with pytest.raises(FitError, match=re.escape("no v(x1.gn) vector")):
        model_fit.read_complex(CASES / "ac_small.txt", ("v(out)", "v(x1.gn)"))


@pytest.mark.parametrize("old, new", [("frequency", "v-sweep"), ("-2.00000000e-04", "-2.0000000oops")])
def test_garbled_ac_table_fails(tmp_path, old, new):
    path = tmp_path / "ac.txt"
    path.write_text((CASES / "ac_small.txt").read_text().replace(old, new))
    with pytest.raises(FitError):
        model_fit.read_complex(path, ("v(out)",))


# SLEW

def transition(start, first, last, slope):
    # Slow for the first 15% and the last 5% of the transition, so that only
    # the part from 20% to 90% runs at the given slope
    span = last - first
    levels = first + span * np.array([0.0, 0.15, 0.95, 1.0])
    times = start + np.cumsum([0.0, 0.15 * 3, 0.8, 0.05 * 5]) * abs(span) / slope
    return list(times), list(levels)


def step_record(rise, fall, w_up, w_down):
    # The output rises from 0.4 to 1.4 V 50 ns after the first input edge and
    # falls back after the second. dw has one gentle and one steep segment each way.
    time = np.linspace(0, 22e-6, 4401)
    up_times, up_levels = transition(2.05e-6, 0.4, 1.4, rise)
    down_times, down_levels = transition(12.05e-6, 1.4, 0.4, fall)
    out = np.interp(time, [0, *up_times, *down_times, 22e-6], [0.4, *up_levels, *down_levels, 0.4])
    w = np.interp(time, [0, 3e-6, 4e-6, 4.1e-6, 13e-6, 14e-6, 14.1e-6, 22e-6],
                  [WQ, WQ, WQ + 0.02, WQ + 0.02 + 1e-7 * w_up, WQ, WQ - 0.02, WQ - 0.02 - 1e-7 * w_down,
                   WQ])
    return {"time": time, "v(out)": out, "v(x1.xout_dw)": w}


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]])
@pytest.mark.parametrize("rise, fall", [(2e6, 1.25e6), (1.25e6, 2e6)])
def test_slew_rates(edges, rise, fall):
    rates = model_fit.slew_rates(step_record(rise, fall, 3e5, 2.2e5), edges)
    assert rates == pytest.approx((rise, fall, 3e5, 2.2e5), rel=1e-6)


@pytest.mark.parametrize("mirror", [False, True])
def test_output_moving_the_wrong_way_fails(mirror):
    # Either the windows carry each other's names, or the output falls first
    record = step_record(2e6, 1.25e6, 3e5, 2.2e5)
    edges = ((2e-6, 12e-6, "fall"), (12e-6, 22e-6, "rise"))
    if mirror:
        record["v(out)"] = 1.8 - record["v(out)"]
        edges = EDGES
    with pytest.raises(FitError, match="wrong way"):
        model_fit.slew_rates(record, edges)


def test_still_output_fails():
    record = step_record(2e6, 1.25e6, 3e5, 2.2e5)
    record["v(out)"] = np.where(record["time"] < 12e-6, record["v(out)"], 1.4)
    with pytest.raises(FitError, match="never crosses"):
        model_fit.slew_rates(record, EDGES)


# GATE POLES

def node_table(node, k, tau, fx, fy):
    frequency = np.logspace(2, 8, 121)
    s = 2j * np.pi * frequency
    o1 = 0.02 / (1 + s * 2e-6)
    w = 0.1 * np.exp(-s * 5e-9) / (1 + s * 1e-7)
    gate = k * (fx * o1 + fy * w) / (1 + s * tau)
    # Points outside the fitted band are off the law and must be left out.
    outside = (frequency < model_fit.FIT_FMIN_HZ) | (frequency > model_fit.FIT_FMAX_HZ)
    gate[outside] *= 3
    return {"frequency": frequency, "v(x1.o1)": o1, "v(x1.xout_dw)": w, node: gate}


@pytest.mark.parametrize("node, name, fx, fy, tau", [
    ("v(x1.o2)", "F", 11.3, 0.21, 17e-9),
    ("v(x1.gn)", "G", 21.9, -1.17, 33e-9),
])
def test_gate_pole(node, name, fx, fy, tau):
    table = node_table(node, 1.1, tau, fx, fy)
    fitted, gain_error = model_fit.fit_gate_pole(table, {f"{name}X": fx, f"{name}Y": fy}, node, name)
    assert fitted == pytest.approx(tau, rel=1e-4)
    assert gain_error == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("k, tau, message", [(1.5, 17e-9, "AC gain"), (1.0, -17e-9, "negative")])
def test_bad_gate_pole_fails(k, tau, message):
    table = node_table("v(x1.o2)", k, tau, 11.3, 0.21)
    with pytest.raises(FitError, match=message):
        model_fit.fit_gate_pole(table, {"FX": 11.3, "FY": 0.21}, "v(x1.o2)", "F")


# STATIC CURVES

LAW = {"0": -9.2, "1": 18.7, "2": -24.5, "3": 5.1, "O": 0.88, "GO": -1.7, "GGO": -0.17, "OO": -0.27}
IMF, KMF = 4e-6, 12.0


def device_points(origin, feedforward):
    g, u, x = (a.ravel() for a in np.meshgrid(
        np.linspace(-0.15, 0.25, 17), np.linspace(-0.7, 0.7, 15), np.linspace(-0.04, 0.01, 6)))
    law = (LAW["0"] + LAW["1"] * g + LAW["2"] * g ** 2 + LAW["3"] * g ** 3
           + u * (LAW["O"] + LAW["GO"] * g + LAW["GGO"] * g ** 2 + LAW["OO"] * u))
    current = np.exp(law) + (IMF * np.exp(KMF * x) if feedforward else 0)

    # Points beyond the output span and below the current floor are off the law.
    current[np.abs(u) > 0.55] *= 3
    g = np.append(g, [-0.5] * 20)
    u = np.append(u, [0.0] * 20)
    x = np.append(x, [0.0] * 20)
    current = np.append(current, [0.5e-6] * 20)
    return {"gn": origin + g, "out": model_fit.VMID + u, "o1": O1Q + x, "o1_quiescent": O1Q,
            "in": current}


@pytest.mark.parametrize("feedforward", [False, True])
def test_device_law(feedforward):
    fitted, error = model_fit.fit_device(device_points(0.67, feedforward), "gn", "in", 0.67, "LN",
                                         feedforward=feedforward)
    expected = {f"LN{key}": value for key, value in LAW.items()}
    expected.update(LNMIN=-0.15, LNMAX=0.25)
    if feedforward:
        expected.update(IMF=IMF, KMF=KMF)
    assert set(fitted) == set(expected)
    for key, value in expected.items():
        assert fitted[key] == pytest.approx(value, rel=1e-4, abs=1e-9), key
    assert error < 1e-6


def test_starved_device_fails():
    points = device_points(0.67, False)
    points["in"] = np.full_like(points["in"], 0.9e-6)
    with pytest.raises(FitError, match="fewer than 20 points"):
        model_fit.fit_device(points, "gn", "in", 0.67, "LN")


def test_gate_polynomial():
    rng = np.random.default_rng(4)
    x, y = rng.uniform(-0.027, 0.008, 400), rng.uniform(-0.15, 0.023, 400)
    gate = (1.08 + 11.3 * x + 77.5 * x ** 2 + 2.7e3 * x ** 3 + 5.4e4 * x ** 4
            + 0.21 * y - 0.16 * y ** 2 - 2.1 * y ** 3 - 11.1 * y ** 4 + 1.95 * x * y)
    points = {"o1": O1Q + x, "w": WQ + y, "o2": gate}
    fitted, error = model_fit.fit_gate(points, "o2", {"O1Q": O1Q, "WQ": WQ}, "F")
    assert fitted == pytest.approx({"F0": 1.08, "FX": 11.3, "FXX": 77.5, "FXXX": 2.7e3, "FXXXX": 5.4e4,
                                    "FY": 0.21, "FYY": -0.16, "FYYY": -2.1, "FYYYY": -11.1,
                                    "FXY": 1.95}, rel=1e-6)
    assert error < 1e-9


def level_sweep():
    # vd holds 0.1 mV while the loop holds, and leaves by 2 mV or more near the rails.
    out = np.linspace(0.0, 1.8, 181)
    vd = np.full_like(out, 1e-4)
    vd = np.where(out < 0.1 - 1e-9, 1e-4 - 2e-3 - (0.1 - out) * 0.1, vd)
    vd = np.where(out > 1.7 + 1e-9, 1e-4 + 2e-3 + (out - 1.7) * 0.1, vd)
    return {"out": out, "vd": vd, "ifb": (out - 0.9) / 19992.0 + 1e-9 * np.sin(9 * out)}


def test_linear_range():
    level = level_sweep()
    expected = (level["out"] > 0.095) & (level["out"] < 1.705)
    assert model_fit.linear_range(level).tolist() == expected.tolist()

    # The band is 0.5 mV either side of the median
    level["vd"][[30, 60, 120, 150]] += [0.45e-3, -0.45e-3, 0.55e-3, -0.55e-3]
    keep = model_fit.linear_range(level)
    assert keep[[30, 60]].all() and not keep[[120, 150]].any()


@pytest.mark.parametrize("spacing, inside", [(0.047e-3, 21), (0.052e-3, 19)])
def test_linear_range_needs_20_points(spacing, inside):
    level = level_sweep()
    level["vd"] = spacing * np.arange(-90, 91)
    if inside < 20:
        with pytest.raises(FitError, match="fewer than 20 points"):
            model_fit.linear_range(level)
    else:
        assert np.count_nonzero(model_fit.linear_range(level)) == inside


def test_feedback_resistor():
    level = level_sweep()
    assert model_fit.feedback_resistor(level) == pytest.approx(19992.0, rel=1e-4)
    level["ifb"] = -level["ifb"]
    with pytest.raises(FitError, match="does not rise"):
        model_fit.feedback_resistor(level)


@pytest.mark.parametrize("low, high", [(-10.0, -9.9), (-9.9, -10.0), (-7.0, -7.0)])
def test_soft_minimum(low, high):
    expected = min(low, high) - math.log(1 + math.exp(-8.0 * abs(high - low))) / 8.0
    assert model_fit.log_soft_minimum(low, high) == pytest.approx(expected, rel=1e-12)


# FIRST STAGE

def ac_start(o1_first, out_first=1.0):
    # At the lowest frequency |o1 / vd| is o1_first / 2e-5; the second row is a decoy.
    vd = 2e-5 * np.exp([0.1j, 0.5j])
    return {"frequency": np.array([10.0, 1e4]), "v(inn)": -vd,
            "v(out)": np.array([out_first * np.exp(3.0j), 0.1]),
            "v(x1.o1)": np.array([o1_first * np.exp(-0.3j), 0.5])}


def test_first_stage_conductance():
    assert model_fit.first_stage_conductance(ac_start(1.0), 14e-6) == pytest.approx(14e-6 / 5e4, rel=1e-9)


@pytest.mark.parametrize("o1_first, out_first", [(1e-5, 1.0), (1.0, 0.0)])
def test_low_first_stage_gain_fails(o1_first, out_first):
    with pytest.raises(FitError, match="below the gain from o1"):
        model_fit.first_stage_conductance(ac_start(o1_first, out_first), 14e-6)


def test_fit_offset():
    vos = [7.5e-5, -5e-7, -2e-7, 9e-7, 4.5e-8, -9.4e-7]
    params = {"GM1": 14e-6, "GO1": 4.8e-9, "O1Q": O1Q}
    level = level_sweep()
    u = level["out"] - model_fit.VMID
    level["o1"] = O1Q - 0.02 * u + 0.01 * u ** 2
    intrinsic = -params["GO1"] * (level["o1"] - O1Q) / params["GM1"]
    level["vd"] = np.where(np.abs(u) <= 0.8 + 1e-9, intrinsic + np.polyval(vos[::-1], u), level["vd"])
    fitted, error = model_fit.fit_offset(level, params)
    assert fitted == pytest.approx({f"VOS{k}": value for k, value in enumerate(vos)}, abs=1e-12)
    assert error < 1e-12


# SOLVER

def test_levenberg_marquardt_decay():
    t = np.linspace(0, 2, 30)
    theta, cost = model_fit.levenberg_marquardt(lambda p: p[0] * np.exp(-p[1] * t) - 2 * np.exp(-3 * t),
                                                [1.0, 1.0])
    assert theta == pytest.approx([2.0, 3.0], rel=1e-6)
    assert cost < 1e-18


def test_levenberg_marquardt_rosenbrock():
    theta, cost = model_fit.levenberg_marquardt(lambda p: np.array([10 * (p[1] - p[0] ** 2), 1 - p[0]]),
                                                [-1.2, 1.0])
    assert theta == pytest.approx([1.0, 1.0], abs=1e-5)
    assert cost < 1e-10


def test_levenberg_marquardt_skips_failed_steps():
    # From this start the first trial steps reach a negative decay rate, which is refused here
    t = np.linspace(0, 2, 30)
    refused = []

    def residual(p):
        if p[1] < 0:
            refused.append(p)
            raise OverflowError("growing exponential")
        return p[0] * np.exp(-p[1] * t) - 2 * np.exp(-3 * t)

    theta, _ = model_fit.levenberg_marquardt(residual, [0.5, 6.0])
    assert refused
    assert theta == pytest.approx([2.0, 3.0], rel=1e-6)


@pytest.mark.parametrize("residual", [
    lambda p: np.array([np.nan, 1.0]),
    lambda p: np.linalg.solve(np.zeros((2, 2)), p),
])
def test_levenberg_marquardt_bad_start_fails(residual):
    with pytest.raises(FitError, match="starting point"):
        model_fit.levenberg_marquardt(residual, [1.0, 1.0])


# PARAMETER LIST

def every_parameter():
    return {key: (-1) ** k * (k + 1) * 1.25e-3 for k, key in enumerate(model_fit.SV_PARAMETERS)}


def test_parameter_list():
    params = every_parameter()
    params["SPARE"] = 1.0
    text = model_fit.parameter_list(params)
    lines = [re.fullmatch(r" {4}\.(\w+)\(([^()]+)\),", line) for line in text.splitlines()]
    assert text.endswith(",\n") and all(lines)
    names = [line[1] for line in lines]
    assert names == list(model_fit.SV_PARAMETERS)
    assert len(set(names)) == len(names)
    assert [float(line[2]) for line in lines] == pytest.approx([params[name] for name in names], rel=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_unfinished_parameter_fails(value):
    params = every_parameter()
    params["CZ"] = value
    with pytest.raises(FitError, match="CZ"):
        model_fit.parameter_list(params)


def test_missing_parameter_fails():
    params = every_parameter()
    del params["VOL"]
    with pytest.raises(FitError, match="VOL"):
        model_fit.parameter_list(params)
