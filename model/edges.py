"""Phase error at the PFD inputs from edge times, shared by the model and the loop bench."""

import numpy as np

# locked: the phase error under 150 ps for the last 25 reference cycles
LOCK_CYCLES = 25
LOCK_WINDOW_S = 150e-12


class EdgeError(ValueError):
    pass


def phase_errors(reference_edges, feedback_edges):
    """t_fb - t_ref for each reference edge, paired with the nearest feedback edge.

    Each feedback edge serves one reference edge at most. A reference edge with no feedback edge
    within half a period gets nan, so a dropped edge is never hidden by pairing a neighbour twice.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.ndim != 1 or feedback.ndim != 1 or reference.size < 2 or feedback.size < 2:
        raise EdgeError("fewer than two edges on an input")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise EdgeError("an edge time is not finite")
    period = np.median(np.diff(reference))
    times, errors = [], []
    used = set()
    for edge in reference:
        nearest = int(np.argmin(np.abs(feedback - edge)))
        times.append(edge)
        if nearest in used or abs(feedback[nearest] - edge) > period / 2:
            errors.append(np.nan)
            continue
        used.add(nearest)
        errors.append(feedback[nearest] - edge)
    if np.count_nonzero(np.isfinite(errors)) < 2:
        raise EdgeError("no reference edge has a feedback edge within half a period")
    return np.array(times), np.array(errors)
