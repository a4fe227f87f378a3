import math

import pytest

from model import ripple, sampled_loop, spur


def test_ripple_open_loop_arithmetic():
    # 0.2 x 5 mV / 1.8 V = 5.56e-4 peak, over 2 pi 10 MHz: 8.84 ps peak, 17.7 ps peak to peak
    assert 2 * ripple.open_loop_peak_s(0.2, 10e-3, 1.8, 10e6) == pytest.approx(17.68e-12, abs=0.01e-12)


def test_ripple_in_the_sampled_loop_is_lifted_by_the_error_transfer():
    a, b = sampled_loop.gains_from_damping(1.05, 1.25e6)
    assert abs(sampled_loop.error_transfer(a, b, 10e6)) == pytest.approx(1.179, abs=1e-3)
    assert ripple.ripple_jitter_pp_s(0.2, 10e-3, 1.8, 10e6, a, b) == pytest.approx(20.85e-12, abs=0.01e-12)
    assert ripple.ripple_jitter_pp_s(0.1, 10e-3, 1.8, 10e6, a, b) == pytest.approx(10.42e-12, abs=0.01e-12)


@pytest.mark.parametrize("pushing, ripple_pp, ripple_hz", [(-0.1, 10e-3, 10e6), (0.2, 0.0, 10e6), (0.2, 10e-3, 30e6)])
def test_ripple_refuses_bad_input(pushing, ripple_pp, ripple_hz):
    with pytest.raises(ValueError):
        ripple.ripple_jitter_pp_s(pushing, ripple_pp, 1.8, ripple_hz, 0.33, 0.0247)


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
