import re
from pathlib import Path

import numpy as np
import pytest

from benches import pump
from benches import pump_measure as measure
from benches import simulation as sim
from model.kept_band import kept_settings
from model.ring_tables import TABLES
from model.trim_table import trim_code

RESET = 200e-12


def charge_curve(offset_zero, up_current=40e-6, down_current=40e-6, step=10e-12, span=200e-12):
    """Net charge of an ideal tristate PFD and pump whose curve crosses zero at offset_zero."""
    offsets = np.arange(-span, span + step / 2, step)
    shifted = offsets - offset_zero
    up = np.where(shifted > 0, up_current * shifted, 0.0)
    down = np.where(shifted < 0, -down_current * shifted, 0.0)
    return offsets, down - up


# zero crossing of the charge curve

@pytest.mark.parametrize("offset_zero", [37e-12, -54e-12])
def test_zero_crossing_lands_on_the_known_offset(offset_zero):
    offsets, charges = charge_curve(offset_zero)
    found = measure.zero_crossings(offsets, charges)
    assert found.size == 1
    assert found[0] == pytest.approx(offset_zero, abs=0.05e-12)
    assert measure.static_phase_error(offsets, charges) == pytest.approx(abs(offset_zero), abs=0.05e-12)


def test_zero_crossing_holds_with_unequal_currents_and_shuffled_points():
    offsets, charges = charge_curve(23e-12, up_current=45e-6, down_current=30e-6)
    order = np.random.default_rng(1).permutation(offsets.size)
    # the kink at 23 ps lies between samples, so straight-line interpolation lands within a picosecond
    assert measure.zero_crossings(offsets[order], charges[order])[0] == pytest.approx(23e-12, abs=1e-12)


def test_a_dead_zone_reports_its_far_edge():
    offsets, charges = charge_curve(0.0)
    dead = np.abs(offsets) <= 60e-12
    charges[dead] = 1e-18 * np.where(np.arange(offsets.size)[dead] % 2, 1, -1)
    assert measure.static_phase_error(offsets, charges) == pytest.approx(60e-12, abs=10e-12)


def test_a_curve_that_never_crosses_zero_raises():
    offsets, charges = charge_curve(0.0)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(offsets, charges + 20e-15)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1.0]),
    ([0.0, 1e-11, 2e-11], [1.0, -1.0]),
    ([0.0, 1e-11, 1e-11], [1.0, 0.5, -1.0]),
    ([0.0, 1e-11, 2e-11], [1.0, float("nan"), -1.0]),
])
def test_garbled_curves_raise(offsets, charges):
    with pytest.raises(measure.MeasureError):
        measure.zero_crossings(offsets, charges)


# worst of

