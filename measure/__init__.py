"""Waveform measurements for the gomquartzpierce testbenches."""

from measure.drive import resistor_power_w
from measure.duty import duty_cycle_pct
from measure.envelope import cycle_amplitudes, envelope_decay_pct, envelope_growth_pct
from measure.errors import MeasureError
from measure.frequency import (NOMINAL_HZ, crossings, error_ppm, fitted_frequency_hz, frequency_hz,
                               referenced_frequency_hz, same_cycle_count)
from measure.supply import charge_spread, cycle_charges
from measure.waveform import read_wrdata
from measure.worst import farthest_from, largest

__all__ = [
    "MeasureError",
    "NOMINAL_HZ",
    "charge_spread",
    "crossings",
    "cycle_amplitudes",
    "cycle_charges",
    "duty_cycle_pct",
    "envelope_decay_pct",
    "envelope_growth_pct",
    "error_ppm",
    "fitted_frequency_hz",
    "farthest_from",
    "frequency_hz",
    "largest",
    "read_wrdata",
    "referenced_frequency_hz",
    "resistor_power_w",
    "same_cycle_count",
]
