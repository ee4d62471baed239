"""Phase and gain margins of loop gains from Tian's probe."""

import os
import sys

import numpy as np

from .bench_io import RecordError, column, main_guard, print_figure, read_wrdata, run_folder


def unwrapped_phase(gain):
    """Phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(gain)))


def _interpolate(x, y, index, target_x):
    """Linear interpolation between points index and index + 1."""
    span = x[index + 1] - x[index]
    fraction = 0.0 if span == 0 else (target_x - x[index]) / span
    return y[index] + fraction * (y[index + 1] - y[index])


def margins(frequency, gain):
    """Lowest phase margin, lowest gain margin and the crossover of a loop gain.

    The loop gain is the return ratio, positive at low frequency for negative
    feedback. Every unity crossing counts, so a band-pass loop (a Miller
    loop, which is open at DC) is judged at both of its crossings. The gain
    margin is None when the phase never reaches 180 degrees in the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise RecordError("the loop record is too short or ragged")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("the frequencies do not rise from above zero")
    if np.any(gain == 0):
        raise RecordError("the loop gain is zero at some frequency")

    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)

    crossings = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if crossings.size == 0:
        raise RecordError("the loop gain never crosses unity in the sweep")
    phase_margins = []
    crossover = None
    for index in crossings:
        at = _interpolate(magnitude_db, log_frequency, index, 0.0)
        phase_at = _interpolate(log_frequency, phase, index, at)
        phase_margins.append(180.0 - abs(phase_at))
        if magnitude_db[index] > 0:
            crossover = 10**at
    if crossover is None:
        crossover = 10 ** _interpolate(magnitude_db, log_frequency, crossings[-1], 0.0)

    gain_margins = []
    folded = np.abs(phase) - 180.0
    for index in np.nonzero(np.sign(folded[:-1]) != np.sign(folded[1:]))[0]:
        at = _interpolate(folded, log_frequency, index, 0.0)
        gain_margins.append(-_interpolate(log_frequency, magnitude_db, index, at))
    gain_margin = min(gain_margins) if gain_margins else None
    return min(phase_margins), gain_margin, crossover


def report(folder, names):
    """Print the margins of each named loop record and the lowest of them all."""
    if not names:
        raise RecordError("name the loop records, for example: loop0 loop1")
    lowest_phase = []
    lowest_gain = []
    for name in names:
        path = os.path.join(folder, f"{name}.txt")
        columns = read_wrdata(path)
        gain = column(columns, "t", path)
        if not np.iscomplexobj(gain):
            raise RecordError(f"{path} holds the magnitude of t alone, with no phase")
        phase_margin, gain_margin, crossover = margins(column(columns, "frequency", path), gain)
        print_figure(f"pm_{name}_deg", phase_margin)
        print_figure(f"fc_{name}_mhz", crossover / 1e6)
        lowest_phase.append(phase_margin)
        if gain_margin is None:
            print(f"note: {name} never reaches 180 degrees of phase in the sweep", file=sys.stderr)
        else:
            print_figure(f"gm_{name}_db", gain_margin)
            lowest_gain.append(gain_margin)
    print_figure("pm_deg", min(lowest_phase))
    if lowest_gain:
        print_figure("gm_db", min(lowest_gain))


def main():
    report(run_folder(), sys.argv[1:])


if __name__ == "__main__":
    main_guard(main)
