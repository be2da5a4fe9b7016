import math

import numpy as np
import pytest

from measure.startup import final_spread_pct, overshoot_pct, settle_band_pct, time_to_fraction
from measure import (MeasureError, exponential_fit, final_change_pct, final_mean, fitted_frequency_hz, growth_rate_per_s,
                     time_to_level, trapezoidal_ratio)

PERIOD = 1 / 32768


def envelope(rate, settled=0.45, start=0.05, cycles=20000):
    """Logistic envelope: grows at rate from start, then settles at settled."""
    times = (np.arange(cycles) + 0.5) * PERIOD
    ratio = settled / start - 1
    return times, settled / (1 + ratio * np.exp(-rate * times))


def test_growth_rate_of_an_exponential():
    times = np.arange(600) * PERIOD
    amplitudes = 0.05 * np.exp(38.6 * times)

    assert growth_rate_per_s(times, amplitudes, 0, 0.02) == pytest.approx(38.6, rel=1e-9)
    assert growth_rate_per_s(times, amplitudes[::-1], 0, 0.02) == pytest.approx(-38.6, rel=1e-9)


def test_fit_gives_the_start_of_the_exponential():
    # a first cycle off the curve, as the preset settles, is outside the window
    times = np.arange(600) * PERIOD
    amplitudes = 0.05 * np.exp(38.6 * times)
    amplitudes[0] = 0.0589

    rate, start = exponential_fit(times, amplitudes, 1e-3, 0.02)

    assert rate == pytest.approx(38.6, rel=1e-9)
    assert start == pytest.approx(0.05, rel=1e-9)


def test_growth_rate_window_holds_enough_cycles():
    times = np.arange(600) * PERIOD

    with pytest.raises(MeasureError, match="2 cycles"):
        growth_rate_per_s(times, np.full(600, 0.1), 0, 1.5 * PERIOD)


def test_growth_rate_of_a_dead_envelope_fails():
    times = np.arange(600) * PERIOD
    amplitudes = np.full(600, 0.1)
    amplitudes[7] = 0.0

    with pytest.raises(MeasureError, match="not positive"):
        growth_rate_per_s(times, amplitudes, 0, 0.02)


def test_time_to_ninety_percent():
    # logistic from 0.05 to 0.45 at 40 per second: 0.9 x 0.45 is reached at ln(8 x 9)/40
    times, amplitudes = envelope(40.0)

    crossing = time_to_level(times, amplitudes, 0.9 * final_mean(times, amplitudes, 0.05))

    assert crossing == pytest.approx(math.log(72) / 40, abs=PERIOD)


def test_level_never_reached_or_already_passed_fails():
    times, amplitudes = envelope(40.0)

    with pytest.raises(MeasureError, match="never reaches"):
        time_to_level(times, amplitudes, 0.5)
    with pytest.raises(MeasureError, match="already above"):
        time_to_level(times, amplitudes, 0.01)


def test_settled_mean_and_final_change():
    times = np.arange(30000) * PERIOD
    amplitudes = 0.45 * (1 + 0.02 * times / times[-1])

    # the mean of a ramp over its last 50 ms is its value 25 ms before the end
    assert final_mean(times, amplitudes, 0.05) == pytest.approx(0.45 * (1 + 0.02 * (times[-1] - 0.025) / times[-1]), rel=1e-5)
    # 0.1 s of a 0.9155 s ramp of 2%, from means over 10 ms at each end
    expected = 100 * (0.02 * 0.09 / times[-1]) / (1 + 0.02 * (times[-1] - 0.095) / times[-1])
    assert final_change_pct(times, amplitudes, 0.1, 0.01) == pytest.approx(expected, rel=1e-3)
    assert final_change_pct(times, amplitudes[::-1], 0.1, 0.01) < 0


def test_final_change_of_a_short_envelope_fails():
    times, amplitudes = envelope(40.0, cycles=1000)

    with pytest.raises(MeasureError, match="shorter than"):
        final_change_pct(times, amplitudes, 0.1, 0.01)


def test_garbled_envelope_fails():
    times, amplitudes = envelope(40.0)
    amplitudes[100] = np.nan

    with pytest.raises(MeasureError, match="non-finite"):
        final_mean(times, amplitudes, 0.05)
    with pytest.raises(MeasureError, match="points against"):
        growth_rate_per_s(times, amplitudes[:-1], 0, 0.02)


