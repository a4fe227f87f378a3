"""Figures of the logic bench, read from cocotb's results.xml and the tests' own figures file."""

import json
import xml.etree.ElementTree as ElementTree


RECORDED = ("lock_cycles_", "kept_band_", "count_", "hold_release_cycles", "band_steps_", "unlocked_cycles_",
            "relock_cycles_", "ref_loss_", "first_pfd_", "wake_", "ring_off_to_pd_", "manual_")


class ResultsError(Exception):
    pass


def outcomes(path):
    """Whether each test case of a JUnit file failed, errored or was skipped, by name."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ResultsError(f"can't read {path}: {error}") from error

    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a test case without a name")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        found[name] = found.get(name, False) or bad
    if not found:
        raise ResultsError(f"{path}: no test cases")
    return found


def failed_tests(path, expected):
    """Tests of `expected` that failed, errored, were skipped or are missing from a JUnit file."""
    found = outcomes(path)
    return sorted(name for name in expected if found.get(name, True))


def judged(path, expected, listed):
    """Split the failures into counted ones and listed misses.

    listed maps a test name to the reason it is known to fail. Returns the counted failures, the
    listed misses that failed and those that passed. A listed test must be expected and must have
    run, because a listing that hides nothing would let a removed test pass unseen.
    """
    found = outcomes(path)
    stray = sorted(name for name in listed if name not in expected)
    if stray:
        raise ResultsError(f"listed misses that are not tests of the bench: {', '.join(stray)}")
    absent = sorted(name for name in listed if name not in found)
    if absent:
        raise ResultsError(f"listed misses that never ran: {', '.join(absent)}")
    failed = [name for name in expected if found.get(name, True)]
    counted = sorted(name for name in failed if name not in listed)
    missed = sorted(name for name in failed if name in listed)
    passed = sorted(name for name in listed if name not in failed)
    return counted, missed, passed


def bench_figures(path):
    """unknown_outputs and calibration_failure_flagged, plus the recorded lock times, bands and counts."""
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
    locks = {name: value for name, value in figures.items() if name.startswith(RECORDED)}
    return unknown, flagged, locks


def report(results_xml, figures_json, expected, listed=None):
    """Print the figures, the three judged ones last. Returns the exit status.

    failed_tests counts only failures that are not listed misses. Every listed miss is still
    run, and is printed as failed or passing.
    """
    listed = listed or {}
    try:
        failed, missed, passed = judged(results_xml, expected, listed)
        unknown, flagged, locks = bench_figures(figures_json)
    except ResultsError as error:
        print(f"logic bench: {error}")
        return 1
    for name in failed:
        print(f"logic bench: {name} failed")
    for name in missed:
        print(f"logic bench: {name} failed, a listed miss ({listed[name]})")
    for name in passed:
        print(f"logic bench: {name} passed, listed as a miss ({listed[name]})")
    for name, value in sorted(locks.items()):
        print(f"{name} = {value}")
    print(f"listed_misses_failed = {len(missed)}")
    print(f"failed_tests = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"calibration_failure_flagged = {flagged}")
    return 0
