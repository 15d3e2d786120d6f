#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from wrdata import WrdataError, read_run_table

EDGES = (("rise", 1e-6, 1), ("fall", 6e-6, -1))  # source steps of step.sp, output direction
STOP = 11e-6  # end of the transient
LEAD = 10e-9  # levels are read this long before the next edge
WINDOW = 0.5e-6  # where the inner pole pair rings
FLOOR = 1e-3  # share of the step


def fail(message):
    sys.exit(f"damping: {message}")


def from_overshoot(overshoot):
    if overshoot < FLOOR:
        return 1.0
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def from_decay(ratio):
    log = math.log(ratio)
    return -log / math.sqrt(4 * math.pi ** 2 + log ** 2)


def turning_points(deviation):
    # A peak or trough only counts once the output has come back from it by more
    # than the floor, so that sampling noise is not taken for a turn. The window
    # start is dropped, because the output can first move the wrong way by feedthrough.
    points = []
    high = low = 0
    heading = 0
    for index, value in enumerate(deviation):
        if value > deviation[high]:
            high = index
        if value < deviation[low]:
            low = index
        if heading >= 0 and deviation[high] - value > FLOOR:
            points.append((high, 1))
            heading, low = -1, index
        elif heading <= 0 and value - deviation[low] > FLOOR:
            points.append((low, -1))
            heading, high = 1, index
    return [(index, kind) for index, kind in points if index > 0]


# An edge reads the lower of the damping from its overshoot and, once two whole
# periods are in the window, from the decay of the peak-to-peak swing over one
# period. A slow approach from below has no second peak, so it is not a ring.
def edge_damping(deviation):
    damping = from_overshoot(deviation.max())
    points = turning_points(deviation)
    kinds = [kind for _, kind in points]
    if 1 in kinds:
        ring = [index for index, _ in points[kinds.index(1):]]
        if len(ring) >= 4:
            first = deviation[ring[0]] - deviation[ring[1]]
            second = deviation[ring[2]] - deviation[ring[3]]
            damping = min(damping, from_decay(second / first))
    return damping


def main():
    parser = argparse.ArgumentParser(description="damping of v(out) after the two edges of the 10 mV step")
    parser.add_argument("--file", default="step.txt", help="wrdata file in the run folder")
    args = parser.parse_args()

    try:
        path, names, data = read_run_table(args.file)
    except WrdataError as error:
        fail(str(error))
    for name in ("time", "v(out)"):
        if name not in names:
            fail(f"{path} has no {name} column")
    time = data[:, names.index("time")]
    out = data[:, names.index("v(out)")]
    if np.any(np.diff(time) <= 0):
        fail(f"time in {path} is not strictly increasing")
    first_edge = EDGES[0][1]
    if time[0] > first_edge - LEAD or time[-1] < STOP - LEAD:
        fail(f"{path} covers {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
             f"short of {(first_edge - LEAD) * 1e6:.4g} to {(STOP - LEAD) * 1e6:.4g} us")

    # LEVELS
    starts = [start for _, start, _ in EDGES]
    levels = np.interp(np.array(starts + [STOP]) - LEAD, time, out)

    # DAMPING PER EDGE
    # The deviation is turned by the direction the edge must take, not by the
    # measured step, because a growing ring can put the final value anywhere.
    results = {}
    for number, (edge, start, direction) in enumerate(EDGES):
        before, after = levels[number], levels[number + 1]
        if after == before:
            fail(f"output does not move after the edge at {start * 1e6:.4g} us")
        stop = start + WINDOW
        inside = (time > start) & (time < stop)
        window_time = np.concatenate(([start], time[inside], [stop]))
        deviation = direction * (np.interp(window_time, time, out) - after) / abs(after - before)
        results[edge] = edge_damping(deviation)

    print(f"damping_rise = {results['rise']:.5g}")
    print(f"damping_fall = {results['fall']:.5g}")
    print(f"damping = {min(results.values()):.5g}")


if __name__ == "__main__":
    main()
