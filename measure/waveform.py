"""Reading ngspice wrdata records and finding edges in them."""

import math
import os
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""


def load(path, columns, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name, holding the scale ('time', or
    for example 'frequency' or 'v-sweep') and every name in columns. A missing
    file, a missing column, a non-numeric value or a time axis that runs
    backwards raises RecordError.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")

    names = lines[0].split()
    wanted = [scale, *columns]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise RecordError(f"{path}: unparsed sample ({exc})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a sample is not finite")

    record = {name: table[:, names.index(name)] for name in wanted}
    if scale == "time" and np.any(np.diff(record["time"]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return record


def crossings(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold, linearly interpolated."""
    level = signal - threshold
    if rising:
        index = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    else:
        index = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    before, after = level[index], level[index + 1]
    fraction = np.where(after != before, -before / (after - before), 0.0)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    """Signal at one instant, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"{when:.3e} s lies outside the record")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    """Time average of signal over [start, stop], inside the record."""
    if not (time[0] <= start < stop <= time[-1]):
        raise RecordError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def high_time(time, signal, threshold, start, stop):
    """Time that signal spends above threshold within [start, stop]."""
    grid = np.linspace(start, stop, max(2, int(math.ceil((stop - start) / 1e-9))))
    return float(np.mean(np.interp(grid, time, signal) > threshold) * (stop - start))


def run_dir():
    """The run folder that signoff gives a post-processor."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)
