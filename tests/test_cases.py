import filecmp
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import bandwidth, loop, noise, range_change, settle, step, thd
from measure.bench_io import RecordError, print_figure, read_wrdata

from helpers import ROOT, figures, run_post

CASES = os.path.join(ROOT, "tests", "cases")
BOLTZMANN = 1.380649e-23


def record(name):
    return read_wrdata(os.path.join(CASES, name))


def case_without(tmp_path, case, name):
    folder = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), folder)
    (folder / name).unlink()
    return folder


def spoiled(time, signal, how):
    """The pair of arrays with one fault, for the functions that take arrays."""
    time = np.array(time, dtype=float)
    signal = np.array(signal)
    if how == "ragged":
        return time, signal[:-1]
    if how == "short":
        return time[:1], signal[:1]
    if how == "empty":
        return time[:0], signal[:0]
    if how == "falling":
        time[[5, 6]] = time[[6, 5]]
        return time, signal
    raise ValueError(how)


# case records

def test_case_records_are_what_the_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(os.path.relpath(os.path.join(folder, name), tmp_path)
                     for folder, _, names in os.walk(tmp_path) for name in names)
    committed = sorted(os.path.relpath(os.path.join(folder, name), CASES)
                       for folder, _, names in os.walk(CASES) for name in names if name.endswith(".txt"))
    assert written == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_figure_that_is_not_a_number_fails(value, capsys):
    with pytest.raises(RecordError):
        print_figure("settle_us", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("module", ["measure.noise", "measure.bandwidth", "measure.settle",
                                    "measure.step", "measure.thd", "measure.loop", "measure.range_change"])
def test_posts_fail_without_a_run_folder(module):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# integrate_rms

@pytest.mark.parametrize("name, low, high, expected", [
    ("flat", 10, 40e3, 1e-12 * math.sqrt(40e3 - 10)),
    ("flat", 1, 1e6, 1e-12 * math.sqrt(1e6 - 1)),
    ("flicker", 10, 40e3, 1e-12 * math.sqrt(math.log(4e3))),
    ("corner", 10, 40e3, 0.2e-12 * math.sqrt(40e3 - 10 + 1e3 * math.log(4e3))),
    ("rising", 100, 200, 1e-15 * math.sqrt((200**2 - 100**2) / 2)),
    ("rising", 1e3, 40e3, 1e-15 * math.sqrt((40e3**2 - 1e3**2) / 2)),
])
def test_noise_shapes_integrate_to_their_closed_forms(name, low, high, expected):
    shapes = record("noise_shapes.txt")
    assert noise.integrate_rms(shapes["frequency"], shapes[name], low, high) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(40e3, 10), (10, 10), (0.5, 40e3), (10, 2e6)])
def test_noise_band_that_is_reversed_or_outside_fails(low, high):
    shapes = record("noise_shapes.txt")
    with pytest.raises(RecordError):
        noise.integrate_rms(shapes["frequency"], shapes["flat"], low, high)


@pytest.mark.parametrize("how", ["ragged", "short", "empty", "falling", "negative", "zero"])
def test_garbled_noise_records_fail(how):
    shapes = record("noise_shapes.txt")
    frequency, density = shapes["frequency"].copy(), shapes["corner"].copy()
    if how == "negative":
        density[90] = -density[90]
    elif how == "zero":
        frequency[0] = 0.0
    else:
        frequency, density = spoiled(frequency, density, how)
    with pytest.raises(RecordError):
        noise.integrate_rms(frequency, density, 10, 40e3)


def test_noise_record_with_two_frequencies_swapped_fails():
    with pytest.raises(RecordError):
        falling = record("noise_falling.txt")
        noise.integrate_rms(falling["frequency"], falling["inoise_spectrum"], 10, 40e3)


# thermal_current_density

