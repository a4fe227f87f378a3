import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ring  # noqa: E402
from benches import ring_measure as measure  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

STEP = 2e-12


def ring_wave(frequency, stop, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, 0.45 * np.sin(2 * np.pi * frequency * time + phase)


# crossings and frequency

def test_rising_crossings_of_a_sine():
    # sin(wt - 0.5) rises through zero 0.5 / w after each whole period
    time, signal = ring_wave(500e6, 10e-9, phase=-0.5)
    offset = 0.5 / (2 * np.pi * 500e6)
    crossings = measure.rising_crossings(time, signal)
    assert np.allclose(crossings, np.arange(5) * 2e-9 + offset, atol=1e-14)


def test_rising_crossings_ignore_falling_edges():
    time, signal = ring_wave(500e6, 10e-9, phase=-0.5)
    offset = 0.5 / (2 * np.pi * 500e6)
    falling = measure.rising_crossings(time, -signal)
    assert np.allclose(falling, np.arange(5) * 2e-9 + 1e-9 + offset, atol=1e-14)


def test_frequency_known_answer():
    time, signal = ring_wave(812.5e6, 30e-9)
    assert measure.frequency(time, signal, start=5e-9) == pytest.approx(812.5e6, rel=1e-6)


def test_frequency_after_a_change_uses_the_late_cycles():
    time = np.arange(0, 40e-9, STEP)
    early = np.sin(2 * np.pi * 400e6 * time)
    late = np.sin(2 * np.pi * 800e6 * (time - 20e-9))
    signal = np.where(time < 20e-9, early, late)
    assert measure.frequency(time, signal, start=20.5e-9) == pytest.approx(800e6, rel=1e-5)


def test_stopped_ring_raises():
    time = np.arange(0, 20e-9, STEP)
    decaying = 0.4 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.where(time > 6e-9, 1e-3, decaying), start=5e-9)


def test_waveform_checks():
    time, signal = ring_wave(1e9, 5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossings(time, signal[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossings(time[::-1], signal)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossings(time, broken)


def test_cycle_frequencies_follow_a_modulation():
    # frequency swept linearly from 700 to 900 MHz over 100 ns
    time = np.arange(0, 100e-9, STEP)
    instantaneous = 700e6 + 2e15 * time
    signal = np.sin(2 * np.pi * np.cumsum(instantaneous) * STEP)
    centres, frequencies = measure.cycle_frequencies(time, signal, start=0)
    assert np.allclose(frequencies, 700e6 + 2e15 * centres, rtol=2e-3)


def test_window_mean():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where(time < 5e-9, 10.0, 2.0)
    assert measure.window_mean(time, values, 5e-9) == pytest.approx(2.0)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, values, 11e-9)


# bands

def test_overlap_known_answer_and_sign():
    # faster band 600 to 1000, slower band 450 to 660: 60 over 600 is 10 %
    assert measure.overlap_pct((600, 1000), (450, 660)) == pytest.approx(10.0)
    # a gap is negative
    assert measure.overlap_pct((600, 1000), (400, 540)) == pytest.approx(-10.0)


def test_overlap_rejects_swapped_edges():
    with pytest.raises(measure.MeasurementError):
        measure.overlap_pct((1000, 600), (450, 660))


def test_band_figures_pick_the_right_ends_and_the_least_overlap():
    edges = [(1000, 1800), (700, 1300), (500, 950), (400, 720)]
    low, high, overlap = measure.band_figures(edges)
    assert low == 400
    assert high == 1800
    # overlaps 30 %, 35.7 %, 44 %: the least is the first
    assert overlap == pytest.approx(30.0)
    # the same overlaps in the other order
    reordered = [(1000, 1800), (740, 1350), (500, 1000), (400, 650)]
    assert measure.band_figures(reordered)[2] == pytest.approx(30.0)


def test_band_figures_need_two_bands():
    with pytest.raises(measure.MeasurementError):
        measure.band_figures([(400, 800)])


def test_setting_for_interpolates_and_prefers_the_middle():
    window = [0.8, 0.95, 1.1]
    table = [[1000, 1400, 1800], [700, 800, 1300], [500, 720, 950]]
    # band 1 has 800 at mid-window, band 2 near its fast end
    band, swing = measure.setting_for(window, table, 800)
    assert band == 1
    assert swing == pytest.approx(0.95)
    band, swing = measure.setting_for(window, table, 1200)
    assert band == 0
    assert swing == pytest.approx(0.875)


def test_setting_for_unreachable_target_raises():
    with pytest.raises(measure.MeasurementError):
        measure.setting_for([0.8, 0.95, 1.1], [[1000, 1400, 1800]], 800)


def test_setting_for_rejects_a_falling_band():
    with pytest.raises(measure.MeasurementError):
        measure.setting_for([0.8, 0.95, 1.1], [[1800, 1400, 1000]], 1200)


# pushing

def test_pushing_known_answer_and_sign():
    # +2 % supply, +0.3 % frequency: 0.15 %/%
    assert measure.pushing_pct_per_pct(800e6, 802.4e6, 1.8, 1.836) == pytest.approx(0.15)
    # -2 % supply, +0.3 % frequency: -0.15 %/%
    assert measure.pushing_pct_per_pct(800e6, 802.4e6, 1.8, 1.764) == pytest.approx(-0.15)


def test_pushing_without_a_step_raises():
    with pytest.raises(measure.MeasurementError):
        measure.pushing_pct_per_pct(800e6, 801e6, 1.8, 1.8)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.05, -0.12, 0.08]) == pytest.approx(0.12)
    assert measure.worst_magnitude([0.08, -0.12, 0.05][::-1]) == pytest.approx(0.12)
    assert measure.worst_magnitude([0.3, 0.1]) == pytest.approx(0.3)
    assert measure.worst_magnitude([0.1, 0.3]) == pytest.approx(0.3)
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([0.1, math.nan])


