"""Operating-point headroom: Vds minus Vdsat of every transistor of the channel.

Run as a command bench: it writes a deck around the cells that signoff
hands over, solves the operating point at a given photocurrent, and prints
one row a transistor into headroom.txt in the run folder.
"""

import os
import re
import subprocess
import sys

from .records import RecordError, main_guard, print_figure, run_folder

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
TOP = """* headroom operating point
.include {header}
.include {netlist}
.include {top}
.include {fixtures}
Vdd vdd 0 {{vdd}}
Xref vref reference
Ren vdd en 1k
Xpd pd photodiode
Iph pd 0 {light}
Xdut vdd 0 en vref pd out humtia
Xload out adc_load
.control
.options num_threads=1
op
{prints}
.endc
.end
"""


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


def main():
    light = sys.argv[1] if len(sys.argv) > 1 else "0"
    folder = run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = os.getcwd()
    top_path = os.path.join(root, "spice", "humtia.spice")
    with open(netlist) as handle:
        text = handle.read()
    with open(top_path) as handle:
        text += handle.read()
    devices = transistors(subcircuits(text), "humtia", "xdut")
    if not devices:
        raise RecordError("no transistor found under humtia")

    prints = "\n".join(f"print @{name}[vds] @{name}[vdsat] @{name}[id]" for name, _ in devices)
    deck = os.path.join(folder, "headroom.sp")
    with open(deck, "w") as handle:
        handle.write(TOP.format(header=header, netlist=netlist, top=top_path,
                                fixtures=os.path.join(root, "bench", "fixtures.spice"),
                                light=light, prints=prints))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "headroom.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RecordError("ngspice failed, see headroom.log")

    values = {}
    for line in result.stdout.splitlines():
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
