import numpy as np
import pytest

from measure import MeasureError
from measure.startup import settle_band_pct, time_to_fraction


def logistic(time, rate=40.0, start=1e-3, final=0.45):
    # exponential growth from the kick that levels off at the final amplitude
    return final / (1 + (final / start - 1) * np.exp(-rate * time))


def test_t90_of_a_logistic_envelope():
    time = np.arange(0, 0.8, 30.52e-6)
    expected = np.log((0.45 / 1e-3 - 1) * 9) / 40
    assert time_to_fraction(time, logistic(time), 0.9, 0.05) == pytest.approx(expected, rel=1e-3)


def test_t90_follows_the_rate():
    # half the growth rate takes twice as long
    time = np.arange(0, 1.6, 30.52e-6)
    fast = time_to_fraction(time, logistic(time, rate=40), 0.9, 0.05)
    slow = time_to_fraction(time, logistic(time, rate=20), 0.9, 0.05)
    assert slow / fast == pytest.approx(2, rel=1e-3)


def test_settled_envelope_has_a_narrow_band():
    time = np.arange(0, 0.8, 30.52e-6)
    assert settle_band_pct(time, logistic(time), 0.05, 0.05) < 5


def test_squegging_envelope_fails_the_band():
    time = np.arange(0, 0.8, 30.52e-6)
    level = logistic(time) * (1 + 0.3 * np.sin(2 * np.pi * 10 * time) * (time > 0.3) * np.exp(-(time - 0.3) * 2))
    assert settle_band_pct(time, level, 0.05, 0.05) > 20


@pytest.mark.parametrize("sign", [1, -1])
def test_band_takes_the_larger_deviation_either_way(sign):
    # a 12% swing and a 7% swing of opposite sign, in both orders
    time = np.arange(0, 0.8, 1e-3)
    level = np.full(time.size, 0.45)
    level[:100] = 0.45 * time[:100] / 0.1
    level[300] = 0.45 * (1 + sign * 0.12)
    level[400] = 0.45 * (1 - sign * 0.07)
    assert settle_band_pct(time, level, 0.05, 0.05) == pytest.approx(12, rel=1e-6)


def test_garbled_envelopes_fail():
    time = np.arange(0, 0.8, 1e-3)
    level = logistic(time)
    with pytest.raises(MeasureError):
        time_to_fraction(time[:5], level[:5], 0.9, 0.05)
    bad = level.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        settle_band_pct(time, bad, 0.05, 0.05)
    with pytest.raises(MeasureError):
        time_to_fraction(time[::-1], level, 0.9, 0.05)
    with pytest.raises(MeasureError):
        time_to_fraction(time, np.zeros(time.size), 0.9, 0.05)
