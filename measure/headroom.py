"""Operating-point headroom: Vds minus Vdsat of every transistor of the channel.

Run as a command bench (with --schematic, so that device names survive): it
settles the channel at a given photocurrent, solves the operating point from
there, and writes one row a transistor into headroom.txt in the run folder.
The photocurrent is given as in range 0 (0 or 1u) and scaled to the full
scale of the range that signoff asks for.
"""

import os
import re
import sys

from . import operating
from .bench_io import RecordError, main_guard, print_figure, range_index, run_folder

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def subcircuits(text):
    """Instances of each subcircuit: name -> [(instance, master)]."""
    cells = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            master = [word for word in words[1:] if "=" not in word][-1].lower()
            cells[current].append((keyword, master))
    return cells


def transistors(cells, cell, path):
    """Hierarchical paths and kinds of every kit transistor under `cell`."""
    if cell not in cells:
        raise RecordError(f"subcircuit {cell} is not in the netlist")
    found = []
    for instance, master in cells[cell]:
        if FET.match(master):
            found.append((f"m.{path}.{instance}.m{master}", master))
        elif master in cells:
            found.extend(transistors(cells, master, f"{path}.{instance}"))
    return found


def share_of_full_scale(text):
    """A photocurrent in range 0 (1u is full scale) as a share of full scale."""
    try:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    except ValueError:
        raise RecordError(f"{text!r} is not a photocurrent such as 0 or 1u") from None


def main():
    light = f"{share_of_full_scale(sys.argv[1] if len(sys.argv) > 1 else '0'):g}"
    setting = range_index()
    folder = run_folder()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RecordError("SIGNOFF_NETLIST must be set")
    root = os.getcwd()
    bench = os.path.join(root, "bench")
    with open(netlist) as handle:
        text = handle.read()
    with open(os.path.join(root, "spice", "humtia.spice")) as handle:
        text += handle.read()
    devices = transistors(subcircuits(text), "humtia_open", "xchannel.xpins.xdut")
    if not devices:
        raise RecordError("no transistor found under humtia_open")

    title, body, control = operating.split_deck(os.path.join(bench, "headroom.spice"))
    prints = [f"print @{name}[vds] @{name}[vdsat] @{name}[id]" for name, _ in devices]
    deck = operating.write_deck(os.path.join(folder, "headroom.source"), title, body,
                                control[:-2] + prints + control[-2:])
    start = operating.rest_point(deck, folder, "headroom", light, base=bench, range_index=setting)
    output = operating.analyse(deck, folder, "headroom", light, start, {}, base=bench, range_index=setting)

    values = {}
    for line in output.splitlines():
        match = re.match(r"^@(\S+)\[(vds|vdsat|id)\] = (\S+)$", line.strip())
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    rows = []
    for name, master in devices:
        try:
            vds, vdsat, current = (values[(name, key)] for key in ("vds", "vdsat", "id"))
        except KeyError:
            raise RecordError(f"no operating point printed for {name}") from None
        rows.append((abs(vds) - abs(vdsat), abs(vds), abs(vdsat), abs(current), name, master))
    rows.sort()

    with open(os.path.join(folder, "headroom.txt"), "w") as handle:
        handle.write(f"{'margin_mv':>10} {'vds_mv':>8} {'vdsat_mv':>8} {'id_ua':>10}  device\n")
        for margin, vds, vdsat, current, name, _ in rows:
            handle.write(f"{margin*1e3:10.1f} {vds*1e3:8.1f} {vdsat*1e3:8.1f} {current*1e6:10.4f}  {name}\n")
    # devices carrying at least 0.5 uA are the ones that must stay saturated
    conducting = [row for row in rows if row[3] >= 0.5e-6]
    print_figure("conducting_count", len(conducting))
    print_figure("headroom_min_mv", conducting[0][0] * 1e3 if conducting else float("nan"))


if __name__ == "__main__":
    main_guard(main)
