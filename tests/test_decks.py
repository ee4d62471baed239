import numpy as np
import pytest

from measure import headroom, operating
from measure.bench_io import RecordError, range_index
from model import characterise, tables

NETLIST = """* two cells under the open channel, and the top that wraps it
.subckt inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ unit
XR1 a b vss sky130_fd_pr__res_high_po_1p41 l=10
.ends inner
.subckt humtia vdd vss en rng0 rng1 vref pd out
xchannel vdd vss en rng0 rng1 vref pd out tia_out tia_out fb fb out humtia_open
.ends humtia
.subckt humtia_open vdd vss en rng0 rng1 vref pd out tia_drive tia_out inn fb cm
XMp out en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XSrange tia_out rng0 pd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
xcore out pd vss inner
xspare pd out vss inner
.ends humtia_open
"""


def test_transistors_are_found_through_the_hierarchy():
    devices = headroom.transistors(headroom.subcircuits(NETLIST), "humtia_open", "xchannel.xpins.xdut")
    assert sorted(name for name, _ in devices) == [
        "m.xchannel.xpins.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8",
        "m.xchannel.xpins.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt",
        "m.xchannel.xpins.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8",
        "m.xchannel.xpins.xdut.xsrange.msky130_fd_pr__nfet_01v8",
    ]


def test_the_top_reaches_the_same_transistors():
    cells = headroom.subcircuits(NETLIST)
    top = headroom.transistors(cells, "humtia", "xdut")
    assert len(top) == 4
    assert all(name.startswith("m.xdut.xchannel.") for name, _ in top)


def test_a_missing_cell_fails():
    with pytest.raises(RecordError):
        headroom.transistors(headroom.subcircuits(NETLIST), "nothere", "xdut")


@pytest.mark.parametrize("text, share", [("0", 0.0), ("1u", 1.0), ("0.3u", 0.3), ("1e-6", 1.0)])
def test_headroom_light_is_a_share_of_full_scale(text, share):
    assert headroom.share_of_full_scale(text) == pytest.approx(share)


def test_headroom_light_that_is_not_a_current_fails():
    with pytest.raises(RecordError):
        headroom.share_of_full_scale("full")


# range

@pytest.mark.parametrize("text, index", [(None, 0), ("0", 0), ("1.0", 1), ("2.0", 2)])
def test_range_comes_from_signoff(monkeypatch, text, index):
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_RANGE", text)
    assert range_index() == index


@pytest.mark.parametrize("text", ["", "two", "3", "1.5", "-1"])
def test_a_range_that_does_not_exist_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    with pytest.raises(RecordError):
        range_index()


def test_settings_write_the_range_after_the_light():
    assert operating.settings("light", "0.5", 2) == [".param light=0.5", ".param range=2"]
    assert operating.settings("level", "0.25", None) == [".param level=0.25"]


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
    record = tmp_path / "rest.txt"
    record.write_text("time out vdd#branch m.x1.m1#body pd\n0 0 0 0 0\n1e-6 0.8 -1e-4 0.1 0.3\n")
    assert operating.node_voltages(record) == {"out": 0.8, "pd": 0.3}
    assert operating.node_voltages(record, last=False) == {"out": 0.0, "pd": 0.0}


def fake_rest(tmp_path, monkeypatch, record):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(operating.spice, "corner_deck",
                        lambda source, folder, name, extra="", base=None: str(tmp_path / name))

    def run(path, folder):
        (tmp_path / "rest.txt").write_text(record)
        return ""

    monkeypatch.setattr(operating.spice, "run", run)
    return str(deck)


def test_a_rest_point_within_the_rails_is_kept(tmp_path, monkeypatch):
    deck = fake_rest(tmp_path, monkeypatch, "time pd fb xtia.tail\n1e-4 0.3 0.31 1.2\n")
    assert operating.rest_point(deck, str(tmp_path), "dark", "0") == {"pd": 0.3, "fb": 0.31, "xtia.tail": 1.2}


def test_a_rest_point_on_the_false_branch_fails(tmp_path, monkeypatch):
    deck = fake_rest(tmp_path, monkeypatch, "time pd xfeedback.r12\n1e-4 0.3 41.2\n")
    with pytest.raises(RecordError, match="xfeedback.r12 at 41.2 V"):
        operating.rest_point(deck, str(tmp_path), "dark", "0")


