import pytest

from model.fit_ring import FitError, read_table, tables_text

ROWS = [(100.0 * (8 - band), 150.0 * (8 - band), 200.0 * (8 - band)) for band in range(8)]


def log_text(rows, extra=""):
    lines = [f"f_b{band}_{point}_mhz = {value}" for band, row in enumerate(rows)
             for point, value in zip(("lo", "mid", "hi"), row)]
    return "\n".join(lines) + "\nband_high_mhz = 1600.0\n" + extra


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_rows_in_band_order(tmp_path):
    rows = read_table(write(tmp_path, log_text(ROWS)))
    assert rows[0] == (800.0, 1200.0, 1600.0)
    assert rows[7] == (100.0, 150.0, 200.0)


def test_written_tables_read_back(tmp_path):
    rows = read_table(write(tmp_path, log_text(ROWS)))
    space = {}
    exec(tables_text({"tt": rows}, "test run"), space)
    assert space["TABLES"]["tt"] == rows
    assert space["RUN"] == "test run"


@pytest.mark.parametrize("text", [
    log_text(ROWS).replace("f_b3_mid_mhz = 750.0\n", ""),
    log_text(ROWS).replace("f_b3_mid_mhz = 750.0", "f_b3_mid_mhz = nan0"),
    log_text(ROWS, "f_b2_hi_mhz = 1200.0\n"),
    log_text([ROWS[0], (500.0, 400.0, 600.0)] + ROWS[2:]),
    log_text([ROWS[1], ROWS[0]] + ROWS[2:]),
    "",
])
def test_missing_garbled_or_misordered_tables_fail(tmp_path, text):
    with pytest.raises(FitError):
        read_table(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(FitError):
        read_table(tmp_path / "none.log")
