import numpy as np
import pytest

from benches import model_blocks as blocks
from benches import ring
from benches import simulation as sim
from benches.ring_measure import MeasurementError


class Corner:
    name = "tt"
    vdd = 1.8


def square_wave(frequency_hz, stop_s, points=60):
    time = np.linspace(0.0, stop_s, int(stop_s * frequency_hz * points) + 1)
    return time, np.sin(2 * np.pi * frequency_hz * time + 0.1)


def recording_run(frequencies, calls):
    """A ring.run stand-in that records each run's sizing and returns a ring at frequencies[title]."""

    def run(corner, title, band, swing, frequency, periods, settle_periods=3, points=60, supply=None, **options):
        start = 1e-9 + settle_periods / frequency
        stop = start + periods / frequency
        calls[title] = {"step": 1 / (points * frequency), "stop": stop, "start": start, "supply": supply,
                        "options": options}
        found = frequencies[title](supply) if callable(frequencies[title]) else frequencies[title]
        time, wave = square_wave(found, stop)
        return found, 1e-3, 0.6, 0.0, (time, wave, start)

    return run


@pytest.mark.parametrize("name, expected_hz", [("tt", 653.0e6), ("sf", 2 * 400e6 / 2)])
def test_band_middle_steps_from_the_table_or_twice_the_floor(monkeypatch, name, expected_hz):
    # band 2 of the tt table runs 653.0 MHz at the window's middle; sf has no table
    monkeypatch.setattr(ring, "floor", lambda band, corner: 400e6 / (1 + 0.5 * band))
    calls = {}
    monkeypatch.setattr(ring, "run", recording_run({"middle_b2": 700e6}, calls))
    corner = Corner()
    corner.name = name
    found, current = blocks.band_middle(corner, 2, 0.95)
    assert (found, current) == (700e6, 1e-3)
    call = calls["middle_b2"]
    assert call["step"] == pytest.approx(1 / (50 * expected_hz))
    assert call["stop"] - call["start"] == pytest.approx(5 / 200e6)


@pytest.mark.parametrize("expected, slowest", [(800e6, 400e6), (300e6, 400e6)])
def test_tuning_point_steps_for_the_faster_and_lasts_for_the_slower(monkeypatch, expected, slowest):
    calls = {}
    monkeypatch.setattr(ring, "run", recording_run({"point": 500e6}, calls))
    blocks.tuning_point(Corner(), "point", 1, 0.95, slowest, expected)
    call = calls["point"]
    assert call["step"] * max(expected, slowest) == pytest.approx(1 / 50)
    assert call["stop"] - call["start"] == pytest.approx(5 / slowest)


def setting(frequency_hz=800e6):
    return blocks.Setting(16, 1, 1.0, 13, frequency_hz, 1.6e9)


def ripple_edge_stand_in(calls, moved_s=3e-12):
    """A ripple_edges stand-in: edges every 1.25 ns to the end of the run, and in the rippled run
    clk_out's rising edges moved by a 10 MHz tone of moved_s and fdiv's by half of it."""

    def edges(corner, title):
        stop = calls[title]["stop"]
        ring_edges = np.arange(1e-9, stop, 1.25e-9)
        tone = np.cos(2 * np.pi * 10e6 * ring_edges) if title == "push_ripple" else 0 * ring_edges
        fdiv = ring_edges[::16]
        fdiv_tone = np.cos(2 * np.pi * 10e6 * fdiv) if title == "push_ripple" else 0 * fdiv
        return {"ring": ring_edges, "clk_out_rise": ring_edges + 0.3e-9 + moved_s * tone,
                "clk_out_fall": ring_edges + 0.9e-9, "fdiv": fdiv + 0.5e-9 + moved_s / 2 * fdiv_tone}

    return edges


def pushing_frequencies(nominal, up, down):
    def stepped(supply):
        if supply is None or supply.startswith("sin"):
            return nominal
        return nominal * (up if float(supply) > Corner.vdd else down)

    return {name: stepped for name in ("push_up", "push_down", "push_ripple", "push_ripple_reference")}


