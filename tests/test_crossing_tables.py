import subprocess
import sys

from helpers import ROOT

CORNERS = ["ff_hot_low", "ss_passives_low", "ff_passives_high"]


def write_run(folder, corner, setting, bench, text):
    path = folder / corner / f"range{setting}"
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{bench}.txt").write_text(text)


def tables(folder):
    return subprocess.run([sys.executable, "doc/crossing_tables.py", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_a_missed_row_is_listed_and_a_silent_run_fails(tmp_path):
    for corner in CORNERS:
        bandwidth = 35.0 if corner == "ss_passives_low" else 60.0
        write_run(tmp_path, corner, 0, "ac", f"ac {corner}: zt_dbohm=120, zt_error_db=0, bw_khz={bandwidth}\n"
                                             f"ac {corner} range=1.0: zt_dbohm=106, zt_error_db=0, bw_khz=200\n")
    write_run(tmp_path, "ff_hot_low", 0, "noise", "noise ff_hot_low: the measure x found nothing\n")
    result = tables(tmp_path)
    assert result.returncode == 1
    assert "missed: bandwidth at ss_passives_low range 0: 35" in result.stdout
    assert "missed: bandwidth at ff_hot_low" not in result.stdout
    assert "failed: ff_hot_low range 0 noise" in result.stdout


def test_each_printed_range_goes_to_its_own_table(tmp_path):
    write_run(tmp_path, "ff_hot_low", 0, "ac", "ac ff_hot_low: zt_dbohm=120, zt_error_db=0, bw_khz=60\n"
                                               "ac ff_hot_low range=2.0: zt_dbohm=92, zt_error_db=-2.5, bw_khz=500\n")
    output = tables(tmp_path).stdout
    range0 = output.split("Range 1")[0]
    range2 = output.split("Range 2")[1].split("Block benches")[0]
    assert "| transimpedance | ac.zt_dbohm | 117 to 123 | 120 |" in range0
    assert "| range_transimpedance | ac.zt_error_db | -3 to 3 | -2.5 |" in range2
    assert "transimpedance | ac.zt_dbohm" not in range2


def test_a_figure_printed_twice_is_judged_at_both_ends(tmp_path):
    write_run(tmp_path, "ff_hot_low", 0, "ac", "ac ff_hot_low: zt_dbohm=118..124, zt_error_db=0, bw_khz=60\n")
    output = tables(tmp_path).stdout
    assert "118..124 (missed)" in output
