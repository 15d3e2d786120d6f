import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from figures import results, run_post

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
POST = BENCHES / "post"
CASES = ROOT / "tests" / "cases" / "decks"

SUPPLY = 1.8
REFERENCE = 0.9
OUTPUT_LEVEL = 0.9      # vodc in the decks
SOURCE_OHMS = 50.0
LOAD_OHMS = 10e3
LOAD_FARADS = 150e-12
RING_LIMIT_MV = 0.1     # step_ring row
LSB_MV = 1.76
KELVIN = 300.15         # ngspice's default 27 C
BOLTZMANN = 1.380649e-23

# The decks sweep 50 points a decade, from 0.1 Hz (loop) or 1 kHz (inner) to 1 GHz.
DENSE = np.logspace(-1, 9, 10 * 400 + 1)
LOOP_GRID = np.logspace(-1, 9, 10 * 50 + 1)
INNER_GRID = np.logspace(3, 9, 6 * 50 + 1)

LOOP_FIGURES = ["dc_gain_db", "gbw_mhz", "pm_deg", "gain_margin_db"]
STEP_FIGURES = ["ring_mv", "overshoot_pct", "step_mv"]
DAMPING_FIGURES = ["damping_rise", "damping_fall", "damping"]
NOISE_FIGURES = ["noise_mv", "density_100k_nv", "density_3meg_nv"]
LSB_FIGURES = ["lsb_settle_rise_us", "lsb_settle_fall_us", "lsb_settle_us"]
INNER_FIGURES = ["inner_pm_deg", "inner_fc_mhz", "inner_gm_db"]


class DeckError(Exception):
    pass


# RUNNING A DECK

def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DeckError(f"no SKY130 model library at {library}")
    return library


def write_deck(folder, name, title, body, stand_ins=(), params=""):
    includes = []
    for stand_in in stand_ins:
        path = CASES / stand_in
        if not path.is_file():
            raise DeckError(f"no stand-in {path}")
        includes.append(f".include {path}")
    row = [f".param {params}"] if params else []
    lines = [title, f".lib {model_library()} tt", f".param vdd={SUPPLY}", *includes, *body, *row, ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def bench_deck(folder, bench, stand_ins, params=""):
    # Same order as signoff: title, models, supply, cells, deck, row parameters.
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise DeckError(f"{bench}.sp does not end with .end")
    return write_deck(folder, bench, title, body[:-1], stand_ins, params)


def run(deck):
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                               capture_output=True, text=True, timeout=300)
    log = completed.stdout + completed.stderr
    deck.with_suffix(".log").write_text(log)
    return completed.returncode, log


