import json

import pytest

from tb.results import ResultsError, bench_figures, failed_tests, report

EXPECTED = ["test_one", "test_two", "test_three"]

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_pll_ctrl" tests="3">
<testcase classname="test_pll_ctrl" name="test_one" time="0.1" />
<testcase classname="test_pll_ctrl" name="test_two" time="0.2"><failure message="no lock" /></testcase>
<testcase classname="test_pll_ctrl" name="test_three" time="0.3" />
</testsuite></testsuites>
"""


def write(folder, results=RESULTS, figures=None):
    xml = folder / "results.xml"
    xml.write_text(results)
    data = folder / "figures.json"
    data.write_text(json.dumps(figures if figures is not None else
                               {"unknown_outputs": 2, "calibration_failure_flagged": 1, "lock_cycles_tt_n16": 249}))
    return xml, data


def test_known_counts(tmp_path, capsys):
    xml, data = write(tmp_path)
    assert failed_tests(xml, EXPECTED) == ["test_two"]
    assert bench_figures(data) == (2, 1, {"lock_cycles_tt_n16": 249})
    assert report(xml, data, EXPECTED) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["failed_tests = 1", "unknown_outputs = 2", "calibration_failure_flagged = 1"]


def test_error_skip_and_missing_test_count_as_failed(tmp_path):
    results = RESULTS.replace('<testcase classname="test_pll_ctrl" name="test_three" time="0.3" />',
                              '<testcase classname="test_pll_ctrl" name="test_three"><skipped /></testcase>')
    xml, _ = write(tmp_path, results)
    assert failed_tests(xml, EXPECTED + ["test_four"]) == ["test_four", "test_three", "test_two"]


def test_garbled_results_fail(tmp_path, capsys):
    xml, data = write(tmp_path, RESULTS[:200])
    with pytest.raises(ResultsError):
        failed_tests(xml, EXPECTED)
    assert report(xml, data, EXPECTED) != 0
    assert "failed_tests" not in capsys.readouterr().out


def test_results_without_test_cases_fail(tmp_path):
    xml, _ = write(tmp_path, "<testsuites><testsuite /></testsuites>")
    with pytest.raises(ResultsError):
        failed_tests(xml, EXPECTED)


def test_missing_results_fail(tmp_path):
    _, data = write(tmp_path)
    assert report(tmp_path / "absent.xml", data, EXPECTED) != 0


@pytest.mark.parametrize("figures", [
    {"calibration_failure_flagged": 1},
    {"unknown_outputs": -1, "calibration_failure_flagged": 1},
    {"unknown_outputs": 0, "calibration_failure_flagged": 2},
    {"unknown_outputs": 0},
])
def test_figures_not_counted_fail(tmp_path, figures):
    xml, data = write(tmp_path, figures=figures)
    with pytest.raises(ResultsError):
        bench_figures(data)
    assert report(xml, data, EXPECTED) != 0


def test_missing_figures_fail(tmp_path):
    xml, _ = write(tmp_path)
    assert report(xml, tmp_path / "absent.json", EXPECTED) != 0
