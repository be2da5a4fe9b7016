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
for bias in ("startup", "steady"):
    pins = read_wrdata(folder / f"{bias}_pins.txt", columns, scale="frequency")
    squarer = read_wrdata(folder / f"{bias}_squarer.txt", columns, scale="frequency")
    frequency = pins["frequency"]
    if squarer["frequency"].shape != frequency.shape or not np.allclose(squarer["frequency"], frequency):
        raise MeasureError(f"the {bias} spectra are not on the same frequencies")

    # Both runs have the same input, the probe current across the pins, so the
    # ratio of their transimpedances is the squarer's gain from the pins.
    gain = (squarer["onoise_spectrum"] / squarer["inoise_spectrum"]) / (pins["onoise_spectrum"] / pins["inoise_spectrum"])
    clock_gain = value_at(frequency, gain, CLOCK_HZ)

    # Noise at the squarer's output referred to the pins at the clock frequency, so
    # each part is weighted by the squarer's own response.
    total = squarer["onoise_spectrum"] / clock_gain
    from_pins = pins["onoise_spectrum"] * gain / clock_gain
    total_v = integrated_rms(frequency, total)
    pins_v = integrated_rms(frequency, from_pins)
    if pins_v > total_v:
        raise MeasureError(f"the pins' share {pins_v:.6g} V exceeds the total {total_v:.6g} V")
    own_v = math.sqrt(total_v**2 - pins_v**2)

    # Period jitter: the same edge a period later, so noise much slower than the clock cancels.
    period_v = integrated_rms(frequency, total * np.abs(2 * np.sin(np.pi * frequency / CLOCK_HZ)))

    pins_density = value_at(frequency, pins["onoise_spectrum"], CLOCK_HZ)
    input_density = value_at(frequency, squarer["onoise_spectrum"] / gain, CLOCK_HZ)
    far_density = value_at(frequency, squarer["onoise_spectrum"] / gain, CLOCK_HZ + FAR_OFFSET_HZ)

    print(f"{bias}_squarer_gain = {clock_gain:.6g}")
    print(f"{bias}_squarer_bandwidth_khz = {bandwidth_hz(frequency, gain, CLOCK_HZ) / 1e3:.6g}")
    print(f"{bias}_pins_density_nv = {pins_density * 1e9:.6g}")
    print(f"{bias}_input_density_nv = {input_density * 1e9:.6g}")
    print(f"{bias}_pins_uv = {pins_v * 1e6:.6g}")
    print(f"{bias}_squarer_uv = {own_v * 1e6:.6g}")
    print(f"{bias}_total_uv = {total_v * 1e6:.6g}")
    print(f"{bias}_edge_jitter_ns = {edge_jitter_s(total_v, AMPLITUDE_V, CLOCK_HZ) * 1e9:.6g}")
    print(f"{bias}_period_jitter_ns = {edge_jitter_s(period_v, AMPLITUDE_V, CLOCK_HZ) * 1e9:.6g}")
    print(f"{bias}_far_phase_noise_dbc = {additive_phase_noise_dbc(far_density, AMPLITUDE_V):.6g}")
