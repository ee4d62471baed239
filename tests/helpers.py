"""Shared pieces of the measurement tests."""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_record(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def good_rails(folder):
    """A rails.txt with every node of one channel inside the rails, for a post that checks it first."""
    shutil.copy(os.path.join(ROOT, "tests", "cases", "rails_run", "rails.txt"), folder)


def run_post(module, folder, *arguments, temperature="27", timeout=60, setting=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    environment.pop("SIGNOFF_RANGE", None)
    if setting is not None:
        environment["SIGNOFF_RANGE"] = setting
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=timeout)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
