#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import linearity
import model_fit
import settle
import thd

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
MODEL = [ROOT / "model" / "onest.sv", ROOT / "model" / "onest_tb.sv"]

BAND_V = 1e-3  # settling band of the 1 V step, 0.1%
EDGES = ((2e-6, 22e-6, "rise"), (22e-6, 42e-6, "fall"))  # transistor step: input edges and windows
MODEL_EDGES = ((20e-6, 40e-6, "rise"), (40e-6, 60e-6, "fall"))  # the testbench starts up for 20 us
THD_FREQ_HZ = 1e3
THD_HARMONICS = 10
RAMP_CODE_NS = 1000.0  # each code is held 1 us, ten times the LSB settling time
SINE_STEP_NS = 50.0

# The two simulators run the same equations in double precision, so they must
# agree far inside the figures: settling times within 0.5% and the step
# records within 10 uV at every sample.
SIM_SETTLE_BOUND = 0.005
SIM_WAVE_BOUND_V = 10e-6

NGSPICE_TIMEOUT_S = 600
SIM_TIMEOUT_S = 900


def fail(message):
    sys.exit(f"model: {message}")


def run(command, cwd, log, timeout):
    with open(log, "w") as handle:
        try:
            completed = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                       timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"{' '.join(map(str, command))} ran past {timeout} s (see {log})")
        except FileNotFoundError:
            fail(f"{command[0]} is not installed")
    if completed.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {completed.returncode} (see {log})")


# TRANSISTOR RUNS

def transistor_runs(work, header, netlist):
    for name in ("ac", "dc", "step"):
        lines = (DECKS / f"{name}.sp").read_text().splitlines()
        deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
        path = work / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        run(["ngspice", "-b", path.name], work, work / f"{name}.log", NGSPICE_TIMEOUT_S)
        errors = [line for line in (work / f"{name}.log").read_text().splitlines()
                  if line.lower().startswith("error") or "fatal" in line.lower()]
        if errors:
            fail(f"ngspice reports '{errors[0]}' in {name}.log")


def read_transistors(work):
    try:
        level = model_fit.read_real(work / "level.txt", model_fit.DC_COLUMNS)
        loads = [model_fit.read_real(work / f"load{suffix}.txt", model_fit.DC_COLUMNS)
                 for suffix in ("", "_0.4", "_1.4")]
        acs = [model_fit.read_complex(work / f"ac_{level_v}.txt", model_fit.AC_VECTORS)
               for level_v in ("0.9", "0.4", "1.4")]
        step = model_fit.read_real(work / "step.txt", model_fit.STEP_COLUMNS)
    except model_fit.FitError as error:
        fail(str(error))
    return level, loads, acs, step


# MODEL RUNS

def write_fit(work, params):
    (work / "onest_fit.svh").write_text(model_fit.parameter_list(params))
    (work / "onest_fit.json").write_text(json.dumps({k: float(v) for k, v in params.items()
                                                     if np.ndim(v) == 0}, indent=1))


def icarus(work, tag, plusargs):
    binary = work / f"icarus_{tag}.vvp"
    run(["iverilog", "-g2012", "-DONEST_FIT", f"-I{work}", "-o", str(binary), *map(str, MODEL)],
        work, work / f"icarus_{tag}_build.log", SIM_TIMEOUT_S)
    run(["vvp", "-n", str(binary), *plusargs], work, work / f"icarus_{tag}.log", SIM_TIMEOUT_S)


def verilator(work):
    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-DONEST_FIT", f"-I{work}", "--top-module", "onest_tb", "-Mdir", str(build),
         "-o", "onest_tb", *map(str, MODEL)], work, work / "verilator_build.log", SIM_TIMEOUT_S)
    return build / "onest_tb"


