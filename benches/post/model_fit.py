"""Parameters of the Onest real-number model, fitted to transistor runs at one corner."""
import math

import numpy as np

from wrdata import WrdataError, read_wrdata

VMID = 0.9  # output level of the quiescent point and of the polynomials' origin
LINEAR_VD_V = 0.5e-3  # a DC point is inside the range while vd stays this close to its middle
FIT_FMIN_HZ = 1e3
FIT_FMAX_HZ = 30e6  # above this the probes see poles that the model leaves out
LOOP_BAND_HZ = (1e5, 20e6)  # the AC fit of the compensation keeps to the band around the crossover
NODE_FMAX_HZ = 5e6  # the class-AB node fit stops below the o2 and gn poles
VOS_DEGREE = 5
MIN_DEVICE_A = 1e-6  # device currents below this are left out of the log fits
DEVICE_SPAN_V = 0.5  # device fits keep to the output range, where both output devices stay saturated
SELECTOR_POWER = 8.0  # sharpness of the minimum selector's soft minimum
SLEW_SPAN = (0.2, 0.9)  # part of the output transition whose slope is the slew rate
SINKING_LEVEL_V = 0.4  # output level where the MP sense is the minimum
FEEDFORWARD_START_A = 2.4e-6  # MF idles as a copy of M11
FEEDFORWARD_SLOPE = 25.0  # and follows o1 at about 1 / (n Ut)
TAIL_A = 1e-6  # input-pair tail at 1 uA into ibias, which slews Cm

# Bench components that the model is handed as load parameters
BENCH_RL = 10e3
BENCH_CL = 150e-12

# Start of the AC fit, near typical
AC_START = {
    "GM1": 13e-6, "GO1": 4e-9, "RZ": 4.75e3, "CZ": 1.42e-12, "CM": 0.55e-12,
    "GMA": 350e-6, "TAUXA": 16e-9, "COUT": 0.2e-12, "TAU1": 2e-9,
}
# The input pole TAU1 and the mirror's TAUXA can trade places in the fit, and
# with a strong current buffer the start above settles on the swapped pair, so
# the last two starts give TAU1 the longer lag.
AC_RESTARTS = ({}, {"RZ": 1e-3, "GMA": 10.0}, {"RZ": 1e-6, "GMA": 1e3},
               {"RZ": 1e-6, "GMA": 1e3, "TAUXA": 0.2}, {"RZ": 1e-6, "GMA": 1e3, "TAUXA": 3.0},
               {"TAU1": 10.0, "TAUXA": 0.25}, {"TAU1": 10.0, "TAUXA": 0.25, "GMA": 3.0})
AC_NODES = {"v(out)": 1.0, "v(x1.o1)": 0.1, "v(x1.o2)": 0.1, "v(x1.gn)": 0.3, "v(x1.xout_dw)": 0.3}
AC_VECTORS = ("v(out)", "v(inn)", "v(sum)", "v(x1.o1)", "v(x1.o2)", "v(x1.gn)", "v(x1.xout_dw)")
DC_COLUMNS = ("v(out)", "v(sum)", "i(vpo)", "i(vno)", "i(vr2)",
              "v(x1.o1)", "v(x1.o2)", "v(x1.gn)", "v(x1.xout_dw)")
STEP_COLUMNS = ("time", "v(out)", "v(in1)", "v(x1.xout_dw)")



class FitError(Exception):
    pass


# READING

def read_real(path, needed):
    try:
        names, data = read_wrdata(path)
    except WrdataError as error:
        raise FitError(str(error)) from None
    missing = [name for name in needed if name not in names]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)} column")
    return {name: data[:, names.index(name)] for name in names}


