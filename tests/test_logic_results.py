import json

import pytest

from tb.results import ResultsError, bench_figures, failed_tests, judged, report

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
    assert lines[-4:] == ["listed_misses_failed = 0", "failed_tests = 1", "unknown_outputs = 2",
                          "calibration_failure_flagged = 1"]


def test_sequence_drift_and_reference_figures_are_printed(tmp_path, capsys):
    figures = {"unknown_outputs": 0, "calibration_failure_flagged": 1, "hold_release_cycles": 178,
               "unlocked_cycles_tt_warming_n16": 426, "band_steps_tt_warming_n16": 1,
               "ref_loss_lock_drop_ns": 1237, "ref_loss_relock_cycles": 230, "other_figure": 5}
    xml, data = write(tmp_path, figures=figures)
    printed = bench_figures(data)[2]
    assert printed == {name: value for name, value in figures.items()
                       if name not in ("unknown_outputs", "calibration_failure_flagged", "other_figure")}
    report(xml, data, EXPECTED)
    out = capsys.readouterr().out
    assert "hold_release_cycles = 178" in out and "ref_loss_relock_cycles = 230" in out
    assert "other_figure" not in out


def test_manual_band_figures_are_printed(tmp_path, capsys):
    figures = {"unknown_outputs": 0, "calibration_failure_flagged": 1, "manual_fail_cycles_band5_tt_n12": 363,
               "manual_lock_cycles_band4_tt_n12": 129, "band_manual_other": 3}
    xml, data = write(tmp_path, figures=figures)
    assert bench_figures(data)[2] == {"manual_fail_cycles_band5_tt_n12": 363, "manual_lock_cycles_band4_tt_n12": 129}
    report(xml, data, EXPECTED)
    out = capsys.readouterr().out
    assert "manual_fail_cycles_band5_tt_n12 = 363" in out and "band_manual_other" not in out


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


# listed misses

def test_listed_miss_that_fails_is_not_counted(tmp_path, capsys):
    xml, data = write(tmp_path)
    listed = {"test_two": "band search refuses the count (DR-20)"}
    assert judged(xml, EXPECTED, listed) == ([], ["test_two"], [])
    assert report(xml, data, EXPECTED, listed) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "logic bench: test_two failed, a listed miss (band search refuses the count (DR-20))" in lines
    assert "listed_misses_failed = 1" in lines
    assert "failed_tests = 0" in lines


def test_unlisted_failure_counts_beside_a_passing_listed_miss(tmp_path, capsys):
    xml, data = write(tmp_path)
    listed = {"test_three": "expected to fail"}
    assert judged(xml, EXPECTED, listed) == (["test_two"], [], ["test_three"])
    assert report(xml, data, EXPECTED, listed) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "logic bench: test_two failed" in lines
    assert "logic bench: test_three passed, listed as a miss (expected to fail)" in lines
    assert "listed_misses_failed = 0" in lines
    assert "failed_tests = 1" in lines


def test_two_listed_and_one_unlisted(tmp_path):
    results = RESULTS.replace('name="test_one" time="0.1" />', 'name="test_one"><error /></testcase>')
    xml, _ = write(tmp_path, results)
    assert judged(xml, EXPECTED, {"test_two": "a", "test_three": "b"}) == (["test_one"], ["test_two"], ["test_three"])
    assert judged(xml, EXPECTED, {"test_one": "a", "test_two": "b"}) == ([], ["test_one", "test_two"], [])


@pytest.mark.parametrize("listed", [{"test_four": "never ran"}, {"test_five": "not a test of the bench"}])
def test_listed_miss_that_never_ran_is_an_error(tmp_path, capsys, listed):
    xml, data = write(tmp_path)
    expected = EXPECTED + ["test_four"]
    with pytest.raises(ResultsError):
        judged(xml, expected, listed)
    assert report(xml, data, expected, listed) != 0
    assert "failed_tests" not in capsys.readouterr().out
