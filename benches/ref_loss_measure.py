"""The fdiv side of pll_ref_loss replayed on edge times, and the ring's frequency from its edges."""

import numpy as np

from benches.waveform import MeasureError
from model.logic_sequence import SequenceError, required

GRAY_BITS = 3


def detector_edges(rtl=None):
    """PARK_EDGES and LOSS_EDGES from the RTL's own source."""
    names = ("PARK_EDGES", "LOSS_EDGES")
    try:
        found = required("pll_ref_loss", names) if rtl is None else required("pll_ref_loss", names, rtl)
    except SequenceError as error:
        raise MeasureError(str(error)) from error
    park, loss = found["PARK_EDGES"], found["LOSS_EDGES"]
    if not 0 < park < loss:
        raise MeasureError(f"PARK_EDGES = {park} and LOSS_EDGES = {loss} are out of order")
    return park, loss


def _edges(values, label, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{label} needs {least} edges or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{label} holds a non-finite edge")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{label} edges must rise strictly")
    return values


def gray(count):
    count = int(count) % (1 << GRAY_BITS)
    return count ^ (count >> 1)


def replay(reference, feedback, park_edges, loss_edges):
    """Indices into feedback of the fdiv edges on which the RTL's park and ref_lost flops set.

    The Gray count moves on each reference edge before an fdiv edge, and the fdiv side samples it
    through two flops and compares with the flop after them. Only the first park and the first
    loss are returned; either is None if the edges end first.
    """
    reference = _edges(reference, "reference", 1)
    feedback = _edges(feedback, "feedback", 2)
    if not 0 < park_edges < loss_edges:
        raise MeasureError("the park count must be positive and below the loss count")
    counts = np.searchsorted(reference, feedback, side="left")
    start = gray(counts[0])
    meta = sync = last = start
    quiet = 0
    park = loss = None
    for index, count in enumerate(counts):
        change = sync != last
        if not change and quiet >= park_edges - 1 and park is None:
            park = index
        if not change and quiet >= loss_edges - 1 and loss is None:
            loss = index
            break
        quiet = 0 if change else min(quiet + 1, loss_edges - 1)
        last, sync, meta = sync, meta, gray(count)
    return park, loss


def edges_after(feedback, time, index):
    """How many fdiv edges from the first one after time up to and including feedback[index]."""
    feedback = _edges(feedback, "feedback", 1)
    first = int(np.searchsorted(feedback, time, side="right"))
    if not 0 <= index < feedback.size or index < first:
        raise MeasureError("the edge lies before the time it is counted from")
    return index - first + 1


def frequency(edges, start, stop):
    """Mean frequency of the rising edges inside [start, stop]."""
    edges = _edges(edges, "ring", 2)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two edges in the span")
    return (inside.size - 1) / (inside[-1] - inside[0])
