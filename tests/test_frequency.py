import numpy as np
import pytest

from measure import (NOMINAL_HZ, MeasureError, crossings, error_ppm, fitted_frequency_hz, frequency_hz,
                     referenced_frequency_hz, same_cycle_count)

FREQUENCY = 32770.0


def sine(cycles=10, offset=0.9, steps_per_cycle=400):
    time = np.linspace(0, cycles / FREQUENCY, cycles * steps_per_cycle + 1)
    return time, offset + 0.5 * np.sin(2 * np.pi * FREQUENCY * time + 1.0)


def test_rising_and_falling_crossings():
    # the phase of 1 rad puts rising crossings at (k - 1/(2 pi)) periods and falling ones half a period on
    time, signal = sine()
    period = 1 / FREQUENCY
    first_rising = (1 - 1 / (2 * np.pi)) * period

    rising = crossings(time, signal, 0.9, "rising")
    falling = crossings(time, signal, 0.9, "falling")

    np.testing.assert_allclose(rising, first_rising + period * np.arange(10), atol=1e-12)
    np.testing.assert_allclose(falling, first_rising - period / 2 + period * np.arange(10), atol=1e-12)


def test_frequency_of_offset_sine():
    time, signal = sine()

    assert frequency_hz(time, signal, 0.9) == pytest.approx(FREQUENCY, abs=1e-3)
    assert frequency_hz(time, signal) == pytest.approx(FREQUENCY, abs=1e-3)


def test_frequency_in_window():
    time, signal = sine()

    frequency = frequency_hz(time, signal, 0.9, 2.5 / FREQUENCY, 7.5 / FREQUENCY)

    assert frequency == pytest.approx(FREQUENCY, abs=1e-3)


def test_error_ppm_sign_and_scale():
    assert NOMINAL_HZ == 32768.0
    assert error_ppm(FREQUENCY) == pytest.approx(61.035, abs=1e-3)
    assert error_ppm(32767.0) == pytest.approx(-30.518, abs=1e-3)
    assert error_ppm(1001.0, 1000.0) == pytest.approx(1000.0)


def test_threshold_never_crossed_fails():
    time, signal = sine()

    with pytest.raises(MeasureError, match="no rising crossing"):
        frequency_hz(time, signal, 1.5)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossings(time, signal, -0.1, "falling")


def test_single_crossing_fails():
    time, signal = sine()

    with pytest.raises(MeasureError, match="1 rising crossing"):
        frequency_hz(time, signal, 0.9, 0.5 / FREQUENCY, 1.5 / FREQUENCY)


def test_window_outside_data_fails():
    time, signal = sine()

    with pytest.raises(MeasureError, match="outside the data"):
        frequency_hz(time, signal, 0.9, 0, 11 / FREQUENCY)


def test_bad_inputs_fail():
    time, signal = sine()

    with pytest.raises(MeasureError, match="edge must be"):
        crossings(time, signal, 0.9, "up")
    with pytest.raises(MeasureError, match="1 points"):
        crossings([0.0], [1.0], 0.5)
    with pytest.raises(MeasureError, match="time does not increase"):
        frequency_hz(time[::-1], signal, 0.9)
    with pytest.raises(MeasureError, match="not a positive number"):
        error_ppm(0.0)


def jittered_clock(edges=20, jitter=5e-9):
    # rising edges of a 1.8 V clock at FREQUENCY, every other edge late by the jitter
    period = 1 / FREQUENCY
    rising = period * (np.arange(edges) + 0.25) + jitter * (np.arange(edges) % 2)
    time, level = [0.0], [0.0]
    for edge in rising:
        time += [edge - 1e-9, edge + 1e-9, edge + period / 2 - 1e-9, edge + period / 2 + 1e-9]
        level += [0.0, 1.8, 1.8, 0.0]
    time.append(rising[-1] + period)
    level.append(0.0)
    return np.array(time), np.array(level)


def test_fitted_frequency_of_clean_clock():
    time, level = jittered_clock(jitter=0)

    assert fitted_frequency_hz(time, level, 0.9) == pytest.approx(FREQUENCY, rel=1e-9)


def test_fitted_frequency_averages_edge_jitter():
    # 5 ns on alternate edges: the first-to-last span over 19 periods errs by 8 ppm, the fit by far less
    time, level = jittered_clock(jitter=5e-9)

    spanned = error_ppm(frequency_hz(time, level, 0.9), FREQUENCY)
    fitted = error_ppm(fitted_frequency_hz(time, level, 0.9), FREQUENCY)

    assert abs(spanned) > 7
    assert abs(fitted) < 1.5


def test_fitted_frequency_needs_three_edges():
    time, level = jittered_clock(edges=2)

    with pytest.raises(MeasureError, match="a fit needs three"):
        fitted_frequency_hz(time, level, 0.9)


