"""Tables of the model's long records, read from the model bench's run folders."""

import argparse
import math
import os
import re

import numpy as np

from measure import bandwidth, noise, settle
from measure.bench_io import RecordError, column, main_guard, read_wrdata

FIGURES = ["bw_error_signed_pct", "reference_bw_khz", "noise_error_pct", "reference_noise_pa",
           "reference_wakeup_us", "silicon_zt_dbohm", "silicon_bw_khz", "silicon_noise_pa"]


def run_folder(top, corner):
    folder = os.path.join(top, corner, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise RecordError(f"{folder} is missing; make sweeps-model runs the model bench there")
    return folder


def printed(folder, corner):
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise RecordError(f"{path} is missing") from None
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RecordError(f"{path} holds no {name}, so the model bench failed at {corner}")
        values[name] = float(match.group(1))
    return values


def model_figures(folder):
    record = os.path.join(folder, "model_ac.txt")
    columns = read_wrdata(record)
    frequency, gain = column(columns, "frequency", record), column(columns, "zt", record)
    reference = bandwidth.gain_at(frequency, gain, 1e3)
    figures = {
        "zt_dbohm": 20 * math.log10(reference),
        "bw_khz": bandwidth.bandwidth(frequency, gain) / 1e3,
        "drop_1meg_db": 20 * math.log10(bandwidth.gain_at(frequency, gain, 1e6) / reference),
        "drop_10meg_db": 20 * math.log10(bandwidth.gain_at(frequency, gain, 10e6) / reference),
        "peaking_db": 20 * math.log10(float(np.max(np.abs(gain))) / reference),
    }

    record = os.path.join(folder, "model_noise.txt")
    columns = read_wrdata(record)
    frequency, density = column(columns, "frequency", record), column(columns, "inoise_spectrum", record)
    figures["noise_pa"] = noise.integrate_rms(frequency, density, 10, 40e3) * 1e12
    for tag, at in (("10", 10.0), ("1k", 1e3), ("100k", 1e5), ("1meg", 1e6)):
        if not frequency[0] <= at <= frequency[-1]:
            raise RecordError(f"{record} does not reach {at:g} Hz")
        figures[f"density_{tag}_fa"] = float(np.interp(math.log10(at), np.log10(frequency), density)) * 1e15

    record = os.path.join(folder, "model_wakeup.txt")
    columns = read_wrdata(record)
    time, out = column(columns, "time", record), column(columns, "v(out)", record)
    enable = column(columns, "v(en)", record)
    start = settle.rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    figures["wakeup_us"] = settle.settling_time(time, out, start, 3e-3, hold=5e-6) * 1e6
    figures["wakeup_overshoot_mv"] = (float(np.max(out[time >= start])) - float(out[-1])) * 1e3
    return figures


ROWS = [
    ("Transimpedance at 1 kHz (dBOhm)", "zt_dbohm", "{:.2f}"),
    ("Bandwidth, model (kHz)", "bw_khz", "{:.2f}"),
    ("Bandwidth, transistors (kHz)", "reference_bw_khz", "{:.2f}"),
    ("Bandwidth error (%)", "bw_error_signed_pct", "{:+.2f}"),
    ("Peaking (dB)", "peaking_db", "{:.2f}"),
    ("Response at 1 MHz (dB)", "drop_1meg_db", "{:.1f}"),
    ("Response at 10 MHz (dB)", "drop_10meg_db", "{:.1f}"),
    ("Input noise 10 Hz to 40 kHz, model (pA)", "noise_pa", "{:.2f}"),
    ("Input noise 10 Hz to 40 kHz, transistors (pA)", "reference_noise_pa", "{:.2f}"),
    ("Noise error (%)", "noise_error_pct", "{:.2f}"),
    ("Input noise density at 10 Hz, model (fA/rtHz)", "density_10_fa", "{:.0f}"),
    ("Input noise density at 1 kHz, model (fA/rtHz)", "density_1k_fa", "{:.0f}"),
    ("Input noise density at 100 kHz, model (fA/rtHz)", "density_100k_fa", "{:.0f}"),
    ("Input noise density at 1 MHz, model (fA/rtHz)", "density_1meg_fa", "{:.0f}"),
    ("Wake-up to 3 mV, model (us)", "wakeup_us", "{:.2f}"),
    ("Wake-up to 3 mV, transistors (us)", "reference_wakeup_us", "{:.2f}"),
    ("Wake-up overshoot, model (mV)", "wakeup_overshoot_mv", "{:.1f}"),
    ("Silicon transimpedance, kit's tc (dBOhm)", "silicon_zt_dbohm", "{:.2f}"),
    ("Silicon bandwidth, kit's tc (kHz)", "silicon_bw_khz", "{:.2f}"),
    ("Silicon noise, kit's tc (pA)", "silicon_noise_pa", "{:.2f}"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="folder that holds one model bench run per corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    table = {}
    for corner in arguments.corners:
        folder = run_folder(arguments.top, corner)
        figures = printed(folder, corner)
        figures.update(model_figures(folder))
        table[corner] = figures

    print("| Figure | " + " | ".join(arguments.corners) + " |")
    print("|---|" + "---|" * len(arguments.corners))
    for label, name, form in ROWS:
        print(f"| {label} | " + " | ".join(form.format(table[corner][name]) for corner in arguments.corners) + " |")


if __name__ == "__main__":
    main_guard(main)
