#!/usr/bin/env python3
"""Share of each device in the variance of MP's idle current, from the kit's threshold mismatch."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Threshold matching constants of the kit (V um), its models_global.spice.
MATCHING = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
}

STEP = 1e-3    # gate offset of each run, V

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)


class VarianceError(Exception):
    pass


# THRESHOLD SIGMA

def threshold_sigma(model, w, l, mult):
    """Sigma of the threshold shift of one instance, V, as the kit's delvto draws it."""
    if model not in MATCHING:
        raise VarianceError(f"no matching constant for {model}")
    if min(w, l, mult) <= 0:
        raise VarianceError(f"{model}: W, L and mult must be positive")
    sigma = MATCHING[model] / math.sqrt(w * l * mult)
    if model == "nfet_01v8":
        # Only this model scales its mismatch draw with the geometry terms of delvto.
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# NETLIST

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameter(text, name):
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)(?=\s|$)", text)
    if not found:
        raise VarianceError(f"no numeric {name} in: {text[:60]}")
    return float(found.group(1))


def offset_leaf(text, cell):
    """The leaf netlist with a source in series with every MOS gate, and its devices."""
    devices = []
    lines = []
    inside = False
    for line in joined_lines(text):
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        match = DEVICE.match(line)
        if inside and match and re.match(r"[np]fet_", match.group(6)):
            name, drain, gate, source, body, model, rest = match.groups()
            if model not in MATCHING:
                raise VarianceError(f"{cell}: no matching constant for {name} ({model})")
            device = name[1:].lower()
            node = f"gate_{device}"
            param = f"dv_{cell}_{device}"
            devices.append(dict(cell=cell, name=name[1:], model=model, param=param,
                                w=parameter(rest, "W"), l=parameter(rest, "L"),
                                mult=parameter(rest, "mult")))
            lines.append(f"{name} {drain} {node} {source} {body} sky130_fd_pr__{model} {rest}")
            lines.append(f"VG{device} {node} {gate} {{{param}}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", devices


# DECK

def deck(header, leaves, top, devices):
    params = " ".join(f"{d['param']}=0" for d in devices)
    runs = []
    for index, d in enumerate(devices):
        runs.append(f"alterparam {d['param']}={STEP}\nreset\nop\n"
                    f"let idle = -1e6*i(vddo)\necho idle {index} $&idle\nalterparam {d['param']}=0")
    body = "\n".join(runs)
    return f"""* onest idle current against each gate offset
.include {header}
{leaves}
.include {top}
.param {params}
.temp 27

VDD vdd 0 {{vdd}}
VDDO vddo 0 {{vdd}}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u
VIN src 0 0.9
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
X1 vdd 0 vddo 0 ibias inp sum out out onest
RL out ref 10k
CL out ref 150p

.control
set num_threads=1
op
let idle = -1e6*i(vddo)
echo idle -1 $&idle
{body}
.endc
.end
"""


def read_currents(log, count):
    """Idle current of MP (uA) for the nominal run (-1) and each device run."""
    currents = {}
    for line in log.splitlines():
        match = re.match(r"^idle (-?\d+) ([-+0-9.eE]+)\s*$", line)
        if match:
            index = int(match.group(1))
            if index in currents:
                raise VarianceError(f"run {index} printed twice")
            currents[index] = float(match.group(2))
    if sorted(currents) != list(range(-1, count)):
        raise VarianceError(f"expected {count + 1} printed currents, read {len(currents)}")
    return currents


# TABLE

def table(devices, currents):
    nominal = currents[-1]
    rows = []
    for index, d in enumerate(devices):
        slope = (currents[index] - nominal) / (STEP * 1e3)            # uA per mV
        sigma_mv = threshold_sigma(d["model"], d["w"], d["l"], d["mult"]) * 1e3
        rows.append(dict(d, slope=slope, sigma_mv=sigma_mv, sigma_ua=abs(slope) * sigma_mv))
    total = math.sqrt(sum(r["sigma_ua"] ** 2 for r in rows))
    if total <= 0:
        raise VarianceError("no device moves the idle current")
    for r in rows:
        r["share"] = (r["sigma_ua"] / total) ** 2
    rows.sort(key=lambda r: -r["share"])
    return nominal, total, rows


def format_table(nominal, total, rows, least_share=0.001):
    lines = [f"MP idle current {nominal:.2f} uA, sigma {total:.2f} uA ({100 * total / nominal:.1f}%)"
             " from MOS threshold mismatch",
             "",
             f"{'Device':<18}{'Model':<15}{'W/L x mult':<18}{'sigma Vt mV':>12}{'uA/mV':>9}"
             f"{'sigma uA':>10}{'share %':>9}"]
    for r in rows:
        if r["share"] < least_share:
            continue
        size = f"{r['w']:g}/{r['l']:g} x{r['mult']:g}"
        lines.append(f"{r['cell'] + '.' + r['name']:<18}{r['model']:<15}{size:<18}"
                     f"{r['sigma_mv']:>12.2f}{r['slope']:>9.3f}{r['sigma_ua']:>10.2f}"
                     f"{100 * r['share']:>9.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--top", default="cells/onest.spice")
    parser.add_argument("--header", required=True, help="models and .param vdd")
    parser.add_argument("--work", default="build/variance")
    args = parser.parse_args()

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    leaves = []
    devices = []
    for path in sorted(Path(args.netlists).glob("onest_*.spice")):
        cell = path.stem.removeprefix("onest_")
        text, found = offset_leaf(path.read_text(), cell)
        (work / path.name).write_text(text)
        leaves.append(f".include {(work / path.name).resolve()}")
        devices += found
    if not devices:
        raise VarianceError(f"no MOS device in the leaf netlists of {args.netlists}")
    deck_path = work / "variance.sp"
    deck_path.write_text(deck(Path(args.header).resolve(), "\n".join(leaves),
                              Path(args.top).resolve(), devices))
    # ngspice takes the kit's hsa mode only from the .spiceinit in HOME or the run folder.
    if not (work / ".spiceinit").is_file():
        raise VarianceError(f"no .spiceinit in {work}")
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work, capture_output=True,
                         text=True, env=dict(os.environ, HOME=str(work.resolve())))
    (work / "variance.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise VarianceError(f"ngspice failed, see {work / 'variance.log'}")
    nominal, total, rows = table(devices, read_currents(run.stdout, len(devices)))
    sys.stdout.write(format_table(nominal, total, rows))


if __name__ == "__main__":
    try:
        main()
    except VarianceError as error:
        sys.exit(f"idle_variance: {error}")
