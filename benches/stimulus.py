"""Bench drivers from kit cells, so that every control bit and clock reaches a block with real edges."""

from benches import simulation as sim
from model import kept_band

TIE = "sky130_fd_sc_hd__conb_1"
BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
# pll_clksel's clk_ring takes 11.5 fC over a full swing at tt with the ring selected, buf_6's input 12.3 fC
SWITCH_INPUT = "sky130_fd_sc_hd__buf_6"


def ties(name, value, bits):
    """One tie cell a bit of the bus name0, name1 ..., bit 0 the least significant."""
    if not 0 <= value < 1 << bits:
        raise sim.SimulationError(f"{name} = {value} does not fit in {bits} bits")
    lines = []
    for bit in range(bits):
        net = f"{name}{bit}"
        high, low = (net, f"{net}_unused") if value >> bit & 1 else (f"{net}_unused", net)
        lines.append(f"xtie_{net} 0 0 vddb vddb {high} {low} {TIE}")
    return "\n".join(lines)


def run_mode(supply="vddb", driven=()):
    """Tie cells for the run mode: pd and bypass low, the ring allowed onto clk_out, no stop, and the
    output buffer's reference input at vss, for benches that hold no reference. Nets in driven are
    left to the deck's own drivers."""
    lines = []
    for net, level in (("pd", 0), ("bypass", 0), ("ring_on", 1), ("ring_stop", 0), ("ref_idle", 0)):
        if net in driven:
            continue
        high, low = (net, f"{net}_unused") if level else (f"{net}_unused", net)
        lines.append(f"xtie_{net} 0 0 {supply} {supply} {high} {low} {TIE}")
    return "\n".join(lines)


def switch_stand_in(supply="vddb"):
    """In place of pll_clksel, for decks that read no clk_out: a kit buffer loads clk_ring through its
    input, and track is tied low, so the corrector holds. The deck ties the buffer's sense to clk_ring."""
    return (f"xtie_track 0 0 {supply} {supply} track_unused track {TIE}\n"
            f"xswitch clk_ring 0 0 {supply} {supply} switch_unused {SWITCH_INPUT}")


def pulse_driver(net, source, vdd, points):
    """A kit buffer driving net from a piecewise-linear source; points are (time, logic level)."""
    corners = " ".join(f"{time:.12g} {level * vdd:.4g}" for time, level in points)
    return f"v_{source} {source} 0 pwl({corners})\nxbuf_{net} {source} 0 0 vddb vddb {net} {BUFFER}"


def level_driver(net, level, vdd):
    """A kit buffer holding net at a static logic level."""
    return f"v_{net}_src {net}_src 0 {level * vdd:.4g}\nxbuf_{net} {net}_src 0 0 vddb vddb {net} {BUFFER}"


def window():
    """The control window (VDD - vctrl at its slow end, middle and fast end) from pll_params.spice."""
    try:
        return kept_band.window_swings(sim.CIRCUITS / "pll_params.spice")
    except kept_band.KeptBandError as error:
        raise sim.SimulationError(str(error)) from None
