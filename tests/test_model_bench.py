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
