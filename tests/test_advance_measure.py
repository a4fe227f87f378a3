import numpy as np
import pytest

from benches import advance_measure as measure

PERIOD = 1.1e-9
PULSE = 50e-9
STOP = 100e-9


def train(advance, later_period=PERIOD, at=PULSE):
    """Edges of a ring whose phase jumps by advance (s, positive = earlier) at `at` and whose period
    changes to later_period from that instant on."""
    edges = []
    number = 0
    while True:
        if number * PERIOD < at:
            edge = number * PERIOD
        else:
            edge = at + (number - at / PERIOD - advance / PERIOD) * later_period
        if edge > STOP:
            return np.array(edges)
        edges.append(edge)
        number += 1


BEFORE = (5e-9, 45e-9)
AFTER = (60e-9, 95e-9)


# step

def test_step_of_a_pure_phase_jump():
    edges = train(300e-12)
    assert measure.step(edges, BEFORE, AFTER, PULSE) == pytest.approx(300e-12, abs=0.5e-12)


def test_step_is_separated_from_the_slope_the_integral_charge_adds():
    later = PERIOD * (1 - 0.004)
    edges = train(300e-12, later_period=later)
    expected = 300e-12 * later / PERIOD
    assert measure.step(edges, BEFORE, AFTER, PULSE) == pytest.approx(expected, abs=0.5e-12)
    # read 10 ns late, the slope alone would add about 40 ps
    assert abs(measure.step(edges, BEFORE, AFTER, PULSE + 10e-9) - expected) > 30e-12


def test_step_of_a_retarding_pulse_is_negative():
    edges = train(-250e-12, later_period=PERIOD * 1.003)
    assert measure.step(edges, BEFORE, AFTER, PULSE) == pytest.approx(-250e-12 * 1.003, abs=0.5e-12)


def test_profile_rises_to_the_step():
    edges = train(300e-12)
    since, advance = measure.profile(edges, BEFORE, PULSE, 90e-9)
    assert since[0] >= 0
    assert np.allclose(advance, 300e-12, atol=1e-15)


def test_frequency_of_an_even_train():
    edges = train(0.0)
    assert measure.frequency(edges, 0, 40e-9) == pytest.approx(1 / PERIOD, rel=1e-9)


@pytest.mark.parametrize("edges, window", [
    (np.array([]), (0, 1e-9)),
    (np.arange(3) * PERIOD, (0, 10e-9)),
    (np.array([0, 2e-9, 1e-9, 3e-9, 4e-9]), (0, 10e-9)),
    (np.array([0, 1e-9, np.nan, 3e-9, 4e-9]), (0, 10e-9)),
    (np.arange(20) * PERIOD, (10e-9, 5e-9)),
])
def test_fit_refuses_missing_or_garbled_edges(edges, window):
    with pytest.raises(measure.MeasureError):
        measure.fit_line(edges, *window)


def test_step_refuses_a_stopped_ring_after_the_pulse():
    edges = train(300e-12)
    edges = edges[edges < 55e-9]
    with pytest.raises(measure.MeasureError):
        measure.step(edges, BEFORE, AFTER, PULSE)


# edges, charge and current

def test_edge_times_of_a_differential_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * time / PERIOD - 0.5)
    edges = measure.edge_times(time, value)
    assert edges[0] == pytest.approx(0.5 / (2 * np.pi) * PERIOD, abs=1e-14)
    assert np.diff(edges) == pytest.approx(PERIOD, abs=1e-14)


def test_edge_times_refuse_a_flat_waveform():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.full(time.size, 0.3))


def test_charge_of_a_current_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time < 4e-9), 100e-6, 0.0)
    assert measure.charge(time, current, 1e-9, 6e-9) == pytest.approx(200e-15, rel=0.01)
    assert measure.charge(time, -current, 1e-9, 6e-9) == pytest.approx(-200e-15, rel=0.01)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9)])
def test_charge_refuses_a_window_off_the_waveform(window):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.zeros(time.size), *window)


def test_slope_is_the_pump_current():
    widths = np.array([0.5e-9, 1e-9, 2e-9, 5e-9])
    assert measure.slope(widths, 120e-6 * widths + 3e-15) == pytest.approx(120e-6, rel=1e-9)
    assert measure.slope(widths, -120e-6 * widths) == pytest.approx(-120e-6, rel=1e-9)


