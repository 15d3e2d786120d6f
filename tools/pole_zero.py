#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

FEEDBACK_FACTOR = 0.5  # gain of -1 with equal resistors
INNER_LOADS = (20.0, 200.0)  # loads of the inner_margin row
LEVEL_NAMES = ("out_v", "gm1", "gm8", "gmg", "gm11", "gm13", "gm13n", "gmp", "gmn", "gmf",
               "id_mp", "id_mn", "id_mf", "rz", "cz", "cm",
               "go1", "cp1", "gma", "gcb", "ccb", "gg8", "cg8", "gd11", "cd11",
               "go2", "cp2", "gon", "cpn", "gol", "cout", "gxa", "cxa")
LOAD_NAMES = ("dc_gain_db", "gbw", "fc", "pm", "input_ph", "inner_fc", "inner_pm")
NODES = (  # node, conductance, capacitance, label
    ("o1", "go1", "cp1", "o1, beside Rz and Cz"),
    ("cb", "gcb", "ccb", "cb, g8 held"),
    ("g8", "gg8", "cg8", "g8, cb held"),
    ("d11", "gd11", "cd11", "d11"),
    ("o2", "go2", "cp2", "o2, MP gate and RO"),
    ("gn", "gon", "cpn", "gn, MN gate and RN"),
    ("out", "gol", "cout", "out, RL and gain network, without CL"),
    ("xa", "gxa", "cxa", "xa, input mirror"),
)
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LOAD = re.compile(r"^(" + "|".join(LOAD_NAMES) + r")_c(\d+)$")
NGSPICE_ERROR = re.compile(r"Error:|failed!|singular matrix")
KIT_MODE = re.compile(r"^Note: Compatibility modes selected:.*\bhs\b", re.M)

# The hand model sweeps the decks' ranges at 200 points a decade, the inner loop
# from 1 kHz like the inner bench.
FREQUENCIES = np.logspace(-1, 9, 10 * 200 + 1)
INNER_FREQUENCIES = np.logspace(3, 9, 6 * 200 + 1)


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
        elif name in LEVEL_NAMES:
            target, key = current, name
        else:
            continue
        if key in target:
            raise LogError(f"line {number}: {name} is printed twice at {current['vodc']:g} V")
        target[key] = value

    if not levels:
        raise LogError("no output level (vodc = ...) in the log")
    # Without the kit's hsa mode ngspice reads other device capacitances than the
    # sign-off benches do, and the inner margins move by up to 3 degrees.
    if not KIT_MODE.search(text):
        raise LogError("ngspice ran without the kit's compatibility mode (hsa)")
    for level in levels:
        where = f"output level {level['vodc']:g} V"
        missing = [name for name in LEVEL_NAMES if name not in level]
        if missing:
            raise LogError(f"{where} lacks {', '.join(missing)}")
        for picofarad in INNER_LOADS:
            if picofarad not in level["loads"]:
                raise LogError(f"{where} has no {picofarad:g} pF figures")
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


def level_model(level):
    gm2_o2 = quotient([level["gm11"], level["gm13"]], [level["gd11"]])
    gm2_gn = quotient([level["gm11"], level["gm13n"]], [level["gd11"]])
    boost = quotient([level["gmg"]], [level["gg8"]])
    gma = level["gcb"] + level["gm8"] * boost if positive(level["gcb"], level["gm8"]) else math.nan

    # Above the gate-node poles both paths integrate, so Gm2 GmL / Cp2 of the
    # reference becomes the sum over o2 and gn.
    integrator = (quotient([gm2_o2, level["gmp"]], [level["cp2"]])
                  + quotient([gm2_gn, level["gmn"]], [level["cpn"]]))
    # o1 to out transconductance at low frequency
    forward = (quotient([gm2_o2, level["gmp"]], [level["go2"]])
               + quotient([gm2_gn, level["gmn"]], [level["gon"]]) + level["gmf"])

    model = {
        "gm2_o2": gm2_o2,
        "gm2_gn": gm2_gn,
        "boost": boost,
        "gma": gma,
        "gma_ratio": quotient([gma], [level["gm1"]]),
        "integrator": integrator,
        "forward": forward,
        "dc_gain_db": 20 * math.log10(quotient([level["gm1"], forward], [level["go1"], level["gol"]])),
        "gbw": quotient([level["gm1"]], [level["cm"]]),
        "dominant_pole": quotient([level["go1"], level["gol"]], [forward, level["cm"]]),
        "cbmc_zero": quotient([gma], [level["cm"]]),
        "rzcz_zero": quotient([], [level["rz"], level["cz"]]),
        "o2_pole": quotient([level["go2"]], [level["cp2"]]),
        "gn_pole": quotient([level["gon"]], [level["cpn"]]),
        "d11_pole": quotient([level["gd11"]], [level["cd11"]]),
        "o1_pole": quotient([], [level["rz"], level["cp1"]]),
        "local_pole": quotient([level["gg8"]], [level["cg8"]]),
        "gmf_zero": quotient([integrator], [level["gmf"]]),
        "mirror_pole": quotient([level["gxa"]], [level["cxa"]]),
        "cm_cz": level["cm"] + level["cz"],
        "cm_cz_ratio": quotient([level["cm"] + level["cz"]], [level["cp2"]]),
        "loads": {},
    }
    for picofarad, figures in level["loads"].items():
        model["loads"][picofarad] = load_model(level, model, figures, picofarad * 1e-12)
    return model


