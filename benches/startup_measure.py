"""Start-up time of the ring from its edges: when the cycle frequency settles within a tolerance of its final value."""

import numpy as np

from benches.waveform import MeasureError

TOLERANCE = 0.05
# a cycle frequency is the mean of this many ring periods
AVERAGE = 4


def cycle_frequencies(edges):
    """Frequency of each run of AVERAGE periods, placed at the last edge of the run."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a 1-D list of finite times")
    if edges.size <= AVERAGE:
        raise MeasureError(f"the ring gave {edges.size} edges, too few to call it running")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    return edges[AVERAGE:], AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])


def settled_frequency(edges, start):
    """Mean frequency over the edges at or after start."""
    edges = np.asarray(edges, dtype=float)
    late = edges[edges >= start]
    if late.size < 2:
        raise MeasureError("fewer than two ring edges in the settled window")
    return (late.size - 1) / (late[-1] - late[0])


def end_drift(edges, stop, window):
    """Mean frequency over the last window before stop, and its change from the window before (a fraction)."""
    edges = np.asarray(edges, dtype=float)
    final = settled_frequency(edges, stop - window)
    before = settled_frequency(edges[(edges < stop - window) & (edges >= stop - 2 * window)], stop - 2 * window)
    return final, final / before - 1


def settling_time(edges, final, kick, stop):
    """Time from the kick until every cycle frequency up to stop stays within TOLERANCE of final.

    The ring must be running at stop: a ring that stalls after its last edge never settles.
    """
    if not final > 0:
        raise MeasureError("the settled frequency must be positive")
    times, frequencies = cycle_frequencies(edges)
    if stop - times[-1] > 4 / final:
        raise MeasureError(f"the ring stopped at {times[-1]:.4g} s")
    outside = np.nonzero(np.abs(frequencies / final - 1) > TOLERANCE)[0]
    if outside.size == 0:
        settled = times[0] - AVERAGE / frequencies[0]
    elif outside[-1] == times.size - 1:
        raise MeasureError("the ring is not within tolerance of its settled frequency at the end of the run")
    else:
        settled = times[outside[-1]]
    return max(settled - kick, 0.0)
