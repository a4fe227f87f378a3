"""Frequency, band and pushing figures of the ring bench, from sampled waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import bypass_measure


class MeasurementError(ValueError):
    pass


class UnreachableTarget(MeasurementError):
    """No band of the tuning table reaches a target frequency."""


def read_columns(path, count):
    """The value columns of a wrdata file written with wr_singlescale: time first, then count signals."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != count + 1:
        raise MeasurementError(f"{path} has shape {data.shape}, expected rows of time and {count} values")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    # ngspice writes a breakpoint's time twice; keep the later sample
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    return [data[:, column] for column in range(count + 1)]


def _check_waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, signal


def _check_series(times, values, least):
    """The waveform check, with at least `least` samples."""
    times, values = _check_waveform(times, values)
    if times.size < least:
        raise MeasurementError(f"need {least} samples or more, one value for each time")
    return times, values


def rising_crossings(time, signal):
    """Times at which signal rises through zero, interpolated between samples."""
    time, signal = _check_waveform(time, signal)
    before, after = signal[:-1], signal[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, periods=4):
    """Mean frequency (Hz) of the differential signal from its rising crossings after start.

    At least `periods` whole periods must follow start, or the ring is taken as stopped.
    """
    crossings = rising_crossings(time, signal)
    crossings = crossings[crossings >= start]
    if crossings.size < periods + 1:
        periods_found = max(crossings.size - 1, 0)
        raise MeasurementError(f"only {periods_found} periods after {start:.3g} s: the ring is not running")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_frequencies(time, signal, start):
    """Frequency of each period after start, at the middle of that period: (times, frequencies)."""
    crossings = rising_crossings(time, signal)
    crossings = crossings[crossings >= start]
    if crossings.size < 3:
        raise MeasurementError("fewer than two periods to measure")
    periods = np.diff(crossings)
    return crossings[:-1] + periods / 2, 1 / periods


def window_mean(time, values, start):
    """Time-weighted mean of values after start."""
    time, values = _check_waveform(time, values)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two samples after the start of the window")
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def overlap_pct(faster, slower):
    """Overlap of two adjacent bands as a share of the faster band's lower edge (%).

    Each band is (low edge, high edge) in the same unit; a negative result is a gap.
    """
    faster_low, faster_high = faster
    slower_low, slower_high = slower
    if not (0 < faster_low < faster_high and 0 < slower_low < slower_high):
        raise MeasurementError(f"band edges must be positive and rise over the window: {faster}, {slower}")
    return (slower_high - faster_low) / faster_low * 100


def band_figures(edges):
    """band_low (slowest band, slow end), band_high (band 0, fast end) and the least overlap.

    edges is a list, indexed by band code, of (low edge, high edge); band 0 is the fastest.
    """
    if len(edges) < 2:
        raise MeasurementError("need two bands or more")
    overlaps = [overlap_pct(edges[band], edges[band + 1]) for band in range(len(edges) - 1)]
    return edges[-1][0], edges[0][1], min(overlaps)


def setting_for(window, table, target):
    """Band and VDD - vctrl that put the ring at target, from the tuning table.

    window is the list of VDD - vctrl points and table[band] the frequencies there. Of the
    bands that reach target, the one whose setting lies nearest the middle of the window wins.
    """
    window = np.asarray(window, dtype=float)
    if window.ndim != 1 or window.size < 2 or np.any(np.diff(window) <= 0):
        raise MeasurementError("the window points must rise")
    middle = (window[0] + window[-1]) / 2
    best = None
    for band, frequencies in enumerate(table):
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.shape != window.shape or np.any(np.diff(frequencies) <= 0):
            raise MeasurementError(f"band {band} does not rise across the window: {frequencies}")
        if not frequencies[0] <= target <= frequencies[-1]:
            continue
        swing = float(np.interp(target, frequencies, window))
        if best is None or abs(swing - middle) < abs(best[1] - middle):
            best = (band, swing)
    if best is None:
        raise UnreachableTarget(f"no band reaches {target / 1e6:.1f} MHz")
    return best


def pushing_pct_per_pct(f_nominal, f_stepped, vdd_nominal, vdd_stepped):
    """Relative frequency change per relative supply change, in %/%."""
    if f_nominal <= 0 or vdd_nominal <= 0 or vdd_stepped == vdd_nominal:
        raise MeasurementError("pushing needs a positive nominal point and a supply step")
    return ((f_stepped - f_nominal) / f_nominal) / ((vdd_stepped - vdd_nominal) / vdd_nominal)


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no finite values to compare: {values}")
    return max(abs(value) for value in values)


