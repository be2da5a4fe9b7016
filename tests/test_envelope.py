import numpy as np
import pytest

from measure import MeasureError, cycle_amplitudes, envelope_decay_pct, envelope_growth_pct

PERIOD = 1 / 32768


def sine(cycles, change_pct, offset=0.0, steps_per_cycle=200, seed=1):
    """Sine whose envelope changes by change_pct over the run, on a jittered time grid."""
    rng = np.random.default_rng(seed)
    count = cycles * steps_per_cycle
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= cycles * PERIOD / time[-1]
    rate = np.log1p(change_pct / 100) / (cycles * PERIOD)
    signal = offset + 0.3 * np.exp(rate * time) * np.sin(2 * np.pi * time / PERIOD + 0.4)
    return time, signal


def test_growth_is_positive_and_exact():
    time, signal = sine(100, 5.0)

    assert envelope_growth_pct(time, signal) == pytest.approx(5.0, abs=0.005)
    assert envelope_decay_pct(time, signal) == pytest.approx(-5.0, abs=0.005)


def test_decay_is_positive_and_exact():
    time, signal = sine(100, -1.349, offset=-0.3)

    assert envelope_decay_pct(time, signal) == pytest.approx(1.349, abs=0.005)
    assert envelope_growth_pct(time, signal) == pytest.approx(-1.349, abs=0.005)


def test_window_of_last_half():
    # 20% over 100 cycles is 100 (sqrt(1.2) - 1) = 9.545% over the last 50
    time, signal = sine(100, 20.0, offset=0.9)

    growth = envelope_growth_pct(time, signal, 50 * PERIOD, 100 * PERIOD)

    assert growth == pytest.approx(100 * (np.sqrt(1.2) - 1), abs=0.005)


def test_peaks_are_refined_between_samples():
    # 20 samples a cycle misses the peak by up to 1.2% without the parabola
    time, signal = sine(12, 0.0, steps_per_cycle=20, seed=7)

    centres, amplitudes = cycle_amplitudes(time, signal)

    assert centres.size == 11
    assert np.all(np.diff(centres) == pytest.approx(PERIOD, rel=1e-3))
    np.testing.assert_allclose(amplitudes, 0.3, rtol=2e-3)


def test_too_few_cycles_fail():
    time, signal = sine(100, 5.0)

    with pytest.raises(MeasureError, match="2 whole cycles"):
        envelope_growth_pct(time, signal, 10 * PERIOD, 13 * PERIOD)


def test_window_outside_data_fails():
    time, signal = sine(100, 5.0)

    with pytest.raises(MeasureError, match="outside the data"):
        envelope_growth_pct(time, signal, 50 * PERIOD, 101 * PERIOD)
    with pytest.raises(MeasureError, match="outside the data"):
        envelope_decay_pct(time, signal, -PERIOD, 50 * PERIOD)


def test_flat_signal_fails():
    time = np.linspace(0, 10 * PERIOD, 2001)

    with pytest.raises(MeasureError, match="no rising crossing"):
        envelope_growth_pct(time, np.full_like(time, 0.9))


def test_short_input_fails():
    with pytest.raises(MeasureError, match="2 points"):
        cycle_amplitudes([0.0, 1e-6], [0.1, -0.1])
