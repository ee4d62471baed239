"""Operating points from a settled transient, for the AC and noise benches.

Each analysis deck is first run as a transient from rest of the same
netlist (Benches, section res_xhigh_po), and its final node voltages become
the .nodeset start of the analysis, which must then stay at that point.

An analysis deck is a plain deck whose netlist uses one parameter for its
input ({light} for the photocurrent, unless another name is given) and a
supply written as DC {vdd} PWL(...). Its control block
starts with op and writes the operating point to operating.txt.

A channel deck also takes {range}. signoff's header sets it before the
deck's own default, and ngspice keeps the last .param of a name, so the
range is written again after the netlist.
"""

import os

from . import rails, spice
from .bench_io import RecordError

# Only the end point is kept, so Gear integration serves. With the
# trapezoidal rule at 1 us steps the model's TIA block run stopped at ff_cold
# (time step too small on the idle node between the second pd hold's
# switches, as the supply ramp ended).
REST = """.control
.options num_threads=1 reltol=1e-4 trtol={trtol} method=gear
set wr_singlescale
set wr_vecnames
tran 1u {stop}u {start}u 1u uic
wrdata rest.txt all
.endc
.end
"""


def split_deck(deck):
    """Title, netlist lines and control lines of a deck."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not lines or len(starts) != 1:
        raise RecordError(f"{deck} needs a title line and one .control block")
    return lines[0], lines[1:starts[0]], lines[starts[0]:]


def write_deck(path, title, netlist, control):
    with open(path, "w") as handle:
        handle.write("\n".join([title] + netlist + control) + "\n")
    return path


def node_voltages(path, last=True):
    """Node voltages of a record, at its last row."""
    return rails.node_voltages(path, last)


def settings(parameter, value, range_index, code=None):
    lines = [f".param {parameter}={value}"]
    if range_index is not None:
        lines.append(f".param range={range_index}")
    if code is not None:
        lines.append(f".param code={code}")
    return lines


def rest_point(deck, folder, tag, light, stop_us=300, base=None, parameter="light", range_index=None,
               code=None, extra="", trtol=7):
    """Final node voltages of a transient from rest of the deck's netlist.

    `extra` lines go after signoff's cells, for the schematics of blocks
    that a block's own configuration does not supply. `trtol` scales the
    truncation error that sets the time step, 7 by ngspice's default. A node
    outside rails.RAILS fails the run.
    """
    title, netlist, _ = split_deck(deck)
    netlist = netlist + settings(parameter, light, range_index, code)
    control = REST.format(stop=stop_us, start=stop_us - 0.5, trtol=f"{trtol:g}").splitlines()
    source = write_deck(os.path.join(folder, f"rest_{tag}.source"), title, netlist, control)
    path = spice.corner_deck(source, folder, f"rest_{tag}.sp", extra=extra, base=base or os.path.dirname(deck))
    spice.run(path, folder)
    record = os.path.join(folder, f"rest_{tag}.txt")
    os.replace(os.path.join(folder, "rest.txt"), record)
    voltages = node_voltages(record)
    rails.check_voltages(voltages, f"rest point {tag}")
    return voltages


def analyse(deck, folder, tag, light, start, outputs, tolerance=1e-3, base=None, parameter="light",
            range_index=None, code=None, extra=""):
    """Run an analysis deck from the settled point and rename its outputs.

    `outputs` maps a file that the deck writes to the name it is kept
    under. Top-level nodes must stay within `tolerance` of the start.
    """
    title, netlist, control = split_deck(deck)
    nodesets = [f".nodeset v({name})={value:.9g}" for name, value in sorted(start.items())]
    netlist = netlist + settings(parameter, light, range_index, code) + nodesets
    source = write_deck(os.path.join(folder, f"{tag}.source"), title, netlist, control)
    path = spice.corner_deck(source, folder, f"{tag}.sp", extra=extra, base=base or os.path.dirname(deck))
    output = spice.run(path, folder)

    found = node_voltages(os.path.join(folder, "operating.txt"), last=False)
    for name, value in found.items():
        if "." in name or name not in start:
            continue
        if abs(value - start[name]) > tolerance:
            raise RecordError(f"{tag}: the operating point moved {name} from {start[name]:.4g} V "
                              f"to {value:.4g} V, so Newton found another point")
    for written, kept in outputs.items():
        os.replace(os.path.join(folder, written), os.path.join(folder, kept))
    return output
