import math

import numpy as np
import pytest

from model import cycle_model, lock_time, logic_sequence
from model.lockdet_thresholds import THRESHOLDS_NS

RING_GAIN = 1.5e9
C1 = 40e-12
REFERENCE = 50e6
PERIOD = 1 / REFERENCE
THRESHOLDS = (1e-9, 1e-9)
DETECTOR = {"CLEAR_CYCLES": 32, "WINDOW_CYCLES": 16, "ERROR_LIMIT": 4}

LOCK_DETECT = """module pll_lock_detect #(
    parameter int CLEAR_CYCLES  = {clear},
    parameter int WINDOW_CYCLES = {window},
    parameter int ERROR_LIMIT   = 4
) (
    input logic clk
);
endmodule
"""


def blocks(divide=16, a=0.314, b=0.0247, limit=math.inf, pumps=True):
    current = b * C1 * divide * REFERENCE * REFERENCE / RING_GAIN if pumps else 0.0
    advance = cycle_model.linear_curve(a, a) if pumps else cycle_model.linear_curve(0.0, 0.0)
    return cycle_model.LoopBlocks(advance, cycle_model.linear_curve(current, current), RING_GAIN, C1, divide,
                                  divider_limit_hz=limit)


def detector_rtl(folder, clear=32, window=16):
    (folder / "pll_lock_detect.sv").write_text(LOCK_DETECT.format(clear=clear, window=window))
    return folder


# the sequence read from the RTL

def test_a_locked_loop_follows_the_rtls_own_counts():
    # clear samples from the first edge after hold release, two windows, and lock one edge later
    detector = logic_sequence.lock_detector()
    edges = max(detector["CLEAR_CYCLES"], 2 * detector["WINDOW_CYCLES"]) + 1
    found = lock_time.lock_time_s(blocks(), THRESHOLDS, (0.0,), 1)
    assert found * REFERENCE == pytest.approx(logic_sequence.hold_release_cycles() + edges)


@pytest.mark.parametrize("clear, window, edges", [(32, 16, 33), (40, 16, 41), (24, 16, 33), (32, 24, 49)])
def test_hold_release_and_detector_parameters_set_the_cycles(tmp_path, monkeypatch, clear, window, edges):
    monkeypatch.setattr(logic_sequence, "hold_release_cycles", lambda rtl: 200)
    rtl = detector_rtl(tmp_path, clear, window)
    found = lock_time.lock_time_s(blocks(), THRESHOLDS, (0.0,), 1, rtl)
    assert found == pytest.approx((200 + edges) * PERIOD)


def test_a_detector_without_its_parameters_fails(tmp_path):
    (tmp_path / "pll_lock_detect.sv").write_text(LOCK_DETECT.replace("WINDOW_CYCLES", "WINDOW"))
    with pytest.raises(logic_sequence.SequenceError):
        lock_time.acquisition_cycles(blocks(), 0.0, 0.0, THRESHOLDS, tmp_path)


# lock on the detector's two count windows

def test_lock_needs_the_last_two_windows_good():
    flags = np.zeros(80, dtype=bool)
    assert lock_time.lock_edge(flags, np.full(5, 16), DETECTOR) == 33
    assert lock_time.lock_edge(flags, np.array([14, 16, 16, 16, 16]), DETECTOR) == 49
    assert lock_time.lock_edge(flags, np.array([16, 14, 16, 16, 16]), DETECTOR) == 65
    assert lock_time.lock_edge(flags, np.array([16, 16, 18, 16, 16]), DETECTOR) == 33
    assert lock_time.lock_edge(flags, np.array([15, 17, 16, 16, 16]), DETECTOR) == 33


def test_one_good_window_is_not_lock():
    flags = np.zeros(80, dtype=bool)
    assert lock_time.lock_edge(flags, np.array([16, 18, 16, 18, 16]), DETECTOR) is None
    assert lock_time.lock_edge(flags[:20], np.array([16]), DETECTOR) is None


