"""Per-cycle amplitude and envelope growth of a sinusoid."""

import numpy as np

from measure.errors import MeasureError
from measure.frequency import crossings
from measure.series import checked, time_mean, window

MIN_FIT_CYCLES = 3


def _peak(time, signal, index, sense):
    """Extreme of the parabola through the sample at index and its two neighbours.

    sense is +1 for a maximum and -1 for a minimum. The sample itself is kept when
    the parabola bends the wrong way or its vertex falls outside the three samples,
    which happens only next to a crossing on a distorted waveform.
    """
    left = time[index - 1] - time[index]
    right = time[index + 1] - time[index]
    rise_left = signal[index - 1] - signal[index]
    rise_right = signal[index + 1] - signal[index]

    determinant = left * right * (left - right)
    curvature = (rise_left * right - rise_right * left) / determinant
    slope = (rise_right * left**2 - rise_left * right**2) / determinant
    if sense * curvature >= 0:
        return signal[index]
    vertex = -slope / (2 * curvature)
    if not left <= vertex <= right:
        return signal[index]
    return signal[index] - slope**2 / (4 * curvature)


def _cycles(time, signal):
    time, signal = checked(time, signal)
    rising = crossings(time, signal, time_mean(time, signal))
    if rising.size < 2:
        raise MeasureError("one rising crossing of the mean, so no whole cycle")

    # cycle k holds the samples from crossing k up to crossing k + 1
    bounds = np.searchsorted(time, rising)
    amplitudes = np.empty(rising.size - 1)
    for cycle, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        segment = signal[first:last]
        top = _peak(time, signal, first + int(np.argmax(segment)), +1)
        bottom = _peak(time, signal, first + int(np.argmin(segment)), -1)
        amplitudes[cycle] = (top - bottom) / 2
    return rising[:-1], rising[1:], amplitudes


def cycle_amplitudes(time, signal):
    """Half the peak-to-peak swing of every whole cycle, against the middle of the cycle.

    Cycles run between rising crossings of the signal's time-weighted mean.
    """
    begins, ends, amplitudes = _cycles(time, signal)
    return (begins + ends) / 2, amplitudes


def envelope_growth_pct(time, signal, start=None, stop=None):
    """Envelope change across the window in percent, positive for growth.

    ln(amplitude) is fitted against cycle time over the whole cycles in the
    window, and the fitted rate is taken across the full window length.
    """
    time, signal = checked(time, signal)
    start, stop = window(time, start, stop)
    begins, ends, amplitudes = _cycles(time, signal)

    inside = (begins >= start) & (ends <= stop)
    count = int(np.count_nonzero(inside))
    if count < MIN_FIT_CYCLES:
        raise MeasureError(f"{count} whole cycles in the window, at least {MIN_FIT_CYCLES} are needed")

    centres = (begins[inside] + ends[inside]) / 2
    rate = np.polyfit(centres - start, np.log(amplitudes[inside]), 1)[0]
    return float(100 * np.expm1(rate * (stop - start)))


def envelope_decay_pct(time, signal, start=None, stop=None):
    """Envelope fall across the window in percent, positive for decay."""
    return -envelope_growth_pct(time, signal, start, stop)
