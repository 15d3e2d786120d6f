import subprocess
import sys
from pathlib import Path

from figures import run_folder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_records"
TOOL = ROOT / "tools" / "model_records.py"


def records(run):
    return subprocess.run([sys.executable, str(TOOL), str(run), "--command", "a run"],
                          capture_output=True, text=True)


def row(text, corner):
    return next(line.split() for line in text.splitlines() if line.startswith(corner + " "))


# KNOWN ANSWERS

def test_figures_land_in_their_columns(tmp_path):
    result = records(run_folder(CASES / "good", tmp_path))
    assert result.returncode == 0, result.stderr
    cells = row(result.stdout, "tt")
    assert cells == ["tt", "0.7134", "0.9314", "0.7295", "0.8028", "13.8", "-100", "0.00254", "0.0001809"]


def test_failed_and_missing_corners_are_listed(tmp_path):
    result = records(run_folder(CASES / "good", tmp_path))
    assert "ss_cold  failed: model: fit: the load sweep has no point" in result.stdout
    assert row(result.stdout, "ff_hot")[:3] == ["ff_hot", "not", "run"]
    assert "``a run``" in result.stdout


# BAD INPUT

def test_garbled_figure_fails(tmp_path):
    result = records(run_folder(CASES / "garbled", tmp_path))
    assert result.returncode != 0
    assert "13.8x is not a number" in result.stderr


def test_missing_run_fails(tmp_path):
    assert records(tmp_path / "absent").returncode != 0
    assert records(tmp_path).returncode != 0
