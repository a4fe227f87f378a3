import pytest

from model import fit_lockdet
from model.fit_lockdet import FitError, read_thresholds, thresholds_text

LOG = """error_ns  flagged  lost  judged
   1.000        0     0       1
threshold_up_ns = 1.029
threshold_dn_ns = 0.971
misses = 0
clear_pulse_ns = 0.495
cpu_s = 58.9
"""


def write(tmp_path, text, name="command.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_up_and_dn_read_in_their_own_places(tmp_path):
    assert read_thresholds(write(tmp_path, LOG)) == (1.029, 0.971)
    swapped = LOG.replace("1.029", "X").replace("0.971", "1.029").replace("X", "0.971")
    assert read_thresholds(write(tmp_path, swapped)) == (0.971, 1.029)


def test_written_table_reads_back(tmp_path):
    space = {}
    exec(thresholds_text({"tt": (1.029, 0.971), "ff": (0.83, 0.82)}, "test run"), space)
    assert space["THRESHOLDS_NS"] == {"tt": (1.029, 0.971), "ff": (0.83, 0.82)}
    assert space["RUN"] == "test run"


@pytest.mark.parametrize("text", [
    LOG.replace("threshold_dn_ns = 0.971\n", ""),
    LOG.replace("= 1.029", "= 1.0x"),
    LOG.replace("misses = 0", "misses = 2"),
    LOG.replace("= 1.029", "= 0.0"),
    LOG.replace("= 0.971", "= 40.0"),
    LOG + "threshold_up_ns = 1.1\n",
    "",
])
def test_missing_garbled_or_missed_runs_fail(tmp_path, text):
    with pytest.raises(FitError):
        read_thresholds(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(FitError):
        read_thresholds(tmp_path / "none.log")


def test_every_corner_must_have_its_log(tmp_path, monkeypatch):
    target = tmp_path / "thresholds.py"
    monkeypatch.setattr(fit_lockdet, "THRESHOLDS", target)
    for corner in fit_lockdet.CORNERS[:-1]:
        write(tmp_path, LOG, f"{corner}.log")
    assert fit_lockdet.main([str(tmp_path / "{corner}.log"), "test run"]) == 1
    assert not target.exists()
    write(tmp_path, LOG, f"{fit_lockdet.CORNERS[-1]}.log")
    assert fit_lockdet.main([str(tmp_path / "{corner}.log"), "test run"]) == 0
    assert "THRESHOLDS_NS" in target.read_text()


def test_a_pattern_without_the_corner_is_refused(tmp_path):
    assert fit_lockdet.main([str(tmp_path / "command.log"), "test run"]) == 2
