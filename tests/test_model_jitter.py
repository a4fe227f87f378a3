import math

import numpy as np
import pytest

from model import jitter
from model.cycle_model import PulseCurve

FREQUENCIES = np.logspace(3, 9, 19)
PHASES = np.linspace(0, 1, 24, endpoint=False)
BIAS_PHASES = np.linspace(0, 1, 8, endpoint=False)


def ring(isf, white=1.7e-23, corner_hz=1e5):
    table = np.array([[white * (1 + corner_hz / f) for f in FREQUENCIES] for _ in BIAS_PHASES])
    return jitter.RingNoise(PHASES, isf, BIAS_PHASES, FREQUENCIES, table)


def others():
    size = FREQUENCIES.size
    return jitter.LoopNoise(FREQUENCIES, np.full(size, 1e-16), np.full(size, 1e-23), np.full(size, 1e-24), 0.01)


def charge_curve(slope, dead_s=0.0):
    widths = np.linspace(-200e-12, 200e-12, 41)
    values = np.sign(widths) * np.maximum(np.abs(widths) - dead_s, 0) * slope
    return PulseCurve(widths, values, slope, slope)


def paths(dead_s=0.0):
    return jitter.LoopPaths(800e6, 1.5e9, 40e-12, 2.6e3, charge_curve(40e-6, dead_s), charge_curve(115e-6, dead_s))


def test_white_noise_through_a_sine_isf_folds_half_its_square():
    rate = jitter.ring_rate_psd(ring(5e3 * np.sin(2 * np.pi * PHASES), corner_hz=0.0), np.array([1e6]))
    assert rate[0] == pytest.approx(8 * 0.5 * 5e3 ** 2 * 1.7e-23, rel=1e-3)


def test_only_the_isf_average_carries_flicker_up():
    no_dc = jitter.ring_rate_psd(ring(5e3 * np.sin(2 * np.pi * PHASES)), np.array([1e3, 1e6]))
    with_dc = jitter.ring_rate_psd(ring(5e3 * np.sin(2 * np.pi * PHASES) + 1e3), np.array([1e3, 1e6]))
    assert no_dc[0] == pytest.approx(no_dc[1], rel=1e-3)
    assert with_dc[0] - no_dc[0] == pytest.approx(8 * 1e6 * 1.7e-23 * (1 + 100), rel=0.02)


def test_integral_pump_noise_falls_as_the_fourth_power():
    psd = jitter.open_loop_psd(np.array([1e5, 1e6]), ring(np.zeros(PHASES.size)), others(), paths())
    assert psd["int_pump"][0] / psd["int_pump"][1] == pytest.approx(1e4, rel=1e-3)
    assert psd["bias"][0] / psd["bias"][1] == pytest.approx(100, rel=1e-3)
    expected = (1.5e9 / 800e6) ** 2 * 1e-16 / (2 * math.pi * 1e6) ** 2
    assert psd["bias"][1] == pytest.approx(expected, rel=1e-3)


def test_loop_gains_from_the_curves():
    a, b = jitter.loop_gains(paths(), 0.0, 5e-12)
    assert a == pytest.approx(2.6e3 * 115e-6, rel=1e-3)
    assert b == pytest.approx(1.5e9 * 40e-6 / (40e-12 * 800e6 * 50e6), rel=1e-3)


def test_a_dead_zone_raises_the_jitter():
    isf = 5e3 * np.sin(2 * np.pi * PHASES) + 300
    clean = jitter.random_jitter(ring(isf), others(), paths())
    dead = jitter.random_jitter(ring(isf), others(), paths(dead_s=50e-12))
    assert clean["rms_s"] == pytest.approx(6.17e-12, abs=0.05e-12)
    assert dead["rms_s"] > 3 * clean["rms_s"]
    assert dead["a"] < 0.2 * clean["a"]


def test_operating_point_sits_mid_dead_zone():
    shifted = PulseCurve([-200e-12, -40e-12, 20e-12, 200e-12], [-10e-15, 0, 0, 10e-15], 40e-6, 40e-6)
    assert jitter.operating_point(shifted) == pytest.approx(-10e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        jitter.operating_point(PulseCurve([-200e-12, 200e-12], [1e-15, 2e-15], 0, 0))


def test_garbled_noise_is_refused():
    bad = jitter.RingNoise(PHASES, np.ones(PHASES.size), BIAS_PHASES, FREQUENCIES, -np.ones((8, FREQUENCIES.size)))
    with pytest.raises(ValueError):
        jitter.ring_rate_psd(bad, np.array([1e6]))
    short = jitter.RingNoise(PHASES, np.ones(PHASES.size), BIAS_PHASES, FREQUENCIES, np.ones((3, 2)))
    with pytest.raises(ValueError):
        jitter.ring_rate_psd(short, np.array([1e6]))
