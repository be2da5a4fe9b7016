"""Integrated noise, bandwidth and jitter from .noise spectra."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.series import checked

BOLTZMANN = 1.380649e-23


def _spectrum(frequency, density):
    frequency, density = checked(frequency, density, min_points=2)
    if frequency[0] <= 0:
        raise MeasureError(f"frequency {frequency[0]:.6g} Hz is not positive")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return frequency, density


def integrated_rms(frequency, density, start=None, stop=None):
    """RMS of a noise density (per root hertz) between start and stop.

    The power is integrated against ln f, which keeps a power law exact
    enough on the log-spaced points of a .noise sweep.
    """
    frequency, density = _spectrum(frequency, density)
    start = frequency[0] if start is None else start
    stop = frequency[-1] if stop is None else stop
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"band {start:.6g} to {stop:.6g} Hz lies outside the sweep "
                           f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.6g} and {stop:.6g} Hz")
    power = density[inside] ** 2 * frequency[inside]
    return float(math.sqrt(np.trapezoid(power, np.log(frequency[inside]))))


def value_at(frequency, density, at):
    """A spectrum at one frequency, interpolated on log axes."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.6g} Hz lies outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    if np.any(density <= 0):
        raise MeasureError("a spectrum with a zero can't be interpolated on log axes")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def bandwidth_hz(frequency, gain, reference):
    """First frequency above reference at which the gain has fallen 3 dB below its value there."""
    frequency, gain = _spectrum(frequency, gain)
    at_reference = value_at(frequency, gain, reference)
    level = at_reference / math.sqrt(2)
    below = np.flatnonzero((frequency > reference) & (gain < level))
    if below.size == 0:
        raise MeasureError(f"the gain stays within 3 dB of its value at {reference:.6g} Hz up to {frequency[-1]:.6g} Hz")
    index = int(below[0])

    # interpolate on log axes from the last point above the level, or from the reference itself
    if frequency[index - 1] > reference:
        low_f, low_g = frequency[index - 1], gain[index - 1]
    else:
        low_f, low_g = reference, at_reference
    fraction = math.log(level / low_g) / math.log(gain[index] / low_g)
    return float(low_f * (frequency[index] / low_f) ** fraction)


def edge_jitter_s(noise_v, amplitude_v, frequency_hz):
    """RMS timing error of a crossing: the noise over the slope of a sine of this peak amplitude."""
    for name, value in (("noise", noise_v), ("amplitude", amplitude_v), ("frequency", frequency_hz)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value} is not a positive number")
    return noise_v / (2 * math.pi * frequency_hz * amplitude_v)


def additive_phase_noise_dbc(density, amplitude_v):
    """Single-sideband phase noise of white noise of this density on a sine of this peak amplitude."""
    if not (math.isfinite(density) and density > 0 and math.isfinite(amplitude_v) and amplitude_v > 0):
        raise MeasureError(f"density {density} and amplitude {amplitude_v} must be positive numbers")
    return 10 * math.log10(density**2 / amplitude_v**2)


def thermal_floor_dbc(power_w, temperature_c):
    """Leeson's floor, kT over twice the power that the resonator dissipates, with a noise factor of one."""
    kelvin = temperature_c + 273.15
    if not (math.isfinite(power_w) and power_w > 0 and math.isfinite(kelvin) and kelvin > 0):
        raise MeasureError(f"power {power_w} W and temperature {temperature_c} C must be physical")
    return 10 * math.log10(BOLTZMANN * kelvin / (2 * power_w))
