import math

import numpy as np
import pytest

from benches.loop_measure import step_response as measure_step
from model import cycle_model as model

RING_GAIN = 1.5e9
C1 = 40e-12
REFERENCE = 50e6


def blocks(a_up, a_down, b=0.0247, divide=16, advance=None, limit=math.inf):
    current = b * C1 * divide * REFERENCE * REFERENCE / RING_GAIN
    advance = advance or model.linear_curve(a_up, a_down)
    return model.LoopBlocks(advance, model.linear_curve(current, current), RING_GAIN, C1, divide,
                            divider_limit_hz=limit)


def overshoot(loop, step=2e-9, cycles=60):
    times, errors = model.step_response(loop, step, cycles)
    return measure_step(times, errors, errors[0])["overshoot_pct"]


def test_equal_sides_overshoot_14_pct():
    assert overshoot(blocks(0.314, 0.314)) == pytest.approx(13.83, abs=0.05)


def test_weak_down_side_overshoots_20_pct():
    assert overshoot(blocks(0.29, 0.21)) == pytest.approx(19.73, abs=0.05)


def test_a_negative_step_sees_the_sides_the_other_way():
    assert overshoot(blocks(0.29, 0.21), step=-2e-9) == pytest.approx(18.97, abs=0.05)
    assert overshoot(blocks(0.21, 0.29), step=-2e-9) == pytest.approx(overshoot(blocks(0.29, 0.21)), abs=0.3)


def test_first_cycles_follow_the_sampled_loop():
    times, errors = model.step_response(blocks(0.314, 0.314), 200e-12, 5)
    assert times[1] - times[0] == pytest.approx(20e-9)
    # e1 = e0 (1 - a - b), to first order in the frequency step
    assert errors[0] == pytest.approx(200e-12, abs=1e-15)
    assert errors[1] == pytest.approx(200e-12 * (1 - 0.314 - 0.0247), rel=2e-3)


def test_an_early_feedback_edge_is_pulled_late():
    _, errors = model.step_response(blocks(0.314, 0.314), -500e-12, 4)
    assert errors[0] < errors[1] < 0


def test_saturating_advance_corrects_a_long_step_more_slowly():
    saturated = model.PulseCurve([-15e-9, -1e-9, 0, 1e-9, 15e-9], [-0.314e-9, -0.314e-9, 0, 0.314e-9, 0.314e-9], 0, 0)
    _, linear = model.step_response(blocks(0.314, 0.314), 5e-9, 3)
    _, limited = model.step_response(blocks(0.314, 0.314, advance=saturated), 5e-9, 3)
    assert limited[1] > linear[1] + 1e-9


def test_held_rate_extends_past_the_curve():
    curve = model.PulseCurve([-2e-9, 0, 2e-9], [-0.4e-9, 0, 0.6e-9], 0.3, 0.2)
    assert curve(4e-9) == pytest.approx(0.6e-9 + 0.3 * 2e-9)
    assert curve(-4e-9) == pytest.approx(-0.4e-9 - 0.2 * 2e-9)
    assert curve(1e-9) == pytest.approx(0.3e-9)


def test_a_divider_past_its_limit_runs_away():
    run = model.simulate(blocks(0.314, 0.314, limit=700e6), 100, 0.0, 0.0)
    assert run.feedback_edges.size < 70
    assert np.all(np.diff(run.feedback_edges)[-5:] > 40e-9)


@pytest.mark.parametrize("widths, values", [
    ([0, 1e-9, 2e-9], [0, 1, 2]),
    ([-1e-9, 1e-9, 0], [0, 1, 2]),
    ([-1e-9, 0, 1e-9], [0, float("nan"), 2]),
    ([-1e-9, 1e-9], [0]),
])
def test_garbled_curves_are_refused(widths, values):
    with pytest.raises(ValueError):
        model.PulseCurve(widths, values, 0.1, 0.1)


def test_bad_blocks_and_starts_are_refused():
    with pytest.raises(ValueError):
        blocks(0.3, 0.3).__class__(model.linear_curve(0.3, 0.3), model.linear_curve(1e-5, 1e-5), -1.0, C1, 16)
    with pytest.raises(ValueError):
        model.simulate(blocks(0.3, 0.3), 10, 0.0, 12e-9)


def test_chain_measurements_give_the_linear_answer():
    widths = np.array([-15e-9, -3e-9, -1e-9, -0.25e-9, 0.25e-9, 1e-9, 3e-9, 15e-9])
    current = 0.0247 * C1 * 16 * REFERENCE * REFERENCE / RING_GAIN
    measured = model.ChainMeasurements(widths, 0.314 * widths, current * widths, RING_GAIN, C1, 16)
    times, errors = model.predicted_errors(measured, 2e-9, 60)
    assert measure_step(times, errors, errors[0])["overshoot_pct"] == pytest.approx(13.83, abs=0.05)
    with pytest.raises(ValueError):
        model.measured_curve(widths[4:], widths[4:])


