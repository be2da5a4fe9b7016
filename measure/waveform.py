"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from measure.errors import MeasureError


def _find_fault(path, width, rows):
    """Raise for the first row that is ragged or holds a field that is not a finite number."""
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {width}")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field!r} is not a finite number")


def read_wrdata(path, columns=None, min_points=3, scale="time"):
    """Read a wrdata file into a dict of arrays keyed by vector name, the scale included.

    With columns given, only the scale and those vectors are returned, keyed as asked.
    Names are matched without regard to case, as ngspice lower-cases them. The scale
    is time, or frequency for a noise run.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header_number, header = lines[0]
    names = header.split()
    if names[0].lower() != scale:
        raise MeasureError(f"{path}:{header_number}: header starts with {names[0]!r}, not {scale!r}")
    keys = [name.lower() for name in names]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}:{header_number}: repeated vector name in the header")

    # rows
    rows = lines[1:]
    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {min_points} are needed")

    # Parse in bulk for speed, and go line by line only to name a fault.
    try:
        data = np.loadtxt([line for _, line in rows], comments=None, ndmin=2)
    except ValueError as error:
        _find_fault(path, len(names), rows)
        raise MeasureError(f"{path}: cannot be parsed ({error})") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        _find_fault(path, len(names), rows)
    data = data.T

    time = data[0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        number = rows[backward[0] + 1][0]
        raise MeasureError(f"{path}:{number}: {scale} does not increase ({time[backward[0] + 1]:.9g})")

    if columns is None:
        return dict(zip(names, data))
    waves = {scale: time}
    for column in columns:
        if column.lower() not in keys:
            raise MeasureError(f"{path}: no vector {column!r}, the file has {', '.join(names[1:])}")
        waves[column] = data[keys.index(column.lower())]
    return waves
