"""Settling and the vref peak at each change of the range code."""

import os

import numpy as np

from . import rails
from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder
from .settle import settling_time
from .step import step_edges

CHANGES = 4
BAND = 3e-3
HOLD = 5e-6
LEAST_LIGHT_STEP = 0.5e-6

# the vref current is read from shortly before each edge, because the switch
# gates start to move before their pins cross half the supply
LEAD = 1e-6


def _crossing(time, signal, index, level):
    """Time between samples index - 1 and index at which `signal` passes `level`."""
    low, high = signal[index - 1], signal[index]
    fraction = (level - low) / (high - low) if high != low else 1.0
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def code_changes(time, supply, rng0, rng1, ready=0.9):
    """Each change of the range code (rng1 rng0) once the supply has come up, as (time, old, new).

    A pin is high above half the supply, and a change is timed where the
    first pin that moved crosses that level.
    """
    time, supply, rng0, rng1 = (np.asarray(values, dtype=float) for values in (time, supply, rng0, rng1))
    if not time.size == supply.size == rng0.size == rng1.size or time.size < 2:
        raise RecordError("time, supply and range pins differ in length or are too short")
    up = np.nonzero(supply >= ready * supply[-1])[0]
    if supply[-1] <= 0 or up.size == 0:
        raise RecordError("the supply never comes up")
    half = supply / 2
    high0, high1 = rng0 > half, rng1 > half
    code = 2 * high1.astype(int) + high0.astype(int)
    if np.any(code[up[0]:] == 2):
        raise RecordError("the range code reads 10, which is no range")
    changes = []
    for index in np.nonzero(np.diff(code[up[0]:]))[0] + up[0] + 1:
        moved = [_crossing(time, pin - half, index, 0.0)
                 for pin, high in ((rng0, high0), (rng1, high1)) if high[index] != high[index - 1]]
        changes.append((min(moved), int(code[index - 1]), int(code[index])))
    return changes


def change_settling(time, signal, changes, others, band, hold):
    """Settling time after each change, to within `band` of the mean of the last `hold`
    seconds before the next change or other event (`others`), or the end of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    events = sorted(list(changes) + list(others))
    times = []
    for start in changes:
        later = [event for event in events if event > start]
        end = later[0] if later else time[-1]
        if end - start <= hold:
            raise RecordError("a change comes too soon before the next event")
        # from the last sample at or before the change, which falls between samples
        first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
        window = (time >= time[first]) & (time <= end)
        final = float(np.mean(signal[window & (time >= end - hold)]))
        times.append(settling_time(time[window], signal[window], start, band, final=final))
    return times


def peak_current(time, current, changes, others, lead):
    """Largest current either way from `lead` before each change until the next event, or to the end."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise RecordError("time and current differ in length or are too short")
    if not changes:
        raise RecordError("the record holds no change")
    events = sorted(list(changes) + list(others))
    inside = np.zeros(time.size, dtype=bool)
    for start in changes:
        later = [event for event in events if event > start]
        end = later[0] if later else np.inf
        inside |= (time >= start - lead) & (time < end)
    return float(np.max(np.abs(current[inside])))


def main():
    folder = run_folder()
    rails.check_record(os.path.join(folder, rails.RECORD))
    path = os.path.join(folder, "range_change.txt")
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    out = column(columns, "v(out)", path)
    reference = column(columns, "reference", path)
    changes = code_changes(time, column(columns, "v(vdd)", path), column(columns, "v(rng0)", path),
                           column(columns, "v(rng1)", path))
    if len(changes) != CHANGES:
        raise RecordError(f"expected {CHANGES} changes of the range code, found {len(changes)}")
    starts = [start for start, _, _ in changes]
    light = step_edges(time, column(columns, "light", path), LEAST_LIGHT_STEP)

    times = change_settling(time, out, starts, light, BAND, HOLD)
    peak = peak_current(time, reference, starts, light, LEAD)
    for (_, old, new), value in zip(changes, times):
        print_figure(f"settle_{old:02b}_{new:02b}_us", value * 1e6)
    print_figure("settle_us", max(times) * 1e6)
    print_figure("vref_peak_ua", peak * 1e6)


if __name__ == "__main__":
    main_guard(main)
