import pytest

from measure.bench_io import RecordError
from measure.straps import farads, strap_capacitance

TOP = """* two blocks joined by a strap
.subckt humtia vdd vss a out
xfirst vdd vss a mid first
xsecond vdd vss mid out second
.ends humtia
"""
FIRST = """.subckt first vdd vss in out
C0 in vss 2f
C1 out vss 3f
C2 in out 1f
C3 inner vss 5f
.ends first
"""
SECOND = """.subckt second vdd vss in out
C0 in vss 4f
C1 in out 0.5f
.ends second
"""
# the strap adds 10 fF from mid to vss, 2 fF from mid to a, and 1 fF from
# mid to an inner net of the first block
MACRO = """.subckt humtia vdd vss a out
C0 a vss 2f
C1 mid vss 17f
C2 a mid 3f
C3 mid out 0.5f
C4 xfirst_inner vss 5f
C5 mid xfirst_inner 1f
.ends humtia
"""


def write(folder, texts):
    for name, text in texts.items():
        (folder / name).write_text(text)


def test_the_strap_share_of_each_net(tmp_path):
    write(tmp_path, {"top.spice": TOP, "first.spice": FIRST, "second.spice": SECOND, "macro.spice": MACRO})
    total, coupling = strap_capacitance(str(tmp_path / "macro.spice"), str(tmp_path), str(tmp_path / "top.spice"))
    assert total["mid"] == pytest.approx(13e-15)
    assert total["a"] == pytest.approx(2e-15)
    assert total["out"] == pytest.approx(0.0, abs=1e-20)
    assert coupling[("mid", "vss")] == pytest.approx(10e-15)
    assert coupling[("mid", "a")] == pytest.approx(2e-15)


def test_a_block_with_other_ports_fails(tmp_path):
    write(tmp_path, {"top.spice": TOP, "first.spice": FIRST.replace(" in out\n", " in\n", 1),
                     "second.spice": SECOND, "macro.spice": MACRO})
    with pytest.raises(RecordError):
        strap_capacitance(str(tmp_path / "macro.spice"), str(tmp_path), str(tmp_path / "top.spice"))


def test_a_missing_block_extraction_fails(tmp_path):
    write(tmp_path, {"top.spice": TOP, "first.spice": FIRST, "macro.spice": MACRO})
    with pytest.raises(RecordError):
        strap_capacitance(str(tmp_path / "macro.spice"), str(tmp_path), str(tmp_path / "top.spice"))


def test_a_macro_without_the_top_fails(tmp_path):
    write(tmp_path, {"top.spice": TOP, "first.spice": FIRST, "second.spice": SECOND,
                     "macro.spice": MACRO.replace("humtia", "other")})
    with pytest.raises(RecordError):
        strap_capacitance(str(tmp_path / "macro.spice"), str(tmp_path), str(tmp_path / "top.spice"))


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("0.3p", 0.3e-12)])
def test_capacitance_units(text, value):
    assert farads(text) == pytest.approx(value)


def test_a_garbled_capacitance_fails():
    with pytest.raises(RecordError):
        farads("2 fF")
