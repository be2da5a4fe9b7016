"""Largest crystal resistance that a core starts with a given margin."""

import math

from measure.errors import MeasureError

START_MARGIN = 5.0


def largest_esr_kohm(negative_resistance_kohm, margin=START_MARGIN):
    try:
        negative_resistance_kohm, margin = float(negative_resistance_kohm), float(margin)
    except (TypeError, ValueError):
        raise MeasureError(f"negative resistance {negative_resistance_kohm!r} or margin {margin!r} is not a number") from None
    if not math.isfinite(negative_resistance_kohm):
        raise MeasureError(f"negative resistance {negative_resistance_kohm} kohm is not a number")
    if not (math.isfinite(margin) and margin > 0):
        raise MeasureError(f"margin {margin} is not a positive number")
    if negative_resistance_kohm <= 0:
        raise MeasureError(f"negative resistance {negative_resistance_kohm:.6g} kohm: the core starts no crystal")
    return negative_resistance_kohm / margin
