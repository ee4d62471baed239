# The tables of doc/crossings.md, from the printouts of make crossings: python3 doc/crossing_tables.py build/crossings

import math
import os
import re
import sys
import tomllib

CORNERS = ["ff_hot_low", "ss_passives_low", "ff_passives_high"]
BLOCK_BENCHES = ["bias", "tia_block", "out_block"]

# These two rows hold range 0's absolute transimpedance and noise, and
# ranges 1 and 2 have rows of their own for both figures.
RANGE_ZERO_ONLY = {"transimpedance", "noise"}

FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class RunError(Exception):
    pass


class Span(tuple):
    """A figure that one run printed more than once, from its least to its greatest value."""

    def __format__(self, spec):
        return f"{self[0]:{spec}}..{self[1]:{spec}}"


def number(text):
    if ".." in text:
        return Span(float(part) for part in text.split(".."))
    return float(text)


def read_printouts(folder):
    """Every printed figure, keyed by (corner, range, bench, figure), the runs that printed none and those that failed."""
    figures, silent, failed = {}, [], []
    for corner in CORNERS:
        for setting in (0, 1, 2):
            path = os.path.join(folder, corner, f"range{setting}")
            if not os.path.isdir(path):
                continue
            for name in sorted(os.listdir(path)):
                if not name.endswith(".txt"):
                    continue
                bench = name[:-4]
                printed = 0
                with open(os.path.join(path, name)) as handle:
                    for line in handle:
                        match = FIGURES.match(line.strip())
                        if not match or match.group(1) != bench or match.group(2) != corner:
                            continue
                        if "=" not in match.group(4):
                            failed.append(f"{corner} range {setting} {bench}: {match.group(4)}")
                            continue
                        # A run without --at also prints the ranges that its
                        # bench's range rows ask for, each on its own line.
                        settings = dict(item.split("=") for item in match.group(3).split())
                        printed_range = int(float(settings.get("range", setting)))
                        for item in match.group(4).split(", "):
                            figure, value = item.split("=")
                            figures[(corner, printed_range, bench, figure)] = number(value)
                            printed += 1
                if not printed:
                    silent.append(f"{corner} range {setting} {bench}")
    return figures, silent, failed


def rows():
    """The channel's rows at one corner each, without the mismatch and model rows."""
    found = []
    for name in ("humtia.limits.toml", "humtia.toml"):
        with open(os.path.join("signoff", name), "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    kept = []
    for row in found:
        if row.get("samples") or row["figure"].startswith("model."):
            continue
        # a row held at fewer corners whose figure another row holds at every corner
        if row.get("corners") and any(other["figure"] == row["figure"] and not other.get("corners")
                                      and not other.get("samples") and other.get("at") == row.get("at")
                                      for other in found):
            continue
        ranges = row.get("at", {}).get("range", 0)
        kept.append(dict(row, ranges=ranges if isinstance(ranges, list) else [ranges]))
    return kept


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def judge(row, value):
    if isinstance(value, Span):
        return all(judge(row, end) for end in value)
    if value is None or math.isnan(value):
        return False
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def applies(row, setting):
    if setting in row["ranges"] and row["ranges"] != [0]:
        return True
    if setting == 0:
        return row["ranges"] == [0]
    # a range-0 row stands in for a range that no row of its figure holds
    ranged = any(other["figure"] == row["figure"] and setting in other["ranges"] for other in rows())
    return row["ranges"] == [0] and not ranged and row["name"] not in RANGE_ZERO_ONLY


def main():
    if len(sys.argv) != 2:
        raise RunError("give the folder of make crossings")
    figures, silent, failed = read_printouts(sys.argv[1])
    missing, missed = [], []

    for setting in (0, 1, 2):
        print(f"\nRange {setting}\n")
        print("| Row | Figure | Limit | " + " | ".join(CORNERS) + " |")
        print("|---|---|---|" + "---|" * len(CORNERS))
        for row in rows():
            if not applies(row, setting):
                continue
            bench, figure = row["figure"].split(".")
            if setting and bench not in ("function", "ac", "noise", "tia_loop", "out_loop", "supply", "thd",
                                         "wakeup", "step"):
                continue
            cells = []
            for corner in CORNERS:
                value = figures.get((corner, setting, bench, figure))
                if value is None:
                    missing.append(f"{row['name']} at {corner} range {setting}")
                    cells.append("missing")
                    continue
                mark = ""
                if row.get("corners") and corner not in row["corners"]:
                    mark = " (for information)"
                elif row.get("stretch"):
                    mark = "" if judge(row, value) else " (stretch, missed)"
                elif not judge(row, value):
                    mark = " (missed)"
                    missed.append(f"{row['name']} at {corner} range {setting}: {value:.4g}")
                cells.append(f"{value:.4g}{mark}")
            print(f"| {row['name']} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + " |")

    print("\nBlock benches\n")
    print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench in BLOCK_BENCHES:
        names = sorted({key[3] for key in figures if key[2] == bench})
        if not names:
            missing.append(f"bench {bench}")
        for figure in names:
            cells = [f"{figures[(corner, 0, bench, figure)]:.4g}" if (corner, 0, bench, figure) in figures
                     else "missing" for corner in CORNERS]
            print(f"| {bench} | {figure} | " + " | ".join(cells) + " |")

    for run in silent:
        print(f"printed no figure: {run}")
    for run in failed:
        print(f"failed: {run}")
    for row in missed:
        print(f"missed: {row}")
    if silent or missing or failed:
        raise RunError(f"{len(silent)} runs printed no figure, {len(failed)} failed and {len(missing)} figures "
                       "are missing: " + "; ".join(missing[:5]))


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError, KeyError) as error:
        print(f"crossing_tables: {error}", file=sys.stderr)
        sys.exit(1)
