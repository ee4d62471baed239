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


def test_poles_and_zero_are_recovered():
    gain = fit.pole_zero_gain(FREQUENCY, 3000, 2600, 3.2e6, 1.8e6)
    a0, f1, f2, fz = fit.fit_poles_zero(FREQUENCY, gain, high=5e6)
    assert (a0, f1, f2, fz) == (pytest.approx(3000, rel=1e-3), pytest.approx(2600, rel=1e-3),
                                pytest.approx(3.2e6, rel=1e-2), pytest.approx(1.8e6, rel=1e-2))


def test_out_amp_response_is_recovered_in_its_band():
    gain = fit.out_amp_gain(FREQUENCY, 4.0, 7.1e5, 0.76, 7.2e5, 0.27, 2.9e5)
    values = fit.fit_out_amp(FREQUENCY, gain, 1.2e6)
    band = FREQUENCY <= 1.2e6
    error = np.abs(fit.out_amp_gain(FREQUENCY[band], *values) / gain[band] - 1)
    assert np.max(error) < 1e-3
    assert values[1] <= values[3]


def test_an_inverted_gain_is_refused():
    gain = -fit.two_pole_gain(FREQUENCY, 1e4, 1e3, 10e6)
    with pytest.raises(RecordError):
        fit.fit_two_poles(FREQUENCY, gain)


def test_a_flat_gain_has_no_pole_to_fit():
    with pytest.raises(RecordError):
        fit.fit_poles_zero(FREQUENCY, np.full(FREQUENCY.size, 4.0 + 0j))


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


# out_amp noise

def test_white_and_flicker_terms_are_recovered():
    frequency = np.geomspace(1, 1e6, 121)
    density = np.sqrt(3e-16 + 4e-13 / frequency)
    white, flicker = fit.fit_white_flicker(frequency, density, 1, 1e5)
    assert (white, flicker) == (pytest.approx(3e-16, rel=1e-6), pytest.approx(4e-13, rel=1e-6))


def test_a_noise_record_with_a_zero_density_fails():
    frequency = np.geomspace(1, 1e6, 121)
    with pytest.raises(RecordError):
        fit.fit_white_flicker(frequency, np.zeros(frequency.size), 1, 1e5)
