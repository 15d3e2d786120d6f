"""Running a post script and reading the figures it prints."""
import os
import subprocess
import sys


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
