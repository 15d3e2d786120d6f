"""Running a post script, reading the figures it prints, and writing its input tables."""
import os
import subprocess
import sys

import numpy as np


def run_post(script, run_dir, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(script), *args], env=env,
                          capture_output=True, text=True)


def results(completed):
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert len(values) == len(lines)
    return {name: float(value) for name, value in values.items()}


def write_wrdata(path, columns):
    """A table as ngspice's wrdata writes it with wr_vecnames, from named columns."""
    rows = np.column_stack(list(columns.values()))
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def run_folder(case, target):
    """A copy of a case folder as a run folder: a case keeps each log as NAME.log.txt,
    so that the tree holds no file that looks like a run's output."""
    for source in case.rglob("*"):
        if source.is_dir():
            continue
        name = source.name[:-len(".txt")] if source.name.endswith(".log.txt") else source.name
        destination = target / source.relative_to(case).parent / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        destination.write_bytes(source.read_bytes())
    return target
