"""Deterministic jitter from supply ripple, through the ring's dynamic pushing and the loop's error transfer."""

import math

from model import sampled_loop


def open_loop_peak_s(pushing_pct_per_pct, ripple_pp_v, vdd_v, ripple_hz):
    """Peak edge displacement of the free ring: (df/f) peak integrated over the ripple's period."""
    relative_step = pushing_pct_per_pct * (ripple_pp_v / 2) / vdd_v
    return relative_step / (2 * math.pi * ripple_hz)


def ripple_jitter_pp_s(pushing_pct_per_pct, ripple_pp_v, vdd_v, ripple_hz, a, b,
                       reference_hz=sampled_loop.REFERENCE_HZ):
    """Peak-to-peak edge displacement in lock: the free ring's through |1 - H| at the ripple frequency."""
    if pushing_pct_per_pct < 0 or ripple_pp_v <= 0 or vdd_v <= 0 or ripple_hz <= 0:
        raise ValueError("pushing must be a magnitude and the ripple positive")
    sampled_loop.check_gains(a, b)
    # Past fref/2 the sampled transfer aliases; a 10 MHz tone against a 50 MHz reference is well inside.
    if ripple_hz >= reference_hz / 2:
        raise ValueError("the ripple must lie below half the reference frequency")
    error = abs(sampled_loop.error_transfer(a, b, ripple_hz, reference_hz))
    return 2 * open_loop_peak_s(pushing_pct_per_pct, ripple_pp_v, vdd_v, ripple_hz) * error
