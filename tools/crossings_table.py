#!/usr/bin/env python3
"""Writes the crossings table (reStructuredText) from a signoff values.csv."""
import argparse
import csv
import sys
import tomllib

MAIN_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise TableError(f"{path} has no row,where,value,unit,netlist columns")
    values = []
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        corner, _, condition = row["where"].replace(",", " ").partition(" ")
        values.append((row["row"], corner, condition, value, row["unit"], row["netlist"]))
    return values


def worst(values, limits):
    """Least margin of each row and corner, as (value, condition)."""
    table = {}
    for row, corner, condition, value, unit, netlist in values:
        if row not in limits:
            continue
        low, high = limits[row]
        margin = min(value - low if low is not None else float("inf"),
                     high - value if high is not None else float("inf"))
        key = (row, corner)
        if key not in table or margin < table[key][0]:
            table[key] = (margin, value, condition, unit, netlist)
    return table


def read_configs(paths):
    configs = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                configs.append(tomllib.load(handle))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
    return configs


def read_limits(paths):
    limits = {}
    for config in read_configs(paths):
        for spec in config.get("spec", []):
            if spec.get("stretch"):
                continue
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    if not limits:
        raise TableError("no [[spec]] row with a limit")
    return limits


def render(table, run):
    corners = sorted({corner for _, corner in table if corner not in MAIN_CORNERS})
    if not corners:
        raise TableError("no crossing corner in the values")
    rows = sorted({row for row, _ in table})
    header = ["Row"] + corners
    body = []
    for row in rows:
        cells = [row]
        for corner in corners:
            if (row, corner) not in table:
                cells.append("not run")
                continue
            margin, value, condition, unit, netlist = table[(row, corner)]
            mark = "" if margin >= 0 else " (missed)"
            cells.append(f"{value:.4g} {unit}{mark}")
        body.append(cells)
    widths = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)) for line in body]
    lines.append(rule)
    netlists = sorted({entry[4] for entry in table.values()})
    intro = (f"Written by tools/crossings_table.py from the values of {run} "
             f"(netlist: {', '.join(netlists)}). Each cell is the value with the least margin "
             "over the row's loads and output levels at that corner.")
    return intro + "\n\n" + "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the crossings run")
    parser.add_argument("--run", required=True, help="the command that made the values")
    parser.add_argument("--limits", action="append", required=True,
                        help="TOML file with [[spec]] rows, repeated for each file")
    args = parser.parse_args()
    try:
        table = worst(read_values(args.values), read_limits(args.limits))
        sys.stdout.write(render(table, args.run))
    except TableError as error:
        sys.exit(f"crossings_table: {error}")


if __name__ == "__main__":
    main()
