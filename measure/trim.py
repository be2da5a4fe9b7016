"""Load trim: the bank's table, the crystal's pulling and the frequency steps between codes."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.errors import MeasureError
from measure.worst import largest, smallest

CODES = 256
COLUMNS = ["code", "xin_pf", "xout_pf", "xin_us", "xout_us"]

# bench crystal
MOTIONAL_L = 7866.7
MOTIONAL_C = 3e-15
SHUNT_C = 1.5e-12


def read_bank(path):
    """The table that xo_load_bank.sp writes, a row for each code from 0 to 255 in order, as arrays by column.

    A first line of the column names is allowed. Every other line must hold exactly
    five numbers, and every capacitance must be positive.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if lines and [word.lower() for word in lines[0]] == COLUMNS:
        lines = lines[1:]
    if len(lines) != CODES:
        raise MeasureError(f"{path}: {len(lines)} rows, one for each of the {CODES} codes expected")
    rows = []
    for number, fields in enumerate(lines):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not all numbers: {' '.join(fields)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise MeasureError(f"{path}: the codes do not run from 0 to {CODES - 1} in order")
    bank = {name: table[:, column] for column, name in enumerate(COLUMNS)}
    bank["code"] = bank["code"].astype(int)
    if min(bank["xin_pf"].min(), bank["xout_pf"].min()) <= 0:
        raise MeasureError(f"{path}: a pin capacitance is not positive")
    return bank


def bank_change(bank, code, nominal):
    """The bank's change on each pin at `code` against the nominal code, as the model's parameters in F and S."""
    return {
        "cbank_xin": 1e-12 * (bank["xin_pf"][code] - bank["xin_pf"][nominal]),
        "cbank_xout": 1e-12 * (bank["xout_pf"][code] - bank["xout_pf"][nominal]),
        "gbank_xin": 1e-6 * (bank["xin_us"][code] - bank["xin_us"][nominal]),
        "gbank_xout": 1e-6 * (bank["xout_us"][code] - bank["xout_us"][nominal]),
    }


def across_pins(bank, nominal):
    """Change of the capacitance across the pins at every code against the nominal, in F.

    The two pins' changes are in series through the virtual ground between them, so the
    crystal sees half of their mean.
    """
    xin = bank["xin_pf"] - bank["xin_pf"][nominal]
    xout = bank["xout_pf"] - bank["xout_pf"][nominal]
    return 1e-12 * (xin + xout) / 4


def pulled_hz(load):
    """Frequency of the bench crystal with `load` across its pins (F): Lm with Cm in series with C0 and the load."""
    load = np.asarray(load, float)
    if not np.all(np.isfinite(load)) or np.any(SHUNT_C + load <= 0):
        raise MeasureError("pulling: the load with the crystal's shunt capacitance is not positive")
    shunt = SHUNT_C + load
    return 1 / (2 * math.pi * np.sqrt(MOTIONAL_L * MOTIONAL_C * shunt / (MOTIONAL_C + shunt)))


def load_from_hz(frequency):
    """The load across the pins (F) that pulls the bench crystal to `frequency`."""
    omega = 2 * math.pi * np.asarray(frequency, float)
    shunt = 1 / (omega ** 2 * MOTIONAL_L - 1 / MOTIONAL_C)
    return shunt - SHUNT_C


def fit_pulling(change, frequency):
    """Fit frequency = pulled_hz(load + response * change + curvature * change**2) to runs at a few codes.

    `change` is the capacitance across the pins against the nominal code (F) and
    `frequency` each run's settled frequency (Hz). The load is what the crystal meets at
    the nominal code, the core's own part included. The bank's change reaches the crystal
    through the core, and the settled amplitude, and with it the core's negative
    capacitance, follows the code, so the load is a quadratic in the change. Four runs or
    more are needed, so that the residual shows whether the curve holds.
    """
    change, frequency = np.asarray(change, float), np.asarray(frequency, float)
    if change.size != frequency.size or change.size < 4:
        raise MeasureError(f"pulling: {change.size} changes for {frequency.size} frequencies, four or more needed")
    if not (np.all(np.isfinite(change)) and np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise MeasureError("pulling: a change or a frequency is not a finite, positive number")
    if np.unique(change).size < 3:
        raise MeasureError("pulling: the runs share too few loads for a curve")

    # frequencies in ppm and capacitances in pF
    picofarads = 1e12 * change

    def residual(x):
        return 1e6 * (pulled_hz(1e-12 * np.polyval(x[::-1], picofarads)) / frequency - 1)

    start = np.polyfit(picofarads, 1e12 * load_from_hz(frequency), 2)[::-1]
    result = least_squares(residual, start)
    if not result.success:
        raise MeasureError(f"pulling: the fit did not converge ({result.message})")
    load, response, curvature = result.x
    return {"load": 1e-12 * load, "response": float(response), "curvature": 1e12 * curvature,
            "residual_ppm": float(np.abs(result.fun).max())}


def pulling_hz(fit, change):
    """Frequency at each change across the pins (F), from the fitted load."""
    change = np.asarray(change, float)
    return pulled_hz(fit["load"] + fit["response"] * change + fit["curvature"] * change ** 2)


def steps_ppm(frequency_ppm):
    """Fall of frequency from each code to the next, so a step with the bank's sense is positive."""
    frequency_ppm = np.asarray(frequency_ppm, float)
    if frequency_ppm.ndim != 1 or frequency_ppm.size < 2:
        raise MeasureError("steps: two codes or more are needed")
    if not np.all(np.isfinite(frequency_ppm)):
        raise MeasureError("steps: a frequency is not finite")
    return frequency_ppm[:-1] - frequency_ppm[1:]


def trim_figures(frequency_ppm):
    """Largest and smallest step between adjacent codes and the span from the first code to the last, in ppm."""
    steps = steps_ppm(frequency_ppm)
    return {"step": largest(steps), "step_least": smallest(steps), "range": float(np.sum(steps))}


def span_error_pct(model_span, reference_span):
    """Magnitude of the model's error on a span against the reference's, in percent of the reference."""
    model_span, reference_span = float(model_span), float(reference_span)
    if not (math.isfinite(model_span) and math.isfinite(reference_span)) or reference_span == 0:
        raise MeasureError(f"span: {model_span} against {reference_span} can't be compared")
    return 100 * abs(model_span / reference_span - 1)
