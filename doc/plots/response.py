# Frequency response and noise plots, model over transistors, from the model runs of make sweeps: python3 doc/plots/response.py

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from measure.bench_io import RecordError, column, read_wrdata  # noqa: E402
from model.characterise import added_thermal  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records", "model")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:olive", "ff_cold": "tab:purple",
           "ff_hot": "tab:red"}


def folder(corner):
    path = os.path.join(RECORDS, corner, "spec", "model", corner)
    if not os.path.isdir(path):
        raise RecordError(f"no model run at {corner} ({path}), run make sweeps")
    return path


def record(corner, name):
    path = os.path.join(folder(corner), name)
    return path, read_wrdata(path)


def temperature(corner):
    path = os.path.join(folder(corner), "header.spice")
    with open(path) as handle:
        match = re.search(r"^\.temp\s+(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise RecordError(f"{path} sets no temperature")
    return float(match.group(1))


def plot_response(png, corners):
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in corners:
        path, columns = record(corner, "channel_ac.txt")
        axis.semilogx(column(columns, "frequency", path), 20 * np.log10(np.abs(column(columns, "zt", path))),
                      color=COLOURS[corner], linewidth=1.5, label=f"{corner} transistors")
        path, columns = record(corner, "model_ac.txt")
        axis.semilogx(column(columns, "frequency", path), 20 * np.log10(np.abs(column(columns, "zt", path))),
                      color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} model")
    axis.axhline(117, color="0.5", linewidth=0.8, linestyle=":")
    axis.axvline(40e3, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlim(10, 10e6)
    axis.set_ylim(40, 130)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.set_title("Frequency response, model (dashed) over the transistors, out_amp extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_noise(png, corners):
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in corners:
        path, columns = record(corner, "channel_noise.txt")
        frequency = column(columns, "frequency", path)
        density = column(columns, "inoise_spectrum", path)
        path, values = record(corner, "resistors.txt")
        resistors = {name: float(column(values, name, path)[0]) for name in ("rf", "r1", "r2")}
        total = np.sqrt(density**2 + added_thermal(resistors, temperature(corner)) ** 2)
        axis.loglog(frequency, total * 1e15, color=COLOURS[corner], linewidth=1.5, label=f"{corner} transistors")
        path, columns = record(corner, "model_noise.txt")
        axis.loglog(column(columns, "frequency", path), column(columns, "inoise_spectrum", path) * 1e15,
                    color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} model")
    axis.axvspan(10, 40e3, color="0.9", zorder=0)
    axis.set_xlim(1, 1e6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise current (fA/rtHz)")
    axis.set_title("Input-referred noise, transistors with Rf and R1 added, and the model")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper center", fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        plot_response(os.path.join(here, "response.png"), ["tt", "ss_cold", "ff_cold"])
        plot_noise(os.path.join(here, "noise.png"), ["tt", "ss_cold", "ff_hot"])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