def read_figures(returncode, log, names):
    # ngspice exits with 0 after a failed measure, so its messages are read as well.
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    problems += [line.strip() for line in log.splitlines()
                 if re.match(r"\s*error\b", line, re.I) or re.search(r"\bfailed!?\s*$", line)]

    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            problems.append(f"{name} is not a number: {text}")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is not finite: {text}")
        elif name in values and values[name] != value:
            problems.append(f"{name} printed twice: {values[name]} and {value}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        problems.append("no figure for " + ", ".join(missing))
    if problems:
        raise DeckError("; ".join(problems))
    return values


def simulate(folder, bench, stand_ins, names, params=""):
    return read_figures(*run(bench_deck(folder, bench, stand_ins, params)), names)


def simulate_post(folder, bench, stand_ins, script, names):
    # The deck must run clean before its post script reads what it wrote.
    read_figures(*run(bench_deck(folder, bench, stand_ins)), [])
    values = results(run_post(POST / script, folder))
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError("no figure for " + ", ".join(missing))
    return values


# STAND-IN PARAMETERS

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise DeckError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parameters(stand_in, subckt="onest"):
    text = re.sub(r"\n\+", " ", (CASES / stand_in).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            return {key: spice_number(value) for key, value in
                    (word.split("=") for word in words[2:] if "=" in word)}
    raise DeckError(f"no subcircuit {subckt} in {stand_in}")


# NODAL ANALYSIS

class Network:
    """Linear circuit at the complex frequencies s, with node 0 as ground."""

    def __init__(self, s):
        self.s = np.atleast_1d(np.asarray(s, dtype=complex))
        self.unknowns = {}
        self.entries = []
        self.drives = []

    def index(self, name):
        if name == "0":
            return None
        return self.unknowns.setdefault(name, len(self.unknowns))

    def stamp(self, row, column, value):
        if row is not None and column is not None:
            self.entries.append((row, column, value))

    def admittance(self, a, b, value):
        i, j = self.index(a), self.index(b)
        for row, column, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            self.stamp(row, column, sign * value)

    def resistor(self, a, b, ohms):
        self.admittance(a, b, 1 / ohms)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, self.s * farads)

    def branch(self, name, a, b):
        # The branch current flows from a through the element to b, as ngspice's i(V).
        k, i, j = self.index("i:" + name), self.index(a), self.index(b)
        self.stamp(i, k, 1)
        self.stamp(j, k, -1)
        self.stamp(k, i, 1)
        self.stamp(k, j, -1)
        return k

    def vcvs(self, name, a, b, p, n, gain, value=0.0):
        k = self.branch(name, a, b)
        self.stamp(k, self.index(p), -gain)
        self.stamp(k, self.index(n), gain)
        self.drives.append((k, value))

    def source(self, name, a, b, value):
        self.vcvs(name, a, b, "0", "0", 0.0, value)

    def inductor(self, name, a, b, henries):
        k = self.branch(name, a, b)
        self.stamp(k, k, -self.s * henries)

    def current(self, a, b, amperes):
        # amperes flow from a through the source to b, as ngspice's I.
        for node, sign in ((self.index(a), -1), (self.index(b), 1)):
            if node is not None:
                self.drives.append((node, sign * amperes))

    def vccs(self, a, b, p, n, siemens):
        # siemens*(v(p) - v(n)) flows from a through the source to b, as ngspice's G.
        for row, row_sign in ((self.index(a), 1), (self.index(b), -1)):
            for column, column_sign in ((self.index(p), 1), (self.index(n), -1)):
                self.stamp(row, column, row_sign * column_sign * siemens)

    def cccs(self, a, b, control, gain):
        k = self.index("i:" + control)
        self.stamp(self.index(a), k, gain)
        self.stamp(self.index(b), k, -gain)

    def solve(self):
        size = len(self.unknowns)
        matrix = np.zeros((len(self.s), size, size), dtype=complex)
        rhs = np.zeros((len(self.s), size), dtype=complex)
        for row, column, value in self.entries:
            matrix[:, row, column] += value
        for row, value in self.drives:
            rhs[:, row] += value
        solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        return {name: solution[:, k] for name, k in self.unknowns.items()}


def poly_resistor(net, a, b, poly):
    # res_high_po is a pi, with half of its body capacitance at each end.
    ohms, farads = poly
    net.resistor(a, b, ohms)
    net.capacitor(a, "0", farads)
    net.capacitor(b, "0", farads)


def gain_network(net, poly, source):
    # Source, 50 Ohm and the two poly resistors of the decks' gain of -1
    net.source("vin", "src", "0", source)
    net.resistor("src", "in1", SOURCE_OHMS)
    poly_resistor(net, "in1", "sum", poly)
    poly_resistor(net, "out", "sum", poly)


def minus_one(s, poly, gain, ro, cload=LOAD_FARADS, source=0.0, positive=0.0, reference=0.0,
              injection=0.0, offset=0.0, ripple=0.0):
    # Gain network of the decks around a stand-in that is a voltage source behind ro.
    net = Network(s)
    gain_network(net, poly, source)
    net.source("vinj", "inn", "sum", injection)
    net.source("vip", "inp", "0", positive)
    net.vcvs("amplifier", "drive", "0", "inp", "inn", gain, gain * offset + ripple)
    net.resistor("drive", "out", ro)
    net.source("vref", "ref", "0", reference)
    net.resistor("out", "ref", LOAD_OHMS)
    net.capacitor("out", "ref", cload)
    return net.solve()


def poles(s, a0, *hertz):
    gain = a0 * np.ones_like(s)
    for frequency in hertz:
        gain = gain / (1 + s / (2 * np.pi * frequency))
    return gain


def dc_loop_gain(poly, a0, ro):
    v = minus_one(0.0, poly, a0, ro, injection=1.0)
    return float(np.real(-v["sum"] / v["inn"])[0])


def dc(voltage):
    return float(np.real(voltage)[0])


# MARGINS FROM A RESPONSE

def decibels(x):
    return 20 * np.log10(np.abs(x))


def phase(x):
    return np.degrees(np.unwrap(np.angle(x)))


def crossings(frequency, y, level, sense="any"):
    above = y >= level
    steps = np.nonzero(above[:-1] != above[1:])[0]
    if sense == "fall":
        steps = steps[above[steps]]
    elif sense == "rise":
        steps = steps[~above[steps]]
    return [frequency[k] + (level - y[k]) * (frequency[k + 1] - frequency[k]) / (y[k + 1] - y[k])
            for k in steps]


def at(frequency, y, target):
    return float(np.interp(np.log(target), np.log(frequency), y))


def margins(dense, response, grid, grid_response):
    # Crossings are read on the dense sweep. The fallback gain margin is defined
    # on the points of the deck's own sweep, so it is read there.
    magnitude, angle = decibels(response), phase(response)
    unity = crossings(dense, magnitude, 0.0, "fall")[-1]
    result = {"pm_deg": at(dense, angle, unity) + 180, "fc_hz": unity}
    turns = crossings(dense, angle, -180.0)
    if turns:
        result["gm_db"] = -at(dense, magnitude, turns[0])
        return result
    magnitude, angle = decibels(grid_response), phase(grid_response)
    distance = np.abs(angle + 180)
    below = magnitude < 0
    closest = distance[below].min()
    result["gm_db"] = -magnitude[below & (distance <= closest + 1)].max()
    result["phase_min_deg"] = closest - 180
    return result


# RES_HIGH_PO AT TT

@pytest.fixture(scope="module")
def poly(tmp_path_factory):
    folder = tmp_path_factory.mktemp("poly")
    body = [
        "XR1 a 0 0 sky130_fd_pr__res_high_po W=1.41 L=85.6",
        "V1 a 0 dc 1 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let r_ohm = -1/i(v1)",
        "print r_ohm",
        "ac lin 1 1meg 1meg",
        "let c_end_f = imag(-i(v1))/(2*pi*1meg)",
        "print c_end_f",
        ".endc",
    ]
    deck = write_deck(folder, "poly", "* res_high_po of the gain network", body)
    values = read_figures(*run(deck), ["r_ohm", "c_end_f"])
    assert values["r_ohm"] == pytest.approx(20e3, rel=0.01)
    assert 0 < values["c_end_f"] < 50e-15
    return values["r_ohm"], values["c_end_f"]


# LOOP

def loop_response(poly, gain, ro, cload, frequency):
    s = 2j * np.pi * frequency
    v = minus_one(s, poly, gain(s), ro, cload, injection=1.0)
    return -v["out"] / v["inn"], -v["sum"] / v["inn"]


def loop_expected(poly, gain, ro, cload=LOAD_FARADS):
    open_dense, loop_dense = loop_response(poly, gain, ro, cload, DENSE)
    open_grid, loop_grid = loop_response(poly, gain, ro, cload, LOOP_GRID)
    result = margins(DENSE, loop_dense, LOOP_GRID, loop_grid)
    result["dc_gain_db"] = decibels(open_grid[0])
    result["gbw_mhz"] = crossings(DENSE, decibels(open_dense), 0.0)[0] / 1e6
    return result


def test_loop_three_poles(tmp_path, poly):
    p = parameters("three_pole.spice")

    def gain(s):
        return poles(s, p["a0"], p["fp1"], p["fp2"], p["fp3"])

    want = loop_expected(poly, gain, p["ro"], 20e-12)
    assert "phase_min_deg" not in want
    # ro with 20 pF against 150 pF moves the margin, so the row's cload must be in effect.
    assert abs(loop_expected(poly, gain, p["ro"])["pm_deg"] - want["pm_deg"]) > 2
    got = simulate(tmp_path, "loop", ["three_pole.spice"], LOOP_FIGURES, "cload=20p vodc=1.4")
    assert got["dc_gain_db"] == pytest.approx(want["dc_gain_db"], abs=0.02)
    assert got["gbw_mhz"] == pytest.approx(want["gbw_mhz"], rel=0.005)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.3)
    assert got["gain_margin_db"] == pytest.approx(want["gm_db"], abs=0.1)
    assert "phase_min_deg" not in got


