import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import bandwidth, loop, noise, settle, step, thd
from measure.bench_io import RecordError, read_wrdata

from helpers import figures, good_rails, run_post, write_record


# records

def test_complex_columns_are_joined(tmp_path):
    path = tmp_path / "ac.txt"
    write_record(path, ["frequency", "t", "t"], [[1.0, 2.0, -3.0], [10.0, 1.0, 0.5]])
    columns = read_wrdata(path)
    assert columns["t"][0] == 2.0 - 3.0j
    assert columns["frequency"][1] == 10.0


@pytest.mark.parametrize("text", ["", "time v(out)\n", "time v(out)\n1.0 abc\n",
                                  "time v(out)\n1.0 2.0 3.0\n", "time v(out)\n1.0 nan\n"])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_wrdata(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "absent.txt")


# thd

def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_thd_of_known_harmonics():
    time = uneven_time(3e-3, 60000)
    phase = 2 * np.pi * 1e3 * time
    signal = 0.8 + 0.5 * np.sin(phase) + 0.005 * np.sin(2 * phase) + 0.0005 * np.cos(3 * phase)
    expected = 10 * math.log10((0.005**2 + 0.0005**2) / 0.5**2)
    assert thd.thd_dbc(time, signal, 1e3, 2) == pytest.approx(expected, abs=0.1)


def test_thd_catches_a_doubled_harmonic():
    time = np.linspace(0, 3e-3, 30001)
    phase = 2 * np.pi * 1e3 * time
    single = thd.thd_dbc(time, np.sin(phase) + 0.01 * np.sin(2 * phase), 1e3, 2)
    double = thd.thd_dbc(time, np.sin(phase) + 0.02 * np.sin(2 * phase), 1e3, 2)
    assert single == pytest.approx(-40.0, abs=0.05)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_thd_needs_enough_record():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(RecordError):
        thd.thd_dbc(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 2)