def read_complex(path, needed):
    """A wrdata table of an AC run: frequency, then the real and imaginary column of each vector."""
    try:
        names, data = read_wrdata(path)
    except WrdataError as error:
        raise FitError(str(error)) from None
    if names[0] != "frequency" or (len(names) - 1) % 2:
        raise FitError(f"{path} is not an AC table of complex vectors")
    table = {"frequency": data[:, 0]}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1]:
            raise FitError(f"{path}: columns {index} and {index + 1} are not one vector")
        table[names[index]] = data[:, index] + 1j * data[:, index + 1]
    missing = [name for name in needed if name not in table]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)} vector")
    if np.any(np.diff(table["frequency"]) <= 0):
        raise FitError(f"{path}: frequency is not strictly increasing")
    return table


def dc_points(table):
    """DC sweep points named after the model's nodes."""
    return {
        "sweep": next(iter(table.values())),
        "out": table["v(out)"], "vd": VMID - table["v(sum)"],
        "ip": table["i(vpo)"], "in": table["i(vno)"], "ifb": table["i(vr2)"],
        "o1": table["v(x1.o1)"], "o2": table["v(x1.o2)"], "gn": table["v(x1.gn)"],
        "w": table["v(x1.xout_dw)"],
    }


def select(points, keep):
    return {name: values[keep] for name, values in points.items()}


def join(first, second):
    return {name: np.concatenate((first[name], second[name])) for name in first}


# STATIC CURVES

def linear_range(level):
    """Points of the level sweep where the loop still holds vd near its middle value."""
    middle = np.median(level["vd"])
    keep = np.abs(level["vd"] - middle) < LINEAR_VD_V
    if np.count_nonzero(keep) < 20:
        raise FitError("fewer than 20 points of the level sweep lie inside the output range")
    return keep


def quiescent(load):
    index = int(np.argmin(np.abs(load["sweep"])))
    if abs(load["sweep"][index]) > 1e-9 or abs(load["out"][index] - VMID) > 10e-3:
        raise FitError("the load sweep has no point without load current at 0.9 V")
    return {"O1Q": load["o1"][index], "O2Q": load["o2"][index],
            "GNQ": load["gn"][index], "WQ": load["w"][index],
            "IPQ": load["ip"][index], "INQ": load["in"][index]}


# Separable in o1 and dw with one cross term: the gates are set by the mirror
# currents from o1 and the class-AB currents from dw through RO and RN.
GATE_TERMS = ("0", "X", "XX", "XXX", "XXXX", "Y", "YY", "YYY", "YYYY", "XY")


def gate_columns(x, y):
    """The monomials of o1 (X) and dw (Y) named in GATE_TERMS."""
    return np.column_stack([x ** term.count("X") * y ** term.count("Y") for term in GATE_TERMS])


def fit_gate(points, node, q, name):
    """Gate voltage as a polynomial in o1 and dw about the quiescent point."""
    x, y = points["o1"] - q["O1Q"], points["w"] - q["WQ"]
    columns = gate_columns(x, y)
    coefficients, *_ = np.linalg.lstsq(columns, points[node], rcond=None)
    error = np.abs(columns @ coefficients - points[node]).max()
    return {f"{name}{term}": value for term, value in zip(GATE_TERMS, coefficients)}, error


# ln(I) of an output device: a cubic in its gate g, and in the output level u a
# line whose slope bends with g (the drain saturation voltage grows with the current)
DEVICE_TERMS = {"0": (0, 0), "1": (1, 0), "2": (2, 0), "3": (3, 0),
                "O": (0, 1), "GO": (1, 1), "GGO": (2, 1), "OO": (0, 2)}


def device_columns(g, u):
    return np.column_stack([g ** a * u ** b for a, b in DEVICE_TERMS.values()])


