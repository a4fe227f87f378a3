"""Deterministic jitter from supply ripple: the edge displacements of the free-running ring, clk_out
and fdiv under the ripple, through the sampled loop.

The loop compares fdiv with the reference and moves the ring, and with it every edge after it, by
-H times what it sees at fdiv. At each harmonic of the ripple, clk_out in lock is

    x_lock = x_out - H x_div = (1 - H) x_ring + (x_out - x_ring) - H (x_div - x_ring),

with x_ring, x_out and x_div the open-loop displacements of the ring, clk_out and fdiv. The first
term is the ring's own pushing, the second the output buffer's and switch's delay following the
supply, and the third the divider path's, which the loop writes onto the ring. fdiv samples the
displacement once a reference cycle, so the loop sees the harmonics below half the reference
frequency; clk_out keeps all of its own displacement, harmonics and edge-to-edge pattern alike.
"""

import numpy as np

from model import sampled_loop


def harmonics_seen(ripple_hz, reference_hz=sampled_loop.REFERENCE_HZ):
    """How many harmonics of the ripple lie below half the reference frequency, where the sampled
    transfer holds (two for 10 MHz against 50 MHz)."""
    if ripple_hz <= 0:
        raise ValueError("the ripple's frequency must be positive")
    count = int(np.ceil(reference_hz / (2 * ripple_hz))) - 1
    if count < 1:
        raise ValueError("the ripple must lie below half the reference frequency")
    return count


def loop_correction(times, divider_tones, a, b, ripple_hz, reference_hz=sampled_loop.REFERENCE_HZ):
    """The loop's move of every edge at `times`: -Re(H(m f) X_m exp(j 2 pi m f t)), summed over the
    harmonics m of fdiv's displacement, divider_tones[m - 1] = X_m."""
    sampled_loop.check_gains(a, b)
    if not divider_tones or len(divider_tones) > harmonics_seen(ripple_hz, reference_hz):
        raise ValueError("fdiv's harmonics must be given, and only those below half the reference frequency")
    times = np.asarray(times, dtype=float)
    correction = np.zeros_like(times)
    for harmonic, tone in enumerate(divider_tones, start=1):
        frequency = harmonic * ripple_hz
        transfer = complex(sampled_loop.closed_loop(a, b, frequency, reference_hz))
        correction -= np.real(transfer * complex(tone) * np.exp(2j * np.pi * frequency * times))
    return correction


def locked_pp_s(output, divider_tones, a, b, ripple_hz, reference_hz=sampled_loop.REFERENCE_HZ):
    """Peak-to-peak displacement of an output's edges in lock: its open-loop displacement
    (output.times, output.values) moved by the loop's correction."""
    values = np.asarray(output.values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("an output's displacement needs two finite values or more")
    return float(np.ptp(values + loop_correction(output.times, divider_tones, a, b, ripple_hz, reference_hz)))


def ring_alone_pp_s(ring, a, b, ripple_hz, reference_hz=sampled_loop.REFERENCE_HZ):
    """Peak-to-peak displacement of the ring's own edges in lock, were fdiv the ring delayed by a
    constant: the ring's pushing alone, through 1 - H."""
    return locked_pp_s(ring, ring.tones[:harmonics_seen(ripple_hz, reference_hz)], a, b, ripple_hz, reference_hz)