# edge displacement under ripple

def displaced(amplitude_s, phase, count=160, period=1.25e-9, tone_hz=10e6, slope=0.0, offset=0.0):
    """Reference edges every period and the same edges moved by a line and a tone."""
    reference = 1e-9 + period * np.arange(count)
    moved = reference + offset + slope * reference + amplitude_s * np.cos(2 * np.pi * tone_hz * reference + phase)
    return moved, reference


@pytest.mark.parametrize("amplitude, phase", [(5e-12, 0.0), (9e-12, -2.0), (2e-12, 1.2)])
def test_displacement_tone_known_answer(amplitude, phase):
    # a tone under a line and an offset: the tone's complex amplitude is A exp(j phase)
    moved, reference = displaced(amplitude, phase, slope=1e-4, offset=3e-12)
    times, displacement = measure.edge_displacement(moved, reference, 20e-9, 220e-9)
    assert times[0] >= 20e-9 and times[-1] <= 220e-9
    found = measure.displacement_tones(times, displacement, 10e6)
    assert abs(found.tones[0]) == pytest.approx(amplitude, rel=1e-6)
    assert np.angle(found.tones[0]) == pytest.approx(phase, abs=1e-6)
    assert found.open_pp == pytest.approx(2 * amplitude, rel=1e-3)
    # the line is out of the values, the tone is not
    assert np.allclose(found.values, amplitude * np.cos(2 * np.pi * 10e6 * times + phase), atol=1e-18)


def test_displacement_keeps_its_sign_and_finds_the_second_harmonic():
    # a late edge is a positive displacement; the second harmonic has a tone of its own
    reference = 1e-9 + 1.25e-9 * np.arange(160)
    late = reference + 2e-12
    _, displacement = measure.edge_displacement(late, reference, 20e-9, 220e-9)
    assert np.allclose(displacement, 2e-12)
    harmonic = reference + 4e-12 * np.cos(2 * np.pi * 10e6 * reference) + 1e-12 * np.sin(2 * np.pi * 20e6 * reference)
    found = measure.displacement_tones(*measure.edge_displacement(harmonic, reference, 20e-9, 220e-9), 10e6, 2)
    assert found.tones[0] == pytest.approx(4e-12, abs=1e-18)
    # sin is the real part of -j exp(jwt)
    assert found.tones[1] == pytest.approx(-1e-12j, abs=1e-18)


def test_fdiv_samples_carry_two_harmonics_of_a_10_mhz_tone():
    # ten edges at 50 MHz over two ripple periods, as fdiv gives at N = 16
    times = 41e-9 + 20e-9 * np.arange(10)
    values = 3e-12 * np.cos(2 * np.pi * 10e6 * times + 0.5) + 2e-12 * np.cos(2 * np.pi * 20e6 * times - 1.0)
    found = measure.displacement_tones(times, values + 1e-13 * np.arange(10), 10e6, 2)
    assert found.tones[0] == pytest.approx(3e-12 * np.exp(0.5j), abs=1e-18)
    assert found.tones[1] == pytest.approx(2e-12 * np.exp(-1.0j), abs=1e-18)


def test_edge_displacement_pairs_a_rippled_run_that_starts_an_edge_apart():
    moved, reference = displaced(3e-12, 0.4)
    times, displacement = measure.edge_displacement(moved[3:], reference, 20e-9, 220e-9)
    assert np.max(np.abs(displacement)) <= 3e-12 + 1e-18


def test_edge_displacement_refuses_a_lost_edge_a_short_run_and_garbled_input():
    moved, reference = displaced(3e-12, 0.4)
    lost = np.delete(moved, 60)
    with pytest.raises(measure.MeasurementError):
        measure.edge_displacement(lost, reference, 20e-9, 220e-9)
    with pytest.raises(measure.MeasurementError):
        measure.edge_displacement(moved[:100], reference, 20e-9, 220e-9)
    with pytest.raises(measure.MeasurementError):
        measure.edge_displacement(moved, reference, 20e-9, 25e-9)
    with pytest.raises(measure.MeasurementError):
        measure.edge_displacement(moved[::-1], reference, 20e-9, 220e-9)
    garbled = moved.copy()
    garbled[10] = math.nan
    with pytest.raises(measure.MeasurementError):
        measure.edge_displacement(garbled, reference, 20e-9, 220e-9)


