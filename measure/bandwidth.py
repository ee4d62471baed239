"""Transimpedance at 1 kHz and the -3 dB bandwidth."""

import math
import os

import numpy as np

from .bench_io import RecordError, column, main_guard, print_figure, range_index, read_wrdata, run_folder


def _check(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if frequency.size < 3 or frequency.size != gain.size:
        raise RecordError("the AC record is too short or ragged")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("the frequencies do not rise from above zero")
    if np.any(gain == 0):
        raise RecordError("the gain is zero at some frequency")
    return frequency, gain


def gain_at(frequency, gain, at):
    """|gain| at one frequency, interpolated in log frequency and dB."""
    frequency, gain = _check(frequency, gain)
    magnitude_db = 20 * np.log10(np.abs(gain))
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:g} Hz is outside the sweep")
    return 10 ** (np.interp(math.log10(at), np.log10(frequency), magnitude_db) / 20)


def bandwidth(frequency, gain, reference=1e3, drop_db=3.0):
    """First frequency above `reference` where |gain| falls drop_db below its value there."""
    frequency, gain = _check(frequency, gain)
    level_db = 20 * math.log10(gain_at(frequency, gain, reference)) - drop_db
    magnitude_db = 20 * np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)
    for index in np.nonzero(frequency > reference)[0]:
        if magnitude_db[index] < level_db:
            previous = index - 1
            span = magnitude_db[index] - magnitude_db[previous]
            fraction = (level_db - magnitude_db[previous]) / span
            return 10 ** (log_frequency[previous] + fraction * (log_frequency[index] - log_frequency[previous]))
    raise RecordError(f"the gain never falls {drop_db:g} dB below its value at {reference:g} Hz")


def nominal_dbohm(index):
    """Transimpedance of a range by design: 1 V at out above vref at its full scale of 1, 5 or 25 uA."""
    return 20 * math.log10(1e6 / 5**index)


def read_zt(path):
    """Frequencies and transimpedance of an AC record."""
    columns = read_wrdata(path)
    return column(columns, "frequency", path), column(columns, "zt", path)


def main():
    path = os.path.join(run_folder(), "ac.txt")
    nominal = nominal_dbohm(range_index())
    frequency, transimpedance = read_zt(path)
    zt_dbohm = 20 * math.log10(gain_at(frequency, transimpedance, 1e3))
    print_figure("zt_dbohm", zt_dbohm)
    print_figure("zt_error_db", zt_dbohm - nominal)
    print_figure("bw_khz", bandwidth(frequency, transimpedance) / 1e3)


if __name__ == "__main__":
    main_guard(main)
