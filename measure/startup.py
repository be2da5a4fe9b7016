"""Start-up figures from a per-cycle envelope, and the frequency of a fixed-step trapezoidal run."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.series import checked


def _inside(times, amplitudes, start, stop, least=3):
    times, amplitudes = checked(times, amplitudes, min_points=1)
    inside = (times >= start) & (times <= stop)
    count = int(np.count_nonzero(inside))
    if count < least:
        raise MeasureError(f"{count} cycles between {start:.6g} s and {stop:.6g} s, at least {least} are needed")
    return times[inside], amplitudes[inside]


def exponential_fit(times, amplitudes, start, stop):
    """Rate (positive for growth) and amplitude at time zero of an exponential fitted between start and stop."""
    times, amplitudes = _inside(times, amplitudes, start, stop)
    if np.any(amplitudes <= 0):
        raise MeasureError("an amplitude is not positive, so its logarithm can't be fitted")
    rate, offset = np.polyfit(times, np.log(amplitudes), 1)
    return float(rate), float(np.exp(offset))


def growth_rate_per_s(times, amplitudes, start, stop):
    return exponential_fit(times, amplitudes, start, stop)[0]


def final_mean(times, amplitudes, span):
    """Mean of the envelope over its last span seconds."""
    times, amplitudes = checked(times, amplitudes, min_points=1)
    return float(_inside(times, amplitudes, times[-1] - span, times[-1])[1].mean())


def final_change_pct(times, amplitudes, span, average):
    """Change of the envelope over its last span seconds, each end the mean over average seconds."""
    times, amplitudes = checked(times, amplitudes, min_points=1)
    end = times[-1]
    if end - times[0] < span:
        raise MeasureError(f"the envelope lasts {end - times[0]:.6g} s, shorter than {span:.6g} s")
    before = _inside(times, amplitudes, end - span, end - span + average)[1].mean()
    after = _inside(times, amplitudes, end - average, end)[1].mean()
    return float(100 * (after / before - 1))


def time_to_level(times, amplitudes, level):
    """First time the envelope reaches level, interpolated between cycles."""
    times, amplitudes = checked(times, amplitudes, min_points=2)
    above = np.flatnonzero(amplitudes >= level)
    if above.size == 0:
        raise MeasureError(f"the envelope never reaches {level:.6g} V")
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"the envelope starts at {amplitudes[0]:.6g} V, already above {level:.6g} V")
    fraction = (level - amplitudes[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def trapezoidal_ratio(time, frequency, start, stop):
    """Simulated over true frequency of a resonator integrated by the trapezoidal rule on these steps.

    Each step of h advances the phase by 2 atan(w h / 2) in place of w h, so a run
    at T/200 is (pi/200)^2/3, 82 ppm, slow.
    """
    time = checked(time)[0]
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not a positive number")
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two time points between {start:.6g} s and {stop:.6g} s")
    product = 2 * math.pi * frequency * np.diff(inside)
    return float(np.sum(2 * np.arctan(product / 2)) / np.sum(product))
