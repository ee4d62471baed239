"""Supply at which the output, held in power-down, reaches the reference during power-on."""

import os

import numpy as np

from . import rails
from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder


def held_from(supply, out, reference, band):
    """Supply from which `out` stays within `band` of `reference` to the end of the record."""
    supply = np.asarray(supply, dtype=float)
    out = np.asarray(out, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not supply.size == out.size == reference.size or supply.size < 2:
        raise RecordError("supply, out and reference differ in length or are too short")
    gap = np.abs(out - reference)
    if band <= 0:
        raise RecordError("the band must be positive")
    outside = np.nonzero(gap > band)[0]
    if outside.size and outside[-1] == gap.size - 1:
        raise RecordError("out ends outside the band around the reference")
    return float(supply[outside[-1] + 1]) if outside.size else float(supply[0])


def main():
    # the start-up deck holds three channels
    folder = run_folder()
    rails.check_record(os.path.join(folder, rails.RECORD), strings=3)
    path = os.path.join(folder, "power_on.txt")
    columns = read_wrdata(path)
    supply = column(columns, "v(vdd_off)", path)
    out = column(columns, "v(out_off)", path)
    reference = column(columns, "v(vref_off)", path)
    print_figure("held_from_v", held_from(supply, out, reference, band=10e-3))
    print_figure("unheld_out_mv", float(np.max(out[supply < 0.5])) * 1e3)


if __name__ == "__main__":
    main_guard(main)
