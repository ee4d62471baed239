# Step, wake-up and power-on plots from the runs of make sweeps: python3 doc/plots/transients.py

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from measure.bench_io import RecordError, column, read_wrdata  # noqa: E402
from measure.settle import rising_crossing  # noqa: E402
from model.tables import run_folder  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def record(bench, corner, name):
    path = os.path.join(RECORDS, bench, corner, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise RecordError(f"no {bench} record at {corner} ({path}), run make sweeps")
    return path, read_wrdata(path)


def plot_step(png):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        path, columns = record("step", corner, "step.txt")
        time = column(columns, "time", path) * 1e6
        upper.plot(time, column(columns, "v(out)", path), color=COLOURS[corner], linewidth=1, label=corner)
        if corner == "tt":
            lower.plot(time, column(columns, "light", path) * 1e6, color="0.3", linewidth=1)

    upper.set_xlim(100, 550)
    upper.set_ylabel("out (V)")
    upper.set_title("Steps of 1 uA and of a 2 uA overload, each way")
    upper.grid(True, alpha=0.3)
    upper.legend(loc="upper left", fontsize=8)
    lower.set_xlabel("Time (us)")
    lower.set_ylabel("Photocurrent (uA)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_wakeup(png):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        path, columns = record("wakeup", corner, "wakeup.txt")
        time = column(columns, "time", path)
        enable = column(columns, "v(en)", path)
        start = rising_crossing(time, enable, 0.5 * float(np.max(enable)))
        shifted = (time - start) * 1e6
        upper.plot(shifted, column(columns, "v(out)", path), color=COLOURS[corner], linewidth=1, label=corner)
        lower.plot(shifted, enable, color=COLOURS[corner], linewidth=1)

        path = os.path.join(run_folder(os.path.join(RECORDS, "model"), corner, 0), "model_wakeup.txt")
        columns = read_wrdata(path)
        time = column(columns, "time", path)
        enable = column(columns, "v(en)", path)
        start = rising_crossing(time, enable, 0.5 * float(np.max(enable)))
        upper.plot((time - start) * 1e6, column(columns, "v(out)", path), color=COLOURS[corner], linewidth=1,
                   linestyle="--", label=f"{corner} model")

    upper.set_xlim(-10, 60)
    upper.set_ylabel("out (V)")
    upper.set_title("Wake-up with 0.3 uA of photocurrent, transistors and model (dashed)")
    upper.grid(True, alpha=0.3)
    upper.legend(loc="lower right", fontsize=8)
    lower.set_xlabel("Time after en rises (us)")
    lower.set_ylabel("en (V)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_power_on(png):
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        path, columns = record("startup", corner, "power_on.txt")
        supply = column(columns, "v(vdd_off)", path)
        axis.plot(supply, column(columns, "v(out_off)", path), color=COLOURS[corner], linewidth=1,
                  label=f"{corner} out")
        axis.plot(supply, column(columns, "v(vref_off)", path), color=COLOURS[corner], linewidth=1,
                  linestyle=":", label=f"{corner} vref")
    axis.set_xlabel("Supply (V), ramped over 1 ms")
    axis.set_ylabel("Voltage (V)")
    axis.set_title("Power-on with en low and 0.3 uA of photocurrent")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        plot_step(os.path.join(here, "step.png"))
        plot_wakeup(os.path.join(here, "wakeup.png"))
        plot_power_on(os.path.join(here, "power_on.png"))
    except RecordError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
