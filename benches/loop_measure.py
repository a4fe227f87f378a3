"""Lock, static phase error, settling and overshoot of the closed loop, from edge times at the PFD inputs."""

import numpy as np

from benches.waveform import MeasureError  # noqa: F401
from benches.waveform import series as _series
from benches.waveform import crossings  # noqa: F401
from model import edges
from model.edges import LOCK_CYCLES, LOCK_WINDOW_S

FREQUENCY_TOLERANCE = 5e-4
SETTLING_BAND = 0.05


def phase_errors(reference_edges, feedback_edges):
    """t_fb - t_ref for each reference edge, as model.edges pairs them, with its refusals as MeasureError."""
    try:
        return edges.phase_errors(reference_edges, feedback_edges)
    except edges.EdgeError as error:
        raise MeasureError(str(error)) from error


def lock(reference_edges, feedback_edges, output_edges, target_hz, start=None):
    """Lock figures over the last 25 reference cycles.

    locked is 1 when every one of those cycles has |t_fb - t_ref| under 150 ps and the mean output
    frequency over the same span is within 0.05 % of the target. static_phase_error is the mean of
    t_fb - t_ref over them.
    """
    if target_hz <= 0:
        raise MeasureError("the target frequency must be positive")
    reference = np.asarray(reference_edges, dtype=float)
    if start is not None:
        reference = reference[reference >= start]
    if reference.size < LOCK_CYCLES + 1:
        raise MeasureError(f"fewer than {LOCK_CYCLES + 1} reference edges to judge lock on")
    window = reference[-(LOCK_CYCLES + 1):]
    times, errors = phase_errors(window, feedback_edges)
    last = errors[-LOCK_CYCLES:]
    output = np.asarray(output_edges, dtype=float)
    inside = output[(output >= window[0]) & (output <= window[-1])]
    if inside.size < 2:
        raise MeasureError("no output edges in the lock window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    frequency_error = frequency / target_hz - 1
    if not np.all(np.isfinite(last)):
        return {"locked": 0, "static_phase_error_s": float(np.nanmean(last)), "frequency_hz": frequency,
                "frequency_error": frequency_error, "worst_error_s": float("inf")}
    locked = bool(np.all(np.abs(last) < LOCK_WINDOW_S) and abs(frequency_error) < FREQUENCY_TOLERANCE)
    return {"locked": int(locked), "static_phase_error_s": float(np.mean(last)), "frequency_hz": frequency,
            "frequency_error": frequency_error, "worst_error_s": float(np.max(np.abs(last)))}


def step_response(times, errors, step):
    """Settling time and overshoot of a phase-step response, about the run's own final value.

    times and errors are the per-cycle phase error; step is the initial error it starts from. The final
    value is the mean of the last 25 cycles. Settling is the time from the first cycle until the error
    stays within 5 % of the step about that final value. Overshoot is the largest excursion past the
    final value, against the step's direction, in percent of the step.
    """
    times, errors = _series(times, errors)
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the step must be a non-zero number")
    if errors.size < LOCK_CYCLES + 2:
        raise MeasureError("too few cycles for a final value")
    final = float(np.mean(errors[-LOCK_CYCLES:]))
    deviation = errors - final
    outside = np.nonzero(np.abs(deviation) > SETTLING_BAND * abs(step))[0]
    if outside.size and outside[-1] >= errors.size - LOCK_CYCLES:
        raise MeasureError("the response has not settled within the last 25 cycles")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    past = -deviation * np.sign(step)
    overshoot = max(0.0, float(np.max(past))) / abs(step) * 100
    return {"settling_s": float(settled - times[0]), "overshoot_pct": overshoot, "final_s": final}


def trailing_clear(flags):
    """Reference cycles at the end of the run in which the lock detector read no phase error."""
    flags = np.asarray(flags, dtype=bool)
    if flags.ndim != 1 or flags.size == 0:
        raise MeasureError("no lock detector samples")
    set_cycles = np.nonzero(flags)[0]
    return int(flags.size - 1 - set_cycles[-1]) if set_cycles.size else int(flags.size)


def agreement(model, transistors):
    """|model - transistors| / transistors, in percent."""
    if transistors == 0 or not (np.isfinite(model) and np.isfinite(transistors)):
        raise MeasureError("the transistor figure must be finite and non-zero")
    return abs(model - transistors) / abs(transistors) * 100


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the supply source's branch current as ngspice gives it, negative while the source delivers.
    """
    time, current = _series(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    integrate = getattr(np, "trapezoid", None) or np.trapz
    power = -integrate(values, grid) / (stop - start) * vdd
    if power <= 0:
        raise MeasureError("the supply absorbs power: its current has the wrong sign")
    return float(power)
