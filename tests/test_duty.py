import numpy as np
import pytest

from measure import MeasureError, duty_cycle_pct

PERIOD = 1 / 32768
VDD = 1.8
EDGE = 100e-9


def pulses(duty, cycles=20, delay=0.6, steps_per_cycle=2000):
    """Clock from 0 to VDD with linear 100 ns edges, rising at delay periods and every period after."""
    time = np.linspace(0, cycles * PERIOD, cycles * steps_per_cycle + 1)
    phase = (time / PERIOD - delay) % 1 * PERIOD
    high = duty * PERIOD
    signal = np.clip(np.minimum(phase + EDGE / 2, high + EDGE / 2 - phase) / EDGE, 0, 1) * VDD
    return time, signal


def test_duty_of_known_pulse_train():
    # swapped edges would give 70%
    time, signal = pulses(0.3)

    assert duty_cycle_pct(time, signal, VDD / 2) == pytest.approx(30.0, abs=0.01)


def test_duty_when_record_starts_high():
    time, signal = pulses(0.65, delay=0.9)

    assert signal[0] == VDD
    assert duty_cycle_pct(time, signal, VDD / 2) == pytest.approx(65.0, abs=0.01)


def test_duty_in_window():
    time, signal = pulses(0.3)

    assert duty_cycle_pct(time, signal, VDD / 2, 5 * PERIOD, 15 * PERIOD) == pytest.approx(30.0, abs=0.01)


def test_glitch_fails():
    time, signal = pulses(0.3)
    glitch = (time > 10.2 * PERIOD) & (time < 10.25 * PERIOD)
    signal[glitch] = VDD

    with pytest.raises(MeasureError, match="irregular or glitched"):
        duty_cycle_pct(time, signal, VDD / 2)


def test_constant_level_fails():
    time = np.linspace(0, 5 * PERIOD, 1001)

    with pytest.raises(MeasureError, match="no rising crossing"):
        duty_cycle_pct(time, np.full_like(time, VDD), VDD / 2)


def test_less_than_a_period_fails():
    time, signal = pulses(0.3)

    with pytest.raises(MeasureError, match="1 rising crossing"):
        duty_cycle_pct(time, signal, VDD / 2, 5 * PERIOD, 5.9 * PERIOD)


def test_window_outside_data_fails():
    time, signal = pulses(0.3)

    with pytest.raises(MeasureError, match="outside the data"):
        duty_cycle_pct(time, signal, VDD / 2, 5 * PERIOD, 25 * PERIOD)