def test_displacement_tones_refuse_too_few_or_too_sparse_edges():
    times = np.linspace(0, 200e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.displacement_tones(times[:5], np.zeros(5), 10e6)
    with pytest.raises(measure.MeasurementError):
        measure.displacement_tones(np.linspace(0, 50e-9, 11), np.zeros(11), 10e6)
    # edges every 20 ns sample 10 and 20 MHz more than twice a period, not 30 MHz
    measure.displacement_tones(times, np.zeros(11), 10e6, 2)
    with pytest.raises(measure.MeasurementError):
        measure.displacement_tones(times, np.zeros(11), 10e6, 3)
    with pytest.raises(measure.MeasurementError):
        measure.displacement_tones(times, np.zeros(11), 10e6, 0)
    with pytest.raises(measure.MeasurementError):
        measure.displacement_tones(times, np.full(11, math.nan), 10e6)


def test_ripple_pushing_known_answer():
    # 0.3 % frequency modulation at 10 MHz from a 0.25 % supply ripple: 1.2 %/%
    times = np.linspace(0, 200e-9, 161)
    frequencies = 800e6 * (1 + 0.003 * np.sin(2 * np.pi * 10e6 * times + 0.7))
    result = measure.ripple_pushing_pct_per_pct(times, frequencies, 10e6, 0.0025)
    assert result == pytest.approx(1.2, rel=1e-6)


def test_ripple_pushing_ignores_other_tones():
    times = np.linspace(0, 200e-9, 161)
    frequencies = 800e6 * (1 + 0.003 * np.sin(2 * np.pi * 10e6 * times) + 0.01 * np.sin(2 * np.pi * 35e6 * times))
    result = measure.ripple_pushing_pct_per_pct(times, frequencies, 10e6, 0.0025)
    assert result == pytest.approx(1.2, rel=0.02)


def test_ripple_pushing_needs_a_whole_period():
    times = np.linspace(0, 50e-9, 41)
    with pytest.raises(measure.MeasurementError):
        measure.ripple_pushing_pct_per_pct(times, np.full_like(times, 800e6), 10e6, 0.0025)


def test_ripple_pushing_removes_a_common_drift():
    # the same 0.2 % drift in both runs, the tone only in the rippled one
    times = np.linspace(0, 125e-9, 101)
    drift = 1 + 0.002 * times / 125e-9
    rippled = 800e6 * (drift + 0.0003 * np.sin(2 * np.pi * 10e6 * times + 1.1))
    reference_times = np.linspace(-1e-9, 126e-9, 90)
    reference = 800e6 * (1 + 0.002 * reference_times / 125e-9)
    result = measure.ripple_pushing_pct_per_pct(times, rippled, 10e6, 0.0025, reference=(reference_times, reference))
    assert result == pytest.approx(0.12, rel=0.01)
    assert measure.ripple_pushing_pct_per_pct(times, rippled, 10e6, 0.0025) > 0.15


def test_ripple_pushing_reference_must_cover_the_run():
    times = np.linspace(0, 125e-9, 101)
    frequencies = np.full_like(times, 800e6)
    short = np.linspace(10e-9, 126e-9, 90)
    with pytest.raises(measure.MeasurementError):
        measure.ripple_pushing_pct_per_pct(times, frequencies, 10e6, 0.0025, reference=(short, np.full_like(short, 8e8)))
    with pytest.raises(measure.MeasurementError):
        measure.ripple_pushing_pct_per_pct(times, frequencies, 10e6, 0.0025, reference=(times[:5], frequencies[:5]))


def test_ripple_pushing_reference_may_miss_one_cycle_at_each_end():
    times = np.linspace(0, 125e-9, 101)
    rippled = 800e6 * (1 + 0.0003 * np.sin(2 * np.pi * 10e6 * times))
    shifted = times[:-1] + 5e-12
    result = measure.ripple_pushing_pct_per_pct(times, rippled, 10e6, 0.0025,
                                                reference=(shifted, np.full_like(shifted, 800e6)))
    assert result == pytest.approx(0.12, rel=0.02)


# duty cycle

def square_wave(frequency, duty, stop, vdd=1.8, ramp=20e-12):
    time = np.arange(0, stop, STEP)
    phase = (time * frequency) % 1
    value = np.where(phase < duty, vdd, 0.0)
    # finite edges, so that crossings fall between samples
    kernel = np.ones(int(ramp / STEP)) / int(ramp / STEP)
    return time, np.convolve(value, kernel, mode="same")


def test_duty_cycle_known_answer():
    time, value = square_wave(800e6, 0.46, 20e-9)
    assert measure.duty_cycle(time, value, 0.9, 2e-9) == pytest.approx(0.46, abs=0.003)
    time, value = square_wave(800e6, 0.54, 20e-9)
    assert measure.duty_cycle(time, value, 0.9, 2e-9) == pytest.approx(0.54, abs=0.003)


def test_duty_cycle_of_an_inverted_clock():
    time, value = square_wave(800e6, 0.3, 20e-9)
    assert measure.duty_cycle(time, 1.8 - value, 0.9, 2e-9) == pytest.approx(0.7, abs=0.003)


def test_duty_cycle_needs_clean_periods():
    time, value = square_wave(800e6, 0.5, 20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, value, 0.9, 17e-9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, np.full_like(time, 1.8), 0.9, 2e-9)
    glitch = value.copy()
    glitch[(time > 5.1e-9) & (time < 5.12e-9)] = 0
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, glitch, 0.9, 2e-9)


