# Two sign-off runs' row figures side by side: python3 doc/compare_values.py BEFORE.csv AFTER.csv
#
# Each file is a spec/values.csv that signoff leaves. A figure in dB may move
# 0.2 dB, a margin 0.5 deg and any other figure 1% before it is marked.

import csv
import sys


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        sys.exit(f"{path} is not a values.csv of signoff")
    return {(row["row"], row["where"]): (float(row["value"]), row["unit"]) for row in rows}


def moved(before, after, unit):
    if unit.startswith("dB"):
        return abs(after - before) > 0.2
    if unit == "deg":
        return abs(after - before) > 0.5
    return abs(after - before) > 0.01 * abs(before)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_values.py BEFORE.csv AFTER.csv")
    before, after = read(sys.argv[1]), read(sys.argv[2])
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after))
        sys.exit(f"the runs hold different figures, for example {missing[0]}")

    print("| Row | Where | Before | After | Change | Unit | |")
    print("|---|---|---|---|---|---|---|")
    marked = 0
    for key in before:
        (old, unit), (new, _) = before[key], after[key]
        change = f"{(new - old):+.3g}" if unit.startswith("dB") or unit == "deg" else (
            f"{100 * (new / old - 1):+.2f}%" if old else "n/a")
        flag = "moved" if moved(old, new, unit) else ""
        marked += bool(flag)
        print(f"| {key[0]} | {key[1]} | {old:.6g} | {new:.6g} | {change} | {unit} | {flag} |")
    print(f"\n{len(before)} figures, {marked} moved beyond the tolerance.")


if __name__ == "__main__":
    main()
