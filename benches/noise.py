"""Noise at the squarer's input and the edge jitter it gives, from the noise bench's spectra."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import (MeasureError, additive_phase_noise_dbc, bandwidth_hz, edge_jitter_s, integrated_rms,
                     read_wrdata, value_at)

CLOCK_HZ = 32768.0
FAR_OFFSET_HZ = 100e3

# the regulator's target, peak differential on the pins
AMPLITUDE_V = 0.45

folder = Path(os.environ["SIGNOFF_DIR"])
columns = ["onoise_spectrum", "inoise_spectrum"]


def spectrum(name, frequency=None):
    data = read_wrdata(folder / f"{name}.txt", columns, scale="frequency")
    if frequency is not None and (data["frequency"].shape != frequency.shape
                                  or not np.allclose(data["frequency"], frequency)):
        raise MeasureError(f"{name}.txt is not on the same frequencies as startup_pins.txt")
    return data


startup_pins = spectrum("startup_pins")
frequency = startup_pins["frequency"]
squarer = spectrum("startup_squarer", frequency)
steady_pins = spectrum("steady_pins", frequency)

# Both start-up runs have the same input, the probe current across the pins, so
# the ratio of their transimpedances is the squarer's gain from the pins.
gain = (squarer["onoise_spectrum"] / squarer["inoise_spectrum"]) / (
    startup_pins["onoise_spectrum"] / startup_pins["inoise_spectrum"])
clock_gain = value_at(frequency, gain, CLOCK_HZ)
bandwidth = bandwidth_hz(frequency, gain, CLOCK_HZ)

# the squarer's own noise at its input, what the pins do not explain
at_input = squarer["onoise_spectrum"] / gain
own_power = at_input**2 - startup_pins["onoise_spectrum"] ** 2
if np.any(own_power < -1e-6 * at_input**2):
    raise MeasureError("the pins' noise exceeds the noise at the squarer's input")
own = np.sqrt(np.clip(own_power, 0, None))

# Each part is weighted by the squarer's response against its gain at the clock frequency.
weight = gain / clock_gain
for bias, pins in (("startup", startup_pins["onoise_spectrum"]), ("steady", steady_pins["onoise_spectrum"])):
    total = np.sqrt(pins**2 + own**2)
    total_v = integrated_rms(frequency, total * weight)
    pins_v = integrated_rms(frequency, pins * weight)
    own_v = integrated_rms(frequency, own * weight)

    # Period jitter: the same edge a period later, so noise much slower than the clock cancels.
    period_v = integrated_rms(frequency, total * weight * np.abs(2 * np.sin(np.pi * frequency / CLOCK_HZ)))

    print(f"{bias}_squarer_gain = {clock_gain:.6g}")
    print(f"{bias}_squarer_bandwidth_khz = {bandwidth / 1e3:.6g}")
    print(f"{bias}_pins_density_nv = {value_at(frequency, pins, CLOCK_HZ) * 1e9:.6g}")
    print(f"{bias}_input_density_nv = {value_at(frequency, total, CLOCK_HZ) * 1e9:.6g}")
    print(f"{bias}_pins_uv = {pins_v * 1e6:.6g}")
    print(f"{bias}_squarer_uv = {own_v * 1e6:.6g}")
    print(f"{bias}_total_uv = {total_v * 1e6:.6g}")
    print(f"{bias}_edge_jitter_ns = {edge_jitter_s(total_v, AMPLITUDE_V, CLOCK_HZ) * 1e9:.6g}")
    print(f"{bias}_period_jitter_ns = {edge_jitter_s(period_v, AMPLITUDE_V, CLOCK_HZ) * 1e9:.6g}")
    far = value_at(frequency, total, CLOCK_HZ + FAR_OFFSET_HZ)
    print(f"{bias}_far_phase_noise_dbc = {additive_phase_noise_dbc(far, AMPLITUDE_V):.6g}")
