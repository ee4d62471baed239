"""Tables of the model's long records and its card at each corner, read from the runs of make model-records."""

import argparse
import math
import os
import re

import numpy as np

from measure import bandwidth, noise
from measure.bench_io import RecordError, column, main_guard, read_wrdata

RANGES = (0, 1, 2)

FIGURES = ["bw_error_signed_pct", "reference_bw_khz", "noise_error_pct", "reference_noise_pa",
           "silicon_zt_dbohm", "silicon_bw_khz", "silicon_noise_pa"]
WAKE_FIGURES = ["wakeup_us", "reference_wakeup_us", "wakeup_error_pct", "overshoot_mv", "reference_overshoot_mv"]


def run_folder(top, corner, setting):
    folder = os.path.join(top, f"range{setting}", corner, "spec", "model", f"{corner}_range_{setting}.0")
    if not os.path.isdir(folder):
        raise RecordError(f"{folder} is missing; make model-records runs the model bench there")
    return folder


def read_key_values(path, pattern):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise RecordError(f"{path} is missing") from None
    return {match.group(1): float(match.group(2)) for match in re.finditer(pattern, text, re.MULTILINE)}


def printed(folder, setting):
    values = read_key_values(os.path.join(folder, "command.log"), r"^(\w+) = (\S+)$")
    for name in FIGURES + (WAKE_FIGURES if setting == 0 else []):
        if name not in values:
            raise RecordError(f"{folder}/command.log holds no {name}, so the model bench failed there")
    return values


def corner_card(top, corner):
    """The model's card at one corner: each range's own parameters from its
    run, and those that no range moves from the run of range 0."""
    card = {}
    for setting in RANGES:
        path = os.path.join(run_folder(top, corner, setting), "parameters.txt")
        values = read_key_values(path, r"^(\w+) = (\S+)$")
        if not values:
            raise RecordError(f"{path} holds no parameters")
        for name, value in values.items():
            card.setdefault(name, value)
    return card


def model_figures(folder):
    record = os.path.join(folder, "model_ac.txt")
    columns = read_wrdata(record)
    frequency, gain = column(columns, "frequency", record), column(columns, "zt", record)
    reference = bandwidth.gain_at(frequency, gain, 1e3)
    figures = {
        "zt_dbohm": 20 * math.log10(reference),
        "bw_khz": bandwidth.bandwidth(frequency, gain) / 1e3,
        "drop_1meg_db": 20 * math.log10(bandwidth.gain_at(frequency, gain, 1e6) / reference),
        "peaking_db": 20 * math.log10(float(np.max(np.abs(gain))) / reference),
    }

    record = os.path.join(folder, "model_noise.txt")
    columns = read_wrdata(record)
    frequency, density = column(columns, "frequency", record), column(columns, "inoise_spectrum", record)
    figures["noise_pa"] = noise.integrate_rms(frequency, density, 10, 40e3) * 1e12
    for tag, at in (("10", 10.0), ("1k", 1e3), ("100k", 1e5)):
        figures[f"density_{tag}_fa"] = float(np.interp(math.log10(at), np.log10(frequency), density)) * 1e15

    return figures


ROWS = [
    ("Transimpedance at 1 kHz (dBOhm)", "zt_dbohm", "{:.2f}"),
    ("Bandwidth, model (kHz)", "bw_khz", "{:.2f}"),
    ("Bandwidth, transistors (kHz)", "reference_bw_khz", "{:.2f}"),
    ("Bandwidth error (%)", "bw_error_signed_pct", "{:+.2f}"),
    ("Peaking (dB)", "peaking_db", "{:.2f}"),
    ("Response at 1 MHz (dB)", "drop_1meg_db", "{:.1f}"),
    ("Input noise 10 Hz to 40 kHz, model (pA)", "noise_pa", "{:.2f}"),
    ("Input noise 10 Hz to 40 kHz, transistors (pA)", "reference_noise_pa", "{:.2f}"),
    ("Noise error (%)", "noise_error_pct", "{:.2f}"),
    ("Input noise density at 10 Hz, model (fA/rtHz)", "density_10_fa", "{:.0f}"),
    ("Input noise density at 1 kHz, model (fA/rtHz)", "density_1k_fa", "{:.0f}"),
    ("Input noise density at 100 kHz, model (fA/rtHz)", "density_100k_fa", "{:.0f}"),
    ("Silicon transimpedance, kit's tc (dBOhm)", "silicon_zt_dbohm", "{:.2f}"),
    ("Silicon bandwidth, kit's tc (kHz)", "silicon_bw_khz", "{:.2f}"),
    ("Silicon noise, kit's tc (pA)", "silicon_noise_pa", "{:.2f}"),
]

WAKE_ROWS = [
    ("Wake-up to 3 mV, model (us)", "wakeup_us", "{:.2f}"),
    ("Wake-up to 3 mV, transistors (us)", "reference_wakeup_us", "{:.2f}"),
    ("Wake-up error (%)", "wakeup_error_pct", "{:.2f}"),
    ("Wake-up overshoot, model (mV)", "overshoot_mv", "{:.0f}"),
    ("Wake-up overshoot, transistors (mV)", "reference_overshoot_mv", "{:.0f}"),
]


def table(rows, figures, corners):
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, name, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(figures[corner][name]) for corner in corners) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="folder of make model-records, one run per range and corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    for setting in RANGES:
        figures = {}
        for corner in arguments.corners:
            folder = run_folder(arguments.top, corner, setting)
            figures[corner] = printed(folder, setting)
            figures[corner].update(model_figures(folder))
        print(f"### Range {setting}\n")
        print(table(ROWS + (WAKE_ROWS if setting == 0 else []), figures, arguments.corners) + "\n")

    cards = {corner: corner_card(arguments.top, corner) for corner in arguments.corners}
    names = sorted(set().union(*cards.values()))
    print("### Card\n")
    print("| Parameter | " + " | ".join(arguments.corners) + " |")
    print("|---|" + "---|" * len(arguments.corners))
    for name in names:
        print(f"| `{name}` | " + " | ".join(f"{cards[corner][name]:.4g}" if name in cards[corner] else "missing"
                                         for corner in arguments.corners) + " |")


if __name__ == "__main__":
    main_guard(main)
