"""Checks and threshold crossings shared by the measurement modules."""

import numpy as np


class MeasureError(ValueError):
    pass


def series(time, value):
    """time and value as float arrays, refused unless equal, finite, three points or more, time rising."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, rising=True):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    time, value = series(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
