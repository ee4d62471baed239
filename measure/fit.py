"""Fits of block records to the parameters of the channel's model."""

import itertools
import math

import numpy as np
from scipy.optimize import least_squares, nnls

from .bench_io import RecordError


def _check_sweep(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.size < 3 or frequency.size != values.size:
        raise RecordError(f"the {name} record is too short or ragged")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError(f"the {name} frequencies do not rise from above zero")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"the {name} record holds nan or inf")
    return frequency, values


def two_pole_gain(frequency, a0, f1, f2):
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 / ((1 + s / f1) * (1 + s / f2))


def pole_pair_gain(frequency, g0, f0, q):
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return g0 / (1 + s / q + s * s)


def _fit_complex_log(frequency, gain, shape, start, low, high):
    """Parameters of `shape` fitted to `gain` on the complex logarithm.

    Magnitude (in nepers) and phase (in radians) count alike, at every
    point between `low` and `high`.
    """
    frequency, gain = _check_sweep(frequency, gain, "gain")
    gain = gain.astype(complex)
    keep = np.ones(frequency.size, dtype=bool)
    if low is not None:
        keep &= frequency >= low
    if high is not None:
        keep &= frequency <= high
    if np.count_nonzero(keep) < 6:
        raise RecordError("too few points in the band of the fit")
    if np.any(gain[keep] == 0):
        raise RecordError("the gain is zero at some frequency")
    frequency, gain = frequency[keep], gain[keep]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 4:
        raise RecordError("the gain does not start near zero phase, so it is not an amplifier's")
    target = np.concatenate([np.log(np.abs(gain)), phase])

    def residual(logs):
        model = shape(frequency, *np.exp(logs))
        return np.concatenate([np.log(np.abs(model)), np.unwrap(np.angle(model))]) - target

    result = least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise RecordError(f"the fit did not converge: {result.message}")
    return frequency, gain, np.exp(result.x)


def _first_corner(frequency, gain):
    frequency, gain = _check_sweep(frequency, gain, "gain")
    magnitude = np.abs(gain)
    corner = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if corner.size == 0:
        raise RecordError("the gain never falls 3 dB, so its first pole is outside the sweep")
    return float(magnitude[0]), float(frequency[corner[0]])


def fit_two_poles(frequency, gain, low=None, high=None):
    """DC gain and two real poles (Hz) of an open-loop gain, lower pole first."""
    a0, f1 = _first_corner(frequency, gain)
    top = high if high is not None else float(np.max(frequency))
    _, _, (a0, f1, f2) = _fit_complex_log(frequency, gain, two_pole_gain, [a0, f1, top / 3], low, high)
    return float(a0), float(min(f1, f2)), float(max(f1, f2))


def capacitance(frequency, admittance, at):
    """Imaginary part of an admittance over 2 pi f, at one frequency."""
    frequency, admittance = _check_sweep(frequency, admittance, "admittance")
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:g} Hz is outside the sweep")
    susceptance = np.interp(math.log10(at), np.log10(frequency), np.imag(admittance))
    return float(susceptance / (2 * math.pi * at))


def fit_input_noise(frequency, density, admittance, low, high):
    """Amplifier noise that, at the input of a transimpedance stage, gives `density`.

    A voltage noise e in series with the op-amp input appears at the input as
    e |Y| where Y is the admittance that the input node sees. With
    e^2 = white + flicker / f, and a white current noise beside it, the input
    power spectrum is linear in the three terms, which are fitted by
    non-negative least squares on the relative error. Returns the white and
    1/f voltage terms (V^2/Hz, V^2) and the white current term (A^2/Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance)
    if admittance.size != frequency.size:
        raise RecordError("the admittance and the noise record differ in length")

    def basis(keep):
        gain = np.abs(admittance[keep]) ** 2
        return np.column_stack([gain, gain / frequency[keep], np.ones(gain.size)])

    return tuple(_fit_power(frequency, density, low, high, basis))


def fit_white_flicker(frequency, density, low, high):
    """White and 1/f terms of a noise density, e^2 = white + flicker / f.

    Fitted by non-negative least squares on the relative error between `low`
    and `high`, in units of the density squared per hertz and at 1 Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    white, flicker = _fit_power(frequency, density, low, high,
                                lambda keep: np.column_stack([np.ones(np.count_nonzero(keep)), 1 / frequency[keep]]))
    return white, flicker


def _fit_power(frequency, density, low, high, basis):
    """Non-negative terms of a noise power, fitted on the relative error
    between `low` and `high`; `basis` gives the columns for the kept points."""
    frequency, density = _check_sweep(frequency, density, "noise")
    if np.any(density <= 0):
        raise RecordError("a noise density is not positive")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 6:
        raise RecordError("too few points in the band of the noise fit")
    power = density[keep] ** 2
    terms, _ = nnls(basis(keep) / power[:, None], np.ones(power.size))
    return [float(term) for term in terms]


def pole_zero_gain(frequency, a0, f1, f2, fz):
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 * (1 + s / fz) / ((1 + s / f1) * (1 + s / f2))


def out_amp_gain(frequency, g0, f1, q1, f2, q2, fz):
    s = 1j * np.asarray(frequency, dtype=float)
    return pole_pair_gain(frequency, g0, f1, q1) * pole_pair_gain(frequency, 1.0, f2, q2) * (1 + s / fz)


def fit_poles_zero(frequency, gain, low=None, high=None):
    """DC gain, two real poles and a real zero (Hz) of an open-loop gain.

    A Miller op-amp with a nulling resistor has its zero in the left half
    plane, so the phase comes back before the second pole takes it down.
    """
    a0, f1, f2 = fit_two_poles(frequency, gain, low, min(high or np.inf, 10 * _first_corner(frequency, gain)[1]))
    top = high if high is not None else float(np.max(frequency))
    _, _, (a0, f1, f2, fz) = _fit_complex_log(frequency, gain, pole_zero_gain, [a0, f1, top / 3, top / 10],
                                              low, high)
    return float(a0), float(min(f1, f2)), float(max(f1, f2)), float(fz)


def fit_out_amp(frequency, gain, high):
    """DC gain, two pole pairs (Hz and Q) and a real zero (Hz) of out_amp's closed-loop gain.

    Its AC-coupled path adds a zero below the poles, and a single pole pair
    misses its magnitude by up to 7% in the ranges' bands. The fit starts
    from a few guesses and keeps the one with the least residual.
    """
    best = None
    for f1, q1, f2, q2, fz in itertools.product((0.2 * high, 0.4 * high), (0.5, 0.8), (0.75 * high, 1.5 * high),
                                                (0.5, 1.0), (0.25 * high, high)):
        try:
            frequency_kept, gain_kept, values = _fit_complex_log(frequency, gain, out_amp_gain,
                                                                 [gain[0].real, f1, q1, f2, q2, fz], None, high)
        except RecordError:
            continue
        residual = float(np.sum(np.abs(np.log(out_amp_gain(frequency_kept, *values) / gain_kept)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, values)
    if best is None:
        raise RecordError("no start of the out_amp fit converged")
    g0, f1, q1, f2, q2, fz = (float(value) for value in best[1])
    if f2 < f1:
        f1, q1, f2, q2 = f2, q2, f1, q1
    return g0, f1, q1, f2, q2, fz
