"""Ring periods counted in each divider output period."""

from pathlib import Path

import numpy as np

from benches.waveform import MeasureError  # noqa: F401
from benches.waveform import series as _series

HYSTERESIS = 0.1

# Counting runs are integrated in steps of 50 ps at most, however slow the ring. The counter's
# closest race is in its terminal-count flop, whose second stage must discharge before the state
# bits, through the NAND, pull its first stage low again, which they do 116 ps later at ff and
# 189 ps later at ss_cold. With the ring at 72 MHz a 526 ps limit let one 430 ps step carry the
# clock edge and that whole path, ngspice settled the race the wrong way round, and terminal
# counts were lost.
LONGEST_STEP = 50e-12


def rising_edges(time, value, low, high):
    """Times where the waveform rises through the middle of low and high, after being below low.

    An edge counts only once the waveform has gone on above high, so a slow or ringing
    transition gives one edge, and a wiggle that stays between the levels gives none.
    """
    time, value = _series(time, value)
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    middle = (low + high) / 2
    edges = []
    armed = False
    pending = None
    for index in range(time.size - 1):
        v0, v1 = value[index], value[index + 1]
        if v0 < low:
            armed = True
            pending = None
        if armed and v0 <= middle < v1:
            pending = time[index] + (middle - v0) * (time[index + 1] - time[index]) / (v1 - v0)
        if armed and pending is not None and v1 > high:
            edges.append(pending)
            armed = False
            pending = None
    return np.array(edges)


def ring_edges(time, differential):
    """Rising edges of the ring's differential output (op - on), with hysteresis of a tenth of its swing."""
    time, differential = _series(time, differential)
    swing = np.percentile(differential, 99) - np.percentile(differential, 1)
    if swing <= 0:
        raise MeasureError("the ring output does not move")
    return rising_edges(time, differential, -HYSTERESIS * swing, HYSTERESIS * swing)


def logic_edges(time, value, vdd):
    """Rising edges of a CMOS output, between 40 % and 60 % of the supply."""
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    return rising_edges(time, value, (0.5 - HYSTERESIS) * vdd, (0.5 + HYSTERESIS) * vdd)


def frequency(edges):
    """Mean frequency over a list of edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    return (edges.size - 1) / (edges[-1] - edges[0])


def counting_step(frequency, points):
    """Longest time step of a counting run: points to a ring period, and LONGEST_STEP at most."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError("the ring frequency must be positive")
    if not points >= 1:
        raise MeasureError("a ring period needs at least one point")
    return min(1 / (points * frequency), LONGEST_STEP)


def fastest(edges):
    """The shortest period in a list of edge times, as a frequency."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than two edges")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times must rise strictly")
    return 1 / periods.min()


def aligned(ring, output, steps=200):
    """Output edges moved back by the one delay that keeps them furthest from every ring edge.

    Each output edge follows the ring edge that made it by the divider's delay. Where that delay
    puts the output edges close to ring edges, its jitter alone moves a ring edge from one count to
    the next (7 and 9 in place of 8 and 8), and when pulses stretch the ring's period the output
    edges wander across whole periods. So the counting boundaries are moved back by one time
    offset, chosen from a grid over the longest ring period to leave the most room to the nearest
    ring edge. A lost or gained edge changes a count whatever the offset.
    """
    if ring.size < 2 or output.size < 1:
        raise MeasureError("too few edges to align")
    longest = np.diff(ring).max()

    def room(boundaries):
        index = np.clip(np.searchsorted(ring, boundaries), 1, ring.size - 1)
        return np.minimum(np.abs(boundaries - ring[index - 1]), np.abs(ring[index] - boundaries)).min()

    offsets = np.arange(steps) * longest / steps
    best = max(offsets, key=lambda offset: room(output - offset))
    return output - best


def periods_per_output(ring, output, start, stop=np.inf):
    """Ring rising edges in each output period that lies between start and stop, counted between
    output edges moved back by the divider's delay (aligned)."""
    ring = np.asarray(ring, dtype=float)
    output = np.asarray(output, dtype=float)
    if ring.ndim != 1 or output.ndim != 1:
        raise MeasureError("edges must be 1-D arrays")
    if ring.size < 2:
        raise MeasureError("the ring gave fewer than two edges")
    if start < ring[0]:
        raise MeasureError("the count must start after the first ring edge")
    if not start < stop:
        raise MeasureError("the count must start before it stops")
    output = output[(output >= start) & (output <= min(stop, ring[-1]))]
    if output.size > 1:
        output = aligned(ring, output)
    return np.array([np.count_nonzero((ring >= begin) & (ring < end)) for begin, end in zip(output[:-1], output[1:])],
                    dtype=int)


def miscounted(counts, divide, needed):
    """True unless there are at least needed output periods and each holds exactly divide ring periods."""
    if divide < 1 or needed < 1:
        raise MeasureError("the division and the number of periods must be positive")
    counts = np.asarray(counts)
    return bool(counts.size < needed or np.any(counts != divide))


def matched_control(vctrl, vbn, vbp, held_vbn):
    """The vctrl of a swept bias generator at which vbn equals held_vbn, and vbp there.

    The sweep runs with vctrl falling, over which vbn must rise steadily.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    vbn = np.asarray(vbn, dtype=float)
    vbp = np.asarray(vbp, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != vbn.shape or vctrl.shape != vbp.shape or vctrl.size < 2:
        raise MeasureError("the sweep must hold equal 1-D vctrl, vbn and vbp of two points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vbn)) and np.all(np.isfinite(vbp))):
        raise MeasureError("the sweep holds a non-finite point")
    if not np.isfinite(held_vbn):
        raise MeasureError("the held vbn is not a number")
    if np.any(np.diff(vctrl) >= 0):
        raise MeasureError("vctrl must fall through the sweep")
    if np.any(np.diff(vbn) <= 0):
        raise MeasureError("vbn does not rise steadily as vctrl falls")
    if not vbn[0] <= held_vbn <= vbn[-1]:
        raise MeasureError(f"the sweep does not reach vbn = {held_vbn:.3f} V (it spans {vbn[0]:.3f} to {vbn[-1]:.3f} V)")
    return float(np.interp(held_vbn, vbn, vctrl)), float(np.interp(held_vbn, vbn, vbp))


def read_sweep(path):
    """vctrl, vbn and vbp from the bias sweep's wrdata file, which repeats vctrl before each vector."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    if not path.read_text().strip():
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 4:
        raise MeasureError(f"{path} has shape {data.shape}, expected vctrl, vbn, vctrl and vbp in each row")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError(f"{path} gives vbn and vbp at different vctrl")
    return data[:, 0], data[:, 1], data[:, 3]
