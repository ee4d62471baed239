"""Transimpedance ratios between adjacent ranges, read from the ac runs of make range-ratio."""

import argparse
import math
import os
import re

from .bench_io import RecordError, column, main_guard, read_wrdata

RANGES = (0, 1, 2)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NOMINAL = 5.0
SAMPLE = re.compile(r"_sample_(\d+)$")
BIAS_NODE = "xchannel.xpins.xdut.vbn"


def bench_folders(top, setting, tag):
    """Nominal folder and sample folders (by number) of one ac run."""
    run = os.path.join(top, f"ac-range{setting}", tag)
    spec = os.path.join(run, "spec", "ac")
    try:
        names = sorted(os.listdir(spec))
    except OSError:
        raise RecordError(f"{spec} is missing; make range-ratio runs the ac bench there") from None
    nominal = [name for name in names if not SAMPLE.search(name)]
    if len(nominal) != 1:
        raise RecordError(f"{spec} holds {len(nominal)} runs without samples, not one")
    samples = {int(SAMPLE.search(name).group(1)): os.path.join(spec, name)
               for name in names if SAMPLE.search(name)}
    return os.path.join(spec, nominal[0]), samples


def printed(folder, name="zt_dbohm"):
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise RecordError(f"{path} is missing") from None
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{path} holds {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{path}: {name} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is {found[0]}")
    return value


def ratio(upper_dbohm, lower_dbohm):
    return 10 ** ((upper_dbohm - lower_dbohm) / 20)


def error_pct(value):
    return (value / NOMINAL - 1) * 100


def deck_text(folder, name):
    """A deck of a run with its title, its range lines and its own folder's path left out."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise RecordError(f"{path} is missing") from None
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    kept = [line.replace(folder, "RUN") for line in lines if not re.match(r"\.param\s+range\s*=", line)]
    return "\n".join(kept)


def seed(folder):
    text = deck_text(folder, "header.spice")
    found = re.findall(r"\bseed=(\d+)", text)
    if len(found) != 1:
        raise RecordError(f"{folder}/header.spice sets {len(found)} seeds, not one")
    return int(found[0])


def bias_voltage(folder):
    path = os.path.join(folder, "operating.txt")
    return float(column(read_wrdata(path), BIAS_NODE, path)[0])


def same_draw(folders):
    """Check that one sample's runs in the three ranges drew the same mismatch.

    ngspice draws every AGAUSS in the order of the netlist from the seed, so
    the same seed and the same netlist give the same draw. The bias cell's
    vbn does not depend on the range, so it must then agree too, while it
    moves by millivolts from one sample to the next.
    """
    first = folders[0]
    for folder in folders[1:]:
        for name in ("header.spice", "cells.spice", "rest_mid.sp", "ac.sp"):
            if name == "ac.sp":
                # its nodesets are each range's own operating point
                mine = [line for line in deck_text(first, name).splitlines() if not line.startswith(".nodeset")]
                theirs = [line for line in deck_text(folder, name).splitlines() if not line.startswith(".nodeset")]
                same = mine == theirs
            else:
                same = deck_text(first, name) == deck_text(folder, name)
            if not same:
                raise RecordError(f"{name} of {first} and {folder} differ beyond the range")
    voltages = [bias_voltage(folder) for folder in folders]
    if max(voltages) - min(voltages) > 1e-6:
        raise RecordError(f"vbn differs between the ranges of one sample ({', '.join(map(str, voltages))} V), "
                          "so the draws are not the same")
    return seed(first), voltages[0]


def corner_rows(top):
    rows = []
    for corner in CORNERS:
        values = [printed(bench_folders(top, setting, corner)[0]) for setting in RANGES]
        rows.append((corner, values))
    return rows


def sample_rows(top):
    runs = [bench_folders(top, setting, "mismatch")[1] for setting in RANGES]
    numbers = sorted(runs[0])
    if not numbers:
        raise RecordError(f"{top}/ac-range0/mismatch holds no samples")
    for setting, samples in zip(RANGES, runs):
        if sorted(samples) != numbers:
            raise RecordError(f"range {setting} has samples {sorted(samples)}, range 0 has {numbers}")
    rows = []
    for number in numbers:
        folders = [samples[number] for samples in runs]
        draw_seed, voltage = same_draw(folders)
        values = [printed(folder) for folder in folders]
        rows.append((number, draw_seed, voltage, values))
    voltages = [voltage for _, _, voltage, _ in rows]
    if len(rows) > 1 and len(set(voltages)) < len(voltages):
        raise RecordError("two samples give the same vbn, so they may be one draw")
    return rows


def ratio_cells(values):
    upper, lower = ratio(values[0], values[1]), ratio(values[1], values[2])
    return [upper, error_pct(upper), lower, error_pct(lower)]


def spread_rows(ratios, width):
    """Least and greatest of each ratio column, padded to the table's width."""
    lines = []
    for label, pick in (("least", min), ("greatest", max)):
        cells = [pick(column_values) for column_values in zip(*ratios)]
        lines.append(f"| {label} |" + " |" * width + " " + " | ".join(format_ratio(cells)) + " |")
    return lines


def format_ratio(cells):
    return [f"{cells[0]:.4f}", f"{cells[1]:+.2f}", f"{cells[2]:.4f}", f"{cells[3]:+.2f}"]


HEAD = "Zt range 0 (dBOhm) | Zt range 1 (dBOhm) | Zt range 2 (dBOhm) | Range 0 / 1 | Error (%) | Range 1 / 2 | Error (%)"


def report(top):
    lines = ["| Corner | " + HEAD + " |", "|---" * 8 + "|"]
    ratios = []
    for corner, values in corner_rows(top):
        cells = ratio_cells(values)
        ratios.append(cells)
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3f}" for value in values) + " | "
                     + " | ".join(format_ratio(cells)) + " |")
    lines += spread_rows(ratios, 3)

    lines += ["", "| Sample | Seed | vbn (V) | " + HEAD + " |", "|---" * 10 + "|"]
    ratios = []
    for number, draw_seed, voltage, values in sample_rows(top):
        cells = ratio_cells(values)
        ratios.append(cells)
        lines.append(f"| {number} | {draw_seed} | {voltage:.6f} | " + " | ".join(f"{value:.3f}" for value in values)
                     + " | " + " | ".join(format_ratio(cells)) + " |")
    lines += spread_rows(ratios, 5)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="folder of the ac-rangeR runs, build/ranges")
    print(report(parser.parse_args().top))


if __name__ == "__main__":
    main_guard(main)
