import cmath
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pole_zero.py"
CASES = ROOT / "tests" / "cases" / "pole_zero"
FIXTURES = ROOT / "tests" / "fixtures"

spec = importlib.util.spec_from_file_location("pole_zero", SCRIPT)
pole_zero = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pole_zero)


def run(log):
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def models(case="design.out"):
    levels = pole_zero.read_log((CASES / case).read_text())
    return {level["vodc"]: (level, pole_zero.level_model(level)) for level in levels}


def mhz(omega):
    return omega / (2 * math.pi * 1e6)


def loop_with_integrator(gbw, k, beta=1.0):
    # Crossover and margin of beta GBW / (s (1 + s / k))
    square = (k ** 2 / 2) * (math.sqrt(1 + 4 * (beta * gbw) ** 2 / k ** 2) - 1)
    omega = math.sqrt(square)
    return mhz(omega), 90 - math.degrees(math.atan(omega / k))


# KNOWN ANSWERS

def test_design_point():
    # Gma = 2 Gm1 and Cm from eq. (4) at 200 pF put the pair at 1.523 GBW with a
    # damping of 0.657 ("Ultra-area-efficient three-stage amplifier using current
    # buffer Miller compensation and parallel compensation", Block-level design).
    level, model = models()[0.9]
    assert mhz(model["gbw"]) == pytest.approx(5.3052, rel=1e-4)
    assert model["gma_ratio"] == pytest.approx(2.0, rel=1e-9)
    assert model["boost"] == pytest.approx(4.0, rel=1e-9)
    assert model["gm2_o2"] == pytest.approx(21.4815e-6, rel=1e-6)
    assert model["gm2_gn"] == pytest.approx(7.1605e-6, rel=1e-6)
    assert model["integrator"] == pytest.approx(85926.0, rel=1e-6)
    at_200 = model["loads"][200.0]
    assert at_200["cm_eq4"] == pytest.approx(0.9e-12, rel=1e-5)
    assert model["loads"][20.0]["cm_eq4"] == pytest.approx(0.9e-12 / math.sqrt(10), rel=1e-5)
    assert at_200["pair3_f"] / model["gbw"] == pytest.approx(math.sqrt(2.32), rel=1e-5)
    assert at_200["pair3_zeta"] == pytest.approx(1 / math.sqrt(2.32), rel=1e-5)
    assert model["cm_cz"] == pytest.approx(1.2e-12, rel=1e-9)
    assert model["cm_cz_ratio"] == pytest.approx(6.0, rel=1e-9)


def test_zeros_and_poles_by_name():
    # Every pair of values is unequal, so a swap shows.
    level, model = models()[0.9]
    assert model["cbmc_zero"] == pytest.approx(60e-6 / 0.9e-12, rel=1e-9)
    assert model["rzcz_zero"] == pytest.approx(1 / 3e-8, rel=1e-9)
    assert model["o2_pole"] == pytest.approx(3e7, rel=1e-9)
    assert model["gn_pole"] == pytest.approx(4e7, rel=1e-9)
    assert model["d11_pole"] == pytest.approx(5e9, rel=1e-9)
    assert model["o1_pole"] == pytest.approx(2e8, rel=1e-9)
    assert model["local_pole"] == pytest.approx(1e9, rel=1e-9)
    assert model["mirror_pole"] == pytest.approx(5e7, rel=1e-9)
    assert model["gmf_zero"] == pytest.approx(85926.0 / 6e-4, rel=1e-6)
    assert model["loads"][200.0]["output_pole"] == pytest.approx(1.25e-4 / 200.1e-12, rel=1e-9)
    assert model["loads"][20.0]["output_pole"] == pytest.approx(1.25e-4 / 20.1e-12, rel=1e-9)


def test_dc_gain_and_dominant_pole():
    # Gm2 GmL / go2 of the reference summed over o2 and gn, plus Gmf:
    # 2.14815e-3 + 0.5370375e-3 + 0.6e-3 S from o1 to out.
    level, model = models()[0.9]
    forward = 3.2851875e-3
    assert model["forward"] == pytest.approx(forward, rel=1e-9)
    assert model["dc_gain_db"] == pytest.approx(20 * math.log10(3e-5 * forward / (2e-9 * 1.25e-4)), abs=1e-6)
    assert model["dc_gain_db"] == pytest.approx(111.915, abs=1e-3)
    assert model["dominant_pole"] == pytest.approx(84.5546, rel=1e-5)