@pytest.mark.parametrize("up, down, worst", [(1.01, 0.995, 0.5), (1.002, 0.99, 0.5), (1.004, 0.994, 0.3)])
def test_static_pushing_reads_the_nominal_from_the_unrippled_run(monkeypatch, up, down, worst):
    nominal = 800e6
    calls = {}
    monkeypatch.setattr(ring, "run", recording_run(pushing_frequencies(nominal, up, down), calls))
    monkeypatch.setattr(blocks.ring_measure, "ripple_pushing_pct_per_pct", lambda *args, **kwargs: 0.1)
    monkeypatch.setattr(blocks, "ripple_edges", ripple_edge_stand_in(calls))
    static, dynamic, moved = blocks.pushing(Corner(), setting(nominal))
    expected = max(abs(up - 1), abs(down - 1)) / 0.02
    assert static == pytest.approx(expected, rel=2e-3)
    assert static == pytest.approx(worst, rel=2e-3)
    assert dynamic == 0.1
    # the stepped runs and the ripple runs share one step and one deck: switch, load and divider at N
    assert len({round(call["step"] * 1e15, 6) for call in calls.values()}) == 1
    assert all(call["options"] == {"switch": True, "divide": 16} for call in calls.values())
    assert "push_nominal" not in calls


def test_ripple_runs_cover_the_edge_window_and_read_each_output(monkeypatch):
    calls = {}
    monkeypatch.setattr(ring, "run", recording_run(pushing_frequencies(800e6, 1.001, 0.999), calls))
    monkeypatch.setattr(blocks.ring_measure, "ripple_pushing_pct_per_pct", lambda *args, **kwargs: 0.1)
    monkeypatch.setattr(blocks, "ripple_edges", ripple_edge_stand_in(calls, moved_s=3e-12))
    _, _, moved = blocks.pushing(Corner(), setting())
    # an fdiv period past two ripple periods from 40 ns
    assert calls["push_ripple"]["stop"] == pytest.approx(240e-9 + 16 / 800e6)
    assert set(moved) == {"ring", "clk_out_rise", "clk_out_fall", "fdiv"}
    assert abs(moved["clk_out_rise"].tones[0]) == pytest.approx(3e-12, rel=1e-6)
    assert abs(moved["fdiv"].tones[0]) == pytest.approx(1.5e-12, rel=1e-6)
    assert len(moved["fdiv"].tones) == 2
    assert abs(moved["ring"].tones[0]) == pytest.approx(0, abs=1e-18)
    assert abs(moved["clk_out_fall"].tones[0]) == pytest.approx(0, abs=1e-18)


def test_static_pushing_fails_when_the_unrippled_run_is_short(monkeypatch):
    calls = {}
    monkeypatch.setattr(ring, "run", recording_run({name: 800e6 for name in
                                                    ("push_up", "push_down", "push_ripple", "push_ripple_reference")},
                                                   calls))
    monkeypatch.setattr(blocks.ring_measure, "ripple_pushing_pct_per_pct", lambda *args, **kwargs: 0.1)
    monkeypatch.setattr(blocks, "ripple_edges", ripple_edge_stand_in(calls))
    with pytest.raises(sim.SimulationError):
        blocks.pushing(Corner(), setting(), periods=300)


def test_ripple_edges_read_each_output_at_half_the_supply(tmp_path):
    # a ring sine at 500 MHz, clk_out the same sine on 0.9 V and fdiv at a quarter of its rate
    corner = Corner()
    corner.folder = tmp_path
    time = np.arange(0, 8e-9, 1e-12)
    ring_wave = 0.4 * np.sin(2 * np.pi * 500e6 * (time - 0.5e-9))
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * (time - 0.6e-9))
    divided = 0.9 + 0.9 * np.sin(2 * np.pi * 125e6 * (time - 0.7e-9))
    np.savetxt(tmp_path / "push_ripple_edges.txt", np.column_stack([time, ring_wave, clock, divided]))
    edges = blocks.ripple_edges(corner, "push_ripple")
    assert np.allclose(edges["ring"], 0.5e-9 + 2e-9 * np.arange(4), atol=1e-14)
    assert np.allclose(edges["clk_out_rise"], 0.6e-9 + 2e-9 * np.arange(4), atol=1e-14)
    assert np.allclose(edges["clk_out_fall"], 1.6e-9 + 2e-9 * np.arange(4), atol=1e-14)
    assert np.allclose(edges["fdiv"], [0.7e-9], atol=1e-14)