def test_loop_last_falling_crossing(tmp_path, poly):
    # |T| falls through one near 0.7 MHz, comes back above one on the bump and
    # falls again near 4 MHz. The margin belongs to the last crossing.
    p = parameters("late_crossing.spice")

    def gain(s):
        centre = 2 * np.pi * p["fbump"]
        band = (s / (p["qbump"] * centre)) / (1 + s / (p["qbump"] * centre) + (s / centre) ** 2)
        return poles(s, p["a0"], p["fp1"], p["fp2"]) * (1 + p["kbump"] * band)

    want = loop_expected(poly, gain, p["ro"])
    loop = loop_response(poly, gain, p["ro"], LOAD_FARADS, DENSE)[1]
    falls = crossings(DENSE, decibels(loop), 0.0, "fall")
    assert len(falls) == 2
    assert abs(at(DENSE, phase(loop), falls[0]) + 180 - want["pm_deg"]) > 45
    got = simulate(tmp_path, "loop", ["late_crossing.spice"], LOOP_FIGURES)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=1.0)
    assert got["gain_margin_db"] == pytest.approx(want["gm_db"], abs=0.3)
    assert got["gbw_mhz"] == pytest.approx(want["gbw_mhz"], rel=0.01)


def test_loop_phase_above_minus_180(tmp_path, poly):
    p = parameters("two_pole.spice")

    def gain(s):
        return poles(s, p["a0"], p["fp1"], p["fp2"]) * (1 + s / (2 * np.pi * p["fz"]))

    want = loop_expected(poly, gain, p["ro"])
    assert "phase_min_deg" in want
    got = simulate(tmp_path, "loop", ["two_pole.spice"], LOOP_FIGURES + ["phase_min_deg"])
    assert got["phase_min_deg"] == pytest.approx(want["phase_min_deg"], abs=0.1)
    assert got["gain_margin_db"] == pytest.approx(want["gm_db"], abs=0.1)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.3)
    assert got["gbw_mhz"] == pytest.approx(want["gbw_mhz"], rel=0.005)


