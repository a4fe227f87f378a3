import numpy as np
import pytest

from benches import model_blocks as blocks
from benches import simulation as sim

PERIOD = 1.25e-9


def ring_edges(kicks, delays, count=400, start=0.3e-9):
    edges = start + PERIOD * np.arange(count)
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    return edges


def test_isf_reads_each_kick_delay_and_phase():
    kicks = 12.5e-9 + PERIOD * (7 * np.arange(6) + np.arange(6) / 6)
    delays = np.array([3e-12, -2e-12, 5e-12, 0.0, -4e-12, 1e-12])
    phases, sensitivity = blocks.isf_from_edges(ring_edges(kicks, delays), kicks, 1e-15)
    assert np.allclose(sensitivity, delays / 1e-15, atol=1e-3 * 1e3)
    expected = ((kicks - 0.3e-9) / PERIOD) % 1
    assert np.allclose(phases, expected, atol=0.01)


def test_isf_refuses_a_ring_that_stopped():
    kicks = 12.5e-9 + PERIOD * 7 * np.arange(3)
    with pytest.raises(sim.SimulationError):
        blocks.isf_from_edges(ring_edges(kicks, [0, 0, 0], count=12), kicks, 1e-15)


def test_step_between_removes_a_frequency_change():
    early = 1e-9 + PERIOD * np.arange(20)
    late = early[-1] + 0.99 * PERIOD * np.arange(1, 21) - 50e-12
    edges = np.concatenate((early, late))
    advance = blocks.step_between(edges, (early[0], early[-1]), (late[0], late[-1]), early[-1])
    assert advance == pytest.approx(50e-12, abs=1e-14)


def test_pulse_schedule_alternates_sides_with_room_to_fit():
    schedule = blocks.pulse_schedule((1e-9, 3e-9))
    assert [width for _, width in schedule] == [1e-9, -1e-9, 3e-9, -3e-9]
    starts = [start for start, _ in schedule]
    assert starts[1] - starts[0] == pytest.approx(1e-9 + blocks.PULSE_SETTLE_S + blocks.FIT_S)


def test_a_zero_width_gives_one_pulse():
    schedule = blocks.pulse_schedule((0.0, 1e-9))
    assert [width for _, width in schedule] == [0.0, 1e-9, -1e-9]
    assert schedule[1][0] - schedule[0][0] == pytest.approx(blocks.PULSE_SETTLE_S + blocks.FIT_S)


def test_effective_capacitance():
    assert blocks.effective_capacitance_f(400e-6, 800e6, 1.0) == pytest.approx(125e-15)


def test_polarity_check_catches_a_swapped_side():
    curves = {"widths_s": np.array([-1e-9, 1e-9]), "advance_s": np.array([-0.3e-9, 0.3e-9]),
              "prop_charge_c": np.array([-100e-15, 100e-15]), "int_charge_c": np.array([-10e-15, 10e-15])}
    blocks.check_polarity(curves)
    curves["int_charge_c"] = np.array([10e-15, -10e-15])
    with pytest.raises(sim.SimulationError):
        blocks.check_polarity(curves)


def test_garbled_noise_tables_fail(tmp_path):
    (tmp_path / "good.txt").write_text("1e3 1e-12 1e3 2e-9\n1e4 1e-12 1e4 2e-9\n1e5 1e-12 1e5 2e-9\n1e6 1e-12 1e6 2e-9\n")
    frequency, output, inputs = blocks.read_noise(tmp_path, "good")
    assert frequency[1] == 1e4 and output[0] == 1e-12 and inputs[0] == 2e-9
    (tmp_path / "nan.txt").write_text("1e3 nan 1e3 2e-9\n" * 4)
    with pytest.raises(sim.SimulationError):
        blocks.read_noise(tmp_path, "nan")
    with pytest.raises(sim.SimulationError):
        blocks.read_noise(tmp_path, "missing")


def test_bias_points_leave_out_the_crossings():
    setting = blocks.Setting(16, 1, 0.9, 10, 1 / PERIOD, 2e9)
    time = np.linspace(0, blocks.kick_times(setting)[0], 20001)
    phase = 2 * np.pi * time / PERIOD
    op, on = 1.3 + 0.3 * np.sin(phase), 1.3 - 0.3 * np.sin(phase)
    points = blocks.bias_points((time, op - on, op, on), setting)
    phases = [phase for phase, _, _ in points]
    assert 0.0 not in phases and 0.5 not in phases
    assert len(points) == 10
    assert all(abs(high - low) >= 0.3 for _, high, low in points)


def edges_of(frequency_hz, count, stop=1.5e-6):
    """Rising edges of a ring whose frequency follows frequency_hz(t), the first at its first cycle."""
    time = np.linspace(0.0, stop, 600001)
    rate = frequency_hz(time)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    return np.interp(np.arange(1, count + 1), phase, time)


def test_drift_correction_takes_the_ring_drift_out_of_an_advance():
    quiet = edges_of(lambda t: 800e6 * (1 + 6e-3 * (1 - np.exp(-t / 200e-9))), 600)
    pulse = 40e-9
    pulsed = np.where(quiet > pulse, quiet - 50e-12 - 1e-3 * (quiet - pulse), quiet)
    before, after = (pulse - 21e-9, pulse - 1e-9), (pulse + 15e-9, pulse + 35e-9)
    correction = blocks.drift_correction(pulsed, quiet)
    assert blocks.step_between(pulsed, before, after, pulse, correction) == pytest.approx(50e-12, abs=0.5e-12)
    # without it the drift reads as several picoseconds of advance
    assert abs(blocks.step_between(pulsed, before, after, pulse) - 50e-12) > 3e-12


