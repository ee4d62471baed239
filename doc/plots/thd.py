# THD plots from the runs of make sweeps: python3 doc/plots/thd.py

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
from measure.thd import thd_dbc  # noqa: E402
from measure.thd_level import LEVELS  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records", "thd_level")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_DBC = -55.0
FIGURE = re.compile(r"^(thd_\w+_dbc) = (\S+)$")


def run_folder(corner):
    folder = os.path.join(RECORDS, corner, "spec", "thd_level", f"{corner}_vdd_1.62")
    if not os.path.isdir(folder):
        raise RecordError(f"no thd_level record at {corner} ({folder}), run make sweeps")
    return folder


def printed_figures(corner):
    log = os.path.join(run_folder(corner), "command.log")
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [tag for tag, _ in LEVELS if f"thd_{tag}_dbc" not in figures]
    if missing:
        raise RecordError(f"{log} has no THD for {', '.join(missing)}, so that run failed")
    return [figures[f"thd_{tag}_dbc"] for tag, _ in LEVELS]


def spectrum(path, frequency=1e3, periods=2, points_per_period=256):
    """Spectrum of out in dBc of the fundamental, over the window that thd_dbc judges."""
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    out = column(columns, "v(out)", path)
    period = 1.0 / frequency
    start = time[-1] - periods * period
    grid = start + np.arange(periods * points_per_period) * (period / points_per_period)
    samples = np.interp(grid, time, out)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    floor = magnitude[periods] * 1e-9
    frequencies = np.arange(magnitude.size) * frequency / periods
    levels = 20 * np.log10(np.maximum(magnitude, floor) / magnitude[periods])
    return frequencies, levels, thd_dbc(time, out, frequency, periods)


def plot_spectrum(png):
    path = os.path.join(run_folder("tt"), "thd_1u0.txt")
    if not os.path.isfile(path):
        raise RecordError(f"no record {path}, run make sweeps")
    frequencies, levels, total = spectrum(path)

    shown = frequencies <= 12e3
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.vlines(frequencies[shown] / 1e3, -180, levels[shown], color="0.6", linewidth=1)
    harmonics = list(range(2, 10))
    indices = [2 * order for order in harmonics]
    axes.plot(frequencies[indices] / 1e3, levels[indices], "o", color="tab:red", label="harmonics 2 to 9")
    for order, index in zip(harmonics, indices):
        axes.annotate(str(order), (frequencies[index] / 1e3, levels[index]), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=8)
    axes.plot([1.0], [0.0], "o", color="tab:blue", label="fundamental, 1 kHz")
    axes.set_xlim(0, 12)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level of out (dBc)")
    axes.set_title(f"out at 0.5 uA + 0.5 uA sine, tt, 1.62 V: THD {total:.1f} dBc")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_levels(png):
    levels = [2 * share for _, share in LEVELS]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        axes.plot(levels, printed_figures(corner), "o-", label=corner)
    axes.axhline(LIMIT_DBC, color="tab:red", linestyle="--", label="specification limit, -55 dBc")
    axes.axvline(1.0, color="0.5", linestyle=":", label="1 uA peak, full scale")
    axes.set_xlabel("Peak-to-peak photocurrent on a DC level of half of it (uA)")
    axes.set_ylabel("THD of out (dBc)")
    axes.set_title("THD against input level, 1 kHz, 1.62 V supply")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        plot_spectrum(os.path.join(here, "thd_spectrum.png"))
        plot_levels(os.path.join(here, "thd_level.png"))
    except RecordError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
