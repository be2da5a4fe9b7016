"""Power dissipated in a resistor."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.frequency import crossings
from measure.series import checked, window, window_mean, within


def resistor_power_w(time, voltage, resistance, start=None, stop=None):
    """Mean of v**2 / R over the whole cycles in the window.

    Cycles run between rising crossings of the voltage's mean over the window.
    """
    time, voltage = checked(time, voltage)
    resistance = float(resistance)
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"resistance {resistance} ohm is not a positive number")
    start, stop = window(time, start, stop)

    level = window_mean(time, voltage, start, stop)
    rising = within(crossings(time, voltage, level), start, stop)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising crossing in the window, a whole cycle needs two")

    # integrate from crossing to crossing, with interpolated end points
    first, last = rising[0], rising[-1]
    between = (time > first) & (time < last)
    times = np.concatenate(([first], time[between], [last]))
    values = np.concatenate(
        ([np.interp(first, time, voltage)], voltage[between], [np.interp(last, time, voltage)])
    )
    return float(np.trapezoid(values**2, times) / (resistance * (last - first)))
