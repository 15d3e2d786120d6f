#!/usr/bin/env python3
import argparse

import settle


def main():
    parser = argparse.ArgumentParser(description="settling of v(out) to half an LSB after two steps")
    parser.add_argument("--file", default="lsb.txt", help="wrdata file in the run folder")
    parser.add_argument("--lsb-mv", type=float, default=1.76, help="LSB of the DAC in mV")
    args = parser.parse_args()

    settle.PREFIX[0] = "lsb"
    if not args.lsb_mv > 0:
        settle.fail("--lsb-mv must be positive")
    path, names, data = settle.read_step(args.file)
    time, out, source = (data[:, names.index(name)] for name in ("time", "v(out)", "v(in1)"))
    results = settle.settle_both(time, out, source, 0.5e-3 * args.lsb_mv, path)

    print(f"lsb_settle_rise_us = {results['rise'] * 1e6:.5g}")
    print(f"lsb_settle_fall_us = {results['fall'] * 1e6:.5g}")
    print(f"lsb_settle_us = {max(results.values()) * 1e6:.5g}")


if __name__ == "__main__":
    main()
