"""Cycle-by-cycle time-domain model of the loop: tristate PFD, measured pulse curves, ring and divider."""

import math
from dataclasses import dataclass

import numpy as np

from model.edges import phase_errors

REFERENCE_HZ = 50e6


@dataclass
class PulseCurve:
    """What one PFD pulse does, against its signed width (s, positive for UP).

    Between the measured widths the curve is linear; past the longest UP or DN width it grows at
    the held rate of that side (value per second of pulse).
    """
    widths_s: np.ndarray
    values: np.ndarray
    held_up_per_s: float
    held_down_per_s: float

    def __post_init__(self):
        self.widths_s = np.asarray(self.widths_s, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.widths_s.ndim != 1 or self.widths_s.shape != self.values.shape or self.widths_s.size < 2:
            raise ValueError("a pulse curve needs matching widths and values, two points or more")
        if not (np.all(np.isfinite(self.widths_s)) and np.all(np.isfinite(self.values))):
            raise ValueError("a pulse curve holds a value that is not finite")
        if np.any(np.diff(self.widths_s) <= 0):
            raise ValueError("pulse widths must rise strictly")
        if not (self.widths_s[0] < 0 < self.widths_s[-1]):
            raise ValueError("a pulse curve must cover both UP and DN widths")
        if not (math.isfinite(self.held_up_per_s) and math.isfinite(self.held_down_per_s)):
            raise ValueError("held rates must be finite")

    def __call__(self, width_s):
        shortest, longest = self.widths_s[0], self.widths_s[-1]
        if width_s > longest:
            return float(self.values[-1] + self.held_up_per_s * (width_s - longest))
        if width_s < shortest:
            return float(self.values[0] + self.held_down_per_s * (width_s - shortest))
        return float(np.interp(width_s, self.widths_s, self.values))

    def slope_near_zero(self, span_s):
        """Mean slope of the curve over [-span, +span]."""
        return (self(span_s) - self(-span_s)) / (2 * span_s)


def linear_curve(up_per_s, down_per_s, longest_s=15e-9):
    """A curve that grows as up_per_s times the width for UP and down_per_s for DN."""
    widths = np.array([-longest_s, 0.0, longest_s])
    values = np.array([-down_per_s * longest_s, 0.0, up_per_s * longest_s])
    return PulseCurve(widths, values, up_per_s, down_per_s)


@dataclass
class LoopBlocks:
    """The measured blocks, at one corner, band, trim code and N."""
    advance: PulseCurve          # feedback-edge advance (s) of the following edges
    charge: PulseCurve           # charge into C1 (C), positive where it speeds the ring
    kvctrl_hz_per_v: float       # ring gain against VDD - vctrl
    c1_f: float
    divide: int
    reference_hz: float = REFERENCE_HZ
    divider_limit_hz: float = math.inf

    def __post_init__(self):
        if self.kvctrl_hz_per_v <= 0 or self.c1_f <= 0 or self.divide < 2 or self.reference_hz <= 0:
            raise ValueError("ring gain, C1, N and fref must be positive")

    @property
    def output_hz(self):
        return self.divide * self.reference_hz


@dataclass
class Drift:
    """The free-running ring's own frequency offset against time, as a fraction of its frequency.

    Linear between the points and held past the ends.
    """
    times_s: np.ndarray
    fractions: np.ndarray

    def __post_init__(self):
        self.times_s = np.asarray(self.times_s, dtype=float)
        self.fractions = np.asarray(self.fractions, dtype=float)
        if self.times_s.ndim != 1 or self.times_s.shape != self.fractions.shape or self.times_s.size < 2:
            raise ValueError("a drift needs matching times and fractions, two points or more")
        if not (np.all(np.isfinite(self.times_s)) and np.all(np.isfinite(self.fractions))):
            raise ValueError("a drift holds a value that is not finite")
        if np.any(np.diff(self.times_s) <= 0):
            raise ValueError("drift times must rise strictly")
        if np.any(np.abs(self.fractions) >= 0.5):
            raise ValueError("a drift of half the frequency or more is not a drift")

    def __call__(self, time_s):
        return float(np.interp(time_s, self.times_s, self.fractions))

    def shifted(self, offset_s):
        """The same drift on a time axis that starts offset_s later."""
        return Drift(self.times_s - offset_s, self.fractions)


NO_DRIFT = Drift([0.0, 1.0], [0.0, 0.0])


@dataclass
class Run:
    """Edge times of one model run, and the pulses the PFD made."""
    reference_edges: np.ndarray
    feedback_edges: np.ndarray
    pulses: list                 # (start, end, sign) of every PFD pulse in time order, sign 1 for UP
    start_feedback_period_s: float   # fdiv's period before the PFD acts


class _Ring:
    """Ring and divider: phase counted in ring cycles, frequency set by VDD - vctrl and the ring's own drift."""

    def __init__(self, blocks, frequency_error, drift, phase_cycles):
        self.blocks = blocks
        self.frequency_error = frequency_error
        self.drift = drift
        self.swing_step_v = 0.0
        self.phase = phase_cycles

    def frequency_hz(self, time_s):
        free = self.blocks.output_hz * (1 + self.frequency_error + self.drift(time_s))
        return max(free + self.blocks.kvctrl_hz_per_v * self.swing_step_v, 1e3)

    def count_rate_hz(self, time_s):
        # Past its speed limit the divider drops more edges the faster the ring runs, so fdiv looks
        # slower and the loop runs away to the top, as a real TSPC stage does.
        frequency = self.frequency_hz(time_s)
        limit = self.blocks.divider_limit_hz
        return frequency if frequency <= limit else limit * limit / frequency

    def mean_rate_hz(self, start_s, stop_s):
        return 0.5 * (self.count_rate_hz(start_s) + self.count_rate_hz(stop_s))

    def time_to(self, start_s, cycles):
        """When the phase will have moved on by cycles from start_s."""
        if cycles <= 0:
            return start_s
        stop = start_s + cycles / self.count_rate_hz(start_s)
        for _ in range(3):
            stop = start_s + cycles / self.mean_rate_hz(start_s, stop)
        return stop

    def run_to(self, start_s, stop_s):
        self.phase += self.mean_rate_hz(start_s, stop_s) * (stop_s - start_s)

    def apply(self, time_s, advance_s, charge_c):
        self.phase += advance_s * self.count_rate_hz(time_s)
        self.swing_step_v += charge_c / self.blocks.c1_f


def simulate(blocks, cycles, frequency_error=0.0, first_feedback_s=0.0, drift=NO_DRIFT):
    """Run the loop for a number of reference cycles, reference edges at k Tref.

    The ring starts at N fref (1 + frequency_error + drift(0)) and its first divided edge comes at
    first_feedback_s, which must lie within half a reference period of zero. Left alone, the ring
    would run at N fref (1 + frequency_error + drift(t)) on the same time axis. The PFD starts half
    a reference period before the first reference edge, so that edge reaches it and a feedback
    edge in between starts a DN pulse.

    Convention: a pulse's signed width is t_fb - t_ref as the PFD sees it (positive for UP). Its
    whole proportional advance and its whole charge into C1 land when the pulse ends, so they move
    the feedback edges that follow it and never the edge that ends it. In small signal this is
    exactly the sampled loop H(z) = (a(z - 1) + b z) / ((z - 1)^2 + a(z - 1) + b z). A pulse that
    outlasts a reference cycle (frequency acquisition) delivers what it has built up at every
    reference edge it spans, and the rest when it ends.
    """
    period = 1 / blocks.reference_hz
    if not abs(first_feedback_s) < period / 2:
        raise ValueError("the first feedback edge must lie within half a reference period of the first reference edge")
    if cycles < 2:
        raise ValueError("run two cycles or more")

    start = -period / 2
    ring = _Ring(blocks, frequency_error, drift, 0.0)
    ring.phase = -(first_feedback_s - start) * ring.mean_rate_hz(start, first_feedback_s)
    target = 0.0
    now = start
    start_period = blocks.divide / ring.count_rate_hz(start)

    reference_edges = period * np.arange(cycles)
    feedback_edges, pulses = [], []
    state, pulse_start, delivered = 0, None, (0.0, 0.0)

    def deliver(width_s):
        nonlocal delivered
        advance, charge = blocks.advance(width_s), blocks.charge(width_s)
        ring.apply(now, advance - delivered[0], charge - delivered[1])
        delivered = advance, charge

    index = 0
    stop = reference_edges[-1] + period / 2
    while now < stop:
        next_feedback = ring.time_to(now, target - ring.phase)
        next_reference = reference_edges[index] if index < cycles else math.inf
        if min(next_feedback, next_reference) > stop:
            break

        if next_feedback < next_reference:
            ring.run_to(now, next_feedback)
            now = next_feedback
            target += blocks.divide
            feedback_edges.append(now)
            if state == 0:
                state, pulse_start, delivered = -1, now, (0.0, 0.0)
            elif state == 1:
                deliver(now - pulse_start)
                pulses.append((pulse_start, now, 1))
                state = 0
            else:
                deliver(-(now - pulse_start))
        else:
            ring.run_to(now, next_reference)
            now = next_reference
            index += 1
            if state == 0:
                state, pulse_start, delivered = 1, now, (0.0, 0.0)
            elif state == -1:
                deliver(-(now - pulse_start))
                pulses.append((pulse_start, now, -1))
                state = 0
            else:
                deliver(now - pulse_start)

    return Run(reference_edges, np.array(feedback_edges), pulses, start_period)


def step_response(blocks, initial_error_s, cycles, frequency_error=0.0, drift=NO_DRIFT):
    """Per-cycle t_fb - t_ref after a phase step, with the ring at N fref (1 + frequency_error + drift(t)): (reference edge times, errors)."""
    run = simulate(blocks, cycles, frequency_error, initial_error_s, drift)
    return phase_errors(run.reference_edges, run.feedback_edges)


@dataclass
class ChainMeasurements:
    """Pulse curves and ring gain measured on the real chain at one band, VDD - vctrl, trim code and N."""
    widths_s: np.ndarray         # signed pulse widths, positive for UP
    advance_s: np.ndarray        # advance of the following feedback edges
    charge_c: np.ndarray         # charge into C1 that speeds the ring
    kvctrl_hz_per_v: float
    c1_f: float
    divide: int


def measured_curve(widths_s, values):
    """A pulse curve through the measured points, held past the ends at the slope of the last two.

    At zero width it goes through the measured zero-width pulse (the PFD's reset pulse alone), or
    through zero when none was measured.
    """
    widths = np.asarray(widths_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if widths.shape != values.shape or np.count_nonzero(widths > 0) < 2 or np.count_nonzero(widths < 0) < 2:
        raise ValueError("a measured curve needs two UP and two DN widths or more")
    zero = widths == 0
    if np.count_nonzero(zero) > 1:
        raise ValueError("a measured curve takes one zero-width pulse at most")
    at_zero = float(values[zero][0]) if zero.any() else 0.0
    widths = np.append(widths[~zero], 0.0)
    values = np.append(values[~zero], at_zero)
    order = np.argsort(widths)
    widths, values = widths[order], values[order]
    held_up = (values[-1] - values[-2]) / (widths[-1] - widths[-2])
    held_down = (values[1] - values[0]) / (widths[1] - widths[0])
    return PulseCurve(widths, values, held_up, held_down)


def blocks_from_chain(measured, divider_limit_hz=math.inf, reference_hz=REFERENCE_HZ):
    return LoopBlocks(measured_curve(measured.widths_s, measured.advance_s),
                      measured_curve(measured.widths_s, measured.charge_c),
                      measured.kvctrl_hz_per_v, measured.c1_f, measured.divide, reference_hz, divider_limit_hz)


def predicted_errors(measured, initial_error_s, cycles, frequency_error=0.0, drift=NO_DRIFT):
    """The model's per-cycle t_fb - t_ref after a phase step, from chain measurements: (times, errors)."""
    return step_response(blocks_from_chain(measured), initial_error_s, cycles, frequency_error, drift)
