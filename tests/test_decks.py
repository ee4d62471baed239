import pytest

from measure import headroom, operating
from measure.records import RecordError

NETLIST = """* two cells
.subckt inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ unit
XR1 a b vss sky130_fd_pr__res_high_po_1p41 l=10
.ends inner
.subckt humtia vdd vss en vref pd out
XMp out en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xcore out pd vss inner
xspare pd out vss inner
.ends humtia
"""


def test_transistors_are_found_through_the_hierarchy():
    devices = headroom.transistors(headroom.subcircuits(NETLIST), "humtia", "xdut")
    assert sorted(name for name, _ in devices) == [
        "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8",
    ]


def test_a_missing_cell_fails():
    with pytest.raises(RecordError):
        headroom.transistors(headroom.subcircuits(NETLIST), "nothere", "xdut")


def test_deck_splits_at_its_control_block(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    title, netlist, control = operating.split_deck(deck)
    assert title == "* title"
    assert netlist == ["R1 a 0 1k"]
    assert control[0] == ".control" and control[-1] == ".end"


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(RecordError):
        operating.split_deck(deck)


def test_node_voltages_skip_branches_and_device_nodes(tmp_path):
    record = tmp_path / "settle.txt"
    record.write_text("time out vdd#branch m.x1.m1#body pd\n0 0 0 0 0\n1e-6 0.8 -1e-4 0.1 0.3\n")
    assert operating.node_voltages(record) == {"out": 0.8, "pd": 0.3}
    assert operating.node_voltages(record, last=False) == {"out": 0.0, "pd": 0.0}
