"""Figures of the logic bench, read from cocotb's results.xml and the tests' own figures file."""

import json
import xml.etree.ElementTree as ElementTree


class ResultsError(Exception):
    pass


def failed_tests(path, expected):
    """Tests of `expected` that failed, errored, were skipped or are missing from a JUnit file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ResultsError(f"can't read {path}: {error}") from error

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a test case without a name")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcomes[name] = outcomes.get(name, False) or bad
    if not outcomes:
        raise ResultsError(f"{path}: no test cases")

    return sorted(name for name in expected if outcomes.get(name, True))


def bench_figures(path):
    """unknown_outputs and calibration_failure_flagged, plus the recorded lock times."""
    try:
        figures = json.loads(open(path).read())
    except (OSError, ValueError) as error:
        raise ResultsError(f"can't read {path}: {error}") from error
    unknown = figures.get("unknown_outputs")
    flagged = figures.get("calibration_failure_flagged")
    if not isinstance(unknown, int) or isinstance(unknown, bool) or unknown < 0:
        raise ResultsError(f"{path}: unknown_outputs missing or not counted ({unknown!r})")
    if flagged not in (0, 1) or isinstance(flagged, bool):
        raise ResultsError(f"{path}: calibration_failure_flagged missing ({flagged!r})")
    locks = {name: value for name, value in figures.items() if name.startswith("lock_cycles_")}
    return unknown, flagged, locks


def report(results_xml, figures_json, expected):
    """Print the figures, the three judged ones last. Returns the exit status."""
    try:
        failed = failed_tests(results_xml, expected)
        unknown, flagged, locks = bench_figures(figures_json)
    except ResultsError as error:
        print(f"logic bench: {error}")
        return 1
    for name in failed:
        print(f"logic bench: {name} failed")
    for name, value in sorted(locks.items()):
        print(f"{name} = {value}")
    print(f"failed_tests = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"calibration_failure_flagged = {flagged}")
    return 0