def test_slope_sign():
    # vctrl up by 40 mV slows the ring by 80 MHz
    assert measure.slope(0.85, 880e6, 0.89, 800e6) == pytest.approx(-2e9)
    with pytest.raises(measure.MeasurementError):
        measure.slope(0.85, 880e6, 0.85, 800e6)


# files

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([np.arange(5) * 1e-12, np.arange(5), -np.arange(5)]))
    time, first, second = measure.read_columns(path, 2)
    assert np.allclose(first, np.arange(5))
    assert np.allclose(second, -np.arange(5))


def test_read_columns_drops_a_repeated_time(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, [[0, 1.0], [1e-12, 2.0], [1e-12, 3.0], [2e-12, 4.0]])
    time, value = measure.read_columns(path, 1)
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(value, [1.0, 3.0, 4.0])


def test_read_columns_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 x 3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([np.arange(5), np.arange(5)]))
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(short, 2)


# floor

def corner_at(name, temp):
    return sim.Corner(name, 1.71, temp, Path("header.spice"), Path("cells.spice"), Path("."), "")


@pytest.fixture
def probe(monkeypatch):
    calls = []

    def fake_run(corner, title, band, swing, frequency, periods, **options):
        calls.append((corner.name, title, band, swing, frequency))
        return ({"slow": 262e6, "fast": 1100e6}[corner.name],)

    monkeypatch.setattr(ring, "_probed", {})
    monkeypatch.setattr(ring, "run", fake_run)
    return calls


def test_floor_from_one_probe_per_corner(probe):
    slow, fast = corner_at("slow", -40), corner_at("fast", 105)
    assert ring.floor(0, slow) == pytest.approx(0.75 * 262e6)
    assert ring.floor(7, slow) == pytest.approx(0.75 * 262e6 / 3.11)
    assert ring.floor(2, fast) == pytest.approx(0.75 * 1100e6 / 1.58)
    assert ring.floor(0, fast) > ring.floor(0, slow)
    assert len(probe) == 2
    assert {call[1:4] for call in probe} == {("floor_probe", 0, stimulus.window()[0])}
    assert all(call[4] == ring.PROBE_SLOWEST for call in probe)


def test_slowdown_of_each_band():
    assert [ring.slowdown(band) for band in range(8)] == pytest.approx([1, 1.25, 1.58, 1.83, 2.28, 2.53, 2.86, 3.11])
    # band 7 slowest, each band slower than the one before
    assert all(ring.slowdown(band + 1) > ring.slowdown(band) for band in range(7))


def test_floor_fails_on_a_stopped_ring(monkeypatch):
    def stopped(*arguments, **options):
        raise measure.MeasurementError("only 0 periods after 2e-08 s: the ring is not running")

    monkeypatch.setattr(ring, "_probed", {})
    monkeypatch.setattr(ring, "run", stopped)
    with pytest.raises(measure.MeasurementError):
        ring.floor(0, corner_at("slow", -40))


# part of a longer run

def write_run(folder, title, frequency, stop, step=5e-12):
    time = np.linspace(0, stop, round(stop / step) + 1)
    phase = 2 * np.pi * frequency * time
    ring_signal = 0.45 * np.sin(phase)
    current = 1e-3 + 0 * time
    vbn = 0.7 + 0.1 * time / stop
    extra = np.full_like(time, 2e-3)
    clock = np.where(np.sin(phase) > 0, 1.8, 0.0)
    buffer_current = np.full_like(time, 0.5e-3)
    trim = 0.9 + 0.1 * time / stop
    switch_current = np.full_like(time, 0.2e-3)
    columns = [time, ring_signal, current, vbn, extra, clock, buffer_current, trim, switch_current]
    np.savetxt(folder / f"{title}.txt", np.column_stack(columns))


def test_measured_window_of_a_longer_run(tmp_path):
    corner = sim.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    write_run(tmp_path, "long", 800e6, 60e-9)
    write_run(tmp_path, "short", 800e6, 20e-9)
    long = ring.measured(corner, "long", 5e-9, 20e-9, outputs=True)
    short = ring.measured(corner, "short", 5e-9, 20e-9, outputs=True)
    assert long[0] == pytest.approx(800e6, rel=1e-6)
    assert long[0] == pytest.approx(short[0], rel=1e-9)
    # vbn ramps over the run, so its mean tells which window was taken
    assert short[2] == pytest.approx(0.7 + 0.1 * 12.5e-9 / 20e-9, rel=1e-4)
    assert long[2] == pytest.approx(0.7 + 0.1 * 12.5e-9 / 60e-9, rel=1e-4)
    assert long[5] == pytest.approx(0.5, abs=0.01)
    assert long[6] == pytest.approx(0.5e-3)
    # the trim is the last sample in the window
    assert long[7] == pytest.approx(0.9 + 0.1 * 20e-9 / 60e-9, rel=1e-4)
    assert long[8] == pytest.approx(0.2e-3)


