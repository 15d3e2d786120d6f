#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

FEEDBACK_FACTOR = 0.5  # gain of -1 with equal resistors
DEVICE_NAMES = ("out_v", "gm1", "gm11", "gm12", "gm13", "gml", "gmf", "gm8",
                "id_mp", "id_mn", "id_m8", "rz", "cz", "cm", "gma", "go2", "cp2", "cp1")
LOAD_NAMES = ("dc_gain_db", "gbw", "fc", "pm")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LOAD = re.compile(r"^(" + "|".join(LOAD_NAMES) + r")_c(\d+)$")
NGSPICE_ERROR = re.compile(r"Error:|failed!|singular matrix")


class LogError(Exception):
    pass


# READING THE LOG

def read_log(text):
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise LogError("ngspice reported: " + "; ".join(errors[:5]))

    levels, current = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match or match.group(1).startswith("m_"):
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise LogError(f"line {number}: {name} = {text_value} is not a number") from None
        if not math.isfinite(value):
            raise LogError(f"line {number}: {name} = {text_value} is not finite")

        if name == "vodc":
            current = {"vodc": value, "loads": {}}
            levels.append(current)
            continue
        if current is None:
            continue
        load = LOAD.match(name)
        if load:
            picofarad = float(load.group(2))
            figures = current["loads"].setdefault(picofarad, {})
            target, key = figures, load.group(1)
        elif name in DEVICE_NAMES:
            target, key = current, name
        else:
            continue
        if key in target:
            raise LogError(f"line {number}: {name} is printed twice at {current['vodc']:g} V")
        target[key] = value

    if not levels:
        raise LogError("no output level (vodc = ...) in the log")
    for level in levels:
        where = f"output level {level['vodc']:g} V"
        missing = [name for name in DEVICE_NAMES if name not in level]
        if missing:
            raise LogError(f"{where} lacks {', '.join(missing)}")
        if not level["loads"]:
            raise LogError(f"{where} has no loop figures")
        for picofarad, figures in level["loads"].items():
            missing = [name for name in LOAD_NAMES if name not in figures]
            if missing:
                raise LogError(f"{where}, {picofarad:g} pF lacks {', '.join(missing)}")
        if sorted(level["loads"]) != sorted(levels[0]["loads"]):
            raise LogError(f"{where} has other loads than {levels[0]['vodc']:g} V")
    return levels


# HAND MODEL

def positive(*values):
    return all(value > 0 for value in values)


def quotient(top, bottom):
    # A node that reads a negative capacitance or conductance is not the lumped
    # node the model assumes, so anything built on it is left out.
    if not positive(*top, *bottom):
        return math.nan
    return math.prod(top) / math.prod(bottom)


def to_mhz(omega):
    return omega / (2 * math.pi * 1e6)


def pair(coefficients):
    # Frequency and damping of the complex pair among the roots, or of the two
    # slowest real roots when there is no complex pair.
    roots = np.roots(coefficients)
    complex_roots = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if complex_roots.size:
        root = complex_roots[0]
        return abs(root), -root.real / abs(root)
    slowest = np.sort(np.abs(roots.real))[:2]
    omega = math.sqrt(slowest[0] * slowest[1])
    return omega, (slowest[0] + slowest[1]) / (2 * omega)


def level_model(level):
    gm2 = quotient([level["gm11"], level["gm13"]], [level["gm12"]])
    model = {
        "gm2": gm2,
        "gbw": quotient([level["gm1"]], [level["cm"]]),
        "cbmc_zero": quotient([level["gma"]], [level["cm"]]),
        "o1_pole": quotient([], [level["rz"], level["cp1"]]),
        "doublet_zero": quotient([], [level["rz"], level["cz"]]),
        "doublet_pole": quotient([level["go2"]], [level["cp2"]]),
        "gmf_zero": quotient([gm2, level["gml"]], [level["gmf"], level["cp2"]]),
        "cm_cz": level["cm"] + level["cz"],
        "loads": {},
    }
    for picofarad in level["loads"]:
        model["loads"][picofarad] = load_model(level, model, picofarad * 1e-12)
    return model


