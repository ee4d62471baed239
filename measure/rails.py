"""Rail check of a transient's last point, against a false operating point of res_xhigh_po."""

import argparse
import os
import re

from .bench_io import RecordError, main_guard, read_wrdata, run_folder

# No node of a channel or block deck lies outside these in a true operating
# point (the highest corner supply is 1.98 V), while a false point of the
# res_xhigh_po law puts nodes at tens of volts or more.
RAILS = (-0.5, 2.5)

RECORD = "rails.txt"
RF_NODES = range(1, 25)
RF_NODE = re.compile(r"^(?:v\()?(?P<string>(?:.*\.)?xfeedback)\.r(?P<node>\d+)\)?$")


def node_voltages(path, last=True):
    """Node voltages of a record at its last (or first) row, without branch currents,
    device nodes and the scale."""
    values = read_wrdata(path)
    row = -1 if last else 0
    voltages = {name: float(value[row]) for name, value in values.items()
                if "#" not in name and not name.startswith(("i(", "@")) and name not in ("time", "index")}
    if not voltages:
        raise RecordError(f"{path} holds no node voltages")
    return voltages


def check_voltages(voltages, where):
    """Fail on the node furthest outside RAILS, if any."""
    outside = {name: value for name, value in voltages.items() if not RAILS[0] <= value <= RAILS[1]}
    if outside:
        name = max(outside, key=lambda key: abs(outside[key]))
        raise RecordError(f"{where}: {name} at {outside[name]:.4g} V at the end of the transient, outside "
                          f"{RAILS[0]:g} to {RAILS[1]:g} V, so the run is on a false point of res_xhigh_po")


def rf_strings(names):
    """Node numbers of each Rf string found among `names`, by its path."""
    strings = {}
    for name in names:
        match = RF_NODE.match(name)
        if match:
            strings.setdefault(match.group("string"), set()).add(int(match.group("node")))
    return strings


def check_record(path, strings=1):
    """Check every node of a record at its last row, which must hold the inner
    nodes r1 to r24 of exactly `strings` Rf strings."""
    voltages = node_voltages(path)
    found = rf_strings(voltages)
    if len(found) != strings:
        raise RecordError(f"{path} holds the Rf nodes of {len(found)} strings ({', '.join(sorted(found)) or 'none'}), "
                          f"not {strings}")
    for string, nodes in sorted(found.items()):
        missing = [node for node in RF_NODES if node not in nodes]
        if missing:
            raise RecordError(f"{path} has no {string}.r{missing[0]}")
    check_voltages(voltages, os.path.basename(path))
    return voltages


def main():
    parser = argparse.ArgumentParser(description="Rail check of a bench's rails.txt, as its post script.")
    parser.add_argument("--strings", type=int, default=1, help="Rf strings that the deck simulates")
    arguments = parser.parse_args()
    check_record(os.path.join(run_folder(), RECORD), arguments.strings)


if __name__ == "__main__":
    main_guard(main)
