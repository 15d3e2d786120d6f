import os
import subprocess
import sys
from pathlib import Path

import pytest

from figures import results

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "comp_cap.py"
CASES = ROOT / "tests" / "cases" / "comp_cap"
FIXTURES = ROOT / "tests" / "fixtures"


def run(netlist, *args, cwd=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=env, cwd=cwd,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_onest_as_signoff_writes_it(tmp_path):
    # Cm 21 x 21 um and Cz 12.8 x 12.8 um at 2 fF/um^2
    values = results(run(FIXTURES / "onest_cells.spice", cwd=tmp_path))
    assert values["mim_pf"] == pytest.approx(0.882 + 0.32768, rel=1e-4)
    assert values["plain_pf"] == 0
    assert values["total_pf"] == pytest.approx(1.20968, rel=1e-4)


def test_counts_multiply_through_levels(tmp_path):
    # Four units of 200 fF MIM with 50 fF across each, Cm of 400 fF, and 2 x 150 fF of
    # wire load to ground, which is printed but not counted. The spare cell and
    # everything outside the top cell stay out.
    values = results(run(CASES / "hierarchy.spice", cwd=tmp_path))
    assert values["mim_pf"] == pytest.approx(1.2, rel=1e-4)
    assert values["plain_pf"] == pytest.approx(0.5, rel=1e-4)
    assert values["parallel_pf"] == pytest.approx(0.2, rel=1e-4)
    assert values["total_pf"] == pytest.approx(1.4, rel=1e-4)


def test_extracted_coupling_across_a_mim_counts(tmp_path):
    # Flat like an extraction: 24 fF across Cm written in both node orders, 45 fF
    # across Cz, and 60 fF from out to vdd, which is wiring.
    netlist = tmp_path / "flat.spice"
    netlist.write_text(
        ".subckt onest vdd vss out cb rz\n"
        "XCM cb out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n"
        "XCZ rz vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1\n"
        "C1 out cb 12f\nC2 cb out 12f\nC3 vdd rz 45f\nC4 out vdd 60f\n.ends\n")
    values = results(run(netlist, cwd=tmp_path))
    assert values["mim_pf"] == pytest.approx(0.6, rel=1e-4)
    assert values["parallel_pf"] == pytest.approx(0.069, rel=1e-4)
    assert values["plain_pf"] == pytest.approx(0.129, rel=1e-4)
    assert values["total_pf"] == pytest.approx(0.669, rel=1e-4)


def test_included_leaf_counts(tmp_path):
    values = results(run(CASES / "include_top.spice", cwd=tmp_path))
    assert values["total_pf"] == pytest.approx(1.20968, rel=1e-4)


def test_top_option(tmp_path):
    values = results(run(None, "--netlist", str(CASES / "hierarchy.spice"), "--top", "pair",
                         cwd=tmp_path))
    assert values["mim_pf"] == pytest.approx(0.8, rel=1e-4)
    assert values["plain_pf"] == pytest.approx(0.2, rel=1e-4)
    assert values["total_pf"] == pytest.approx(1.0, rel=1e-4)


# BAD INPUTS

@pytest.mark.parametrize("case, message", [
    ("bad_expression.spice", "not a plain number"),
    ("bad_missing_cell.spice", "onest_rzcz is not defined"),
    ("bad_include.spice", "absent_leaf.spice"),
    ("bad_multipliers.spice", "disagreeing multipliers"),
    ("bad_kit_cap.spice", "cap_vpp"),
    ("bad_c_line.spice", "cmodel is not a number"),
    ("bad_no_top.spice", "top cell onest is not defined"),
    ("bad_no_caps.spice", "no capacitance"),
    ("bad_unclosed.spice", "has no .ends"),
])
def test_unreadable_netlist_fails(tmp_path, case, message):
    completed = run(CASES / case, cwd=tmp_path)
    assert completed.returncode != 0 and message in completed.stderr
    assert "total_pf" not in completed.stdout


def test_missing_netlist_fails(tmp_path):
    completed = run(tmp_path / "cells.spice", cwd=tmp_path)
    assert completed.returncode != 0 and "cells.spice" in completed.stderr
    assert completed.stdout == ""


def test_unset_netlist_fails(tmp_path):
    completed = run(None, cwd=tmp_path)
    assert completed.returncode != 0 and "SIGNOFF_NETLIST" in completed.stderr
    assert completed.stdout == ""
