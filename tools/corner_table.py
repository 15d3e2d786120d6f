#!/usr/bin/env python3
"""Writes the corner table (reStructuredText) from the values.csv of a whole sign-off run."""
import argparse
import json
import math
import sys
from pathlib import Path

from crossings_table import TableError, read_configs, read_values, worst

TYPICAL = "tt"
COLUMNS = ["Row", "Limit", "Least", "Typical", "Greatest", "Unit"]


def read_rows(configs):
    rows = []
    for config in configs:
        for spec in config.get("spec", []):
            if "name" not in spec:
                raise TableError("a [[spec]] row has no name")
            if any(row["name"] == spec["name"] for row in rows):
                raise TableError(f"row {spec['name']} is given twice")
            rows.append(spec)
    if not rows:
        raise TableError("no [[spec]] row")
    return rows


def check_values(values, rows):
    names = {row["name"] for row in rows}
    unknown = sorted({value[0] for value in values} - names)
    if unknown:
        raise TableError(f"no [[spec]] row for {', '.join(unknown)} in the values")
    for row, corner, condition, value, unit, netlist in values:
        if not math.isfinite(value):
            raise TableError(f"row {row} reads {value} at {corner} {condition}".rstrip())


def check_report(path):
    # A run with --only or --early leaves checks out, and its values may not
    # be those of the whole sign-off.
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise TableError(f"{path} has no verdict")
    if report.get("not_run") or report.get("early"):
        left_out = ", ".join(report.get("not_run") or ["early"])
        raise TableError(f"{path} is from a partial run (not run: {left_out})")


# NETLIST OF THE VALUES
# signoff writes schematic, layout, or, for kind models, configured, which is
# whatever the row's [[cell]] names.

def netlist_of(word, row, cells):
    if word == "schematic":
        return "the schematic netlist"
    if word == "layout":
        return "the extracted layout netlist"
    if word != "configured":
        raise TableError(f"row {row['name']} has the unknown netlist {word!r}")
    cell = cells.get(row.get("cell"))
    if cell is None:
        raise TableError(f"row {row['name']} is on a configured netlist, and no [[cell]] gives it")
    if "netlist" in cell:
        return f"the configured netlist {cell['netlist']}"
    if "parasitics" in cell:
        return f"the extracted layout netlist ({cell['parasitics'].upper()} parasitics)"
    if "schematic" in cell:
        return "the schematic netlist"
    raise TableError(f"[[cell]] {cell['name']} gives no netlist")


def netlist_sentence(values, rows, configs):
    cells = {cell.get("name"): cell for config in configs for cell in config.get("cell", [])}
    specs = {row["name"]: row for row in rows}
    groups = {}
    for row, corner, condition, value, unit, netlist in values:
        names = groups.setdefault(netlist_of(netlist, specs[row], cells), [])
        if row not in names:
            names.append(row)
    ordered = sorted(groups.items(), key=lambda item: -len(item[1]))
    text = f"The values are from {ordered[0][0]}"
    for netlist, names in ordered[1:]:
        text += f", except {', '.join(names)} from {netlist}"
    return text + "."


# TABLE

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def table_rows(values, rows):
    limits = {row["name"]: (row.get("min"), row.get("max")) for row in rows}
    least_margin = worst(values, limits)
    body = []
    for row in rows:
        name = row["name"]
        found = [value for value in values if value[0] == name]
        units = {value[4] for value in found} or {row.get("unit", "")}
        if len(units) > 1:
            raise TableError(f"row {name} has the units {', '.join(sorted(units))}")
        if not found:
            body.append([name, limit_text(row), "not run", "not run", "not run", units.pop()])
            continue
        numbers = [value[3] for value in found]
        typical = least_margin.get((name, TYPICAL))
        body.append([name, limit_text(row), f"{min(numbers):.4g}",
                     f"{typical[1]:.4g}" if typical else "not run",
                     f"{max(numbers):.4g}", units.pop()])
    return body


def render(values, rows, configs, source, run):
    body = table_rows(values, rows)
    widths = [max(len(line[i]) for line in [COLUMNS] + body) for i in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    intro = [
        f"Generated by tools/corner_table.py (``make corner-table``) from {source} "
        f"of the whole sign-off run ``{run}``.",
        netlist_sentence(values, rows, configs),
        f"Least and greatest are taken over every corner and condition of a row. "
        f"Typical is the value at {TYPICAL} with the least margin to the limit.",
    ]
    table = [rule, line(COLUMNS), rule] + [line(cells) for cells in body] + [rule]
    return "\n\n".join(intro) + "\n\n" + "\n".join(table) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the whole sign-off run")
    parser.add_argument("--run", required=True, help="the command that made the values")
    parser.add_argument("--config", action="append", required=True,
                        help="TOML file with [[spec]] and [[cell]] entries, repeated for each file")
    parser.add_argument("--report", help="report.json of the same run, which must not be partial")
    parser.add_argument("--output", required=True, help="the .rst file to write")
    args = parser.parse_args()
    try:
        values = read_values(args.values)
        configs = read_configs(args.config)
        rows = read_rows(configs)
        check_values(values, rows)
        if args.report:
            check_report(args.report)
        text = render(values, rows, configs, args.values, args.run)
    except TableError as error:
        sys.exit(f"corner_table: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
