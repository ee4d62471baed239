import json
import os
import re
import shutil
import subprocess

import pytest

from helpers import ROOT

XSCHEM = os.path.join(ROOT, "xschem")
CASES = os.path.join(ROOT, "tests", "cases")
BLACKBOX = os.path.join(ROOT, "verilog", "humtia.v")
TOP = os.path.join(CASES, "humtia_top.v")
BLOCKS = ["bias", "tia_opamp", "tia_feedback", "out_amp", "humtia"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing")
    return path


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_pins(path, name):
    with open(path) as handle:
        text = handle.read()
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise AssertionError(f"{path} has no .subckt {name}")


def pin_order_errors(expected, found):
    errors = []
    if len(found) != len(expected):
        errors.append(f"{len(found)} pins instead of {len(expected)}")
    for index, (want, have) in enumerate(zip(expected, found)):
        if want != have:
            errors.append(f"pin {index + 1} is {have}, not {want}")
    return errors


# xschem in batch

def netlist(schematic, folder, *options, cwd=None, rcfile=True):
    """Netlist a schematic into folder and return the netlist's text.

    HOME gets its own .xschem folder and the undo buffer stays in memory,
    because several runs within a second otherwise fail on a shared one.
    """
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    settings = ["--rcfile", kit_rcfile()] if rcfile else ["--no_rcload"]
    command = [tool("xschem"), "-q", "-n", "-s", "-x", "--no_x", *settings,
               "--tcl", "set undo_type memory" + "".join(f"; {option}" for option in options),
               "-o", str(folder), schematic]
    result = subprocess.run(command, cwd=cwd or str(folder), env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True, timeout=120)
    path = folder / (os.path.splitext(os.path.basename(schematic))[0] + ".spice")
    assert path.is_file(), f"xschem wrote no netlist (exit {result.returncode}): {result.stderr}"
    assert result.returncode == 0, result.stderr
    return path.read_text()


def checked_netlist(text):
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise AssertionError("symbols not found: " + "; ".join(missing))
    return text


def instance_nets(text, cell):
    lines = [line.split() for line in logical_lines(text)]
    found = [words for words in lines if words and words[0].lower().startswith("x") and words[-1] == cell]
    assert len(found) == 1, f"{len(found)} instances of {cell}"
    return found[0][1:-1]


# pins

def test_the_subcircuit_has_eight_named_pins():
    pins = subcircuit_pins(os.path.join(ROOT, "spice", "humtia.spice"), "humtia")
    assert len(pins) == 8
    assert len(set(pins)) == 8


def test_a_wrong_pin_order_is_caught():
    pins = subcircuit_pins(os.path.join(ROOT, "spice", "humtia.spice"), "humtia")
    swapped = list(pins)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert pin_order_errors(pins, pins) == []
    assert pin_order_errors(pins, swapped) == [f"pin 4 is {pins[4]}, not {pins[3]}",
                                               f"pin 5 is {pins[3]}, not {pins[4]}"]
    assert pin_order_errors(pins, pins[:-1])
    assert pin_order_errors(pins, pins + ["spare"])


def test_the_symbol_netlists_the_subcircuit_pins_in_order(tmp_path):
    pins = subcircuit_pins(os.path.join(ROOT, "spice", "humtia.spice"), "humtia")
    text = checked_netlist(netlist(os.path.join(CASES, "humtia_pins.sch"), tmp_path,
                                   f"append XSCHEM_LIBRARY_PATH :{XSCHEM}"))
    assert pin_order_errors(pins, instance_nets(text, "humtia")) == []


# testbench

def test_the_testbench_places_the_macro_with_the_kit_library(tmp_path):
    pins = subcircuit_pins(os.path.join(ROOT, "spice", "humtia.spice"), "humtia")
    text = checked_netlist(netlist(os.path.join(XSCHEM, "humtia_tb.sch"), tmp_path, cwd=XSCHEM))

    # every pin on the net of its own name, vss on ground
    expected = ["GND" if pin == "vss" else pin for pin in pins]
    assert pin_order_errors(expected, instance_nets(text, "humtia")) == []

    libraries = [line.split() for line in text.splitlines() if line.lower().startswith(".lib ")]
    assert len(libraries) == 1
    assert libraries[0][1].endswith("libs.tech/combined/sky130.lib.spice") and libraries[0][2] == "tt"
    included = [os.path.realpath(line.split()[1]) for line in text.splitlines() if line.lower().startswith(".include ")]
    assert included == [os.path.realpath(os.path.join(ROOT, "spice", f"{block}.spice")) for block in BLOCKS]


def test_a_netlist_without_the_kit_symbols_fails(tmp_path):
    text = netlist(os.path.join(XSCHEM, "humtia_tb.sch"), tmp_path, cwd=XSCHEM, rcfile=False)
    with pytest.raises(AssertionError, match="IS MISSING"):
        checked_netlist(text)


def test_the_testbench_deck_gives_full_scale_at_tt(tmp_path):
    text = checked_netlist(netlist(os.path.join(XSCHEM, "humtia_tb.sch"), tmp_path, cwd=XSCHEM))
    deck = tmp_path / "humtia_tb.spice"
    assert deck.read_text() == text
    result = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=str(tmp_path),
                            env=dict(os.environ, HOME=str(tmp_path / "home")),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ["dark_v", "out_above_v", "pd_above_v", "supply_ua"]:
        assert name in printed, f"the deck printed no {name}: {result.stdout[-2000:]}"
    figures = {name: float(value) for name, value in printed.items()}

    # 1 uA through 250 kOhm and a gain of 4, with pd held at vref; a false
    # point of res_xhigh_po moves pd by volts and the supply current by a third
    assert 0.97 <= figures["out_above_v"] <= 1.03
    assert abs(figures["pd_above_v"]) <= 5e-3
    assert abs(figures["dark_v"]) <= 10e-3
    assert 200 <= figures["supply_ua"] <= 450


# Verilog blackbox

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_reads_the_blackbox_under_a_top(tmp_path, defines):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(tmp_path / "top.vvp"),
                             "-s", "humtia_top", BLACKBOX, TOP], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    assert (tmp_path / "top.vvp").is_file()


@pytest.mark.parametrize("defines, supplies", [([], False), (["-DUSE_POWER_PINS"], True)])
def test_yosys_reads_the_blackbox_with_the_subcircuit_pins(tmp_path, defines, supplies):
    pins = subcircuit_pins(os.path.join(ROOT, "spice", "humtia.spice"), "humtia")
    if not supplies:
        pins = [pin for pin in pins if pin not in ("vdd", "vss")]
    read = " ".join(defines)
    script = (f"read_verilog {read} {BLACKBOX}; read_verilog {read} {TOP}; "
              f"hierarchy -check -top humtia_top; write_json {tmp_path / 'top.json'}")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()

    with open(tmp_path / "top.json") as handle:
        modules = json.load(handle)["modules"]
    assert "blackbox" in modules["humtia"]["attributes"]
    assert pin_order_errors(pins, list(modules["humtia"]["ports"])) == []
    cells = [cell for cell in modules["humtia_top"]["cells"].values() if cell["type"] == "humtia"]
    assert len(cells) == 1
    assert sorted(cells[0]["connections"]) == sorted(pins)
