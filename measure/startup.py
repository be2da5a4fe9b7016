"""Start-up figures from an envelope sampled once a cycle."""

import numpy as np

from measure.errors import MeasureError


def _checked(time, level, final_window):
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
    time, level, final = _checked(time, level, final_window)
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
    time, level, final = _checked(time, level, final_window)
    deviation = np.abs(level / final - 1)
    inside = np.flatnonzero(deviation <= band)
    if inside.size == 0:
        raise MeasureError(f"envelope: never comes within {100 * band:g}% of its final level")
    return float(100 * deviation[inside[0]:].max())
