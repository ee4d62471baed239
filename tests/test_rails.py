import os
import shutil

import pytest

from measure import rails
from measure.bench_io import RecordError
from model import characterise

from helpers import ROOT, run_post

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# the post on its own

def test_a_run_inside_the_rails_passes():
    result = run_post("measure.rails", case("rails_run"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, node, volts", [
    ("rails_false", "xchannel.xpins.xdut.xfeedback.r12", "5.7e+09 V"),
    ("rails_negative", "xchannel.xpins.xdut.xfeedback.r3", "-41.2 V"),
    ("rails_out", "out", "2.6 V"),
])
def test_a_node_outside_the_rails_fails_and_is_named(name, node, volts):
    result = run_post("measure.rails", case(name))
    assert result.returncode != 0
    assert f"{node} at {volts}" in result.stderr


def test_the_node_furthest_outside_is_named():
    result = run_post("measure.rails", case("rails_two_off"))
    assert result.returncode != 0
    assert "xfeedback.r20 at -312 V" in result.stderr


@pytest.mark.parametrize("order", [["r2", "r20"], ["r20", "r2"]])
def test_the_furthest_node_is_named_in_either_order(order):
    values = {"r2": 47.5, "r20": -312.0}
    with pytest.raises(RecordError, match="r20 at -312 V"):
        rails.check_voltages({name: values[name] for name in order}, "run")


def test_the_rails_themselves_pass_and_just_beyond_fails():
    rails.check_voltages({"low": rails.RAILS[0], "high": rails.RAILS[1]}, "run")
    with pytest.raises(RecordError, match="high at 2.501 V"):
        rails.check_voltages({"low": rails.RAILS[0], "high": rails.RAILS[1] + 1e-3}, "run")


def test_a_record_missing_an_rf_node_fails():
    result = run_post("measure.rails", case("rails_missing"))
    assert result.returncode != 0
    assert "xchannel.xpins.xdut.xfeedback.r17" in result.stderr


def test_a_garbled_record_fails():
    result = run_post("measure.rails", case("rails_garbled"))
    assert result.returncode != 0


def test_no_record_fails(tmp_path):
    result = run_post("measure.rails", tmp_path)
    assert result.returncode != 0


def test_a_record_without_any_rf_node_fails(tmp_path):
    (tmp_path / "rails.txt").write_text("time out\n0 0\n1e-6 0.8\n")
    result = run_post("measure.rails", tmp_path)
    assert result.returncode != 0
    assert "0 strings" in result.stderr


def test_the_start_up_deck_needs_three_strings():
    assert run_post("measure.rails", case("rails_startup"), "--strings", "3").returncode == 0
    assert run_post("measure.rails", case("rails_startup")).returncode != 0
    assert run_post("measure.rails", case("rails_run"), "--strings", "3").returncode != 0


def test_rf_nodes_are_found_under_any_path_and_in_either_naming():
    names = ["xchannel.xdut.xfeedback.r3", "v(xslow.xpins.xdut.xfeedback.r4)", "xfeedback.r5", "xout.r1_mid", "out"]
    assert rails.rf_strings(names) == {"xchannel.xdut.xfeedback": {3}, "xslow.xpins.xdut.xfeedback": {4},
                                       "xfeedback": {5}}


# the benches' own scripts check before they print

@pytest.mark.parametrize("module, run", [("measure.settle", "wakeup_run"), ("measure.step", "step_run"),
                                         ("measure.thd", "thd_run"), ("measure.range_change", "range_change_run")])
def test_a_post_prints_nothing_from_a_false_run(tmp_path, module, run):
    folder = tmp_path / run
    shutil.copytree(case(run), folder)
    assert run_post(module, folder).returncode == 0
    shutil.copy(case("rails_false/rails.txt"), folder)
    result = run_post(module, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "xfeedback.r12 at 5.7e+09 V" in result.stderr


def test_the_start_up_post_wants_all_three_channels(tmp_path):
    shutil.copy(case("rails_run/rails.txt"), tmp_path)
    result = run_post("measure.power_on", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not 3" in result.stderr


def test_the_model_bench_keeps_and_checks_a_transistor_run(tmp_path):
    shutil.copy(case("rails_run/rails.txt"), tmp_path)
    characterise.kept_rails(str(tmp_path), "tia_wake")
    assert os.path.exists(tmp_path / "tia_wake_rails.txt")
    shutil.copy(case("rails_false/rails.txt"), tmp_path)
    with pytest.raises(RecordError, match="r12 at 5.7e"):
        characterise.kept_rails(str(tmp_path), "channel_wakeup")
