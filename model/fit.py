"""Parameter fits from block simulations."""

import numpy as np


class FitError(ValueError):
    pass


def _clean(*columns, least=2):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({len(array) for array in arrays}) != 1:
        raise FitError("columns of unequal length")
    if len(arrays[0]) < least:
        raise FitError(f"{len(arrays[0])} points, at least {least} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a value is not finite")
    return arrays


def string_polynomial(current, voltage):
    """s0..s3 of V = s0 + s1 I + s2 I^2 + s3 I^3 over a sweep through zero."""
    current, voltage = _clean(current, voltage, least=7)
    if current.min() >= 0 or current.max() <= 0:
        raise FitError("the sweep does not cross zero current")
    scale = np.abs(current).max()
    coefficients = np.polynomial.polynomial.polyfit(current / scale, voltage, 3)
    coefficients = coefficients / scale ** np.arange(4)
    if coefficients[1] <= 0:
        raise FitError("the string's resistance is not positive")
    residual = voltage - np.polynomial.polynomial.polyval(current, coefficients)
    if np.abs(residual).max() > 1e-4 * np.abs(voltage).max():
        raise FitError("a cubic does not follow the sweep to 100 ppm")
    return tuple(coefficients)


def white_and_flicker(frequency, density):
    """a and b of density = a + b / f, fitted on relative error."""
    frequency, density = _clean(frequency, density, least=4)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    design = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if white <= 0:
        raise FitError("no white floor in the spectrum")
    flicker = max(flicker, 0.0)
    model = white + flicker / frequency
    if np.abs(model / density - 1).max() > 0.2:
        raise FitError("white plus 1/f does not follow the spectrum to 20 %")
    return white, flicker


def capacitance(frequency, admittance):
    """C from the imaginary part of an admittance, averaged over the points given."""
    frequency, susceptance = _clean(frequency, np.imag(np.asarray(admittance, dtype=complex)), least=1)
    values = susceptance / (2 * np.pi * frequency)
    if np.any(values <= 0):
        raise FitError("the admittance is not capacitive")
    return float(np.mean(values))


def temperature_coefficient(first, second, delta):
    """Relative change per kelvin of a value taken delta kelvin apart."""
    if delta == 0 or first == 0 or not np.isfinite(first) or not np.isfinite(second):
        raise FitError("no temperature step to fit")
    return (second / first - 1) / delta


def at_frequency(frequency, density, target):
    """A spectrum's value at target, interpolated in log frequency between the points either side."""
    frequency, density = _clean(frequency, density, least=2)
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies do not rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError(f"{target:g} Hz lies outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), density))
