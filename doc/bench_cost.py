# Processor time of each bench from a log of ngspice runs: python3 doc/bench_cost.py LOG
#
# Each line of the log is "user system elapsed folder" for one ngspice run, as
# /usr/bin/time -f "%U %S %e $PWD" writes it around ngspice. A run belongs to
# the bench whose folder holds it under spec/, and a fault's runs count as
# faults.

import collections
import re
import sys

FOLDER = re.compile(r"/signoff/(?P<config>[^/]+)/(?:spec/(?P<bench>[^/]+)/(?P<run>[^/]+)|(?P<faults>faults)/)")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_cost.py LOG")
    seconds = collections.defaultdict(float)
    runs = collections.defaultdict(set)
    calls = 0
    with open(sys.argv[1]) as handle:
        for line in handle:
            if line.startswith("Command exited") or line.startswith("Command terminated"):
                continue
            parts = line.split(maxsplit=3)
            if len(parts) != 4:
                sys.exit(f"unread line: {line.rstrip()}")
            match = FOLDER.search(parts[3])
            if not match:
                sys.exit(f"a run outside a sign-off folder: {parts[3]}")
            name = "faults" if match["faults"] else match["bench"]
            key = (match["config"], name)
            seconds[key] += float(parts[0]) + float(parts[1])
            runs[key].add(parts[3] if match["faults"] else match["run"])
            calls += 1

    total = sum(seconds.values())
    print("| Configuration | Bench | Runs | Processor time (min) | Each run (s) |")
    print("|---|---|---|---|---|")
    for key in sorted(seconds, key=seconds.get, reverse=True):
        count = len(runs[key])
        print(f"| {key[0]} | {key[1]} | {count} | {seconds[key] / 60:.1f} | {seconds[key] / count:.0f} |")
    print(f"\n{calls} ngspice runs, {total / 60:.1f} min of processor time in all.")


if __name__ == "__main__":
    main()