def read_record(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        fail(f"{path} is not a record of finite time, output and input columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"the first column of {path} is not strictly increasing")
    return data


def model_slew(record):
    step = {"time": record[:, 0], "v(out)": record[:, 1], "v(x1.xout_dw)": record[:, 1] * 0}
    try:
        rise, fall, _, _ = model_fit.slew_rates(step, MODEL_EDGES)
    except model_fit.FitError as error:
        fail(f"model step: {error}")
    return rise, fall


def settling(record, where):
    return settle.settle_both(record[:, 0], record[:, 1], record[:, 2], BAND_V, where)


# MAIN

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    settle.PREFIX[0] = "model"

    # TRANSISTORS AND FIT
    transistor_runs(work, header, netlist)
    level, loads, acs, step = read_transistors(work)
    try:
        params, errors = model_fit.fit_all(level, loads, acs, step, EDGES, vdd)
    except model_fit.FitError as error:
        fail(f"fit: {error}")
    transistor = settling(np.column_stack((step["time"], step["v(out)"], step["v(in1)"])),
                          work / "step.txt")

    # SLEW CALIBRATION
    # The first-stage current also charges Cz while o1 moves, so the model's slew
    # falls a few per cent short of I1 / Cm. One model step sets I1 so that its
    # slew matches the transistors' on each edge.
    target = model_fit.slew_rates(step, EDGES)[:2]
    write_fit(work, params)
    icarus(work, "slew", ["+step", "+out=model_slew.txt"])
    rise, fall = model_slew(read_record(work / "model_slew.txt"))
    params["I1_UP"] *= target[0] / rise
    params["I1_DN"] *= target[1] / fall
    write_fit(work, params)

    # STEP IN BOTH SIMULATORS
    icarus(work, "step", ["+step", "+out=icarus_step.txt"])
    binary = verilator(work)
    run([str(binary), "+step", "+out=verilator_step.txt"], work, work / "verilator_step.log",
        SIM_TIMEOUT_S)
    records = {"icarus": read_record(work / "icarus_step.txt"),
               "verilator": read_record(work / "verilator_step.txt")}
    times = {name: settling(record, name) for name, record in records.items()}
    if records["icarus"].shape != records["verilator"].shape:
        fail("the Icarus and Verilator step records differ in length")
    wave_gap = float(np.abs(records["icarus"][:, 1] - records["verilator"][:, 1]).max())
    time_gap = max(abs(times["icarus"][edge] / times["verilator"][edge] - 1) for edge in ("rise", "fall"))
    if wave_gap > SIM_WAVE_BOUND_V or time_gap > SIM_SETTLE_BOUND:
        fail(f"Icarus and Verilator disagree by {wave_gap * 1e6:.3g} uV and {time_gap * 100:.3g}% "
             f"in settling, beyond {SIM_WAVE_BOUND_V * 1e6:g} uV and {SIM_SETTLE_BOUND * 100:g}%")
    error_pct = max(100 * abs(times[name][edge] / transistor[edge] - 1)
                    for name in times for edge in ("rise", "fall"))

    # LONG RECORDS IN VERILATOR
    run([str(binary), "+sine", "+out=sine.txt", f"+step_ns={SINE_STEP_NS}"], work,
        work / "verilator_sine.log", SIM_TIMEOUT_S)
    sine = read_record(work / "sine.txt")
    try:
        thd_db, fundamental = thd.harmonic_distortion(sine[:, 0], sine[:, 1], THD_FREQ_HZ, THD_HARMONICS)
    except ValueError as error:
        fail(f"sine.txt: {error}")
    run([str(binary), "+ramp", "+out=ramp.txt", f"+code_ns={RAMP_CODE_NS}"], work,
        work / "verilator_ramp.log", SIM_TIMEOUT_S)
    ramp = read_record(work / "ramp.txt")
    try:
        inl, dnl, lsb = linearity.inl_dnl(ramp[:, 0].astype(int), ramp[:, 1])
    except ValueError as error:
        fail(f"ramp.txt: {error}")

    # FIGURES
    print(f"settle_error_pct = {error_pct:.4g}")
    print(f"thd_1k_db = {thd_db:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_lsb = {dnl:.4g}")
    print(f"settle_rise_us = {transistor['rise'] * 1e6:.4g}")
    print(f"settle_fall_us = {transistor['fall'] * 1e6:.4g}")
    print(f"model_settle_us = {max(times['icarus'].values()) * 1e6:.4g}")
    print(f"model_rise_us = {times['icarus']['rise'] * 1e6:.4g}")
    print(f"model_fall_us = {times['icarus']['fall'] * 1e6:.4g}")
    print(f"simulator_gap_uv = {wave_gap * 1e6:.3g}")
    print(f"ac_fit_rms = {errors['ac']:.3g}")
    print(f"sine_vpp = {2 * fundamental:.4g}")
    print(f"ramp_lsb_mv = {lsb * 1e3:.4g}")


if __name__ == "__main__":
    main()