def test_measured_refuses_a_run_too_short_or_missing(tmp_path):
    corner = sim.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    write_run(tmp_path, "short", 800e6, 20e-9)
    with pytest.raises(measure.MeasurementError):
        ring.measured(corner, "short", 5e-9, 30e-9, outputs=True)
    with pytest.raises(measure.MeasurementError):
        ring.measured(corner, "absent", 5e-9, 20e-9)
    # four columns where eight are expected
    with pytest.raises(measure.MeasurementError):
        np.savetxt(tmp_path / "narrow.txt", np.column_stack([np.arange(10) * 1e-9] + [np.ones(10)] * 4))
        ring.measured(corner, "narrow", 1e-9, 5e-9, outputs=True)


def test_tuning_steps_follow_the_expected_frequency(monkeypatch):
    # a ring that rises and divides exactly as the sizing assumes gets 50 points a cycle everywhere
    band0 = [300e6, 300e6 * ring.BAND0_RISE[0], 300e6 * ring.BAND0_RISE[0] * ring.BAND0_RISE[1]]
    steps = {}

    def fake_run(corner, title, band, swing, frequency, periods, points=60, **options):
        point = ring.NAMES.index(title.split("_")[-1]) if title.startswith("tune") else 0
        found = band0[point] / ring.slowdown(band)
        steps[title] = (1 / (points * frequency), found, frequency, periods / frequency)
        return found, 0.0, 0.0, 1e-3 * (band + 1), None

    monkeypatch.setattr(ring, "_probed", {})
    monkeypatch.setattr(ring, "run", fake_run)
    table, replica_error = ring.tuning(corner_at("slow", -40), stimulus.window())
    assert table[7][2] == pytest.approx(band0[2] / 3.11)
    assert replica_error == pytest.approx(8e-3)
    for title, (step, found, frequency, measured) in steps.items():
        if title.startswith("tune"):
            band = int(title[6])
            assert 1 / (step * found) == pytest.approx(50), title
            assert frequency == pytest.approx(0.75 * 300e6 / ring.slowdown(band)), title
    # five periods of the floor at the slow end, then of three quarters of the point below
    assert steps["tune_b2_lo"][3] == pytest.approx(5 / (0.75 * 300e6 / 1.58))
    assert steps["tune_b2_mid"][3] == pytest.approx(5 / (0.75 * 300e6 / 1.58))
    assert steps["tune_b2_hi"][3] == pytest.approx(5 / (0.75 * band0[1] / 1.58))


def test_measured_takes_the_stop_the_deck_rounded(tmp_path):
    corner = sim.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    write_run(tmp_path, "rounded", 800e6, 2.00001e-08)
    assert ring.measured(corner, "rounded", 5e-9, 2.000014e-08, outputs=True)[0] == pytest.approx(800e6, rel=1e-6)


def test_duty_cycles_follow_each_period():
    time, value = square_wave(400e6, 0.48, 30e-9)
    rises, shares = measure.duty_cycles(time, value, 0.9, 2e-9)
    assert rises.size == shares.size
    assert np.all(np.abs(shares - 0.48) < 0.003)
    assert np.allclose(np.diff(rises), 2.5e-9, rtol=1e-3)


def test_duty_cycle_error_picks_the_worst_in_either_order():
    assert measure.duty_cycle_error_pct([0.49, 0.525]) == pytest.approx(2.5)
    assert measure.duty_cycle_error_pct([0.525, 0.49]) == pytest.approx(2.5)
    assert measure.duty_cycle_error_pct([0.47, 0.51]) == pytest.approx(3.0)
    assert measure.duty_cycle_error_pct([0.51, 0.47]) == pytest.approx(3.0)


def test_duty_cycle_error_refuses_garbage():
    for duties in ([], [float("nan")], [0.5, 1.2], [0.0]):
        with pytest.raises(measure.MeasurementError):
            measure.duty_cycle_error_pct(duties)


def test_trim_for_half_interpolates():
    # 46 % at 0.8 V and 52 % at 1.1 V cross one half at 1.0 V
    assert measure.trim_for_half((0.8, 1.1), (0.46, 0.52)) == pytest.approx(1.0)
    assert measure.trim_for_half((0.8, 1.1), (0.52, 0.55)) == pytest.approx(0.6)


