"""Threshold crossings and clock frequency."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.series import checked, window, window_mean, within

NOMINAL_HZ = 32768.0


def crossings(time, signal, threshold, edge="rising"):
    """Times at which the signal crosses the threshold, interpolated linearly."""
    time, signal = checked(time, signal, min_points=2)
    threshold = float(threshold)

    # A sample on the threshold counts as high, so rising and falling crossings alternate.
    high = signal >= threshold
    if edge == "rising":
        hits = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        hits = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if hits.size == 0:
        raise MeasureError(f"no {edge} crossing of {threshold:.6g}")

    before, after = signal[hits], signal[hits + 1]
    fraction = (threshold - before) / (after - before)
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def frequency_hz(time, signal, threshold=None, start=None, stop=None):
    """Frequency over the whole cycles between the first and last rising crossings.

    Without a threshold, the time-weighted mean of the signal over the window is used.
    """
    time, signal = checked(time, signal)
    start, stop = window(time, start, stop)
    if threshold is None:
        threshold = window_mean(time, signal, start, stop)

    rising = within(crossings(time, signal, threshold), start, stop)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising crossing in the window, a whole cycle needs two")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def error_ppm(frequency, nominal=NOMINAL_HZ):
    frequency, nominal = float(frequency), float(nominal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not a positive number")
    if not (math.isfinite(nominal) and nominal > 0):
        raise MeasureError(f"nominal frequency {nominal} Hz is not a positive number")
    return 1e6 * (frequency - nominal) / nominal


def fitted_frequency_hz(time, signal, threshold, start=None, stop=None):
    """Frequency from a least-squares line through the rising crossing times against cycle count.

    Every edge counts, so timing noise on single edges (a numerical artefact of
    regenerative stages) weighs far less than in the first-to-last span.
    """
    time, signal = checked(time, signal)
    start, stop = window(time, start, stop)

    rising = within(crossings(time, signal, threshold), start, stop)
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising crossings in the window, a fit needs three")
    period = np.polyfit(np.arange(rising.size), rising, 1)[0]
    return float(1 / period)


def referenced_frequency_hz(time, signal, reference, reference_hz, start=None, stop=None):
    """Frequency of a signal against a reference oscillator simulated on the same time steps.

    Both are fitted through their rising zero crossings in the window. The reference's
    exact frequency over its simulated one removes the integration error that the two share.
    """
    measured = fitted_frequency_hz(time, signal, 0, start, stop)
    simulated_reference = fitted_frequency_hz(time, reference, 0, start, stop)
    reference_hz = float(reference_hz)
    if not (math.isfinite(reference_hz) and reference_hz > 0):
        raise MeasureError(f"reference frequency {reference_hz} Hz is not a positive number")
    return measured * reference_hz / simulated_reference


def same_cycle_count(time, signal, clock, threshold, start, stop):
    """Raise unless the clock has as many rising edges in the window as the signal has cycles, give or take one."""
    cycles = within(crossings(time, signal, 0), start, stop).size
    edges = within(crossings(time, clock, threshold), start, stop).size
    if abs(cycles - edges) > 1:
        raise MeasureError(f"{edges} clock edges against {cycles} signal cycles")
    return edges


def edges_per_cycle(time, signal, clock, threshold, start, stop):
    """Rising clock edges in every whole cycle of the signal inside the window.

    A cycle runs from one rising zero crossing of the signal to the next. A stopped
    signal leaves fewer than two crossings, which is an error, not a count.
    """
    time, signal, clock = checked(time, signal, clock)
    bounds = within(crossings(time, signal, 0), start, stop)
    if bounds.size < 2:
        raise MeasureError(f"{bounds.size} rising crossings of the signal in the window, so no whole cycle")

    # a clock that never rises has no edge in any cycle
    high = clock >= threshold
    if not np.any(~high[:-1] & high[1:]):
        edges = np.empty(0)
    else:
        edges = crossings(time, clock, threshold)
    return np.diff(np.searchsorted(edges, bounds))