# STEP

def simulate_step(folder, stand_in):
    # The deck prints the ring and overshoot, damping.py the damping.
    values = simulate(folder, "step", [stand_in], STEP_FIGURES)
    damping = results(run_post(POST / "damping.py", folder))
    assert set(damping) == set(DAMPING_FIGURES)
    return {**values, **damping}


def closed_loop_damping(poly, a0, fp1, fp2, ro):
    # Two poles in the loop make a second-order closed loop with no zero.
    loop_gain = dc_loop_gain(poly, a0, ro)
    p1, p2 = 2 * np.pi * fp1, 2 * np.pi * fp2
    return (p1 + p2) / (2 * math.sqrt(p1 * p2 * (1 + loop_gain)))


def overshoot_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("stand_in", ["damping_low_rise.spice", "damping_low_fall.spice"])
def test_step_two_poles(tmp_path, poly, stand_in):
    # The lightly damped edge peaks at 0.35 us, so no whole period fits in the
    # 0.5 us window and both edges read their damping from the overshoot.
    p = parameters(stand_in)
    rise = closed_loop_damping(poly, p["a0"], p["fp1"], p["fp_rise"], p["ro"])
    fall = closed_loop_damping(poly, p["a0"], p["fp1"], p["fp_fall"], p["ro"])
    assert abs(rise - fall) > 0.15
    step = 1e3 * dc(minus_one(0.0, poly, p["a0"], p["ro"], source=-10e-3)["out"])
    got = simulate_step(tmp_path, stand_in)
    overshoot = max(overshoot_pct(rise), overshoot_pct(fall))
    assert got["overshoot_pct"] == pytest.approx(overshoot, abs=0.5)
    assert got["step_mv"] == pytest.approx(step, rel=1e-3)
    assert 0 <= got["ring_mv"] < 0.01
    assert got["damping_rise"] == pytest.approx(rise, abs=0.01)
    assert got["damping_fall"] == pytest.approx(fall, abs=0.01)
    assert got["damping"] == min(got["damping_rise"], got["damping_fall"])


@pytest.mark.parametrize("stand_in", ["ripple_rise.spice", "ripple_fall.spice"])
def test_step_ring(tmp_path, poly, stand_in):
    p = parameters(stand_in)
    s = 2j * np.pi * p["fripple"]
    v = minus_one(s, poly, poles(s, p["a0"], p["fp1"]), p["ro"], ripple=1.0)
    peak_to_peak = 2 * max(p["ripple_rise"], p["ripple_fall"]) * abs(v["out"][0])
    got = simulate(tmp_path, "step", [stand_in], STEP_FIGURES)
    assert got["ring_mv"] == pytest.approx(1e3 * peak_to_peak, rel=0.02)
    assert got["ring_mv"] > RING_LIMIT_MV


def test_step_sustained_oscillation(tmp_path):
    p = parameters("limit_cycle.spice")
    got = simulate(tmp_path, "step", ["limit_cycle.spice"], STEP_FIGURES)
    assert RING_LIMIT_MV < got["ring_mv"] <= 2e3 * p["vsat"]


@pytest.mark.xfail(strict=True, reason="the limit cycle runs near 1.8 MHz, so less than one period "
                   "fits in the 0.5 us window and no decay is read, and the final value falls at a "
                   "random phase, so the overshoot reads about 0.7. step_ring fails this case.")
def test_step_sustained_oscillation_damping(tmp_path):
    got = simulate_step(tmp_path, "limit_cycle.spice")
    assert got["damping"] < 0.3


def zeta(overshoot):
    return -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)


def drawn_response(t, k, damping, f, tail):
    # The unit step response of the ring stand-ins.
    sigma = 2 * np.pi * f * damping
    omega = 2 * np.pi * f * math.sqrt(1 - damping ** 2)
    ring = np.exp(-sigma * t) * (np.cos(omega * t) + sigma / omega * np.sin(omega * t))
    fast = np.exp(-t / 5e-9)
    return 1 - (1 - k) * fast - k * ring + tail * (np.exp(-t / 300e-9) - fast)


