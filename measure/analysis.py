"""Command benches whose analyses need a settled operating point, in the range that signoff asks for."""

import os
import sys

from . import bandwidth, loop, noise, operating
from .bench_io import RecordError, main_guard, print_figure, range_index, run_folder

BLOCKS = ("bias", "tia_opamp", "tia_feedback", "out_amp")


def bench(name):
    return os.path.join(os.getcwd(), "bench", f"{name}.spice")


def schematics_but(block):
    """Include lines for every block's schematic but the drawn one, which signoff supplies."""
    if block not in BLOCKS:
        raise RecordError(f"{block} is not a block of the channel")
    return "\n".join(f".include {os.path.join(os.getcwd(), 'spice', f'{cell}.spice')}"
                     for cell in BLOCKS if cell != block)


def transimpedance(folder):
    deck, setting = bench("ac"), range_index()
    start = operating.rest_point(deck, folder, "mid", "0.5", range_index=setting)
    operating.analyse(deck, folder, "ac", "0.5", start, {"ac.txt": "ac.txt"}, range_index=setting)
    bandwidth.main()


def input_noise(folder):
    deck, setting = bench("noise"), range_index()
    start = operating.rest_point(deck, folder, "dark", "0", range_index=setting)
    operating.analyse(deck, folder, "noise", "0", start,
                      {"noise.txt": "noise.txt", "resistors.txt": "resistors.txt"}, range_index=setting)
    noise.main()


def tia_loop(folder, setting=None, code=None):
    deck = bench("tia_loop")
    setting = range_index() if setting is None else setting
    for index, light in enumerate(("0", "1")):
        start = operating.rest_point(deck, folder, f"light{index}", light, range_index=setting, code=code)
        operating.analyse(deck, folder, f"loop{index}", light, start, {"loop.txt": f"loop{index}.txt"},
                          range_index=setting, code=code)
    loop.report(folder, ["loop0", "loop1"])


def tia_loop_code10(folder):
    """The loop at the invalid code 10, dark and at range 2's full scale."""
    tia_loop(folder, setting=2, code=2)


def out_loop(folder):
    outer, miller, setting = bench("out_loop"), bench("miller_loop"), range_index()
    for index, light in enumerate(("0", "1")):
        start = operating.rest_point(outer, folder, f"light{index}", light, range_index=setting)
        operating.analyse(outer, folder, f"outer{index}", light, start, {"loop.txt": f"outer{index}.txt"},
                          range_index=setting)
        operating.analyse(miller, folder, f"inner{index}", light, start, {"loop.txt": f"inner{index}.txt"},
                          range_index=setting)
    loop.report(folder, ["outer0", "outer1", "inner0", "inner1"])


def out_amp_loop(folder):
    deck = bench("out_amp_loop")
    for index, level in enumerate(("0", "0.25")):
        start = operating.rest_point(deck, folder, f"level{index}", level, parameter="level")
        operating.analyse(deck, folder, f"loop{index}", level, start, {"loop.txt": f"loop{index}.txt"},
                          parameter="level")
    loop.report(folder, ["loop0", "loop1"])


def tia_opamp_loop(folder):
    """The TIA loop with the drawn op-amp, dark and at full scale in every range."""
    deck, extra = bench("tia_loop"), schematics_but("tia_opamp")
    names = []
    for setting in (0, 1, 2):
        for index, light in enumerate(("0", "1")):
            tag = f"range{setting}_light{index}"
            start = operating.rest_point(deck, folder, tag, light, range_index=setting, extra=extra)
            operating.analyse(deck, folder, f"loop_{tag}", light, start, {"loop.txt": f"loop_{tag}.txt"},
                              range_index=setting, extra=extra)
            names.append(f"loop_{tag}")
    loop.report(folder, names)


def feedback_ac(folder):
    """The channel's bandwidth with the drawn feedback network, at half of full scale in every range."""
    deck, extra = bench("ac"), schematics_but("tia_feedback")
    widths = []
    for setting in (0, 1, 2):
        tag = f"range{setting}"
        start = operating.rest_point(deck, folder, tag, "0.5", range_index=setting, extra=extra)
        operating.analyse(deck, folder, f"ac_{tag}", "0.5", start, {"ac.txt": f"ac_{tag}.txt"},
                          range_index=setting, extra=extra)
        frequency, transimpedance = bandwidth.read_zt(os.path.join(folder, f"ac_{tag}.txt"))
        widths.append(bandwidth.bandwidth(frequency, transimpedance) / 1e3)
        print_figure(f"bw_{tag}_khz", widths[-1])
    print_figure("bw_khz", min(widths))


def macro_ac(folder):
    """The channel's transimpedance and bandwidth with the whole macro extracted, at half of full scale."""
    deck, setting = bench("macro_ac"), range_index()
    start = operating.rest_point(deck, folder, "mid", "0.5", range_index=setting)
    operating.analyse(deck, folder, "ac", "0.5", start, {"ac.txt": "ac.txt"}, range_index=setting)
    bandwidth.main()


BENCHES = {"ac": transimpedance, "macro_ac": macro_ac, "noise": input_noise, "tia_loop": tia_loop,
           "tia_loop_code10": tia_loop_code10, "out_loop": out_loop, "out_amp_loop": out_amp_loop,
           "tia_opamp_loop": tia_opamp_loop, "feedback_ac": feedback_ac}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise RecordError(f"name one bench of: {', '.join(BENCHES)}")
    BENCHES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main_guard(main)
