import json
import subprocess
import sys

import pytest

from helpers import ROOT

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = {"function": "V", "transimpedance": "dBOhm", "bandwidth": "kHz", "noise": "pA", "tia_phase_margin": "deg",
        "output_phase_margin": "deg", "wakeup": "us", "step": "us", "thd": "dBc", "hold": "mV", "vref_peak": "uA",
        "supply_powerdown": "nA", "range_change_settling": "us", "range_change_vref_peak": "uA",
        "range_transimpedance": "dB", "range_bandwidth": "kHz",
        "range_tia_phase_margin": "deg", "range_thd": "dBc", "range_hold": "mV", "range_vref_peak": "uA",
        "range_supply_powerdown": "nA"}


def make_run(folder, noise_pa=(60.0, 150.0, 600.0), active_ua=300.0):
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(CORNERS):
        for row, unit in ROWS.items():
            for setting in ((1, 2) if row.startswith("range_") and "change" not in row else (0,)):
                where = corner if setting == 0 else f"{corner} range={setting}"
                value = 0.1 * index if row == "range_transimpedance" else 100.0 + index
                lines.append(f"{row},{where},{value},{unit},configured")
        lines.append(f"noise,{corner},{noise_pa[0] + index},pA,configured")
        lines.append(f"range1_noise,{corner} range=1,{noise_pa[1] + index},pA,configured")
        lines.append(f"range2_noise,{corner} range=2,{noise_pa[2] + index},pA,configured")
        for setting in (0, 1, 2):
            log = folder / "spec" / "supply" / (corner if setting == 0 else f"{corner}_range_{setting}") / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"idd_active = -3e-4\nactive_ua = {active_ua + 10 * setting + index}\n")
    lines.append(f"supply_active,tt,{active_ua},uA,configured")
    lines.append(f"range_supply_active,tt range=2,{active_ua + 20},uA,configured")
    for sample in range(1, 9):
        for row in ("supply_active_mismatch", "wakeup_mismatch", "thd_mismatch", "hold_mismatch", "vref_peak_mismatch"):
            lines.append(f"{row},tt sample {sample},{sample},x,configured")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    names = list(ROWS) + ["noise", "range1_noise", "range2_noise", "supply_active", "range_supply_active",
                          "supply_active_mismatch", "wakeup_mismatch", "thd_mismatch", "hold_mismatch",
                          "vref_peak_mismatch"]
    report = {"verdict": "PASS", "checks": {"spec": {"items": [{"name": name, "status": "pass", "text": ""}
                                                               for name in names]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def tables(folder):
    return subprocess.run([sys.executable, "doc/range_tables.py", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def row_of(text, heading, label):
    part = text.split(heading, 1)[1]
    return next(line for line in part.splitlines() if line.startswith(f"| {label} |"))


def test_lower_ranges_read_their_nominal_plus_the_error(tmp_path):
    result = tables(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    line = row_of(result.stdout, "Range 2,", "Transimpedance")
    assert "| 92.04 dBOhm | 92.04 dBOhm (tt), 92.44 dBOhm (ff_hot) | 89.04 to 95.04 dBOhm |" in line


def test_dynamic_range_is_full_scale_over_the_worst_noise(tmp_path):
    result = tables(make_run(tmp_path))
    line = row_of(result.stdout, "Range 1,", "Dynamic range")
    assert "| 90.5 dB | 90.2 dB (ff_hot) |" in line and "at least 84.4 dB" in line


def test_active_current_is_read_at_every_corner(tmp_path):
    result = tables(make_run(tmp_path))
    line = row_of(result.stdout, "Range 1,", "Supply current, active")
    assert "| 310.0 uA | 314.0 uA (ff_hot) |" in line


@pytest.mark.parametrize("spoil", ["values", "log", "row"])
def test_a_missing_figure_fails(tmp_path, spoil):
    folder = make_run(tmp_path)
    if spoil == "values":
        values = folder / "spec" / "values.csv"
        values.write_text("\n".join(line for line in values.read_text().splitlines()
                                    if not line.startswith("range_bandwidth")) + "\n")
    elif spoil == "log":
        (folder / "spec" / "supply" / "ss_hot_range_1" / "run.log").write_text("active_ua = \n")
    else:
        report = json.loads((folder / "report.json").read_text())
        report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
        (folder / "report.json").write_text(json.dumps(report))
    result = tables(folder)
    assert result.returncode != 0 and "error" in result.stderr and result.stdout == ""


def test_range_change_has_its_own_table(tmp_path):
    result = tables(make_run(tmp_path))
    line = row_of(result.stdout, "Range change", "Range change settling")
    assert "| 100.00 us | 104.00 us (ff_hot) | at most 50 us |" in line


def test_active_current_that_disagrees_with_its_row_fails(tmp_path):
    make_run(tmp_path, active_ua=300.0)
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("supply_active,tt,300.0", "supply_active,tt,280.0"))
    result = tables(tmp_path)
    assert result.returncode != 0 and "supply_active" in result.stderr
