import numpy as np
import pytest

from helpers import figures, write_record
from measure import analysis, loop, operating
from measure.bench_io import RecordError


def one_pole_record(path, corner_hz):
    frequency = np.logspace(1, 7, 241)
    zt = 1e6 / (1 + 1j * frequency / corner_hz)
    write_record(path, ["frequency", "zt", "zt"], [(f, z.real, z.imag) for f, z in zip(frequency, zt)])


def fake_runs(monkeypatch, tmp_path, write=None):
    """Settling and analysis runs that only note their settings and write the kept record."""
    calls = []

    def rest_point(deck, folder, tag, light, **settings):
        calls.append(("rest", tag, light, settings))
        return {}

    def analyse(deck, folder, tag, light, start, outputs, **settings):
        calls.append(("analyse", tag, light, settings))
        for kept in outputs.values():
            if write:
                write(tmp_path / kept, settings["range_index"])
        return ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(operating, "rest_point", rest_point)
    monkeypatch.setattr(operating, "analyse", analyse)
    return calls


# schematics of the undrawn blocks

def test_every_other_block_is_included():
    lines = analysis.schematics_but("tia_feedback").splitlines()
    assert [line.rsplit("/", 1)[1] for line in lines] == ["bias.spice", "tia_opamp.spice", "out_amp.spice"]
    assert all(line.startswith(".include /") for line in lines)


def test_a_block_that_does_not_exist_fails():
    with pytest.raises(RecordError):
        analysis.schematics_but("nokit_block")


# feedback_ac

@pytest.mark.parametrize("corners, lowest", [((80e3, 280e3, 360e3), 0), ((360e3, 280e3, 80e3), 2)])
def test_feedback_bandwidth_is_the_lowest_range(tmp_path, monkeypatch, capsys, corners, lowest):
    fake_runs(monkeypatch, tmp_path, lambda path, setting: one_pole_record(path, corners[setting]))
    analysis.feedback_ac(str(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert printed["bw_khz"] == pytest.approx(printed[f"bw_range{lowest}_khz"])
    assert printed["bw_khz"] == pytest.approx(80.0, rel=0.02)
    assert printed["bw_range1_khz"] == pytest.approx(280.0, rel=0.02)


def test_feedback_runs_every_range_with_the_other_schematics(tmp_path, monkeypatch, capsys):
    calls = fake_runs(monkeypatch, tmp_path, lambda path, setting: one_pole_record(path, 80e3))
    analysis.feedback_ac(str(tmp_path))
    assert [settings["range_index"] for kind, _, _, settings in calls if kind == "analyse"] == [0, 1, 2]
    assert all(light == "0.5" for _, _, light, _ in calls)
    assert all("tia_feedback.spice" not in settings["extra"] and "tia_opamp.spice" in settings["extra"]
               for _, _, _, settings in calls)


def test_a_garbled_feedback_record_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, tmp_path, lambda path, setting: path.write_text("frequency zt zt\n1 2\n"))
    with pytest.raises(RecordError):
        analysis.feedback_ac(str(tmp_path))


# tia_opamp_loop

def test_opamp_loop_is_read_dark_and_at_full_scale_in_every_range(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, tmp_path)
    reported = []
    monkeypatch.setattr(loop, "report", lambda folder, names: reported.extend(names))
    analysis.tia_opamp_loop(str(tmp_path))
    runs = [(settings["range_index"], light) for kind, _, light, settings in calls if kind == "analyse"]
    assert runs == [(0, "0"), (0, "1"), (1, "0"), (1, "1"), (2, "0"), (2, "1")]
    assert len(set(reported)) == 6
    assert all("tia_opamp.spice" not in settings["extra"] and "tia_feedback.spice" in settings["extra"]
               for _, _, _, settings in calls)
