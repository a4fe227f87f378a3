import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from cocotb.types import LogicArray

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from analog import HELD_DOWN_CUT, HELD_DOWN_RATIO, Analog, Drift, Ring, integral_gain, keepable_bands  # noqa: E402
from model.sweep_tables import table  # noqa: E402
from model.trim_table import MIDDLES_TT, TARGET_B, ideal_code, trim_code  # noqa: E402

# every band 100 MHz at the middle, 50 MHz either way; band 0 runs twice as fast
EVEN = [(50.0, 100.0, 150.0) for _ in range(8)]
FAST_BAND_0 = [(100.0, 200.0, 260.0)] + EVEN[1:]


def test_piecewise_linear_between_the_table_points():
    ring = Ring.from_tuning("test", FAST_BAND_0, 1.8)
    assert ring.frequency(0, 0.7) == pytest.approx(100e6)
    assert ring.frequency(0, 0.825) == pytest.approx(150e6)
    assert ring.frequency(0, 1.025) == pytest.approx(230e6)
    assert ring.frequency(1, 1.1) == pytest.approx(150e6)


def test_clamped_at_the_window_ends():
    ring = Ring.from_tuning("test", FAST_BAND_0, 1.8)
    assert ring.frequency(0, 0.5) == pytest.approx(100e6)
    assert ring.frequency(0, 1.4) == pytest.approx(260e6)
    assert ring.swing_for(0, 50e6) == pytest.approx(0.7)
    assert ring.swing_for(0, 400e6) == pytest.approx(1.1)
    assert ring.swing_for(0, 230e6) == pytest.approx(1.025)


@pytest.mark.parametrize("vdd, held", [(1.8, 200e6), (1.71, 200e6 - 100e6 * 0.0475 / 0.25)])
def test_held_at_the_hold_tap_of_its_own_supply(vdd, held):
    # 1.71 V holds VDD - vctrl at 0.9025 V, 47.5 mV under the middle
    ring = Ring.from_tuning("test", FAST_BAND_0, vdd)
    assert ring.held(0) == pytest.approx(held)
    assert ring.count(0, 8) == pytest.approx(32 * held / 400e6)


def test_scaled_ring_reaches_its_span_either_way():
    ring = Ring.scaled("test", 800e6, 0.2)
    assert ring.held(1) == pytest.approx(800e6)
    assert ring.frequency(1, 0.7) == pytest.approx(640e6)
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


def test_keepable_bands_follow_the_whole_count_search():
    # N = 8 aims at 400 MHz, 12.5 MHz an edge over 32 cycles. Band 4 reads 300 MHz (12 of 16, slow),
    # band 2 450 MHz (18, fast), band 3 437.5 MHz (35) and then band 4 (24): band 3 alone.
    rows = [(400.0 * k, 500.0 * k, 600.0 * k) for k in (1.4, 1.2, 0.9, 0.875, 0.6, 0.5, 0.4, 0.3)]
    assert keepable_bands(Ring.from_tuning("test", rows, 1.8), 8) == [3]
    # band 4 at 356.25 MHz counts 28.5: 28 ties with band 3's 36 at 4 off, 29 wins
    tied = rows[:3] + [(360.0, 450.0, 540.0), (285.0, 356.25, 427.5)] + rows[5:]
    assert keepable_bands(Ring.from_tuning("test", tied, 1.8), 8) == [3, 4]


def test_ss_cold_end_of_the_drift_keeps_either_band_at_n8():
    # ss, 1.71 V, -40 C: band 0 reads 37 or 38 and band 1 28 or 29, and the search can keep either
    ring = Ring.from_tuning("ss_cold", *table("ss", -40, 1.71))
    assert keepable_bands(ring, 8) == [0, 1]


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


# the ring with the reference stopped

def stopped_reference(band, hold, last_band=1, swing=1.1):
    lines = SimpleNamespace(band=SimpleNamespace(value=LogicArray(band)), hold=SimpleNamespace(value=LogicArray(hold)))
    analog = Analog(lines, Ring.from_tuning("test", FAST_BAND_0, 1.8))
    analog.outputs["band"] = last_band
    analog.swing = swing
    analog.without_reference()
    # N = 16 from the reset value of load
    return 16e12 / analog.period


@pytest.mark.parametrize("band, last_band, held", [("000", 1, 200e6), ("001", 0, 100e6)])
def test_stopped_reference_runs_the_band_on_the_lines_at_the_hold_level(band, last_band, held):
    assert stopped_reference(band, "1", last_band) == pytest.approx(held)


def test_stopped_reference_without_hold_keeps_the_swing():
    # band 0 at the window's fast end
    assert stopped_reference("000", "0") == pytest.approx(260e6)


@pytest.mark.parametrize("band", ["0X1", "ZZZ"])
def test_stopped_reference_with_an_unknown_band_keeps_the_last(band):
    assert stopped_reference(band, "1", last_band=0) == pytest.approx(200e6)


def test_held_down_follows_the_transistor_loop():
    # ss_cold, N = 16, from 798 MHz: fdiv edges 8, 16 and 24 at 314, 764 and 1377 ns, 163 MHz after 26
    ring_hz = 798e6 * HELD_DOWN_CUT * HELD_DOWN_RATIO ** np.arange(26)
    edges = np.cumsum(16 / ring_hz)
    assert edges[[7, 15, 23]] == pytest.approx([314e-9, 764e-9, 1377e-9], rel=0.02)
    assert ring_hz[-1] == pytest.approx(163e6, rel=0.03)