@pytest.mark.parametrize("widths, charges", [([1e-9], [1e-15]), ([1e-9, 1e-9], [1e-15, 2e-15]),
                                             ([1e-9, 2e-9], [1e-15, float("nan")])])
def test_slope_refuses_a_garbled_curve(widths, charges):
    with pytest.raises(measure.MeasureError):
        measure.slope(widths, charges)


# checks

def test_monotonic():
    widths = [0.5, 1, 2, 5, 15]
    assert measure.monotonic(widths, [100, 200, 400, 900, 2000])
    assert measure.monotonic(widths[::-1], [2000, 900, 400, 200, 100])
    assert not measure.monotonic(widths, [100, 200, 180, 900, 2000])
    assert not measure.monotonic(widths, [-100, -200, -400, -900, -2000])
    with pytest.raises(measure.MeasureError):
        measure.monotonic(widths, [100, 200, float("nan"), 900, 2000])


def test_worst_ratio_picks_the_farthest_from_one_in_both_orders():
    up = [2.5, 2.0, 2.4]
    down = [2.4, 2.6, 2.3]
    assert measure.worst_ratio(up, down) == pytest.approx(2.0 / 2.6)
    assert measure.worst_ratio(down, up) == pytest.approx(2.6 / 2.0)
    assert measure.worst_ratio(up[::-1], down[::-1]) == pytest.approx(2.0 / 2.6)
    assert measure.worst_ratio([3.0, 2.0], [2.0, 2.1]) == pytest.approx(1.5)


@pytest.mark.parametrize("up, down", [([], []), ([2.0], [2.0, 2.1]), ([2.0, -1.0], [2.0, 2.0]),
                                      ([2.0, 0.0], [2.0, 2.0]), ([2.0, float("nan")], [2.0, 2.0])])
def test_worst_ratio_refuses_a_wrong_sign_or_garbled_input(up, down):
    with pytest.raises(measure.MeasureError):
        measure.worst_ratio(up, down)


# bias loop margins

def loop(frequency, gain, poles):
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


FREQUENCY = np.logspace(4, 10, 1201)


def test_margins_of_a_one_pole_loop():
    magnitude, phase = loop(FREQUENCY, 100.0, [1e6])
    gain, unity, margin = measure.margins(FREQUENCY, magnitude, phase)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert unity == pytest.approx(1e6 * np.sqrt(100.0 ** 2 - 1), rel=0.005)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100.0 ** 2 - 1))), abs=0.2)


def test_margins_of_a_two_pole_loop():
    magnitude, phase = loop(FREQUENCY, 1000.0, [1e5, 100e6])
    gain, unity, margin = measure.margins(FREQUENCY, magnitude, phase)
    # unity gain where f / 1e5 * sqrt(1 + (f / 1e8)^2) = 1000: f = 78.6 MHz
    assert unity == pytest.approx(78.6e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=0.5)


@pytest.mark.parametrize("change", ["low gain", "no crossing", "nan", "short", "falling"])
def test_margins_refuse_a_garbled_table(change):
    magnitude, phase = loop(FREQUENCY, 100.0, [1e6])
    frequency = FREQUENCY.copy()
    if change == "low gain":
        magnitude = magnitude - 50
    elif change == "no crossing":
        magnitude = np.full(frequency.size, 20.0)
    elif change == "nan":
        phase[10] = np.nan
    elif change == "short":
        frequency, magnitude, phase = frequency[:2], magnitude[:2], phase[:2]
    else:
        frequency = frequency[::-1]
    with pytest.raises(measure.MeasureError):
        measure.margins(frequency, magnitude, phase)


# window sizing from the ring's floor

def test_windows_hold_five_periods_of_a_slow_floor():
    from benches import advance
    first, fit, held = advance.timing(100e6)
    assert fit == pytest.approx(50e-9)
    assert held == pytest.approx(advance.HELD_SETTLE + 100e-9)
    assert first == pytest.approx(26e-9)


def test_a_fast_floor_keeps_the_shortest_windows():
    from benches import advance
    assert advance.timing(2e9) == (advance.START, advance.FIT, advance.HELD)


@pytest.mark.parametrize("floor", [0.0, -100e6, float("nan")])
def test_a_missing_floor_fails(floor):
    from benches import advance
    with pytest.raises(measure.MeasureError):
        advance.timing(floor)
