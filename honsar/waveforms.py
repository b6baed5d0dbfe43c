"""Waveform tables and edges"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement that can't be made from the data it was given."""


def read_table(path, columns):
    """{column: array} from an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in its header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in columns}


def crossings(time, signal, threshold, rising):
    """Times at which the signal crosses the threshold in one direction, by linear interpolation."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > threshold
    if rising:
        places = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        places = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in places:
        step = signal[index + 1] - signal[index]
        share = (threshold - signal[index]) / step if step else 0.0
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def value_after(time, signal, instant):
    """The signal at an instant inside the record."""
    if not time[0] <= instant <= time[-1] or math.isnan(instant):
        raise MeasurementError(f"{instant:.4g} s is outside the record, {time[0]:.4g} s to {time[-1]:.4g} s")
    return float(np.interp(instant, time, signal))


def trapezoid(values, points):
    """Integral of sampled values over their points, by the trapezoid rule."""
    values, points = np.asarray(values, dtype=float), np.asarray(points, dtype=float)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def window_average(time, signal, start, end):
    """Mean of the signal over the saved points from start to end, by the trapezoid rule as ngspice's meas avg."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start * 1e9:.2f} ns to {end * 1e9:.2f} ns")
    return trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])
