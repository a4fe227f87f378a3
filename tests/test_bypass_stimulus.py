import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bypass_stimulus as stimulus  # noqa: E402


@pytest.fixture(scope="module")
def schedule():
    return stimulus.build()


def level_at(schedule, name, cycle):
    level = {"ring_on": 1}.get(name, 0)
    for when, new in schedule.writes[name]:
        if when <= cycle:
            level = new
    return level


def level_at_time(schedule, name, time):
    level = {"ring_on": 1}.get(name, 0)
    for cycle, new in schedule.writes[name]:
        if schedule.write_time(cycle) <= time:
            level = new
    return level


def ring_edges(schedule):
    return stimulus.ring_edges(schedule, schedule.rising(schedule.marks["end"]))


def test_committed_file_is_the_generators(schedule):
    assert stimulus.OUTPUT.read_text() == stimulus.text(schedule)


def test_same_seed_same_stimulus_and_another_seed_differs():
    assert stimulus.text(stimulus.build(28)) == stimulus.text(stimulus.build(28))
    assert stimulus.text(stimulus.build(29)) != stimulus.text(stimulus.build(28))


# the stand-in ring

def test_ring_pulses_at_both_frequencies(schedule):
    widths = {}
    for rise, fall in ring_edges(schedule):
        megahertz = 800 if rise < schedule.runs[1][0] else 400
        widths.setdefault(megahertz, []).append(fall - rise)
    # 48 % high: 600 and 1200 ps, the last pulse before each stop may be cut short
    assert np.median(widths[800]) == pytest.approx(600e-12, abs=1e-15)
    assert np.median(widths[400]) == pytest.approx(1200e-12, abs=1e-15)
    assert max(widths[800]) == pytest.approx(600e-12, abs=1e-15)
    assert max(widths[400]) == pytest.approx(1200e-12, abs=1e-15)
    rises = np.array([rise for rise, _ in ring_edges(schedule)])
    periods = np.diff(rises)
    assert np.count_nonzero(np.isclose(periods, 1.25e-9, atol=1e-15)) > 600
    assert np.count_nonzero(np.isclose(periods, 2.5e-9, atol=1e-15)) > 400


def test_ring_frequency_changes_with_the_switch_off(schedule):
    change = schedule.runs[1][0]
    assert schedule.runs[0][1] == change and schedule.runs[0][2] == 800 and schedule.runs[1][2] == 400
    relock = schedule.marks["relock"]
    assert schedule.write_time(relock) < change < schedule.write_time(relock + stimulus.WRITE_SPACING)
    assert level_at_time(schedule, "ring_on", change) == 0 and level_at_time(schedule, "bypass", change) == 0


def test_ring_stopped_in_power_down_the_kick_and_the_dead_ring(schedule):
    end = schedule.rising(schedule.marks["end"])
    edges = ring_edges(schedule)
    kick_ends = [schedule.write_time(cycle) for cycle, level in schedule.writes["kick"] if not level]
    for rise, fall in edges:
        assert level_at_time(schedule, "pd", rise) == 0
        assert level_at_time(schedule, "ring_stop", rise) == 0
        assert level_at_time(schedule, "kick", rise) == 0
        # no edge within the start-up delay after a kick
        assert all(not 0 <= rise - kick_end < stimulus.STARTUP_DELAY for kick_end in kick_ends)
        assert fall <= end
    # every pd rise finds the ring low from then on, a cut pulse included
    for cycle, level in schedule.writes["pd"]:
        if level:
            time = schedule.write_time(cycle) + stimulus.EDGE
            assert all(fall <= time or rise > time for rise, fall in edges)
    # the dead ring: pd falls without a kick, and no edge until the next kick
    dead = schedule.write_time(schedule.marks["dead_ring"])
    restart = min(time for time in kick_ends if time > dead)
    assert not any(dead <= rise <= restart for rise, _ in edges)


def test_ring_runs_whenever_ring_on_is_high(schedule):
    for cycle, level in schedule.writes["ring_on"]:
        if level:
            time = schedule.write_time(cycle)
            assert schedule.running(time) and schedule.running(time - 5e-9)


# the schedule

def test_twenty_switchings_each_way_at_spread_phases(schedule):
    for megahertz in (800, 400):
        for direction in ("reference", "ring"):
            phases = [phase for _, frequency, way, phase in schedule.switchings
                      if frequency == megahertz and way == direction]
            assert len(phases) == stimulus.PAIRS == 10
            ordered = np.sort(phases)
            assert max(np.max(np.diff(ordered)), ordered[0] + 1 - ordered[-1]) < 0.2
    # each write lands at the phase asked for
    for cycle, megahertz, _, phase in schedule.switchings:
        start = max(run[0] for run in schedule.runs if run[0] <= schedule.falling(cycle))
        share = (schedule.falling(cycle) - start) / stimulus.RING_PERIODS[megahertz] % 1.0
        assert share == pytest.approx(phase, abs=1e-9)


