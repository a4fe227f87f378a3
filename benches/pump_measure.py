"""Charge per reference cycle, its zero crossing, pump currents and PFD pulse timing, from pump bench waveforms."""

import numpy as np

from benches.waveform import MeasureError  # noqa: F401
from benches.waveform import series as _series
from benches.waveform import crossings  # noqa: F401


def _nearest(time, when):
    """Index of the time point nearest each instant of when."""
    index = np.clip(np.searchsorted(time, when), 1, time.size - 1)
    return np.where(when - time[index - 1] <= time[index] - when, index - 1, index)


def window_charges(time, current, starts, length):
    """Charge of the current over [start, start + length] for each start.

    Each window edge snaps to the nearest time point. Trapezoidal integration rings on a capacitor's
    current from one step to the next, and only whole steps integrate that ringing to zero, so an edge
    interpolated inside a 2 ns step can be off by a femtocoulomb or more.
    """
    time, current = _series(time, current)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)):
        raise MeasureError("no window to integrate over")
    if length <= 0:
        raise MeasureError("the window length must be positive")
    if starts.min() < time[0] or starts.max() + length > time[-1]:
        raise MeasureError("a window reaches past the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return cumulative[_nearest(time, starts + length)] - cumulative[_nearest(time, starts)]


def pair_offsets(reference_edges, feedback_edges):
    """t_fb - t_ref for each reference edge, from the nearest feedback edge within half a period."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise MeasureError("fewer than two edges on an input")
    period = np.median(np.diff(reference))
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        offsets.append(nearest - edge)
    return np.array(offsets)


def zero_crossings(offsets, charges):
    """Offsets where the charge against offset changes sign, by linear interpolation."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("offsets and charges must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("the curve holds a non-finite point")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two points of the curve share an offset")
    found = list(offsets[charges == 0])
    index = np.nonzero(charges[:-1] * charges[1:] < 0)[0]
    for i in index:
        found.append(offsets[i] - charges[i] * (offsets[i + 1] - offsets[i]) / (charges[i + 1] - charges[i]))
    return np.sort(np.array(found))


def farthest_crossing(offsets, charges):
    """The zero crossing of the charge curve farthest from zero offset, with its sign.

    Noise inside a dead zone can cross zero several times; we take the crossing farthest from zero
    offset, because the loop can come to rest at any of them.
    """
    found = zero_crossings(offsets, charges)
    if found.size == 0:
        raise MeasureError("the charge never crosses zero over the swept offsets")
    return float(found[np.argmax(np.abs(found))])


def static_phase_error(offsets, charges):
    """Magnitude of the zero crossing of the charge curve."""
    return abs(farthest_crossing(offsets, charges))


def refinement_grid(center, step, reach):
    """Grid offsets (multiples of step) within reach of center, in rising order, starting at the grid point below.

    The first point only settles the pumps, so every point after it follows its grid neighbour as in
    the full sweep and carries the same charge over from the cycle before.
    """
    if step <= 0 or reach < step or not np.isfinite(center):
        raise MeasureError("a refinement needs a finite centre and a reach of one step or more")
    first = int(np.ceil((center - reach) / step - 1e-9))
    last = int(np.floor((center + reach) / step + 1e-9))
    return step * np.arange(first - 1, last + 1)


def next_to_refine(estimates, refined, shortfall):
    """The key with the largest coarse estimate not yet refined, or None once none can be the worst.

    A coarse estimate reads at most shortfall below the refined figure, so a key whose estimate plus
    shortfall stays under the worst refined figure cannot hold the worst.
    """
    if not estimates or not all(np.isfinite(value) for value in estimates.values()):
        raise MeasureError("no coarse estimates to choose from")
    left = [key for key in estimates if key not in refined]
    if not left:
        return None
    key = max(left, key=lambda name: estimates[name])
    if refined and estimates[key] + shortfall < max(refined.values()):
        return None
    return key


def worst(values):
    """The largest of a set of magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("nothing to pick a worst from")
    return float(np.max(np.abs(values)))


def pump_current(offsets, charges, low, high):
    """Pump current as the slope of charge against offset over low <= |offset| <= high, both sides averaged."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    slopes = []
    for side in (1, -1):
        pick = (side * offsets >= low) & (side * offsets <= high)
        if np.count_nonzero(pick) < 3:
            raise MeasureError("fewer than three points on one side of the curve to fit a pump current")
        slopes.append(np.polyfit(offsets[pick], charges[pick], 1)[0])
    if slopes[0] * slopes[1] <= 0:
        raise MeasureError("the two sides of the curve slope in opposite directions")
    return float(np.mean(np.abs(slopes)))


def pulse(time, value, level, start, stop):
    """Rising and falling times of the first pulse that starts in [start, stop)."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise MeasureError(f"no pulse between {start:.4g} s and {stop:.4g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or falls[0] >= stop:
        raise MeasureError(f"the pulse that starts at {rises[0]:.4g} s does not end before {stop:.4g} s")
    return float(rises[0]), float(falls[0])


def lock_gain(offsets, charges, reach, low, high, span):
    """Gain of the charge curve near its zero crossings, and its gain farther out.

    The near gain is the smallest least-squares slope, as charge falling with offset, over three
    neighbouring points no wider than span whose middle lies within reach of a crossing. It keeps its
    sign, so a curve of the wrong polarity reads negative. The far gain is pump_current over low to high.
    """
    found = zero_crossings(offsets, charges)
    if found.size == 0:
        raise MeasureError("the charge never crosses zero over the swept offsets")
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    far = pump_current(offsets, charges, low, high)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    slopes = []
    for i in range(1, offsets.size - 1):
        if offsets[i + 1] - offsets[i - 1] > span or np.min(np.abs(found - offsets[i])) > reach:
            continue
        slopes.append(-np.polyfit(offsets[i - 1:i + 2], charges[i - 1:i + 2], 1)[0])
    if not slopes:
        raise MeasureError("no three close points around the zero crossing")
    return float(min(slopes)), far
