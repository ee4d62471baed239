# Response, noise and wake-up of the model in each range over the transistors, from make model-records and make ranges: python3 doc/plots/response.py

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
from measure.settle import rising_crossing  # noqa: E402
from model import characterise, tables  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records", "model")
RANGE_RECORDS = os.path.join(ROOT, "build", "ranges")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:olive", "ff_cold": "tab:purple",
           "ff_hot": "tab:red"}
NOMINAL = (120.0, 106.02, 92.04)


def record(corner, setting, name):
    path = os.path.join(tables.run_folder(RECORDS, corner, setting), name)
    return path, read_wrdata(path)


def temperature(corner):
    path = os.path.join(tables.run_folder(RECORDS, corner, 0), "header.spice")
    with open(path) as handle:
        match = re.search(r"^\.temp\s+(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise RecordError(f"{path} sets no temperature")
    return float(match.group(1))


def three_panels(title):
    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2), dpi=100, sharex=True)
    figure.suptitle(title)
    return figure, axes


def finish(figure, axes, png, legend="lower left"):
    axes[0].legend(loc=legend, fontsize=7, ncol=1)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_response(png):
    figure, axes = three_panels("Transimpedance of the dark channel, model (dashed) over the transistors")
    for setting, axis in enumerate(axes):
        for corner in CORNERS:
            path, columns = record(corner, setting, "channel_noise.txt")
            gain = column(columns, "onoise_spectrum", path) / column(columns, "inoise_spectrum", path)
            axis.semilogx(column(columns, "frequency", path), 20 * np.log10(gain), color=COLOURS[corner],
                          linewidth=1.5, label=f"{corner} transistors")
            path, columns = record(corner, setting, "model_ac.txt")
            axis.semilogx(column(columns, "frequency", path), 20 * np.log10(np.abs(column(columns, "zt", path))),
                          color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} model")
        axis.axhline(NOMINAL[setting] - 3, color="0.5", linewidth=0.8, linestyle=":")
        axis.axvline(40e3, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_xlim(10, 1e6)
        axis.set_ylim(NOMINAL[setting] - 20, NOMINAL[setting] + 5)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_title(f"Range {setting}")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("Transimpedance (dBOhm)")
    finish(figure, axes, png)


def plot_noise(png):
    figure, axes = three_panels("Input-referred noise, transistors with Rf and R1 added, and the model (dashed)")
    for setting, axis in enumerate(axes):
        for corner in CORNERS:
            path, columns = record(corner, setting, "channel_noise.txt")
            frequency = column(columns, "frequency", path)
            density = column(columns, "inoise_spectrum", path)
            path, values = record(corner, setting, "resistors.txt")
            resistors = {name: float(column(values, name, path)[0]) for name in ("rf", "r1", "r2")}
            total = np.sqrt(density**2 + characterise.added_thermal(resistors, temperature(corner)) ** 2)
            axis.loglog(frequency, total * 1e15, color=COLOURS[corner], linewidth=1.5, label=f"{corner} transistors")
            path, columns = record(corner, setting, "model_noise.txt")
            axis.loglog(column(columns, "frequency", path), column(columns, "inoise_spectrum", path) * 1e15,
                        color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} model")
        axis.axvspan(10, 40e3, color="0.9", zorder=0)
        axis.set_xlim(1, 1e6)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_title(f"Range {setting}")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("Input noise current (fA/rtHz)")
    finish(figure, axes, png, legend="upper right")


def transistor_wakeup(corner, setting):
    """The wake-up of the transistors: range 0 from the model bench, ranges 1 and 2 from make ranges."""
    if setting == 0:
        return record(corner, 0, "channel_wakeup.txt")
    path = os.path.join(RANGE_RECORDS, f"wakeup-range{setting}", corner, "spec", "wakeup",
                        f"{corner}_range_{setting}.0", "wakeup.txt")
    if not os.path.isfile(path):
        raise RecordError(f"no wake-up of range {setting} at {corner} ({path}), run make ranges")
    return path, read_wrdata(path)


def model_wakeup(corner, setting):
    """The model's wake-up in one range with its card at this corner, run here."""
    folder = os.path.join(RECORDS, "plots", corner)
    os.makedirs(folder, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = os.path.join(tables.run_folder(RECORDS, corner, 0), "header.spice")
    os.environ["SIGNOFF_CORNER"] = corner
    characterise.ROOT = ROOT
    characterise.model_wakeup(folder, f"wakeup_range{setting}", tables.corner_card(RECORDS, corner), setting)
    path = os.path.join(folder, f"wakeup_range{setting}.txt")
    return path, read_wrdata(path)


def shifted(path, columns):
    time = column(columns, "time", path)
    enable = column(columns, "v(en)", path)
    start = rising_crossing(time, enable, 0.5 * float(np.max(enable)))
    return (time - start) * 1e6, column(columns, "v(out)", path)


def plot_wakeup(png):
    figure, axes = three_panels("Wake-up with 0.3 of full scale, transistors and the model (dashed)")
    for setting, axis in enumerate(axes):
        for corner in CORNERS:
            time, out = shifted(*transistor_wakeup(corner, setting))
            axis.plot(time, out, color=COLOURS[corner], linewidth=1.5, label=f"{corner} transistors")
            time, out = shifted(*model_wakeup(corner, setting))
            axis.plot(time, out, color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} model")
        axis.set_xlim(-5, 40)
        axis.set_xlabel("Time after en rises (us)")
        axis.set_title(f"Range {setting}")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("out (V)")
    finish(figure, axes, png, legend="lower right")


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        plot_response(os.path.join(here, "response.png"))
        plot_noise(os.path.join(here, "noise.png"))
        plot_wakeup(os.path.join(here, "wakeup_ranges.png"))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
