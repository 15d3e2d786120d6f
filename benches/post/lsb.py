#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

from settle import LEVEL_TOLERANCE, find_edges, settle_edge
from wrdata import WrdataError, read_wrdata


def fail(message):
    sys.exit(f"lsb: {message}")


def main():
    parser = argparse.ArgumentParser(description="settling of v(out) to half an LSB after two steps")
    parser.add_argument("--file", default="lsb.txt", help="wrdata file in the run folder")
    parser.add_argument("--lsb-mv", type=float, default=1.76, help="LSB of the DAC in mV")
    args = parser.parse_args()

    if not args.lsb_mv > 0:
        fail("--lsb-mv must be positive")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")

    path = os.path.join(run_dir, args.file)
    try:
        names, data = read_wrdata(path)
    except WrdataError as error:
        fail(str(error))
    for name in ("time", "v(out)", "v(in1)"):
        if name not in names:
            fail(f"{path} has no {name} column")
    time = data[:, names.index("time")]
    out = data[:, names.index("v(out)")]
    source = data[:, names.index("v(in1)")]
    if np.any(np.diff(time) <= 0):
        fail(f"time in {path} is not strictly increasing")

    edges, step = find_edges(time, source)
    if len(edges) != 2:
        fail(f"found {len(edges)} input edges in {path}, expected exactly 2")

    # SETTLING PER EDGE
    # Windows as in settle.py: each ends where the input starts its next ramp.
    band = 0.5e-3 * args.lsb_mv
    results = {}
    for number, (crossing, _, level, input_rising) in enumerate(edges):
        if number + 1 < len(edges):
            next_index = edges[number + 1][1]
            held = np.flatnonzero(np.abs(source[:next_index + 1] - level) <= LEVEL_TOLERANCE * step)
            stop = time[held[-1]] if held.size else crossing
        else:
            stop = time[-1]
        if stop <= crossing:
            fail(f"input does not settle after the edge at {crossing:.6g} s")
        seconds, rising = settle_edge(time, out, crossing, stop, band)
        if rising == input_rising:
            fail(f"output follows the input edge at {crossing:.6g} s, the buffer must invert")
        results["rise" if rising else "fall"] = seconds * 1e6
    if len(results) != 2:
        fail("both edges move the output the same way")

    print(f"lsb_settle_rise_us = {results['rise']:.5g}")
    print(f"lsb_settle_fall_us = {results['fall']:.5g}")
    print(f"lsb_settle_us = {max(results.values()):.5g}")


if __name__ == "__main__":
    main()
