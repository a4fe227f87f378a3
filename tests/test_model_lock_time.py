import math

import numpy as np
import pytest

from model import cycle_model, lock_time

RING_GAIN = 1.5e9
C1 = 40e-12
REFERENCE = 50e6


def blocks(divide=16, a=0.314, b=0.0247, limit=math.inf, pumps=True):
    current = b * C1 * divide * REFERENCE * REFERENCE / RING_GAIN if pumps else 0.0
    advance = cycle_model.linear_curve(a, a) if pumps else cycle_model.linear_curve(0.0, 0.0)
    return cycle_model.LoopBlocks(advance, cycle_model.linear_curve(current, current), RING_GAIN, C1, divide,
                                  divider_limit_hz=limit)


def test_calibration_takes_281_cycles():
    assert lock_time.calibration_cycles() == 281
    assert lock_time.calibration_cycles() / REFERENCE == pytest.approx(5.62e-6)


def test_linear_loop_locks_in_7_us():
    worst = lock_time.worst_lock_time_s({8: blocks(8), 16: blocks(16)})
    assert worst == pytest.approx(5.12e-6 + 96 / REFERENCE, abs=0.03e-6)


def test_worst_is_taken_in_either_order():
    slow = blocks(16, a=0.2, b=0.012)
    first = lock_time.worst_lock_time_s({8: blocks(8), 16: slow})
    second = lock_time.worst_lock_time_s({16: slow, 8: blocks(8)})
    assert first == second == pytest.approx(lock_time.lock_time_s(slow))
    assert first > lock_time.lock_time_s(blocks(8))


def test_pumps_off_never_lock():
    with pytest.raises(ValueError):
        lock_time.acquisition_s(blocks(pumps=False), 0.02, 3e-9)


def test_a_slow_divider_never_locks():
    with pytest.raises(ValueError):
        lock_time.acquisition_s(blocks(limit=700e6), 0.0, 3e-9)


def test_flags_follow_long_pulses():
    edges = 20e-9 * np.arange(6)
    flags = lock_time.flagged_cycles([(0.0, 0.5e-9), (20e-9, 45e-9), (80e-9, 81.5e-9)], edges)
    assert list(flags) == [False, True, True, False, True, False]


def test_lock_needs_clear_cycles_and_good_counts():
    flags = np.zeros(64, dtype=bool)
    flags[10] = True
    assert lock_time.lock_cycle(flags, np.full(4, 16)) == 43
    assert lock_time.lock_cycle(flags, np.array([16, 14, 16, 16])) == 49
    assert lock_time.lock_cycle(flags, np.array([16, 14, 18, 18])) is None


def test_settled_cycle_needs_the_error_to_stay_inside():
    errors = np.array([1e-9] * 5 + [100e-12] * 30)
    assert lock_time.settled_cycle(errors) == 30
    errors[-1] = 200e-12
    assert lock_time.settled_cycle(errors) is None


def test_the_search_error_is_run_too():
    plain = lock_time.worst_lock_time_s({16: blocks(16)})
    with_search = lock_time.worst_lock_time_s({16: blocks(16)}, {16: 0.16})
    assert with_search > plain
    assert lock_time.worst_lock_time_s({16: blocks(16)}, {8: 0.16}) == plain
