"""Total harmonic distortion over whole periods of a transient."""

import os

import numpy as np

from . import rails
from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder


def thd_dbc(time, signal, frequency, periods, harmonics=9, points_per_period=256):
    """THD in dBc of the last `periods` whole periods of `signal`.

    The record is resampled onto a uniform grid because ngspice's time step
    is not, and the window holds whole periods, so no taper is needed.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise RecordError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not rise")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-12 * period:
        raise RecordError(f"the record is shorter than {periods} periods")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if harmonics * periods >= spectrum.size:
        raise RecordError("too few points per period for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise RecordError("no fundamental in the record")
    overtones = spectrum[[periods * order for order in range(2, harmonics + 1)]]
    return 10 * np.log10(np.sum(overtones**2) / fundamental**2)


def main():
    folder = run_folder()
    rails.check_record(os.path.join(folder, rails.RECORD))
    path = os.path.join(folder, "thd.txt")
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    out = column(columns, "v(out)", path)
    print_figure("thd_dbc", thd_dbc(time, out, frequency=1e3, periods=2))


if __name__ == "__main__":
    main_guard(main)
