import numpy as np
import pytest

from benches import lockdet_measure as measure

PERIOD = 20e-9
VDD = 1.8


def clear_edges(cycles):
    return 10e-9 + PERIOD * np.arange(cycles)


# sampled levels

def test_sampled_levels_read_each_edge():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 30e-9) & (time < 55e-9), VDD, 0.0)
    levels = measure.sampled_levels(time, value, [10e-9, 30e-9, 50e-9, 70e-9], 2e-9, VDD)
    assert levels.tolist() == [False, True, True, False]


def test_a_level_between_the_rails_fails():
    time = np.linspace(0, 100e-9, 1001)
    value = np.full_like(time, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.sampled_levels(time, value, [10e-9], 2e-9, VDD)


def test_an_edge_past_the_waveform_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.sampled_levels(time, np.zeros_like(time), [99e-9], 2e-9, VDD)


# which sample belongs to which pulse

def test_a_late_pulse_is_read_at_the_next_clear_edge():
    edges = clear_edges(4)
    levels = np.array([False, True, False, False])
    # UP from the reference edge at 20 ns for 1.2 ns, sampled at 30 ns
    assert measure.flagged([20e-9], [21.2e-9], edges, levels).tolist() == [True]
    assert measure.flagged([40e-9], [41.2e-9], edges, levels).tolist() == [False]


def test_a_pulse_through_a_clear_edge_counts_both_samples():
    edges = clear_edges(4)
    # early by 12 ns: DN from 28 ns to 40 ns crosses the edge at 30 ns
    assert measure.flagged([28e-9], [40e-9], edges, np.array([False, True, False, False])).tolist() == [True]
    assert measure.flagged([28e-9], [40e-9], edges, np.array([False, False, True, False])).tolist() == [True]
    assert measure.flagged([28e-9], [40e-9], edges, np.array([True, False, False, True])).tolist() == [False]


def test_a_pulse_with_no_later_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.flagged([70e-9], [75e-9], clear_edges(4), np.zeros(4, dtype=bool))


# errors lost to a clear

def test_a_pulse_cleared_while_it_runs_is_lost():
    edges = clear_edges(4)
    # late by 15 ns: UP from 20 ns to 35 ns, read set at 30 ns and clear at 50 ns
    assert measure.lost([20e-9], [35e-9], edges, np.array([False, True, False, False])).tolist() == [True]
    assert measure.lost([20e-9], [35e-9], edges, np.array([False, True, True, False])).tolist() == [False]


def test_a_pulse_that_ends_at_the_clear_is_not_judged():
    edges = clear_edges(4)
    assert measure.lost([20e-9], [30.5e-9], edges, np.array([False, True, False, False])).tolist() == [False]


# threshold

FINE = np.round(np.arange(0.5, 1.6001, 0.05), 3) * 1e-9


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_threshold_lands_between_the_last_clear_and_the_first_set(order):
    seen = FINE >= 1.05e-9 - 1e-15
    index = {"rising": np.arange(FINE.size), "falling": np.arange(FINE.size)[::-1],
             "shuffled": np.random.default_rng(3).permutation(FINE.size)}[order]
    assert measure.threshold(FINE[index], seen[index]) == pytest.approx(1.025e-9, abs=1e-15)


def test_threshold_takes_magnitudes_for_early_errors():
    seen = FINE >= 0.8e-9 - 1e-15
    assert measure.threshold(-FINE, seen) == pytest.approx(0.775e-9, abs=1e-15)


def test_threshold_above_a_stray_set_uses_the_largest_clear():
    seen = FINE >= 1.2e-9 - 1e-15
    seen[2] = True
    assert measure.threshold(FINE, seen) == pytest.approx(1.175e-9, abs=1e-15)


@pytest.mark.parametrize("seen", [np.ones(FINE.size, dtype=bool), np.zeros(FINE.size, dtype=bool)])
def test_a_flag_that_never_changes_has_no_threshold(seen):
    with pytest.raises(measure.MeasureError):
        measure.threshold(FINE, seen)


@pytest.mark.parametrize("errors, seen", [
    ([1e-9], [True]),
    ([1e-9, 2e-9], [True]),
    ([1e-9, 1e-9, 2e-9], [False, True, True]),
    ([1e-9, float("nan"), 2e-9], [False, True, True]),
    ([1e-9, 2e-9, 3e-9], [False, True, False]),
])
def test_garbled_threshold_input_fails(errors, seen):
    with pytest.raises(measure.MeasureError):
        measure.threshold(errors, seen)


# misses

def test_misses_count_each_kind_once():
    errors = np.array([0.0, 0.5, 0.7, 1.0, 1.3, 2.0, -0.6, -1.4, -15.0]) * 1e-9
    seen = np.array([False, True, False, True, False, True, False, True, True])
    dropped = np.array([False, False, False, False, False, False, False, False, True])
    # 0.5 ns read set, 1.3 ns read clear, -15 ns lost
    assert measure.misses(errors, seen, dropped) == 3
    assert measure.misses(errors[::-1], seen[::-1], dropped[::-1]) == 3


def test_misses_refuse_unequal_lists():
    with pytest.raises(measure.MeasureError):
        measure.misses([1e-9, 2e-9], [True], [False, False])


# pulses at the PFD

def test_pulse_edges_give_the_sign_of_the_error():
    reference = np.array([5e-9, 25e-9]) + 0.1e-9
    feedback = np.array([6.2e-9, 23.5e-9]) + 0.1e-9
    pulses = measure.pulse_edges(reference, feedback, [5e-9, 25e-9], [6.2e-9, 23.5e-9], 1e-9)
    assert pulses[:, 2] == pytest.approx([1.2e-9, -1.5e-9], abs=1e-15)
    assert pulses[0, 0] == pytest.approx(5.1e-9) and pulses[0, 1] == pytest.approx(6.3e-9)
    assert pulses[1, 0] == pytest.approx(23.6e-9) and pulses[1, 1] == pytest.approx(25.1e-9)


def test_a_missing_feedback_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.pulse_edges([5e-9, 25e-9], [6.2e-9], [5e-9, 25e-9], [6.2e-9, 26e-9], 1e-9)


# clear pulse

@pytest.mark.parametrize("widths", [(0.3e-9, 0.45e-9), (0.45e-9, 0.3e-9)])
def test_widest_low_pulse_in_either_order(widths):
    time = np.linspace(0, 60e-9, 60001)
    value = np.full_like(time, VDD)
    value[(time >= 10e-9) & (time < 10e-9 + widths[0])] = 0
    value[(time >= 30e-9) & (time < 30e-9 + widths[1])] = 0
    assert measure.widest_low_pulse(time, value, VDD / 2, 0, 50e-9) == pytest.approx(0.45e-9, abs=2e-12)


def test_a_low_pulse_that_never_ends_fails():
    time = np.linspace(0, 60e-9, 601)
    value = np.where(time < 20e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.widest_low_pulse(time, value, VDD / 2, 0, 50e-9)
