import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "cells" / "onest.sym"
TOP = ROOT / "cells" / "onest.spice"
USE = ROOT / "tests" / "cases" / "symbol" / "onest_use.sch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


class SymbolError(Exception):
    pass


def subcircuit_pins(path, name="onest"):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            pins = [word.lower() for word in words[2:] if "=" not in word]
            if not pins:
                raise SymbolError(f"{name} has no pins in {path}")
            return pins
    raise SymbolError(f"no .subckt {name} line in {path}")


def netlist_use(folder, symbol_text):
    # xschem finds onest.sym in its working folder, and exits without a netlist
    # when ~/.xschem is missing.
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed")
    if not XSCHEMRC.is_file():
        pytest.fail(f"no xschemrc at {XSCHEMRC}")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    shutil.copy(USE, folder / USE.name)
    if symbol_text is not None:
        (folder / "onest.sym").write_text(symbol_text)
    netlist = folder / "onest_use.spice"
    completed = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(folder), "-N", netlist.name, USE.name],
        cwd=folder, capture_output=True, text=True, timeout=120)
    if completed.returncode != 0:
        raise SymbolError(f"xschem exited with {completed.returncode}: {completed.stdout}{completed.stderr}")
    if not netlist.is_file():
        raise SymbolError("xschem wrote no netlist")
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise SymbolError("xschem did not find the symbol")
    return text


def instance_nets(text):
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    if len(lines) != 1:
        raise SymbolError(f"{len(lines)} instance lines of x1 in the netlist")
    words = lines[0]
    if words[-1] != "onest":
        raise SymbolError(f"x1 is a {words[-1]}, not an onest")
    return words[1:-1]


def check_symbol(folder, symbol_text):
    # Every pin of the test schematic carries a label named as the pin in capitals.
    pins = subcircuit_pins(TOP)
    nets = instance_nets(netlist_use(folder, symbol_text))
    if nets != [pin.upper() for pin in pins]:
        raise SymbolError(f"x1 connects {' '.join(nets)}, and onest takes {' '.join(pins)}")


# THE SYMBOL

def test_pin_order_of_the_top_cell(tmp_path):
    check_symbol(tmp_path, SYMBOL.read_text())


def test_symbol_stands_for_the_spice_top(tmp_path):
    # Without spice_sym_def, xschem writes an empty .subckt onest from a missing onest.sch.
    text = netlist_use(tmp_path, SYMBOL.read_text())
    assert not re.search(r"^\.subckt\s+onest\b", text, re.I | re.M)
    assert "sch_path: " + str(tmp_path / "onest.sch") not in text


# BAD SYMBOLS

def test_swapped_pins_fail(tmp_path):
    lines = SYMBOL.read_text().splitlines(keepends=True)
    first, second = (number for number, line in enumerate(lines) if re.match(r"B 5 .*name=in[pn] ", line))
    lines[first], lines[second] = lines[second], lines[first]
    with pytest.raises(SymbolError, match="x1 connects"):
        check_symbol(tmp_path, "".join(lines))


def test_truncated_symbol_fails(tmp_path):
    text = SYMBOL.read_text()
    with pytest.raises(SymbolError):
        check_symbol(tmp_path, text[:len(text) // 2])


def test_garbled_symbol_fails(tmp_path):
    with pytest.raises(SymbolError):
        check_symbol(tmp_path, "K {type=subcircuit\nB 5 {{{ name=vdd\n")


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(SymbolError):
        check_symbol(tmp_path, None)


def test_missing_top_cell_line_fails(tmp_path):
    spice = tmp_path / "onest.spice"
    spice.write_text("* no subcircuit here\n.subckt onest_cm cb outc\n.ends\n")
    with pytest.raises(SymbolError, match="no .subckt onest"):
        subcircuit_pins(spice)
