"""Reference spur from the proportional pump's net charge per cycle in lock (narrowband FM)."""

import math

import numpy as np


def advance_per_cycle_s(net_charge_c, advance_s_per_c):
    """Edge advance that the net charge into prop gives each cycle; the integral path takes it back."""
    return net_charge_c * advance_s_per_c


def spur_dbc(advance_s, output_hz):
    """Each sideband of the sawtooth phase that a per-cycle step of advance_s makes.

    The phase at the output steps by 2 pi f_out advance each cycle and ramps back, a sawtooth whose
    fundamental has amplitude beta = 2 f_out advance, and a sideband of beta / 2.
    """
    if output_hz <= 0:
        raise ValueError("the output frequency must be positive")
    beta = 2 * output_hz * abs(advance_s)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def net_charge_at(offsets_s, charges_c, offset_s):
    """Charge of a per-cycle curve at one offset, by linear interpolation inside the sweep."""
    offsets_s = np.asarray(offsets_s, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    if not offsets_s[0] <= offset_s <= offsets_s[-1]:
        raise ValueError("the offset lies outside the swept curve")
    return float(np.interp(offset_s, offsets_s, charges_c))