def fit_device(points, gate, current, origin, name, feedforward=False):
    """Natural log of an output device current against its gate and the output level.

    With feedforward, the measured current also holds MF, which idles at a few uA
    on o1 and takes over when MN is starved: I = exp(law) + IMF exp(KMF (o1 - O1Q)).
    """
    keep = (points[current] > MIN_DEVICE_A) & (np.abs(points["out"] - VMID) <= DEVICE_SPAN_V)
    if np.count_nonzero(keep) < 20:
        raise FitError(f"fewer than 20 points with {current} above {MIN_DEVICE_A:g} A")
    g = points[gate][keep] - origin
    u = points["out"][keep] - VMID
    measured = points[current][keep]
    columns = device_columns(g, u)
    coefficients, *_ = np.linalg.lstsq(columns, np.log(measured), rcond=None)
    fitted = {}
    if feedforward:
        x = points["o1"][keep] - points["o1_quiescent"]

        def residual(theta):
            law = np.exp(columns @ theta[:-2])
            return np.log((law + np.exp(theta[-2] + theta[-1] * x)) / measured)

        start = np.concatenate((coefficients, [math.log(FEEDFORWARD_START_A), FEEDFORWARD_SLOPE]))
        theta, _ = levenberg_marquardt(residual, start)
        coefficients = theta[:-2]
        fitted["IMF"], fitted["KMF"] = math.exp(theta[-2]), theta[-1]
        predicted = np.exp(columns @ coefficients) + fitted["IMF"] * np.exp(fitted["KMF"] * x)
    else:
        predicted = np.exp(columns @ coefficients)
    error = np.abs(predicted / measured - 1).max()
    fitted.update({f"{name}{key}": value for key, value in zip(DEVICE_TERMS, coefficients)})
    fitted[f"{name}MIN"] = g.min()
    fitted[f"{name}MAX"] = g.max()
    return fitted, error


def fit_statics(level, loads):
    """Static curves from the level sweep and the load sweeps at 0.9, 0.4 and 1.4 V."""
    q = quiescent(loads[0])
    points = select(level, linear_range(level))
    for load in loads:
        points = join(points, select(load, linear_range(load)))
    points["o1_quiescent"] = q["O1Q"]
    params = {key: q[key] for key in ("O1Q", "O2Q", "GNQ", "WQ")}
    errors = {}
    for node, name in (("o2", "F"), ("gn", "G")):
        fitted, errors[node] = fit_gate(points, node, q, name)
        params.update(fitted)
    fitted, errors["ip"] = fit_device(points, "o2", "ip", q["O2Q"], "LP")
    params.update(fitted)
    fitted, errors["in"] = fit_device(points, "gn", "in", q["GNQ"], "LN", feedforward=True)
    params.update(fitted)
    x, y = points["o1"] - q["O1Q"], points["w"] - q["WQ"]
    params.update(XMIN=x.min(), XMAX=x.max(), YMIN=y.min(), YMAX=y.max())
    return params, errors


def feedback_resistor(level):
    """The gain network's resistor from its own current over the output range."""
    inside = linear_range(level)
    slope, _ = np.polyfit(level["out"][inside], level["ifb"][inside], 1)
    if not slope > 0:
        raise FitError("the feedback current does not rise with the output")
    return 1.0 / slope


def swing_limits(level):
    """Highest and lowest output levels that the loop still holds."""
    inside = linear_range(level)
    return {"VOH": level["out"][inside].max(), "VOL": level["out"][inside].min()}


# CLASS-AB SELECTOR

def sense_logs(params, o2, gn, ratio):
    """ln of the two sensed currents; the sense copies sit at a fixed drain voltage."""
    log_n = params["LN0"] + sum(params[f"LN{k}"] * (gn - params["GNQ"]) ** k for k in (1, 2, 3))
    log_p = (params["LP0"] + math.log(ratio)
             + sum(params[f"LP{k}"] * (o2 - params["O2Q"]) ** k for k in (1, 2, 3)))
    return log_n, log_p


def log_soft_minimum(log_a, log_b, power=SELECTOR_POWER):
    low = np.minimum(log_a, log_b)
    return low - np.log(np.exp(-power * (log_a - low)) + np.exp(-power * (log_b - low))) / power