def warped_sines(signal_hz, reference_hz, warp, cycles=30):
    # a simulator that runs slow by the factor warp stretches both oscillators alike
    time = np.linspace(0, cycles / reference_hz, cycles * 200 + 1)
    signal = 0.4 * np.sin(2 * np.pi * signal_hz * time / warp)
    reference = 0.3 * np.sin(2 * np.pi * reference_hz * time / warp)
    return time, signal, reference


def test_referenced_frequency_removes_shared_error():
    # 82 ppm slow, as a trapezoidal step of T/200 runs
    time, signal, reference = warped_sines(32768 * (1 - 40e-6), 32768.009, 1 + 82e-6)

    plain = error_ppm(fitted_frequency_hz(time, signal, 0))
    referenced = error_ppm(referenced_frequency_hz(time, signal, reference, 32768.009))

    assert plain == pytest.approx(-122, abs=0.5)
    assert referenced == pytest.approx(-40, abs=0.1)


def test_referenced_frequency_sign_follows_signal():
    time, signal, reference = warped_sines(32768 * (1 + 25e-6), 32768.0, 1 - 30e-6)

    assert error_ppm(referenced_frequency_hz(time, signal, reference, 32768.0)) == pytest.approx(25, abs=0.1)


def test_referenced_frequency_needs_a_real_reference():
    time, signal, reference = warped_sines(32768, 32768, 1)

    with pytest.raises(MeasureError, match="not a positive number"):
        referenced_frequency_hz(time, signal, reference, 0)
    with pytest.raises(MeasureError, match="no rising crossing"):
        referenced_frequency_hz(time, signal, np.full_like(time, 0.5), 32768)


def test_same_cycle_count_accepts_a_locked_clock_and_rejects_a_missing_edge():
    time, signal, _ = warped_sines(32768, 32768, 1, cycles=20)
    clock = np.where(signal > 0.01, 1.8, 0.0)
    period = 1 / 32768

    assert same_cycle_count(time, signal, clock, 0.9, 2 * period, 18 * period) in (15, 16, 17)

    # hold the clock low over three cycles, as a squarer that skips would
    skipping = clock.copy()
    skipping[(time > 5 * period) & (time < 8 * period)] = 0.0
    with pytest.raises(MeasureError, match="clock edges against"):
        same_cycle_count(time, signal, skipping, 0.9, 2 * period, 18 * period)


def test_edges_per_cycle_counts_one_edge_a_cycle_and_sees_extra_and_missing_ones():
    from measure.frequency import edges_per_cycle
    time, signal, _ = warped_sines(32768, 32768, 1, cycles=20)
    period = 1 / 32768
    clock = np.where(signal > 0.01, 1.8, 0.0)

    counts = edges_per_cycle(time, signal, clock, 0.9, 2 * period, 18 * period)
    assert counts.min() == 1 and counts.max() == 1
    assert counts.size in (14, 15, 16)

    # a runt pulse inside cycle 6, then a cycle with the clock held low
    glitch = clock.copy()
    glitch[(time > 6.6 * period) & (time < 6.62 * period)] = 1.8
    glitch[(time > 6.62 * period) & (time < 6.64 * period)] = 0.0
    glitch[(time > 10.0 * period) & (time < 12.0 * period)] = 0.0
    counts = edges_per_cycle(time, signal, glitch, 0.9, 2 * period, 18 * period)
    assert counts.max() == 2
    assert counts.min() == 0

    # a clock stuck low reads zero edges, never an error or one
    assert edges_per_cycle(time, signal, np.zeros_like(clock), 0.9, 2 * period, 18 * period).max() == 0


def test_edges_per_cycle_fails_on_a_stopped_signal_and_on_garbled_input():
    from measure.frequency import edges_per_cycle
    time, signal, _ = warped_sines(32768, 32768, 1, cycles=20)
    clock = np.where(signal > 0.01, 1.8, 0.0)
    with pytest.raises(MeasureError):
        edges_per_cycle(time, np.full_like(signal, 0.2), clock, 0.9, 0, time[-1])
    garbled = signal.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        edges_per_cycle(time, garbled, clock, 0.9, 0, time[-1])
    with pytest.raises(MeasureError):
        edges_per_cycle(time, signal, clock[:-1], 0.9, 0, time[-1])


def test_edges_per_cycle_counts_none_for_a_clock_that_only_falls():
    from measure.frequency import edges_per_cycle
    time, signal, _ = warped_sines(32768, 32768, 1, cycles=20)
    falling = np.where(time < 3 / 32768, 1.8, 0.0)
    assert edges_per_cycle(time, signal, falling, 0.9, 4 / 32768, time[-1]).max() == 0
