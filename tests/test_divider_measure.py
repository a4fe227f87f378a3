import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider_measure as measure  # noqa: E402

VDD = 1.8
STEP = 5e-12


def ring_wave(frequency, stop, swing=0.9):
    time = np.arange(0, stop, STEP)
    return time, swing / 2 * np.sin(2 * np.pi * frequency * time)


def square(time, rises, width, ramp=30e-12):
    """A CMOS output that rises at each time in rises and falls width later."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp, 0, 1)
        down = np.clip((time - rise - width) / ramp, 0, 1)
        value += VDD * (up - down)
    return value


def divider_output(time, frequency, divide, delay, skip=(), extra=()):
    """Rises once every divide ring periods after a fixed delay; skip drops rises, extra moves one by a period."""
    period = 1 / frequency
    rises = []
    for index, rise in enumerate(np.arange(delay, time[-1] - 3 * period, divide * period)):
        if index in skip:
            continue
        rises.append(rise + (period if index in extra else 0))
    return square(time, rises, 2 * period)


def counts_for(frequency, divide, stop, start=5e-9, **changes):
    time, ring = ring_wave(frequency, stop)
    output = divider_output(time, frequency, divide, 0.9e-9, **changes)
    return measure.periods_per_output(measure.ring_edges(time, ring), measure.logic_edges(time, output, VDD), start)


def test_exact_division_counts_n_ring_periods():
    counts = counts_for(1.5e9, 10, 60e-9)
    assert counts.size >= 6
    assert np.all(counts == 10)
    assert not measure.miscounted(counts, 10, 4)


def test_a_factor_of_two_is_a_miscount():
    counts = counts_for(1.5e9, 10, 60e-9)
    assert measure.miscounted(counts, 20, 4)
    assert measure.miscounted(counts, 5, 4)


def test_a_dropped_output_edge_is_a_miscount():
    counts = counts_for(1.5e9, 8, 60e-9, skip=(4,))
    assert 16 in counts
    assert measure.miscounted(counts, 8, 4)


def test_a_swallowed_ring_edge_is_a_miscount():
    counts = counts_for(2e9, 12, 60e-9, extra=(4,))
    assert sorted(set(counts.tolist())) == [11, 12, 13]
    assert measure.miscounted(counts, 12, 4)


def test_too_few_output_periods_are_a_miscount():
    counts = counts_for(300e6, 16, 200e-9)
    assert np.all(counts == 16)
    assert measure.miscounted(counts, 16, counts.size + 1)
    assert not measure.miscounted(counts, 16, counts.size)
    assert measure.miscounted([], 16, 1)


def test_start_up_edges_are_left_out():
    time, ring = ring_wave(1e9, 40e-9)
    output = square(time, [0.7e-9, 1.9e-9] + list(np.arange(10.2e-9, 37e-9, 8e-9)), 2e-9)
    counts = measure.periods_per_output(measure.ring_edges(time, ring), measure.logic_edges(time, output, VDD), 5e-9)
    assert counts.tolist() == [8, 8, 8]


def test_frequency_of_the_ring():
    for frequency in (300e6, 2.2e9):
        time, ring = ring_wave(frequency, 30e-9)
        assert measure.frequency(measure.ring_edges(time, ring)) == pytest.approx(frequency, rel=1e-3)


def test_edges_are_rising_ones():
    time = np.arange(0, 10e-9, STEP)
    output = square(time, [2e-9, 6e-9], 1e-9, ramp=100e-12)
    assert measure.logic_edges(time, output, VDD) == pytest.approx([2.05e-9, 6.05e-9], abs=2e-12)
    assert measure.logic_edges(time, VDD - output, VDD) == pytest.approx([3.05e-9, 7.05e-9], abs=2e-12)


def test_hysteresis_ignores_a_runt_and_counts_a_ringing_edge_once():
    time = np.arange(0, 10e-9, STEP)
    runt = 0.55 * VDD * np.exp(-(((time - 2e-9) / 0.2e-9) ** 2))
    ringing = np.where(time > 5e-9, VDD * (1 - np.exp(-(time - 5e-9) / 0.1e-9) * np.cos((time - 5e-9) / 0.05e-9)), 0)
    edges = measure.logic_edges(time, runt + ringing, VDD)
    assert edges.size == 1
    assert 5e-9 < edges[0] < 5.1e-9


@pytest.mark.parametrize(
    "time, value",
    [
        (np.linspace(0, 1e-9, 50), np.full(50, np.nan)),
        (np.linspace(1e-9, 0, 50), np.sin(np.linspace(0, 20, 50))),
        (np.linspace(0, 1e-9, 50), np.zeros(49)),
        (np.linspace(0, 1e-9, 50), np.zeros(50)),
        (np.array([]), np.array([])),
        (np.zeros((2, 50)), np.zeros((2, 50))),
    ],
)
def test_a_garbled_ring_record_raises(time, value):
    with pytest.raises(measure.MeasureError):
        measure.ring_edges(time, value)


def test_garbled_edges_and_arguments_raise():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency([2e-9, 1e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        measure.periods_per_output([1e-9], [2e-9, 3e-9], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.periods_per_output([1e-9, 2e-9, 3e-9], [2e-9, 3e-9], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.logic_edges(np.linspace(0, 1e-9, 10), np.zeros(10), 0)
    with pytest.raises(measure.MeasureError):
        measure.miscounted([8, 8], 0, 2)


def test_only_periods_between_start_and_stop_are_counted():
    frequency = 1e9
    time, ring = ring_wave(frequency, 80e-9)
    rises = list(np.arange(0.9e-9, 40e-9, 8e-9)) + list(np.arange(40.9e-9, 77e-9, 10e-9))
    output = square(time, rises, 2e-9)
    ring_edges = measure.ring_edges(time, ring)
    output_edges = measure.logic_edges(time, output, VDD)
    assert measure.periods_per_output(ring_edges, output_edges, 1e-9, 41e-9).tolist() == [8, 8, 8, 8]
    assert measure.periods_per_output(ring_edges, output_edges, 41e-9, 80e-9).tolist() == [10, 10]
    assert measure.periods_per_output(ring_edges, output_edges, 1e-9).tolist() == [8, 8, 8, 8, 10, 10, 10]
    with pytest.raises(measure.MeasureError):
        measure.periods_per_output(ring_edges, output_edges, 40e-9, 40e-9)


def test_fastest_period_in_both_orders():
    edges = np.cumsum([0, 1e-9, 1e-9, 0.8e-9, 1e-9, 1.2e-9])
    assert measure.fastest(edges) == pytest.approx(1.25e9)
    assert measure.fastest(edges[-1] - edges[::-1]) == pytest.approx(1.25e9)
    assert measure.fastest([0, 2e-9]) == pytest.approx(0.5e9)


def test_fastest_of_a_ring_speeding_up_during_a_pulse():
    # 800 MHz with a 3 ns stretch at 1040 MHz (30 % faster)
    time = np.arange(0, 30e-9, STEP)
    instant = np.where((time > 10e-9) & (time < 13e-9), 1.04e9, 0.8e9)
    ring = 0.3 * np.sin(2 * np.pi * np.cumsum(instant) * STEP)
    assert measure.fastest(measure.ring_edges(time, ring)) == pytest.approx(1.04e9, rel=0.01)


def test_fastest_refuses_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.fastest([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.fastest([1e-9, 1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.fastest(np.zeros((2, 3)))


def test_jitter_about_a_ring_edge_is_no_miscount():
    ring = np.arange(0, 60e-9, 1e-9) + 0.1e-12
    for sign in (1, -1):
        output = np.arange(8e-9, 57e-9, 8e-9) + sign * 0.02e-9 * (-1) ** np.arange(7)
        unaligned = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(output[:-1], output[1:])]
        assert sorted(set(unaligned)) == [7, 9]
        assert measure.periods_per_output(ring, output, 1e-9).tolist() == [8] * 6


def test_a_lost_ring_edge_still_counts_after_alignment():
    ring = np.delete(np.arange(0, 60e-9, 1e-9) + 0.1e-12, 30)
    output = np.arange(8e-9, 57e-9, 8e-9) + 0.02e-9 * (-1) ** np.arange(7)
    counts = measure.periods_per_output(ring, output, 1e-9).tolist()
    assert sorted(counts) == [7, 8, 8, 8, 8, 8]


def test_alignment_offset():
    ring = np.arange(0, 20e-9, 1e-9)
    for output in (np.array([4.9e-9, 12.9e-9]), np.array([4.1e-9, 12.1e-9])):
        moved = measure.aligned(ring, output)
        assert np.all(moved <= output)
        assert (moved * 1e9) % 1 == pytest.approx([0.5, 0.5], abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.aligned(ring[:1], np.array([4.9e-9]))


def test_alignment_holds_while_pulses_stretch_the_ring():
    periods = np.where((np.arange(120) // 10) % 2 == 0, 0.5e-9, 0.8e-9)
    ring = np.concatenate([[0.0], np.cumsum(periods)])
    delay = 0.7e-9
    output = ring[8:-8:8] + delay
    unaligned = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(output[:-1], output[1:])]
    assert unaligned != [8] * len(unaligned)
    assert measure.periods_per_output(ring, output, 1e-9).tolist() == [8] * (output.size - 1)


def bias_sweep():
    vctrl = np.linspace(0.7, 0.1, 301)
    vbn = 1.0 + 0.5 * (0.7 - vctrl)
    vbp = vctrl - 0.02
    return vctrl, vbn, vbp


def test_matched_control_finds_the_held_vbn():
    vctrl, vbn, vbp = bias_sweep()
    matched, found_vbp = measure.matched_control(vctrl, vbn, vbp, 1.1)
    assert matched == pytest.approx(0.5, abs=1e-9)
    assert found_vbp == pytest.approx(0.48, abs=1e-9)
    assert measure.matched_control(vctrl, vbn, vbp, 1.2)[0] == pytest.approx(0.3, abs=1e-9)


def test_matched_control_refuses_a_held_vbn_outside_the_sweep():
    vctrl, vbn, vbp = bias_sweep()
    for held in (0.99, 1.31, np.nan):
        with pytest.raises(measure.MeasureError):
            measure.matched_control(vctrl, vbn, vbp, held)


@pytest.mark.parametrize("garble", ["rising vctrl", "falling vbn", "flat vbn", "nan", "short", "unequal"])
def test_matched_control_refuses_a_garbled_sweep(garble):
    vctrl, vbn, vbp = bias_sweep()
    if garble == "rising vctrl":
        vctrl, vbn, vbp = vctrl[::-1], vbn[::-1], vbp[::-1]
    elif garble == "falling vbn":
        vbn = vbn[::-1]
    elif garble == "flat vbn":
        vbn = vbn.copy()
        vbn[100:110] = vbn[100]
    elif garble == "nan":
        vbp = vbp.copy()
        vbp[5] = np.nan
    elif garble == "short":
        vctrl, vbn, vbp = vctrl[:1], vbn[:1], vbp[:1]
    else:
        vbp = vbp[:-1]
    with pytest.raises(measure.MeasureError):
        measure.matched_control(vctrl, vbn, vbp, 1.1)


def write_sweep(path, vctrl, vbn, vbp, second=None):
    second = vctrl if second is None else second
    np.savetxt(path, np.column_stack([vctrl, vbn, second, vbp]))
    return path


def test_read_sweep_gives_the_columns_in_order(tmp_path):
    vctrl, vbn, vbp = bias_sweep()
    read = measure.read_sweep(write_sweep(tmp_path / "bias_sweep.txt", vctrl, vbn, vbp))
    for found, written in zip(read, (vctrl, vbn, vbp)):
        assert found == pytest.approx(written, abs=1e-12)
    matched, found_vbp = measure.matched_control(*read, 1.1)
    assert matched == pytest.approx(0.5, abs=1e-9)
    assert found_vbp == pytest.approx(0.48, abs=1e-9)


@pytest.mark.parametrize("garble", ["missing", "empty", "text", "three columns", "vctrl differs"])
def test_read_sweep_refuses_a_missing_or_garbled_file(tmp_path, garble):
    vctrl, vbn, vbp = bias_sweep()
    path = tmp_path / "bias_sweep.txt"
    if garble == "empty":
        path.write_text("")
    elif garble == "text":
        path.write_text("vctrl vbn vctrl vbp\n0.7 1.0 0.7 0.68\n")
    elif garble == "three columns":
        np.savetxt(path, np.column_stack([vctrl, vbn, vbp]))
    elif garble == "vctrl differs":
        write_sweep(path, vctrl, vbn, vbp, second=vctrl - 0.01)
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(path)


def test_counting_step_follows_a_fast_ring():
    assert measure.counting_step(1.6e9, 25) == pytest.approx(25e-12)
    assert measure.counting_step(1.6e9, 50) == pytest.approx(12.5e-12)


def test_counting_step_is_capped_for_a_slow_ring():
    assert measure.counting_step(76e6, 25) == pytest.approx(measure.LONGEST_STEP)
    assert measure.counting_step(76e6, 25) < 1 / (25 * 76e6) / 10
    assert measure.LONGEST_STEP == pytest.approx(50e-12)


@pytest.mark.parametrize("frequency, points", [(0, 25), (-76e6, 25), (np.nan, 25), (np.inf, 25), (76e6, 0), (76e6, np.nan)])
def test_counting_step_refuses_garbled_input(frequency, points):
    with pytest.raises(measure.MeasureError):
        measure.counting_step(frequency, points)
