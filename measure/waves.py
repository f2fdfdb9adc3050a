"""Reading ngspice wrdata files and finding threshold crossings."""
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def load_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if not header or data.size == 0:
        raise WaveError(f"{path}: no data")
    if data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_values(path):
    """The "name = number" lines of a file, by name; any other non-empty line fails."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError("no name = number")
            values[name.strip()] = float(number)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable line {line!r}") from error
    return values


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) where values cross level, interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(v1 > v0, 1, -1)
    return at, direction


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, values))


def integrate(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"cannot integrate from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t)) if hasattr(np, "trapezoid") else float(np.trapz(v, t))
