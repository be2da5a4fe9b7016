import math

import numpy as np
import pytest

from measure import (MeasureError, additive_phase_noise_dbc, bandwidth_hz, edge_jitter_s, integrated_rms,
                     read_wrdata, thermal_floor_dbc, value_at)

FREQUENCY = np.logspace(0, 9, 181)


def single_pole(density, corner):
    return density / np.sqrt(1 + (FREQUENCY / corner) ** 2)


def test_white_noise_over_a_band():
    # 100 nV per root hertz over 1 MHz is 100 uV
    density = np.full(FREQUENCY.size, 100e-9)

    assert integrated_rms(FREQUENCY, density, 1, 1e6) == pytest.approx(100e-6, rel=1e-3)


def test_single_pole_noise_bandwidth_is_pi_over_two():
    density = single_pole(100e-9, 1e5)

    assert integrated_rms(FREQUENCY, density) == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * 1e5), rel=5e-3)


def test_flicker_noise_per_decade():
    # 1 uV per root hertz at 1 Hz falling as 1/f in power: 1e-12 ln 10 per decade
    density = 1e-6 / np.sqrt(FREQUENCY)

    assert integrated_rms(FREQUENCY, density, 10, 1e5) == pytest.approx(1e-6 * math.sqrt(4 * math.log(10)), rel=1e-6)


def test_band_outside_the_sweep_fails():
    density = np.full(FREQUENCY.size, 100e-9)

    with pytest.raises(MeasureError, match="outside the sweep"):
        integrated_rms(FREQUENCY, density, 0.1, 1e6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        integrated_rms(FREQUENCY, density, 1e6, 1e3)


def test_garbled_spectrum_fails():
    density = np.full(FREQUENCY.size, 100e-9)
    density[40] = -1e-9

    with pytest.raises(MeasureError, match="negative"):
        integrated_rms(FREQUENCY, density)
    with pytest.raises(MeasureError, match="non-finite"):
        integrated_rms(FREQUENCY, np.full(FREQUENCY.size, np.nan))
    with pytest.raises(MeasureError, match="not positive"):
        integrated_rms(np.linspace(0, 1e6, 50), np.full(50, 1e-9))


def test_value_between_points():
    density = 1e-6 / np.sqrt(FREQUENCY)

    assert value_at(FREQUENCY, density, 32768) == pytest.approx(1e-6 / math.sqrt(32768), rel=1e-9)


def test_bandwidth_of_a_single_pole():
    gain = single_pole(5.0, 2e6)

    assert bandwidth_hz(FREQUENCY, gain, 32768) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_past_the_sweep_fails():
    with pytest.raises(MeasureError, match="within 3 dB"):
        bandwidth_hz(FREQUENCY, np.full(FREQUENCY.size, 5.0), 32768)


def test_jitter_of_a_sine_crossing():
    # 1 mV on a 0.45 V sine at 32.768 kHz, whose slope is 92.65 V/ms
    assert edge_jitter_s(1e-3, 0.45, 32768) == pytest.approx(10.793e-9, rel=1e-4)
    with pytest.raises(MeasureError, match="amplitude"):
        edge_jitter_s(1e-3, -0.45, 32768)


def test_phase_noise_of_additive_white_noise():
    # 100 nV per root hertz on 0.45 V peak: 10 log10(1e-14 / 0.2025)
    assert additive_phase_noise_dbc(100e-9, 0.45) == pytest.approx(-133.065, abs=1e-3)
    with pytest.raises(MeasureError):
        additive_phase_noise_dbc(0.0, 0.45)


def test_thermal_floor_at_fifty_nanowatts():
    # kT at 300 K over 0.1 uW is 4.14e-14, -133.8 dBc/Hz
    assert thermal_floor_dbc(50e-9, 26.85) == pytest.approx(-133.83, abs=0.01)
    with pytest.raises(MeasureError):
        thermal_floor_dbc(-50e-9, 27)


def test_noise_file_has_a_frequency_scale(cases):
    spectrum = read_wrdata(cases / "noise_spectrum.txt", ["onoise_spectrum"], scale="frequency")

    assert spectrum["frequency"][0] == 1.0
    assert spectrum["onoise_spectrum"][1] == pytest.approx(2.5e-7)
    with pytest.raises(MeasureError, match="not 'frequency'"):
        read_wrdata(cases / "wrdata_good.txt", ["v(xin)"], scale="frequency")
