"""Lock time from reset release: the logic's sequence up to hold release, then acquisition on the cycle model."""

import math

import numpy as np

from model import cycle_model, logic_sequence
from model.edges import LOCK_CYCLES, LOCK_WINDOW_S, phase_errors
from model.lockdet_thresholds import THRESHOLDS_NS

# fdiv's count reaches the lock detector through two synchroniser flops and the count register
COUNT_LATENCY_CYCLES = 3
COUNT_TOLERANCE = 1
GOOD_WINDOWS = 2

ACQUISITION_CYCLES = 500
FREQUENCY_ERRORS = (-0.08, 0.0, 0.08)


def detector_thresholds_s(corner, table=THRESHOLDS_NS):
    """(UP, DN) pulse in s past which the lock detector sets phase_error at a sign-off corner."""
    if corner not in table:
        raise ValueError(f"no lock detector threshold for corner {corner!r} in the lockdet table")
    up, down = table[corner]
    return check_thresholds((up * 1e-9, down * 1e-9))


def check_thresholds(thresholds_s):
    up, down = thresholds_s
    if not all(math.isfinite(value) and 0 < value < 20e-9 for value in (up, down)):
        raise ValueError(f"lock detector thresholds {thresholds_s} s are not pulse widths")
    return up, down


def flagged_cycles(pulses, reference_edges, thresholds_s):
    """phase_error as the logic samples it on the falling edge that follows each reference edge.

    A pulse sets the detector once it has lasted its own side's threshold, and each sample's clear
    leaves it set while such a pulse still runs, so a long pulse is read in every cycle it spans.
    """
    up, down = check_thresholds(thresholds_s)
    edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("reference edges must be two or more finite, rising times")
    samples = edges + 0.5 * (edges[1] - edges[0])
    flags = np.zeros(edges.size, dtype=bool)
    for start, end, sign in pulses:
        if sign not in (1, -1) or not end >= start:
            raise ValueError(f"a pulse from {start} to {end} with sign {sign} is not a PFD pulse")
        threshold = up if sign > 0 else down
        if end - start <= threshold:
            continue
        first = int(np.searchsorted(samples, start + threshold, side="left"))
        last = min(int(np.searchsorted(samples, end, side="left")), edges.size - 1)
        flags[first:last + 1] = True
    return flags


def count_windows(feedback_edges, reference_edges, start_period_s, cycles):
    """fdiv edges in each of the lock detector's count windows.

    The windows start at hold release, one reference edge before the first that reaches the PFD,
    and the count arrives COUNT_LATENCY_CYCLES late, so window w holds the edges in
    ((w cycles - 1 - latency) Tref, ((w + 1) cycles - 1 - latency) Tref] about that first edge.
    Before the PFD starts the ring runs free, and its edges are carried back at its start period.
    """
    edges = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if edges.size < 2 or feedback.size < 1 or not (start_period_s > 0 and math.isfinite(start_period_s)):
        raise ValueError("count windows need reference edges, a feedback edge and a positive start period")
    period = edges[1] - edges[0]
    offset = 1 + COUNT_LATENCY_CYCLES
    earlier = math.ceil((offset * period + feedback[0] - edges[0]) / start_period_s) + 1
    feedback = np.concatenate((feedback[0] - start_period_s * np.arange(earlier, 0, -1), feedback))
    windows = (edges.size + COUNT_LATENCY_CYCLES) // cycles
    bounds = edges[0] + period * (cycles * np.arange(windows + 1) - offset)
    counts = np.searchsorted(feedback, bounds, side="right")
    return np.diff(counts)


def lock_edge(flags, counts, detector):
    """Reference edges from hold release to the one at which the lock output rises, or None.

    At each edge pll_lock_detect takes the sample of the falling edge before it, and the sample
    taken just before the PFD starts is clear. It needs CLEAR_CYCLES clear samples in a row and
    its last two count windows each within WINDOW_CYCLES +- 1, and the sequencer raises lock one
    edge after that.
    """
    clear_needed, cycles = detector["CLEAR_CYCLES"], detector["WINDOW_CYCLES"]
    flags = np.asarray(flags)
    counts = np.asarray(counts)
    if flags.ndim != 1 or flags.dtype != bool or counts.ndim != 1 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("lock needs one flag a cycle and a whole count a window")
    samples = np.concatenate(([False], flags))
    clear, good = 0, 0
    for edge in range(1, samples.size + 1):
        clear = 0 if samples[edge - 1] else min(clear + 1, clear_needed)
        if edge % cycles == 0:
            window = edge // cycles - 1
            if window >= counts.size:
                break
            good = min(good + 1, GOOD_WINDOWS) if abs(counts[window] - cycles) <= COUNT_TOLERANCE else 0
        if clear == clear_needed and good == GOOD_WINDOWS:
            return edge + 1
    return None


def settled_edge(errors):
    """Reference edges from hold release until the error has stayed under 150 ps for 25 cycles, in
    the run of such cycles that lasts to the end; or None."""
    errors = np.asarray(errors, dtype=float)
    inside = np.isfinite(errors) & (np.abs(errors) < LOCK_WINDOW_S)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first < LOCK_CYCLES:
        return None
    return first + LOCK_CYCLES


def acquisition_cycles(blocks, frequency_error, first_feedback_s, thresholds_s, rtl=logic_sequence.RTL,
                       cycles=ACQUISITION_CYCLES):
    """Reference edges from hold release to the later of the lock output and the settled phase error."""
    detector = logic_sequence.lock_detector(rtl)
    run = cycle_model.simulate(blocks, cycles, frequency_error, first_feedback_s)
    _, errors = phase_errors(run.reference_edges, run.feedback_edges)
    flags = flagged_cycles(run.pulses, run.reference_edges, thresholds_s)
    counts = count_windows(run.feedback_edges, run.reference_edges, run.start_feedback_period_s,
                           detector["WINDOW_CYCLES"])
    locked = lock_edge(flags, counts, detector)
    settled = settled_edge(errors)
    if locked is None or settled is None:
        raise ValueError(f"no lock within {cycles} cycles from a {frequency_error * 100:+.1f} % frequency error "
                         f"and a first feedback edge at {first_feedback_s * 1e9:+.2f} ns")
    return max(locked, settled)


def lock_time_s(blocks, thresholds_s, frequency_errors=FREQUENCY_ERRORS, phases=12, rtl=logic_sequence.RTL):
    """Worst lock time from reset release over the frequency errors and evenly spread starting phases."""
    period = 1 / blocks.reference_hz
    worst = 0
    for error in frequency_errors:
        for k in range(phases):
            first = period * ((k + 0.5) / phases - 0.5)
            worst = max(worst, acquisition_cycles(blocks, error, first, thresholds_s, rtl))
    return (logic_sequence.hold_release_cycles(rtl) + worst) / blocks.reference_hz


def worst_lock_time_s(blocks_by_divide, thresholds_s, search_errors=None, phases=12, rtl=logic_sequence.RTL):
    """The worst of lock_time_s over the settings of N given; each must lock.

    search_errors maps N to the frequency error that the band search leaves at this corner, the
    kept band's held frequency against the target, which is run as well as the usual span.
    """
    if not blocks_by_divide:
        raise ValueError("no setting of N to run")
    search_errors = search_errors or {}
    worst = 0.0
    for divide, blocks in blocks_by_divide.items():
        errors = FREQUENCY_ERRORS + ((search_errors[divide],) if divide in search_errors else ())
        worst = max(worst, lock_time_s(blocks, thresholds_s, errors, phases, rtl))
    return worst
