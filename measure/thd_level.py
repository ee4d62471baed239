"""THD against input level: the thd bench at each peak-to-peak swing, on a DC level of half of it.

Levels are shares of full scale in the range that signoff asks for, and are
tagged by their photocurrent in range 0.
"""

import os
import re

from . import rails, spice
from .bench_io import RecordError, column, main_guard, print_figure, range_index, read_wrdata, run_folder
from .thd import thd_dbc

# tag of the peak-to-peak swing, and the DC level and sine amplitude, each half of it
# The widest, half of full scale each, is the condition of the thd row and reaches full scale.
LEVELS = [("0u1", 0.05), ("0u2", 0.1), ("0u3", 0.15), ("0u5", 0.25), ("0u7", 0.35), ("1u0", 0.5)]

SOURCE = re.compile(r"^(Iph\s+pd\s+0\s+SIN\(\s*)\S+\s+\S+(\s+1k\s+[^)]*\)\s*)$", re.IGNORECASE)


def level_deck(deck, share, setting):
    """Text of `deck` with its photocurrent set to `share` of full scale of DC and of sine
    amplitude, in range `setting`."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    matches = [index for index, line in enumerate(lines) if SOURCE.match(line.strip())]
    if len(matches) != 1:
        raise RecordError(f"{deck} needs exactly one line 'Iph pd 0 SIN(dc amplitude 1k ...)', "
                          f"found {len(matches)}")
    index = matches[0]
    level = f"{{{share:g}*full_scale}}"
    lines[index] = SOURCE.sub(rf"\g<1>{level} {level}\g<2>", lines[index].strip())
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise RecordError(f"{deck} needs one .control block")
    # signoff's header sets the range before the deck's own default, so it is set again after it
    lines.insert(controls[0], f".param range={setting}")
    return "\n".join(lines) + "\n"


def run_level(deck, folder, tag, share, setting):
    source = os.path.join(folder, f"thd_{tag}.source")
    with open(source, "w") as handle:
        handle.write(level_deck(deck, share, setting))
    path = spice.corner_deck(source, folder, f"thd_{tag}.sp", base=os.path.dirname(deck))
    spice.run(path, folder)
    ends = os.path.join(folder, f"thd_{tag}_rails.txt")
    os.replace(os.path.join(folder, rails.RECORD), ends)
    rails.check_record(ends)

    record = os.path.join(folder, f"thd_{tag}.txt")
    os.replace(os.path.join(folder, "thd.txt"), record)
    columns = read_wrdata(record)
    time = column(columns, "time", record)
    out = column(columns, "v(out)", record)
    return thd_dbc(time, out, frequency=1e3, periods=2)


def main():
    folder = run_folder()
    deck = os.path.join(os.getcwd(), "bench", "thd.spice")
    setting = range_index()

    # A failed level does not stop the others, so that the record holds every
    # level that ran, and the bench still fails at the end.
    figures, failures = [], []
    for tag, share in LEVELS:
        try:
            figure = run_level(deck, folder, tag, share, setting)
            print_figure(f"thd_{tag}_dbc", figure)
            figures.append(figure)
        except RecordError as error:
            failures.append(f"{share:g} of full scale: {error}")
    if failures:
        raise RecordError("; ".join(failures))
    print_figure("thd_worst_dbc", max(figures))


if __name__ == "__main__":
    main_guard(main)