def test_a_fast_start_pulls_the_feedback_edges_early():
    loop = blocks(0.314, 0.314)
    _, still = model.step_response(loop, 2e-9, 4)
    _, fast = model.step_response(loop, 2e-9, 4, frequency_error=1e-3)
    _, slow = model.step_response(loop, 2e-9, 4, frequency_error=-1e-3)
    # 0.1 % fast moves each later edge about 20 ps earlier than the edge before it
    assert fast[1] - still[1] == pytest.approx(-20e-12, abs=3e-12)
    assert slow[1] - still[1] == pytest.approx(20e-12, abs=3e-12)
    assert fast[3] < still[3] < slow[3]


def test_a_steady_drift_acts_as_a_frequency_error():
    loop = blocks(0.314, 0.314)
    _, offset = model.step_response(loop, 2e-9, 20, frequency_error=1e-3)
    _, drifting = model.step_response(loop, 2e-9, 20, drift=model.Drift([0.0, 1e-6], [1e-3, 1e-3]))
    assert np.allclose(drifting, offset, atol=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_ring_is_tracked_with_a_lag(sign):
    # A ramp of r in fraction per second leaves e = -r Tref^2 / b once settled, 16.2 ps here.
    ramp = sign * 1e3
    drift = model.Drift([0.0, 10e-6], [0.0, ramp * 10e-6])
    _, errors = model.step_response(blocks(0.314, 0.314), 2e-9, 150, drift=drift)
    assert np.mean(errors[-20:]) == pytest.approx(-sign * 1e3 / REFERENCE**2 / 0.0247, rel=0.05)


def test_a_drift_is_read_on_its_own_time_axis():
    drift = model.Drift([0.0, 1e-6], [0.0, 1e-3])
    assert drift(0.5e-6) == pytest.approx(0.5e-3)
    assert drift.shifted(0.25e-6)(0.5e-6) == pytest.approx(0.75e-3)
    assert drift(-1.0) == 0.0 and drift(1.0) == pytest.approx(1e-3)


@pytest.mark.parametrize("times, fractions", [
    ([0.0], [0.0]),
    ([0.0, 1e-6, 0.5e-6], [0.0, 0.0, 0.0]),
    ([0.0, 1e-6], [0.0, float("nan")]),
    ([0.0, 1e-6], [0.0, 0.7]),
])
def test_garbled_drifts_are_refused(times, fractions):
    with pytest.raises(ValueError):
        model.Drift(times, fractions)


def offset_curve(slope, at_zero, longest=15e-9):
    return model.PulseCurve([-longest, 0.0, longest], [at_zero - slope * longest, at_zero, at_zero + slope * longest],
                            slope, slope)


def test_the_reset_pulse_advance_lands_with_every_pulse():
    loop = blocks(0.314, 0.314, advance=offset_curve(0.314, -15e-12))
    _, errors = model.step_response(loop, 200e-12, 3)
    assert errors[1] == pytest.approx(200e-12 * (1 - 0.314 - 0.0247) + 15e-12, rel=2e-3)


@pytest.mark.parametrize("zero_at", [-20e-12, 20e-12])
def test_the_charge_curve_zero_sets_the_static_error(zero_at):
    current = 0.0247 * C1 * 16 * REFERENCE * REFERENCE / RING_GAIN
    loop = blocks(0.314, 0.314, advance=offset_curve(0.314, -15e-12))
    loop.charge = offset_curve(current, -current * zero_at)
    _, errors = model.step_response(loop, 2e-9, 120)
    assert np.mean(errors[-20:]) == pytest.approx(zero_at, abs=1e-12)


def test_a_measured_zero_width_pulse_replaces_the_origin():
    widths = np.array([-1e-9, -0.25e-9, 0.0, 0.25e-9, 1e-9])
    curve = model.measured_curve(widths, 0.3 * widths - 15e-12)
    assert curve(0.0) == pytest.approx(-15e-12)
    assert curve(-0.125e-9) == pytest.approx(-0.3 * 0.125e-9 - 15e-12)
    assert model.measured_curve(widths[widths != 0], 0.3 * widths[widths != 0])(0.0) == 0.0
    with pytest.raises(ValueError):
        model.measured_curve(np.append(widths, 0.0), np.append(0.3 * widths, 0.0))
