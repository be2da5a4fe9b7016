import math

import pytest

from measure import MeasureError, farthest_from, largest, smallest
from measure.duty import DUTY_CENTRE_PCT


@pytest.mark.parametrize("values", [[0.031, 0.072], [0.072, 0.031]])
def test_largest_in_either_order(values):
    assert largest(values) == 0.072


@pytest.mark.parametrize("values", [[576.6, 713.4], [713.4, 576.6]])
def test_smallest_in_either_order(values):
    assert smallest(values) == 576.6


def test_largest_of_negative_figures():
    assert largest([-3.0, -1.0]) == -1.0
    assert largest([-1.0, -3.0]) == -1.0


@pytest.mark.parametrize(
    "values, worst",
    [
        ([44.0, 53.0], 44.0),
        ([53.0, 44.0], 44.0),
        ([47.0, 58.0], 58.0),
        ([58.0, 47.0], 58.0),
    ],
)
def test_farthest_from_centre_in_either_order(values, worst):
    assert farthest_from(values, DUTY_CENTRE_PCT) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_nothing_to_pick_fails(values):
    with pytest.raises(MeasureError):
        largest(values)
    with pytest.raises(MeasureError):
        smallest(values)
    with pytest.raises(MeasureError):
        farthest_from(values, 50.0)
