import cmath
import math

import numpy as np
import pytest

from benches.ring_measure import Displacement
from model import ripple, sampled_loop, spur


def edges(tones, ripple_hz=10e6, period=1.25e-9, count=160, pattern=0.0):
    """A displacement at edges every period over two ripple periods: the sum of harmonics
    tones[m - 1] of ripple_hz, and an edge-to-edge pattern that alternates by +-pattern."""
    times = 40e-9 + period * np.arange(count)
    values = sum(np.real(tone * np.exp(2j * np.pi * harmonic * ripple_hz * times))
                 for harmonic, tone in enumerate(tones, start=1))
    values = values + pattern * (-1.0) ** np.arange(count)
    return Displacement(times, values, list(tones))


def gains():
    return sampled_loop.gains_from_damping(1.05, 1.25e6)


def test_ten_mhz_against_fifty_leaves_two_harmonics_to_the_loop():
    assert ripple.harmonics_seen(10e6) == 2
    assert ripple.harmonics_seen(20e6) == 1
    for frequency in (25e6, 30e6, 0.0):
        with pytest.raises(ValueError):
            ripple.harmonics_seen(frequency)


def test_a_ring_alone_is_lifted_by_the_error_transfer():
    # 0.2 %/% of pushing under 5 mV on 1.8 V moves the free ring 8.84 ps at 10 MHz; |1 - H| = 1.179
    a, b = gains()
    assert abs(sampled_loop.error_transfer(a, b, 10e6)) == pytest.approx(1.179, abs=1e-3)
    ring = edges([8.842e-12 * cmath.exp(0.6j)])
    assert ripple.ring_alone_pp_s(ring, a, b, 10e6) == pytest.approx(20.85e-12, abs=0.02e-12)
    # clk_out and fdiv that only follow the ring give the same
    assert ripple.locked_pp_s(ring, ring.tones, a, b, 10e6) == pytest.approx(20.85e-12, abs=0.02e-12)


def test_an_output_delay_that_follows_the_supply_passes_the_loop():
    # clk_out 8 ps later at the tone's peak than a quiet ring, fdiv quiet: clk_out carries it all,
    # and an edge-to-edge pattern of +-0.5 ps passes as it is
    a, b = gains()
    assert ripple.locked_pp_s(edges([8e-12]), [0j], a, b, 10e6) == pytest.approx(16e-12, rel=1e-3)
    assert ripple.locked_pp_s(edges([8e-12], pattern=0.5e-12), [0j], a, b, 10e6) == pytest.approx(17e-12, rel=2e-3)


def test_a_divider_delay_is_written_onto_the_ring_with_the_sign_of_minus_h():
    a, b = gains()
    h = complex(sampled_loop.closed_loop(a, b, 10e6))
    quiet = edges([0j])
    # fdiv alone moved: clk_out in lock moves by -H x_div
    assert ripple.locked_pp_s(quiet, [5e-12], a, b, 10e6) == pytest.approx(2 * 5e-12 * abs(h), rel=1e-3)
    correction = ripple.loop_correction(quiet.times, [5e-12], a, b, 10e6)
    assert correction == pytest.approx(-np.real(h * 5e-12 * np.exp(2j * np.pi * 10e6 * quiet.times)), abs=1e-18)
    # clk_out and fdiv moved alike by the path after the ring: (1 - H) of it, not (1 + H)
    both = ripple.locked_pp_s(edges([5e-12]), [5e-12], a, b, 10e6)
    assert both == pytest.approx(2 * 5e-12 * abs(1 - h), rel=1e-3)
    assert both != pytest.approx(2 * 5e-12 * abs(1 + h), rel=0.05)


def test_fdivs_second_harmonic_goes_through_h_at_twice_the_ripple():
    a, b = gains()
    h2 = complex(sampled_loop.closed_loop(a, b, 20e6))
    quiet = edges([0j, 0j])
    assert ripple.locked_pp_s(quiet, [0j, 3e-12], a, b, 10e6) == pytest.approx(2 * 3e-12 * abs(h2), rel=1e-3)
    with pytest.raises(ValueError):
        ripple.locked_pp_s(quiet, [0j, 0j, 3e-12], a, b, 10e6)


@pytest.mark.parametrize("ripple_hz, tones, a, b", [(0.0, [1e-12], 0.33, 0.0247), (30e6, [1e-12], 0.33, 0.0247),
                                                    (10e6, [], 0.33, 0.0247), (10e6, [1e-12], -0.3, 0.0247),
                                                    (10e6, [1e-12], 3.0, 0.9)])
def test_ripple_refuses_bad_input(ripple_hz, tones, a, b):
    with pytest.raises(ValueError):
        ripple.locked_pp_s(edges([1e-12]), tones, a, b, ripple_hz)


def test_ripple_refuses_a_garbled_displacement():
    a, b = gains()
    garbled = edges([1e-12])
    garbled.values[3] = math.nan
    with pytest.raises(ValueError):
        ripple.locked_pp_s(garbled, [1e-12], a, b, 10e6)


def test_spur_of_a_6_ps_step_at_800_mhz():
    assert spur.spur_dbc(6e-12, 800e6) == pytest.approx(-46.38, abs=0.01)
    assert spur.spur_dbc(-12e-12, 800e6) == pytest.approx(-46.38 + 20 * math.log10(2), abs=0.01)
    assert spur.spur_dbc(0.0, 800e6) == -math.inf


def test_spur_from_net_charge():
    step = spur.advance_per_cycle_s(2.3e-15, 2.6e3)
    assert step == pytest.approx(5.98e-12, abs=0.01e-12)
    assert spur.net_charge_at([-20e-12, 0, 20e-12], [-2e-15, 1e-15, 4e-15], 10e-12) == pytest.approx(2.5e-15)
    with pytest.raises(ValueError):
        spur.net_charge_at([-20e-12, 20e-12], [0, 1e-15], 30e-12)
