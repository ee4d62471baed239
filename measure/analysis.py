"""Command benches whose analyses need a settled operating point."""

import os
import sys

from . import bandwidth, loop, noise, operating
from .records import RecordError, main_guard, run_folder


def bench(name):
    return os.path.join(os.getcwd(), "bench", f"{name}.spice")


def transimpedance(folder):
    deck = bench("ac")
    start = operating.settle(deck, folder, "mid", "0.5u")
    operating.analyse(deck, folder, "ac", "0.5u", start, {"ac.txt": "ac.txt"})
    bandwidth.main()


def input_noise(folder):
    deck = bench("noise")
    start = operating.settle(deck, folder, "dark", "0")
    operating.analyse(deck, folder, "noise", "0", start,
                      {"noise.txt": "noise.txt", "resistors.txt": "resistors.txt"})
    noise.main()


def tia_loop(folder):
    deck = bench("tia_loop")
    for index, light in enumerate(("0", "1u")):
        start = operating.settle(deck, folder, f"light{index}", light)
        operating.analyse(deck, folder, f"loop{index}", light, start, {"loop.txt": f"loop{index}.txt"})
    loop.report(folder, ["loop0", "loop1"])


def out_loop(folder):
    outer, miller = bench("out_loop"), bench("miller_loop")
    for index, light in enumerate(("0", "1u")):
        start = operating.settle(outer, folder, f"light{index}", light)
        operating.analyse(outer, folder, f"outer{index}", light, start, {"loop.txt": f"outer{index}.txt"})
        operating.analyse(miller, folder, f"inner{index}", light, start, {"loop.txt": f"inner{index}.txt"})
    loop.report(folder, ["outer0", "outer1", "inner0", "inner1"])


def out_amp_loop(folder):
    deck = bench("out_amp_loop")
    for index, level in enumerate(("0", "0.25")):
        start = operating.settle(deck, folder, f"level{index}", level, parameter="level")
        operating.analyse(deck, folder, f"loop{index}", level, start, {"loop.txt": f"loop{index}.txt"},
                          parameter="level")
    loop.report(folder, ["loop0", "loop1"])


BENCHES = {"ac": transimpedance, "noise": input_noise, "tia_loop": tia_loop, "out_loop": out_loop,
           "out_amp_loop": out_amp_loop}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise RecordError(f"name one bench of: {', '.join(BENCHES)}")
    BENCHES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main_guard(main)
