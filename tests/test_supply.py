import numpy as np
import pytest

from measure import MeasureError, charge_spread, cycle_charges

PERIOD = 1 / 32768
STEADY = 0.4e-6


def record(cycles=10, steps_per_cycle=200, spike=0.0):
    """A pin sine with a steady supply current, and a 15 us spike of the given height in cycle 6."""
    time = np.linspace(0, cycles * PERIOD, cycles * steps_per_cycle + 1)
    signal = np.sin(2 * np.pi * time / PERIOD - 0.4)
    current = np.full_like(time, STEADY)
    inside = (time >= 6.2 * PERIOD) & (time < 6.2 * PERIOD + 15e-6)
    current[inside] += spike
    return time, current, signal


def test_steady_current_gives_equal_charges():
    time, current, signal = record()

    charges = cycle_charges(time, current, signal)

    assert charges.size == 9
    assert charges == pytest.approx(STEADY * PERIOD, rel=1e-9)
    assert charge_spread(charges) == pytest.approx(1.0)


def test_spike_shows_in_its_own_cycle():
    # a balanced latch in the clock load drew 17.7 uA for about half a cycle
    time, current, signal = record(spike=17.7e-6)

    charges = cycle_charges(time, current, signal)
    spread = charge_spread(charges)

    extra = 17.7e-6 * 15e-6 / (STEADY * PERIOD)
    assert spread == pytest.approx(1 + extra, rel=0.02)
    assert int(np.argmax(charges)) == 6


def test_spread_is_the_largest_in_either_order():
    assert charge_spread([1.0, 3.0, 1.0, 1.0]) == pytest.approx(3.0)
    assert charge_spread([1.0, 1.0, 3.0, 1.0][::-1]) == pytest.approx(3.0)


def test_window_limits_the_cycles():
    time, current, signal = record(spike=17.7e-6)

    charges = cycle_charges(time, current, signal, 0, 5.5 * PERIOD)

    assert charges.size == 5
    assert charge_spread(charges) == pytest.approx(1.0)


def test_missing_or_garbled_input_fails():
    time, current, signal = record()
    current[40] = np.nan

    with pytest.raises(MeasureError, match="non-finite"):
        cycle_charges(time, current, signal)
    with pytest.raises(MeasureError, match="points"):
        cycle_charges(time, current[:-1], signal)
    with pytest.raises(MeasureError, match="rising crossing"):
        cycle_charges(time, np.full_like(time, STEADY), np.ones_like(time))
    with pytest.raises(MeasureError, match="no cycle charges"):
        charge_spread([])
    with pytest.raises(MeasureError, match="not positive"):
        charge_spread([0.0, 0.0, 1.0])
