"""What the logic reads from the lock detector, test by test, and the threshold and misses that follow."""

import numpy as np

from benches.waveform import MeasureError, crossings, series  # noqa: F401

FLAG_FROM = 1.3e-9
QUIET_BELOW = 0.7e-9
# the clear pulse and the latch settle within this after the clear edge
OVERLAP_AFTER = 1.3e-9


def sampled_levels(time, value, edges, delay, vdd):
    """Logic level of a flip-flop output read delay after each sampling edge; a level between the rails fails."""
    time, value = series(time, value)
    when = np.asarray(edges, dtype=float) + delay
    if when.size == 0 or when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError("a sampling edge lies outside the waveform")
    level = np.interp(when, time, value) / vdd
    unclear = (level > 0.2) & (level < 0.8)
    if np.any(unclear):
        raise MeasureError(f"the sampled output sits between the rails after the edge at {when[unclear][0]:.4g} s")
    return level > 0.5


def flagged(starts, ends, edges, levels):
    """Whether the logic saw each pump pulse: any sample from its start up to the first edge at or after its end."""
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if edges.ndim != 1 or edges.shape != levels.shape or edges.size == 0:
        raise MeasureError("edges and sampled levels must be equal, non-empty lists")
    seen = []
    for start, end in zip(starts, ends):
        if end < start:
            raise MeasureError("a pulse ends before it starts")
        after = np.nonzero(edges >= end)[0]
        if after.size == 0:
            raise MeasureError(f"no sampling edge after the pulse that ends at {end:.4g} s")
        pick = (edges > start) & (edges <= edges[after[0]])
        seen.append(bool(np.any(levels[pick])))
    return np.array(seen)


def lost(starts, ends, edges, levels):
    """Pulses that run through a clear edge and well past it, yet read clear at the next edge after they end.

    Such a pulse must leave the latch set after the clear, whatever the sample at the clear edge said.
    """
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    result = []
    for start, end in zip(starts, ends):
        through = (edges > start) & (edges + OVERLAP_AFTER <= end)
        after = np.nonzero(edges >= end)[0]
        if not np.any(through):
            result.append(False)
            continue
        if after.size == 0:
            raise MeasureError(f"no sampling edge after the pulse that ends at {end:.4g} s")
        result.append(not levels[after[0]])
    return np.array(result)


def threshold(errors, seen):
    """Phase error at which the flag starts to set for good: halfway between the largest error read
    clear and the next larger error, among errors of one sign given as magnitudes."""
    errors = np.abs(np.asarray(errors, dtype=float))
    seen = np.asarray(seen, dtype=bool)
    if errors.ndim != 1 or errors.shape != seen.shape or errors.size < 2:
        raise MeasureError("errors and flags must be equal lists of two or more")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    order = np.argsort(errors, kind="stable")
    errors, seen = errors[order], seen[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("two tests share an error")
    if seen.all() or not seen.any():
        raise MeasureError("the flag never changes over the errors tried, so there is no threshold to read")
    last_clear = np.nonzero(~seen)[0][-1]
    if last_clear == errors.size - 1:
        raise MeasureError("the largest error tried reads clear, so there is no threshold to read")
    return 0.5 * (errors[last_clear] + errors[last_clear + 1])


def misses(errors, seen, dropped):
    """Errors of 1.3 ns or more read clear, errors of 0.7 ns or less read set, and pulses lost to a clear."""
    errors = np.abs(np.asarray(errors, dtype=float))
    seen = np.asarray(seen, dtype=bool)
    dropped = np.asarray(dropped, dtype=bool)
    if not (errors.shape == seen.shape == dropped.shape) or errors.size == 0:
        raise MeasureError("errors, flags and losses must be equal, non-empty lists")
    late = np.count_nonzero((errors >= FLAG_FROM) & ~seen)
    early = np.count_nonzero((errors <= QUIET_BELOW) & seen)
    return int(late + early + np.count_nonzero(dropped))


def widest_low_pulse(time, value, level, start, stop):
    """Width of the longest low pulse that starts and ends between start and stop."""
    falls = crossings(time, value, level, rising=False)
    rises = crossings(time, value, level)
    falls = falls[(falls >= start) & (falls < stop)]
    widths = []
    for fall in falls:
        after = rises[rises > fall]
        if after.size == 0 or after[0] > stop:
            raise MeasureError(f"the low pulse from {fall:.4g} s does not end before {stop:.4g} s")
        widths.append(after[0] - fall)
    if not widths:
        raise MeasureError("no low pulse in the window")
    return float(max(widths))


def pulse_edges(reference, feedback, sent_reference, sent_feedback, tolerance):
    """Measured reference and feedback edges nearest each pair sent, as (start, end, error) of the pump pulse."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges on an input")
    pairs = []
    for sent_ref, sent_fb in zip(sent_reference, sent_feedback):
        ref = reference[np.argmin(np.abs(reference - sent_ref))]
        fb = feedback[np.argmin(np.abs(feedback - sent_fb))]
        if abs(ref - sent_ref) > tolerance or abs(fb - sent_fb) > tolerance:
            raise MeasureError(f"no measured edge within {tolerance:.3g} s of the pair sent at {sent_ref:.4g} s")
        pairs.append((min(ref, fb), max(ref, fb), fb - ref))
    return np.array(pairs)