def load_model(level, model, figures, cload):
    result = {
        "output_pole": quotient([level["gol"]], [cload + level["cout"]]),
        "cm_eq4": math.sqrt(quotient([1.16, level["gm1"], cload], [level["rz"], model["integrator"]])),
        "pair3_f": math.nan, "pair3_zeta": math.nan,
        "poles": [], "input_ph_hand": math.nan,
        "gbw_hand": math.nan, "fc_hand": math.nan, "pm_hand": math.nan,
        "inner_fc_hand": math.nan, "inner_pm_hand": math.nan,
    }

    # Eq. (3): s^2 + a s + K a, a the CBMC zero and K the inner-loop gain
    a = model["cbmc_zero"]
    k = quotient([level["cm"], level["rz"], model["integrator"]], [cload])
    if not math.isnan(k + a):
        omega = math.sqrt(k * a)
        result["pair3_f"], result["pair3_zeta"] = omega, a / (2 * omega)

    if not nodes_valid(level):
        return result
    conductance, capacitance = network(level, cload, broken=False)
    # Two coincident real poles come back from eigvals as a pair whose imaginary
    # parts are rounding, which would drop one of them, so those are made real.
    roots = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    roots = np.where(abs(roots.imag) < 1e-4 * abs(roots), roots.real + 0j, roots)
    result["poles"] = sorted((root for root in roots if root.imag >= 0), key=abs)
    result["input_ph_hand"] = math.degrees(np.angle(input_stage(level, 2j * math.pi * figures["fc"])))

    gain = -response(level, cload, FREQUENCIES, broken=False)
    inner = -response(level, cload, INNER_FREQUENCIES, broken=True)
    loop = FEEDBACK_FACTOR * gain
    result["gbw_hand"] = crossing(gain, FREQUENCIES, first=True)[0]
    result["fc_hand"], result["pm_hand"] = crossing(loop, FREQUENCIES)
    result["inner_fc_hand"], result["inner_pm_hand"] = crossing(inner, INNER_FREQUENCIES)
    return result


def nodes_valid(level):
    names = ["gm1", "gm8", "gmg", "gm11", "gm13", "gm13n", "gmp", "gmn", "gmf", "rz", "cz", "cm"]
    names += [name for _, g, c, _ in NODES for name in (g, c)]
    return positive(*(level[name] for name in names))


def input_stage(level, s):
    # Half of Gm1 goes straight to o1, the other half through the xa mirror into
    # cb, where it divides between the buffer and Cm.
    gma = level["gcb"] + level["gm8"] * level["gmg"] / (level["gg8"] + s * level["cg8"])
    mirror = level["gxa"] / (level["gxa"] + s * level["cxa"])
    buffer = gma / (gma + s * (level["ccb"] + level["cm"]))
    return 0.5 * level["gm1"] * (1 + mirror * buffer)


# NODE EQUATIONS
# The block diagram of the reference with the design's own nodes. Each row of
# G + sC is the current that leaves a node. With broken set, Cm is driven from a
# unit source in place of out, as in the inner bench.

NETWORK_NODES = ("o1", "rz", "cb", "g8", "d11", "o2", "gn", "out", "xa")


