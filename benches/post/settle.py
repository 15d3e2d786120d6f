#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import WrdataError, read_run_table

TAIL_FRACTION = 0.02  # share of each window averaged for the final value
LEVEL_TOLERANCE = 0.01  # share of the input step that still counts as settled input


PREFIX = ["settle"]


def fail(message):
    sys.exit(f"{PREFIX[0]}: {message}")


def find_edges(time, source):
    low, high = source.min(), source.max()
    middle = (low + high) / 2
    above = source > middle
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - source[index]) / (source[index + 1] - source[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        edges.append((crossing, index, high if above[index + 1] else low, above[index + 1]))
    return edges, high - low


def settle_edge(time, out, start, stop, band):
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_out = np.interp(window_time, time, out)

    # FINAL VALUE
    tail_start = stop - TAIL_FRACTION * (stop - start)
    tail_time = np.concatenate(([tail_start], window_time[window_time > tail_start]))
    tail_out = np.interp(tail_time, time, out)
    area = np.sum(0.5 * (tail_out[1:] + tail_out[:-1]) * np.diff(tail_time))
    final = area / (tail_time[-1] - tail_time[0])

    # LAST BAND EXIT
    deviation = np.abs(window_out - final)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        fail(f"output does not leave the band after the input edge at {start:.6g} s")
    last = outside[-1]
    if last == deviation.size - 1:
        fail(f"output is still outside the band at {stop:.6g} s, the end of the window "
             f"that starts at {start:.6g} s")
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    settled = window_time[last] + fraction * (window_time[last + 1] - window_time[last])

    # The final value is only trusted once the output has held it for as long
    # as it took to get there, because a slow tail also passes the band test
    # against its own average over the last few per cent of the window.
    if settled - start > stop - settled:
        fail(f"output last leaves the band {(settled - start) * 1e6:.4g} us after the edge "
             f"at {start:.6g} s, past the middle of its {(stop - start) * 1e6:.4g} us window")
    rising = final > window_out[0]
    return settled - start, rising


def read_step(file):
    """The wrdata table of a step bench in the run folder, checked."""
    try:
        path, names, data = read_run_table(file)
    except WrdataError as error:
        fail(str(error))
    for name in ("time", "v(out)", "v(in1)"):
        if name not in names:
            fail(f"{path} has no {name} column")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        fail(f"time in {path} is not strictly increasing")
    return path, names, data


def settle_both(time, out, source, band, path):
    """Settling time in seconds after each of the two input edges, by output sense."""
    edges, step = find_edges(time, source)
    if len(edges) != 2:
        fail(f"found {len(edges)} input edges in {path}, expected exactly 2")

    # SETTLING PER EDGE
    # Each window is cut where the input starts its next ramp, not at the next
    # midpoint, because the output already moves during the first half of that ramp.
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
        results["rise" if rising else "fall"] = seconds
    if len(results) != 2:
        fail("both edges move the output the same way")
    return results


def least_current(columns):
    # Each column is turned to its usual direction first, so a current that
    # reverses between two samples reads negative instead of a small magnitude.
    usual = np.sign(np.median(columns, axis=0))
    return (columns * usual).min()


def main():
    parser = argparse.ArgumentParser(description="settling time of v(out) after two input steps")
    parser.add_argument("--file", default="settle.txt", help="wrdata file in the run folder")
    parser.add_argument("--band-mv", type=float, default=1.0, help="settling band in mV")
    args = parser.parse_args()

    if not args.band_mv > 0:
        fail("--band-mv must be positive")
    path, names, data = read_step(args.file)
    time, out, source = (data[:, names.index(name)] for name in ("time", "v(out)", "v(in1)"))
    results = settle_both(time, out, source, args.band_mv * 1e-3, path)
    results = {f"settle_{edge}_us": seconds * 1e6 for edge, seconds in results.items()}

    print(f"settle_rise_us = {results['settle_rise_us']:.5g}")
    print(f"settle_fall_us = {results['settle_fall_us']:.5g}")
    print(f"settle_us = {max(results.values()):.5g}")

    # DEVICE CURRENTS
    branches = [index for index, name in enumerate(names) if name.startswith("i_cas_")]
    outputs = [index for index, name in enumerate(names) if name in ("i_mp", "i_mn")]
    if branches:
        print(f"branch_min_ua = {least_current(data[:, branches]) * 1e6:.5g}")
    if outputs:
        print(f"output_min_ua = {least_current(data[:, outputs]) * 1e6:.5g}")


if __name__ == "__main__":
    main()
