"""THD against input level: the thd bench at each peak-to-peak swing, on a DC level of half of it."""

import os
import re

from . import spice
from .records import RecordError, column, main_guard, print_figure, read_wrdata, run_folder
from .thd import thd_dbc

# tag of the peak-to-peak swing, and the DC level and sine amplitude, each half of it
# The widest, 0.5 uA and 0.5 uA, is the condition of the thd row and reaches full scale.
LEVELS = [("0u1", "0.05u"), ("0u2", "0.1u"), ("0u3", "0.15u"), ("0u5", "0.25u"), ("0u7", "0.35u"),
          ("1u0", "0.5u")]

SOURCE = re.compile(r"^(Iph\s+pd\s+0\s+SIN\(\s*)\S+\s+\S+(\s+1k\s+[^)]*\)\s*)$", re.IGNORECASE)


def level_deck(deck, level):
    """Text of `deck` with its photocurrent set to `level` of DC and of sine amplitude."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    matches = [index for index, line in enumerate(lines) if SOURCE.match(line.strip())]
    if len(matches) != 1:
        raise RecordError(f"{deck} needs exactly one line 'Iph pd 0 SIN(dc amplitude 1k ...)', "
                          f"found {len(matches)}")
    index = matches[0]
    lines[index] = SOURCE.sub(rf"\g<1>{level} {level}\g<2>", lines[index].strip())
    return "\n".join(lines) + "\n"


def run_level(deck, folder, tag, level):
    source = os.path.join(folder, f"thd_{tag}.source")
    with open(source, "w") as handle:
        handle.write(level_deck(deck, level))
    path = spice.corner_deck(source, folder, f"thd_{tag}.sp", base=os.path.dirname(deck))
    spice.run(path, folder)

    record = os.path.join(folder, f"thd_{tag}.txt")
    os.replace(os.path.join(folder, "thd.txt"), record)
    columns = read_wrdata(record)
    time = column(columns, "time", record)
    out = column(columns, "v(out)", record)
    return thd_dbc(time, out, frequency=1e3, periods=2)


def main():
    folder = run_folder()
    deck = os.path.join(os.getcwd(), "bench", "thd.spice")

    # A failed level does not stop the others, so that the record holds every
    # level that ran, and the bench still fails at the end.
    figures, failures = [], []
    for tag, level in LEVELS:
        try:
            figure = run_level(deck, folder, tag, level)
            print_figure(f"thd_{tag}_dbc", figure)
            figures.append(figure)
        except RecordError as error:
            failures.append(f"{level}A: {error}")
    if failures:
        raise RecordError("; ".join(failures))
    print_figure("thd_worst_dbc", max(figures))


if __name__ == "__main__":
    main_guard(main)
