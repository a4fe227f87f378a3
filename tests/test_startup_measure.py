from pathlib import Path

import numpy as np
import pytest

from benches import startup_measure as measure

KICK = 100e-9


def ring(start, change, stop, slow=600e6, fast=800e6):
    """Edges of a ring that starts at start, runs slow until change, then fast until stop."""
    first = np.arange(start, change, 1 / slow)
    second = np.arange(first[-1] + 1 / fast, stop, 1 / fast)
    return np.concatenate((first, second))


def test_settled_frequency_of_a_steady_ring():
    edges = ring(120e-9, 170e-9, 500e-9)
    assert measure.settled_frequency(edges, 400e-9) == pytest.approx(800e6, rel=1e-6)


def test_start_up_ends_when_the_ring_reaches_its_final_frequency():
    edges = ring(120e-9, 170e-9, 500e-9)
    startup = measure.settling_time(edges, 800e6, KICK, 500e-9)
    # 600 MHz is 25 % slow, so the time runs to the change at 170 ns plus at most four fast periods
    assert 69e-9 < startup < 76e-9


def test_start_up_counts_from_the_kick():
    edges = ring(120e-9, 170e-9, 500e-9)
    assert measure.settling_time(edges, 800e6, 50e-9, 500e-9) == pytest.approx(
        measure.settling_time(edges, 800e6, KICK, 500e-9) + 50e-9)


def test_a_ring_within_tolerance_from_its_first_edge_counts_from_that_edge():
    edges = ring(130e-9, 200e-9, 500e-9, slow=780e6)
    assert measure.settling_time(edges, 800e6, KICK, 500e-9) == pytest.approx(30e-9, abs=1e-12)


def test_a_ring_that_stops_fails():
    edges = ring(120e-9, 170e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(edges, 800e6, KICK, 500e-9)


def test_a_ring_off_frequency_at_the_end_fails():
    edges = ring(120e-9, 470e-9, 500e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(edges, 700e6, KICK, 500e-9)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9, 3e-9], [1e-9, 2e-9, 2e-9, 3e-9, 4e-9, 5e-9],
                                   [1e-9, 2e-9, float("nan"), 4e-9, 5e-9, 6e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(measure.MeasureError):
        measure.settling_time(edges, 800e6, 0.0, 6e-9)


def test_no_edges_in_the_settled_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(ring(120e-9, 170e-9, 300e-9), 400e-9)


# drift at the end of the run

def test_a_ring_speeding_up_at_the_end_drifts_upward():
    edges = ring(120e-9, 400e-9, 500e-9)
    final, drift = measure.end_drift(edges, 500e-9, 100e-9)
    assert final == pytest.approx(800e6, rel=1e-3)
    assert drift == pytest.approx(800 / 600 - 1, rel=2e-2)


def test_a_ring_slowing_down_at_the_end_drifts_downward():
    edges = ring(120e-9, 400e-9, 500e-9, slow=800e6, fast=600e6)
    final, drift = measure.end_drift(edges, 500e-9, 100e-9)
    assert final == pytest.approx(600e6, rel=1e-3)
    assert drift == pytest.approx(600 / 800 - 1, rel=2e-2)


def test_a_steady_ring_does_not_drift():
    edges = ring(120e-9, 170e-9, 500e-9)
    assert measure.end_drift(edges, 500e-9, 100e-9)[1] == pytest.approx(0, abs=1e-3)


def test_drift_with_no_edges_in_the_window_before_fails():
    edges = np.arange(420e-9, 500e-9, 1 / 800e6)
    with pytest.raises(measure.MeasureError):
        measure.end_drift(edges, 500e-9, 100e-9)
