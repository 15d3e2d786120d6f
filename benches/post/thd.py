#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import WrdataError, read_run_table

RESAMPLE_POINTS = 4096
MIN_FUNDAMENTAL_V = 1e-9  # below this the tone is numerical noise
POINTS_PER_HARMONIC = 20  # simulator points per period of the highest harmonic


def fail(message):
    sys.exit(f"thd: {message}")


def harmonic_distortion(time, out, freq, harmonics):
    """THD in dB and the fundamental's amplitude over the last period of a record."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out))):
        raise ValueError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time in the record is not strictly increasing")
    period = 1.0 / freq
    stop = time[-1]
    start = stop - period
    if time[0] > start + 1e-9 * period:
        raise ValueError(f"the record covers {stop - time[0]:.4g} s, less than one period ({period:.4g} s)")
    points = np.count_nonzero(time >= start)
    if points < POINTS_PER_HARMONIC * harmonics:
        raise ValueError(f"the record holds {points} points in the last period, fewer than the "
                         f"{POINTS_PER_HARMONIC * harmonics} needed for {harmonics} harmonics")
    grid = start + period * np.arange(RESAMPLE_POINTS) / RESAMPLE_POINTS
    samples = np.interp(grid, time, out)

    # HARMONIC AMPLITUDES
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / RESAMPLE_POINTS
    fundamental = amplitude[1]
    if not fundamental > MIN_FUNDAMENTAL_V:
        raise ValueError(f"the fundamental at {freq:g} Hz is zero")
    distortion = np.sqrt(np.sum(amplitude[2:harmonics + 1] ** 2))
    if distortion == 0:
        raise ValueError("the harmonics are exactly zero, THD is undefined")
    return 20 * np.log10(distortion / fundamental), fundamental


def main():
    parser = argparse.ArgumentParser(description="THD of v(out) over the last period")
    parser.add_argument("--freq", type=float, default=10e3, help="tone frequency in Hz")
    parser.add_argument("--file", default="thd.txt", help="wrdata file in the run folder")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    args = parser.parse_args()

    if not args.freq > 0:
        fail("--freq must be positive")
    if not 2 <= args.harmonics < RESAMPLE_POINTS // 2:
        fail(f"--harmonics must lie between 2 and {RESAMPLE_POINTS // 2 - 1}")
    try:
        path, names, data = read_run_table(args.file)
    except WrdataError as error:
        fail(str(error))
    if names[0] != "time":
        fail(f"first column of {path} is {names[0]}, not time")
    if "v(out)" not in names:
        fail(f"{path} has no v(out) column")
    time = data[:, 0]
    out = data[:, names.index("v(out)")]
    if np.any(np.diff(time) < 0):
        fail(f"time in {path} is not increasing")

    try:
        thd, fundamental = harmonic_distortion(time, out, args.freq, args.harmonics)
    except ValueError as error:
        fail(f"{path}: {error}")

    print(f"thd_db = {thd:.5g}")
    print(f"fundamental_vpp = {2 * fundamental:.5g}")


if __name__ == "__main__":
    main()