def test_integrator_limit():
    # With Gma, the cascode nodes and the mirror far out and both gate nodes and
    # out integrating, A = GBW / (s (1 + s / K)), K = Cm Rz (Gm2 GmL / Cp2) / CL,
    # and the inner loop is K / s.
    level, model = models()[0.4]
    gbw = 3e7
    for picofarad, k in ((200.0, 3e8), (20.0, 3e9)):
        figures = model["loads"][picofarad]
        gain_mhz, _ = loop_with_integrator(gbw, k)
        loop_mhz, margin = loop_with_integrator(gbw, k, beta=0.5)
        assert mhz(gbw) == pytest.approx(4.7746, rel=1e-4)
        assert figures["gbw_hand"] / 1e6 == pytest.approx(gain_mhz, rel=1e-3)
        assert figures["fc_hand"] / 1e6 == pytest.approx(loop_mhz, rel=1e-3)
        assert figures["pm_hand"] == pytest.approx(margin, abs=0.05)
        assert figures["inner_fc_hand"] / 1e6 == pytest.approx(mhz(k), rel=1e-3)
        assert figures["inner_pm_hand"] == pytest.approx(90, abs=0.2)
    assert model["loads"][200.0]["pm_hand"] == pytest.approx(87.14, abs=0.05)
    assert model["loads"][20.0]["pm_hand"] == pytest.approx(89.71, abs=0.05)


def test_inner_loop_reduces_to_eq3():
    # At 1.4 V the inner loop is K / (s (1 + s / a)) with a = Gma / Cm = 1.2e8 and
    # K = 6e7 at 20 pF (K / a = 0.5) or 6e6 at 200 pF.
    level, model = models()[1.4]
    a = 1.2e8
    for picofarad, k, frequency, margin in ((20.0, 6e7, 8.6917, 65.530), (200.0, 6e6, 0.95374, 87.141)):
        figures = model["loads"][picofarad]
        assert figures["inner_fc_hand"] / 1e6 == pytest.approx(frequency, rel=1e-3)
        assert figures["inner_pm_hand"] == pytest.approx(margin, abs=0.05)
        assert figures["pair3_f"] == pytest.approx(math.sqrt(k * a), rel=1e-9)
    assert model["loads"][20.0]["pair3_zeta"] == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_node_equations_put_the_pair_where_cm_loads_out():
    # Closed, the inner loop gives s^2 + a (1 + Cm / CL) s + K a: the same pair as
    # eq. (3), a little more damped because Cm also loads out.
    level, model = models()[1.4]
    a, k = 1.2e8, 6e7
    pairs = [root for root in model["loads"][20.0]["poles"] if abs(root.imag) > 1e-6 * abs(root)]
    assert len(pairs) == 1
    assert abs(pairs[0]) == pytest.approx(math.sqrt(k * a), rel=1e-3)
    assert -pairs[0].real / abs(pairs[0]) == pytest.approx(a * 1.05 / (2 * math.sqrt(k * a)), rel=1e-3)

    # At 200 pF the pair splits into two real poles.
    a, k = 1.2e8, 6e6
    slow = (a - math.sqrt(a * a - 4 * k * a)) / 2
    fast = (a + math.sqrt(a * a - 4 * k * a)) / 2
    found = sorted(abs(root) for root in model["loads"][200.0]["poles"] if 1e6 < abs(root) < 1e9)
    assert found == pytest.approx([slow, fast], rel=0.02)


def test_input_stage():
    # Half of Gm1 straight to o1, half through the xa mirror. With the buffer far
    # faster, at the mirror pole the stage is Gm1 (1.5 - 0.5 j) / 2.
    level = {"gm1": 3e-5, "gcb": 1.0, "gm8": 1.0, "gmg": 1e-3, "gg8": 1e-4, "cg8": 1e-20,
             "gxa": 1e-5, "cxa": 2e-13, "ccb": 1e-18, "cm": 1e-12}
    assert pole_zero.input_stage(level, 0j) == pytest.approx(3e-5, rel=1e-9)
    at_pole = pole_zero.input_stage(level, 1j * 1e-5 / 2e-13)
    assert abs(at_pole) == pytest.approx(3e-5 * abs(1.5 - 0.5j) / 2, rel=1e-6)
    assert math.degrees(cmath.phase(at_pole)) == pytest.approx(-18.435, abs=1e-3)


