import numpy as np
import pytest

from benches import loop_measure
from model.edges import EdgeError, phase_errors

PERIOD = 20e-9


def edges(count, offset=0.0):
    return 1e-9 + PERIOD * np.arange(count) + offset


@pytest.mark.parametrize("offset", [40e-12, -40e-12, 3e-9, -9e-9])
def test_phase_error_is_feedback_minus_reference(offset):
    times, errors = phase_errors(edges(10), edges(10, offset))
    assert np.allclose(times, edges(10))
    assert np.allclose(errors, offset, atol=1e-18)


def test_a_dropped_feedback_edge_reads_nan_not_a_neighbour():
    feedback = np.delete(edges(10, 100e-12), 4)
    _, errors = phase_errors(edges(10), feedback)
    assert np.isnan(errors[4])
    assert np.allclose(np.delete(errors, 4), 100e-12)


@pytest.mark.parametrize("reference, feedback", [
    (edges(1), edges(10)),
    (edges(10), edges(1)),
    (edges(10), edges(10, 11e-9) + 1e-6),
    (edges(10), np.where(np.arange(10) == 3, np.nan, edges(10))),
    (edges(10).reshape(2, 5), edges(10)),
])
def test_missing_or_garbled_edges_fail(reference, feedback):
    with pytest.raises(EdgeError):
        phase_errors(reference, feedback)


def test_the_loop_bench_sees_the_same_refusal_as_its_own_error():
    with pytest.raises(loop_measure.MeasureError):
        loop_measure.phase_errors(edges(1), edges(10))
