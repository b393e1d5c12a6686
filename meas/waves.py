# ============================================================================
# meas/waves.py                reading records and finding crossings
# ============================================================================

import numpy as np


class MeasureError(Exception):
    pass


def load(path, needed, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames,
    or of any record whose first column is the scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no header starting with {scale}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")

    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return columns


def crossings(time, value, level, edge):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nearest(times, target):
    if len(times) == 0:
        raise MeasureError("no crossing to pair with")
    return times[np.argmin(np.abs(times - target))]


def at(time, value, when):
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def extreme_between(time, value, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((value[inside], [at(time, value, start), at(time, value, stop)]))
    return float(pick(samples))
