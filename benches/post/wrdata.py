"""Reading the tables that ngspice's wrdata writes with wr_vecnames set."""
import os

import numpy as np


class WrdataError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WrdataError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if any(is_number(name) for name in names):
        raise WrdataError(f"{path} has no header line")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not np.all(np.isfinite(values)):
            raise WrdataError(f"{path} line {number} is not a row of {len(names)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise WrdataError(f"{path} holds fewer than two rows")
    return names, np.array(rows)


def read_run_table(file):
    """The named wrdata file in the signoff run folder, as (path, names, data)."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise WrdataError("SIGNOFF_DIR is not set")
    path = os.path.join(run_dir, file)
    names, data = read_wrdata(path)
    return path, names, data