def network(level, cload, broken):
    index = {name: number for number, name in enumerate(NETWORK_NODES)}
    size = len(NETWORK_NODES)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))

    def branch(matrix, first, second, value):
        i = index[first]
        matrix[i, i] += value
        if second is not None:
            j = index[second]
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    def source(leaves, enters, control, value):
        conductance[index[leaves], index[control]] += value
        if enters is not None:
            conductance[index[enters], index[control]] -= value

    # FIRST STAGE AND RZ-CZ
    branch(conductance, "o1", None, level["go1"])
    branch(capacitance, "o1", None, level["cp1"])
    branch(conductance, "o1", "rz", 1 / level["rz"])
    branch(capacitance, "rz", None, level["cz"])
    branch(conductance, "xa", None, level["gxa"])
    branch(capacitance, "xa", None, level["cxa"])
    source("cb", None, "xa", level["gxa"])

    # CURRENT BUFFER
    # M8 carries gm8 v(g8) - gcb v(cb) from o1 into cb, and MG drives g8 from cb.
    branch(capacitance, "cb", None, level["ccb"])
    source("o1", "cb", "g8", level["gm8"])
    source("o1", "cb", "cb", -level["gcb"])
    branch(conductance, "g8", None, level["gg8"])
    branch(capacitance, "g8", None, level["cg8"])
    source("g8", None, "cb", level["gmg"])

    # SECOND STAGE
    branch(conductance, "d11", None, level["gd11"])
    branch(capacitance, "d11", None, level["cd11"])
    source("d11", None, "o1", level["gm11"])
    for node, g, c, mirror in (("o2", "go2", "cp2", "gm13"), ("gn", "gon", "cpn", "gm13n")):
        branch(conductance, node, None, level[g])
        branch(capacitance, node, None, level[c])
        source(node, None, "d11", level[mirror])

    # OUTPUT STAGE
    branch(conductance, "out", None, level["gol"])
    branch(capacitance, "out", None, level["cout"] + cload)
    source("out", None, "o2", level["gmp"])
    source("out", None, "gn", level["gmn"])
    source("out", None, "o1", level["gmf"])

    branch(capacitance, "cb", None if broken else "out", level["cm"])
    return conductance, capacitance


def response(level, cload, frequencies, broken):
    # out for a unit input at inn, or for a unit source behind Cm when broken
    conductance, capacitance = network(level, cload, broken)
    s = 2j * math.pi * frequencies
    matrix = conductance[None] + s[:, None, None] * capacitance[None]
    drive = np.zeros((s.size, len(NETWORK_NODES)), dtype=complex)
    if broken:
        drive[:, NETWORK_NODES.index("cb")] = s * level["cm"]
    else:
        drive[:, NETWORK_NODES.index("o1")] = 0.5 * level["gm1"]
        drive[:, NETWORK_NODES.index("xa")] = -0.5 * level["gm1"]
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return voltages[:, NETWORK_NODES.index("out")]


