import numpy as np
import pytest

from measure import MeasureError, resistor_power_w

PERIOD = 1 / 32768
RESISTANCE = 70e3
VRMS = 0.05


def motional_voltage(cycles=10, steps_per_cycle=200):
    time = np.linspace(0, cycles * PERIOD, cycles * steps_per_cycle + 1)
    return time, VRMS * np.sqrt(2) * np.sin(2 * np.pi * time / PERIOD + 0.3)


def test_power_of_known_rms_voltage():
    time, voltage = motional_voltage()

    power = resistor_power_w(time, voltage, RESISTANCE)

    assert power == pytest.approx(35.714e-9, rel=1e-4)


def test_window_uses_whole_cycles():
    # averaged over the whole window of 7.25 cycles, this would read 2% low
    time, voltage = motional_voltage()

    power = resistor_power_w(time, voltage, RESISTANCE, 0.3 * PERIOD, 7.55 * PERIOD)

    assert power == pytest.approx(VRMS**2 / RESISTANCE, rel=1e-4)


def test_less_than_a_cycle_fails():
    time, voltage = motional_voltage()

    with pytest.raises(MeasureError, match="1 rising crossing"):
        resistor_power_w(time, voltage, RESISTANCE, 2.5 * PERIOD, 3.4 * PERIOD)


def test_bad_window_or_resistance_fails():
    time, voltage = motional_voltage()

    with pytest.raises(MeasureError, match="outside the data"):
        resistor_power_w(time, voltage, RESISTANCE, 5 * PERIOD, 12 * PERIOD)
    with pytest.raises(MeasureError, match="not after its start"):
        resistor_power_w(time, voltage, RESISTANCE, 5 * PERIOD, 4 * PERIOD)
    with pytest.raises(MeasureError, match="not a positive number"):
        resistor_power_w(time, voltage, 0.0)


def test_ragged_arrays_fail():
    time, voltage = motional_voltage()

    with pytest.raises(MeasureError, match="points against"):
        resistor_power_w(time, voltage[:-1], RESISTANCE)