def test_least_inner_margin_either_order():
    def point(vodc, hand_20, hand_200, ac_20, ac_200):
        level = {"vodc": vodc, "loads": {20.0: {"inner_pm": ac_20}, 200.0: {"inner_pm": ac_200}}}
        model = {"loads": {20.0: {"inner_pm_hand": hand_20}, 200.0: {"inner_pm_hand": hand_200}}}
        return level, model

    first = point(0.4, 40.0, 70.0, 45.0, 71.0)
    second = point(1.4, 35.0, 60.0, 50.0, 44.0)
    for order in ((first, second), (second, first)):
        levels, models_ = zip(*order)
        hand, ac = pole_zero.least_inner(levels, models_)
        assert hand == (35.0, 20.0, 1.4)
        assert ac == (44.0, 200.0, 1.4)

    unknown = point(0.9, math.nan, 80.0, 60.0, 80.0)
    levels, models_ = zip(first, unknown)
    hand, ac = pole_zero.least_inner(levels, models_)
    assert math.isnan(hand[0]) and hand[1:] == (None, None)
    assert ac == (45.0, 20.0, 0.4)


def test_table_summary():
    completed = run(CASES / "design.out")
    assert completed.returncode == 0, completed.stderr
    text = completed.stdout
    blocks = re.split(r"\nOutput (?=\d)", text)[1:]
    assert [block.split(" V")[0] for block in blocks] == ["0.4", "0.9", "1.4"]
    assert "The class-AB loop is treated as frozen" in text
    assert "Least, hand model: 24.6 (20 pF, 0.9 V)" in text
    assert "Least, .ac: 41 (20 pF, 1.4 V)" in text
    row = next(line for line in text.splitlines() if line.startswith("  20 pF   1.4 V"))
    assert row.split()[-2:] == ["65.5", "41"]
    ratio = next(line for line in blocks[1].splitlines() if "(Cm + Cz) / Cp2" in line)
    assert ratio.split()[-1] == "6"


def test_least_follows_the_values(tmp_path):
    # The 20 pF figures of 0.4 V and 1.4 V change places.
    text = (CASES / "design.out").read_text()
    text = text.replace("inner_pm_c20 = 4.700000e+01", "inner_pm_c20 = X")
    text = text.replace("inner_pm_c20 = 4.100000e+01", "inner_pm_c20 = 4.700000e+01")
    text = text.replace("inner_pm_c20 = X", "inner_pm_c20 = 4.100000e+01")
    (tmp_path / "pz.log").write_text(text)
    completed = run(tmp_path / "pz.log")
    assert completed.returncode == 0, completed.stderr
    assert "Least, .ac: 41 (20 pF, 0.4 V)" in completed.stdout


def test_levels_in_reverse_order(tmp_path):
    text = (CASES / "design.out").read_text()
    head, *blocks = re.split(r"(?=Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\n)", text)
    (tmp_path / "pz.log").write_text(head + "".join(reversed(blocks)))
    completed = run(tmp_path / "pz.log")
    assert completed.returncode == 0, completed.stderr
    assert "Least, hand model: 24.6 (20 pF, 0.9 V)" in completed.stdout
    assert "Least, .ac: 41 (20 pF, 1.4 V)" in completed.stdout


def test_clamped_o2_leaves_its_rows_out():
    completed = run(CASES / "clamp.out")
    assert completed.returncode == 0, completed.stderr
    text = completed.stdout
    assert "o2, MP gate and RO reads -6.53e+04 fF and 706 uS" in text
    margin = next(line for line in text.splitlines() if "Phase margin, hand" in line)
    assert margin.split()[-3:-1] == ["n/a", "n/a"]
    ac_margin = next(line for line in text.splitlines() if "Phase margin, .ac" in line)
    assert ac_margin.split()[-3:-1] == ["88", "89"]
    assert "Least, hand model: n/a\n" in text
    assert "Least, .ac: 47 (20 pF, 0.4 V)" in text


def test_ngspice_log_reads():
    # A log of the deck as ngspice prints it, with its notes and measure echoes.
    levels = pole_zero.read_log((FIXTURES / "pz_onest_tt.out").read_text())
    assert [level["vodc"] for level in levels] == [0.4, 0.9, 1.4]
    assert all(sorted(level["loads"]) == [20.0, 150.0, 200.0] for level in levels)
    assert run(FIXTURES / "pz_onest_tt.out").returncode == 0


def fixture_points():
    levels = pole_zero.read_log((FIXTURES / "pz_onest_tt.out").read_text())
    for level in levels:
        model = pole_zero.level_model(level)
        for picofarad, figures in level["loads"].items():
            yield level, model, figures, model["loads"][picofarad]