def test_trim_for_half_refuses_a_falling_or_garbled_pair():
    with pytest.raises(measure.MeasurementError):
        measure.trim_for_half((0.8, 1.1), (0.52, 0.46))
    with pytest.raises(measure.MeasurementError):
        measure.trim_for_half((1.1, 0.8), (0.46, 0.52))
    with pytest.raises(measure.MeasurementError):
        measure.trim_for_half((0.8, 1.1), (float("nan"), 0.52))
    with pytest.raises(measure.MeasurementError):
        measure.trim_for_half((0.8,), (0.46,))


def test_settling_time_of_an_exponential():
    times = np.linspace(0, 1e-6, 801)
    values = 0.5 - 0.1 * np.exp(-times / 100e-9)
    # 0.1 exp(-t / 100 ns) falls to 0.005 at 300 ns
    assert measure.settling_time(times, values, 0.005) == pytest.approx(300e-9, abs=3e-9)
    assert measure.settling_time(times, 1 - values, 0.005) == pytest.approx(300e-9, abs=3e-9)


def test_settling_time_refuses_an_unsettled_or_short_run():
    times = np.linspace(0, 1e-6, 801)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(times, 0.4 + 0.1 * times / 1e-6, 0.005)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(times[:5], times[:5], 0.005)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(times, np.full_like(times, np.nan), 0.005)


# corrector preset

def preset_with(monkeypatch, duty_of_trim):
    def fake_run(corner, title, band, swing, frequency, periods, trim=None, **options):
        return (frequency, 0.0, 0.0, 0.0, None, duty_of_trim(trim))

    monkeypatch.setattr(ring, "run", fake_run)
    return ring.corrector_preset(corner_at("slow", -40), "400", 5, 0.9, 400e6)


def test_preset_finds_the_half_point_of_a_straight_line(monkeypatch):
    assert preset_with(monkeypatch, lambda trim: 0.5 + 0.15 * (trim - 0.8)) == pytest.approx(0.8, abs=1e-6)
    assert preset_with(monkeypatch, lambda trim: 0.5 + 0.15 * (trim - 0.65)) == pytest.approx(0.65, abs=1e-6)


def test_preset_brackets_a_guess_that_lands_on_a_preset_trim(monkeypatch):
    # as at ff_hot: the guess falls 2 mV from the upper preset, and there the noise outweighs the slope
    def duty(trim):
        if trim == ring.PRESET_TRIMS[0]:
            return 0.4602
        if trim == ring.PRESET_TRIMS[1]:
            return 0.50015
        return 0.50041

    found = preset_with(monkeypatch, duty)
    low, high = ring.PRESET_TRIMS
    guess = low + (0.5 - 0.4602) * (high - low) / (0.50015 - 0.4602)
    assert found == pytest.approx(guess - 0.00041 * (guess - low) / (0.50041 - 0.4602), abs=1e-9)
    assert found < guess < high


def test_preset_past_both_trims_is_refined_with_the_farther(monkeypatch):
    # as at ff_hot on the 0.7 V window: the guess lands 11 mV past the upper preset, still under one
    # half, and reads lower than that preset
    def duty(trim):
        if trim == ring.PRESET_TRIMS[0]:
            return 0.4606
        if trim == ring.PRESET_TRIMS[1]:
            return 0.49892
        return 0.4975

    found = preset_with(monkeypatch, duty)
    low, high = ring.PRESET_TRIMS
    guess = high + (0.5 - 0.49892) * (high - low) / (0.49892 - 0.4606)
    assert high < guess < high + 0.02
    assert found == pytest.approx(guess + (0.5 - 0.4975) * (guess - low) / (0.4975 - 0.4606), abs=1e-9)
    assert found > guess


def test_preset_refuses_a_duty_cycle_that_falls_with_the_trim(monkeypatch):
    with pytest.raises(measure.MeasurementError):
        preset_with(monkeypatch, lambda trim: 0.5 - 0.15 * (trim - 0.8))


# bypass exit

VDD = 1.8
EDGE = 20e-12
EXIT_STEP = 5e-12


def toggling(edges, stop, start_high=False):
    """A waveform between 0 and VDD that toggles at each edge time, with EDGE-long ramps."""
    times, levels = [0.0], [VDD if start_high else 0.0]
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2]
        levels += [levels[-1], VDD - levels[-1]]
    times.append(stop)
    levels.append(levels[-1])
    grid = np.arange(0, stop, EXIT_STEP)
    return grid, np.interp(grid, times, levels)


def clock_edges(start, stop, high, low):
    edges = []
    time = start
    while time < stop:
        edges += [time, time + high]
        time += high + low
    return [edge for edge in edges if edge < stop]


WRITE = 55.3e-9


def handover(reference_high=10e-9, ring_high=0.6e-9, ring_period=1.25e-9, stop=200e-9, extra=()):
    """clk_out on a reference from 5 ns until its fall at 55 ns, then on the ring from 57 ns."""
    reference = clock_edges(5e-9, 55.1e-9, reference_high, 20e-9 - reference_high)
    ring_edges = clock_edges(57e-9, stop - 0.1e-9, ring_high, ring_period - ring_high)
    return toggling(sorted(reference + ring_edges + list(extra)), stop)