def fit_selector_loop(table, params):
    """Gain and leak of the class-AB integrator from dw against gn at the quiescent point.

    At 0.9 V without load the MN sense is the minimum, so s dw = KQ LN1 gn - GQ dw.
    """
    frequency = table["frequency"]
    keep = (frequency >= FIT_FMIN_HZ) & (frequency <= NODE_FMAX_HZ)
    s = 2j * np.pi * frequency[keep]
    vw, vn = table["v(x1.xout_dw)"][keep], table["v(x1.gn)"][keep]
    weight = 1 / np.abs(s * vw)
    columns = np.column_stack((vn, -vw)) * weight[:, None]
    target = s * vw * weight
    a = np.vstack((columns.real, columns.imag))
    b = np.concatenate((target.real, target.imag))
    (c, leak), *_ = np.linalg.lstsq(a, b, rcond=None)
    kq = c / params["LN1"]
    if not (kq > 0 and leak > 0):
        raise FitError(f"the class-AB node is no leaky integrator of the MN sense (gain {c:.3g}, leak {leak:.3g})")
    rms = float(np.sqrt(np.mean((a @ np.array([c, leak]) - b) ** 2)))
    return {"KQ": kq, "GQ": leak}, rms


def fit_sense_ratio(level, params):
    """Weight of the MP sense against the MN sense, and the reference, from two DC points.

    At 0.9 V without load the MN sense is the minimum and sets the reference. At
    0.4 V the output sinks and the MP sense is the minimum. At both points the
    leaky integrator balances, KQ ln(min / IREF) = GQ (dw - WQ).
    """
    slope = params["GQ"] / params["KQ"]
    k = int(np.argmin(np.abs(level["out"] - SINKING_LEVEL_V)))
    if abs(level["out"][k] - SINKING_LEVEL_V) > 20e-3:
        raise FitError(f"the level sweep has no point near {SINKING_LEVEL_V} V")
    log_n, log_p = sense_logs(params, level["o2"][k], level["gn"][k], 1.0)
    q_n, q_p = sense_logs(params, params["O2Q"], params["GNQ"], 1.0)
    ratio = 1.0
    for _ in range(20):
        log_ref = float(log_soft_minimum(q_n, q_p + math.log(ratio)))
        ratio = math.exp(log_ref + slope * (level["w"][k] - params["WQ"]) - log_p)
    if not q_p + math.log(ratio) > q_n:
        raise FitError("the MP sense, not the MN sense, is the minimum at the quiescent point")
    if not log_p + math.log(ratio) < log_n:
        raise FitError(f"the MN sense, not the MP sense, is the minimum at {SINKING_LEVEL_V} V")
    log_ref = float(log_soft_minimum(q_n, q_p + math.log(ratio)))
    return {"SENSE_RATIO": ratio, "IREF": math.exp(log_ref), "SELP": SELECTOR_POWER}


# GATE POLES

def fit_gate_pole(table, params, node, name):
    """Pole of a gate node against its DC drive from o1 and dw.

    vg (1 + s tau) = k drive, where k stays near one when the DC slopes hold in AC.
    """
    frequency = table["frequency"]
    keep = (frequency >= FIT_FMIN_HZ) & (frequency <= FIT_FMAX_HZ)
    s = 2j * np.pi * frequency[keep]
    v1, vw, vg = (table[k][keep] for k in ("v(x1.o1)", "v(x1.xout_dw)", node))
    drive = params[f"{name}X"] * v1 + params[f"{name}Y"] * vw
    weight = 1 / np.abs(vg)
    columns = np.column_stack((drive, -s * vg * 1e-9)) * weight[:, None]
    target = vg * weight
    a = np.vstack((columns.real, columns.imag))
    b = np.concatenate((target.real, target.imag))
    (k, tau), *_ = np.linalg.lstsq(a, b, rcond=None)
    tau *= 1e-9
    if not tau > 0:
        raise FitError(f"the {node} pole comes out at a negative time constant")
    if abs(k - 1) > 0.3:
        raise FitError(f"the {node} AC gain is {k:.3g} times its DC slopes")
    return tau, abs(k - 1)