def load_model(level, model, cload):
    a, b = model["cbmc_zero"], model["o1_pole"]
    k = quotient([level["cm"], model["gm2"], level["rz"], level["gml"]], [level["cp2"], cload])
    result = {"k": k, "k_ratio": k / (a + b),
              "pair3_f": math.nan, "pair3_zeta": math.nan, "pair_f": math.nan, "pair_zeta": math.nan}

    # Eq. (3): s^2 + a s + K a
    if not math.isnan(k + a):
        omega = math.sqrt(k * a)
        result["pair3_f"], result["pair3_zeta"] = omega, a / (2 * omega)

    # With the o1 pole the inner loop is K a b / (s (s + a) (s + b)), which is
    # stable while K < a + b.
    if not math.isnan(k + a + b):
        result["pair_f"], result["pair_zeta"] = pair([1.0, a + b, a * b, k * a * b])

    result.update(loop_response(level, model, cload))
    return result


def loop_response(level, model, cload):
    # Node equations of the block diagram with every element of the table: the
    # Rz-Cz branch and Cp1 at o1, go2 and Cp2 at o2, Gmf beside GmL, and the Cm
    # current through the buffer Gma into o1. The doublet then sits inside the
    # inner loop, where it belongs, rather than as a factor on the whole gain.
    empty = {"gbw_hand": math.nan, "fc_hand": math.nan, "pm_hand": math.nan}
    inputs = ("gm1", "gma", "gml", "gmf", "go2", "cp1", "cp2", "rz", "cz", "cm")
    if not positive(model["gm2"], *(level[name] for name in inputs)):
        return empty

    omega = 2 * math.pi * np.logspace(2, 11, 9001)
    s = 1j * omega
    y1 = s * level["cp1"] + 1 / (level["rz"] + 1 / (s * level["cz"]))
    y2 = level["go2"] + s * level["cp2"]
    forward = model["gm2"] * level["gml"] + level["gmf"] * y2
    inner = forward / (y1 * y2 * s * cload)
    buffer = s * level["cm"] * level["gma"] / (s * level["cm"] + level["gma"])
    gain = level["gm1"] * inner / (1 + inner * buffer)
    loop = FEEDBACK_FACTOR * gain

    first = crossings(gain)
    falls = crossings(loop, falling=True)
    if not first.size or not falls.size:
        return empty
    log_omega = np.log(omega)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    result = {}
    for name, values, index in (("gbw_hand", gain, first[0]), ("fc_hand", loop, falls[-1])):
        low, high = np.log(np.abs(values[index])), np.log(np.abs(values[index + 1]))
        fraction = low / (low - high)
        result[name] = math.exp(log_omega[index] + fraction * (log_omega[index + 1] - log_omega[index]))
        if name == "fc_hand":
            result["pm_hand"] = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return result


def crossings(values, falling=False):
    above = np.abs(values) >= 1
    if falling:
        return np.flatnonzero(above[:-1] & ~above[1:])
    return np.flatnonzero(above[:-1] != above[1:])


# TABLE

def number(value, scale=1.0, digits=3):
    if math.isnan(value):
        return "n/a"
    return f"{value * scale:.{digits}g}"


