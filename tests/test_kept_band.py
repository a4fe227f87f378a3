import pytest

from model.kept_band import (HOLD_TAP, WINDOW_SWINGS, KeptBandError, corner_supplies, frequency_at,
                             held_frequencies, hold_swing, hold_tap, keep_odds, kept_bands, kept_codes,
                             likeliest, likeliest_setting, lowest_kept_code, search_lengths, setting_odds,
                             swing_at, whole_counts, window_swings)
from model.ring_tables import TABLES
from model.trim_table import trim_code

ROWS = tuple((100.0 * (8 - band), 150.0 * (8 - band), 200.0 * (8 - band)) for band in range(8))


def test_hold_swing_follows_the_tap():
    assert hold_swing(1.8) == pytest.approx(0.95)
    assert hold_swing(1.71) == pytest.approx(0.9025)


def test_frequency_between_the_points():
    assert frequency_at((100.0, 150.0, 200.0), 0.95) == pytest.approx(150e6)
    # on the parabola through the points: slopes 200 and 400 MHz/V, curvature 500 MHz/V^2
    assert frequency_at((100.0, 150.0, 210.0), 1.025) == pytest.approx(177.1875e6)
    assert frequency_at((100.0, 150.0, 210.0), 0.825) == pytest.approx(117.1875e6)
    assert swing_at((100.0, 150.0, 210.0), 117.1875e6) == pytest.approx(0.825, abs=1e-3)
    assert swing_at((100.0, 150.0, 210.0), 50e6) == pytest.approx(0.7)
    assert swing_at((100.0, 150.0, 210.0), 300e6) == pytest.approx(1.1)


@pytest.mark.parametrize("row, swing", [((100.0, 150.0, 200.0), 0.69), ((100.0, 150.0, 200.0), 1.2),
                                        ((150.0, 100.0, 200.0), 0.95), ((100.0, 190.0, 200.0), 0.95)])
def test_outside_the_window_or_falling_fails(row, swing):
    with pytest.raises(KeptBandError):
        frequency_at(row, swing)


# the search on whole edges, 16-cycle then 32-cycle trials

def counted(counts):
    """Held frequencies that count these edges over 32 cycles at N = 16 (25 MHz an edge)."""
    return [25e6 * count for count in counts]


def test_whole_counts_and_their_odds():
    assert whole_counts(28.75) == ((28, pytest.approx(0.25)), (29, pytest.approx(0.75)))
    assert whole_counts(32.0) == ((32, 1.0),)
    assert whole_counts(31.9999999999) == ((32, 1.0),)


def test_search_on_whole_counts():
    # band 4 counts 14 of 16 (slow), band 2 22 (fast), band 3 33 of 32, then band 4 28: band 3
    counts = [60, 52, 44, 33, 28, 24, 20, 16]
    assert keep_odds(counted(counts), 800e6, (16, 32)) == {3: 1.0}
    assert kept_bands(counted(counts), 800e6, (16, 32)) == {3}


def test_tie_goes_to_the_faster_band_either_way_round():
    # third trial band 3 (36, 4 over), neighbour band 4 (28, 4 under): band 3 stays
    third_faster = [60, 52, 44, 36, 28, 24, 20, 16]
    assert kept_bands(counted(third_faster), 800e6, (16, 32)) == {3}
    assert kept_bands(counted(third_faster[:4] + [29] + third_faster[5:]), 800e6, (16, 32)) == {4}
    # third trial band 5 (28, 4 under), neighbour band 4 (36, 4 over): band 4 wins
    neighbour_faster = [60, 52, 46, 40, 36, 28, 24, 20]
    assert kept_bands(counted(neighbour_faster), 800e6, (16, 32)) == {4}
    assert kept_bands(counted(neighbour_faster[:4] + [37] + neighbour_faster[5:]), 800e6, (16, 32)) == {5}


def test_a_count_between_two_edges_keeps_either_band():
    # band 3 reads 35 or 36 and band 4 28 or 29 with even odds: band 4 only on 36 against 29
    counts = [60, 52, 44, 35.5, 28.5, 24, 20, 16]
    odds = keep_odds(counted(counts), 800e6, (16, 32))
    assert odds == {3: pytest.approx(0.75), 4: pytest.approx(0.25)}
    assert likeliest(odds) == 3
    assert likeliest({5: 0.5, 2: 0.5}) == 2