def test_hand_model_tracks_the_real_circuit():
    # A sign or a factor of 2 wrong in any path of the hand model breaks these.
    for level, model, figures, hand in fixture_points():
        assert model["gma"] == pytest.approx(level["gma"], rel=0.03)
        assert hand["inner_pm_hand"] == pytest.approx(figures["inner_pm"], abs=6)
        assert hand["inner_fc_hand"] == pytest.approx(figures["inner_fc"], rel=0.25)
        assert hand["fc_hand"] == pytest.approx(figures["fc"], rel=0.1)
        assert hand["gbw_hand"] == pytest.approx(figures["gbw"], rel=0.1)


@pytest.mark.xfail(reason="the .ac inner loop gain sits 1 to 1.5 dB below the hand model from 3 to "
                          "100 MHz, so the hand inner crossover runs up to 15% high and its margin "
                          "up to 4.5 degrees low (20 pF, 0.4 V)", strict=True)
def test_hand_inner_loop_agrees_closely():
    for level, model, figures, hand in fixture_points():
        assert hand["inner_pm_hand"] == pytest.approx(figures["inner_pm"], abs=3)
        assert hand["inner_fc_hand"] == pytest.approx(figures["inner_fc"], rel=0.1)


@pytest.mark.xfail(reason="the input stage lags twice as much as the xa mirror alone accounts for "
                          "(fa, fb and vcp are not lumped nodes), so the hand phase margin is "
                          "5 to 8 degrees above .ac", strict=True)
def test_hand_phase_margin_tracks_the_real_circuit():
    for level, model, figures, hand in fixture_points():
        assert hand["pm_hand"] == pytest.approx(figures["pm"], abs=3)


# BAD INPUTS

def variant(tmp_path, old, new, count=1):
    text = (CASES / "design.out").read_text()
    assert old in text
    path = tmp_path / "pz.log"
    path.write_text(text.replace(old, new, count))
    return run(path)


@pytest.mark.parametrize("old, new, message", [
    ("vodc = 0.9\nout_v", "vodc = 0.9\nout_vx", "0.9 V lacks out_v"),
    ("cp1 = 5.000000e-14\n", "", "0.9 V lacks cp1"),
    ("gm1 = 3.000000e-05", "gm1 = nan", "not finite"),
    ("gm1 = 3.000000e-05", "gm1 = 3.0e-05x", "not a number"),
    ("rz = 1.000000e+05", "rz = 1.000000e+05\nrz = 1.000000e+05", "printed twice"),
    ("pm_c20 = 8.900000e+01\n", "", "20 pF lacks pm"),
    ("input_ph_c200 = -1.500000e+00\n", "", "200 pF lacks input_ph"),
    ("inner_pm_c20 = 4.700000e+01\n", "", "20 pF lacks inner_pm"),
    ("Note: Simulation", "Error: measure  m_gbw_c20  when(WHEN) : out of interval\nNote: Simulation", "ngspice reported"),
    ("m_gcb               =  2.000000e-05",
     " meas ac m_gcb find g_cb at=1.000000e+07 failed!", "ngspice reported"),
    ("vodc = 0.9", "Warning: singular matrix:  check node xo1.x1.xrz.rz\nvodc = 0.9", "singular matrix"),
    ("Note: Compatibility modes selected: hs a", "Note: No compatibility mode selected!", "compatibility mode"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    completed = variant(tmp_path, old, new)
    assert completed.returncode != 0 and message in completed.stderr
    assert completed.stdout == ""


def test_missing_inner_load_fails(tmp_path):
    text = (CASES / "design.out").read_text()
    lines = text.splitlines()
    start = lines.index("vodc = 1.4")
    kept = lines[:start] + [line for line in lines[start:] if not re.search(r"_c20\s*=", line)]
    (tmp_path / "pz.log").write_text("\n".join(kept) + "\n")
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "1.4 V has no 20 pF figures" in completed.stderr


def test_other_loads_fail(tmp_path):
    extra = "".join(f"{name}_c150 = 1.000000e+00\n" for name in pole_zero.LOAD_NAMES)
    completed = variant(tmp_path, "inner_pm_c20 = 4.100000e+01\n", "inner_pm_c20 = 4.100000e+01\n" + extra)
    assert completed.returncode != 0 and "other loads" in completed.stderr


@pytest.mark.parametrize("text", ["", "Circuit: * onest pole-zero table\n"])
def test_empty_log_fails(tmp_path, text):
    (tmp_path / "pz.log").write_text(text)
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "no output level" in completed.stderr


def test_missing_log_fails(tmp_path):
    completed = run(tmp_path / "pz.log")
    assert completed.returncode != 0 and "pz.log" in completed.stderr
    assert completed.stdout == ""
