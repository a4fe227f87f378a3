import numpy as np
import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches import simulation as sim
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


# the worst of the bands the logic can keep

def test_bandwidth_worst_is_the_one_nearer_either_bar():
    # the rows hold 2 to 5 MHz: 4.9 leaves 0.1, 2.5 leaves 0.5, and 2.05 leaves 0.05
    for cases in ([{"bandwidth_n16_mhz": 4.9}, {"bandwidth_n16_mhz": 2.5}],
                  [{"bandwidth_n16_mhz": 2.5}, {"bandwidth_n16_mhz": 4.9}]):
        assert bench.worst_rows(cases) == {"bandwidth_n16_mhz": 4.9}
    for cases in ([{"bandwidth_n8_mhz": 2.05}, {"bandwidth_n8_mhz": 4.5}],
                  [{"bandwidth_n8_mhz": 4.5}, {"bandwidth_n8_mhz": 2.05}]):
        assert bench.worst_rows(cases) == {"bandwidth_n8_mhz": 2.05}


def test_upper_bound_rows_take_the_larger_value_either_way_round():
    first = {"lock_time_us": 5.30, "reference_spur_dbc": -38.0, "random_jitter_rms_ps": 2.1}
    second = {"lock_time_us": 5.96, "reference_spur_dbc": -41.0, "random_jitter_rms_ps": 1.9}
    expected = {"lock_time_us": 5.96, "reference_spur_dbc": -38.0, "random_jitter_rms_ps": 2.1}
    assert bench.worst_rows([first, second]) == expected
    assert bench.worst_rows([second, first]) == expected


def test_a_missing_or_unread_figure_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        bench.worst_rows([{"lock_time_us": float("nan")}])
    with pytest.raises(sim.SimulationError):
        bench.worst_rows([{"lock_time_ms": 5.0}])
    with pytest.raises(sim.SimulationError):
        bench.worst_rows([{"lock_time_us": 5.0}], tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(sim.SimulationError):
        bench.worst_rows([{"lock_time_us": 5.0}], garbled)
    barless = tmp_path / "barless.toml"
    barless.write_text('[[spec]]\nname = "lock_time"\nfigure = "model.lock_time_us"\n')
    with pytest.raises(sim.SimulationError):
        bench.worst_rows([{"lock_time_us": 5.0}], barless)


def test_a_second_band_prints_under_its_own_names(capsys):
    with bench.printed_for_band(16, 4):
        print("damping_n16 = 1.050")
        print("a note")
    assert capsys.readouterr().out.splitlines() == ["n16_b4_damping_n16 = 1.050", "a note"]
    with pytest.raises(sim.SimulationError):
        with bench.printed_for_band(8, 6):
            print("band_n8 = 6")
            raise sim.SimulationError("a run failed")
    assert capsys.readouterr().out.splitlines() == ["n8_b6_band_n8 = 6"]


def loop_only_with(monkeypatch, chain, corner_name="tt", runs=None):
    """loop_only on stand-in runs, N = 8 at 400 MHz in band 5."""
    runs = [] if runs is None else runs
    setting = blocks.Setting(8, 5, 0.93, 13, 400e6, 9e8)
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: runs.append(band) or (7e8, 1e-3))
    monkeypatch.setattr(bench, "kept_odds", lambda corner, divide: {5: 1.0})
    monkeypatch.setattr(bench, "kept_operating_point", lambda corner, window, middles, divide, band: setting)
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


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_loop_only_prints_the_worst_band_at_n8(monkeypatch, capsys, tmp_path, order):
    # band 6 runs with half the proportional gain, so it peaks higher whichever band is likelier
    monkeypatch.setattr(bench, "kept_odds", lambda corner, divide: {order[0]: 0.6, order[1]: 0.4})
    runs = []
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: runs.append(band) or (7e8, 1e-3))
    monkeypatch.setattr(bench, "kept_operating_point",
                        lambda corner, window, middles, divide, band: blocks.Setting(8, band, 0.93, 13, 400e6, 9e8))
    monkeypatch.setattr(bench.blocks, "c1_capacitance_f", lambda corner: 40e-12)
    monkeypatch.setattr(bench.blocks, "model_chain_curves", lambda corner, setting, widths, name:
                        curves(a_up=0.35, a_down=0.25) if setting.band == 5 else curves(a_up=0.175, a_down=0.125))
    corner = sim.Corner("tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path, "1")
    bench.loop_only(corner)
    figures = printed(capsys.readouterr().out)
    assert figures["n8_b6_peaking_n8_db"] > figures["n8_b5_peaking_n8_db"] + 1
    assert figures["peaking_n8_db"] == figures["n8_b6_peaking_n8_db"]
    assert f"n8_b{order[1]}_band_n8" in figures
    # only the kept bands' middles run, each once
    assert sorted(runs) == [5, 6]


def tone_edges(amplitude, count=160, period=1.25e-9):
    from benches.ring_measure import Displacement
    times = 40e-9 + period * np.arange(count)
    return Displacement(times, amplitude * np.cos(2 * np.pi * 10e6 * times), [complex(amplitude), 0j])


@pytest.mark.parametrize("rise, fall", [(8e-12, 11e-12), (11e-12, 8e-12)])
def test_ripple_jitter_is_clk_outs_worse_edge_in_lock(monkeypatch, capsys, rise, fall):
    # fdiv quiet, so each clk_out edge keeps its own 2 x amplitude; the ring's own share is printed beside
    moved = {"ring": tone_edges(1e-12), "clk_out_rise": tone_edges(rise), "clk_out_fall": tone_edges(fall),
             "fdiv": tone_edges(0.0, count=10, period=20e-9)}
    monkeypatch.setattr(blocks, "pushing", lambda *args, **kwargs: (0.05, 0.02, moved))
    a, b = 0.3, 0.04
    value = bench.ripple_jitter(None, None, {"a": a, "b": b})
    assert value == pytest.approx(2 * max(rise, fall), rel=1e-3)
    out = capsys.readouterr().out
    assert f"ripple_clk_out_rise_open_pp_ps = {2 * rise * 1e12:.2f}" in out
    assert f"ripple_clk_out_fall_tone_ps = {fall * 1e12:.2f}" in out
    assert "ripple_jitter_ring_pp_ps = " in out and "ripple_pushing_pct_per_pct = 0.0200" in out