def drawn_estimates(p):
    # Damping from the overshoot and from the decay of the peak-to-peak swing
    # over one period, read on a fine grid with the levels and window of
    # damping.py. The smooth drawn curves need no hysteresis on the turns.
    def out(t):
        rise, fall = (drawn_response(np.maximum(t - start, 0), p[f"k_{edge}"], p[f"zeta_{edge}"],
                                     p[f"f_{edge}"], p[f"tail_{edge}"])
                      for edge, start in (("rise", 1e-6), ("fall", 6e-6)))
        return 0.9 + p["step"] * (rise - fall)

    levels = {"rise": (out(0.99e-6), out(5.99e-6), 1e-6), "fall": (out(5.99e-6), out(10.99e-6), 6e-6)}
    estimates = {}
    for edge, (before, after, start) in levels.items():
        deviation = (out(np.linspace(start, start + 0.5e-6, 500001)) - after) / (after - before)
        overshoot = deviation.max()
        slope = np.sign(np.diff(deviation))
        turns = np.flatnonzero(slope[1:] * slope[:-1] < 0) + 1
        peaks = turns[slope[turns - 1] > 0]
        ring = turns[turns >= peaks[0]] if peaks.size else []
        decay = None
        if len(ring) >= 4:
            swings = -np.diff(deviation[ring[:4]])[[0, 2]]
            log = math.log(swings[1] / swings[0])
            decay = -log / math.sqrt(4 * math.pi ** 2 + log ** 2)
        estimates[edge] = (zeta(overshoot) if overshoot > 1e-3 else None, decay)
    return estimates


@pytest.mark.parametrize("stand_in, ringing", [("ring_rise.spice", "rise"), ("ring_fall.spice", "fall")])
def test_step_damping_from_decay(tmp_path, stand_in, ringing):
    # A fifth of the step rings at a damping of 0.15, so the overshoot alone
    # reads well damped and the decay of the swing gives the damping.
    p = parameters(stand_in)
    plain = "fall" if ringing == "rise" else "rise"
    estimates = drawn_estimates(p)
    assert estimates[ringing][1] == pytest.approx(p[f"zeta_{ringing}"], abs=1e-3)
    assert estimates[ringing][0] > 0.5
    assert estimates[plain][0] == pytest.approx(p[f"zeta_{plain}"], abs=1e-3)
    got = simulate_step(tmp_path, stand_in)
    assert got[f"damping_{ringing}"] == pytest.approx(p[f"zeta_{ringing}"], abs=0.003)
    assert got[f"damping_{plain}"] == pytest.approx(p[f"zeta_{plain}"], abs=0.003)
    assert got["damping"] == got[f"damping_{ringing}"]


def test_step_damping_from_overshoot(tmp_path):
    # A slow bump lifts the overshoot and fills in the second trough, so the
    # edge reads from its overshoot alone, below the damping of its pole pair.
    # The falling edge has no overshoot.
    p = parameters("ring_tail.spice")
    estimates = drawn_estimates(p)
    from_overshoot, from_decay = estimates["rise"]
    assert from_decay is None
    assert p["zeta_rise"] - from_overshoot > 0.02
    assert estimates["fall"][0] is None
    got = simulate_step(tmp_path, "ring_tail.spice")
    assert got["damping_rise"] == pytest.approx(from_overshoot, abs=0.003)
    assert got["damping_fall"] == 1
    assert got["damping"] == got["damping_rise"]


@pytest.mark.parametrize("stand_in", ["fast_pole.spice", "finite_gain.spice"])
def test_step_without_overshoot(tmp_path, stand_in):
    got = simulate_step(tmp_path, stand_in)
    assert got["damping_rise"] == got["damping_fall"] == got["damping"] == 1
    assert got["overshoot_pct"] < 0.1


# TRANSFER AND OFFSET

def transfer_errors_mv(poly, a0, ro, offset=0.0):
    # The error is linear in the input, so its largest size is at an end of the sweep.
    errors = {}
    for source in (0.4, 1.4):
        v = minus_one(0.0, poly, a0, ro, source=source, positive=REFERENCE, reference=REFERENCE,
                      offset=offset)
        errors[source] = 1e3 * abs(dc(v["out"] - (2 * v["inp"] - v["in1"])))
    return errors


def test_transfer_finite_gain(tmp_path, poly):
    p = parameters("finite_gain.spice")
    errors = transfer_errors_mv(poly, p["a0"], p["ro"])
    assert errors[0.4] > 2 * errors[1.4]
    assert errors[0.4] == pytest.approx(2e3 * 1.4 / p["a0"], rel=0.01)
    got = simulate(tmp_path, "transfer", ["finite_gain.spice"], ["error_mv"])
    assert got["error_mv"] == pytest.approx(errors[0.4], rel=1e-3)


def test_transfer_input_offset(tmp_path, poly):
    # The offset adds 2 vos to the finite-gain error, so here the larger error is
    # at the other end of the sweep.
    p = parameters("input_offset.spice")
    errors = transfer_errors_mv(poly, p["a0"], p["ro"], p["vos"])
    assert errors[1.4] > errors[0.4] + 1
    assert errors[1.4] == pytest.approx(2e3 * (p["vos"] - 0.4 / p["a0"]), rel=0.01)
    got = simulate(tmp_path, "transfer", ["input_offset.spice"], ["error_mv"])
    assert got["error_mv"] == pytest.approx(errors[1.4], rel=1e-3)


