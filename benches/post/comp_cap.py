#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import sys

MIM_CELLS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
KIT_PREFIX = "sky130_fd_pr__"
MULTIPLIERS = ("m", "mult", "mf")

# Nominal MIM density, sw_cap_mim_ca = 2e-15 F/um^2 in the kit's parameters_cap_nom.spice.
# The kit model also widens W and L by sw_cap_mim_dw, which is left out, so the
# figure is the drawn area times the density.
MIM_FF_PER_UM2 = 2.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?")


class NetlistError(Exception):
    pass


def plain_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{what} = {text} is not a plain number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{what} = {text} is not a plain number")
    return value


def spice_number(text, what):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{what} = {text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def include_path(line, source, where):
    fields = shlex.split(line, posix=True)
    if len(fields) != 2:
        raise NetlistError(f"{where}: cannot read the file name in '{line}'")
    path = os.path.expanduser(os.path.expandvars(fields[1]))
    return os.path.join(os.path.dirname(source), path)


def read_text(path, where):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{where}: cannot read {path}: {error}") from None


def logical_lines(path, where="netlist", open_files=()):
    # Returns [where, line] pairs with .include files read in place.
    if os.path.realpath(path) in open_files:
        raise NetlistError(f"{where}: {path} includes itself")
    open_files = (*open_files, os.path.realpath(path))
    lines, own = [], None
    for number, raw in enumerate(read_text(path, where).splitlines(), start=1):
        here = f"{path}:{number}"
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if own is None:
                raise NetlistError(f"{here}: continuation with nothing to continue")
            own[1] += " " + line[1:]
        elif line.split()[0].lower() in (".include", ".inc"):
            lines.extend(logical_lines(include_path(line, path, here), here, open_files))
            own = None
        else:
            own = [here, line]
            lines.append(own)
    return lines


def normalise(line):
    # Brace and quote expressions may hold spaces, so join them before splitting.
    line = line.lower()
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    return re.sub(r"\s*=\s*", "=", line)


def split_card(line):
    positional, params = [], {}
    for token in line.split():
        if token == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"bad parameter {token}")
            params[key] = value
        else:
            positional.append(token)
    return positional, params


def multiplier(params, where):
    values = {plain_number(params[key], f"{where} {key}") for key in MULTIPLIERS if key in params}
    if len(values) > 1:
        raise NetlistError(f"{where} has disagreeing multipliers {sorted(values)}")
    return values.pop() if values else 1.0


def read_cells(path):
    cells, stack, in_control = {}, [], False
    for where, raw in logical_lines(path):
        line = normalise(raw)
        keyword = line.split()[0]
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if fields[1] in cells:
                raise NetlistError(f"{where}: subcircuit {fields[1]} is defined twice")
            cells[fields[1]] = []
            stack.append(fields[1])
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"{where}: .ends without .subckt")
            stack.pop()
        elif keyword.startswith("."):
            continue
        elif stack:
            if not keyword[0].isalpha():
                raise NetlistError(f"{where}: cannot parse '{raw}'")
            cells[stack[-1]].append((where, line))
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return cells


def mim_terminals(cells, name):
    pairs = set()
    for where, line in cells[name]:
        positional, _ = split_card(line)
        if positional[0][0] == "x" and len(positional) == 4 and positional[-1] in MIM_CELLS:
            pairs.add(frozenset(positional[1:3]))
    return pairs


def cell_capacitance(name, cells, done, open_cells):
    # Returns (MIM fF, plain F, plain F across a MIM) for one instance of the cell.
    # A plain capacitor between the two terminals of a MIM in the same cell, such
    # as the extracted plate-to-plate coupling, acts as part of that capacitor.
    if name in done:
        return done[name]
    if name in open_cells:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    open_cells.add(name)
    mim_ff, plain_f, parallel_f = 0.0, 0.0, 0.0
    pairs = mim_terminals(cells, name)

    for where, line in cells[name]:
        where = f"{where} ({name})"
        positional, params = split_card(line)
        kind = positional[0][0]

        # PLAIN CAPACITORS
        if kind == "c":
            if len(positional) != 4:
                raise NetlistError(f"{where}: expected 'C name n1 n2 value', got '{line}'")
            value = spice_number(positional[3], f"{where} value") * multiplier(params, where)
            plain_f += value
            if frozenset(positional[1:3]) in pairs:
                parallel_f += value

        # SUBCIRCUIT INSTANCES
        elif kind == "x":
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance without a subcircuit name")
            child = positional[-1]
            if child in MIM_CELLS:
                for key in ("w", "l"):
                    if key not in params:
                        raise NetlistError(f"{where}: MIM capacitor without {key.upper()}")
                width = plain_number(params["w"], f"{where} W")
                length = plain_number(params["l"], f"{where} L")
                mim_ff += width * length * MIM_FF_PER_UM2 * multiplier(params, where)
            elif child.startswith(KIT_PREFIX) and "cap_" in child:
                raise NetlistError(f"{where}: kit capacitor {child} cannot be sized here")
            elif child in cells:
                child_mim, child_plain, child_parallel = cell_capacitance(child, cells, done, open_cells)
                count = multiplier(params, where)
                mim_ff += child_mim * count
                plain_f += child_plain * count
                parallel_f += child_parallel * count
            elif not child.startswith(KIT_PREFIX):
                raise NetlistError(f"{where}: subcircuit {child} is not defined")

    open_cells.discard(name)
    done[name] = (mim_ff, plain_f, parallel_f)
    return done[name]


def main():
    parser = argparse.ArgumentParser(description="sum the capacitors under a top cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist, SIGNOFF_NETLIST by default")
    parser.add_argument("--top", default="onest", help="top cell name")
    args = parser.parse_args()

    if not args.netlist:
        sys.exit("comp_cap: no netlist, set SIGNOFF_NETLIST or pass --netlist")
    try:
        cells = read_cells(args.netlist)
        top = args.top.lower()
        if top not in cells:
            raise NetlistError(f"top cell {args.top} is not defined")
        mim_ff, plain_f, parallel_f = cell_capacitance(top, cells, {}, set())
    except NetlistError as error:
        sys.exit(f"comp_cap: {error}")

    # The total is the compensation: the MIM capacitors and what lies across
    # them. Wiring capacitance to other nets is printed apart and not counted.
    mim_pf = mim_ff * 1e-3
    plain_pf = plain_f * 1e12
    parallel_pf = parallel_f * 1e12
    if mim_pf + plain_pf <= 0:
        sys.exit(f"comp_cap: no capacitance found under {args.top}")
    print(f"mim_pf = {mim_pf:.5g}")
    print(f"plain_pf = {plain_pf:.5g}")
    print(f"parallel_pf = {parallel_pf:.5g}")
    print(f"total_pf = {mim_pf + parallel_pf:.5g}")


if __name__ == "__main__":
    main()
