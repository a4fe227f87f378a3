"""The bands and trim codes that the logic can keep, one rule for the logic bench, the model and the pump bench.

The search counts fdiv with vctrl on the hold tap, so the rule takes each band's frequency at the
hold level from the ring bench's tuning table. It follows the RTL's trials on whole fdiv edges,
and since a window can catch one edge more or less, it returns every band the search can end in.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from model.logic_sequence import RTL, SequenceError, required
from model.ring_tables import TABLES
from model.trim_table import DIVIDES, trim_code

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
REFERENCE_HZ = 50e6


class KeptBandError(Exception):
    pass


def read_circuit(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KeptBandError(f"{path}: {error.strerror}") from error


def window_swings(path=CIRCUITS / "pll_params.spice"):
    """VDD - vctrl at the control window's slow end, middle and fast end, the tuning table's lo, mid and hi."""
    values = dict(re.findall(r"\b(sw_min|sw_mid|sw_max)\s*=\s*([-+0-9.eE]+)", read_circuit(path)))
    missing = [name for name in ("sw_min", "sw_mid", "sw_max") if name not in values]
    if missing:
        raise KeptBandError(f"{path} does not set {', '.join(missing)}")
    try:
        swings = tuple(float(values[name]) for name in ("sw_min", "sw_mid", "sw_max"))
    except ValueError as error:
        raise KeptBandError(f"{path}: {error}") from error
    if not swings[0] < swings[1] < swings[2]:
        raise KeptBandError(f"{path}: the control window must have sw_min < sw_mid < sw_max")
    return swings


def hold_tap_node(text):
    """The divider node that pll_bias's hold switch ties vctrl to."""
    found = re.search(r"^xpass_p\s+vctrl\s+holdb\s+(\S+)", text, re.M)
    if not found:
        raise KeptBandError("pll_bias has no hold switch (xpass_p vctrl holdb TAP)")
    return found.group(1)


def hold_tap(path=CIRCUITS / "pll_bias.spice"):
    """The hold tap's share of VDD: the units of the hold divider below the tap over all of them.

    The divider is a string of equal poly units from the top switch's node down to vss.
    """
    text = read_circuit(path)
    tap = hold_tap_node(text)
    units = re.findall(r"^xdiv\d+\s+(\S+)\s+(\S+)\s+vss\s+(sky130_fd_pr__res\S+.*?)\s*(?:\$.*)?$", text, re.M)
    if not units:
        raise KeptBandError(f"{path}: no hold divider (xdivN TOP BOTTOM vss sky130_fd_pr__res...)")
    if len({device for _, _, device in units}) != 1:
        raise KeptBandError(f"{path}: the hold divider's units are not all alike")
    below = {top: bottom for top, bottom, _ in units}
    if len(below) != len(units):
        raise KeptBandError(f"{path}: two divider units leave one node")
    tops = set(below) - set(below.values())
    if len(tops) != 1:
        raise KeptBandError(f"{path}: the hold divider is not one string")
    chain = [tops.pop()]
    while chain[-1] != "vss":
        if chain[-1] not in below or len(chain) > len(units):
            raise KeptBandError(f"{path}: the hold divider does not reach vss")
        chain.append(below[chain[-1]])
    if len(chain) - 1 != len(units):
        raise KeptBandError(f"{path}: the hold divider is not one string")
    if tap not in chain[:-1]:
        raise KeptBandError(f"{path}: the hold tap {tap} is not on the divider")
    return (len(chain) - 1 - chain.index(tap)) / len(units)


# VDD - vctrl at the tuning table's lo, mid and hi points, and the hold tap's share of VDD
WINDOW_SWINGS = window_swings()
HOLD_TAP = hold_tap()


def hold_swing(vdd):
    """VDD - vctrl at the hold level."""
    return vdd * (1 - HOLD_TAP)


def tuning_curve(row):
    """The parabola through a band's three tuning points, as numpy polynomial coefficients in MHz.

    The hold level at 1.71 V sits 0.2 V above the window's slow end, where a straight line from the
    slow end to the middle read band 0 3.3 % fast at ss_cold, against 0.8 % for the parabola.
    """
    low, middle, high = row
    if not 0 < low < middle < high:
        raise KeptBandError(f"the band does not rise over the window: {row}")
    curve = np.polyfit(WINDOW_SWINGS, row, 2)
    slopes = np.polyval(np.polyder(curve), [WINDOW_SWINGS[0], WINDOW_SWINGS[-1]])
    if np.any(slopes <= 0):
        raise KeptBandError(f"the band's parabola turns inside the window: {row}")
    return curve


def frequency_at(row, swing):
    """A band's frequency in Hz at a swing inside the window, on the parabola through the table's points."""
    if not WINDOW_SWINGS[0] <= swing <= WINDOW_SWINGS[-1]:
        raise KeptBandError(f"swing {swing:.3f} V is outside the window {WINDOW_SWINGS[0]} to {WINDOW_SWINGS[-1]} V")
    return 1e6 * float(np.polyval(tuning_curve(row), swing))


def swing_at(row, frequency):
    """The swing at which a band runs at frequency (Hz), clamped to the window's ends."""
    swings = np.linspace(WINDOW_SWINGS[0], WINDOW_SWINGS[-1], 801)
    return float(np.interp(frequency, 1e6 * np.polyval(tuning_curve(row), swings), swings))


def held_frequencies(rows, vdd):
    """Every band's frequency in Hz with vctrl on the hold tap."""
    if len(rows) != 8:
        raise KeptBandError(f"a tuning table needs 8 bands, not {len(rows)}")
    return tuple(frequency_at(row, hold_swing(vdd)) for row in rows)