def ripple_pushing_pct_per_pct(times, frequencies, ripple_hz, ripple_relative, reference=None):
    """Frequency modulation at the ripple tone per relative supply amplitude, in %/%.

    A least-squares fit of a constant and a sine and cosine at ripple_hz to the cycle
    frequencies; at least one whole ripple period must be covered. reference, the
    (times, frequencies) of the same run without ripple, is subtracted first, so that a slow
    settling common to both runs does not leak into the tone.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.shape != frequencies.shape or times.size < 8:
        raise MeasurementError("need eight cycle frequencies or more")
    if ripple_relative <= 0 or ripple_hz <= 0:
        raise MeasurementError("ripple frequency and amplitude must be positive")
    if times[-1] - times[0] < 1 / ripple_hz:
        raise MeasurementError("the cycles cover less than one ripple period")
    if reference is not None:
        reference_times, reference_frequencies = (np.asarray(values, dtype=float) for values in reference)
        if reference_times.shape != reference_frequencies.shape or reference_times.size < 8:
            raise MeasurementError("need eight reference cycle frequencies or more")
        if np.any(np.diff(reference_times) <= 0):
            raise MeasurementError("reference cycle times must rise")
        # the two runs' cycles fall a little apart, so one cycle at either end may be left out
        inside = (times >= reference_times[0]) & (times <= reference_times[-1])
        if np.count_nonzero(~inside) > 2 or not (inside[1] and inside[-2]):
            raise MeasurementError("the reference run does not cover the rippled run")
        times, frequencies = times[inside], frequencies[inside]
        baseline = np.interp(times, reference_times, reference_frequencies)
        scale = np.mean(reference_frequencies)
    phase = 2 * np.pi * ripple_hz * times
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase)])
    if reference is None:
        (scale, sine, cosine), *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
    else:
        (_, sine, cosine), *_ = np.linalg.lstsq(basis, frequencies - baseline, rcond=None)
    return math.hypot(sine, cosine) / scale / ripple_relative


def edge_displacement(edges, reference_edges, start, stop):
    """(times, displacement) of each edge of a run from start to stop against the same edge of an
    equal run without ripple, positive where the rippled edge comes late.

    The first reference edge after start is paired with the rippled run's nearest edge, and the rest
    follow one by one. Every pair must lie within a quarter of the reference's median period, or an
    edge was lost or gained.
    """
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or reference_edges.ndim != 1 or not (np.all(np.isfinite(edges))
                                                             and np.all(np.isfinite(reference_edges))):
        raise MeasurementError("edges must be one-dimensional lists of finite times")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("edge times must rise")
    if not start < stop:
        raise MeasurementError("the window must end after it starts")
    kept = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    if kept.size < 8:
        raise MeasurementError(f"only {kept.size} reference edges from {start:.4g} to {stop:.4g} s, eight needed")
    period = float(np.median(np.diff(kept)))
    first = int(np.argmin(np.abs(edges - kept[0])))
    paired = edges[first:first + kept.size]
    if paired.size < kept.size:
        raise MeasurementError(f"the rippled run has {paired.size} edges where the unrippled one has {kept.size}")
    displacement = paired - kept
    if np.any(np.abs(displacement) > period / 4):
        raise MeasurementError("an edge moved by more than a quarter period: an edge was lost or gained")
    return kept, displacement


@dataclass
class Displacement:
    """An edge displacement with its line taken out: the edges' times, what is left of the
    displacement, and the complex amplitudes X_m of the harmonics m = 1, 2 ... of the tone that
    it holds, each Re(X_m exp(j 2 pi m f t)) in seconds."""
    times: np.ndarray
    values: np.ndarray
    tones: list

    @property
    def open_pp(self):
        return float(np.ptp(self.values))


def displacement_tones(times, displacement, tone_hz, harmonics=1):
    """A least-squares fit of a line and the first `harmonics` harmonics of tone_hz to an edge
    displacement, with the line then taken out.

    The edges must cover a whole period of the tone and sample its highest harmonic more than
    twice a period.
    """
    times, displacement = _check_series(times, displacement, 8)
    if tone_hz <= 0 or harmonics < 1:
        raise MeasurementError("the tone's frequency must be positive, with one harmonic or more")
    if times[-1] - times[0] < 1 / tone_hz:
        raise MeasurementError("the edges cover less than one period of the tone")
    if np.max(np.diff(times)) >= 1 / (2 * harmonics * tone_hz):
        raise MeasurementError("the edges sample the highest harmonic twice a period or less")
    centred = times - times.mean()
    columns = [np.ones_like(times), centred]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * np.pi * harmonic * tone_hz * times
        columns += [np.cos(phase), np.sin(phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), displacement, rcond=None)
    # C cos(wt) + S sin(wt) is the real part of (C - jS) exp(jwt)
    tones = [complex(cosine, -sine) for cosine, sine in zip(fit[2::2], fit[3::2])]
    return Displacement(times, displacement - fit[0] - fit[1] * centred, tones)


def duty_cycles(time, value, level, start):
    """Share of each period that value spends above level, from rising edges after start.

    Returns the times of the periods' rising edges and their shares. At least three whole periods
    must follow start.
    """
    time, value = _check_waveform(time, value)
    rises = rising_crossings(time, value - level)
    falls = rising_crossings(time, level - value)
    rises = rises[rises >= start]
    if rises.size < 4:
        raise MeasurementError(f"only {max(rises.size - 1, 0)} periods after {start:.3g} s to take a duty cycle from")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasurementError("the periods differ by more than 25 %: a glitch or a lost edge")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from {begin:.4g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return rises[:-1], np.array(shares)


def duty_cycle(time, value, level, start):
    """Mean share of each period that value spends above level, from rising edges after start."""
    return float(np.mean(duty_cycles(time, value, level, start)[1]))


def duty_cycle_error_pct(duties):
    """Largest distance of the duty cycles (shares of a period) from one half, in %."""
    duties = list(duties)
    if not duties or not all(math.isfinite(duty) and 0 < duty < 1 for duty in duties):
        raise MeasurementError(f"duty cycles must be shares between 0 and 1: {duties}")
    return max(abs(duty - 0.5) for duty in duties) * 100


def trim_for_half(trims, duties):
    """The trim at which the duty cycle crosses one half, interpolated between two runs.

    The duty cycle must rise with the trim, or the corrector's loop would run away.
    """
    if len(trims) != 2 or len(duties) != 2:
        raise MeasurementError("need two trims and their duty cycles")
    (low, high), (duty_low, duty_high) = trims, duties
    if not all(math.isfinite(value) for value in (low, high, duty_low, duty_high)) or high <= low:
        raise MeasurementError(f"trims must rise and every value be finite: {trims}, {duties}")
    if duty_high <= duty_low:
        raise MeasurementError(f"the duty cycle does not rise with the trim: {duties}")
    return low + (0.5 - duty_low) * (high - low) / (duty_high - duty_low)


def settling_time(times, values, within):
    """Time of the first sample after which every value stays within `within` of the final value.

    The final value is the mean of the last fifth of the samples, and that fifth must itself stay
    within the band, or the run ended before settling.
    """
    times, values = _check_series(times, values, 10)
    tail = values[-(values.size // 5):]
    final = np.mean(tail)
    outside = np.nonzero(np.abs(values - final) > within)[0]
    if outside.size and outside[-1] >= values.size - tail.size:
        raise MeasurementError("still outside the band in the last fifth of the run")
    return float(times[0] if not outside.size else times[outside[-1] + 1])


def slope(x_low, y_low, x_high, y_high):
    """dy/dx between two points."""
    if x_high == x_low:
        raise MeasurementError("the two points share one x")
    return (y_high - y_low) / (x_high - x_low)


# bypass exit
# The runt rule (DR-28) and the pulse and glitch readers are the bypass bench's own.

def shortest(pulse_list):
    """Shortest high and shortest low width of the pulses; a kind that is missing raises."""
    high, low = bypass_measure.shortest(pulse_list)
    if math.isnan(high) or math.isnan(low):
        raise MeasurementError("no whole high or no whole low pulse: a clock is missing")
    return high, low


def exit_duty_pct(pulse_list, after, cycles):
    """Duty cycle in % over `cycles` periods from the first rising edge after `after`.

    Every period must lie within 25 % of the periods' median, so a lost edge, or a reference pulse
    left on the output, fails.
    """
    rises = [start for start, end, high in pulse_list if high and start > after]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"only {max(len(rises) - 1, 0)} periods after {after:.4g} s, {cycles} needed")
    first, stop = rises[0], rises[cycles]
    periods = np.diff(rises[:cycles + 1])
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasurementError("the periods after the exit differ by more than 25 %: a lost edge or a stray pulse")
    high_time = sum(end - start for start, end, high in pulse_list if high and first <= start < stop)
    return 100 * high_time / (stop - first)


def bypass_exit(time, clock, vdd, write, reference_from, ring_from, cycles):
    """Figures of clk_out around a handover from the reference to the ring.

    clk_out carries the reference alone from reference_from to the write, and the ring alone from
    ring_from to the end. Runts are counted over every pulse from reference_from on, against the
    shortest high or low time of either clock alone.
    """
    if not reference_from < write < ring_from:
        raise MeasurementError("the reference's stretch, the write and the ring's stretch must follow in that order")
    time, clock = _check_waveform(time, clock)
    if ring_from >= time[-1]:
        raise MeasurementError("the run ends before the ring's stretch")
    level = vdd / 2
    output = bypass_measure.pulses(time, clock, level)
    reference_high, reference_low = shortest([pulse for pulse in output if pulse[0] >= reference_from and pulse[1] <= write])
    ring_high, ring_low = shortest([pulse for pulse in output if pulse[0] >= ring_from])
    threshold = min(reference_high, reference_low, ring_high, ring_low) - bypass_measure.RUNT_MARGIN
    counted = [pulse for pulse in output if pulse[0] >= reference_from]
    runts = [pulse for pulse in counted if pulse[1] - pulse[0] < threshold]
    part = time >= reference_from
    partial = bypass_measure.glitches(time[part], clock[part], vdd)
    return {
        "duty_pct": exit_duty_pct(output, write, cycles),
        "runt_pulses": len(runts) + len(partial),
        "runt_threshold": threshold,
        "shortest_pulse": min(end - start for start, end, _ in counted),
        "runts": runts,
        "glitches": partial,
    }


def trim_drift(time, trim, preset, until):
    """The trim's change from its preset to the time until, interpolated."""
    time, trim = _check_waveform(time, trim)
    if not time[0] <= until <= time[-1]:
        raise MeasurementError(f"{until:.4g} s is outside the run")
    return float(np.interp(until, time, trim)) - preset