def test_offset_follower(tmp_path):
    p = parameters("input_offset.spice")
    net = Network(0.0)
    net.source("vip", "src", "0", REFERENCE)
    net.resistor("src", "inp", SOURCE_OHMS)
    net.vcvs("amplifier", "drive", "0", "inp", "out", p["a0"], p["a0"] * p["vos"])
    net.resistor("drive", "out", p["ro"])
    net.source("vref", "ref", "0", REFERENCE)
    net.resistor("out", "ref", LOAD_OHMS)
    v = net.solve()
    want = 1e3 * dc(v["out"] - v["inp"])
    assert want == pytest.approx(1e3 * (p["vos"] - REFERENCE / p["a0"]), rel=0.01)
    got = simulate(tmp_path, "offset", ["input_offset.spice"], ["vos_mv"])
    assert got["vos_mv"] == pytest.approx(want, rel=1e-3)


# STARTUP AND SUPPLY CURRENT

def test_startup_time_constant(tmp_path, poly):
    # Supply, references and input ramp together over 10 us. The one-pole loop
    # trails the ramp by tau and then closes the gap as exp(-t/tau).
    p = parameters("single_pole.spice")
    ramp = 10e-6
    band = 1e-3
    tau = 1 / (2 * np.pi * p["fp1"] * (1 + dc_loop_gain(poly, p["a0"], p["ro"])))
    v = minus_one(0.0, poly, p["a0"], p["ro"], source=SUPPLY - OUTPUT_LEVEL, positive=REFERENCE,
                  reference=REFERENCE)
    final = dc(v["out"])
    ideal = dc(2 * v["inp"] - v["in1"])
    lag = final * tau / ramp * (1 - math.exp(-ramp / tau))
    got = simulate(tmp_path, "startup", ["single_pole.spice"], ["settle_us", "final_error_mv"])
    assert got["settle_us"] == pytest.approx(1e6 * tau * math.log(lag / band), rel=0.01)
    assert got["final_error_mv"] == pytest.approx(1e3 * (final - ideal), abs=0.005)


def test_supply_current_counts_reference(tmp_path):
    p = parameters("single_pole.spice")
    got = simulate(tmp_path, "iq", ["single_pole.spice"], ["idd_ua"])
    assert got["idd_ua"] == pytest.approx(1e6 * (SUPPLY / p["rsupply"] + 1e-6), rel=1e-4)


def test_output_device_currents(tmp_path):
    # Unequal stand-ins for MP (30 uA) and MN (20 uA), so a swap or a sign shows.
    p = parameters("output_supplies.spice")
    got = simulate(tmp_path, "iq", ["output_supplies.spice"], ["idd_ua", "mp_idle_ua", "mn_idle_ua"])
    mp = 1e6 * (SUPPLY - OUTPUT_LEVEL) / p["rmp"]
    mn = 1e6 * OUTPUT_LEVEL / p["rmn"]
    assert got["mp_idle_ua"] == pytest.approx(mp, rel=1e-3)
    assert got["mn_idle_ua"] == pytest.approx(mn, rel=1e-3)
    assert got["idd_ua"] == pytest.approx(1e6 * (SUPPLY / p["rsupply"] + 1e-6) + mp, rel=1e-3)


# SUPPLY REJECTION
# With a large gain the offset k v(supply) appears at the pin multiplied by the
# noise gain, which is 2 for the -1 buffer. kdd and kss differ by 20 dB, so a
# swap of the two runs shows.

PSRR_FIGURES = ["psrr_vdd_1k_db", "psrr_vdd_100k_db", "psrr_vdd_1m_db",
                "psrr_vss_1k_db", "psrr_vss_100k_db", "psrr_vss_1m_db"]


def test_supply_rejection(tmp_path):
    p = parameters("supply_coupling.spice")
    got = simulate(tmp_path, "psrr", ["supply_coupling.spice"], PSRR_FIGURES)
    for frequency in ["1k", "100k"]:
        assert got[f"psrr_vdd_{frequency}_db"] == pytest.approx(20 * math.log10(2 * p["kdd"]), abs=0.1)
        assert got[f"psrr_vss_{frequency}_db"] == pytest.approx(20 * math.log10(2 * p["kss"]), abs=0.1)
    curves = np.loadtxt(tmp_path / "psrr.txt", skiprows=1)
    assert curves.shape[1] == 3 and curves[0, 0] == pytest.approx(1.0)


def test_supply_rejection_needs_fed_supplies(tmp_path):
    # The one-pole stand-in draws nothing from vddo, so the ripple on that pair
    # reaches nothing and the run must fail.
    with pytest.raises(DeckError):
        simulate(tmp_path, "psrr", ["single_pole.spice"], PSRR_FIGURES)


# NOISE