def crossing(values, frequencies, first=False):
    # Same readings as the benches: the first 0 dB crossing for the gain, the
    # last falling one for a loop, with the margin read there.
    above = np.abs(values) >= 1
    if first:
        found = np.flatnonzero(above[:-1] != above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    if not found.size:
        return math.nan, math.nan
    index = found[0] if first else found[-1]
    log_frequency = np.log(frequencies)
    low, high = np.log(np.abs(values[index])), np.log(np.abs(values[index + 1]))
    fraction = low / (low - high)
    frequency = math.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    phase = np.degrees(np.unwrap(np.angle(values)))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return frequency, margin


def least_inner(levels, models):
    # The least margin over the inner_margin row's points, hand model and .ac
    # apart. A point the hand model cannot evaluate leaves its least unknown.
    hand = [(model["loads"][p]["inner_pm_hand"], p, level["vodc"])
            for level, model in zip(levels, models) for p in INNER_LOADS]
    ac = [(level["loads"][p]["inner_pm"], p, level["vodc"]) for level in levels for p in INNER_LOADS]
    least_hand = (math.nan, None, None) if any(math.isnan(v) for v, _, _ in hand) else min(hand)
    return least_hand, min(ac)


# TABLE

def number(value, scale=1.0, digits=3):
    if value is None or math.isnan(value):
        return "n/a"
    scaled = value * scale
    if 10 ** digits <= abs(scaled) < 1e6:
        return f"{scaled:.0f}"
    return f"{scaled:.{digits}g}"


def rows(entries, indent="  "):
    width = max(len(label) for label, _, _ in entries)
    return [f"{indent}{label:<{width}}  {value:>9}  {unit}".rstrip() for label, value, unit in entries]


def inner_summary(levels, models):
    lines = ["Inner Cm loop, broken at Cm (phase margin in deg)", "",
             f"  {'Load':<8}{'Output':<9}{'Hand model':>11}{'.ac, as the inner bench':>26}"]
    for picofarad in INNER_LOADS:
        for level, model in zip(levels, models):
            hand = model["loads"][picofarad]["inner_pm_hand"]
            ac = level["loads"][picofarad]["inner_pm"]
            lines.append(f"  {picofarad:g} pF".ljust(10) + f"{level['vodc']:g} V".ljust(9)
                         + f"{number(hand):>11}{number(ac):>26}")
    (hand, hand_load, hand_level), (ac, ac_load, ac_level) = least_inner(levels, models)
    where = lambda load, level: f" ({load:g} pF, {level:g} V)" if load is not None else ""
    lines += ["", f"  Least, hand model: {number(hand)}{where(hand_load, hand_level)}",
              f"  Least, .ac: {number(ac)}{where(ac_load, ac_level)}"]
    return lines


def microamps(value):
    return f"{round(value * 1e6, 1) + 0.0:.1f}"  # no negative zero


def output_summary(levels):
    lines = ["Output stage against output current (operating point)", "",
             "  Output   Sourced   MP      GmL (MP)   MN      gm of MN   Gmf (MF)",
             "  (V)      (uA)      (uA)    (uS)       (uA)    (uS)       (uS)"]
    for level in levels:
        sourced = level["id_mp"] - level["id_mn"] - level["id_mf"]
        cells = "".join(f"{text:<{width}}" for text, width in zip(
            (microamps(sourced), microamps(level["id_mp"]), number(level["gmp"], 1e6),
             microamps(level["id_mn"]), number(level["gmn"], 1e6), number(level["gmf"], 1e6)),
            (10, 8, 11, 8, 11, 8)))
        lines.append(f"  {level['vodc']:<9g}{cells}".rstrip())
    return lines


def pole_list(poles):
    if not poles:
        return "n/a"
    items = []
    for root in poles:
        frequency = number(to_mhz(abs(root)))
        if abs(root.imag) > 1e-9 * abs(root):
            items.append(f"{frequency} ({-root.real / abs(root):.2f})")
        else:
            items.append(frequency)
    return ", ".join(items)


def level_table(level, model):
    loads = sorted(level["loads"], reverse=True)
    lines = [f"Output {level['vodc']:g} V (operating point {level['out_v']:.4f} V)", ""]

    lines += rows([
        ("Gm1 (M2)", number(level["gm1"], 1e6), "uS"),
        ("gm8 (current buffer M8)", number(level["gm8"], 1e6), "uS"),
        ("Local gain A = gmMG / gG8", number(model["boost"]), ""),
        ("Gma = gcb + gm8 A", number(model["gma"], 1e6), "uS"),
        ("Gma, probe at cb", number(level["gma"], 1e6), "uS"),
        ("Gma / Gm1 (eq. (4) sets 2)", number(model["gma_ratio"]), ""),
        ("Gm2 into o2 = gm11 gm13 / gd11", number(model["gm2_o2"], 1e6), "uS"),
        ("Gm2 into gn = gm11 gm13N / gd11", number(model["gm2_gn"], 1e6), "uS"),
        ("GmL (MP) at its current", f"{number(level['gmp'], 1e6)} at {number(level['id_mp'], 1e6)}", "uS at uA"),
        ("gm of MN at its current", f"{number(level['gmn'], 1e6)} at {number(level['id_mn'], 1e6)}", "uS at uA"),
        ("Gmf (MF)", number(level["gmf"], 1e6), "uS"),
        ("Rz", number(level["rz"], 1e-3), "kOhm"),
        ("Cz", number(level["cz"], 1e12), "pF"),
        ("Cm", number(level["cm"], 1e12), "pF"),
        ("Cm + Cz", number(model["cm_cz"], 1e12), "pF"),
        ("(Cm + Cz) / Cp2", number(model["cm_cz_ratio"]), ""),
    ])

    lines += ["", f"  {'Node':<38}{'g (uS)':>9}{'C (fF)':>9}"]
    for _, g, c, label in NODES:
        lines.append(f"  {label:<38}{number(level[g], 1e6):>9}{number(level[c], 1e15):>9}")

    lines += ["", "  Poles and zeros (MHz)"]
    lines += rows([
        ("GBW = Gm1 / Cm", number(to_mhz(model["gbw"])), ""),
        ("Dominant pole go1 goL / (Gm2 GmL Cm)", number(to_mhz(model["dominant_pole"])), ""),
        ("CBMC zero Gma / Cm", number(to_mhz(model["cbmc_zero"])), ""),
        ("Rz-Cz zero 1 / (Rz Cz)", number(to_mhz(model["rzcz_zero"])), ""),
        ("o2 pole go2 / Cp2", number(to_mhz(model["o2_pole"])), ""),
        ("gn pole gon / Cpn", number(to_mhz(model["gn_pole"])), ""),
        ("d11 mirror pole gd11 / Cd11", number(to_mhz(model["d11_pole"])), ""),
        ("Cp1 pole 1 / (Rz Cp1)", number(to_mhz(model["o1_pole"])), ""),
        ("Gma local-loop pole gG8 / Cg8", number(to_mhz(model["local_pole"])), ""),
        ("Gmf zero Gm2 GmL / (Gmf Cp2)", number(to_mhz(model["gmf_zero"])), ""),
        ("Input mirror pole gxa / Cxa", number(to_mhz(model["mirror_pole"])), ""),
    ], indent="    ")
    lines.append("")

    per_load = [
        ("Output pole goL / (CL + Cout)", lambda f, m: number(to_mhz(m["output_pole"])), "MHz"),
        ("Cm from eq. (4)", lambda f, m: number(m["cm_eq4"], 1e12), "pF"),
        ("Pair from eq. (3)", lambda f, m: number(to_mhz(m["pair3_f"])), "MHz"),
        ("Pair damping from eq. (3)", lambda f, m: number(m["pair3_zeta"]), ""),
        ("GBW, hand model", lambda f, m: number(m["gbw_hand"], 1e-6), "MHz"),
        ("GBW, .ac", lambda f, m: number(f["gbw"], 1e-6), "MHz"),
        ("Loop crossover, hand model", lambda f, m: number(m["fc_hand"], 1e-6), "MHz"),
        ("Loop crossover, .ac", lambda f, m: number(f["fc"], 1e-6), "MHz"),
        ("Phase margin, hand model", lambda f, m: number(m["pm_hand"]), "deg"),
        ("Phase margin, .ac", lambda f, m: number(f["pm"]), "deg"),
        ("Input stage phase at .ac crossover, hand", lambda f, m: number(m["input_ph_hand"]), "deg"),
        ("Input stage phase at .ac crossover, probe", lambda f, m: number(f["input_ph"]), "deg"),
        ("Inner crossover, hand model", lambda f, m: number(m["inner_fc_hand"], 1e-6), "MHz"),
        ("Inner crossover, .ac", lambda f, m: number(f["inner_fc"], 1e-6), "MHz"),
        ("Inner phase margin, hand model", lambda f, m: number(m["inner_pm_hand"]), "deg"),
        ("Inner phase margin, .ac", lambda f, m: number(f["inner_pm"]), "deg"),
        ("DC gain, hand model", lambda f, m: number(model["dc_gain_db"], digits=4), "dB"),
        ("DC gain, .ac", lambda f, m: number(f["dc_gain_db"], digits=4), "dB"),
    ]
    width = max(len(label) for label, _, _ in per_load)
    header = "".join(f"{picofarad:>8g} pF" for picofarad in loads)
    lines.append(f"  {'Load':<{width}}{header}")
    for label, cell, unit in per_load:
        values = "".join(f"{cell(level['loads'][p], model['loads'][p]):>11}" for p in loads)
        lines.append(f"  {label:<{width}}{values}  {unit}".rstrip())

    lines += ["", "  Poles of A, hand model, MHz (damping of a complex pair)"]
    lines += [f"    {p:g} pF: {pole_list(model['loads'][p]['poles'])}" for p in loads]

    notes = [f"{label} reads {level[c] * 1e15:.3g} fF and {level[g] * 1e6:.3g} uS, so the rows built on it are n/a."
             for _, g, c, label in NODES if not (level[g] > 0 and level[c] > 0)]
    if notes:
        lines += [""] + [f"  {note}" for note in notes]
    return lines


HEADER = """\
Onest pole-zero table at tt

The hand model is the transfer function of "Ultra-area-efficient three-stage
amplifier using current buffer Miller compensation and parallel compensation",
Block-level design, eq. (2) to (4), solved as node equations with the design's
own nodes. Beyond the reference it carries the d11 mirror pole, the o2 and gn
gate nodes, the output pole with RL and the gain network, the Cp1 pole with Rz,
the local loop of Gma, the Gmf path and the xa mirror of the input stage. GmL
and the gm of MN are read at each output level. Every node is read by a probe
at 10 MHz with its neighbours held.

The class-AB loop is treated as frozen (dw held at AC ground in the probes),
because its crossover of 0.3 to 0.8 MHz is far below the loops of interest. The
.ac figures include it. The inner loop is broken at Cm as in benches/inner.sp,
and the loop as in benches/loop.sp."""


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

    models = [level_model(level) for level in levels]
    lines = [HEADER, ""] + inner_summary(levels, models) + [""] + output_summary(levels) + [""]
    for level, model in zip(levels, models):
        lines += level_table(level, model) + [""]
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
