import pytest

from model.trim_table import MIDDLES_TT, ideal_code, trim_code


def test_codes_round_the_ideal_code_of_each_band_at_tt():
    for band, middle in enumerate(MIDDLES_TT):
        assert trim_code(16, band) == max(1, min(31, round(ideal_code(16, middle))))


def test_code_halves_as_n_doubles():
    for band in range(2, 8):
        assert abs(trim_code(8, band) - 2 * trim_code(16, band)) <= 1


def test_code_falls_as_the_band_slows():
    codes = [trim_code(16, band) for band in range(8)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] > codes[-1]


@pytest.mark.parametrize("divide, band", [(7, 0), (9, 0), (18, 0), (16, 8), (16, -1)])
def test_settings_outside_the_table_are_refused(divide, band):
    with pytest.raises(ValueError):
        trim_code(divide, band)


def test_reference_code_scales_with_the_middle_and_with_one_over_n():
    # code 13 gave b = 0.0238 there, and the table aims at b = 0.020, at N = 8 at 0.0185
    assert ideal_code(16, 712.1e6) == pytest.approx(10.924, abs=1e-3)
    assert ideal_code(12, 712.1e6) == pytest.approx(14.566, abs=1e-3)
    assert ideal_code(8, 712.1e6) == pytest.approx(20.210, abs=1e-3)
    assert ideal_code(16, 356.05e6) == pytest.approx(5.462, abs=1e-3)
