"""Input-referred noise, integrated over a band."""

import math
import os

import numpy as np

from .bench_io import RecordError, column, main_guard, print_figure, range_index, read_wrdata, run_folder

BOLTZMANN = 1.380649e-23

# Rf of range 0 by design; each range down has a fifth as many units
RF_RANGE0 = 250e3
# the kit's sheet spread is 15%, so an Rf outside this is another range's
RF_SPREAD = 0.3


def integrate_rms(frequency, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high.

    The density is interpolated in log frequency, which suits the decade
    sweeps of .noise, then integrated on a fine linear grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise RecordError("the noise record is too short or ragged")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("the frequencies do not rise from above zero")
    if np.any(density < 0):
        raise RecordError("a noise density is negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise RecordError(f"the band {low:g} to {high:g} Hz is not inside the record")
    grid = np.geomspace(low, high, 4000)
    power = np.interp(np.log(grid), np.log(frequency), density**2)
    return math.sqrt(np.trapezoid(power, grid))


def thermal_current_density(resistance, temperature_c):
    """Current noise density of a resistor, sqrt(4 k T / R), in A per root hertz."""
    if resistance <= 0:
        raise RecordError("a resistance is not positive")
    if temperature_c <= -273.15:
        raise RecordError("the temperature is at or below absolute zero")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / resistance)


def main():
    folder = run_folder()
    path = os.path.join(folder, "noise.txt")
    columns = read_wrdata(path)
    frequency = column(columns, "frequency", path)
    density = column(columns, "inoise_spectrum", path)

    values_path = os.path.join(folder, "resistors.txt")
    values = read_wrdata(values_path)
    rf = float(column(values, "rf", values_path)[0])
    r1 = float(column(values, "r1", values_path)[0])
    r2 = float(column(values, "r2", values_path)[0])
    nominal = RF_RANGE0 / 5 ** range_index()
    if abs(rf / nominal - 1) > RF_SPREAD:
        raise RecordError(f"Rf is {rf:.4g} Ohm, not near the {nominal:.4g} Ohm of range {range_index()}")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise RecordError("SIGNOFF_TEMP is not set")
    temperature = float(temperature)

    # res_xhigh_po is silent in .noise, so the thermal noise of Rf and of R1
    # (referred to the input through R2 over the transimpedance) is added here
    rf_density = thermal_current_density(rf, temperature)
    r1_density = thermal_current_density(r1, temperature) * r2 / (rf * (1 + r2 / r1))
    added = math.sqrt(rf_density**2 + r1_density**2)
    total = np.sqrt(density**2 + added**2)

    print_figure("in_sim_pa", integrate_rms(frequency, density, 10, 40e3) * 1e12)
    print_figure("in_added_fa", added * 1e15)
    print_figure("in_rms_pa", integrate_rms(frequency, total, 10, 40e3) * 1e12)


if __name__ == "__main__":
    main_guard(main)
