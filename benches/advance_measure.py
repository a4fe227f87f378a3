"""Advance of the ring's edges after a proportional pulse, from edge times and the pump's current."""

import numpy as np

from benches.waveform import MeasureError
from benches.waveform import series as _series
from benches.waveform import crossings

FIT_EDGES = 4


def edge_times(time, differential):
    """Rising zero crossings of the ring's differential output."""
    edges = crossings(time, differential, 0.0)
    if edges.size < 2:
        raise MeasureError("the ring gave fewer than two edges")
    return edges


def fit_line(edges, start, stop):
    """Edge time against edge number over [start, stop]: (period, time of edge 0), numbered over all edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and rising")
    if not start < stop:
        raise MeasureError("a fit window must have start < stop")
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    if index.size < FIT_EDGES:
        raise MeasureError(f"only {index.size} edges in [{start:.4g}, {stop:.4g}] s: the ring stopped or the window is short")
    period, offset = np.polyfit(index, edges[index], 1)
    if period <= 0:
        raise MeasureError("the fitted period is not positive")
    return period, offset


def step(edges, before, after, at):
    """Advance of the edges (s, positive when they come earlier) at the instant at.

    before and after are the fit windows on each side of the disturbance. Both lines are read at the
    edge number the undisturbed line gives for at, so a change of frequency that starts at at (the
    integral pump's charge, read at the middle of the pulse that carried it) adds nothing.
    """
    period, offset = fit_line(edges, *before)
    later_period, later_offset = fit_line(edges, *after)
    number = (at - offset) / period
    return (offset + period * number) - (later_offset + later_period * number)


def profile(edges, before, start, stop):
    """(time since start, advance) of every edge in [start, stop] against the undisturbed line."""
    period, offset = fit_line(edges, *before)
    edges = np.asarray(edges, dtype=float)
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    return edges[index] - start, (offset + period * index) - edges[index]


def frequency(edges, start, stop):
    """Mean frequency (Hz) of the edges in [start, stop]."""
    return 1.0 / fit_line(edges, start, stop)[0]


def charge(time, current, start, stop):
    """Charge of current over [start, stop], trapezoidal."""
    time, current = _series(time, current)
    if not start < stop:
        raise MeasureError("a charge window must have start < stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("a charge window reaches past the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def slope(widths, charges):
    """Least-squares dQ/dw (A) of the charge against pulse width."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.ndim != 1 or widths.shape != charges.shape or widths.size < 2:
        raise MeasureError("widths and charges must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
        raise MeasureError("the curve holds a non-finite point")
    if np.ptp(widths) <= 0:
        raise MeasureError("the widths must differ")
    return float(np.polyfit(widths, charges, 1)[0])


def monotonic(widths, advances):
    """True when the advance grows strictly with the width, in the right direction (positive)."""
    widths = np.asarray(widths, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if widths.ndim != 1 or widths.shape != advances.shape or widths.size < 2:
        raise MeasureError("widths and advances must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(advances))):
        raise MeasureError("the curve holds a non-finite point")
    order = np.argsort(widths)
    values = advances[order]
    return bool(values[0] > 0 and np.all(np.diff(values) > 0))


def worst_ratio(up, down):
    """The UP/DN ratio farthest from 1 (on a log scale) over pairs of advance per fC."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasureError("UP and DN must be equal 1-D arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a ratio holds a non-finite value")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("an advance per fC is not positive: that side corrects the wrong way")
    ratios = up / down
    return float(ratios[np.argmax(np.abs(np.log(ratios)))])


def margins(frequency, magnitude_db, phase_deg):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (degrees) of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or not (frequency.shape == magnitude_db.shape == phase_deg.shape):
        raise MeasureError("the loop-gain table is garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude_db)) and np.all(np.isfinite(phase_deg))):
        raise MeasureError("the loop-gain table holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the loop-gain frequencies must be positive and rising")
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude_db[0]:.1f} dB at {frequency[0]:.3g} Hz: no loop")
    index = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if index.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    i = index[0]
    fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    unity = frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction
    phase = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
    margin = (180 + phase + 180) % 360 - 180
    return float(magnitude_db[0]), float(unity), float(margin)
