import numpy as np
import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches.waveform import MeasureError

WIDTHS = np.array([-15e-9, -1e-9, -0.25e-9, 0.25e-9, 1e-9, 15e-9])


def curves(a_up=0.29, a_down=0.21, prop_a=100e-6, int_a=12e-6):
    advance = np.where(WIDTHS > 0, a_up, a_down) * WIDTHS
    # long pulses saturate; the small-signal figures must not see them
    advance[0], advance[-1] = -1e-9, 1e-9
    return {"widths_s": WIDTHS, "advance_s": advance, "prop_charge_c": prop_a * WIDTHS, "int_charge_c": int_a * WIDTHS}


def test_small_signal_figures_from_short_pulses():
    setting = blocks.Setting(16, 1, 0.9, 10, 800e6, 2e9)
    gains = bench.small_signal(curves(), setting, 40e-12)
    assert gains["a_up"] == pytest.approx(0.29) and gains["a_down"] == pytest.approx(0.21)
    assert gains["a"] == pytest.approx(0.25)
    assert gains["up_per_c"] == pytest.approx(0.29 / 100e-6)
    assert gains["down_per_c"] == pytest.approx(0.21 / 100e-6)
    assert gains["b"] == pytest.approx(2e9 * 12e-6 / (40e-12 * 800e6 * 50e6))


def test_small_signal_sides_follow_the_curve_in_either_order():
    setting = blocks.Setting(16, 1, 0.9, 10, 800e6, 2e9)
    swapped = bench.small_signal(curves(a_up=0.21, a_down=0.29), setting, 40e-12)
    assert swapped["a_up"] == pytest.approx(0.21) and swapped["a_down"] == pytest.approx(0.29)


def test_a_curve_with_no_short_pulse_is_refused():
    with pytest.raises(MeasureError):
        bench.side_slope(np.array([-15e-9, 15e-9]), np.array([-1e-9, 1e-9]), 1)


def test_charge_curve_holds_its_outer_slope():
    offsets = np.linspace(-200e-12, 200e-12, 41)
    curve = bench.charge_curve(offsets, 20e-6 * offsets)
    assert curve(400e-12) == pytest.approx(20e-6 * 400e-12)
    assert curve(-300e-12) == pytest.approx(-20e-6 * 300e-12)


def loop_only_with(monkeypatch, chain, corner_name="tt", runs=None):
    """loop_only on stand-in runs, N = 8 at 400 MHz in band 5."""
    runs = [] if runs is None else runs
    setting = blocks.Setting(8, 5, 0.93, 13, 400e6, 9e8)
    monkeypatch.setattr(bench.blocks, "band_middles", lambda corner, swing: runs.append("middles") or [(7e8, 1e-3)] * 8)
    monkeypatch.setattr(bench, "kept_operating_point", lambda corner, window, middles, divide: setting)
    monkeypatch.setattr(bench.blocks, "c1_capacitance_f", lambda corner: 40e-12)
    monkeypatch.setattr(bench.blocks, "model_chain_curves", lambda corner, setting, widths, name: chain)
    corner = type("Corner", (), {"name": corner_name})()
    bench.loop_only(corner)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_loop_only_prints_the_sampled_loop_at_n8(monkeypatch, capsys):
    loop_only_with(monkeypatch, curves(a_up=0.35, a_down=0.25))
    figures = printed(capsys.readouterr().out)
    b = 9e8 * 12e-6 / (40e-12 * 400e6 * 50e6)
    assert figures["b_n8"] == pytest.approx(b, rel=1e-3)
    assert figures["peaking_n8_db"] == pytest.approx(bench.sampled_loop.peaking_db(0.3, b), abs=1e-3)
    assert figures["bandwidth_n8_mhz"] == pytest.approx(bench.sampled_loop.bandwidth_hz(0.3, b) / 1e6, abs=1e-3)


def test_loop_only_halved_a_peaks_higher(monkeypatch, capsys):
    loop_only_with(monkeypatch, curves(a_up=0.35, a_down=0.25))
    clean = printed(capsys.readouterr().out)["peaking_n8_db"]
    loop_only_with(monkeypatch, curves(a_up=0.175, a_down=0.125))
    assert printed(capsys.readouterr().out)["peaking_n8_db"] > clean + 1


def test_loop_only_refuses_a_chain_of_the_wrong_sign(monkeypatch):
    chain = curves()
    chain["advance_s"] = -chain["advance_s"]
    with pytest.raises(bench.sim.SimulationError):
        loop_only_with(monkeypatch, chain)


def test_loop_only_fails_before_any_run_without_a_tuning_table(monkeypatch):
    runs = []
    with pytest.raises(bench.sim.SimulationError):
        loop_only_with(monkeypatch, curves(), corner_name="sf", runs=runs)
    assert runs == []
