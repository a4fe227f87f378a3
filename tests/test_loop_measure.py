from pathlib import Path

import numpy as np
import pytest

from benches import loop
from benches import loop_measure as measure
from benches import simulation as sim
from model.kept_band import corner_supplies, likeliest_setting
from model.ring_tables import TABLES
from model.trim_table import trim_code

REFERENCE_PERIOD = 20e-9
OMEGA_N = 2 * np.pi * 1.25e6


def second_order(times, step):
    """Phase error of a type-2 loop with damping 1 after a phase step."""
    x = OMEGA_N * times
    return step * (1 - x) * np.exp(-x)


# crossings

def test_crossings_of_a_sine_land_on_the_zero_phase():
    time = np.linspace(0.1e-9, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert np.allclose(rising[:3], [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(falling[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


@pytest.mark.parametrize("time, value", [
    ([0, 1], [0, 1]),
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, float("nan"), 0, 1]),
    ([0, 1, 2], [0, 1]),
])
def test_crossings_refuse_garbled_waveforms(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


# phase errors and lock

def edges(count, offset=0.0, period=REFERENCE_PERIOD, start=1e-9):
    return start + np.arange(count) * period + offset


def test_phase_error_sign_follows_the_feedback():
    reference = edges(30)
    _, late = measure.phase_errors(reference, edges(30, 40e-12))
    _, early = measure.phase_errors(reference, edges(30, -40e-12))
    assert np.allclose(late, 40e-12) and np.allclose(early, -40e-12)


def output_edges(frequency, stop):
    return np.arange(0, stop, 1 / frequency)


def test_a_loop_inside_every_window_is_locked():
    reference = edges(60)
    result = measure.lock(reference, edges(60, 60e-12), output_edges(800e6, 1.3e-6), 800e6)
    assert result["locked"] == 1
    assert result["static_phase_error_s"] == pytest.approx(60e-12, abs=1e-15)


def test_one_cycle_out_of_the_window_breaks_lock():
    reference = edges(60)
    feedback = edges(60, 20e-12)
    feedback[50] += 200e-12
    assert measure.lock(reference, feedback, output_edges(800e6, 1.3e-6), 800e6)["locked"] == 0


def test_a_frequency_off_by_a_tenth_percent_breaks_lock():
    reference = edges(60)
    result = measure.lock(reference, edges(60), output_edges(800e6 * 1.001, 1.3e-6), 800e6)
    assert result["locked"] == 0
    assert result["frequency_error"] == pytest.approx(1e-3, rel=0.05)


def test_a_missing_feedback_edge_breaks_lock():
    reference = edges(60)
    feedback = np.delete(edges(60), 45)
    assert measure.lock(reference, feedback, output_edges(800e6, 1.3e-6), 800e6)["locked"] == 0


def test_lock_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock(edges(10), edges(10), output_edges(800e6, 0.3e-6), 800e6)


# step response, measured about the run's own final value

def test_settling_of_a_damping_one_loop_is_527_ns():
    # long enough that the mean of the last 25 cycles is the true final value
    times = np.arange(0, 2.4e-6, REFERENCE_PERIOD)
    result = measure.step_response(times, second_order(times, 2e-9), 2e-9)
    assert result["settling_s"] == pytest.approx(527e-9, abs=REFERENCE_PERIOD)
    assert result["overshoot_pct"] == pytest.approx(100 * np.exp(-2), abs=0.5)


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_a_static_offset_leaves_settling_where_it_was(offset):
    times = np.arange(0, 2.4e-6, REFERENCE_PERIOD)
    clean = measure.step_response(times, second_order(times, 2e-9), 2e-9)
    shifted = measure.step_response(times, second_order(times, 2e-9) + offset, 2e-9)
    assert shifted["settling_s"] == pytest.approx(clean["settling_s"], abs=1e-12)
    assert shifted["settling_s"] == pytest.approx(527e-9, abs=REFERENCE_PERIOD)
    assert shifted["final_s"] - clean["final_s"] == pytest.approx(offset, abs=1e-15)


def test_overshoot_follows_the_step_sign():
    times = np.arange(0, 2.4e-6, REFERENCE_PERIOD)
    up = measure.step_response(times, second_order(times, 2e-9), 2e-9)
    down = measure.step_response(times, second_order(times, -2e-9), -2e-9)
    assert up["overshoot_pct"] == pytest.approx(down["overshoot_pct"])
    # a monotonic decay has no overshoot, whichever way it is read
    decay = 2e-9 * np.exp(-OMEGA_N * times)
    assert measure.step_response(times, decay, 2e-9)["overshoot_pct"] < 0.01


def test_an_unsettled_response_is_refused():
    times = np.arange(0, 1.2e-6, REFERENCE_PERIOD)
    ringing = 2e-9 * np.cos(OMEGA_N * times)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, ringing, 2e-9)


def test_agreement_is_relative_to_the_transistors():
    assert measure.agreement(110, 100) == pytest.approx(10)
    assert measure.agreement(100, 110) == pytest.approx(100 / 11)
    with pytest.raises(measure.MeasureError):
        measure.agreement(1, 0)


# power

def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -5e-3)
    assert measure.average_power(time, current, 1.8, 10e-9, 90e-9) == pytest.approx(9e-3)


def test_power_with_the_wrong_current_sign_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.full_like(time, 5e-3), 1.8, 10e-9, 90e-9)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.full_like(time, -5e-3), 1.8, 50e-9, 150e-9)


