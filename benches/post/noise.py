#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import WrdataError, read_run_table

SPOTS = {"density_100k_nv": 100e3, "density_3meg_nv": 3e6}
EDGE_TOLERANCE = 1e-6  # relative slack on the band edges, for rounded sweep points


def fail(message):
    sys.exit(f"noise: {message}")


def log_log(points, frequency, density):
    # The sweep is logarithmic, so points between samples are read in log-log.
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def main():
    parser = argparse.ArgumentParser(description="rms output noise over a band from the noise spectrum")
    parser.add_argument("--file", default="noise.txt", help="wrdata file in the run folder")
    parser.add_argument("--low-hz", type=float, default=1.0, help="lower edge of the band")
    parser.add_argument("--high-hz", type=float, default=10e6, help="upper edge of the band")
    args = parser.parse_args()

    if not 0 < args.low_hz < args.high_hz:
        fail("the band needs 0 < --low-hz < --high-hz")
    try:
        path, names, data = read_run_table(args.file)
    except WrdataError as error:
        fail(str(error))
    if names[0] != "frequency":
        fail(f"first column of {path} is {names[0]}, not frequency")
    if "onoise_spectrum" not in names:
        fail(f"{path} has no onoise_spectrum column")
    frequency = data[:, 0]
    density = data[:, names.index("onoise_spectrum")]
    if np.any(np.diff(frequency) <= 0):
        fail(f"frequency in {path} is not strictly increasing")
    if np.any(density <= 0):
        fail(f"{path} holds a noise density that is not positive")
    if (frequency[0] > args.low_hz * (1 + EDGE_TOLERANCE)
            or frequency[-1] < args.high_hz * (1 - EDGE_TOLERANCE)):
        fail(f"{path} spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
             f"short of the band {args.low_hz:.4g} to {args.high_hz:.4g} Hz")
    for spot in SPOTS.values():
        if not frequency[0] <= spot <= frequency[-1]:
            fail(f"{path} does not reach {spot:.4g} Hz")

    # RMS OVER THE BAND
    inside = (frequency > args.low_hz) & (frequency < args.high_hz)
    band = np.concatenate(([args.low_hz], frequency[inside], [args.high_hz]))
    power = np.trapezoid(log_log(band, frequency, density) ** 2, band)
    print(f"noise_mv = {1e3 * np.sqrt(power):.5g}")

    # SPOT DENSITIES
    for name, spot in SPOTS.items():
        print(f"{name} = {1e9 * log_log(spot, frequency, density):.5g}")


if __name__ == "__main__":
    main()
