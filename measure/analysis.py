"""Command benches whose analyses need a settled operating point, in the range that signoff asks for."""

import os
import sys

from . import bandwidth, loop, noise, operating
from .records import RecordError, main_guard, range_index, run_folder


def bench(name):
    return os.path.join(os.getcwd(), "bench", f"{name}.spice")


def transimpedance(folder):
    deck, setting = bench("ac"), range_index()
    start = operating.settle(deck, folder, "mid", "0.5", range_index=setting)
    operating.analyse(deck, folder, "ac", "0.5", start, {"ac.txt": "ac.txt"}, range_index=setting)
    bandwidth.main()


def input_noise(folder):
    deck, setting = bench("noise"), range_index()
    start = operating.settle(deck, folder, "dark", "0", range_index=setting)
    operating.analyse(deck, folder, "noise", "0", start,
                      {"noise.txt": "noise.txt", "resistors.txt": "resistors.txt"}, range_index=setting)
    noise.main()


def tia_loop(folder, setting=None, code=None):
    deck = bench("tia_loop")
    setting = range_index() if setting is None else setting
    for index, light in enumerate(("0", "1")):
        start = operating.settle(deck, folder, f"light{index}", light, range_index=setting, code=code)
        operating.analyse(deck, folder, f"loop{index}", light, start, {"loop.txt": f"loop{index}.txt"},
                          range_index=setting, code=code)
    loop.report(folder, ["loop0", "loop1"])


def tia_loop_code10(folder):
    """The loop at the invalid code 10, dark and at range 2's full scale."""
    tia_loop(folder, setting=2, code=2)


def out_loop(folder):
    outer, miller, setting = bench("out_loop"), bench("miller_loop"), range_index()
    for index, light in enumerate(("0", "1")):
        start = operating.settle(outer, folder, f"light{index}", light, range_index=setting)
        operating.analyse(outer, folder, f"outer{index}", light, start, {"loop.txt": f"outer{index}.txt"},
                          range_index=setting)
        operating.analyse(miller, folder, f"inner{index}", light, start, {"loop.txt": f"inner{index}.txt"},
                          range_index=setting)
    loop.report(folder, ["outer0", "outer1", "inner0", "inner1"])


def out_amp_loop(folder):
    deck = bench("out_amp_loop")
    for index, level in enumerate(("0", "0.25")):
        start = operating.settle(deck, folder, f"level{index}", level, parameter="level")
        operating.analyse(deck, folder, f"loop{index}", level, start, {"loop.txt": f"loop{index}.txt"},
                          parameter="level")
    loop.report(folder, ["loop0", "loop1"])


BENCHES = {"ac": transimpedance, "noise": input_noise, "tia_loop": tia_loop,
           "tia_loop_code10": tia_loop_code10, "out_loop": out_loop, "out_amp_loop": out_amp_loop}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise RecordError(f"name one bench of: {', '.join(BENCHES)}")
    BENCHES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main_guard(main)
