"""Random jitter estimate from the ring's ISF, device noise from .noise, and the loop's transfers."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import sampled_loop
from model.cycle_model import PulseCurve

BAND_HZ = (10e3, 25e6)
REFERENCE_HZ = 50e6
RING_NODES = 8


@dataclass
class RingNoise:
    """ISF and node noise of one ring node; every node of the ring is taken alike.

    isf_s_per_c[i] is the edge delay per coulomb kicked into the node at phase isf_phases[i]
    (cycles, 0 to 1). noise_a2_per_hz[j, k] is the node's short-circuit current noise with the ring
    frozen at phase noise_phases[j], at frequency noise_hz[k]. The highest frequency stands for
    the white floor that folds down from the harmonics.
    """
    isf_phases: np.ndarray
    isf_s_per_c: np.ndarray
    noise_phases: np.ndarray
    noise_hz: np.ndarray
    noise_a2_per_hz: np.ndarray
    nodes: int = RING_NODES


@dataclass
class LoopNoise:
    """Noise of the loop's other blocks, each given against frequency_hz (one-sided)."""
    frequency_hz: np.ndarray
    bias_v2_per_hz: np.ndarray         # bias generator, referred to vctrl
    prop_pump_a2_per_hz: np.ndarray    # proportional pump into prop while switched on
    int_pump_a2_per_hz: np.ndarray     # integral pump into vctrl while switched on
    duty: float                        # share of each cycle the pumps are switched on


@dataclass
class LoopPaths:
    """Ring and pump gains that turn noise into edge timing."""
    output_hz: float
    kvctrl_hz_per_v: float
    c1_f: float
    advance_s_per_c: float             # proportional path, edge advance per charge into prop
    integral_charge: PulseCurve        # charge into C1 per cycle against t_fb - t_ref (speeds the ring)
    prop_charge: PulseCurve            # charge into prop per cycle against t_fb - t_ref
    reference_hz: float = REFERENCE_HZ


def _periodic(phases, values, at):
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.asarray(at) % 1.0, phases, values, period=1.0)


def ring_rate_psd(ring, frequency_hz):
    """PSD (s^2/s^2/Hz) of the ring's timing drift rate, by the ISF and the cyclostationary node noise.

    The DC term of h(phase) sqrt(S(phase, f)) carries the noise near DC (flicker) up to the carrier,
    and the rest of h^2 S at the white floor folds down from the harmonics.
    """
    grid = np.linspace(0, 1, 256, endpoint=False)
    isf = _periodic(ring.isf_phases, ring.isf_s_per_c, grid)
    noise_hz = np.asarray(ring.noise_hz, dtype=float)
    density = np.asarray(ring.noise_a2_per_hz, dtype=float)
    if density.shape != (len(ring.noise_phases), noise_hz.size) or np.any(density < 0):
        raise ValueError("ring noise must be a non-negative table of phases by frequencies")

    def weighted(k):
        return isf * np.sqrt(_periodic(ring.noise_phases, density[:, k], grid))

    white = weighted(noise_hz.size - 1)
    folded = np.mean(white ** 2) - np.mean(white) ** 2
    dc = np.array([np.mean(weighted(k)) ** 2 for k in range(noise_hz.size)])
    dc_at = np.exp(np.interp(np.log(frequency_hz), np.log(noise_hz), np.log(np.maximum(dc, 1e-300))))
    return ring.nodes * (dc_at + folded)


def open_loop_psd(frequency_hz, ring, loop, paths):
    """Open-loop edge-timing PSD (s^2/Hz) of every source, as the ring would drift without the loop."""
    f = np.asarray(frequency_hz, dtype=float)
    omega = 2 * np.pi * f

    def at(values):
        return np.exp(np.interp(np.log(f), np.log(loop.frequency_hz), np.log(np.maximum(values, 1e-300))))

    ring_part = ring_rate_psd(ring, f) / omega ** 2
    bias = (paths.kvctrl_hz_per_v / paths.output_hz) ** 2 * at(loop.bias_v2_per_hz) / omega ** 2
    prop = paths.advance_s_per_c ** 2 * loop.duty * at(loop.prop_pump_a2_per_hz) / omega ** 2
    integral = (paths.kvctrl_hz_per_v / (paths.output_hz * paths.c1_f)) ** 2 * loop.duty \
        * at(loop.int_pump_a2_per_hz) / omega ** 4
    return {"ring": ring_part, "bias": bias, "prop_pump": prop, "int_pump": integral}