def test_trailing_clear_counts_the_quiet_end():
    assert measure.trailing_clear([1, 1, 0, 0, 0]) == 3
    assert measure.trailing_clear([0, 0, 1, 0]) == 1
    assert measure.trailing_clear([0, 0, 0]) == 3
    assert measure.trailing_clear([0, 1]) == 0


def test_trailing_clear_refuses_no_samples():
    with pytest.raises(measure.MeasureError):
        measure.trailing_clear([])


# the loop's start: the kept band and the swing that gives the target in it

WINDOW = (0.8, 0.95, 1.1)


def corner_at(name, vdd):
    return sim.Corner(name, vdd, 27.0, Path("header.spice"), Path("cells.spice"), Path("."), "")


@pytest.mark.parametrize("name", sorted(TABLES))
def test_loop_starts_from_the_kept_band_and_code(name):
    vdd = corner_supplies()[name]
    assert loop.kept(corner_at(name, vdd)) == likeliest_setting(TABLES[name], vdd, 16)


def test_loop_runs_the_band_kept_most_often():
    # at ff the search keeps band 3 in about 72 % of calibrations and band 4 in the rest
    assert loop.kept(corner_at("ff", 1.89)) == (3, trim_code(16, 3))


def test_kept_band_is_read_at_the_hold_level_not_mid_window(monkeypatch):
    # band 2 runs exactly 800 MHz mid-window, but at 1.71 V the hold level reads 784 MHz in band 1
    # and 724 MHz in band 2
    rows = ((700.0, 1000.0, 1300.0), (420.0, 870.0, 1100.0), (400.0, 800.0, 1000.0), (450.0, 650.0, 850.0),
            (400.0, 580.0, 760.0), (350.0, 500.0, 650.0), (300.0, 430.0, 560.0), (250.0, 360.0, 470.0))
    monkeypatch.setattr(loop, "TABLES", {"slow_edge": rows})
    assert loop.kept(corner_at("slow_edge", 1.71)) == (1, trim_code(16, 1))


def test_a_corner_without_a_ring_table_fails():
    with pytest.raises(sim.SimulationError):
        loop.kept(corner_at("nokit", 1.8))


def test_a_corner_with_a_garbled_table_fails(monkeypatch):
    monkeypatch.setattr(loop, "TABLES", {"short": ((700.0, 1000.0, 1300.0),) * 7})
    with pytest.raises(sim.SimulationError):
        loop.kept(corner_at("short", 1.8))


def ring(law):
    calls = []

    def frequency(swing, guess):
        calls.append(swing)
        return law(swing)
    return frequency, calls


def test_swing_of_a_linear_ring_in_one_secant_step():
    frequency, calls = ring(lambda swing: 500e6 + 1.2e9 * (swing - 0.8))
    swing, found, slope = loop.preset_swing(frequency, WINDOW, "band 1")
    assert swing == pytest.approx(1.05, abs=1e-9)
    assert found == pytest.approx(800e6)
    assert slope == pytest.approx(1.2e9)
    assert calls[:2] == [0.95, 1.1] and len(calls) == 3


def test_swing_of_a_curved_ring_above_the_target_mid_window():
    frequency, calls = ring(lambda swing: 800e6 * (swing / 0.9) ** 2)
    swing, found, _ = loop.preset_swing(frequency, WINDOW, "band 1")
    assert abs(found / 800e6 - 1) < 2e-3
    assert swing == pytest.approx(0.9, abs=1e-3)
    assert calls[1] == 0.8 and len(calls) <= 6


def test_a_ring_that_reaches_the_target_at_the_window_edge_stops_there():
    frequency, calls = ring(lambda swing: 500e6 + 1e9 * (swing - 0.8))
    swing, found, _ = loop.preset_swing(frequency, WINDOW, "band 1")
    assert swing == 1.1 and found == pytest.approx(800e6)
    assert len(calls) == 2


@pytest.mark.parametrize("law", [
    lambda swing: 500e6 + 0.5e9 * (swing - 0.8),
    lambda swing: 900e6 + 1e9 * (swing - 0.8),
    lambda swing: 1.6e9 - 1e9 * swing,
])
def test_a_band_that_cannot_reach_the_target_fails(law):
    frequency, _ = ring(law)
    with pytest.raises(sim.SimulationError, match="can't reach 800 MHz"):
        loop.preset_swing(frequency, WINDOW, "band 0 at ss_cold")


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e6])
def test_a_garbled_ring_run_fails(value):
    frequency, _ = ring(lambda swing: value)
    with pytest.raises(sim.SimulationError):
        loop.preset_swing(frequency, WINDOW, "band 1")
