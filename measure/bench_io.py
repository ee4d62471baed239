"""Reading ngspice wrdata files and printing figures."""

import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name, so it
    comes back as one complex array.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not header:
        raise RecordError(f"{path} has no header line")
    if not rows:
        raise RecordError(f"{path} has no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds nan or inf")
    # two runs appended to one file start their scale again
    if header[0] in ("time", "frequency") and np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: {header[0]} does not rise from row to row")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path="record"):
    if name not in columns:
        raise RecordError(f"{path} has no column {name} (has {', '.join(columns)})")
    return columns[name]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return folder


def range_index():
    """The range that signoff asks for (SIGNOFF_RANGE), 0 when it names none."""
    text = os.environ.get("SIGNOFF_RANGE")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_RANGE is {text!r}, not a number") from None
    if value not in (0, 1, 2):
        raise RecordError(f"SIGNOFF_RANGE is {text}, and the ranges are 0, 1 and 2")
    return int(value)


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise RecordError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post script's main, turning a record error into exit status 1."""
    try:
        function()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