def test_thermal_density_of_r1_when_hot():
    assert noise.thermal_current_density(20e3, 85) == pytest.approx(0.99446e-12, rel=1e-4)
    assert noise.thermal_current_density(1e6, 27) == pytest.approx(0.12875e-12, rel=1e-4)
    assert noise.thermal_current_density(40e3, 85) == pytest.approx(0.99446e-12 / math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("resistance", [0.0, -250e3])
def test_thermal_density_of_a_resistance_that_is_not_positive_fails(resistance):
    with pytest.raises(RecordError):
        noise.thermal_current_density(resistance, 27)


def test_thermal_density_below_absolute_zero_fails():
    with pytest.raises(RecordError):
        noise.thermal_current_density(250e3, -300)


# noise post

def test_noise_post_at_a_hot_corner():
    result = run_post("measure.noise", os.path.join(CASES, "noise_run"), temperature="85")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    four_kt = 4 * BOLTZMANN * (85 + 273.15)
    r1_gain = 60e3 / (250e3 * (1 + 60e3 / 20e3))
    added = math.sqrt(four_kt / 250e3 + four_kt / 20e3 * r1_gain**2)
    simulated = 0.1e-12 * math.sqrt(40e3 - 10 + 1e3 * math.log(4e3))
    assert values["in_added_fa"] == pytest.approx(added * 1e15, rel=1e-4)
    assert values["in_sim_pa"] == pytest.approx(simulated * 1e12, rel=1e-3)
    assert values["in_rms_pa"] == pytest.approx(math.sqrt(simulated**2 + added**2 * (40e3 - 10)) * 1e12, rel=1e-3)


@pytest.mark.parametrize("missing", ["noise.txt", "resistors.txt"])
def test_noise_post_fails_without_a_record(tmp_path, missing):
    result = run_post("measure.noise", case_without(tmp_path, "noise_run", missing))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["noise_negative", "noise_no_rf"])
def test_noise_post_fails_on_a_garbled_record(case):
    result = run_post("measure.noise", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("temperature", [None, "hot"])
def test_noise_post_fails_without_a_temperature(temperature):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "noise_run"))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# gain_at

@pytest.mark.parametrize("at, level_db", [
    (100, 0.0), (1e3, 0.0), (math.sqrt(4e3 * 5e3), -3.0), (6e3, -6.0),
    (9e3, -6 + 6 * math.log10(9 / 8) / math.log10(10 / 8)), (300e3, -20 * math.log10(3)), (1e7, -40.0),
])
def test_gain_at_follows_straight_lines_in_db(at, level_db):
    notch = record("ac_notch.txt")
    assert bandwidth.gain_at(notch["frequency"], notch["zt"], at) == pytest.approx(10 ** (level_db / 20), rel=1e-9)


def test_gain_at_of_a_two_pole_transimpedance():
    ac = record("ac_two_pole/ac.txt")
    expected = 250e3 / abs((1 + 1j * 1e3 / 20e3) * (1 + 1j * 1e3 / 200e3))
    assert bandwidth.gain_at(ac["frequency"], ac["zt"], 1e3) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("at", [99.0, 1.01e7])
def test_gain_at_outside_the_sweep_fails(at):
    notch = record("ac_notch.txt")
    with pytest.raises(RecordError):
        bandwidth.gain_at(notch["frequency"], notch["zt"], at)


@pytest.mark.parametrize("how", [
    "ragged",
    "empty",
    "falling",
    "zero",
])
def test_gain_at_of_a_garbled_record_fails(how):
    ac = record("ac_two_pole/ac.txt")
    frequency, gain = ac["frequency"], ac["zt"].copy()
    if how == "zero":
        gain[60] = 0
    else:
        frequency, gain = spoiled(frequency, gain, how)
    with pytest.raises(RecordError):
        bandwidth.gain_at(frequency, gain, 1e3)


# bandwidth

def two_pole_bandwidth(first, second, reference=1e3):
    """Where |1/((1+jf/first)(1+jf/second))| is 3 dB below its value at the reference."""
    target = (1 + (reference / first) ** 2) * (1 + (reference / second) ** 2) * 10**0.3
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - target
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def peaked_bandwidth(natural, quality, reference=1e3):
    """The same for 1/(1-(f/natural)^2+jf/(natural quality)), on its falling side."""
    u = (reference / natural) ** 2
    target = ((1 - u) ** 2 + u / quality**2) * 10**0.3
    b, c = -(2 - 1 / quality**2), 1 - target
    return natural * math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)


