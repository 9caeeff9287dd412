"""Reading ngspice wrdata files and sampling waveforms at clock edges."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names, optional=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Each of optional is read when the file holds it.
    """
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
        raise WaveError(f"{path} has a line that is not numeric") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    lower = [column.lower() for column in header]
    columns = {}
    for name in names:
        if name.lower() not in lower:
            raise WaveError(f"{path} has no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    for name in optional:
        if name.lower() in lower:
            columns[name] = data[:, lower.index(name.lower())]
    time = columns.get(names[0])
    if time is not None and np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at the given times; a time outside the record is an error."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sample time lies outside the record")
    return np.interp(at, time, value)


def edges(time, value, level):
    """Number of crossings of level, rising and falling."""
    return crossings(time, value, level, "rise").size + crossings(time, value, level, "fall").size


def gated_pulses(time, clock, gated, level):
    """Pulses of a gated clock missing and in excess once the gate has opened.

    Each clock period, taken from one falling edge of the clock to the next,
    must hold one rise of the gated clock, from the period of its first rise
    to the last whole period of the record. Rises outside whole periods count
    only as excess.
    """
    falls = crossings(time, clock, level, "fall")
    rises = crossings(time, gated, level, "rise")
    if rises.size == 0:
        raise WaveError("the gated clock never rises")
    if falls.size < 2:
        raise WaveError("fewer than two clock periods in the record")
    period = np.searchsorted(falls, rises, side="right")
    counts = np.bincount(period, minlength=falls.size + 1)
    whole = counts[max(period[0], 1):falls.size]
    return int(np.count_nonzero(whole == 0)), int(np.sum(np.maximum(counts - 1, 0)))
