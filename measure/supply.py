"""Supply charge drawn in each cycle of an oscillation."""

import numpy as np

from measure.errors import MeasureError
from measure.frequency import crossings
from measure.series import checked, window, within


def cycle_charges(time, current, signal, start=None, stop=None):
    """Charge of the current between consecutive rising crossings of the signal's zero in the window."""
    time, current, signal = checked(time, current, signal)
    start, stop = window(time, start, stop)

    edges = within(crossings(time, signal, 0), start, stop)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossing in the window, a whole cycle needs two")

    # running integral, read at the edges by interpolation
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, time, charge))


def charge_spread(charges):
    """Largest one-cycle charge against the median, which a numerical current spike raises."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size == 0:
        raise MeasureError("no cycle charges")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("non-finite cycle charge")
    middle = float(np.median(charges))
    if middle <= 0:
        raise MeasureError(f"median cycle charge {middle:.6g} C is not positive")
    return float(np.max(charges) / middle)