def describing_slope(curve, centre_s, sigma_s):
    """Gaussian describing-function slope of a per-cycle curve about its operating point.

    A flat zone in the curve (a dead zone) gives a small slope until the jitter reaches past it.
    """
    offsets = np.linspace(-6, 6, 601)
    weights = np.exp(-offsets ** 2 / 2)
    weights /= weights.sum()
    errors = centre_s + sigma_s * offsets
    values = np.array([curve(e) for e in errors])
    return float(np.sum(weights * offsets * values) / sigma_s)


def operating_point(curve, span_s=200e-12):
    """Middle of the offsets where the integral charge crosses zero; a dead zone gives its centre."""
    grid = np.linspace(-span_s, span_s, 4001)
    values = np.array([curve(e) for e in grid])
    zero = np.nonzero(values == 0)[0]
    signs = np.nonzero(values[:-1] * values[1:] < 0)[0]
    found = list(grid[zero]) + [grid[i] - values[i] * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i])
                                for i in signs]
    if not found:
        raise ValueError("the integral charge never crosses zero over the swept offsets")
    return 0.5 * (min(found) + max(found))


def loop_gains(paths, centre_s, sigma_s):
    """Effective a and b of the sampled loop at a jitter sigma."""
    integral_a = describing_slope(paths.integral_charge, centre_s, sigma_s)
    prop_a = describing_slope(paths.prop_charge, centre_s, sigma_s)
    a = paths.advance_s_per_c * prop_a
    b = paths.kvctrl_hz_per_v * integral_a / (paths.c1_f * paths.output_hz * paths.reference_hz)
    return max(a, 0.0), max(b, 0.0)


def _closed(a, b, f, reference_hz):
    z = sampled_loop.z_at(f, reference_hz)
    return (a * (z - 1) + b * z) / ((z - 1) ** 2 + a * (z - 1) + b * z)


def output_psd(frequency_hz, ring, loop, paths, a, b):
    """Closed-loop output timing PSD of each source: open loop through |1 - H|^2."""
    shaping = np.abs(1 - _closed(a, b, frequency_hz, paths.reference_hz)) ** 2
    return {name: shaping * value for name, value in open_loop_psd(frequency_hz, ring, loop, paths).items()}


def integrated_rms_s(frequency_hz, psd):
    f = np.asarray(frequency_hz, dtype=float)
    return float(math.sqrt(np.trapezoid(psd, f)))


def _grid(low, high):
    return np.logspace(math.log10(low), math.log10(high), 800)


def random_jitter(ring, loop, paths, band_hz=BAND_HZ):
    """Integrated random jitter (s rms) over band_hz, with the loop gains that the jitter itself sees.

    This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
    transient, so the figure rests on simulated sensitivities and operating-point noise. Returns the rms, the sigma of the PFD's phase error, (a, b) and each source's share in s rms.
    """
    centre = operating_point(paths.integral_charge)
    wide = _grid(1e3, paths.reference_hz / 2)

    def sigma_for(sigma):
        a, b = loop_gains(paths, centre, sigma)
        return integrated_rms_s(wide, sum(output_psd(wide, ring, loop, paths, a, b).values()))

    def excess(log_sigma):
        sigma = math.exp(log_sigma)
        return math.log(sigma_for(sigma)) - log_sigma

    low, high = math.log(1e-15), math.log(5e-9)
    if excess(high) > 0:
        raise ValueError("the loop does not hold the phase error under 5 ns: no jitter estimate")
    sigma = math.exp(brentq(excess, low, high, xtol=1e-4)) if excess(low) > 0 else math.exp(low)

    a, b = loop_gains(paths, centre, sigma)
    band = _grid(*band_hz)
    parts = output_psd(band, ring, loop, paths, a, b)
    shares = {name: integrated_rms_s(band, value) for name, value in parts.items()}
    total = integrated_rms_s(band, sum(parts.values()))
    return {"rms_s": total, "sigma_s": sigma, "a": a, "b": b, "shares_s": shares, "frequency_hz": band,
            "psd_s2_per_hz": parts}
