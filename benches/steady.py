"""Figures of the steady bench from the waveforms that its deck wrote."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (charge_spread, cycle_charges, duty_cycle_pct, envelope_decay_pct,
                     envelope_growth_pct, error_ppm, farthest_from, largest, read_wrdata, referenced_frequency_hz,
                     resistor_power_w, same_cycle_count)
from measure.series import window_mean

PERIOD = 1 / 32768

# bench crystal and the reference crystal's ideal loads
MOTIONAL_L = 7866.7
MOTIONAL_C = 3e-15
MOTIONAL_R = 70e3
SHUNT_C = 1.5e-12
REFERENCE_LOAD_C = 12e-12 / 2
REFERENCE_HZ = 1 / (2 * math.pi * math.sqrt(MOTIONAL_L / (1 / MOTIONAL_C + 1 / (SHUNT_C + REFERENCE_LOAD_C))))

# saturation voltage of a replica of the core's loads, its gate on theirs
VDSAT = "@m.xload_replica.msky130_fd_pr__pfet_01v8[vdsat]"

folder = Path(os.environ["SIGNOFF_DIR"])
supply = float(os.environ["SIGNOFF_VDD"])
threshold = supply / 2

# each 100-cycle run is judged over its last 50 cycles
first, last = 50 * PERIOD, 100 * PERIOD
figures = {}
for name in ("low", "high"):
    wave = read_wrdata(folder / f"steady_{name}.txt",
                       ["v(xin)", "v(xout)", "v(xq.mr)", "i(vmacro)", "i(vreference)", "v(refa)", "v(refb)", VDSAT])
    time = wave["time"]
    pins = wave["v(xin)"] - wave["v(xout)"]
    current = wave["i(vmacro)"] + wave["i(vreference)"]

    # The reference crystal shares the run's time steps, which removes the trapezoidal
    # error of T/200 from the frequency of the pins.
    reference = wave["v(refa)"] - wave["v(refb)"]
    pin_hz = referenced_frequency_hz(time, pins, reference, REFERENCE_HZ, first, last)
    inside = (time >= first) & (time <= last)
    highest_pin = max(wave["v(xin)"][inside].max(), wave["v(xout)"][inside].max())
    load_vdsat = window_mean(time, wave[VDSAT], first, last)

    # clock from the fine-step run: an edge for every cycle of the pins, and its duty cycle
    clock_wave = read_wrdata(folder / f"clock_{name}.txt", ["v(xin)", "v(xout)", "v(clk)"])
    clock_time = clock_wave["time"]
    clock_pins = clock_wave["v(xin)"] - clock_wave["v(xout)"]
    same_cycle_count(clock_time, clock_pins, clock_wave["v(clk)"], threshold, 2 * PERIOD, 7.9 * PERIOD)

    figures[name] = {
        "frequency": error_ppm(pin_hz),
        "drive": resistor_power_w(time, wave["v(xq.mr)"] - wave["v(xout)"], MOTIONAL_R, first, last),
        "duty": duty_cycle_pct(clock_time, clock_wave["v(clk)"], threshold, 2 * PERIOD, 7.9 * PERIOD),
        "supply": window_mean(time, current, first, last),
        "charge_spread": charge_spread(cycle_charges(time, current, pins, first, last)),
        "load_vsd": supply - highest_pin,
        "load_margin": supply - highest_pin - load_vdsat,
        "envelope": (envelope_growth_pct if name == "low" else envelope_decay_pct)(time, pins, first, last),
    }

low, high = figures["low"], figures["high"]
load_vsd = min(low["load_vsd"], high["load_vsd"])
print(f"growth_from_low_pct = {low['envelope']:.6g}")
print(f"decay_from_high_pct = {high['envelope']:.6g}")
print(f"drive_uw = {largest([low['drive'], high['drive']]) * 1e6:.6g}")
print(f"duty_pct = {farthest_from([low['duty'], high['duty']], 50):.6g}")
print(f"freq_error_ppm = {farthest_from([low['frequency'], high['frequency']], 0):.6g}")
print(f"idd_ua = {largest([low['supply'], high['supply']]) * 1e6:.6g}")
print(f"freq_low_ppm = {low['frequency']:.6g}")
print(f"freq_high_ppm = {high['frequency']:.6g}")
print(f"supply_charge_spread = {largest([low['charge_spread'], high['charge_spread']]):.6g}")
print(f"load_vsd_min_v = {load_vsd:.6g}")
print(f"load_margin_v = {min(low['load_margin'], high['load_margin']):.6g}")