# LINEAR MODEL AT THE QUIESCENT POINT

def operating_point(level, load, out_level):
    """Node voltages at an output level: the unloaded point at 0.9 V, else the level sweep."""
    if abs(out_level - VMID) < 1e-9:
        q = quiescent(load)
        return {"o1": q["O1Q"], "o2": q["O2Q"], "gn": q["GNQ"], "w": q["WQ"], "out": VMID}
    k = int(np.argmin(np.abs(level["out"] - out_level)))
    if abs(level["out"][k] - out_level) > 20e-3:
        raise FitError(f"the level sweep has no point near {out_level} V")
    return {node: float(level[node][k]) for node in ("o1", "o2", "gn", "w", "out")}


def gate_slopes(params, name, x, y):
    """Partial derivatives of a gate polynomial against o1 and dw."""
    dx = dy = 0.0
    for term in GATE_TERMS:
        a, b = term.count("X"), term.count("Y")
        c = params[f"{name}{term}"]
        if a:
            dx += c * a * x ** (a - 1) * y ** b
        if b:
            dy += c * b * x ** a * y ** (b - 1)
    return dx, dy


def device_current(params, name, gate, origin, out):
    """An output device's current and its slopes against the gate and the output level."""
    g, u = gate - origin, out - VMID
    log = sum(params[f"{name}{key}"] * g ** a * u ** b for key, (a, b) in DEVICE_TERMS.items())
    d_gate = sum(params[f"{name}{key}"] * a * g ** (a - 1) * u ** b
                 for key, (a, b) in DEVICE_TERMS.items() if a)
    d_out = sum(params[f"{name}{key}"] * b * g ** a * u ** (b - 1)
                for key, (a, b) in DEVICE_TERMS.items() if b)
    current = math.exp(log)
    return current, current * d_gate, current * d_out


def small_signal(params, op):
    """Derivatives of the static curves at an operating point."""
    x, y = op["o1"] - params["O1Q"], op["w"] - params["WQ"]
    fx, fy = gate_slopes(params, "F", x, y)
    gx, gy = gate_slopes(params, "G", x, y)
    _, gp, gpo = device_current(params, "LP", op["o2"], params["O2Q"], op["out"])
    _, gn, gno = device_current(params, "LN", op["gn"], params["GNQ"], op["out"])
    log_n, log_p = sense_logs(params, op["o2"], op["gn"], params["SENSE_RATIO"])
    weight_n = 1 / (1 + math.exp(-SELECTOR_POWER * (log_p - log_n)))
    dlog_n = sum(k * params[f"LN{k}"] * (op["gn"] - params["GNQ"]) ** (k - 1) for k in (1, 2, 3))
    dlog_p = sum(k * params[f"LP{k}"] * (op["o2"] - params["O2Q"]) ** (k - 1) for k in (1, 2, 3))
    u = op["out"] - VMID
    vos_slope = sum(k * params.get(f"VOS{k}", 0.0) * u ** (k - 1) for k in range(1, VOS_DEGREE + 1))
    gmf = params["IMF"] * params["KMF"] * math.exp(params["KMF"] * x)
    return {
        "FX": fx, "FY": fy, "GX": gx, "GY": gy, "GP": gp, "GPO": gpo, "GN": gn, "GNO": gno,
        "GMF": gmf,
        "TAU2": params["TAU2"], "TAUN": params["TAUN"],
        "QN": params["KQ"] * weight_n * dlog_n, "QP": params["KQ"] * (1 - weight_n) * dlog_p,
        "GQ": params["GQ"], "VOS": vos_slope,
    }


