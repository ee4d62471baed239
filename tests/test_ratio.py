import math
import shutil

import pytest

from helpers import run_post, write_record
from measure import ratio
from measure.bench_io import RecordError

STEP_DB = 20 * math.log10(5)


def write_run(folder, zt, seed=1, setting=0, vbn=0.614, corner="tt", sample=None):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"zt_dbohm = {zt}\nzt_error_db = 0.01\nbw_khz = 80.1\n")
    title = f"* {corner} range={setting}.0" + (f" sample {sample}" if sample else "")
    (folder / "header.spice").write_text(f"{title}\n.param MC_MM_SWITCH=1\n.option seed={seed} num_threads=1\n"
                                         f".temp 27\n.param range={setting}.0\n")
    (folder / "cells.spice").write_text("X1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74\n")
    deck = (f"* humtia transimpedance and bandwidth\n.include {folder}/header.spice\n"
            f".param range = 0\n.param light=0.5\n.param range={setting}\n")
    (folder / "rest_mid.sp").write_text(deck)
    (folder / "ac.sp").write_text(deck + f".nodeset v(out)={0.8 + setting / 100}\n")
    write_record(folder / "operating.txt", ["xchannel.range0", "xchannel.xpins.xdut.vbn"], [(1.8, vbn)])


def make_runs(top, corner_zt=None, sample_zt=None):
    """Run folders of make range-ratio with given transimpedances per range."""
    corner_zt = corner_zt or {corner: (120.0, 120.0 - STEP_DB, 120.0 - 2 * STEP_DB) for corner in ratio.CORNERS}
    sample_zt = sample_zt or {number: (120.0, 120.0 - STEP_DB, 120.0 - 2 * STEP_DB) for number in (1, 2, 3)}
    for setting in ratio.RANGES:
        for corner, values in corner_zt.items():
            write_run(top / f"ac-range{setting}" / corner / "spec" / "ac" / f"{corner}_range_{setting}.0",
                      values[setting], setting=setting, corner=corner)
        spec = top / f"ac-range{setting}" / "mismatch" / "spec" / "ac"
        write_run(spec / f"tt_range_{setting}.0", sample_zt[1][setting], setting=setting)
        for number, values in sample_zt.items():
            write_run(spec / f"tt_range_{setting}.0_sample_{number}", values[setting], seed=number,
                      setting=setting, vbn=0.61 + number / 1000, sample=number)
    return top


def table_rows(text, first):
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith(f"| {first}")]


def test_ranges_exactly_five_apart_have_no_error(tmp_path):
    text = ratio.report(str(make_runs(tmp_path)))
    rows = table_rows(text, "tt") + table_rows(text, "ss_") + table_rows(text, "ff_")
    assert len(rows) == 5
    for row in rows:
        assert row[4] == "5.0000" and row[6] == "5.0000"
        assert float(row[5]) == 0 and float(row[7]) == 0


def test_ratio_and_error_of_one_corner(tmp_path):
    corner_zt = {corner: (120.0, 106.0, 92.5) for corner in ratio.CORNERS}
    corner_zt["ss_hot"] = (121.0, 106.0, 92.0)
    text = ratio.report(str(make_runs(tmp_path, corner_zt=corner_zt)))
    row = table_rows(text, "ss_hot")[0]
    assert float(row[4]) == pytest.approx(10 ** (15 / 20), abs=1e-4)
    assert float(row[5]) == pytest.approx((10 ** (15 / 20) / 5 - 1) * 100, abs=0.01)
    assert float(row[6]) == pytest.approx(10 ** (14 / 20), abs=1e-4)
    least, greatest = table_rows(text, "least")[0], table_rows(text, "greatest")[0]
    assert float(greatest[4]) == pytest.approx(10 ** (15 / 20), abs=1e-4)
    assert float(least[4]) == pytest.approx(10 ** (14 / 20), abs=1e-4)
    assert float(least[6]) == pytest.approx(10 ** (13.5 / 20), abs=1e-4)