def level_table(level, model):
    loads = sorted(level["loads"], reverse=True)
    lines = [f"Output {level['vodc']:g} V (operating point {level['out_v']:.4f} V)", ""]

    notes = []
    for name, label, scale, unit in (("cp1", "Cp1", 1e15, "fF"), ("cp2", "Cp2", 1e15, "fF"),
                                     ("go2", "go2", 1e6, "uS"), ("gma", "Gma", 1e6, "uS")):
        if not level[name] > 0:
            notes.append(f"{label} reads {level[name] * scale:.3g} {unit}, so the rows built on it are n/a.")
    unstable = [p for p in loads if model["loads"][p]["k_ratio"] >= 1]
    if unstable:
        listed = ", ".join(f"{p:g} pF" for p in unstable)
        notes.append(f"K exceeds a + b at {listed}, so the hand model puts a pole pair of the inner "
                     "loop in the right half-plane, and the .ac phase margin there is no stability margin.")

    rows = [
        ("Gm1 (input device)", number(level["gm1"], 1e6), "uS"),
        ("Gma (into cb)", number(level["gma"], 1e6), "uS"),
        ("gm of M8, for reference", number(level["gm8"], 1e6), "uS"),
        ("Gm2 (gm11 gm13 / gm12)", number(model["gm2"], 1e6), "uS"),
        ("GmL (MP)", number(level["gml"], 1e6), "uS"),
        ("Gmf (MN)", number(level["gmf"], 1e6), "uS"),
        ("MP current", number(level["id_mp"], 1e6), "uA"),
        ("MN current", number(level["id_mn"], 1e6), "uA"),
        ("M8 current", number(level["id_m8"], 1e6), "uA"),
        ("go2 (at o2)", number(level["go2"], 1e6), "uS"),
        ("Rz", number(level["rz"], 1e-3), "kOhm"),
        ("Cz", number(level["cz"], 1e12), "pF"),
        ("Cm", number(level["cm"], 1e12), "pF"),
        ("Cm + Cz", number(model["cm_cz"], 1e12), "pF"),
        ("Cp1 (at o1)", number(level["cp1"], 1e15), "fF"),
        ("Cp2 (at o2)", number(level["cp2"], 1e15), "fF"),
        ("GBW = Gm1 / Cm", number(to_mhz(model["gbw"])), "MHz"),
        ("CBMC zero a = Gma / Cm", number(to_mhz(model["cbmc_zero"])), "MHz"),
        ("o1 pole b = 1 / (Rz Cp1)", number(to_mhz(model["o1_pole"])), "MHz"),
        ("Doublet zero 1 / (Rz Cz)", number(to_mhz(model["doublet_zero"])), "MHz"),
        ("Doublet pole go2 / Cp2", number(to_mhz(model["doublet_pole"])), "MHz"),
        ("Gmf zero Gm2 GmL / (Gmf Cp2)", number(to_mhz(model["gmf_zero"])), "MHz"),
    ]
    width = max(len(label) for label, _, _ in rows)
    lines += [f"  {label:<{width}}  {value:>8}  {unit}" for label, value, unit in rows]
    lines.append("")

    per_load = [
        ("Inner-loop gain K", lambda f, m: number(to_mhz(m["k"])), "MHz"),
        ("K / (a + b)", lambda f, m: number(m["k_ratio"]), ""),
        ("Pair, eq. (3)", lambda f, m: number(to_mhz(m["pair3_f"])), "MHz"),
        ("Pair damping, eq. (3)", lambda f, m: number(m["pair3_zeta"]), ""),
        ("Pair with o1 pole", lambda f, m: number(to_mhz(m["pair_f"])), "MHz"),
        ("Pair damping with o1 pole", lambda f, m: number(m["pair_zeta"]), ""),
        ("GBW, hand model", lambda f, m: number(to_mhz(m["gbw_hand"])), "MHz"),
        ("GBW, .ac", lambda f, m: number(f["gbw"], 1e-6), "MHz"),
        ("Loop crossover, hand model", lambda f, m: number(to_mhz(m["fc_hand"])), "MHz"),
        ("Loop crossover, .ac", lambda f, m: number(f["fc"], 1e-6), "MHz"),
        ("Phase margin, hand model", lambda f, m: number(m["pm_hand"], digits=3), "deg"),
        ("Phase margin, .ac", lambda f, m: number(f["pm"], digits=3), "deg"),
        ("DC gain, .ac", lambda f, m: number(f["dc_gain_db"], digits=4), "dB"),
    ]
    width = max(len(label) for label, _, _ in per_load)
    header = "".join(f"{picofarad:>8g} pF" for picofarad in loads)
    lines.append(f"  {'Load':<{width}}{header}")
    for label, cell, unit in per_load:
        values = "".join(f"{cell(level['loads'][p], model['loads'][p]):>11}" for p in loads)
        lines.append(f"  {label:<{width}}{values}  {unit}".rstrip())
    if notes:
        lines += [""] + [f"  {note}" for note in notes]
    return lines


def main():
    parser = argparse.ArgumentParser(description="pole-zero table from the pz deck's ngspice log")
    parser.add_argument("log", help="ngspice output of benches/pz.sp")
    args = parser.parse_args()

    try:
        with open(args.log) as handle:
            text = handle.read()
        levels = read_log(text)
    except OSError as error:
        sys.exit(f"pole_zero: cannot read {args.log}: {error.strerror}")
    except LogError as error:
        sys.exit(f"pole_zero: {args.log}: {error}")

    lines = ["Onest pole-zero table at tt",
             "Transfer function of \"Ultra-area-efficient three-stage amplifier using current buffer",
             "Miller compensation and parallel compensation\", Block-level design, eq. (2) to (4),",
             "with the o1 pole kept in the inner loop.", ""]
    for level in levels:
        lines += level_table(level, level_model(level)) + [""]
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