def open_loop(values, slopes, frequency, vd, vsum, rfb):
    """Node phasors of the linearised model, driven by vd and the far end of the feedback resistor."""
    gm1, go1, rz, cz, cm, gma, tauxa, cout, tau1 = (
        values[key] for key in ("GM1", "GO1", "RZ", "CZ", "CM", "GMA", "TAUXA", "COUT", "TAU1"))
    d = slopes
    vos_slope = d["VOS"]
    nodes = np.zeros((len(frequency), 7), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * np.pi * f
        # Unknowns: o1, z, cm, o2, gn, dw, out
        mirror = (0.5 + 0.5 / (1 + s * tauxa)) / (1 + s * tau1)
        # o1 = z + Rz (i_in - Go1 o1), and Cz integrates i_in - Go1 o1, which stays
        # well posed as Rz goes to zero.
        m = np.array([
            [1 + rz * go1, -1, rz * gma, 0, 0, 0, -rz * (gma + mirror * gm1 * vos_slope)],
            [go1, s * cz, gma, 0, 0, 0, -gma - mirror * gm1 * vos_slope],
            [0, 0, gma + s * cm, 0, 0, 0, -gma],
            [-d["FX"], 0, 0, 1 + s * d["TAU2"], 0, -d["FY"], 0],
            [-d["GX"], 0, 0, 0, 1 + s * d["TAUN"], -d["GY"], 0],
            [0, 0, 0, -d["QP"], -d["QN"], s + d["GQ"], 0],
            [d["GMF"], 0, -gma, -d["GP"], d["GN"], 0,
             s * (BENCH_CL + cout) + 1 / BENCH_RL + 1 / rfb + gma - d["GPO"] + d["GNO"]],
        ], dtype=complex)
        drive = -mirror * gm1 * vd[k]
        b = np.array([rz * drive, drive, 0, 0, 0, 0, vsum[k] / rfb], dtype=complex)
        nodes[k] = np.linalg.solve(m, b)
    return nodes


NODE_COLUMNS = {"v(x1.o1)": 0, "v(x1.o2)": 3, "v(x1.gn)": 4, "v(x1.xout_dw)": 5, "v(out)": 6}


def levenberg_marquardt(residual, start, iterations=80):
    """Least squares by damped Gauss-Newton steps. A step whose residual cannot be
    evaluated (a singular node matrix, an overflow) counts as a failed step."""
    def evaluate(theta):
        try:
            r = residual(theta)
        except (np.linalg.LinAlgError, FloatingPointError, OverflowError, ZeroDivisionError):
            return None, math.inf
        cost = float(r @ r)
        return (r, cost) if math.isfinite(cost) else (None, math.inf)

    theta = np.array(start, dtype=float)
    r, cost = evaluate(theta)
    if r is None:
        raise FitError("the fit cannot evaluate its starting point")
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((r.size, theta.size))
        for j in range(theta.size):
            shifted = theta.copy()
            shifted[j] += 1e-5
            r_shifted, _ = evaluate(shifted)
            jacobian[:, j] = 0.0 if r_shifted is None else (r_shifted - r) / 1e-5
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improvement = 0.0
        while damping <= 1e8:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 4
                continue
            r_trial, cost_trial = evaluate(theta + step)
            if cost_trial < cost:
                improvement = cost - cost_trial
                theta, r, cost = theta + step, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if improvement <= 1e-10 * cost:
            break
    return theta, cost


def fit_ac(cases, params, rfb, free):
    """First stage, compensation and the dynamic class-AB values from the open-loop node
    responses at every output level, by least squares on log ratios.

    cases holds (AC table, operating point) pairs; free names the fitted parameters.
    """
    prepared = []
    for table, op in cases:
        frequency = table["frequency"]
        keep = (frequency >= LOOP_BAND_HZ[0]) & (frequency <= LOOP_BAND_HZ[1])
        if np.count_nonzero(keep) < 20:
            raise FitError("fewer than 20 AC points inside the fitted band")
        prepared.append((frequency[keep], -table["v(inn)"][keep], table["v(sum)"][keep],
                         {name: table[name][keep] for name in AC_NODES}, op))

    def unpack(theta):
        values = dict(params)
        values.update(zip(free, np.exp(theta)))
        return values

    def residual(theta):
        values = unpack(theta)
        parts = []
        for frequency, vd, vsum, measured, op in prepared:
            nodes = open_loop(values, small_signal(values, op), frequency, vd, vsum, rfb)
            for name, weight in AC_NODES.items():
                ratio = np.log(nodes[:, NODE_COLUMNS[name]] / measured[name])
                parts += [weight * ratio.real, weight * ratio.imag]
        return np.concatenate(parts)

    # The Rz-Cz zero and the Gma zero can lie beyond the fitted band, where the
    # fit drifts towards Rz = 0 and a large Gma, so it also starts from there.
    best = None
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        for scale in AC_RESTARTS:
            first = np.log([params[key] * scale.get(key, 1.0) for key in free])
            theta, cost = levenberg_marquardt(residual, first)
            if best is None or cost < best[1]:
                best = (theta, cost)
    theta, cost = best
    points = sum(2 * len(AC_NODES) * len(case[0]) for case in prepared)
    values = unpack(theta)
    return {key: values[key] for key in free}, math.sqrt(cost / points)


def first_stage_conductance(table, gm1):
    """Go1 that gives the model the transistors' open-loop gain at the lowest AC frequency.

    The fitted band starts far above the dominant pole, so Go1 comes from the gain,
    A0 = Gm1 / Go1 times the gain from o1 to the output.
    """
    vd = -table["v(inn)"][0]
    total = abs(table["v(out)"][0] / vd)
    later = abs(table["v(out)"][0] / table["v(x1.o1)"][0])
    if not (total > later > 0):
        raise FitError("the open-loop gain at the lowest frequency is below the gain from o1")
    return gm1 * later / total


# DC TRANSFER

def fit_offset(level, params):
    """vd that the transistors need beyond the model's own first-stage gain, against the output."""
    inside = linear_range(level)
    u = level["out"][inside] - VMID
    intrinsic = -params["GO1"] * (level["o1"][inside] - params["O1Q"]) / params["GM1"]
    remainder = level["vd"][inside] - intrinsic
    coefficients = np.polyfit(u, remainder, VOS_DEGREE)
    error = np.abs(np.polyval(coefficients, u) - remainder).max()
    return {f"VOS{k}": value for k, value in enumerate(coefficients[::-1])}, error


# STEP

def slew_rates(step, edges):
    """Output slope over the middle of each transition, and the steepest dw slope of each sense."""
    time, out, w = step["time"], step["v(out)"], step["v(x1.xout_dw)"]
    rates = {}
    for start, stop, name in edges:
        inside = (time >= start) & (time <= stop)
        t, v = time[inside], out[inside]
        if t.size < 10:
            raise FitError(f"the step record holds too few points after the edge at {start:.3g} s")
        first, last = v[0], np.median(v[-max(3, v.size // 20):])
        low, high = (first + SLEW_SPAN[0] * (last - first), first + SLEW_SPAN[1] * (last - first))
        rising = last > first
        if rising != (name == "rise"):
            raise FitError(f"the output after the edge at {start:.3g} s moves the wrong way")
        crossings = []
        for level in (low, high):
            passed = np.flatnonzero((v - level) * (1 if rising else -1) >= 0)
            if passed.size == 0 or passed[0] == 0:
                raise FitError(f"the output never crosses {level:.3g} V after the edge at {start:.3g} s")
            k = passed[0]
            crossings.append(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))
        if not crossings[1] > crossings[0]:
            raise FitError(f"no slew found after the edge at {start:.3g} s")
        rates[name] = abs(high - low) / (crossings[1] - crossings[0])
    slope = np.diff(w) / np.diff(time)
    return rates["rise"], rates["fall"], slope.max(), -slope.min()


# WHOLE FIT

AC_LEVELS = (0.9, 0.4, 1.4)
AC_HELD = ("CM", "COUT", "GO1")
AC_DYNAMIC = ("KQ", "GQ")  # node fits at 0.9 V, refined over the three levels


def fit_all(level_table, load_tables, ac_tables, step_table, edges, vdd):
    """Every model parameter; the load and AC tables are at 0.9, 0.4 and 1.4 V, in that order."""
    level = dc_points(level_table)
    loads = [dc_points(table) for table in load_tables]
    load = loads[0]
    params, errors = fit_statics(level, loads)
    rfb = feedback_resistor(level)
    params.update(swing_limits(level))

    # NODE FITS AT 0.9 V
    quiet = ac_tables[0]
    params["TAU2"], errors["o2 pole"] = fit_gate_pole(quiet, params, "v(x1.o2)", "F")
    params["TAUN"], errors["gn pole"] = fit_gate_pole(quiet, params, "v(x1.gn)", "G")
    loop, errors["selector loop"] = fit_selector_loop(quiet, params)
    params.update(loop)
    params.update(fit_sense_ratio(level, params))

    # SLEW
    # The tail current slews Cm, which sets Cm's scale against Gm1 and Cz.
    rise, fall, w_up, w_down = slew_rates(step_table, edges)
    params["CM"] = 2 * TAIL_A / (rise + fall)

    # FIRST STAGE AT THE THREE LEVELS, WITH THE DC OFFSET'S SLOPE AFTER THE FIRST PASS
    ops = [operating_point(level, load, out_level) for out_level in AC_LEVELS]
    cases = list(zip(ac_tables, ops))
    for key, value in AC_START.items():
        params.setdefault(key, value)
    free = [key for key in list(AC_START) + list(AC_DYNAMIC) if key not in AC_HELD]
    for _ in range(2):
        params["GO1"] = first_stage_conductance(quiet, params["GM1"])
        values, errors["ac"] = fit_ac(cases, params, rfb, free)
        params.update(values)
        params["GO1"] = first_stage_conductance(quiet, params["GM1"])
        offset, errors["vos"] = fit_offset(level, params)
        params.update(offset)

    params["I1_UP"] = rise * params["CM"]
    params["I1_DN"] = fall * params["CM"]
    params["SRQ_UP"] = w_up
    params["SRQ_DN"] = w_down
    params["RFB"] = rfb
    params["VDD"] = vdd
    return params, errors


SV_PARAMETERS = (
    "RFB", "VDD", "GM1", "I1_UP", "I1_DN", "TAU1", "TAUXA", "VOS0", "VOS1", "VOS2", "VOS3", "VOS4", "VOS5",
    "O1Q", "GO1", "RZ", "CZ", "CM", "GMA",
    "O2Q", "GNQ", *(f"F{term}" for term in GATE_TERMS), *(f"G{term}" for term in GATE_TERMS),
    "TAU2", "TAUN", "XMIN", "XMAX", "YMIN", "YMAX",
    "WQ", "KQ", "GQ", "IREF", "SENSE_RATIO", "SELP", "SRQ_UP", "SRQ_DN",
    *(f"LP{key}" for key in DEVICE_TERMS), "LPMIN", "LPMAX",
    *(f"LN{key}" for key in DEVICE_TERMS), "LNMIN", "LNMAX", "IMF", "KMF",
    "COUT", "VOH", "VOL",
)


def parameter_list(params):
    """The model's parameter overrides, one per line, for an instance's #( ) list."""
    lines = []
    for key in SV_PARAMETERS:
        if key not in params:
            raise FitError(f"parameter {key} is not fitted")
        value = float(params[key])
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is {value}")
        lines.append(f"    .{key}({value:.9e}),")
    return "\n".join(lines) + "\n"
