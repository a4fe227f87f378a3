"""The control logic's sequence in reference cycles, from the parameters in the RTL's own source."""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"


class SequenceError(Exception):
    pass


def parameters_in(text, module):
    """The integer parameter defaults in a module's parameter list (SystemVerilog text), by name."""
    code = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    code = re.sub(r"//[^\n]*", " ", code)
    header = re.search(r"\bmodule\s+" + module + r"\s*#\s*\((.*?)\)\s*\(", code, re.S)
    if not header:
        raise SequenceError(f"no parameter list for {module}")
    found = {}
    for name, value in re.findall(r"\bparameter\s+int\s+(\w+)\s*=\s*([^,]+)", header.group(1)):
        value = value.strip()
        if name in found:
            raise SequenceError(f"{module} sets {name} twice")
        if not value.isdigit():
            raise SequenceError(f"{module}: {name} = {value} is not a plain integer")
        found[name] = int(value)
    return found


def parameters(module, rtl=RTL):
    """The integer parameter defaults of one module in the RTL folder, by name."""
    path = Path(rtl) / f"{module}.sv"
    try:
        text = path.read_text()
    except OSError as error:
        raise SequenceError(f"{path}: {error.strerror}") from error
    try:
        return parameters_in(text, module)
    except SequenceError as error:
        raise SequenceError(f"{path}: {error}") from None


def parameter(module, name, rtl=RTL):
    found = parameters(module, rtl)
    if name not in found:
        raise SequenceError(f"{module} has no parameter {name}")
    return found[name]


# reset synchroniser (two flops) and IDLE
KICK_START_CYCLES = 3
# from the edge that writes enable = 1 in power-down: the next opens the clock gate, and the
# sequencer enters KICK on the one after
WAKE_START_CYCLES = 2
# from the edge that writes CTRL's manual band or its enable: the sequencer sees the register
# block's pulse on the next and enters SETTLE
BAND_WRITE_START_CYCLES = 1
# SEARCH lasts one cycle longer than the search, because its done flag is registered
SEARCH_DONE_CYCLES = 1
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
    return KICK_START_CYCLES + kick + settle + SEARCH_DONE_CYCLES + search_cycles(rtl) + HANDOVER_CYCLES


def wake_hold_release_cycles(rtl=RTL):
    """Reference cycles from the edge that writes enable = 1 in power-down to the edge at which hold reads low."""
    return hold_release_cycles(rtl) - KICK_START_CYCLES + WAKE_START_CYCLES


def band_write_hold_release_cycles(search, rtl=RTL):
    """Reference cycles from the edge that writes a manual band, or clears its enable, to the edge at which hold reads low.

    A new manual band is held for the settling alone. Clearing the enable runs the search after it.
    """
    settle = parameter("pll_sequencer", "SETTLE_CYCLES", rtl)
    cycles = BAND_WRITE_START_CYCLES + settle + HANDOVER_CYCLES
    return cycles + SEARCH_DONE_CYCLES + search_cycles(rtl) if search else cycles


def ring_off_cycles(rtl=RTL):
    """Reference cycles from ring_on falling to pd rising when enable is cleared."""
    return parameter("pll_power", "RING_OFF_CYCLES", rtl)


def required(module, names, rtl=RTL):
    """The module's parameters by name, failing on any of names that it does not set."""
    found = parameters(module, rtl)
    missing = [name for name in names if name not in found]
    if missing:
        raise SequenceError(f"{module} has no {', '.join(missing)}")
    return found


def lock_detector(rtl=RTL):
    """CLEAR_CYCLES, WINDOW_CYCLES and ERROR_LIMIT of the lock detector."""
    return required("pll_lock_detect", ("CLEAR_CYCLES", "WINDOW_CYCLES", "ERROR_LIMIT"), rtl)
