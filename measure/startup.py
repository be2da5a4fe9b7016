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


def _settled_envelope(time, level, final_window):
    time = np.asarray(time, float)
    level = np.asarray(level, float)
    if time.size != level.size or time.size < 10:
        raise MeasureError(f"envelope: {time.size} times for {level.size} levels")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise MeasureError("envelope: a value is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("envelope: time does not rise")
    late = time >= time[-1] - final_window
    if late.sum() < 3 or time[-1] - time[0] <= final_window:
        raise MeasureError(f"envelope: the run is too short for a final window of {final_window} s")
    final = level[late].mean()
    if final <= 0:
        raise MeasureError("envelope: the final level is not positive")
    return time, level, final


def time_to_fraction(time, level, fraction, final_window):
    """First time the envelope reaches `fraction` of its final level, the mean of its last `final_window` seconds."""
    time, level, final = _settled_envelope(time, level, final_window)
    above = np.flatnonzero(level >= fraction * final)
    if above.size == 0:
        raise MeasureError(f"envelope: never reaches {fraction:g} of its final level")
    k = above[0]
    if k == 0:
        raise MeasureError(f"envelope: starts above {fraction:g} of its final level")
    # linear between the samples either side
    share = (fraction * final - level[k - 1]) / (level[k] - level[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def settle_band_pct(time, level, band, final_window):
    """Largest deviation from the final level (%) once the envelope first comes within `band` of it.

    A squegging envelope that comes near its final level and leaves it again shows here.
    """
    time, level, final = _settled_envelope(time, level, final_window)
    deviation = np.abs(level / final - 1)
    inside = np.flatnonzero(deviation <= band)
    if inside.size == 0:
        raise MeasureError(f"envelope: never comes within {100 * band:g}% of its final level")
    return float(100 * deviation[inside[0]:].max())


def overshoot_pct(time, level, final_window):
    """Highest point of the envelope above its final level, the mean of its last `final_window` seconds (%)."""
    time, level, final = _settled_envelope(time, level, final_window)
    return float(100 * (level.max() / final - 1))


def final_spread_pct(time, level, span, final_window):
    """Peak-to-peak of the envelope over its last `span` seconds, against its final level (%)."""
    time, level, final = _settled_envelope(time, level, final_window)
    if time[-1] - time[0] <= span:
        raise MeasureError(f"envelope: the run is shorter than a spread window of {span} s")
    late = level[time >= time[-1] - span]
    return float(100 * (late.max() - late.min()) / final)