@pytest.mark.parametrize("values", [[12e-12, -48e-12, 30e-12], [-48e-12, 30e-12, 12e-12], [30e-12, 12e-12, -48e-12]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    assert measure.worst(values) == pytest.approx(48e-12)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_nothing_or_nan(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# charge per cycle

def test_window_charges_integrate_a_known_pulse_train():
    time = np.linspace(0, 100e-9, 100001)
    current = np.where((time % 20e-9 > 5e-9) & (time % 20e-9 < 5.3e-9), 50e-6, 0.0)
    current[(time > 45e-9) & (time < 45.1e-9)] -= 50e-6
    charges = measure.window_charges(time, current, [0, 20e-9, 40e-9], 20e-9)
    assert np.allclose(charges, [15e-15, 15e-15, 10e-15], rtol=1e-3)


def test_window_charges_ignore_step_to_step_ringing():
    # trapezoidal ringing alternates sign at each 2 ns step and integrates to zero over whole steps
    time = np.arange(0, 80e-9 + 1e-12, 2e-9)
    current = 3e-6 * (-1.0) ** np.arange(time.size)
    current[[10, 11]] += 5e-6
    charges = measure.window_charges(time, current, [5.1e-9, 25.1e-9, 45.1e-9], 20e-9)
    assert np.allclose(charges, [20e-15, 0.0, 0.0], atol=1e-18)


def test_window_charges_keep_the_sign_of_the_current():
    time = np.linspace(0, 10e-9, 1001)
    assert measure.window_charges(time, -2e-6 * np.ones_like(time), [1e-9], 5e-9)[0] == pytest.approx(-10e-15)


@pytest.mark.parametrize("starts, length", [([5e-9], 20e-9), ([-1e-9], 5e-9), ([], 5e-9), ([1e-9], 0.0)])
def test_window_charges_refuse_windows_off_the_waveform(starts, length):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_charges(time, np.ones_like(time), starts, length)


# offsets, pump current and pulses

def test_offsets_pair_each_reference_edge_with_its_feedback_edge():
    reference = 5e-9 + 20e-9 * np.arange(4)
    feedback = reference + np.array([0, -30e-12, 30e-12, 150e-12])
    assert np.allclose(measure.pair_offsets(reference, feedback), [0, -30e-12, 30e-12, 150e-12], atol=1e-16)


def test_offsets_refuse_a_missing_feedback_edge():
    reference = 5e-9 + 20e-9 * np.arange(4)
    with pytest.raises(measure.MeasureError):
        measure.pair_offsets(reference, reference[:2] + 10e-12)


def test_pump_current_is_the_slope_of_the_curve():
    offsets, charges = charge_curve(10e-12, up_current=44e-6, down_current=36e-6)
    assert measure.pump_current(offsets, charges, 60e-12, 200e-12) == pytest.approx(40e-6, rel=1e-3)


def test_pump_current_refuses_a_curve_without_sides():
    offsets, charges = charge_curve(0.0)
    with pytest.raises(measure.MeasureError):
        measure.pump_current(offsets, charges, 250e-12, 300e-12)
    with pytest.raises(measure.MeasureError):
        measure.pump_current(offsets, np.abs(charges), 60e-12, 200e-12)


def test_pulse_finds_rise_and_fall_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    value = np.clip((time - 2e-9) / 50e-12, 0, 1) - np.clip((time - 2.2e-9) / 50e-12, 0, 1)
    rise, fall = measure.pulse(time, value, 0.5, 1e-9, 5e-9)
    assert rise == pytest.approx(2.025e-9, abs=1e-13)
    assert fall - rise == pytest.approx(RESET, abs=1e-13)


def test_pulse_refuses_a_pulse_that_never_ends():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, (time > 2e-9).astype(float), 0.5, 1e-9, 5e-9)


# farthest crossing and refinement

@pytest.mark.parametrize("side", [1, -1])
def test_farthest_crossing_keeps_its_sign_whichever_side_is_farther(side):
    offsets = np.arange(-200e-12, 201e-12, 10e-12)
    # one crossing 42 ps out on one side, another 15 ps out on the other
    charges = -(offsets + side * 42e-12) * (offsets - side * 15e-12) * 1e3
    assert measure.farthest_crossing(offsets, charges) == pytest.approx(-side * 42e-12, abs=1e-12)
    assert measure.static_phase_error(offsets, charges) == pytest.approx(42e-12, abs=1e-12)


def test_refinement_grid_spans_the_reach_with_a_lead_point_below():
    grid = measure.refinement_grid(-53.2e-12, 10e-12, 20e-12)
    assert np.allclose(grid, 1e-12 * np.array([-80, -70, -60, -50, -40]))
    grid = measure.refinement_grid(27e-12, 10e-12, 20e-12)
    assert np.allclose(grid, 1e-12 * np.array([0, 10, 20, 30, 40]))


@pytest.mark.parametrize("center, step, reach", [(float("nan"), 10e-12, 20e-12), (0.0, 10e-12, 5e-12), (0.0, 0.0, 20e-12)])
def test_refinement_grid_refuses_a_bad_request(center, step, reach):
    with pytest.raises(measure.MeasureError):
        measure.refinement_grid(center, step, reach)


@pytest.mark.parametrize("estimates", [{"a": 30e-12, "b": 12e-12, "c": 27e-12}, {"c": 27e-12, "b": 12e-12, "a": 30e-12}])
def test_refinement_runs_worst_first_and_stops_when_nothing_else_can_be_worst(estimates):
    assert measure.next_to_refine(estimates, {}, 5e-12) == "a"
    # a refined to 26 ps: c (27 + 5) could still be worse, b (12 + 5) could not
    assert measure.next_to_refine(estimates, {"a": 26e-12}, 5e-12) == "c"
    assert measure.next_to_refine(estimates, {"a": 26e-12, "c": 25e-12}, 5e-12) is None
    assert measure.next_to_refine(estimates, {"a": 26e-12, "c": 25e-12}, 20e-12) == "b"


@pytest.mark.parametrize("estimates", [{}, {"a": float("nan")}])
def test_refinement_refuses_missing_estimates(estimates):
    with pytest.raises(measure.MeasureError):
        measure.next_to_refine(estimates, {}, 5e-12)


# gain near lock

def kinked_curve(near_gain, far_gain, offset_zero=8e-12, knee=40e-12):
    """Charge of a pump whose gain is near_gain within knee of the crossing and far_gain beyond."""
    fine = np.arange(-70e-12, 71e-12, 10e-12)
    offsets = np.concatenate(([-200e-12, -150e-12, -100e-12], fine, [100e-12, 140e-12, 180e-12]))
    shifted = offsets - offset_zero
    inner = np.clip(shifted, -knee, knee)
    return offsets, -(near_gain * inner + far_gain * (shifted - inner))


@pytest.mark.parametrize("near_gain, far_gain", [(80e-6, 40e-6), (40e-6, 80e-6)])
def test_lock_gain_reads_both_gains(near_gain, far_gain):
    offsets, charges = kinked_curve(near_gain, far_gain)
    near, far = measure.lock_gain(offsets, charges, 20e-12, 60e-12, 200e-12, 30e-12)
    assert near == pytest.approx(near_gain, rel=1e-6)
    assert far == pytest.approx(far_gain, rel=1e-6)


@pytest.mark.parametrize("below, above", [(60e-6, 90e-6), (90e-6, 60e-6)])
def test_lock_gain_takes_the_weaker_side_of_the_crossing(below, above):
    offsets, charges = kinked_curve(40e-6, 40e-6)
    shifted = offsets - 8e-12
    inner = np.clip(shifted, -40e-12, 40e-12)
    charges -= np.where(inner < 0, below - 40e-6, above - 40e-6) * inner
    near, far = measure.lock_gain(offsets, charges, 20e-12, 60e-12, 200e-12, 30e-12)
    assert near == pytest.approx(60e-6, rel=1e-6)
    assert far == pytest.approx(40e-6, rel=1e-6)


def test_a_curve_of_the_wrong_polarity_reads_a_negative_gain_near_lock():
    offsets, charges = kinked_curve(80e-6, 40e-6)
    near, far = measure.lock_gain(offsets, -charges, 20e-12, 60e-12, 200e-12, 30e-12)
    assert near == pytest.approx(-80e-6, rel=1e-6)
    assert far == pytest.approx(40e-6, rel=1e-6)


def test_a_dead_zone_reads_no_gain_near_lock():
    offsets, charges = kinked_curve(40e-6, 40e-6, offset_zero=0.0)
    dead = np.abs(offsets) <= 45e-12
    charges = np.where(dead, 0.0, charges - np.sign(charges) * 40e-6 * 45e-12)
    charges[dead] = 1e-18 * np.where(np.arange(offsets.size)[dead] % 2, 1, -1)
    near, far = measure.lock_gain(offsets, charges, 20e-12, 60e-12, 200e-12, 30e-12)
    assert abs(near) < 0.05 * far


def test_lock_gain_refuses_a_curve_without_a_crossing_or_close_points():
    offsets, charges = kinked_curve(80e-6, 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_gain(offsets, charges + 50e-15, 20e-12, 60e-12, 200e-12, 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.lock_gain(offsets, charges, 20e-12, 60e-12, 200e-12, 15e-12)


@pytest.mark.parametrize("garble", ["short", "nan", "shared offset", "empty"])
def test_lock_gain_refuses_a_garbled_curve(garble):
    offsets, charges = kinked_curve(80e-6, 40e-6)
    if garble == "short":
        charges = charges[:-1]
    elif garble == "nan":
        charges[0] = float("nan")
    elif garble == "shared offset":
        offsets[9] = offsets[8]
    else:
        offsets, charges = offsets[:0], charges[:0]
    with pytest.raises(measure.MeasureError):
        measure.lock_gain(offsets, charges, 20e-12, 60e-12, 200e-12, 30e-12)


# held deck

def test_a_resweep_sends_the_clocks_and_run_of_a_fresh_deck():
    corner = sim.Corner("tt", 1.8, 27.0, Path("header.spice"), Path("cells.spice"), Path("."), "")
    schedule = 1e-12 * np.array([-70, -60, -50, -40])
    text, _ = pump.deck(corner, 0.95, 31, schedule)
    commands = pump.resweep(corner, schedule, "again")
    for source in ("ref_source", "fb_source"):
        fresh = re.search(rf"^v_{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1)
        assert f"alter @v_{source}[pwl] = [ {fresh} ]" in commands
    assert f"tran {re.search(r'^.tran (.*)$', text, re.M).group(1)}" in commands
    assert "wrdata again.txt" in commands


# trim code of the mismatch runs

def test_mismatch_runs_at_the_lowest_code_kept_anywhere():
    codes = [trim_code(divide, band) for (_, divide), odds in kept_settings().items() for band in odds]
    assert pump.lowest_code() == min(codes)
    assert pump.lowest_code() < pump.HIGHEST_CODE


def test_lowest_code_follows_the_tables_it_is_given():
    fast = tuple((2 * low, 2 * middle, 2 * high) for low, middle, high in TABLES["tt"])
    assert pump.lowest_code({"tt": fast}, {"tt": 1.8}) < pump.lowest_code({"tt": TABLES["tt"]}, {"tt": 1.8})


@pytest.mark.parametrize("tables, supplies", [
    ({"nokit": TABLES["tt"]}, {"tt": 1.8}),
    ({"tt": TABLES["tt"][:7]}, {"tt": 1.8}),
    ({}, {"tt": 1.8}),
])
def test_no_lowest_code_without_a_table_and_supply(tables, supplies):
    with pytest.raises(sim.SimulationError):
        pump.lowest_code(tables, supplies)