def test_samples_show_their_seed_and_bias_and_their_spread(tmp_path):
    sample_zt = {1: (120.0, 106.0, 92.0), 2: (120.1, 106.0, 92.1), 3: (119.9, 106.0, 91.9)}
    text = ratio.report(str(make_runs(tmp_path, sample_zt=sample_zt)))
    rows = [row for row in table_rows(text, "") if row[0] in ("1", "2", "3")]
    assert [(row[1], row[2]) for row in rows] == [("1", "0.611000"), ("2", "0.612000"), ("3", "0.613000")]
    spreads = [row for row in table_rows(text, "least") + table_rows(text, "greatest")]
    sample_least, sample_greatest = spreads[1], spreads[3]
    assert float(sample_least[6]) == pytest.approx(10 ** (13.9 / 20), abs=1e-4)
    assert float(sample_greatest[6]) == pytest.approx(10 ** (14.1 / 20), abs=1e-4)
    assert float(sample_least[8]) == pytest.approx(10 ** (13.9 / 20), abs=1e-4)


def test_a_missing_corner_run_fails(tmp_path):
    top = make_runs(tmp_path)
    shutil.rmtree(top / "ac-range1" / "ff_hot")
    with pytest.raises(RecordError, match="ff_hot"):
        ratio.report(str(top))


@pytest.mark.parametrize("text", ["bw_khz = 80\n", "zt_dbohm = oops\n", "zt_dbohm = nan\n",
                                  "zt_dbohm = 1\nzt_dbohm = 2\n", ""])
def test_an_unparsed_figure_fails(tmp_path, text):
    top = make_runs(tmp_path)
    (top / "ac-range2" / "ss_cold" / "spec" / "ac" / "ss_cold_range_2.0" / "command.log").write_text(text)
    with pytest.raises(RecordError):
        ratio.report(str(top))


def test_a_run_that_wrote_no_log_fails(tmp_path):
    top = make_runs(tmp_path)
    (top / "ac-range0" / "mismatch" / "spec" / "ac" / "tt_range_0.0_sample_2" / "command.log").unlink()
    with pytest.raises(RecordError, match="command.log"):
        ratio.report(str(top))


def test_a_range_with_other_samples_fails(tmp_path):
    top = make_runs(tmp_path)
    shutil.rmtree(top / "ac-range2" / "mismatch" / "spec" / "ac" / "tt_range_2.0_sample_3")
    with pytest.raises(RecordError, match="samples"):
        ratio.report(str(top))


def test_another_seed_in_one_range_fails(tmp_path):
    top = make_runs(tmp_path)
    header = top / "ac-range1" / "mismatch" / "spec" / "ac" / "tt_range_1.0_sample_2" / "header.spice"
    header.write_text(header.read_text().replace("seed=2", "seed=7"))
    with pytest.raises(RecordError, match="header.spice"):
        ratio.report(str(top))


def test_another_netlist_in_one_range_fails(tmp_path):
    top = make_runs(tmp_path)
    (top / "ac-range2" / "mismatch" / "spec" / "ac" / "tt_range_2.0_sample_1" / "cells.spice").write_text("X2\n")
    with pytest.raises(RecordError, match="cells.spice"):
        ratio.report(str(top))


def test_another_bias_point_in_one_range_fails(tmp_path):
    top = make_runs(tmp_path)
    folder = top / "ac-range1" / "mismatch" / "spec" / "ac" / "tt_range_1.0_sample_3"
    write_record(folder / "operating.txt", ["xchannel.range0", "xchannel.xpins.xdut.vbn"], [(1.8, 0.62)])
    with pytest.raises(RecordError, match="vbn"):
        ratio.report(str(top))


def test_two_samples_with_one_bias_point_fail(tmp_path):
    top = make_runs(tmp_path)
    for setting in ratio.RANGES:
        folder = top / f"ac-range{setting}" / "mismatch" / "spec" / "ac" / f"tt_range_{setting}.0_sample_2"
        write_record(folder / "operating.txt", ["xchannel.range0", "xchannel.xpins.xdut.vbn"], [(1.8, 0.611)])
    with pytest.raises(RecordError, match="one draw"):
        ratio.report(str(top))


def test_command_fails_without_runs(tmp_path):
    result = run_post("measure.ratio", tmp_path, str(tmp_path))
    assert result.returncode == 1
    assert "make range-ratio" in result.stderr
    assert result.stdout == ""
