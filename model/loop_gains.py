"""Loop gains a and b of the sampled loop from block measurements."""

import numpy as np

REFERENCE_HZ = 50e6


def proportional_gain(advance_s_per_c, pump_current_a):
    """a: feedback-edge advance per second of phase error, from one side of the proportional pump.

    A phase error e gives a pulse of charge I_prop e into prop, which advances the edge by
    (advance per coulomb) I_prop e.
    """
    return advance_s_per_c * pump_current_a


def integral_gain(pump_current_a, kvctrl_hz_per_v, c1_f, output_hz, reference_hz=REFERENCE_HZ):
    """b = (wn Tref)^2: edge movement per cycle, per second of phase error, after one integral pulse.

    A phase error e puts I_int e on C1, VDD - vctrl moves by I_int e / C1, the ring by
    K_vctrl I_int e / C1, and every following feedback period shortens by Tref df / f.
    """
    swing_step_v_per_s = pump_current_a / c1_f
    frequency_step_hz_per_s = kvctrl_hz_per_v * swing_step_v_per_s
    return frequency_step_hz_per_s / output_hz / reference_hz


def pump_current(trim_code, unit_current_a):
    """Integral pump current at a trim code, from the current of one unit slice."""
    return trim_code * unit_current_a


def effective_capacitance_f(tail_current_a, frequency_hz, swing_v):
    """Ceff of the ring, f = I_tail / (Ceff (VDD - vctrl))."""
    return tail_current_a / (frequency_hz * swing_v)


def advance_per_charge(advances_s, charges_c):
    """Least-squares slope through zero of advance against charge, in s/C."""
    advances_s = np.asarray(advances_s, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    if advances_s.shape != charges_c.shape or advances_s.size == 0 or not np.any(charges_c):
        raise ValueError("advance per charge needs matching, non-zero charges")
    return float(np.dot(advances_s, charges_c) / np.dot(charges_c, charges_c))
