import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import power_on, settle, step, thd_level
from measure.bench_io import RecordError

from helpers import ROOT, figures, good_rails, write_record

THD_DECK = os.path.join(ROOT, "bench", "thd.spice")


# overload step

EDGES = (100e-6, 200e-6, 300e-6, 400e-6)


def clipped_record(clip=1.6, delay=2e-6, tau=2e-6, stuck=False):
    """Steps of 1 uA and 2 uA into a gain of 1 V/uA above 0.3 V, with the
    output held at `clip`, and leaving it `delay` after the overload ends."""
    time = np.linspace(0, 500e-6, 100001)
    light = np.zeros_like(time)
    out = np.full_like(time, 0.3)

    up = (time >= EDGES[0]) & (time < EDGES[1])
    light[up] = 1e-6
    out[up] = 1.3 - np.exp(-(time[up] - EDGES[0]) / tau)
    down = (time >= EDGES[1]) & (time < EDGES[2])
    out[down] = 0.3 + np.exp(-(time[down] - EDGES[1]) / tau)

    overload = (time >= EDGES[2]) & (time < EDGES[3])
    light[overload] = 2e-6
    out[overload] = np.minimum(2.3 - 2.0 * np.exp(-(time[overload] - EDGES[2]) / tau), clip)

    after = time >= EDGES[3]
    out[after] = clip
    if not stuck:
        falling = time >= EDGES[3] + delay
        out[falling] = 0.3 + (clip - 0.3) * np.exp(-(time[falling] - EDGES[3] - delay) / tau)
    return time, out, light


def test_overload_clip_level_and_release():
    time, out, _ = clipped_record(clip=1.6, delay=2e-6, tau=2e-6)
    clip, release = step.overload(time, out, EDGES[2], EDGES[3], hold=5e-6)
    assert clip == pytest.approx(1.6)
    assert release == pytest.approx(2e-6 + 2e-6 * math.log(1 / 0.9), rel=1e-3)


def test_overload_that_never_releases_fails():
    time, out, _ = clipped_record(stuck=True)
    with pytest.raises(RecordError):
        step.overload(time, out, EDGES[2], EDGES[3], hold=5e-6)


def test_overload_edges_outside_the_record_fail():
    time, out, _ = clipped_record()
    with pytest.raises(RecordError):
        step.overload(time, out, EDGES[2], 600e-6, hold=5e-6)