def test_ripple_edges_must_be_written(tmp_path):
    corner = Corner()
    corner.folder = tmp_path
    with pytest.raises(MeasurementError):
        blocks.ripple_edges(corner, "push_ripple")
    (tmp_path / "push_ripple_edges.txt").write_text("0 0.1 0.0\n1e-9 -0.1 1.8\n")
    with pytest.raises(MeasurementError):
        blocks.ripple_edges(corner, "push_ripple")


def test_static_pushing_refuses_a_stopped_ring(monkeypatch):
    def run(corner, title, band, swing, frequency, periods, settle_periods=3, points=60, supply=None, **options):
        start = 1e-9 + settle_periods / frequency
        stop = start + periods / frequency
        time = np.linspace(0, stop, 5000)
        return 0.0, 0.0, 0.0, 0.0, (time, np.full_like(time, -0.1), start)

    monkeypatch.setattr(ring, "run", run)
    with pytest.raises(MeasurementError):
        blocks.pushing(Corner(), setting())


def test_pulse_schedule_takes_the_model_timing():
    schedule = blocks.pulse_schedule((0.0, 2e-9), first_s=15e-9, settle_s=10e-9, fit_s=10e-9)
    assert [start for start, _ in schedule] == pytest.approx([15e-9, 35e-9, 57e-9])
    assert [width for _, width in schedule] == [0.0, 2e-9, -2e-9]


@pytest.mark.parametrize("swing, slow_hz, fast_hz", [(1.0, 800e6 - 1.6e9 * 0.2, 800e6), (1.1, 400e6, 800e6)])
def test_window_ends_size_the_slow_end_from_the_tangent(monkeypatch, capsys, swing, slow_hz, fast_hz):
    from benches import model as bench

    seen = {}

    def curves(corner, setting, widths, name):
        seen[name] = setting
        widths = np.array([-1e-9, 1e-9])
        return {"widths_s": widths, "advance_s": np.array([-0.3e-9, 0.25e-9]),
                "prop_charge_c": 100e-6 * widths, "int_charge_c": 10e-6 * widths}

    monkeypatch.setattr(bench.blocks, "model_chain_curves", curves)
    monkeypatch.setattr(bench.ring, "floor", lambda band, corner: 400e6)
    bench.window_ends(None, (0.8, 0.95, 1.1), blocks.Setting(16, 1, swing, 13, 800e6, 1.6e9))
    assert seen["chain_lo"].frequency_hz == pytest.approx(slow_hz)
    assert seen["chain_hi"].frequency_hz == pytest.approx(fast_hz)
    assert (seen["chain_lo"].swing_v, seen["chain_hi"].swing_v) == (0.8, 1.1)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["a_up_lo"]) == pytest.approx(0.25) and float(printed["a_dn_lo"]) == pytest.approx(0.3)


@pytest.mark.parametrize("frequency_hz, fit_s, first_s", [(800e6, 7.5e-9, 15e-9), (400e6, 15e-9, 20e-9)])
def test_model_chain_fits_are_sized_in_ring_cycles(monkeypatch, frequency_hz, fit_s, first_s):
    seen = {}
    monkeypatch.setattr(blocks, "chain_curves", lambda *args, **options: seen.update(options))
    blocks.model_chain_curves(None, setting(frequency_hz), (1e-9,), "chain")
    assert seen["fit_s"] == pytest.approx(fit_s)
    assert seen["first_s"] == pytest.approx(first_s)
    assert seen["quiet_margin_s"] == pytest.approx(4 / frequency_hz)
    assert (seen["points"], seen["settle_s"]) == (50, 8e-9)