def test_lock_needs_the_clear_samples_in_a_row():
    flags = np.zeros(80, dtype=bool)
    flags[10] = True
    # flag 10 is taken at edge 12, so 32 clear samples end at edge 44
    assert lock_time.lock_edge(flags, np.full(5, 16), DETECTOR) == 45
    flags[40] = True
    assert lock_time.lock_edge(flags, np.full(5, 16), DETECTOR) == 75


@pytest.mark.parametrize("flags, counts", [(np.zeros(40), np.full(2, 16)), (np.zeros(40, dtype=bool), np.full(2, 16.0)),
                                           (np.zeros((2, 20), dtype=bool), np.full(2, 16))])
def test_garbled_flags_or_counts_fail(flags, counts):
    with pytest.raises(ValueError):
        lock_time.lock_edge(flags, counts, DETECTOR)


# count windows from hold release

def test_count_windows_hold_16_at_any_starting_phase():
    reference = PERIOD * np.arange(64)
    for first in (-9e-9, -2e-9, 0.0, 7e-9):
        feedback = first + PERIOD * np.arange(64)
        counts = lock_time.count_windows(feedback, reference, PERIOD, 16)
        assert list(counts) == [16, 16, 16, 16]


@pytest.mark.parametrize("extra, expected", [(12 * PERIOD - 1e-12, [17, 16]), (12 * PERIOD + 1e-12, [16, 17])])
def test_count_windows_sit_four_edges_before_the_first(extra, expected):
    # hold release one edge before the first reference edge, and three edges of count latency
    reference = PERIOD * np.arange(32)
    feedback = np.sort(np.append(PERIOD * (np.arange(32) + 0.5), extra))
    assert list(lock_time.count_windows(feedback, reference, PERIOD, 16)) == expected


def test_count_windows_carry_the_free_ring_back():
    reference = PERIOD * np.arange(32)
    feedback = 1e-9 + np.arange(40) * PERIOD / 1.25
    assert list(lock_time.count_windows(feedback, reference, PERIOD / 1.25, 16)) == [20, 20]


@pytest.mark.parametrize("feedback, period", [([], PERIOD), ([1e-9, 21e-9], 0.0), ([1e-9, 21e-9], float("nan"))])
def test_count_windows_refuse_missing_input(feedback, period):
    with pytest.raises(ValueError):
        lock_time.count_windows(np.array(feedback), PERIOD * np.arange(32), period, 16)


# phase_error at the corner's threshold

def test_flags_follow_long_pulses_into_the_falling_edge_samples():
    edges = PERIOD * np.arange(6)
    pulses = [(0.0, 0.5e-9, 1), (20e-9, 45e-9, 1), (69e-9, 72e-9, -1), (80e-9, 81.5e-9, 1)]
    flags = lock_time.flagged_cycles(pulses, edges, THRESHOLDS)
    assert list(flags) == [False, True, True, True, True, False]


@pytest.mark.parametrize("thresholds, up, down", [((0.83e-9, 0.82e-9), True, True), ((1.03e-9, 0.97e-9), False, True),
                                                  ((0.97e-9, 1.03e-9), True, False)])
def test_each_side_has_its_own_threshold(thresholds, up, down):
    edges = PERIOD * np.arange(4)
    pulses = [(0.0, 1.0e-9, 1), (40e-9, 41.0e-9, -1)]
    flags = lock_time.flagged_cycles(pulses, edges, thresholds)
    assert (flags[0], flags[2]) == (up, down)


def test_thresholds_come_from_the_corners_table():
    for corner, (up, down) in THRESHOLDS_NS.items():
        assert lock_time.detector_thresholds_s(corner) == pytest.approx((up * 1e-9, down * 1e-9))
    table = {"fast": (0.83, 0.82), "slow": (1.18, 1.12)}
    assert lock_time.detector_thresholds_s("slow", table) == pytest.approx((1.18e-9, 1.12e-9))
    assert lock_time.detector_thresholds_s("fast", table) == pytest.approx((0.83e-9, 0.82e-9))