def test_a_short_quiet_run_is_refused():
    edges = 1e-9 + PERIOD * np.arange(100)
    with pytest.raises(sim.SimulationError):
        blocks.drift_correction(edges, edges[:90])


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_free_run_drift_is_read_against_the_window(slope):
    edges = edges_of(lambda t: 800e6 * (1 + slope * t), 900, stop=1.3e-6)
    drift = blocks.free_run_drift(edges, (40e-9, 90e-9))
    middle = 0.5 * (edges[edges >= 40e-9][0] + edges[edges <= 90e-9][-1])
    expected = slope * (600e-9 - middle) / (1 + slope * middle)
    assert drift(600e-9) == pytest.approx(expected, rel=0.02)


def test_free_run_drift_needs_edges_in_the_window():
    edges = 1e-9 + PERIOD * np.arange(400)
    with pytest.raises(sim.SimulationError):
        blocks.free_run_drift(edges, (600e-9, 605e-9))
    with pytest.raises(sim.SimulationError):
        blocks.free_run_drift(edges[::-1], (40e-9, 90e-9))


def test_drift_change_reads_the_last_span_against_the_one_before():
    settling = edges_of(lambda t: 800e6 * (1 + 6e-3 * (1 - np.exp(-t / 100e-9))), 450, stop=0.7e-6)
    change = blocks.drift_change(settling, 100e-9)
    end = settling[-1]
    expected = 6e-3 * (np.exp(-(end - 150e-9) / 100e-9) - np.exp(-(end - 50e-9) / 100e-9))
    assert change == pytest.approx(expected, rel=0.1)
    assert change > 0
    slowing = edges_of(lambda t: 800e6 * (1 - 6e-3 * (1 - np.exp(-t / 100e-9))), 450, stop=0.7e-6)
    assert blocks.drift_change(slowing, 100e-9) == pytest.approx(-expected, rel=0.1)


def test_drift_change_refuses_a_short_or_garbled_run():
    edges = 1e-9 + PERIOD * np.arange(400)
    assert blocks.drift_change(edges, 100e-9) == pytest.approx(0, abs=1e-9)
    with pytest.raises(sim.SimulationError):
        blocks.drift_change(edges[:150], 100e-9)
    with pytest.raises(sim.SimulationError):
        blocks.drift_change(edges[::-1], 100e-9)
    with pytest.raises(sim.SimulationError):
        blocks.drift_change([], 100e-9)


def step_blocks_with(monkeypatch, frequency_hz):
    """step_blocks on stand-in runs: rings near 800 MHz, the quiet ring following frequency_hz(t)."""
    stops = []

    def quiet_edges(corner, setting, stop, name, points):
        stops.append((name, stop))
        edges = edges_of(frequency_hz, 2000, stop=1.5e-6)
        return edges[edges <= stop]

    monkeypatch.setattr(blocks.ring, "run", lambda *args, **options: (800e6 * (1 + 0.5 * (args[3] - 0.95)),))
    monkeypatch.setattr(blocks, "quiet_edges", quiet_edges)
    monkeypatch.setattr(blocks, "chain_measurements", lambda corner, setting, widths, quiet: ("chain", None))
    _, quiet = blocks.step_blocks(None, 1, 0.95, 13, 16, 1.25e-6)
    return stops, quiet


def test_a_settled_quiet_run_stops_early(monkeypatch):
    stops, quiet = step_blocks_with(monkeypatch, lambda t: 800e6 * (1 + 2e-4 * (1 - np.exp(-t / 100e-9))))
    assert stops == [("chain_n16_quiet", blocks.step_quiet_stop(1.25e-6))]
    assert quiet[-1] <= blocks.step_quiet_stop(1.25e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_quiet_run_spans_the_loop_run(monkeypatch, sign):
    stops, quiet = step_blocks_with(monkeypatch, lambda t: 800e6 * (1 + sign * 2e-3 * (1 - np.exp(-t / 400e-9))))
    assert stops == [("chain_n16_quiet", blocks.step_quiet_stop(1.25e-6)), ("chain_n16_quiet_whole", 1.25e-6)]
    assert quiet[-1] > 1.2e-6


def test_the_quiet_run_outlasts_the_pulsed_run():
    # the pulsed run of the loop bench's widths ends at 417.8 ns
    assert blocks.step_quiet_stop(1.25e-6) == pytest.approx(427.8e-9, abs=0.1e-9)
    assert blocks.step_quiet_stop(300e-9) == pytest.approx(300e-9)


@pytest.mark.parametrize("ppm, reruns", [(20, False), (40, True)])
def test_the_drift_guard_sits_at_30_ppm_over_the_last_100_ns(monkeypatch, ppm, reruns):
    # a ring whose frequency climbs by ppm over every 100 ns
    stops, _ = step_blocks_with(monkeypatch, lambda t: 800e6 * (1 + ppm * 1e-6 * t / 100e-9))
    assert (len(stops) == 2) == reruns
