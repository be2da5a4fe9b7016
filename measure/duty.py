"""Duty cycle of a digital waveform."""

import numpy as np

from measure.errors import MeasureError
from measure.frequency import crossings
from measure.series import checked, window, within

DUTY_CENTRE_PCT = 50.0
PERIOD_SPREAD = 0.1


def duty_cycle_pct(time, signal, threshold, start=None, stop=None):
    """High time in percent over the whole periods between the first and last rising crossings.

    The threshold is normally half the supply.
    """
    time, signal = checked(time, signal)
    start, stop = window(time, start, stop)

    rising = within(crossings(time, signal, threshold, "rising"), start, stop)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising crossing in the window, a whole period needs two")

    # A runt pulse still alternates edges, so it is caught by its short periods.
    periods = np.diff(rising)
    middle = np.median(periods)
    if np.any(np.abs(periods - middle) > PERIOD_SPREAD * middle):
        raise MeasureError(
            f"periods from {periods.min():.6g} s to {periods.max():.6g} s, the clock is irregular or glitched"
        )

    falling = crossings(time, signal, threshold, "falling")
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    high = np.sum(falling - rising[:-1])
    return float(100 * high / (rising[-1] - rising[0]))
