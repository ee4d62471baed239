"""Settling after each edge of a stepped input."""

import os

import numpy as np

from . import rails
from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder
from .settle import settling_time


def step_edges(time, level, least_step, rest=1e-6):
    """Times at which `level` leaves its present value by more than half of `least_step`.

    The value held after an edge is read `rest` seconds after it, so edges
    must be further apart than that.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size != level.size or time.size < 2:
        raise RecordError("time and level differ in length or are too short")
    if least_step <= 0:
        raise RecordError("the least step must be positive")
    edges = []
    held = level[0]
    index = 0
    while True:
        moved = np.nonzero(np.abs(level[index:] - held) > least_step / 2)[0]
        if moved.size == 0:
            return edges
        index += moved[0]
        edges.append(time[index])
        later = np.nonzero(time >= time[index] + rest)[0]
        if later.size == 0:
            raise RecordError("the record ends during a step")
        index = later[0]
        held = level[index]


def step_settling(time, signal, edges, band, hold):
    """Settling time after each edge, to within `band` of the mean of the
    last `hold` seconds before the next edge or the end of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    if not edges:
        raise RecordError("the record holds no edge")
    ends = list(edges[1:]) + [time[-1]]
    times = []
    for start, end in zip(edges, ends):
        if end - start <= hold:
            raise RecordError("an edge comes too soon after the one before it")
        window = (time >= start) & (time <= end)
        final = float(np.mean(signal[window & (time >= end - hold)]))
        times.append(settling_time(time[window], signal[window], start, band, final=final))
    return times


def overload(time, signal, rise, fall, hold, fraction=0.1):
    """Highest level of `signal` between the edges `rise` and `fall`, and the
    time after `fall` until it has come `fraction` of the way from there to
    the mean of the last `hold` seconds of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= rise < fall < time[-1] - hold:
        raise RecordError("the overload edges lie outside the record")
    clip = float(np.max(signal[(time >= rise) & (time <= fall)]))
    final = float(np.mean(signal[time >= time[-1] - hold]))
    if clip <= final:
        raise RecordError("the output does not fall after the overload")
    threshold = clip - fraction * (clip - final)
    below = np.nonzero((time > fall) & (signal < threshold))[0]
    if below.size == 0:
        raise RecordError("the output never leaves its overload level")
    index = below[0]
    low, high = signal[index - 1], signal[index]
    if low < threshold:
        return clip, 0.0
    share = (low - threshold) / (low - high)
    return clip, max(time[index - 1] + share * (time[index] - time[index - 1]) - fall, 0.0)


def main():
    folder = run_folder()
    rails.check_record(os.path.join(folder, rails.RECORD))
    path = os.path.join(folder, "step.txt")
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    out = column(columns, "v(out)", path)
    light = column(columns, "light", path)
    edges = step_edges(time, light, least_step=0.5e-6)
    if len(edges) != 4:
        raise RecordError(f"expected four edges of photocurrent, found {len(edges)}")
    times = step_settling(time, out, edges, band=3e-3, hold=5e-6)
    for name, value in zip(("rise_full", "fall_full", "rise_over", "fall_over"), times):
        print_figure(f"settle_{name}_us", value * 1e6)
    print_figure("settle_us", max(times) * 1e6)

    clip, release = overload(time, out, edges[2], edges[3], hold=5e-6)
    print_figure("clip_over_v", clip)
    print_figure("release_over_us", release * 1e6)


if __name__ == "__main__":
    main_guard(main)