def exit_figures(time, clock):
    return measure.bypass_exit(time, clock, VDD, WRITE, 24e-9, WRITE + 26e-9, 100)


def test_shortest_in_either_order_and_a_missing_kind():
    assert measure.shortest([(0, 3, True), (3, 5, False), (5, 6, True), (6, 10, False)]) == (1, 2)
    assert measure.shortest([(0, 1, True), (1, 5, False), (5, 8, True), (8, 10, False)]) == (1, 2)
    with pytest.raises(measure.MeasurementError):
        measure.shortest([(0, 1, True), (2, 3, True)])


def test_exit_duty_over_the_first_cycles_only():
    # 100 cycles at 46 %, then 54 %
    early = clock_edges(1e-9, 126e-9, 0.575e-9, 0.675e-9)
    late = clock_edges(126e-9, 200e-9, 0.675e-9, 0.575e-9)
    time, clock = toggling(early + late, 200e-9)
    output = measure.bypass_measure.pulses(time, clock, VDD / 2)
    assert measure.exit_duty_pct(output, 0.5e-9, 100) == pytest.approx(46, abs=0.05)
    assert measure.exit_duty_pct(output, 140e-9, 20) == pytest.approx(54, abs=0.05)
    with pytest.raises(measure.MeasurementError):
        measure.exit_duty_pct(output, 150e-9, 100)


def test_clean_exit():
    time, clock = handover()
    found = exit_figures(time, clock)
    assert found["duty_pct"] == pytest.approx(48, abs=0.05)
    assert found["runt_pulses"] == 0
    # the ring's 600 ps high time sets the threshold
    assert found["runt_threshold"] == pytest.approx(590e-12, abs=1e-13)
    assert found["shortest_pulse"] == pytest.approx(600e-12, abs=1e-13)


def test_threshold_from_whichever_clock_is_shorter():
    # a reference with 500 ps high pulses against the ring's 600 ps
    time, clock = handover(reference_high=0.5e-9)
    assert exit_figures(time, clock)["runt_threshold"] == pytest.approx(490e-12, abs=1e-13)
    # and a ring with 550 ps low pulses against a 10 ns reference
    time, clock = handover(ring_high=0.7e-9)
    assert exit_figures(time, clock)["runt_threshold"] == pytest.approx(540e-12, abs=1e-13)


def test_runt_and_glitch_at_the_handover():
    # a 300 ps high pulse in the gap between the two clocks
    time, clock = handover(extra=(56e-9, 56.3e-9))
    found = exit_figures(time, clock)
    assert found["runt_pulses"] == 1
    assert found["runts"][0][2]
    assert found["runts"][0][1] - found["runts"][0][0] == pytest.approx(300e-12, abs=1e-13)
    time, clock = handover()
    clock[(time > 56e-9) & (time < 56.1e-9)] = 0.7
    found = exit_figures(time, clock)
    assert found["runt_pulses"] == 1
    assert len(found["glitches"]) == 1


def test_exit_fails_without_either_clock():
    time, clock = handover()
    silent_reference = np.where(time < WRITE, 0.0, clock)
    with pytest.raises(measure.MeasurementError):
        exit_figures(time, silent_reference)
    stuck = np.where(time < 56e-9, clock, 0.0)
    with pytest.raises(measure.MeasurementError):
        exit_figures(time, stuck)


def test_exit_fails_on_a_reference_pulse_after_the_write():
    # the switch passes one more reference pulse, at 65 ns, before the ring
    time, clock = handover(extra=(65e-9, 75e-9))
    with pytest.raises(measure.MeasurementError):
        exit_figures(time, clock)


def test_exit_refuses_garbled_input():
    time, clock = handover()
    with pytest.raises(measure.MeasurementError):
        measure.bypass_exit(time, clock, VDD, WRITE, WRITE + 1e-9, WRITE + 26e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.bypass_exit(time, clock, VDD, WRITE, 24e-9, 250e-9, 100)
    broken = clock.copy()
    broken[1000] = np.nan
    with pytest.raises(measure.MeasurementError):
        exit_figures(time, broken)


def test_trim_drift_sign_and_range():
    time = np.linspace(0, 100e-9, 101)
    trim = 0.87 - 0.01 * time / 100e-9
    assert measure.trim_drift(time, trim, 0.87, 50e-9) == pytest.approx(-0.005)
    assert measure.trim_drift(time, trim[::-1], 0.86, 50e-9) == pytest.approx(0.005)
    with pytest.raises(measure.MeasurementError):
        measure.trim_drift(time, trim, 0.87, 150e-9)
    trim[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.trim_drift(time, trim, 0.87, 50e-9)


# the bench's exit deck and its end where no band reaches

def test_exit_write_follows_a_reference_falling_edge():
    write = ring.exit_write_time()
    since_rise = (write - ring.CLOCK_TO_OUTPUT - ring.REFERENCE_FIRST_RISE) % ring.REFERENCE_PERIOD
    assert since_rise == pytest.approx(ring.REFERENCE_PERIOD / 2)
    assert write == pytest.approx(55.3e-9)


def test_exit_deck_drives_the_switch_from_the_reference():
    corner = sim.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), "")
    text = ring.deck(corner, "exit800", 1, 0.95, 190e-9, 25e-12, outputs=True, trim=0.87, exit_write=55.3e-9)
    assert "xsel clk_ring ref pd bypass ring_on" in text
    assert f"ref {stimulus.CLOCK_BUFFER}" in text
    assert "pulse(0 1.8 5e-09 1e-10 1e-10 9.9e-09 2e-08)" in text
    assert "xtie_bypass" not in text and "xtie_ring_on" not in text and "xtie_pd" in text
    bypass = next(line for line in text.splitlines() if line.startswith("v_bypass_source"))
    assert "5.53e-08 1.8 5.54e-08 0" in bypass
    # the ordinary duty deck keeps the switch on the ring with its reference input tied
    plain = ring.deck(corner, "duty400", 5, 0.95, 130e-9, 50e-12, outputs=True, trim=0.87)
    assert "xsel clk_ring ref_idle" in plain and "xtie_bypass" in plain and "v_reference" not in plain