def test_thd_post_reads_the_run(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    out = 0.8 + 0.5 * np.sin(2 * np.pi * 1e3 * time) + 0.0025 * np.sin(4 * np.pi * 1e3 * time)
    write_record(tmp_path / "thd.txt", ["time", "v(out)"], np.column_stack([time, out]))
    good_rails(tmp_path)
    result = run_post("measure.thd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_dbc"] == pytest.approx(-46.02, abs=0.05)


def test_thd_post_fails_without_a_record(tmp_path):
    result = run_post("measure.thd", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# settling

def test_settling_from_below_and_from_above():
    time = np.linspace(0, 100e-6, 20001)
    start, tau = 10e-6, 4e-6
    rise = np.where(time < start, 0.0, 0.3 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(0.3 / 3e-3)
    assert settle.settling_time(time, 0.3 + rise, start, 3e-3) == pytest.approx(expected, rel=2e-3)
    assert settle.settling_time(time, 0.9 - rise, start, 3e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_the_last_exit():
    time = np.linspace(0, 100e-6, 10001)
    signal = np.full_like(time, 0.6)
    signal[(time > 20e-6) & (time < 30e-6)] = 0.61
    signal[(time > 50e-6) & (time < 55e-6)] = 0.595
    assert settle.settling_time(time, signal, 10e-6, 3e-3) == pytest.approx(45e-6, abs=0.02e-6)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(RecordError):
        settle.settling_time(time, 0.6 + 0.01 * np.sin(2e6 * time), 10e-6, 3e-3, final=0.6)


def test_rising_crossing_ignores_falling_edges():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 2e-6, 1.8, 0.0)
    signal = np.where(time >= 6e-6, 1.8, signal)
    assert settle.rising_crossing(time, signal, 0.9) == pytest.approx(6e-6, abs=0.011e-6)


def test_settle_post_measures_from_the_enable_edge(tmp_path):
    time = np.linspace(0, 200e-6, 40001)
    enable = np.where(time < 20e-6, 0.0, 1.8)
    out = np.where(time < 20e-6, 0.3, 0.6 - 0.3 * np.exp(-(time - 20e-6) / 5e-6))
    write_record(tmp_path / "wakeup.txt", ["time", "v(out)", "v(en)"], np.column_stack([time, out, enable]))
    good_rails(tmp_path)
    result = run_post("measure.settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(5 * math.log(100), rel=5e-3)


def test_settle_post_fails_on_a_missing_column(tmp_path):
    write_record(tmp_path / "wakeup.txt", ["time", "v(out)"], [[0, 0.3], [1e-6, 0.3]])
    good_rails(tmp_path)
    result = run_post("measure.settle", tmp_path)
    assert result.returncode != 0


# steps

def stepped_record(taus, levels=(0.0, 1e-6, 0.0, 2e-6, 0.0), edges=(100e-6, 200e-6, 300e-6, 400e-6)):
    """Photocurrent steps and an output that settles exponentially after each."""
    time = np.linspace(0, 500e-6, 100001)
    light = np.full_like(time, levels[0])
    out = np.full_like(time, 0.3 + 1e6 * levels[0])
    for edge, tau, before, after in zip(edges, taus, levels[:-1], levels[1:]):
        later = time >= edge
        light[later] = after
        out[later] = 0.3 + 1e6 * after + 1e6 * (before - after) * np.exp(-(time[later] - edge) / tau)
    return time, out, light


def test_step_edges_in_both_directions():
    time, _, light = stepped_record((2e-6, 2e-6, 2e-6, 2e-6))
    edges = step.step_edges(time, light, 0.5e-6)
    assert edges == pytest.approx([100e-6, 200e-6, 300e-6, 400e-6], abs=0.01e-6)


def test_step_edges_skip_small_wander():
    time = np.linspace(0, 100e-6, 10001)
    light = 1e-6 + 0.1e-6 * np.sin(2e5 * time)
    assert step.step_edges(time, light, 0.5e-6) == []


def test_step_settling_of_each_edge():
    taus = (2e-6, 3e-6, 4e-6, 6e-6)
    time, out, light = stepped_record(taus)
    times = step.step_settling(time, out, step.step_edges(time, light, 0.5e-6), 3e-3, 5e-6)
    swings = (1.0, 1.0, 2.0, 2.0)
    expected = [tau * math.log(swing / 3e-3) for tau, swing in zip(taus, swings)]
    assert times == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("taus", [(2e-6, 2e-6, 2e-6, 6e-6), (6e-6, 2e-6, 2e-6, 2e-6)])
def test_step_post_takes_the_slowest_edge_in_either_order(tmp_path, taus):
    time, out, light = stepped_record(taus)
    write_record(tmp_path / "step.txt", ["time", "v(out)", "light"], np.column_stack([time, out, light]))
    good_rails(tmp_path)
    result = run_post("measure.step", tmp_path)
    assert result.returncode == 0, result.stderr
    slowest = max(tau * math.log(swing / 3e-3) for tau, swing in zip(taus, (1.0, 1.0, 2.0, 2.0)))
    assert figures(result.stdout)["settle_us"] == pytest.approx(slowest * 1e6, rel=5e-3)


def test_step_post_fails_when_an_edge_is_missing(tmp_path):
    time, out, light = stepped_record((2e-6, 2e-6, 2e-6, 2e-6))
    light[time >= 300e-6] = 0.0
    write_record(tmp_path / "step.txt", ["time", "v(out)", "light"], np.column_stack([time, out, light]))
    good_rails(tmp_path)
    assert run_post("measure.step", tmp_path).returncode != 0


def test_step_post_fails_without_a_record(tmp_path):
    assert run_post("measure.step", tmp_path).returncode != 0


def test_step_that_never_settles_fails():
    time, out, light = stepped_record((2e-6, 2e-6, 2e-6, 200e-6))
    with pytest.raises(RecordError):
        step.step_settling(time, out, step.step_edges(time, light, 0.5e-6), 3e-3, 5e-6)


# loop margins

def two_pole_loop(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_crossover(gain, first, second):
    return brentq(lambda f: abs(two_pole_loop(gain, first, second, f)) - 1, first, 1e12)


def two_pole_margin(gain, first, second):
    crossover = two_pole_crossover(gain, first, second)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.geomspace(1, 1e9, 1601)
    gain = two_pole_loop(1e4, 100.0, 2e6, frequency)
    phase_margin, gain_margin, crossover = loop.margins(frequency, gain)
    assert phase_margin == pytest.approx(two_pole_margin(1e4, 100.0, 2e6), abs=0.2)
    assert crossover == pytest.approx(two_pole_crossover(1e4, 100.0, 2e6), rel=0.01)
    assert gain_margin is None


def test_gain_margin_of_a_three_pole_loop():
    frequency = np.geomspace(1, 1e9, 2001)
    s = 1j * frequency
    gain = 100 / (1 + s / 1e3) / (1 + s / 1e6) ** 2
    phase_margin, gain_margin, _ = loop.margins(frequency, gain)
    phase_180 = brentq(lambda f: math.atan(f / 1e3) + 2 * math.atan(f / 1e6) - math.pi, 1e5, 1e8)
    expected = -20 * math.log10(abs(100 / (1 + 1j * phase_180 / 1e3) / (1 + 1j * phase_180 / 1e6) ** 2))
    assert gain_margin == pytest.approx(expected, abs=0.05)
    assert 0 < phase_margin < 90


def test_a_band_pass_loop_is_judged_at_both_crossings():
    frequency = np.geomspace(1e2, 1e10, 2001)
    s = 1j * frequency
    # open at DC, flat gain of 10 from 10 kHz, then two poles near 10 MHz
    gain = 10 * (s / 1e4) / (1 + s / 1e4) / (1 + s / 2e7) / (1 + s / 5e7)
    phase_margin, _, crossover = loop.margins(frequency, gain)
    upper = [f for f in frequency if f > 1e6 and abs(10 / (1 + 1j * f / 2e7) / (1 + 1j * f / 5e7)) < 1][0]
    assert crossover == pytest.approx(upper, rel=0.02)
    assert phase_margin < 90


def test_loop_post_takes_the_lower_margin_in_either_order(tmp_path):
    frequency = np.geomspace(1, 1e9, 1601)
    weak = two_pole_loop(1e4, 100.0, 1e6, frequency)
    strong = two_pole_loop(1e4, 100.0, 1e7, frequency)
    for name, gain in (("a", weak), ("b", strong)):
        write_record(tmp_path / f"{name}.txt", ["frequency", "t", "t"],
                     np.column_stack([frequency, gain.real, gain.imag]))
    expected = two_pole_margin(1e4, 100.0, 1e6)
    for order in (("a", "b"), ("b", "a")):
        result = run_post("measure.loop", tmp_path, *order)
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["pm_deg"] == pytest.approx(expected, abs=0.2)


def test_loop_post_fails_on_a_missing_record(tmp_path):
    frequency = np.geomspace(1, 1e9, 101)
    gain = two_pole_loop(1e4, 100.0, 1e6, frequency)
    write_record(tmp_path / "a.txt", ["frequency", "t", "t"], np.column_stack([frequency, gain.real, gain.imag]))
    assert run_post("measure.loop", tmp_path, "a", "b").returncode != 0
    assert run_post("measure.loop", tmp_path).returncode != 0


def test_a_loop_that_never_crosses_fails():
    frequency = np.geomspace(1, 1e3, 31)
    with pytest.raises(RecordError):
        loop.margins(frequency, two_pole_loop(1e4, 1e6, 1e7, frequency))


# noise

def test_white_noise_integrates_to_the_root_of_the_band():
    frequency = np.geomspace(1, 1e6, 61)
    density = np.full_like(frequency, 1e-12)
    assert noise.integrate_rms(frequency, density, 10, 40e3) == pytest.approx(1e-12 * math.sqrt(39990), rel=1e-4)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.geomspace(1, 1e6, 61)
    density = 1e-12 / np.sqrt(frequency)
    assert noise.integrate_rms(frequency, density, 10, 40e3) == pytest.approx(1e-12 * math.sqrt(math.log(4000)), rel=1e-3)


def test_thermal_noise_of_the_feedback_resistor():
    assert noise.thermal_current_density(250e3, 27) == pytest.approx(0.2575e-12, rel=1e-3)
    assert noise.thermal_current_density(250e3, 85) / noise.thermal_current_density(250e3, -20) == \
        pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)


def test_noise_band_outside_the_record_fails():
    frequency = np.geomspace(100, 1e6, 41)
    with pytest.raises(RecordError):
        noise.integrate_rms(frequency, np.ones_like(frequency), 10, 40e3)


def test_noise_post_adds_the_silent_resistors(tmp_path):
    frequency = np.geomspace(1, 1e6, 61)
    write_record(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.full_like(frequency, 0.1e-12)]))
    write_record(tmp_path / "resistors.txt", ["index", "rf", "r1", "r2"], [[0, 250e3, 20e3, 60e3]])
    result = run_post("measure.noise", tmp_path, temperature="27")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    rf = noise.thermal_current_density(250e3, 27)
    r1 = noise.thermal_current_density(20e3, 27) * 60e3 / (250e3 * 4)
    expected = math.sqrt((0.1e-12**2 + rf**2 + r1**2) * 39990)
    assert values["in_rms_pa"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert values["in_sim_pa"] == pytest.approx(0.1 * math.sqrt(39990), rel=1e-3)


def test_noise_post_uses_the_rf_of_its_range(tmp_path):
    frequency = np.geomspace(1, 1e6, 61)
    write_record(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.full_like(frequency, 0.1e-12)]))
    write_record(tmp_path / "resistors.txt", ["index", "rf", "r1", "r2"], [[0, 10e3, 20e3, 60e3]])
    result = run_post("measure.noise", tmp_path, temperature="27", setting="2.0")
    assert result.returncode == 0, result.stderr
    rf = noise.thermal_current_density(10e3, 27)
    r1 = noise.thermal_current_density(20e3, 27) * 60e3 / (10e3 * 4)
    expected = math.sqrt((0.1e-12**2 + rf**2 + r1**2) * 39990)
    assert figures(result.stdout)["in_rms_pa"] == pytest.approx(expected * 1e12, rel=1e-3)


@pytest.mark.parametrize("rf, setting", [(250e3, "1.0"), (50e3, "0"), (50e3, "2.0"), (10e3, "1.0")])
def test_noise_post_refuses_the_rf_of_another_range(tmp_path, rf, setting):
    frequency = np.geomspace(1, 1e6, 61)
    write_record(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.full_like(frequency, 0.1e-12)]))
    write_record(tmp_path / "resistors.txt", ["index", "rf", "r1", "r2"], [[0, rf, 20e3, 60e3]])
    result = run_post("measure.noise", tmp_path, setting=setting)
    assert result.returncode != 0
    assert result.stdout == ""


