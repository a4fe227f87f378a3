import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from analog import HELD_DOWN_CUT, HELD_DOWN_RATIO, Drift, Ring, integral_gain, nearest_bands  # noqa: E402
from model.trim_table import MIDDLES_TT, TARGET_B, ideal_code, trim_code  # noqa: E402

# every band 100 MHz at the middle, 50 MHz either way; band 0 runs twice as fast
EVEN = [(50.0, 100.0, 150.0) for _ in range(8)]
FAST_BAND_0 = [(100.0, 200.0, 260.0)] + EVEN[1:]


def test_piecewise_linear_between_the_table_points():
    ring = Ring.from_tuning("test", FAST_BAND_0, 1.8)
    assert ring.frequency(0, 0.8) == pytest.approx(100e6)
    assert ring.frequency(0, 0.875) == pytest.approx(150e6)
    assert ring.frequency(0, 1.025) == pytest.approx(230e6)
    assert ring.frequency(1, 1.1) == pytest.approx(150e6)


def test_clamped_at_the_window_ends():
    ring = Ring.from_tuning("test", FAST_BAND_0, 1.8)
    assert ring.frequency(0, 0.5) == pytest.approx(100e6)
    assert ring.frequency(0, 1.4) == pytest.approx(260e6)
    assert ring.swing_for(0, 50e6) == pytest.approx(0.8)
    assert ring.swing_for(0, 400e6) == pytest.approx(1.1)
    assert ring.swing_for(0, 230e6) == pytest.approx(1.025)


@pytest.mark.parametrize("vdd, held", [(1.8, 200e6), (1.71, 200e6 - 100e6 * 0.0475 / 0.15)])
def test_held_at_the_hold_tap_of_its_own_supply(vdd, held):
    # 1.71 V holds VDD - vctrl at 0.9025 V, 47.5 mV under the middle
    ring = Ring.from_tuning("test", FAST_BAND_0, vdd)
    assert ring.held(0) == pytest.approx(held)
    assert ring.count(0, 8) == pytest.approx(32 * held / 400e6)


def test_scaled_ring_reaches_its_span_either_way():
    ring = Ring.scaled("test", 800e6, 0.2)
    assert ring.held(1) == pytest.approx(800e6)
    assert ring.frequency(1, 0.8) == pytest.approx(640e6)
    assert ring.frequency(1, 1.1) == pytest.approx(960e6)


def test_drift_moves_linearly_and_stops_at_the_end():
    cold = Ring.from_tuning("cold", EVEN, 1.8)
    hot = Ring.from_tuning("hot", [(2 * low, 2 * middle, 2 * high) for low, middle, high in EVEN], 1.8)
    drift = Drift("drift", cold, hot, start_ps=1000, duration_ps=4000)
    assert drift.held(3, 0) == pytest.approx(100e6)
    assert drift.held(3, 2000) == pytest.approx(125e6)
    assert drift.held(3, 5000) == pytest.approx(200e6)
    assert drift.held(3, 9000) == pytest.approx(200e6)
    reverse = Drift("reverse", hot, cold, start_ps=0, duration_ps=4000)
    assert reverse.held(3, 1000) == pytest.approx(175e6)


def test_drift_refuses_two_supplies_or_no_time():
    cold = Ring.from_tuning("cold", EVEN, 1.8)
    with pytest.raises(ValueError):
        Drift("drift", cold, Ring.from_tuning("hot", EVEN, 1.71), 0, 1000)
    with pytest.raises(ValueError):
        Drift("drift", cold, cold, 0, 0)


def test_nearest_bands_within_one_count_of_the_kept_band():
    # N = 8 aims at 400 MHz: band 0 counts 16, band 1 32 * 390 / 400 = 31.2, band 2 30.4
    rows = [(100.0, 200.0, 300.0), (195.0, 390.0, 585.0), (190.0, 380.0, 570.0)] + EVEN[3:]
    assert nearest_bands(Ring.from_tuning("test", rows, 1.8), 8) == (pytest.approx(0.8), [1, 2])
    swapped = [rows[0], rows[2], rows[1]] + rows[3:]
    assert nearest_bands(Ring.from_tuning("test", swapped, 1.8), 8) == (pytest.approx(0.8), [1, 2])
    apart = [rows[0], rows[1], (150.0, 300.0, 450.0)] + rows[3:]
    assert nearest_bands(Ring.from_tuning("test", apart, 1.8), 8)[1] == [1]


@pytest.mark.parametrize("divide, band", [(16, 1), (8, 7), (12, 3)])
def test_integral_gain_follows_the_trim_table(divide, band):
    code = trim_code(divide, band)
    assert integral_gain(code, divide, band) == pytest.approx(TARGET_B * code / ideal_code(divide, MIDDLES_TT[band]))
    assert integral_gain(code, divide, band) == pytest.approx(TARGET_B, rel=0.25)
    assert integral_gain(2 * code, divide, band) == pytest.approx(2 * integral_gain(code, divide, band))


@pytest.mark.parametrize("rows", [
    EVEN[:7],
    EVEN + [EVEN[0]],
    [(100.0, 100.0)] + EVEN[1:],
    [(150.0, 100.0, 50.0)] + EVEN[1:],
    [(0.0, 100.0, 150.0)] + EVEN[1:],
])
def test_short_or_falling_tables_are_refused(rows):
    with pytest.raises(ValueError):
        Ring.from_tuning("test", rows, 1.8)


def test_a_ring_without_a_supply_is_refused():
    with pytest.raises(ValueError):
        Ring.from_tuning("test", EVEN, 0.0)


def test_held_down_follows_the_transistor_loop():
    # ss_cold, N = 16, from 798 MHz: fdiv edges 8, 16 and 24 at 314, 764 and 1377 ns, 163 MHz after 26
    ring_hz = 798e6 * HELD_DOWN_CUT * HELD_DOWN_RATIO ** np.arange(26)
    edges = np.cumsum(16 / ring_hz)
    assert edges[[7, 15, 23]] == pytest.approx([314e-9, 764e-9, 1377e-9], rel=0.02)
    assert ring_hz[-1] == pytest.approx(163e6, rel=0.03)
