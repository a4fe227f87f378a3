"""The band and trim code that the logic keeps, one rule for the logic bench, the model and the pump bench.

The search counts fdiv with vctrl on the hold tap and keeps the band whose count is nearest the
target, so the rule takes each band's frequency at the hold level from the ring bench's tuning table.
"""

import re
import tomllib
from pathlib import Path

import numpy as np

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


def frequency_at(row, swing):
    """A band's frequency in Hz at a swing inside the window, linear between the table's points."""
    low, middle, high = row
    if not WINDOW_SWINGS[0] <= swing <= WINDOW_SWINGS[-1]:
        raise KeptBandError(f"swing {swing:.3f} V is outside the window {WINDOW_SWINGS[0]} to {WINDOW_SWINGS[-1]} V")
    if not 0 < low < middle < high:
        raise KeptBandError(f"the band does not rise over the window: {row}")
    return 1e6 * float(np.interp(swing, WINDOW_SWINGS, row))


def held_frequencies(rows, vdd):
    """Every band's frequency in Hz with vctrl on the hold tap."""
    if len(rows) != 8:
        raise KeptBandError(f"a tuning table needs 8 bands, not {len(rows)}")
    return tuple(frequency_at(row, hold_swing(vdd)) for row in rows)


def kept_band(frequencies_hz, target_hz):
    """The band whose held frequency is nearest the target, as the search's counts compare."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.size != 8 or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise KeptBandError("the band search needs a positive frequency for each of 8 bands")
    return int(np.argmin(np.abs(frequencies - target_hz)))


def kept_setting(rows, vdd, divide):
    """(band, trim code) that the logic keeps at N = divide on a ring with this tuning table."""
    band = kept_band(held_frequencies(rows, vdd), divide * REFERENCE_HZ)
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


def kept_settings(tables=TABLES, supplies=None):
    """{(corner, N): (band, trim code)} over every corner with a tuning table and every N."""
    if not tables:
        raise KeptBandError("no tuning table to keep a band from")
    supplies = supplies if supplies is not None else corner_supplies()
    missing = sorted(set(tables) - set(supplies))
    if missing:
        raise KeptBandError(f"no supply for the corners {missing}")
    return {(corner, divide): kept_setting(rows, supplies[corner], divide)
            for corner, rows in tables.items() for divide in DIVIDES}


def lowest_kept_code(tables=TABLES, supplies=None):
    """The lowest trim code kept over every corner and N."""
    return min(code for _, code in kept_settings(tables, supplies).values())


if __name__ == "__main__":
    for (corner, divide), (band, code) in sorted(kept_settings().items()):
        print(f"{corner:8s} N = {divide:2d}: band {band}, trim {code}")
    print(f"lowest kept code: {lowest_kept_code()}")
