"""Output amplifier loops: the outer loop and the Miller loop, dark and at full scale.

The outer loop is broken between fb and inn in the whole channel, at
operating points from a transient. The Miller loop is broken between cm and
out with the outer loop opened for AC by a large inductor and capacitor.
Its operating point must then come from Newton, which the res_xhigh_po law
can lead astray, so every node starts at the value that the transient gave.
"""

import os

from . import loop, spice
from .records import RecordError, column, main_guard, print_figure, read_wrdata, run_folder

LIGHTS = ("0", "1u")


def nodesets(path):
    """.nodeset lines for every circuit node of an operating-point record."""
    values = read_wrdata(path)
    settings = [f"v({name})={float(value[0]):.9g}" for name, value in values.items()
                if "#" not in name and not name.startswith("i(") and name != "index"]
    if not settings:
        raise RecordError(f"{path} holds no node voltages")
    return "\n".join(f".nodeset {setting}" for setting in settings)


def check_same_point(first, second, tolerance=1e-3):
    """The Newton operating point must be the transient one at out, fb and pd."""
    start, found = read_wrdata(first), read_wrdata(second)
    for node in ("out", "fb", "pd"):
        before = float(column(start, node, first)[0])
        after = float(column(found, f"v({node})", second)[0])
        if abs(after - before) > tolerance:
            raise RecordError(f"the Miller loop operating point moved {node} from {before:.4g} V to {after:.4g} V")


def main():
    folder = run_folder()
    root = os.getcwd()

    outer = spice.corner_deck(os.path.join(root, "bench", "out_loop.spice"), folder, "outer.sp")
    spice.run(outer, folder)

    for index, light in enumerate(LIGHTS):
        extra = nodesets(os.path.join(folder, f"op{index}.txt")) + f"\n.param light={light}\n"
        inner = spice.corner_deck(os.path.join(root, "bench", "miller_loop.spice"), folder,
                                  f"inner{index}.sp", extra)
        spice.run(inner, folder)
        check_same_point(os.path.join(folder, f"op{index}.txt"), os.path.join(folder, "op_miller.txt"))
        os.replace(os.path.join(folder, "inner.txt"), os.path.join(folder, f"inner{index}.txt"))

    lowest_phase, lowest_gain = [], []
    for name in ("outer0", "outer1", "inner0", "inner1"):
        path = os.path.join(folder, f"{name}.txt")
        columns = read_wrdata(path)
        phase_margin, gain_margin, crossover = loop.margins(
            column(columns, "frequency", path), column(columns, "t", path))
        print_figure(f"pm_{name}_deg", phase_margin)
        print_figure(f"fc_{name}_mhz", crossover / 1e6)
        lowest_phase.append(phase_margin)
        if gain_margin is not None:
            print_figure(f"gm_{name}_db", gain_margin)
            lowest_gain.append(gain_margin)
    print_figure("pm_deg", min(lowest_phase))
    if lowest_gain:
        print_figure("gm_db", min(lowest_gain))


if __name__ == "__main__":
    main_guard(main)