# model

def test_a_range_card_drives_the_model_in_that_range_alone():
    names = ("rf", "cf", "cin", "a0", "f1", "f2", "fz", "vnoise_white", "vnoise_flicker", "inoise_white", "idd_on")
    fitted = {f"{name}_2": index + 1.0 for index, name in enumerate(names)}
    fitted["out_f1"] = 7e5
    card = characterise.range_card(fitted, 2)
    for index, name in enumerate(names):
        assert card[name] == card[f"{name}_1"] == card[f"{name}_2"] == index + 1.0
    assert card["out_f1"] == 7e5


def test_a_block_starts_from_the_same_nodes_of_the_channel():
    channel = {"pd": 0.3, "tia_out": 0.31, "xchannel.xpins.xdut.vbp": 0.9, "xchannel.xpins.xdut.xtia.tail": 1.1,
               "xchannel.xpins.xdut.xbias.kick": 0.0, "xchannel.xpins.xdut.xout.stage": 0.7,
               "xchannel.xpins.enable": 1.8, "xchannel.rng0": 0.0}
    start = characterise.block_start(channel, characterise.TIA_RENAMES, {"inn": "pd", "tia_out": "tia_out"})
    assert start == {"vbp": 0.9, "xtia.tail": 1.1, "xbias.kick": 0.0, "rng0": 0.0, "inn": 0.3, "tia_out": 0.31}
    start = characterise.block_start(channel, characterise.OUT_AMP_RENAMES, {"inp": "tia_out"})
    assert start == {"vbp": 0.9, "xdut.stage": 0.7, "xbias.kick": 0.0, "inp": 0.31}


def test_a_block_pin_missing_from_the_channel_fails():
    with pytest.raises(RecordError):
        characterise.block_start({"pd": 0.3}, characterise.TIA_RENAMES, {"tia_out": "tia_out"})


def test_a_corner_card_takes_each_range_from_its_own_run(tmp_path):
    values = {0: "rf = 250000\nout_f1 = 700000\nq_wake = 2.6e-12\n", 1: "rf_1 = 50000\nout_f1 = 700001\n",
              2: "rf_2 = 10000\nout_f1 = 700002\n"}
    for setting, text in values.items():
        folder = tmp_path / f"range{setting}" / "tt" / "spec" / "model" / f"tt_range_{setting}.0"
        folder.mkdir(parents=True)
        (folder / "parameters.txt").write_text(text)
    card = tables.corner_card(str(tmp_path), "tt")
    assert card == {"rf": 250000, "rf_1": 50000, "rf_2": 10000, "out_f1": 700000, "q_wake": 2.6e-12}


def test_a_corner_card_with_a_range_missing_fails(tmp_path):
    with pytest.raises(RecordError):
        tables.corner_card(str(tmp_path), "tt")


def test_the_wake_up_lag_puts_the_peak_where_the_block_has_it():
    tau_wake, tau = 1.3e-6, 2.1e-6
    lag = characterise.kick_lag(2.26e-6, tau_wake, tau)
    time = np.linspace(0, 20e-6, 20001)
    response = characterise.wake_response(time, tau_wake, lag, tau)
    assert time[np.argmax(response)] == pytest.approx(2.26e-6, abs=15e-9)
    # the tail is the one that tia_wake turns back into a charge
    late = np.array([0.0, 60e-6])
    tail = characterise.wake_response(late, tau_wake, lag, tau)[-1] * np.exp(late[-1] / tau)
    assert tail == pytest.approx(1 / ((1 - tau_wake / tau) * (1 - lag / tau)), rel=1e-6)


def test_a_wake_up_peak_earlier_than_the_enable_lag_allows_fails():
    with pytest.raises(RecordError):
        characterise.kick_lag(0.2e-6, 1.3e-6, 2.1e-6)


def test_an_exponential_tail_is_read_back():
    time = np.linspace(0, 20e-6, 2001)
    excess = 0.76 * np.exp(-time / 2.1e-6) - 0.5 * np.exp(-time / 0.4e-6)
    amplitude, tau = characterise.exponential_tail(time, excess, 2e-3, 0.5 * np.max(excess))
    assert (amplitude, tau) == (pytest.approx(0.76, rel=2e-3), pytest.approx(2.1e-6, rel=2e-3))
