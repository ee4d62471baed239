# Tables of the records document's THD, step, wake-up and power-on sections, from the printouts of make sweeps: python3 doc/sweep_tables.py

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bench_io import RecordError  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
LEVELS = ["0u1", "0u2", "0u3", "0u5", "0u7", "1u0"]


def figures(bench, corner):
    """The figures that signoff sim printed for one bench at one corner."""
    path = os.path.join(RECORDS, bench, f"{corner}.txt")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise RecordError(f"{path} is missing, run make sweeps") from None
    match = re.search(rf"^{bench} {corner}(?: [^:]*)?: (.*)$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"{path} holds no figures of {bench} at {corner}")
    values = {}
    for pair in match.group(1).split(", "):
        name, _, value = pair.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {pair!r} is not a figure") from None
    return values


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    try:
        rows = []
        for corner in CORNERS:
            values = figures("thd_level", corner)
            rows.append([corner] + [f"{values[f'thd_{level}_dbc']:.2f}" for level in LEVELS])
        print(table(["Corner", "0.1 uA", "0.2 uA", "0.3 uA", "0.5 uA", "0.7 uA", "1.0 uA"], rows) + "\n")

        rows = []
        for corner in CORNERS:
            values = figures("step", corner)
            rows.append([corner, f"{SUPPLY[corner]:.2f}"]
                        + [f"{values[name]:.2f}" for name in ("settle_rise_full_us", "settle_fall_full_us",
                                                               "settle_rise_over_us", "settle_fall_over_us",
                                                               "settle_us")]
                        + [f"{values['clip_over_v']:.4f}", f"{values['release_over_us']:.2f}"])
        print(table(["Corner", "vdd (V)", "Rise 1 uA (us)", "Fall 1 uA (us)", "Rise 2 uA (us)", "Fall 2 uA (us)",
                     "Longest (us)", "Clip (V)", "Release (us)"], rows) + "\n")

        rows = []
        for corner in ("tt", "ss_cold", "ff_hot"):
            wake, power = figures("wakeup", corner), figures("startup", corner)
            rows.append([corner, f"{wake['settle_us']:.2f}", f"{wake['overshoot_mv']:.1f}",
                         f"{power['held_from_v']:.3f}", f"{power['unheld_out_mv']:.1f}"])
        print(table(["Corner", "Wake-up to 3 mV (us)", "Overshoot above final (mV)",
                     "Supply from which out stays within 10 mV of vref (V)", "out below 0.5 V of supply (mV)"], rows))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