def search_lengths(rtl=RTL):
    """Reference cycles of the search's two short trials and of its full-length ones, from the RTL."""
    try:
        found = required("pll_band_search", ("FIRST_COUNT_CYCLES", "COUNT_CYCLES"), rtl)
    except SequenceError as error:
        raise KeptBandError(str(error)) from None
    first, full = found["FIRST_COUNT_CYCLES"], found["COUNT_CYCLES"]
    if not (0 < first and 0 < full):
        raise KeptBandError(f"pll_band_search counts for {first} and {full} cycles")
    return first, full


def whole_counts(exact):
    """The whole edge counts a window can catch, with their odds for a window placed at random."""
    # Rounded so that a count which is whole on paper does not pick up an edge from float error.
    exact = round(exact, 9)
    low = math.floor(exact)
    share = exact - low
    if share == 0:
        return ((low, 1.0),)
    return ((low, 1 - share), (low + 1, share))


def keep_odds(frequencies_hz, target_hz, lengths=None):
    """{band: odds} of every band the search can keep, with ties to the faster band as in the RTL.

    Each count is the floor or the ceiling of its exact count, the ceiling with odds equal to the
    fraction, and the four windows are taken as independent.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.size != 8 or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise KeptBandError("the band search needs a positive frequency for each of 8 bands")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise KeptBandError(f"the band search needs a positive target, not {target_hz}")
    first, full = lengths if lengths is not None else search_lengths()

    def counts(band, cycles):
        found = whole_counts(cycles * float(frequencies[band]) / target_hz)
        if found[0][0] == 0:
            raise KeptBandError(f"band {band} can count no edge in {cycles} cycles, and the search fails")
        if found[-1][0] > 255:
            raise KeptBandError(f"band {band} counts {found[-1][0]} edges in {cycles} cycles, past the 8-bit count")
        return found

    odds = {}
    for count0, odds0 in counts(4, first):
        second = 6 if count0 >= first else 2
        for count1, odds1 in counts(second, first):
            third = (second & 4) | (2 if count1 >= first else 0) | 1
            for count2, odds2 in counts(third, full):
                if count2 < full:
                    neighbour = third - 1
                elif third != 7:
                    neighbour = third + 1
                else:
                    # band 7 fast is counted again
                    neighbour = third
                for count3, odds3 in counts(neighbour, full):
                    near, far = abs(count3 - full), abs(count2 - full)
                    kept = neighbour if near < far or (near == far and neighbour < third) else third
                    odds[kept] = odds.get(kept, 0.0) + odds0 * odds1 * odds2 * odds3
    return dict(sorted(odds.items()))


def kept_bands(frequencies_hz, target_hz, lengths=None):
    """Every band the search can keep."""
    return frozenset(keep_odds(frequencies_hz, target_hz, lengths))


def likeliest(odds):
    """The band kept most often, the faster of two equally likely."""
    return min(odds, key=lambda band: (-odds[band], band))


def setting_odds(rows, vdd, divide, lengths=None):
    """{band: odds} of every band the logic can keep at N = divide on a ring with this tuning table."""
    return keep_odds(held_frequencies(rows, vdd), divide * REFERENCE_HZ, lengths)


def kept_codes(rows, vdd, divide, lengths=None):
    """{band: trim code} over every band the logic can keep at N = divide."""
    return {band: trim_code(divide, band) for band in setting_odds(rows, vdd, divide, lengths)}


def likeliest_setting(rows, vdd, divide, lengths=None):
    """(band, trim code) that the logic keeps most often at N = divide."""
    band = likeliest(setting_odds(rows, vdd, divide, lengths))
    return band, trim_code(divide, band)


def corner_supplies(config=ROOT / "signoff" / "pll.toml"):
    """VDD of every sign-off corner, from the configuration and the limits it includes."""
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
        corners = list(settings.get("corner", []))
        if "include" in settings:
            corners += tomllib.loads((ROOT / settings["include"]).read_text()).get("corner", [])
        supplies = {corner["name"]: float(corner["vdd"]) for corner in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise KeptBandError(f"can't read the corners from {config}: {error}") from error
    if not supplies:
        raise KeptBandError(f"{config} names no corner")
    return supplies


def kept_settings(tables=TABLES, supplies=None, lengths=None):
    """{(corner, N): {band: odds}} over every corner with a tuning table and every N."""
    if not tables:
        raise KeptBandError("no tuning table to keep a band from")
    supplies = supplies if supplies is not None else corner_supplies()
    missing = sorted(set(tables) - set(supplies))
    if missing:
        raise KeptBandError(f"no supply for the corners {missing}")
    lengths = lengths if lengths is not None else search_lengths()
    return {(corner, divide): setting_odds(rows, supplies[corner], divide, lengths)
            for corner, rows in tables.items() for divide in DIVIDES}


def lowest_kept_code(tables=TABLES, supplies=None, lengths=None):
    """The lowest trim code of any band kept at any corner and N."""
    return min(trim_code(divide, band) for (_, divide), odds in kept_settings(tables, supplies, lengths).items()
               for band in odds)


if __name__ == "__main__":
    first, full = search_lengths()
    print(f"trials of {first}, {first}, {full} and {full} reference cycles")
    for (corner, divide), odds in sorted(kept_settings().items()):
        held = held_frequencies(TABLES[corner], corner_supplies()[corner])
        kept = ", ".join(f"band {band} ({full * held[band] / (divide * REFERENCE_HZ):.2f} counts, "
                         f"trim {trim_code(divide, band)}, {100 * share:.0f} %)" for band, share in odds.items())
        print(f"{corner:8s} N = {divide:2d}: {kept}")
    print(f"lowest kept code: {lowest_kept_code()}")