def test_bandwidth_of_two_poles():
    ac = record("ac_two_pole/ac.txt")
    expected = two_pole_bandwidth(20e3, 200e3)
    assert bandwidth.bandwidth(ac["frequency"], ac["zt"]) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_past_a_peak():
    peaked = record("ac_peaked.txt")
    expected = peaked_bandwidth(100e3, 2.0)
    assert bandwidth.bandwidth(peaked["frequency"], peaked["zt"]) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_is_the_first_fall_above_the_reference():
    # the notch is the first fall past 1 kHz, the pole the first past 20 kHz
    notch = record("ac_notch.txt")
    frequency, gain = notch["frequency"], notch["zt"]
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(math.sqrt(4e3 * 5e3), rel=1e-9)
    assert bandwidth.bandwidth(frequency, gain, reference=20e3) == pytest.approx(10**5.15, rel=1e-9)


@pytest.mark.parametrize("how", ["ragged", "short", "empty", "falling", "zero"])
def test_garbled_ac_records_fail(how):
    ac = record("ac_two_pole/ac.txt")
    frequency, gain = ac["frequency"], ac["zt"].copy()
    if how == "zero":
        gain[120] = 0
    else:
        frequency, gain = spoiled(frequency, gain, how)
    with pytest.raises(RecordError):
        bandwidth.bandwidth(frequency, gain)


def test_bandwidth_from_a_reference_outside_the_sweep_fails():
    ac = record("ac_two_pole/ac.txt")
    with pytest.raises(RecordError):
        bandwidth.bandwidth(ac["frequency"], ac["zt"], reference=1)


# ac post

