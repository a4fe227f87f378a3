import pytest

from model.kept_band import (KeptBandError, corner_supplies, frequency_at, held_frequencies, hold_swing,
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