def test_noise_post_fails_without_the_resistor_values(tmp_path):
    frequency = np.geomspace(1, 1e6, 61)
    write_record(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 np.column_stack([frequency, np.full_like(frequency, 0.1e-12)]))
    assert run_post("measure.noise", tmp_path).returncode != 0


# bandwidth

def one_pole(frequency, dc, pole):
    return dc / (1 + 1j * frequency / pole)


def test_bandwidth_of_a_single_pole():
    frequency = np.geomspace(10, 1e7, 1201)
    gain = one_pole(frequency, 1e6, 50e3)
    expected = 50e3 * math.sqrt((1 + (1e3 / 50e3) ** 2) * 10**0.3 - 1)
    assert bandwidth.bandwidth(frequency, gain) == pytest.approx(expected, rel=2e-3)
    assert bandwidth.gain_at(frequency, gain, 1e3) == pytest.approx(abs(one_pole(1e3, 1e6, 50e3)), rel=1e-4)


def test_bandwidth_ignores_a_peak_below_the_reference():
    frequency = np.geomspace(10, 1e7, 1201)
    gain = one_pole(frequency, 1e6, 80e3) * (1 + 1j * frequency / 100) / (1 + 1j * frequency / 50)
    assert bandwidth.bandwidth(frequency, gain) > 60e3