def noise_density(poly, a0, fp1, frequency, noisy=("rs", "xr1", "xr2", "rl")):
    # Thermal noise of each resistor around the noiseless stand-in, as a
    # current across the resistor, summed in power at out.
    resistors = {"rs": ("src", "in1", SOURCE_OHMS), "xr1": ("in1", "sum", poly[0]),
                 "xr2": ("out", "sum", poly[0]), "rl": ("out", "ref", LOAD_OHMS)}
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    power = np.zeros(s.shape)
    for name in noisy:
        a, b, ohms = resistors[name]
        net = Network(s)
        gain_network(net, poly, 0.0)
        net.source("vip", "inp", "0", 0.0)
        net.vcvs("amplifier", "out", "0", "inp", "sum", poles(s, a0, fp1))
        net.source("vref", "ref", "0", 0.0)
        net.resistor("out", "ref", LOAD_OHMS)
        net.capacitor("out", "ref", LOAD_FARADS)
        net.current(a, b, 1.0)
        power = power + 4 * BOLTZMANN * KELVIN / ohms * np.abs(net.solve()["out"]) ** 2
    return np.sqrt(power)


def test_noise_of_gain_network(tmp_path, poly):
    # The stand-in makes no noise, so the output noise is the gain network's.
    # The two res_high_po resistors give nearly all of it, which shows that the
    # kit's poly resistors are noisy in ngspice.
    p = parameters("noiseless_pole.spice")
    spots = {"density_100k_nv": 100e3, "density_3meg_nv": 3e6}
    want = {name: 1e9 * noise_density(poly, p["a0"], p["fp1"], [hertz])[0]
            for name, hertz in spots.items()}
    source_only = 1e9 * noise_density(poly, p["a0"], p["fp1"], [100e3], noisy=["rs"])[0]
    assert want["density_100k_nv"] > 10 * source_only
    assert want["density_100k_nv"] > 3 * want["density_3meg_nv"]
    band = np.logspace(0, 7, 7 * 2000 + 1)
    density = noise_density(poly, p["a0"], p["fp1"], band)
    want["noise_mv"] = 1e3 * math.sqrt(np.trapezoid(density ** 2, band))
    got = simulate_post(tmp_path, "noise", ["noiseless_pole.spice"], "noise.py", NOISE_FIGURES)
    for name in NOISE_FIGURES:
        assert got[name] == pytest.approx(want[name], rel=0.003)


# ONE-LSB SETTLING

def test_lsb_settling_one_pole(tmp_path, poly):
    # The closed loop is one pole of time constant tau, driven by the 10 ns ramp
    # of the input. The figure is taken from the middle of that ramp.
    p = parameters("fast_pole.spice")
    ramp = 10e-9
    tau = 1 / (2 * np.pi * p["fp1"] * (1 + dc_loop_gain(poly, p["a0"], p["ro"])))
    step = abs(dc(minus_one(0.0, poly, p["a0"], p["ro"], source=LSB_MV * 1e-3)["out"]))
    lag = tau / ramp * (math.exp(ramp / tau) - 1)
    want_us = 1e6 * (tau * math.log(lag * step / (0.5e-3 * LSB_MV)) - ramp / 2)
    got = simulate_post(tmp_path, "lsb", ["fast_pole.spice"], "lsb.py", LSB_FIGURES)
    assert got["lsb_settle_rise_us"] == pytest.approx(want_us, rel=0.02)
    assert got["lsb_settle_fall_us"] == pytest.approx(want_us, rel=0.02)
    assert got["lsb_settle_us"] == max(got["lsb_settle_rise_us"], got["lsb_settle_fall_us"])


# INNER LOOP

def amplifier(net, blocks, inp, inn, out, miller):
    # Small-signal model of the linear blocks, bias sources at ground.
    first, second = blocks["onest_input"], blocks["onest_second"]
    output, network = blocks["onest_output"], blocks["onest_rzcz"]
    wires = blocks["onest_wires"]
    net.vccs("0", "o1", inn, inp, first["gm1"])
    net.resistor("o1", "0", first["r1"])
    net.capacitor("o1", "0", first["c1"])
    net.resistor("cb", "cbq", 1 / first["gmc"])
    net.source("vsense", "cbq", "0", 0.0)
    net.cccs("0", "o1", "vsense", 1.0)
    net.vccs("0", "o2", "o1", "0", second["gm2"])
    net.resistor("o2", "0", second["r2"])
    net.capacitor("o2", "0", second["c2"])
    net.vccs(out, "0", "o2", "0", output["gml"])
    net.vccs(out, "0", "o1", "0", output["gmf"])
    net.resistor(out, "0", output["rout"])
    net.resistor("o1", "z", network["rz"])
    net.capacitor("z", "0", network["cz"])
    net.capacitor(miller, "cb", blocks["onest_cm"]["cm"])
    for node, name in (("o1", "co1"), ("o2", "co2"), ("cb", "ccb"), (out, "cout")):
        net.capacitor(node, "0", wires[name])


