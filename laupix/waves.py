import numpy as np


class WaveError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path} runs backwards in time")
    table = {}
    for name in columns:
        if name not in header:
            raise WaveError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    table["time"] = data[:, 0]
    return table


def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:g} lies outside the record")
    return float(np.interp(when, time, value))


def settled_after(time, value, target, band, start):
    """Earliest time from start on after which value stays within band of target."""
    window = time >= start
    if not np.any(window):
        raise WaveError(f"the record ends before {start:g}")
    outside = np.nonzero(window & (np.abs(value - target) > band))[0]
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveError("the value has not settled by the end of the record")
    return float(time[last + 1])
