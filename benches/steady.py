"""Figures of the steady bench from the waveforms that its deck wrote."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (duty_cycle_pct, envelope_decay_pct, envelope_growth_pct, error_ppm, farthest_from, largest,
                     read_wrdata, referenced_frequency_hz, resistor_power_w, same_cycle_count)
from measure.series import window_mean

PERIOD = 1 / 32768

# bench crystal and the reference crystal's ideal loads
MOTIONAL_L = 7866.7
MOTIONAL_C = 3e-15
MOTIONAL_R = 70e3
SHUNT_C = 1.5e-12
REFERENCE_LOAD_C = 12e-12 / 2
REFERENCE_HZ = 1 / (2 * math.pi * math.sqrt(MOTIONAL_L / (1 / MOTIONAL_C + 1 / (SHUNT_C + REFERENCE_LOAD_C))))

folder = Path(os.environ["SIGNOFF_DIR"])
threshold = float(os.environ["SIGNOFF_VDD"]) / 2

# each 100-cycle run is judged over its last 50 cycles
first, last = 50 * PERIOD, 100 * PERIOD
figures = {}
for name in ("low", "high"):
    wave = read_wrdata(folder / f"steady_{name}.txt",
                       ["v(xin)", "v(xout)", "v(xq.mr)", "v(clk)", "i(vdd)", "v(refa)", "v(refb)"])
    time = wave["time"]
    pins = wave["v(xin)"] - wave["v(xout)"]
    clock = wave["v(clk)"]

    # The reference crystal shares the run's time steps, which removes the trapezoidal
    # error of T/200. The buffered clock follows the pins edge for edge, so its
    # frequency is taken from the pins, whose crossings carry no numerical jitter,
    # once the edge counts agree. The clock's own edges give the jitter figure.
    reference = wave["v(refa)"] - wave["v(refb)"]
    same_cycle_count(time, pins, clock, threshold, first, last)
    pin_hz = referenced_frequency_hz(time, pins, reference, REFERENCE_HZ, first, last)
    clock_hz = referenced_frequency_hz(time, clock - threshold, reference, REFERENCE_HZ, first, last)

    figures[name] = {
        "frequency": error_ppm(pin_hz),
        "clock_jitter": error_ppm(clock_hz) - error_ppm(pin_hz),
        "drive": resistor_power_w(time, wave["v(xq.mr)"] - wave["v(xout)"], MOTIONAL_R, first, last),
        "duty": duty_cycle_pct(time, clock, threshold, first, last),
        "supply": -window_mean(time, wave["i(vdd)"], first, last),
        "envelope": (envelope_growth_pct if name == "low" else envelope_decay_pct)(time, pins, first, last),
    }

low, high = figures["low"], figures["high"]
print(f"growth_from_low_pct = {low['envelope']:.6g}")
print(f"decay_from_high_pct = {high['envelope']:.6g}")
print(f"drive_uw = {largest([low['drive'], high['drive']]) * 1e6:.6g}")
print(f"duty_pct = {farthest_from([low['duty'], high['duty']], 50):.6g}")
print(f"freq_error_ppm = {farthest_from([low['frequency'], high['frequency']], 0):.6g}")
print(f"idd_ua = {largest([low['supply'], high['supply']]) * 1e6:.6g}")
print(f"freq_low_ppm = {low['frequency']:.6g}")
print(f"freq_high_ppm = {high['frequency']:.6g}")
print(f"clock_minus_pins_ppm = {farthest_from([low['clock_jitter'], high['clock_jitter']], 0):.6g}")