def test_step_post_prints_the_overload(tmp_path):
    time, out, light = clipped_record(clip=1.6, delay=3e-6, tau=2e-6)
    write_record(tmp_path / "step.txt", ["time", "v(out)", "light"], np.column_stack([time, out, light]))
    good_rails(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.step"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["clip_over_v"] == pytest.approx(1.6)
    assert values["release_over_us"] == pytest.approx(3 + 2 * math.log(1 / 0.9), rel=1e-3)
    assert values["settle_fall_over_us"] == pytest.approx(3 + 2 * math.log(1.3 / 3e-3), rel=5e-3)
    assert set(values) == {"settle_rise_full_us", "settle_fall_full_us", "settle_rise_over_us",
                           "settle_fall_over_us", "settle_us", "clip_over_v", "release_over_us"}


# THD against level

def test_level_deck_changes_the_photocurrent_and_the_range_alone():
    with open(THD_DECK) as handle:
        original = handle.read().splitlines()
    changed = thd_level.level_deck(THD_DECK, 0.1, 2).splitlines()
    control = changed.index(".control")
    assert changed[control - 1] == ".param range=2"
    del changed[control - 1]
    assert len(changed) == len(original)
    differ = [(old, new) for old, new in zip(original, changed) if old != new]
    assert differ == [("Iph pd 0 SIN({0.5*full_scale} {0.5*full_scale} 1k 0.1m)",
                       "Iph pd 0 SIN({0.1*full_scale} {0.1*full_scale} 1k 0.1m)")]


@pytest.mark.parametrize("source", ["Iph pd 0 0.5u\n.control\n.endc\n",
                                    "Iph pd 0 SIN(0.5u 0.5u 1k 0.5m)\n.control\n.endc\n" * 2,
                                    "Iph pd 0 SIN(0.5u 0.5u 1k 0.5m)\n"])
def test_level_deck_needs_one_sine_source_and_one_control_block(tmp_path, source):
    deck = tmp_path / "thd.spice"
    deck.write_text("* thd\nXpd pd photodiode\n" + source + ".end\n")
    with pytest.raises(RecordError):
        thd_level.level_deck(deck, 0.1, 0)


def test_levels_are_named_apart():
    tags = [tag for tag, _ in thd_level.LEVELS]
    assert len(set(tags)) == len(tags)
    assert ("1u0", 0.5) in thd_level.LEVELS


def test_a_failed_level_fails_the_bench_after_the_rest(tmp_path, monkeypatch, capsys):
    def run_level(deck, folder, tag, share, setting):
        if tag == "0u3":
            raise RecordError("ngspice failed")
        return -80.0 + share

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    monkeypatch.setattr(thd_level, "run_level", run_level)
    with pytest.raises(RecordError, match="0.15 of full scale"):
        thd_level.main()
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {f"thd_{tag}_dbc" for tag, _ in thd_level.LEVELS if tag != "0u3"}


@pytest.mark.parametrize("sign, worst", [(1, -79.5), (-1, -80.05)])
def test_worst_level_is_the_highest(tmp_path, monkeypatch, capsys, sign, worst):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    monkeypatch.setattr(thd_level, "run_level",
                        lambda deck, folder, tag, share, setting: -80.0 + sign * share)
    thd_level.main()
    assert figures(capsys.readouterr().out)["thd_worst_dbc"] == pytest.approx(worst)


@pytest.mark.parametrize("text, setting", [(None, 0), ("2.0", 2)])
def test_every_level_runs_in_the_range_asked_for(tmp_path, monkeypatch, capsys, text, setting):
    settings = []

    def run_level(deck, folder, tag, share, setting):
        settings.append(setting)
        return -80.0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_RANGE", text)
    monkeypatch.setattr(thd_level, "run_level", run_level)
    thd_level.main()
    assert settings == [setting] * len(thd_level.LEVELS)


def test_thd_level_fails_without_the_corner_netlist(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.thd_level"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# wake-up overshoot

def test_overshoot_of_a_damped_wake_up():
    tau, omega = 5e-6, 2 * math.pi / 20e-6
    time = np.linspace(0, 60e-6, 60001)
    out = 0.6 - 0.3 * np.exp(-time / tau) * np.cos(omega * time)
    peak_time = (math.pi - math.atan(1 / (omega * tau))) / omega
    peak = -0.3 * math.exp(-peak_time / tau) * math.cos(omega * peak_time)
    assert settle.overshoot(time, out, 0.0, 0.6) == pytest.approx(peak, rel=1e-6)


def test_a_wake_up_from_below_has_no_overshoot():
    time = np.linspace(0, 60e-6, 601)
    out = 0.6 - 0.3 * np.exp(-time / 5e-6)
    assert settle.overshoot(time, out, 0.0, 0.6) == 0.0


def test_overshoot_counts_only_after_the_start():
    time = np.linspace(0, 10e-6, 101)
    out = np.where(time < 2e-6, 0.9, 0.61)
    assert settle.overshoot(time, out, 5e-6, 0.6) == pytest.approx(0.01)


# power-on hold

def test_held_from_is_the_supply_after_the_last_exit():
    supply = np.linspace(0, 1.8, 181)
    reference = np.full(supply.size, 0.3)
    out = np.where(supply < 1.0, 0.03, 0.299)
    out[120] = 0.25
    assert power_on.held_from(supply, out, reference, 10e-3) == pytest.approx(supply[121])


def test_held_from_when_always_held():
    supply = np.linspace(0, 1.8, 19)
    assert power_on.held_from(supply, np.full(19, 0.3), np.full(19, 0.3), 10e-3) == 0.0


@pytest.mark.parametrize("spoil", ["ends_outside", "ragged", "band"])
def test_held_from_refuses_garbled_input(spoil):
    supply = np.linspace(0, 1.8, 19)
    out, reference, band = np.full(19, 0.3), np.full(19, 0.3), 10e-3
    if spoil == "ends_outside":
        out[-1] = 0.2
    elif spoil == "ragged":
        out = out[:-1]
    else:
        band = 0
    with pytest.raises(RecordError):
        power_on.held_from(supply, out, reference, band)
