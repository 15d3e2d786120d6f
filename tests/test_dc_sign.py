"""DC signs from o1 to out with the loop open (design review, finding 1)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
DECK = ROOT / "tests" / "benches" / "dc_sign.sp"


def run_deck(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no SKY130 model library at {library}"
    assert (NETLIST / "onest_second.spice").is_file(), "run `make netlist` first"

    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} tt\n.param vdd=1.8\n")
    deck = tmp_path / "dc_sign.sp"
    deck.write_text(DECK.read_text().replace("HEADER", str(header)).replace("NETLIST", str(NETLIST)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def parse(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def deltas(tmp_path_factory):
    values = parse(run_deck(tmp_path_factory.mktemp("dc_sign")))
    names = {
        "o2": "o2_delta",
        "gn": "gn_delta",
        "mp": "mp_delta",
        "mn": "mn_delta",
        "out": "out_delta",
    }
    missing = [key for key, name in names.items() if name not in values]
    assert not missing, f"ngspice printed no value for {missing}"
    assert 0.3 < values["o1_v"] < 1.2, "o1 at the balance point is out of range"
    return {key: values[name] for key, name in names.items()}


def test_o2_rises_with_o1(deltas):
    assert deltas["o2"] > 1e-3


def test_gn_rises_with_o1(deltas):
    assert deltas["gn"] > 1e-3


def test_pmos_output_current_falls(deltas):
    assert deltas["mp"] < -1e-7


def test_nmos_output_current_rises(deltas):
    assert deltas["mn"] > 1e-7


def test_out_falls(deltas):
    assert deltas["out"] < -1e-3