def inner_open(s, poly, blocks):
    net = Network(s)
    net.resistor("in1", "0", SOURCE_OHMS)
    poly_resistor(net, "in1", "sum", poly)
    poly_resistor(net, "out", "sum", poly)
    net.inductor("lbreak", "sum", "inn", 1e6)
    net.capacitor("inn", "0", 1.0)
    net.source("vx", "vx", "out", 1.0)
    amplifier(net, blocks, "0", "inn", "out", "vx")
    net.resistor("out", "0", LOAD_OHMS)
    net.capacitor("out", "0", LOAD_FARADS)
    v = net.solve()
    return -v["out"] / v["vx"]


def inner_blocks(*stand_ins):
    blocks = {}
    for name in ["onest_input", "onest_second", "onest_output", "onest_rzcz", "onest_cm", "onest_wires"]:
        found = [stand_in for stand_in in stand_ins if f".subckt {name} " in (CASES / stand_in).read_text()]
        assert len(found) == 1, f"{name} is defined in {found}"
        blocks[name] = parameters(found[0], name)
    return blocks


def inner_expected(poly, blocks):
    dense = DENSE[DENSE >= 1e3]
    want = margins(dense, inner_open(2j * np.pi * dense, poly, blocks),
                   INNER_GRID, inner_open(2j * np.pi * INNER_GRID, poly, blocks))
    want["fc_mhz"] = want.pop("fc_hz") / 1e6
    return want


def check_inner_loop(got, want):
    assert got["inner_pm_deg"] == pytest.approx(want["pm_deg"], abs=0.3)
    assert got["inner_fc_mhz"] == pytest.approx(want["fc_mhz"], rel=0.005)
    assert got["inner_gm_db"] == pytest.approx(want["gm_db"], abs=0.1)
    if "phase_min_deg" in want:
        assert got["phase_min_deg"] == pytest.approx(want["phase_min_deg"], abs=0.1)
    else:
        assert "phase_min_deg" not in got


def test_inner_loop_phase_above_minus_180(tmp_path, poly):
    stand_ins = ["inner_blocks.spice", "inner_input.spice", "inner_onest.spice"]
    want = inner_expected(poly, inner_blocks(*stand_ins))
    assert "phase_min_deg" in want
    got = simulate(tmp_path, "inner", stand_ins, INNER_FIGURES)
    check_inner_loop(got, want)


def test_inner_loop_weak_buffer(tmp_path, poly):
    # The weak current buffer takes the phase of Ti through -180 degrees.
    stand_ins = ["inner_blocks.spice", "inner_input_weak_buffer.spice", "inner_onest.spice"]
    want = inner_expected(poly, inner_blocks(*stand_ins))
    assert "phase_min_deg" not in want
    got = simulate(tmp_path, "inner", stand_ins, INNER_FIGURES)
    check_inner_loop(got, want)


# FAILURES

def test_undriven_output_fails(tmp_path):
    returncode, log = run(bench_deck(tmp_path, "loop", ["no_drive.spice"]))
    assert re.search(r"meas ac f_unity_a .*failed", log)
    with pytest.raises(DeckError, match="no figure for .*gbw_mhz"):
        read_figures(returncode, log, LOOP_FIGURES)


@pytest.mark.parametrize("bench", ["step", "noise", "lsb"])
def test_old_port_list_fails(tmp_path, bench):
    returncode, log = run(bench_deck(tmp_path, bench, ["old_ports.spice"]))
    assert re.search(r"Too many parameters for subcircuit type \"onest\"", log)
    with pytest.raises(DeckError, match="exited with"):
        read_figures(returncode, log, [])


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(DeckError, match="exited with"):
        simulate(tmp_path, "loop", ["garbled.spice"], LOOP_FIGURES)


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(DeckError, match="no stand-in"):
        bench_deck(tmp_path, "loop", ["absent.spice"])


@pytest.mark.parametrize("pdk_root", [None, "nokit"])
def test_missing_kit_fails(tmp_path, monkeypatch, pdk_root):
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / pdk_root))
    with pytest.raises(DeckError, match="PDK_ROOT|no SKY130"):
        bench_deck(tmp_path, "loop", ["three_pole.spice"])


@pytest.mark.parametrize("log, reason", [
    ("dc_gain_db = 80\n", "no figure for gbw_mhz"),
    ("gbw_mhz = nan\n", "not finite"),
    ("gbw_mhz = 1.2.3\n", "not a number"),
    ("gbw_mhz = 1\ngbw_mhz = 2\n", "printed twice"),
    ("gbw_mhz = 1\nError: measure  x  when(WHEN) : no such vector\n", "Error: measure"),
])
def test_garbled_log_fails(log, reason):
    with pytest.raises(DeckError, match=re.escape(reason)):
        read_figures(0, log, ["gbw_mhz"])
