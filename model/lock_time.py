"""Lock time from reset release: the logic's start-up and band search, then acquisition on the cycle model."""

import numpy as np

from model.edges import phase_errors
from model import cycle_model

# logic sequence, in reference cycles
KICK_CYCLES = 8
KICK_SETTLE_CYCLES = 52
SEARCH_STEPS = 3
SEARCH_SETTLE_CYCLES = 8
SEARCH_COUNT_CYCLES = 32
TRIM_CYCLES = 1

# lock detection
PHASE_ERROR_PULSE_S = 1e-9
CLEAR_CYCLES = 32
COUNT_CYCLES = 16
COUNT_TOLERANCE = 1
SETTLED_ERROR_S = 150e-12
SETTLED_CYCLES = 25

ACQUISITION_CYCLES = 500
FREQUENCY_ERRORS = (-0.08, 0.0, 0.08)


def calibration_cycles():
    """Kick and settle, three search steps, the neighbour's count and the trim write."""
    search_step = SEARCH_SETTLE_CYCLES + SEARCH_COUNT_CYCLES
    return KICK_CYCLES + KICK_SETTLE_CYCLES + (SEARCH_STEPS + 1) * search_step + TRIM_CYCLES


def flagged_cycles(pulses, reference_edges, threshold_s=PHASE_ERROR_PULSE_S):
    """phase_error for each reference cycle: a pulse that has lasted past the threshold in that cycle.

    The logic clears the flag once a cycle, and a pulse still running past the threshold sets it again.
    """
    edges = np.asarray(reference_edges, dtype=float)
    bounds = np.append(edges, edges[-1] + (edges[-1] - edges[-2]))
    flags = np.zeros(edges.size, dtype=bool)
    for start, end in pulses:
        if end - start <= threshold_s:
            continue
        first = max(int(np.searchsorted(bounds, start + threshold_s, side="right")) - 1, 0)
        last = min(int(np.searchsorted(bounds, end, side="right")) - 1, edges.size - 1)
        flags[first:last + 1] = True
    return flags


def count_windows(feedback_edges, reference_edges, cycles=COUNT_CYCLES):
    """fdiv edges in each aligned window of `cycles` reference cycles."""
    edges = np.asarray(reference_edges, dtype=float)
    windows = edges.size // cycles
    starts = edges[0:windows * cycles:cycles]
    ends = np.append(starts[1:], edges[0] + windows * cycles * (edges[1] - edges[0]))
    feedback = np.asarray(feedback_edges, dtype=float)
    return np.array([np.count_nonzero((feedback >= s) & (feedback < e)) for s, e in zip(starts, ends)])


def lock_cycle(flags, counts, cycles=COUNT_CYCLES):
    """First cycle at whose end 32 clear cycles have passed and every count window wholly inside them read 16 +- 1."""
    clear = 0
    for k, flag in enumerate(flags):
        clear = 0 if flag else clear + 1
        if clear < CLEAR_CYCLES:
            continue
        first_window = (k + 1 - CLEAR_CYCLES + cycles - 1) // cycles
        last_window = (k + 1) // cycles
        inside = counts[first_window:last_window]
        if inside.size and np.all(np.abs(inside - cycles) <= COUNT_TOLERANCE):
            return k + 1
    return None


def settled_cycle(errors):
    """Cycle at which the error has stayed under 150 ps for 25 cycles, counted in the run that lasts to the end."""
    inside = np.isfinite(errors) & (np.abs(errors) < SETTLED_ERROR_S)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first < SETTLED_CYCLES:
        return None
    return first + SETTLED_CYCLES


def acquisition_s(blocks, frequency_error, first_feedback_s, cycles=ACQUISITION_CYCLES):
    """Time from hold release to the later of the lock bit and the settled phase error."""
    run = cycle_model.simulate(blocks, cycles, frequency_error, first_feedback_s)
    _, errors = phase_errors(run.reference_edges, run.feedback_edges)
    flags = flagged_cycles(run.pulses, run.reference_edges)
    counts = count_windows(run.feedback_edges, run.reference_edges)
    locked = lock_cycle(flags, counts)
    settled = settled_cycle(errors)
    if locked is None or settled is None:
        raise ValueError(f"no lock within {cycles} cycles from a {frequency_error * 100:+.1f} % frequency error "
                         f"and a first feedback edge at {first_feedback_s * 1e9:+.2f} ns")
    return max(locked, settled) / blocks.reference_hz


def lock_time_s(blocks, frequency_errors=FREQUENCY_ERRORS, phases=12):
    """Worst lock time from reset release over the frequency errors and evenly spread starting phases."""
    period = 1 / blocks.reference_hz
    worst = 0.0
    for error in frequency_errors:
        for k in range(phases):
            first = period * ((k + 0.5) / phases - 0.5)
            worst = max(worst, acquisition_s(blocks, error, first))
    return calibration_cycles() / blocks.reference_hz + worst


def worst_lock_time_s(blocks_by_divide, search_errors=None, phases=12):
    """The worst of lock_time_s over the settings of N given; each must lock.

    search_errors maps N to the frequency error that the band search leaves at this corner, which
    is run as well as the usual span.
    """
    if not blocks_by_divide:
        raise ValueError("no setting of N to run")
    search_errors = search_errors or {}
    worst = 0.0
    for divide, blocks in blocks_by_divide.items():
        errors = FREQUENCY_ERRORS + ((search_errors[divide],) if divide in search_errors else ())
        worst = max(worst, lock_time_s(blocks, errors, phases))
    return worst