def test_setting_for_tells_an_unreachable_target_from_a_bad_table():
    with pytest.raises(measure.UnreachableTarget):
        measure.setting_for([0.8, 0.95, 1.1], [[1000, 1400, 1800]], 800)
    with pytest.raises(measure.MeasurementError) as error:
        measure.setting_for([0.8, 0.95, 1.1], [[1800, 1400, 1000]], 1200)
    assert not isinstance(error.value, measure.UnreachableTarget)


def tuning_only(monkeypatch, capsys, corner, table):
    """The ring bench's output on a stand-in tuning table, failing if it runs anything past the tuning."""
    def no_more(*arguments, **options):
        raise AssertionError("the bench ran past its tuning")

    monkeypatch.setattr(sim, "corner", lambda: corner)
    monkeypatch.setattr(ring, "tuning", lambda corner, window: (table, 2e-3))
    monkeypatch.setattr(ring, "run", no_more)
    monkeypatch.setattr(sys, "argv", ["ring.py"])
    ring.main()
    return capsys.readouterr()


def test_bench_ends_after_its_tuning_where_no_band_reaches(monkeypatch, capsys, tmp_path):
    corner = sim.Corner("ff_hot", 1.71, 105, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    # every band above 400 MHz, as at ff, 105 C
    table = [[f * 1e6 for f in (1100 - 80 * band, 1400 - 100 * band, 1700 - 120 * band)] for band in range(8)]
    out, err = tuning_only(monkeypatch, capsys, corner, table)
    assert "band_low_mhz = 540.0" in out
    assert "band_high_mhz = 1700.0" in out
    assert "cpu_s = " in out
    assert "no band reaches 400.0 MHz" in err


@pytest.mark.parametrize("name, vdd, temp", [("ss", 1.71, -40), ("ff_hot", 1.89, 105)])
def test_bench_ends_after_its_tuning_away_from_the_corner(monkeypatch, capsys, tmp_path, name, vdd, temp):
    corner = sim.Corner(name, vdd, temp, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    table = [[f * 1e6 for f in (1100 - 100 * band, 1400 - 130 * band, 1700 - 160 * band)] for band in range(8)]
    out, err = tuning_only(monkeypatch, capsys, corner, table)
    assert "band_low_mhz = 400.0" in out and "band_high_mhz = 1700.0" in out
    assert f"not {name}'s own conditions" in err


def test_bench_still_fails_on_a_band_that_falls(monkeypatch, tmp_path):
    corner = sim.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    table = [[1100e6, 1400e6, 1700e6]] * 7 + [[500e6, 450e6, 400e6]]
    monkeypatch.setattr(sim, "corner", lambda: corner)
    monkeypatch.setattr(ring, "tuning", lambda corner, window: (table, 2e-3))
    monkeypatch.setattr(sys, "argv", ["ring.py"])
    with pytest.raises(measure.MeasurementError):
        ring.main()


def test_fastest_band_run_tunes_band_zero_alone(monkeypatch, capsys, tmp_path):
    corner = sim.Corner("ss_cold", 1.71, -40, Path("header.spice"), Path("cells.spice"), tmp_path, "")
    asked = []

    def band_zero(corner, window, bands=ring.BANDS):
        asked.append(bands)
        return [[160e6, 584e6, 917.3e6]], 3.5e-3

    def no_more(*arguments, **options):
        raise AssertionError("the bench ran past band 0")

    monkeypatch.setattr(sim, "corner", lambda: corner)
    monkeypatch.setattr(ring, "tuning", band_zero)
    monkeypatch.setattr(ring, "run", no_more)
    monkeypatch.setattr(sys, "argv", ["ring.py", "--fastest-band"])
    ring.main()
    out = capsys.readouterr().out
    assert asked == [1]
    assert "band_high_mhz = 917.3" in out
    assert "band_low_mhz" not in out and "overlap_min_pct" not in out
    assert "replica_error_band0_mv = 3.50" in out
