"""Input checks and windows shared by the measurements."""

import numpy as np

from measure.errors import MeasureError


def checked(time, *signals, min_points=3):
    """Return time and signals as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise MeasureError("time must be a one-dimensional array")
    if time.size < min_points:
        raise MeasureError(f"{time.size} points, at least {min_points} are needed")

    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal has {signal.size} points against {time.size} time points")
        arrays.append(signal)

    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite value in the data")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"time does not increase at point {index} ({time[index]:.9g} s)")
    return (time, *arrays)


def window(time, start=None, stop=None):
    """Resolve a time window, which must lie within the data."""
    first, last = float(time[0]), float(time[-1])
    start = first if start is None else float(start)
    stop = last if stop is None else float(stop)

    # Allow rounding between a bench's stop time and the last point ngspice wrote.
    slack = 1e-9 * (last - first)
    if start < first - slack or stop > last + slack:
        raise MeasureError(
            f"window {start:.9g} s to {stop:.9g} s lies outside the data ({first:.9g} s to {last:.9g} s)"
        )
    if stop <= start:
        raise MeasureError(f"window ends at {stop:.9g} s, not after its start at {start:.9g} s")
    return start, stop


def within(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def time_mean(time, signal):
    """Mean of a signal weighted by its own time steps."""
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.9g} s and {stop:.9g} s")
    return time_mean(time[inside], signal[inside])
