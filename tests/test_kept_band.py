import pytest

from model.kept_band import (HOLD_TAP, WINDOW_SWINGS, KeptBandError, corner_supplies, frequency_at,
                             held_frequencies, hold_swing, hold_tap, window_swings,
                             kept_band, kept_setting, lowest_kept_code)
from model.trim_table import trim_code

ROWS = tuple((100.0 * (8 - band), 150.0 * (8 - band), 200.0 * (8 - band)) for band in range(8))


def test_hold_swing_follows_the_tap():
    assert hold_swing(1.8) == pytest.approx(0.95)
    assert hold_swing(1.71) == pytest.approx(0.9025)


def test_frequency_between_the_points():
    assert frequency_at((100.0, 150.0, 200.0), 0.95) == pytest.approx(150e6)
    assert frequency_at((100.0, 150.0, 210.0), 1.025) == pytest.approx(180e6)
    assert frequency_at((100.0, 150.0, 210.0), 0.875) == pytest.approx(125e6)


@pytest.mark.parametrize("row, swing", [((100.0, 150.0, 200.0), 0.79), ((100.0, 150.0, 200.0), 1.2),
                                        ((150.0, 100.0, 200.0), 0.95)])
def test_outside_the_window_or_falling_fails(row, swing):
    with pytest.raises(KeptBandError):
        frequency_at(row, swing)


def test_nearest_band_either_side():
    frequencies = [1000e6, 820e6, 700e6, 600e6, 500e6, 420e6, 380e6, 340e6]
    assert kept_band(frequencies, 800e6) == 1
    assert kept_band(frequencies, 770e6) == 1
    assert kept_band(frequencies, 740e6) == 2
    assert kept_band(list(reversed(frequencies)), 740e6) == 5


@pytest.mark.parametrize("frequencies", [[1e9] * 7, [1e9] * 7 + [0.0], [1e9] * 7 + [float("nan")]])
def test_short_dead_or_garbled_bands_fail(frequencies):
    with pytest.raises(KeptBandError):
        kept_band(frequencies, 800e6)


def test_setting_at_the_hold_level():
    # at 1.71 V the hold level sits 47.5 mV toward the slow end: band 4 runs 600 - 63.3 MHz
    assert held_frequencies(ROWS, 1.71)[4] == pytest.approx(536.7e6, rel=1e-3)
    band, code = kept_setting(ROWS, 1.71, 8)
    assert band == 5 and code == trim_code(8, 5)


def test_corner_supplies_read_from_the_configuration():
    supplies = corner_supplies()
    assert supplies["tt"] == 1.8 and supplies["ss_cold"] == 1.71 and supplies["ff"] == 1.89


def test_lowest_code_is_the_least_kept():
    slow = tuple((low / 2, middle / 2, high / 2) for low, middle, high in ROWS)
    tables = {"fast": ROWS, "slow": slow}
    supplies = {"fast": 1.8, "slow": 1.8}
    codes = [trim_code(divide, kept_setting(rows, 1.8, divide)[0]) for rows in tables.values()
             for divide in range(8, 17, 2)]
    assert lowest_kept_code(tables, supplies) == min(codes)


def test_missing_corner_supply_fails():
    with pytest.raises(KeptBandError):
        lowest_kept_code({"nokit_corner": ROWS}, {"tt": 1.8})


def test_no_tables_fails():
    with pytest.raises(KeptBandError):
        lowest_kept_code({}, {"tt": 1.8})


# window and hold tap, read from the netlists

def test_project_window_and_hold_tap():
    assert WINDOW_SWINGS == (0.8, 0.95, 1.1)
    assert HOLD_TAP == pytest.approx(17 / 36)


def divider(units, tap, extra=""):
    lines = [f"xpass_p vctrl holdb d{tap} vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35"]
    lines += [f"xdiv{k} d{k} {'vss' if k == units - 1 else f'd{k + 1}'} vss sky130_fd_pr__res_high_po_1p41 l=1  $ unit"
              for k in range(units)]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.parametrize("units, tap, share", [(4, 1, 0.75), (4, 3, 0.25), (10, 7, 0.3)])
def test_hold_tap_counts_units_below_the_tap(tmp_path, units, tap, share):
    path = tmp_path / "pll_bias.spice"
    path.write_text(divider(units, tap))
    assert hold_tap(path) == pytest.approx(share)


@pytest.mark.parametrize("text", [
    divider(4, 1).replace("xpass_p", "xpass_n"),
    divider(4, 1).replace("d1 vss", "d1 vss", 1).replace("xdiv2 d2 d3 vss sky130_fd_pr__res_high_po_1p41 l=1",
                                                          "xdiv2 d2 d3 vss sky130_fd_pr__res_high_po_1p41 l=2"),
    divider(4, 1).replace("xdiv3 d3 vss", "xdiv3 d3 d9"),
    divider(4, 1, "xdiv9 d7 d8 vss sky130_fd_pr__res_high_po_1p41 l=1\n"),
    divider(4, 1).replace("holdb d1", "holdb d7"),
    "",
])
def test_broken_divider_fails(tmp_path, text):
    path = tmp_path / "pll_bias.spice"
    path.write_text(text)
    with pytest.raises(KeptBandError):
        hold_tap(path)


def test_window_read_and_checked(tmp_path):
    path = tmp_path / "pll_params.spice"
    path.write_text(".param sw_min=0.7 sw_max=1.2 sw_mid=0.9\n")
    assert window_swings(path) == (0.7, 0.9, 1.2)
    for text in (".param sw_min=0.7 sw_max=1.2\n", ".param sw_min=1.3 sw_max=1.2 sw_mid=0.9\n"):
        path.write_text(text)
        with pytest.raises(KeptBandError):
            window_swings(path)
    with pytest.raises(KeptBandError):
        window_swings(tmp_path / "none.spice")
