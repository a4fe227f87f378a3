"""Closed-loop response of the sampled loop H(z) = (a(z - 1) + b z) / ((z - 1)^2 + a(z - 1) + b z)."""

import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 50e6


def z_at(frequency_hz, reference_hz=REFERENCE_HZ):
    return np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / reference_hz)


def open_loop(a, b, frequency_hz, reference_hz=REFERENCE_HZ):
    """G(z) = (a(z - 1) + b z) / (z - 1)^2: proportional step and integral ramp, both landing a cycle later."""
    z = z_at(frequency_hz, reference_hz)
    return (a * (z - 1) + b * z) / (z - 1) ** 2


def closed_loop(a, b, frequency_hz, reference_hz=REFERENCE_HZ):
    """H(z), from reference timing to feedback (and output) timing."""
    z = z_at(frequency_hz, reference_hz)
    return (a * (z - 1) + b * z) / ((z - 1) ** 2 + a * (z - 1) + b * z)


def error_transfer(a, b, frequency_hz, reference_hz=REFERENCE_HZ):
    """1 - H(z), from the oscillator's own timing to the output."""
    return 1 - closed_loop(a, b, frequency_hz, reference_hz)


def check_gains(a, b):
    if not (np.isfinite(a) and np.isfinite(b)) or a <= 0 or b <= 0:
        raise ValueError(f"loop gains must be positive numbers: a = {a}, b = {b}")
    poles = np.roots([1, a + b - 2, 1 - a])
    if np.max(np.abs(poles)) >= 1:
        raise ValueError(f"the sampled loop is unstable: a = {a}, b = {b}")


def _grid(reference_hz):
    return np.linspace(reference_hz * 1e-5, reference_hz / 2, 20001)


def peaking_db(a, b, reference_hz=REFERENCE_HZ):
    """Largest gain of |H| over the first Nyquist zone, in dB (0 when it never rises above 1)."""
    check_gains(a, b)
    grid = _grid(reference_hz)
    magnitude = np.abs(closed_loop(a, b, grid, reference_hz))
    peak = int(np.argmax(magnitude))
    if 0 < peak < grid.size - 1:
        span = (grid[peak - 1], grid[peak + 1])
        finer = np.linspace(*span, 401)
        magnitude = np.abs(closed_loop(a, b, finer, reference_hz))
    return max(0.0, float(20 * np.log10(np.max(magnitude))))


def bandwidth_hz(a, b, reference_hz=REFERENCE_HZ):
    """Lowest frequency at which |H| falls through 1/sqrt(2)."""
    check_gains(a, b)
    grid = _grid(reference_hz)
    excess = np.abs(closed_loop(a, b, grid, reference_hz)) - np.sqrt(0.5)
    below = np.nonzero(excess < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no -3 dB point below fref/2 for a = {a}, b = {b}")
    upper = below[0]

    def excess_at(frequency):
        return abs(closed_loop(a, b, frequency, reference_hz)) - np.sqrt(0.5)

    return float(brentq(excess_at, grid[upper - 1], grid[upper], xtol=1.0))


def gains_from_damping(damping, natural_hz, reference_hz=REFERENCE_HZ):
    """a = 2 zeta wn Tref and b = (wn Tref)^2."""
    wn_tref = 2 * np.pi * natural_hz / reference_hz
    return 2 * damping * wn_tref, wn_tref ** 2


def damping(a, b):
    return a / (2 * np.sqrt(b))


def natural_hz(b, reference_hz=REFERENCE_HZ):
    return np.sqrt(b) * reference_hz / (2 * np.pi)


def tolerance_sweep(a, b, a_spread=0.15, wn_spread=0.05, points=5, reference_hz=REFERENCE_HZ):
    """Bandwidth and peaking over a within +-a_spread and wn within +-wn_spread (b as wn squared).

    Returns (lowest bandwidth, highest bandwidth, highest peaking), each with the (a, b) that gave it.
    """
    lowest = highest = peak = None
    for a_scale in np.linspace(1 - a_spread, 1 + a_spread, points):
        for wn_scale in np.linspace(1 - wn_spread, 1 + wn_spread, points):
            corner = (a * a_scale, b * wn_scale ** 2)
            width = bandwidth_hz(*corner, reference_hz)
            gain = peaking_db(*corner, reference_hz)
            if lowest is None or width < lowest[0]:
                lowest = (width, corner)
            if highest is None or width > highest[0]:
                highest = (width, corner)
            if peak is None or gain > peak[0]:
                peak = (gain, corner)
    return lowest, highest, peak