def test_writes_keep_the_logic_timing(schedule):
    everything = sorted({cycle for writes in schedule.writes.values() for cycle, _ in writes})
    assert min(later - earlier for earlier, later in zip(everything, everything[1:])) >= 2
    for cycle, level in schedule.writes["pd"]:
        if level:
            # ring_on fell at least two reference cycles before
            assert all(level_at(schedule, "ring_on", earlier) == 0 for earlier in (cycle - 2, cycle - 1, cycle))
    for cycle in range(schedule.marks["end"]):
        if level_at(schedule, "pd", cycle) or level_at(schedule, "kick", cycle):
            assert level_at(schedule, "ring_stop", cycle) == 1
        if level_at(schedule, "bypass", cycle):
            assert level_at(schedule, "ring_on", cycle) == 0


def test_writes_land_just_after_falling_edges(schedule):
    text = stimulus.logic_source(schedule, "bypass")
    first = schedule.writes["bypass"][0][0]
    time = schedule.falling(first) + stimulus.CLOCK_TO_OUTPUT
    assert f"{time * 1e9:.4f}n 0" in text
    assert schedule.falling(first) - schedule.rising(first) == pytest.approx(stimulus.REFERENCE_PERIOD / 2, abs=1e-18)


def test_both_orders_and_the_dead_ring(schedule):
    bypass = schedule.writes["bypass"]
    pd_rises = [cycle for cycle, level in schedule.writes["pd"] if level]
    # enable = 0 first: pd rises with bypass low, then bypass is set and cleared in power-down
    first = pd_rises[0]
    assert level_at(schedule, "bypass", first) == 0
    assert [level for cycle, level in bypass if first < cycle < first + 6] == [1, 0]
    # bypass first: pd rises with bypass high, and bypass is cleared in power-down
    last = pd_rises[-1]
    assert level_at(schedule, "bypass", last) == 1 and level_at(schedule, "ring_on", last) == 0
    assert [level for cycle, level in bypass if cycle > last][:1] == [0]
    # the dead ring: pd falls without a kick, bypass set and cleared with ring_stop high
    dead = schedule.marks["dead_ring"]
    assert dead not in [cycle for cycle, level in schedule.writes["kick"] if level]
    for cycle, _ in [(cycle, level) for cycle, level in bypass if dead < cycle < dead + 6]:
        assert level_at(schedule, "pd", cycle) == 0 and level_at(schedule, "ring_stop", cycle) == 1
    # every other pd fall kicks, and the run ends on the ring
    pd_falls = [cycle for cycle, level in schedule.writes["pd"] if not level]
    kicks = [cycle for cycle, level in schedule.writes["kick"] if level]
    assert sorted(set(pd_falls) - {dead}) == kicks
    assert schedule.writes["ring_on"][-1][1] == 1 and schedule.runs[-1][1] is None


# what must fail

def test_a_write_that_changes_nothing_fails():
    schedule = stimulus.Schedule()
    with pytest.raises(ValueError, match="already"):
        schedule.write(3, "ring_on", 1)


def test_a_phase_set_too_late_or_on_a_stopped_ring_fails():
    schedule = stimulus.Schedule()
    schedule.start_ring(1e-9, 800)
    schedule.switching(6, 0.5, "reference")
    with pytest.raises(ValueError, match="too late"):
        schedule.switching(4, 0.5, "ring")
    schedule.stop_ring(200e-9)
    with pytest.raises(ValueError, match="no ring runs"):
        schedule.switching(12, 0.5, "ring")
    with pytest.raises(ValueError, match="not running"):
        schedule.stop_ring(300e-9)


# the deck's operating point

DECK = Path(__file__).resolve().parent.parent / "benches" / "bypass.sp"


def held_levels(text):
    """Net -> level in supplies (0 or 1) from the deck's .ic line."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".ic ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} .ic lines, one expected")
    levels = {}
    for entry in lines[0].split()[1:]:
        name, _, value = entry.partition("=")
        if not (name.startswith("v(") and name.endswith(")")) or value not in ("0", "{vdd}"):
            raise ValueError(f"cannot read {entry!r}")
        levels[name[2:-1]] = 0 if value == "0" else 1
    return levels


def test_operating_point_holds_every_input_at_its_starting_level(schedule):
    levels = held_levels(DECK.read_text())
    expected = {name: level_at(schedule, name, -1) for name in stimulus.DRIVEN}
    expected.update(clk_ring=0, ref_pfd=0)
    assert levels == expected
    # the switch's own outputs stay free
    assert "clk_out" not in levels and "track" not in levels


def test_operating_point_reader_fails_on_missing_or_garbled_lines():
    with pytest.raises(ValueError):
        held_levels(".nodeset v(ring_on)={vdd}\n")
    with pytest.raises(ValueError):
        held_levels(".ic v(ring_on)=0.9\n")
    assert held_levels(".ic v(ring_on)={vdd} v(pd)=0\n") == {"ring_on": 1, "pd": 0}
