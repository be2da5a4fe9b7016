"""Worst of several figures, such as one per run or per corner."""

import numpy as np

from measure.errors import MeasureError


def _figures(values):
    figures = np.asarray(list(values), dtype=float)
    if figures.ndim != 1 or figures.size == 0:
        raise MeasureError("no figures to choose from")
    if not np.all(np.isfinite(figures)):
        raise MeasureError(f"non-finite figure among {figures.tolist()}")
    return figures


def largest(values):
    figures = _figures(values)
    return float(figures[np.argmax(figures)])


def smallest(values):
    figures = _figures(values)
    return float(figures[np.argmin(figures)])


def farthest_from(values, centre):
    """The figure farthest from centre (50 for a duty cycle), itself and not its distance."""
    figures = _figures(values)
    return float(figures[np.argmax(np.abs(figures - float(centre)))])
