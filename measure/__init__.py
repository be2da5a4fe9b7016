"""Waveform measurements for the gomquartzpierce testbenches."""

from measure.crystal import largest_esr_kohm
from measure.drive import resistor_power_w
from measure.duty import duty_cycle_pct
from measure.envelope import cycle_amplitudes, envelope_decay_pct, envelope_growth_pct
from measure.errors import MeasureError
from measure.frequency import (NOMINAL_HZ, crossings, error_ppm, fitted_frequency_hz, frequency_hz,
                               referenced_frequency_hz, same_cycle_count)
from measure.noise import (additive_phase_noise_dbc, bandwidth_hz, edge_jitter_s, integrated_rms,
                           thermal_floor_dbc, value_at)
from measure.startup import (exponential_fit, final_change_pct, final_mean, growth_rate_per_s, time_to_level,
                             trapezoidal_ratio)
from measure.supply import charge_spread, cycle_charges
from measure.waveform import read_wrdata
from measure.worst import farthest_from, largest, smallest

__all__ = [
    "MeasureError",
    "NOMINAL_HZ",
    "additive_phase_noise_dbc",
    "bandwidth_hz",
    "charge_spread",
    "crossings",
    "cycle_amplitudes",
    "cycle_charges",
    "duty_cycle_pct",
    "edge_jitter_s",
    "envelope_decay_pct",
    "envelope_growth_pct",
    "error_ppm",
    "exponential_fit",
    "fitted_frequency_hz",
    "farthest_from",
    "final_change_pct",
    "final_mean",
    "frequency_hz",
    "growth_rate_per_s",
    "integrated_rms",
    "largest",
    "largest_esr_kohm",
    "read_wrdata",
    "referenced_frequency_hz",
    "resistor_power_w",
    "same_cycle_count",
    "smallest",
    "thermal_floor_dbc",
    "time_to_level",
    "trapezoidal_ratio",
    "value_at",
]