def test_ff_at_n16_keeps_band_3_or_4():
    # 17.71 and 14.33 counts of 16: band 4 when band 3 reads 18 and band 4 reads 15, or when the
    # binary trials land on its side
    odds = setting_odds(TABLES["ff"], corner_supplies()["ff"], 16)
    assert odds == {3: pytest.approx(0.635, abs=0.01), 4: pytest.approx(0.365, abs=0.01)}
    assert likeliest_setting(TABLES["ff"], corner_supplies()["ff"], 16) == (3, trim_code(16, 3))


def test_longer_counts_follow_the_rtl(tmp_path):
    text = """module pll_band_search #(
    parameter int SETTLE_CYCLES      = 4,
    parameter int FIRST_COUNT_CYCLES = 32,  // first two trials
    parameter int COUNT_CYCLES       = 64
) ();
endmodule
"""
    (tmp_path / "pll_band_search.sv").write_text(text)
    assert search_lengths(tmp_path) == (32, 64)
    assert search_lengths() == (8, 16)
    # band 3 at 35.25 counts and band 4 at 28.5: over 32 cycles band 4 wins on 36 against 29, over
    # 64 cycles band 3 reads 70 or 71 and band 4 exactly 57, never nearer
    counts = [60, 52, 44, 35.25, 28.5, 24, 20, 16]
    assert keep_odds(counted(counts), 800e6, (16, 32)) == {3: pytest.approx(0.875), 4: pytest.approx(0.125)}
    assert keep_odds(counted(counts), 800e6, search_lengths(tmp_path)) == {3: 1.0}


@pytest.mark.parametrize("text", ["", "module pll_band_search #(parameter int COUNT_CYCLES = 32) ();",
                                  "module pll_band_search #(parameter int FIRST_COUNT_CYCLES = 16, "
                                  "parameter int COUNT_CYCLES = 2 * 16) ();",
                                  "module pll_band_search #(parameter int FIRST_COUNT_CYCLES = 0, "
                                  "parameter int COUNT_CYCLES = 32) ();"])
def test_unreadable_count_lengths_fail(tmp_path, text):
    (tmp_path / "pll_band_search.sv").write_text(text)
    with pytest.raises(KeptBandError):
        search_lengths(tmp_path)
    with pytest.raises(KeptBandError):
        search_lengths(tmp_path / "none")


@pytest.mark.parametrize("frequencies, target", [
    ([1e9] * 7, 800e6),
    ([1e9] * 7 + [0.0], 800e6),
    ([1e9] * 7 + [float("nan")], 800e6),
    ([1e9] * 8, 0.0),
    ([1e9] * 8, float("nan")),
    # a count past 255 wraps the 8-bit counter, and a zero count fails the search
    ([8e9] * 8, 800e6),
    ([20e6] * 8, 800e6),
])
def test_short_dead_or_garbled_bands_fail(frequencies, target):
    with pytest.raises(KeptBandError):
        keep_odds(frequencies, target, (16, 32))


def test_setting_at_the_hold_level():
    # at 1.71 V the hold level sits 47.5 mV toward the slow end: band 4 (400, 600, 800 MHz) runs
    # 400 + 800 x 0.2025 - 1333 x 0.2025 x 0.0475 MHz on its parabola
    assert held_frequencies(ROWS, 1.71)[4] == pytest.approx(549.175e6, rel=1e-4)
    assert kept_codes(ROWS, 1.71, 8) == {5: trim_code(8, 5)}


def test_corner_supplies_read_from_the_configuration():
    supplies = corner_supplies()
    assert supplies["tt"] == 1.8 and supplies["ss_cold"] == 1.71 and supplies["ff"] == 1.89


def test_lowest_code_is_the_least_kept():
    slow = tuple((low / 2, middle / 2, high / 2) for low, middle, high in ROWS)
    tables = {"fast": ROWS, "slow": slow}
    supplies = {"fast": 1.8, "slow": 1.8}
    codes = [code for rows in tables.values() for divide in range(8, 17, 2)
             for code in kept_codes(rows, 1.8, divide).values()]
    assert lowest_kept_code(tables, supplies) == min(codes)


def test_lowest_code_counts_every_band_that_can_be_kept():
    # at ff, N = 16 band 4 (trim 7) is kept less often than band 3 (trim 9) but still counts
    assert lowest_kept_code({"ff": TABLES["ff"]}, {"ff": 1.89}) == trim_code(16, 4) == 7


def test_missing_corner_supply_fails():
    with pytest.raises(KeptBandError):
        lowest_kept_code({"nokit_corner": ROWS}, {"tt": 1.8})


def test_no_tables_fails():
    with pytest.raises(KeptBandError):
        lowest_kept_code({}, {"tt": 1.8})


# window and hold tap, read from the netlists

def test_project_window_and_hold_tap():
    assert WINDOW_SWINGS == (0.7, 0.95, 1.1)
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
