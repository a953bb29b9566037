"""Waveform measurements: edges, periods, phase error, settling and power."""
import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation; edge is 'rise', 'fall' or 'both'."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise MeasurementError("a waveform needs two or more points and as many times as values")
    before, after = value[:-1], value[1:]
    up = (before < 0) & (after >= 0)
    down = (before > 0) & (after <= 0)
    chosen = {"rise": up, "fall": down, "both": up | down}[edge]
    index = np.nonzero(chosen)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def period(edges):
    """Mean period of a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs two or more edges")
    return (edges[-1] - edges[0]) / (edges.size - 1)
