"""The control logic's sequence in reference cycles, from the parameters in the RTL's own source."""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"


class SequenceError(Exception):
    pass


def parameters(module, rtl=RTL):
    """The integer parameter defaults of one module, by name."""
    path = Path(rtl) / f"{module}.sv"
    try:
        text = path.read_text()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror}") from error
    header = re.search(r"module\s+" + module + r"\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise SequenceError(f"{path}: no parameter list for {module}")
    body = re.sub(r"//[^\n]*", "", header.group(1))
    found = {}
    for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*([^,]+)", body):
        value = value.strip()
        if not value.isdigit():
            raise SequenceError(f"{path}: {name} = {value} is not a plain integer")
        found[name] = int(value)
    return found


def parameter(module, name, rtl=RTL):
    found = parameters(module, rtl)
    if name not in found:
        raise SequenceError(f"{module} has no parameter {name}")
    return found[name]


# reset synchroniser (two flops), IDLE and the kick's output register
KICK_START_CYCLES = 4
# TRIM, and the hold output's register
HANDOVER_CYCLES = 2
# the search's two short binary trials, then the third and the neighbour at full length
FIRST_STEPS = 2
FULL_STEPS = 2


def search_cycles(rtl=RTL):
    """Reference cycles of the band search, whatever band it keeps."""
    settle = parameter("pll_band_search", "SETTLE_CYCLES", rtl)
    first = parameter("pll_band_search", "FIRST_COUNT_CYCLES", rtl)
    count = parameter("pll_band_search", "COUNT_CYCLES", rtl)
    return FIRST_STEPS * (settle + first) + FULL_STEPS * (settle + count)


def hold_release_cycles(rtl=RTL):
    """Reference cycles from reset release to the edge at which hold reads low."""
    kick = parameter("pll_sequencer", "KICK_CYCLES", rtl)
    settle = parameter("pll_sequencer", "SETTLE_CYCLES", rtl)
    return KICK_START_CYCLES + kick + settle + search_cycles(rtl) + HANDOVER_CYCLES


def lock_detector(rtl=RTL):
    """CLEAR_CYCLES, WINDOW_CYCLES and ERROR_LIMIT of the lock detector."""
    found = parameters("pll_lock_detect", rtl)
    missing = [name for name in ("CLEAR_CYCLES", "WINDOW_CYCLES", "ERROR_LIMIT") if name not in found]
    if missing:
        raise SequenceError(f"pll_lock_detect has no {', '.join(missing)}")
    return found
