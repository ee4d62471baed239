"""Capacitance that the macro's straps add to each net between the blocks.

The whole macro's extracted netlist is set against the four blocks' own
extractions: each net of the top is the blocks' ports that it joins, and
what the macro holds beyond their sum is the straps' share, to ground and to
the other nets of the top.

    python3 -m measure.straps build/extracted/humtia.spice build/extracted
"""

import os
import re
import sys
from collections import defaultdict

from .bench_io import RecordError, main_guard

TOP = "humtia"
VALUE = re.compile(r"^([0-9.eE+-]+)([fpn]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise RecordError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_netlist(path):
    """Subcircuit ports, instance lines and capacitors of one extracted or schematic netlist."""
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing")
    cells, instances, capacitors, current = {}, defaultdict(list), defaultdict(float), None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = words[2:]
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("c") and len(words) >= 4:
                a, b = sorted(words[1:3])
                if a != b:
                    capacitors[(current, a, b)] += farads(words[3])
            elif current and keyword.startswith("x"):
                instances[current].append((words[0].lower(), words[-1], words[1:-1]))
    return cells, instances, capacitors


def strap_capacitance(macro, blocks, schematic):
    """Per net of the top: its added capacitance in all, and to each other net of the top, in farads."""
    _, top_instances, _ = read_netlist(schematic)
    macro_cells, _, macro_caps = read_netlist(macro)
    if TOP not in macro_cells:
        raise RecordError(f"{macro} holds no subcircuit {TOP}")
    placed = [entry for entry in top_instances.get(TOP, [])]
    if not placed:
        raise RecordError(f"{schematic} places no block in {TOP}")

    # each block's ports as nets of the top
    block_caps = defaultdict(float)
    top_nets = set()
    for instance, cell, nets in placed:
        cells, _, caps = read_netlist(os.path.join(blocks, f"{cell}.spice"))
        if cell not in cells:
            raise RecordError(f"the extraction of {cell} holds no subcircuit {cell}")
        ports = cells[cell]
        if len(ports) != len(nets):
            raise RecordError(f"{instance} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        top_nets.update(nets)
        prefix = instance + "_"
        for (_, a, b), value in caps.items():
            a, b = (mapping.get(name, prefix + name) for name in (a, b))
            if a != b:
                block_caps[tuple(sorted((a, b)))] += value

    macro_pairs = defaultdict(float)
    for (_, a, b), value in macro_caps.items():
        macro_pairs[(a, b)] += value

    total = {net: 0.0 for net in top_nets}
    coupling = defaultdict(float)
    for pair in set(macro_pairs) | set(block_caps):
        added = macro_pairs.get(pair, 0.0) - block_caps.get(pair, 0.0)
        for net, other in (pair, pair[::-1]):
            if net in total:
                total[net] += added
                if other in top_nets:
                    coupling[(net, other)] += added
    return total, coupling


def main():
    if len(sys.argv) != 3:
        raise RecordError("give the macro's extracted netlist and the folder of the blocks' extractions")
    schematic = os.path.join(os.getcwd(), "spice", "humtia.spice")
    total, coupling = strap_capacitance(sys.argv[1], sys.argv[2], schematic)
    print("| Net | Added by the straps (fF) | Largest share to another net of the top |")
    print("|---|---|---|")
    for net in sorted(total, key=lambda name: -total[name]):
        shares = sorted(((value, other) for (name, other), value in coupling.items() if name == net), reverse=True)
        largest = f"{shares[0][1]}, {shares[0][0] * 1e15:.1f} fF" if shares else ""
        print(f"| {net} | {total[net] * 1e15:.1f} | {largest} |")


if __name__ == "__main__":
    main_guard(main)