def test_ac_post_of_two_poles():
    result = run_post("measure.bandwidth", os.path.join(CASES, "ac_two_pole"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    zt = 250e3 / abs((1 + 1j * 1e3 / 20e3) * (1 + 1j * 1e3 / 200e3))
    assert values["zt_dbohm"] == pytest.approx(20 * math.log10(zt), abs=1e-3)
    assert values["zt_error_db"] == pytest.approx(20 * math.log10(zt / 1e6), abs=1e-3)
    assert values["bw_khz"] == pytest.approx(two_pole_bandwidth(20e3, 200e3) / 1e3, rel=1e-3)


@pytest.mark.parametrize("setting, nominal", [("0", 1e6), ("1.0", 200e3), ("2.0", 40e3)])
def test_ac_post_measures_against_the_nominal_of_its_range(setting, nominal):
    result = run_post("measure.bandwidth", os.path.join(CASES, "ac_two_pole"), setting=setting)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    zt = 250e3 / abs((1 + 1j * 1e3 / 20e3) * (1 + 1j * 1e3 / 200e3))
    assert values["zt_error_db"] == pytest.approx(20 * math.log10(zt / nominal), abs=1e-3)
    assert values["zt_dbohm"] - values["zt_error_db"] == pytest.approx(20 * math.log10(nominal), abs=1e-3)


@pytest.mark.parametrize("setting", ["3", "", "high"])
def test_ac_post_in_a_range_that_does_not_exist_fails(setting):
    result = run_post("measure.bandwidth", os.path.join(CASES, "ac_two_pole"), setting=setting)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ac_post_fails_without_a_record(tmp_path):
    result = run_post("measure.bandwidth", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["ac_garbled", "ac_no_zt"])
def test_ac_post_fails_on_a_garbled_record(case):
    result = run_post("measure.bandwidth", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_ac_post_fails_on_frequencies_out_of_order():
    # zt_dbohm is printed before bandwidth refuses the sweep, so only the exit status is judged
    assert run_post("measure.bandwidth", os.path.join(CASES, "ac_falling")).returncode != 0


# rising_crossing

def test_enable_crosses_half_way_up_its_ramp():
    wakeup = record("wakeup_run/wakeup.txt")
    assert settle.rising_crossing(wakeup["time"], wakeup["v(en)"], 0.9) == pytest.approx(20.05e-6, abs=1e-12)


def test_enable_that_never_rises_fails():
    wakeup = record("wakeup_no_edge/wakeup.txt")
    with pytest.raises(RecordError):
        settle.rising_crossing(wakeup["time"], wakeup["v(en)"], 0.9)


def test_rising_crossing_of_ragged_arrays_fails():
    wakeup = record("wakeup_run/wakeup.txt")
    with pytest.raises(RecordError):
        settle.rising_crossing(wakeup["time"], wakeup["v(en)"][:-10], 0.9)


# settling_time

def test_settling_to_the_mean_of_the_tail():
    tail = record("settle_tail.txt")
    time, rise = tail["time"], tail["rise"]
    # the ripple averages to 0.6 V over the last six samples but ends at 0.601 V
    settled = pytest.approx(4e-6 * math.log(100), rel=1e-3)
    assert settle.settling_time(time, rise, 10e-6, 3e-3, hold=5.5e-6) == settled
    assert settle.settling_time(time, rise, 10e-6, 3e-3, final=0.6) == settled
    assert settle.settling_time(time, rise, 10e-6, 3e-3) == pytest.approx(4e-6 * math.log(150), rel=1e-3)


def test_settling_ignores_what_comes_before_the_start():
    tail = record("settle_tail.txt")
    assert settle.settling_time(tail["time"], tail["quiet"], 10e-6, 3e-3) == 0.0


@pytest.mark.parametrize("start", [-1e-6, 100e-6, 200e-6])
def test_settling_from_a_start_outside_the_record_fails(start):
    tail = record("settle_tail.txt")
    with pytest.raises(RecordError):
        settle.settling_time(tail["time"], tail["rise"], start, 3e-3)


@pytest.mark.parametrize("how", ["ragged", "short", "empty"])
def test_settling_of_a_garbled_record_fails(how):
    tail = record("settle_tail.txt")
    time, signal = spoiled(tail["time"], tail["rise"], how)
    with pytest.raises(RecordError):
        settle.settling_time(time, signal, 0.0, 3e-3)


# wakeup post

def test_wakeup_post_settles_from_above():
    result = run_post("measure.settle", os.path.join(CASES, "wakeup_run"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(5 * math.log(100), rel=1e-3)


def test_wakeup_post_fails_without_a_record(tmp_path):
    result = run_post("measure.settle", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["wakeup_garbled", "wakeup_no_edge"])
def test_wakeup_post_fails_on_a_garbled_record(case):
    result = run_post("measure.settle", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_wakeup_post_fails_when_time_starts_again():
    assert run_post("measure.settle", os.path.join(CASES, "wakeup_restart")).returncode != 0


# step_edges

@pytest.mark.parametrize("name, edges", [
    ("pulse", [10e-6, 20e-6]), ("medium", [10e-6, 20e-6]), ("small", []), ("ramp", [2.25e-6]),
])
def test_edges_are_half_a_least_step_away(name, edges):
    levels = record("step_levels.txt")
    assert step.step_edges(levels["time"], levels[name], 0.5e-6) == pytest.approx(edges, abs=1e-12)


def test_a_record_that_ends_during_a_step_fails():
    levels = record("step_levels.txt")
    during = levels["time"] <= 10.5e-6
    with pytest.raises(RecordError):
        step.step_edges(levels["time"][during], levels["pulse"][during], 0.5e-6)


@pytest.mark.parametrize("how", ["ragged", "short", "empty"])
def test_edges_of_a_garbled_record_fail(how):
    levels = record("step_levels.txt")
    time, level = spoiled(levels["time"], levels["pulse"], how)
    with pytest.raises(RecordError):
        step.step_edges(time, level, 0.5e-6)


@pytest.mark.parametrize("least_step", [0.0, -0.5e-6])
def test_edges_without_a_positive_least_step_fail(least_step):
    levels = record("step_levels.txt")
    with pytest.raises(RecordError):
        step.step_edges(levels["time"], levels["pulse"], least_step)


# step_settling

STEP_TAUS = (3e-6, 1e-6, 2e-6, 1.5e-6)
STEP_SWINGS = (0.25, 0.25, 0.5, 0.5)


def test_settling_of_each_edge_in_its_own_order():
    steps = record("step_run/step.txt")
    time = steps["time"]
    times = step.step_settling(time, steps["v(out)"], step.step_edges(time, steps["light"], 0.5e-6), 3e-3, 5e-6)
    assert times == pytest.approx([tau * math.log(swing / 3e-3) for tau, swing in zip(STEP_TAUS, STEP_SWINGS)],
                                  rel=5e-3)


@pytest.mark.parametrize("edges", [[], [50e-6, 53e-6]])
def test_step_settling_without_room_for_each_edge_fails(edges):
    steps = record("step_run/step.txt")
    with pytest.raises(RecordError):
        step.step_settling(steps["time"], steps["v(out)"], edges, 3e-3, 5e-6)


@pytest.mark.parametrize("how", [
    "ragged",
    "empty",
])
def test_step_settling_of_a_garbled_record_fails(how):
    steps = record("step_run/step.txt")
    time, out = spoiled(steps["time"], steps["v(out)"], how)
    with pytest.raises(RecordError):
        step.step_settling(time, out, [50e-6, 100e-6], 3e-3, 5e-6)


# step post

def test_step_post_names_each_edge():
    result = run_post("measure.step", os.path.join(CASES, "step_run"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = [tau * math.log(swing / 3e-3) * 1e6 for tau, swing in zip(STEP_TAUS, STEP_SWINGS)]
    for name, value in zip(("rise_full", "fall_full", "rise_over", "fall_over"), expected):
        assert values[f"settle_{name}_us"] == pytest.approx(value, rel=5e-3), name
    assert values["settle_us"] == pytest.approx(expected[0], rel=5e-3)


@pytest.mark.parametrize("case", ["step_garbled", "step_no_light"])
def test_step_post_fails_on_a_garbled_record(case):
    result = run_post("measure.step", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_step_post_fails_when_time_starts_again():
    assert run_post("measure.step", os.path.join(CASES, "step_restart"), timeout=5).returncode != 0


# code_changes

def test_code_changes_are_timed_where_the_pin_crosses_half_the_supply():
    run = record("range_change_run/range_change.txt")
    changes = range_change.code_changes(run["time"], run["v(vdd)"], run["v(rng0)"], run["v(rng1)"])
    assert [(old, new) for _, old, new in changes] == [(1, 0), (0, 1), (1, 3), (3, 1)]
    assert [start for start, _, _ in changes] == pytest.approx(
        [150.005e-6, 250.005e-6, 450.005e-6, 550.005e-6], abs=1e-12)


def test_swapped_range_pins_read_code_10_and_fail():
    run = record("range_change_run/range_change.txt")
    with pytest.raises(RecordError):
        range_change.code_changes(run["time"], run["v(vdd)"], run["v(rng1)"], run["v(rng0)"])


def test_code_changes_without_a_supply_fail():
    run = record("range_change_run/range_change.txt")
    with pytest.raises(RecordError):
        range_change.code_changes(run["time"], np.zeros_like(run["time"]), run["v(rng0)"], run["v(rng1)"])


# range_change post

# time constant and swing of each change in the run record
RANGE_CHANGES = {"01_00": (2.0e-6, 0.64), "00_01": (1.0e-6, 0.64), "01_11": (2.5e-6, 0.62),
                 "11_01": (1.5e-6, 0.62)}


def test_range_change_post_names_each_change():
    result = run_post("measure.range_change", os.path.join(CASES, "range_change_run"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = {name: tau * math.log(swing / 3e-3) * 1e6 for name, (tau, swing) in RANGE_CHANGES.items()}
    for name, value in expected.items():
        assert values[f"settle_{name}_us"] == pytest.approx(value, rel=5e-3), name
    assert values["settle_us"] == pytest.approx(expected["01_11"], rel=5e-3)


def test_range_change_vref_peak_counts_the_changes_alone():
    # 55 uA at the third change; the light step (75 uA) and power-up (95 uA) lie outside
    result = run_post("measure.range_change", os.path.join(CASES, "range_change_run"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vref_peak_ua"] == pytest.approx(55.0, rel=1e-6)


def test_range_change_post_fails_without_a_record(tmp_path):
    result = run_post("measure.range_change", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["range_change_garbled", "range_change_no_reference"])
def test_range_change_post_fails_on_a_garbled_record(case):
    result = run_post("measure.range_change", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


# thd_dbc

def test_thd_of_the_last_periods_only():
    run = record("thd_run/thd.txt")
    expected = 10 * math.log10((2.5e-3**2 + 1e-3**2) / 0.5**2)
    assert thd.thd_dbc(run["time"], run["v(out)"], 1e3, 2) == pytest.approx(expected, abs=0.01)


def test_thd_counts_the_ninth_harmonic_and_not_the_tenth():
    harmonics = record("thd_harmonics.txt")
    time = harmonics["time"]
    assert thd.thd_dbc(time, harmonics["ninth"], 1e3, 2, points_per_period=64) == pytest.approx(-40.0, abs=0.01)
    assert thd.thd_dbc(time, harmonics["tenth"], 1e3, 2, points_per_period=64) < -100


def test_thd_of_a_flat_record_fails():
    harmonics = record("thd_harmonics.txt")
    with pytest.raises(RecordError):
        thd.thd_dbc(harmonics["time"], harmonics["flat"], 1e3, 2, points_per_period=64)


@pytest.mark.parametrize("how", ["ragged", "short", "empty", "falling"])
def test_thd_of_a_garbled_record_fails(how):
    harmonics = record("thd_harmonics.txt")
    time, signal = spoiled(harmonics["time"], harmonics["ninth"], how)
    with pytest.raises(RecordError):
        thd.thd_dbc(time, signal, 1e3, 2, points_per_period=64)


def test_thd_asked_for_harmonics_past_nyquist_fails():
    harmonics = record("thd_harmonics.txt")
    with pytest.raises(RecordError):
        thd.thd_dbc(harmonics["time"], harmonics["ninth"], 1e3, 2, harmonics=40, points_per_period=64)


# thd post

def test_thd_post_skips_the_clipped_first_period():
    result = run_post("measure.thd", os.path.join(CASES, "thd_run"))
    assert result.returncode == 0, result.stderr
    expected = 10 * math.log10((2.5e-3**2 + 1e-3**2) / 0.5**2)
    assert figures(result.stdout)["thd_dbc"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("case", ["thd_garbled", "thd_no_out"])
def test_thd_post_fails_on_a_garbled_record(case):
    result = run_post("measure.thd", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


# margins

THREE_POLE = {"weak_phase": (1e3, 1e3, 2e6, 2e7), "weak_gain": (1e3, 1e3, 5e6, 5e6)}


def three_pole_margins(gain, first, second, third):
    def lag(f):
        return math.atan(f / first) + math.atan(f / second) + math.atan(f / third)

    def magnitude(f):
        return gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2) * (1 + (f / third) ** 2))

    crossover = brentq(lambda f: magnitude(f) - 1, first, 1e12)
    phase_180 = brentq(lambda f: lag(f) - math.pi, first, 1e12)
    return 180 - math.degrees(lag(crossover)), -20 * math.log10(magnitude(phase_180)), crossover


@pytest.mark.parametrize("name", THREE_POLE)
def test_margins_of_three_pole_loops(name):
    loop_gain = record(f"loop_run/{name}.txt")
    phase_margin, gain_margin, crossover = loop.margins(loop_gain["frequency"], loop_gain["t"])
    expected = three_pole_margins(*THREE_POLE[name])
    assert phase_margin == pytest.approx(expected[0], abs=0.05)
    assert gain_margin == pytest.approx(expected[1], abs=0.01)
    assert crossover == pytest.approx(expected[2], rel=1e-3)


def test_margins_do_not_depend_on_the_sign_of_the_phase():
    loop_gain = record("loop_run/weak_phase.txt")
    frequency, gain = loop_gain["frequency"], loop_gain["t"]
    assert loop.margins(frequency, np.conj(gain)) == pytest.approx(loop.margins(frequency, gain), rel=1e-12)


def band_pass_crossings(magnitude):
    return brentq(lambda f: magnitude(f) - 1, 10, 1e5), brentq(lambda f: magnitude(f) - 1, 1e5, 1e10)


def test_band_pass_loop_worse_at_its_lower_crossing():
    # 10 (s/a)^2 / ((1 + s/a)^2 (1 + s/b)) with a = 1 kHz and b = 10 MHz
    def magnitude(f):
        return 10 * (f / 1e3) ** 2 / ((1 + (f / 1e3) ** 2) * math.sqrt(1 + (f / 1e7) ** 2))

    def phase(f):
        return 180 - 2 * math.degrees(math.atan(f / 1e3)) - math.degrees(math.atan(f / 1e7))

    lower, upper = band_pass_crossings(magnitude)
    loop_gain = record("loop_low_worse.txt")
    phase_margin, gain_margin, crossover = loop.margins(loop_gain["frequency"], loop_gain["t"])
    assert 180 - abs(phase(lower)) < 180 - abs(phase(upper)) - 45
    assert phase_margin == pytest.approx(180 - abs(phase(lower)), abs=0.1)
    assert crossover == pytest.approx(upper, rel=1e-3)
    assert gain_margin is None


def test_band_pass_loop_worse_at_its_upper_crossing():
    # 10 (s/a) / ((1 + s/a) (1 + s/b)^2) with a = 1 kHz and b = 1 MHz
    def magnitude(f):
        return 10 * (f / 1e3) / (math.sqrt(1 + (f / 1e3) ** 2) * (1 + (f / 1e6) ** 2))

    def phase(f):
        return 90 - math.degrees(math.atan(f / 1e3)) - 2 * math.degrees(math.atan(f / 1e6))

    lower, upper = band_pass_crossings(magnitude)
    loop_gain = record("loop_high_worse.txt")
    phase_margin, gain_margin, crossover = loop.margins(loop_gain["frequency"], loop_gain["t"])
    assert 180 - abs(phase(upper)) < 180 - abs(phase(lower)) - 45
    assert phase_margin == pytest.approx(180 - abs(phase(upper)), abs=0.1)
    assert crossover == pytest.approx(upper, rel=1e-3)
    assert gain_margin is None


@pytest.mark.parametrize("name, gain_margin", [("first_worst", 25 + 30 / 7), ("last_worst", 22.5)])
def test_gain_margin_is_the_least_of_three_crossings(name, gain_margin):
    conditional = record("loop_conditional.txt")
    assert loop.margins(conditional["frequency"], conditional[name]) == pytest.approx(
        (180 - 210 * 1.75 / 4, gain_margin, 10**1.75), rel=1e-7)


@pytest.mark.parametrize("how", ["ragged", "short", "empty", "falling", "zero"])
def test_margins_of_a_garbled_record_fail(how):
    loop_gain = record("loop_run/weak_phase.txt")
    frequency, gain = loop_gain["frequency"], loop_gain["t"].copy()
    if how == "zero":
        gain[100] = 0
    else:
        frequency, gain = spoiled(frequency, gain, how)
    with pytest.raises(RecordError):
        loop.margins(frequency, gain)


# loop post

@pytest.mark.parametrize("order", [("weak_phase", "weak_gain"), ("weak_gain", "weak_phase")])
def test_loop_post_takes_each_worst_from_its_own_loop(order):
    result = run_post("measure.loop", os.path.join(CASES, "loop_run"), *order)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name, parameters in THREE_POLE.items():
        phase_margin, gain_margin, crossover = three_pole_margins(*parameters)
        assert values[f"pm_{name}_deg"] == pytest.approx(phase_margin, abs=0.05)
        assert values[f"gm_{name}_db"] == pytest.approx(gain_margin, abs=0.01)
        assert values[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(three_pole_margins(*THREE_POLE["weak_phase"])[0], abs=0.05)
    assert values["gm_db"] == pytest.approx(three_pole_margins(*THREE_POLE["weak_gain"])[1], abs=0.01)


@pytest.mark.parametrize("case", ["loop_garbled", "loop_no_t"])
def test_loop_post_fails_on_a_garbled_record(case):
    result = run_post("measure.loop", os.path.join(CASES, case), "weak_gain")
    assert result.returncode != 0
    assert result.stdout == ""


def test_loop_post_fails_on_a_magnitude_alone():
    assert run_post("measure.loop", os.path.join(CASES, "loop_real"), "weak_gain").returncode != 0
