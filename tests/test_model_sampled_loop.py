import pytest

from model import loop_gains
from model import sampled_loop as loop


def test_damping_one_at_fref_over_40():
    assert loop.bandwidth_hz(0.314, 0.0247) / 1e6 == pytest.approx(3.86, abs=0.01)
    assert loop.peaking_db(0.314, 0.0247) == pytest.approx(1.34, abs=0.01)


@pytest.mark.parametrize("damping, bandwidth_mhz, peaking_db", [(0.8, 3.24, 1.86), (1.3, 5.02, 0.90)])
def test_damping_span(damping, bandwidth_mhz, peaking_db):
    a, b = loop.gains_from_damping(damping, 1.25e6)
    assert loop.bandwidth_hz(a, b) / 1e6 == pytest.approx(bandwidth_mhz, abs=0.01)
    assert loop.peaking_db(a, b) == pytest.approx(peaking_db, abs=0.01)


def test_gains_and_damping_invert():
    a, b = loop.gains_from_damping(1.05, 1.25e6)
    assert a == pytest.approx(0.3299, abs=1e-4) and b == pytest.approx(0.02467, abs=1e-5)
    assert loop.damping(a, b) == pytest.approx(1.05)
    assert loop.natural_hz(b) == pytest.approx(1.25e6)


def test_more_proportional_gain_widens_and_flattens():
    assert loop.bandwidth_hz(0.35, 0.0247) > loop.bandwidth_hz(0.30, 0.0247)
    assert loop.peaking_db(0.35, 0.0247) < loop.peaking_db(0.30, 0.0247)


def test_tolerance_sweep_stays_inside_the_rows():
    a, b = loop.gains_from_damping(1.05, 1.25e6)
    lowest, highest, peak = loop.tolerance_sweep(a, b)
    assert 2e6 <= lowest[0] and highest[0] <= 5e6
    assert peak[0] <= 2.0
    # the worst corner is low a with high wn, at 1.71 dB, above the 1.45 dB budget
    assert peak[0] == pytest.approx(1.71, abs=0.01)
    assert peak[1][0] < a and peak[1][1] > b


@pytest.mark.parametrize("a, b", [(0, 0.0247), (0.3, -0.01), (float("nan"), 0.0247), (2.5, 0.0247)])
def test_bad_gains_are_refused(a, b):
    with pytest.raises(ValueError):
        loop.bandwidth_hz(a, b)


def test_gains_from_block_measurements():
    # 2.6 ps/fC of advance at 115 uA of proportional pump
    assert loop_gains.proportional_gain(2.6e-12 / 1e-15, 115e-6) == pytest.approx(0.299, abs=1e-3)
    # 26.35 uA into 40 pF, 1.5 GHz/V, 800 MHz out of 50 MHz
    b = loop_gains.integral_gain(26.35e-6, 1.5e9, 40e-12, 800e6)
    assert b == pytest.approx(0.0247, abs=1e-4)
    assert loop_gains.integral_gain(26.35e-6, 1.5e9, 80e-12, 800e6) == pytest.approx(b / 2)


def test_advance_per_charge_is_the_slope():
    charges = [-100e-15, 50e-15, 100e-15]
    assert loop_gains.advance_per_charge([-250e-12, 125e-12, 250e-12], charges) == pytest.approx(2.5e3)
    with pytest.raises(ValueError):
        loop_gains.advance_per_charge([1e-12], [0.0])
