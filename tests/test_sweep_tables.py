import pytest

from model.sweep_tables import SweepError, table

HEADER = "# test table\nprocess,temp_c,vdd_v,band,point,swing_v,frequency_mhz\n"


def rows_text(process="ss", temp=27, vdd=1.71, skip=None, swap=False):
    lines = []
    for band in range(8):
        for index, point in enumerate(("lo", "mid", "hi")):
            if (band, point) == skip:
                continue
            value = 100.0 * (8 - band) + 50.0 * (2 - index if swap and band == 3 else index)
            lines.append(f"{process},{temp},{vdd},{band},{point},0.95,{value}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "ring_tuning.csv"
    path.write_text(HEADER + text)
    return path


def test_rows_and_supply(tmp_path):
    path = write(tmp_path, rows_text() + rows_text(temp=-40) + rows_text(vdd=1.89).replace(",850.0", ",860.0"))
    rows, vdd = table("ss", 27, 1.71, path)
    assert vdd == 1.71
    assert rows[0] == (800.0, 850.0, 900.0) and rows[7] == (100.0, 150.0, 200.0)
    rows, vdd = table("ss", 27, 1.89, path)
    assert vdd == 1.89 and rows[0] == (800.0, 860.0, 900.0)


def test_committed_sweeps_hold_the_stand_in_conditions():
    for process in ("tt", "ss", "ff"):
        for vdd in (1.71, 1.89):
            for temp in (-40, 27, 105):
                rows, found = table(process, temp, vdd)
                assert found == vdd and rows[7][0] <= 400 and rows[0][2] >= 800


@pytest.mark.parametrize("text", [rows_text(skip=(5, "mid")), rows_text(swap=True), rows_text() + rows_text(),
                                  rows_text(vdd=1.89), rows_text().replace("150.0", "x"), ""])
def test_missing_garbled_or_doubled_rows_fail(tmp_path, text):
    with pytest.raises(SweepError):
        table("ss", 27, 1.71, write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError):
        table("ss", 27, 1.71, tmp_path / "none.csv")
