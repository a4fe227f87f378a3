import numpy as np
import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches.waveform import MeasureError

WIDTHS = np.array([-15e-9, -1e-9, -0.25e-9, 0.25e-9, 1e-9, 15e-9])


def curves(a_up=0.29, a_down=0.21, prop_a=100e-6, int_a=12e-6):
    advance = np.where(WIDTHS > 0, a_up, a_down) * WIDTHS
    # long pulses saturate; the small-signal figures must not see them
    advance[0], advance[-1] = -1e-9, 1e-9
    return {"widths_s": WIDTHS, "advance_s": advance, "prop_charge_c": prop_a * WIDTHS, "int_charge_c": int_a * WIDTHS}


def test_small_signal_figures_from_short_pulses():
    setting = blocks.Setting(16, 1, 0.9, 10, 800e6, 2e9)
    gains = bench.small_signal(curves(), setting, 40e-12)
    assert gains["a_up"] == pytest.approx(0.29) and gains["a_down"] == pytest.approx(0.21)
    assert gains["a"] == pytest.approx(0.25)
    assert gains["up_per_c"] == pytest.approx(0.29 / 100e-6)
    assert gains["down_per_c"] == pytest.approx(0.21 / 100e-6)
    assert gains["b"] == pytest.approx(2e9 * 12e-6 / (40e-12 * 800e6 * 50e6))


def test_small_signal_sides_follow_the_curve_in_either_order():
    setting = blocks.Setting(16, 1, 0.9, 10, 800e6, 2e9)
    swapped = bench.small_signal(curves(a_up=0.21, a_down=0.29), setting, 40e-12)
    assert swapped["a_up"] == pytest.approx(0.21) and swapped["a_down"] == pytest.approx(0.29)


def test_a_curve_with_no_short_pulse_is_refused():
    with pytest.raises(MeasureError):
        bench.side_slope(np.array([-15e-9, 15e-9]), np.array([-1e-9, 1e-9]), 1)


def test_charge_curve_holds_its_outer_slope():
    offsets = np.linspace(-200e-12, 200e-12, 41)
    curve = bench.charge_curve(offsets, 20e-6 * offsets)
    assert curve(400e-12) == pytest.approx(20e-6 * 400e-12)
    assert curve(-300e-12) == pytest.approx(-20e-6 * 300e-12)