def test_bandwidth_that_never_falls_fails():
    frequency = np.geomspace(10, 1e4, 31)
    with pytest.raises(RecordError):
        bandwidth.bandwidth(frequency, one_pole(frequency, 1.0, 1e6))


def test_ac_post_prints_dbohm(tmp_path):
    frequency = np.geomspace(10, 1e7, 1201)
    gain = one_pole(frequency, 1e6, 50e3)
    write_record(tmp_path / "ac.txt", ["frequency", "zt", "zt"], np.column_stack([frequency, gain.real, gain.imag]))
    result = run_post("measure.bandwidth", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zt_dbohm"] == pytest.approx(120.0, abs=0.01)
    assert values["bw_khz"] == pytest.approx(49.9, abs=0.1)


# range changes

def range_record(taus, spikes, ring=False, rng1_falls=True):
    """The range_change bench's record: code 01, 00, 01, light up, 11, 01. After each
    change the output settles with its own time constant over 0.6 V, and the vref
    current spikes for 0.5 us."""
    time = np.linspace(0, 650e-6, 65001)
    supply = 1.8 * np.minimum(time / 10e-6, 1)
    rng0 = np.where((time >= 150e-6) & (time < 250e-6), 0.0, supply)
    rng1 = np.where((time >= 450e-6) & ((time < 550e-6) | (not rng1_falls)), 1.8, 0.0)
    light = np.where(time >= 350e-6, 4e-6, 0.8e-6)
    out = np.full_like(time, 0.5)
    reference = np.zeros_like(time)
    levels = (1.1, 0.5, 1.1, 0.5)
    previous = 0.5
    for edge, tau, spike, level in zip((150e-6, 250e-6, 450e-6, 550e-6), taus, spikes, levels):
        later = time >= edge
        out[later] = level + (previous - level) * np.exp(-(time[later] - edge) / tau)
        reference[later & (time < edge + 0.5e-6)] = spike
        previous = level
    if ring:
        tail = time >= 550e-6
        out[tail] += 0.01 * np.sin(2 * np.pi * 1e5 * time[tail])
    return np.column_stack([time, out, supply, rng0, rng1, light, reference])


RANGE_HEADER = ["time", "v(out)", "v(vdd)", "v(rng0)", "v(rng1)", "light", "reference"]


@pytest.mark.parametrize("taus", [(2e-6, 2e-6, 2e-6, 5e-6), (5e-6, 2e-6, 2e-6, 2e-6)])
def test_range_change_takes_the_slowest_change_in_either_order(tmp_path, taus):
    write_record(tmp_path / "range_change.txt", RANGE_HEADER, range_record(taus, (10e-6,) * 4))
    good_rails(tmp_path)
    result = run_post("measure.range_change", tmp_path)
    assert result.returncode == 0, result.stderr
    # each change is timed from its pin's crossing, 5 ns before the sample where it moved
    assert figures(result.stdout)["settle_us"] == pytest.approx(5 * math.log(0.6 / 3e-3) + 0.005, rel=2e-3)


@pytest.mark.parametrize("spikes", [(10e-6, -20e-6, 30e-6, -60e-6), (-60e-6, 30e-6, -20e-6, 10e-6)])
def test_range_change_takes_the_largest_vref_current_either_way(tmp_path, spikes):
    write_record(tmp_path / "range_change.txt", RANGE_HEADER, range_record((2e-6,) * 4, spikes))
    good_rails(tmp_path)
    result = run_post("measure.range_change", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vref_peak_ua"] == pytest.approx(60.0)


def test_range_change_with_a_change_missing_fails(tmp_path):
    write_record(tmp_path / "range_change.txt", RANGE_HEADER,
                 range_record((2e-6,) * 4, (10e-6,) * 4, rng1_falls=False))
    good_rails(tmp_path)
    result = run_post("measure.range_change", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_range_change_that_never_settles_fails(tmp_path):
    write_record(tmp_path / "range_change.txt", RANGE_HEADER, range_record((2e-6,) * 4, (10e-6,) * 4, ring=True))
    good_rails(tmp_path)
    result = run_post("measure.range_change", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
