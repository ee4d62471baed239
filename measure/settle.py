"""Settling time: the last exit from a band around the final value."""

import os

import numpy as np

from . import rails
from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder


def rising_crossing(time, signal, level):
    """First time that `signal` rises through `level`, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if edges.size == 0:
        raise RecordError(f"the signal never rises through {level:g}")
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, signal, start, band, final=None, hold=None):
    """Time from `start` until `signal` stays within `band` of its final value.

    The final value is the mean of the last `hold` seconds of the record
    (default: its last sample). A record that ends outside the band shows no
    settling, so it is an error; one that never leaves the band gives zero.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    if not time[0] <= start < time[-1]:
        raise RecordError("the start lies outside the record")
    if final is None:
        if hold:
            final = float(np.mean(signal[time >= time[-1] - hold]))
        else:
            final = float(signal[-1])
    after = time >= start
    outside = np.abs(signal - final) > band
    outside &= after
    if outside[-1]:
        raise RecordError("the record ends outside the band")
    indices = np.nonzero(outside)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    # interpolate the exit between the last sample outside and the next
    low, high = signal[last], signal[last + 1]
    edge = final + band if low > final else final - band
    fraction = (low - edge) / (low - high) if low != high else 1.0
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    return exit_time - start


def overshoot(time, signal, start, final):
    """Largest excursion of `signal` above `final` after `start`, zero if it never passes it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    if not time[0] <= start < time[-1]:
        raise RecordError("the start lies outside the record")
    return max(float(np.max(signal[time >= start])) - final, 0.0)


def main():
    folder = run_folder()
    rails.check_record(os.path.join(folder, rails.RECORD))
    path = os.path.join(folder, "wakeup.txt")
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    out = column(columns, "v(out)", path)
    enable = column(columns, "v(en)", path)
    start = rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    settle = settling_time(time, out, start, band=3e-3, hold=5e-6)
    print_figure("settle_us", settle * 1e6)
    final = float(np.mean(out[time >= time[-1] - 5e-6]))
    print_figure("overshoot_mv", overshoot(time, out, start, final) * 1e3)


if __name__ == "__main__":
    main_guard(main)