@pytest.mark.parametrize("corner, table", [("nokit", THRESHOLDS_NS), ("tt", {"tt": (0.0, 1.0)}),
                                           ("tt", {"tt": (1.0, float("nan"))})])
def test_an_unknown_corner_or_garbled_threshold_fails(corner, table):
    with pytest.raises(ValueError):
        lock_time.detector_thresholds_s(corner, table)


@pytest.mark.parametrize("pulse", [(0.0, 2e-9, 0), (2e-9, 0.0, 1)])
def test_garbled_pulses_fail(pulse):
    with pytest.raises(ValueError):
        lock_time.flagged_cycles([pulse], PERIOD * np.arange(4), THRESHOLDS)


def test_a_larger_threshold_never_locks_later():
    loose = lock_time.lock_time_s(blocks(), (1.2e-9, 1.2e-9), (0.08,), 4)
    tight = lock_time.lock_time_s(blocks(), (0.8e-9, 0.8e-9), (0.08,), 4)
    assert loose <= tight


# the start as the logic releases the PFD

@pytest.mark.parametrize("first, pulse", [(-5e-9, (-5e-9, 0.0, -1)), (5e-9, (0.0, 5e-9, 1))])
def test_the_first_reference_edge_reaches_the_pfd(first, pulse):
    run = cycle_model.simulate(blocks(), 4, 0.0, first)
    assert run.pulses[0] == pytest.approx(pulse)
    assert run.start_feedback_period_s == pytest.approx(PERIOD)


def test_a_late_first_edge_is_read_in_the_first_sample():
    run = cycle_model.simulate(blocks(), 4, 0.0, -5e-9)
    assert lock_time.flagged_cycles(run.pulses, run.reference_edges, THRESHOLDS)[0]


@pytest.mark.parametrize("error", [-0.38, 0.36])
def test_the_loop_pulls_in_from_the_kept_bands_held_frequency(error):
    near = lock_time.lock_time_s(blocks(), THRESHOLDS, (0.0,), 4)
    far = lock_time.lock_time_s(blocks(), THRESHOLDS, (error,), 4)
    assert near < far < near + 100 * PERIOD


# acquisition

def test_linear_loop_locks_71_cycles_after_hold_release():
    worst = lock_time.worst_lock_time_s({8: blocks(8), 16: blocks(16)}, THRESHOLDS)
    assert worst * REFERENCE == pytest.approx(logic_sequence.hold_release_cycles() + 71, abs=2)


def test_worst_is_taken_in_either_order():
    slow = blocks(16, a=0.2, b=0.012)
    first = lock_time.worst_lock_time_s({8: blocks(8), 16: slow}, THRESHOLDS)
    second = lock_time.worst_lock_time_s({16: slow, 8: blocks(8)}, THRESHOLDS)
    assert first == second == pytest.approx(lock_time.lock_time_s(slow, THRESHOLDS))
    assert first > lock_time.lock_time_s(blocks(8), THRESHOLDS)


def test_pumps_off_never_lock():
    with pytest.raises(ValueError):
        lock_time.acquisition_cycles(blocks(pumps=False), 0.02, 3e-9, THRESHOLDS)


def test_a_slow_divider_never_locks():
    with pytest.raises(ValueError):
        lock_time.acquisition_cycles(blocks(limit=700e6), 0.0, 3e-9, THRESHOLDS)


def test_settled_edge_needs_the_error_to_stay_inside():
    errors = np.array([1e-9] * 5 + [100e-12] * 30)
    assert lock_time.settled_edge(errors) == 30
    errors[-1] = 200e-12
    assert lock_time.settled_edge(errors) is None
    assert lock_time.settled_edge(np.array([1e-9] * 5 + [100e-12] * 24)) is None


def test_the_search_error_is_run_too():
    plain = lock_time.worst_lock_time_s({16: blocks(16)}, THRESHOLDS)
    with_search = lock_time.worst_lock_time_s({16: blocks(16)}, THRESHOLDS, {16: -0.38})
    assert with_search > plain
    assert lock_time.worst_lock_time_s({16: blocks(16)}, THRESHOLDS, {8: -0.38}) == plain