def rotate_trapezoidal(frequency, steps):
    """An LC resonator integrated by the trapezoidal rule on the given steps, from x = 0 rising."""
    omega = 2 * math.pi * frequency
    state = np.array([0.0, omega])
    values = [0.0]
    for step in steps:
        system = np.array([[0.0, 1.0], [-omega**2, 0.0]])
        identity = np.eye(2)
        state = np.linalg.solve(identity - step / 2 * system, (identity + step / 2 * system) @ state)
        values.append(state[0])
    return np.concatenate(([0.0], np.cumsum(steps))), np.array(values)


def test_trapezoidal_ratio_at_two_hundred_points_a_cycle():
    time = np.arange(2001) * PERIOD / 200

    ratio = trapezoidal_ratio(time, 32768.0, 0, time[-1])

    assert 1e6 * (ratio - 1) == pytest.approx(-1e6 * (math.pi / 200) ** 2 / 3, rel=1e-3)


def test_trapezoidal_ratio_matches_an_integrated_resonator():
    rng = np.random.default_rng(3)
    steps = PERIOD / 200 * rng.uniform(0.6, 1.0, 12000)
    time, signal = rotate_trapezoidal(32768.0, steps)

    simulated = fitted_frequency_hz(time, signal, 0)
    ratio = trapezoidal_ratio(time, simulated, 0, time[-1])

    assert 1e6 * (simulated / ratio / 32768.0 - 1) == pytest.approx(0, abs=0.5)
    assert 1e6 * (ratio - 1) < -30


def test_trapezoidal_ratio_needs_a_frequency_and_steps():
    time = np.arange(2001) * PERIOD / 200

    with pytest.raises(MeasureError, match="not a positive"):
        trapezoidal_ratio(time, -32768.0, 0, time[-1])
    with pytest.raises(MeasureError, match="fewer than two"):
        trapezoidal_ratio(time, 32768.0, 0.5 * PERIOD / 200, 0.9 * PERIOD / 200)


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


def test_overshoot_of_a_ringing_approach():
    # 8% above the final level once, and a monotonic approach reads at most its last-window ripple
    time = np.arange(0, 0.8, 1e-3)
    level = np.full(time.size, 0.45)
    level[:100] = 0.45 * time[:100] / 0.1
    level[200] = 0.45 * 1.08
    assert overshoot_pct(time, level, 0.05) == pytest.approx(8, rel=1e-6)
    assert abs(overshoot_pct(time, logistic(time), 0.05)) < 0.1


def test_overshoot_against_a_final_level_that_dips():
    # the last 30 ms fall to 0.4 V, so the final mean is below the earlier plateau
    time = np.arange(0, 0.8, 1e-3)
    level = np.full(time.size, 0.45)
    level[-30:] = 0.4
    final = level[time >= time[-1] - 0.05].mean()
    assert overshoot_pct(time, level, 0.05) == pytest.approx(100 * (0.45 / final - 1), rel=1e-9)
    assert overshoot_pct(time, level, 0.05) > 5


@pytest.mark.parametrize("order", [1, -1])
def test_spread_over_the_last_window(order):
    # a dip of 3% and a rise of 1% inside the last 0.2 s, in both orders; a 20% dip before it is left out
    time = np.arange(0, 0.8, 1e-3)
    level = np.full(time.size, 0.45)
    level[500] = 0.45 * 0.8
    level[650 if order > 0 else 700] = 0.45 * 0.97
    level[700 if order > 0 else 650] = 0.45 * 1.01
    assert final_spread_pct(time, level, 0.2, 0.05) == pytest.approx(4, rel=1e-6)


def test_spread_of_a_short_or_garbled_envelope_fails():
    time = np.arange(0, 0.15, 1e-3)
    with pytest.raises(MeasureError):
        final_spread_pct(time, np.full(time.size, 0.45), 0.2, 0.05)
    time = np.arange(0, 0.8, 1e-3)
    bad = np.full(time.size, 0.45)
    bad[700] = np.inf
    with pytest.raises(MeasureError):
        final_spread_pct(time, bad, 0.2, 0.05)
    with pytest.raises(MeasureError):
        overshoot_pct(time, bad, 0.05)
