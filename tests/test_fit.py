import math

import numpy as np
import pytest

from measure import fit
from measure.bench_io import RecordError

FREQUENCY = np.geomspace(10, 100e6, 141)


# pole fits

def test_two_poles_are_recovered():
    gain = fit.two_pole_gain(FREQUENCY, 17700, 1500, 14e6)
    a0, f1, f2 = fit.fit_two_poles(FREQUENCY, gain, high=30e6)
    assert a0 == pytest.approx(17700, rel=1e-3)
    assert f1 == pytest.approx(1500, rel=1e-3)
    assert f2 == pytest.approx(14e6, rel=1e-3)


def test_two_poles_come_back_lower_first():
    gain = fit.two_pole_gain(FREQUENCY, 100, 20e6, 2e3)
    _, f1, f2 = fit.fit_two_poles(FREQUENCY, gain)
    assert (f1, f2) == (pytest.approx(2e3, rel=1e-3), pytest.approx(20e6, rel=1e-3))


def test_a_doubled_second_pole_is_seen():
    gain = fit.two_pole_gain(FREQUENCY, 1e4, 1e3, 10e6)
    _, _, f2 = fit.fit_two_poles(FREQUENCY, gain)
    assert f2 == pytest.approx(10e6, rel=0.05)
    assert f2 != pytest.approx(20e6, rel=0.2)


def test_pole_pair_is_recovered():
    gain = fit.pole_pair_gain(FREQUENCY, 4.0, 320e3, 0.82)
    g0, f0, q = fit.fit_pole_pair(FREQUENCY, gain, high=1e6)
    assert g0 == pytest.approx(4.0, rel=1e-4)
    assert f0 == pytest.approx(320e3, rel=1e-3)
    assert q == pytest.approx(0.82, rel=1e-3)


def test_an_inverted_gain_is_refused():
    gain = -fit.two_pole_gain(FREQUENCY, 1e4, 1e3, 10e6)
    with pytest.raises(RecordError):
        fit.fit_two_poles(FREQUENCY, gain)


def test_a_flat_gain_has_no_pole_to_fit():
    with pytest.raises(RecordError):
        fit.fit_pole_pair(FREQUENCY, np.full(FREQUENCY.size, 4.0 + 0j))


@pytest.mark.parametrize("spoil", ["nan", "short", "falling"])
def test_garbled_gain_records_fail(spoil):
    frequency = FREQUENCY.copy()
    gain = fit.two_pole_gain(frequency, 1e4, 1e3, 10e6)
    if spoil == "nan":
        gain[5] = np.nan
    elif spoil == "short":
        frequency, gain = frequency[:2], gain[:2]
    else:
        frequency = frequency[::-1]
    with pytest.raises(RecordError):
        fit.fit_two_poles(frequency, gain)


# capacitance

def test_capacitance_of_a_parallel_rc():
    admittance = 1 / 250e3 + 2j * math.pi * FREQUENCY * 8.5e-12
    assert fit.capacitance(FREQUENCY, admittance, 30e3) == pytest.approx(8.5e-12, rel=1e-9)


def test_capacitance_outside_the_sweep_fails():
    admittance = 2j * math.pi * FREQUENCY * 1e-12
    with pytest.raises(RecordError):
        fit.capacitance(FREQUENCY, admittance, 1.0)


# input noise

def noise_case(white, flicker, current):
    frequency = np.geomspace(1, 1e5, 101)
    admittance = 1 / 250e3 + 2j * math.pi * frequency * 62e-12
    power = (white + flicker / frequency) * np.abs(admittance) ** 2 + current
    return frequency, np.sqrt(power), admittance


def test_noise_terms_are_recovered():
    frequency, density, admittance = noise_case(1.7e-16, 1.1e-12, 4e-28)
    white, flicker, current = fit.fit_input_noise(frequency, density, admittance, 1, 1e5)
    assert white == pytest.approx(1.7e-16, rel=1e-6)
    assert flicker == pytest.approx(1.1e-12, rel=1e-6)
    assert current == pytest.approx(4e-28, rel=1e-4)


def test_white_and_flicker_are_not_swapped():
    frequency, density, admittance = noise_case(1e-15, 1e-14, 0)
    white, flicker, _ = fit.fit_input_noise(frequency, density, admittance, 1, 1e5)
    assert white == pytest.approx(1e-15, rel=1e-6)
    assert flicker == pytest.approx(1e-14, rel=1e-6)


def test_negative_noise_terms_are_never_fitted():
    frequency, density, admittance = noise_case(0, 1e-12, 0)
    terms = fit.fit_input_noise(frequency, density, admittance, 1, 1e5)
    assert min(terms) >= 0


@pytest.mark.parametrize("spoil", ["zero", "ragged", "band"])
def test_garbled_noise_records_fail(spoil):
    frequency, density, admittance = noise_case(1e-16, 1e-12, 0)
    low, high = 1, 1e5
    if spoil == "zero":
        density[3] = 0
    elif spoil == "ragged":
        admittance = admittance[:-1]
    else:
        low, high = 2e5, 1e6
    with pytest.raises(RecordError):
        fit.fit_input_noise(frequency, density, admittance, low, high)


# wake-up

def test_wake_constant_of_a_first_order_lag():
    tau = fit.wake_constant(14.42e-6, 0.3, 3e-3)
    assert tau == pytest.approx(14.42e-6 / math.log(100), rel=1e-12)
    assert 0.3 * math.exp(-14.42e-6 / tau) == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("settle, step, band", [(0, 0.3, 3e-3), (1e-5, 3e-3, 0.3), (1e-5, 0.3, 0)])
def test_wake_constant_refuses_nonsense(settle, step, band):
    with pytest.raises(RecordError):
        fit.wake_constant(settle, step, band)
