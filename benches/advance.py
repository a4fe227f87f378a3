"""Proportional advance of the ring's edges against pulse width, on the PFD, both pumps, bias generator, C1 and ring."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import advance_measure as measure  # noqa: E402
from benches import bias_loop  # noqa: E402
from benches import loop  # noqa: E402
from benches import model_blocks  # noqa: E402
from benches import ring  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402
from model.trim_table import trim_code  # noqa: E402

TARGET = 800e6
DIVIDE = 16
WIDTHS = (0.5e-9, 1e-9, 2e-9, 5e-9, 15e-9)
REPORT_WIDTH = 2e-9
START = 12e-9
SETTLE = 8e-9
FIT = 8e-9
FIT_PERIODS = 5
GUARD = 0.5e-9
HELD = 20e-9
HELD_SETTLE = 8e-9

# Fit windows hold five periods of the slowest the band runs at the window's slow end at this corner
# (ring.floor), and the held window five at half of that, since a held DN roughly halves the ring's speed.
SLOW_HELD = 0.5
START_PERIODS = 2.5
LANDED_AFTER = 5e-9
SOURCE_EDGE = 100e-12
POINTS = 25
SIGNS = ("up", "dn")
NAMES = ("lo", "mid", "hi")
CLOCK = "sky130_fd_sc_hd__clkbuf_4"


def timing(floor):
    """Start of the first fit window, fit window and held length for a band whose floor is floor."""
    if not (np.isfinite(floor) and floor > 0):
        raise measure.MeasureError(f"a ring floor of {floor} Hz sizes no window")
    first = max(START, 1e-9 + START_PERIODS / floor)
    fit = max(FIT, FIT_PERIODS / floor)
    held = max(HELD, HELD_SETTLE + FIT_PERIODS / (SLOW_HELD * floor))
    return first, fit, held


def schedule(first, fit, held):
    """Pulse starts, the held pulse's start and the end of the run."""
    starts = []
    time = first + fit + GUARD
    for width in WIDTHS:
        starts.append(time)
        time += width + SETTLE + fit + GUARD
    return np.array(starts), time, time + held + 2e-9


def clock(name, vdd, rises, falls):
    """A kit clock buffer on name from a PWL source with the given rising and falling edges."""
    half = SOURCE_EDGE / 2
    points = [(0.0, 0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
    corners = " ".join(f"{time:.12g} {level * vdd:.4g}" for time, level in points)
    return f"v_{name}_src {name}_src 0 pwl({corners})\nx{name}_buf {name}_src 0 0 vddb vddb {name} {CLOCK}"


def deck(corner, title, band, swing, trim, sign, leading, trailing, stop, step):
    """The chain at VDD - vctrl = swing. Each pulse is the lag from a leading to a trailing rising edge,
    the reference leading for UP and the feedback for DN."""
    vdd = corner.vdd
    falls = np.array(trailing) + 1e-9
    first, second = ("ref_pfd", "fdiv") if sign == "up" else ("fdiv", "ref_pfd")
    return f"""* advance bench: {title}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clocks and controls
{clock(first, vdd, leading, falls)}
{clock(second, vdd, trailing, falls)}
{stimulus.level_driver('rst', 0, vdd)}
{stimulus.level_driver('kick', 0, vdd)}
{stimulus.level_driver('hold', 0, vdd)}
{stimulus.ties('band', band, 3)}
{stimulus.ties('trim', trim, 5)}

{model_blocks.chain()}

.ic v(vctrl)={vdd - swing:.5f}
{ring.start('xring', vdd, swing)}
.tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}
.control
set wr_singlescale
run
wrdata {title}.txt v(op)-v(on) i(vprop) i(vc1)
.endc
.end
"""


def simulate(corner, title, band, swing, trim, sign, leading, trailing, stop, fastest):
    """Edge times of the ring and the waveforms of the charge into prop and into C1."""
    if sign not in SIGNS:
        raise sim.SimulationError(f"unknown sign {sign}")
    text = deck(corner, f"{title}_{sign}", band, swing, trim, sign, leading, trailing, stop, 1 / (POINTS * fastest))
    sim.run(text, corner.folder, f"{title}_{sign}")
    time, differential, prop, integral = ring.measure.read_columns(corner.folder / f"{title}_{sign}.txt", 3)
    return measure.edge_times(time, differential), time, prop, integral


def centroid(time, current, start, stop):
    """Time centroid of a current pulse, the instant at which its advance is read."""
    inside = (time >= start) & (time <= stop)
    weight = np.abs(current[inside])
    if weight.sum() <= 0:
        raise measure.MeasureError(f"no pump current in [{start:.4g}, {stop:.4g}] s")
    return float(np.sum(time[inside] * weight) / weight.sum())


def sweep(corner, name, band, swing, trim, sign, preset):
    """Advance, charges and profile for each width, then the held pulse, in one transient."""
    first, fit, length = timing(ring.floor(band, corner))
    starts, held, stop = schedule(first, fit, length)
    ends = starts + np.array(WIDTHS)
    leading = list(starts) + [held]
    trailing = list(ends) + [held + length]
    edges, time, prop, integral = simulate(corner, f"advance_{name}", band, swing, trim, sign, leading, trailing,
                                           stop, preset)
    rows = []
    profiles = []
    before = (first, starts[0] - GUARD)
    for index, (start, end) in enumerate(zip(starts, ends)):
        after = (end + SETTLE, end + SETTLE + fit)
        window = (start - GUARD, end + SETTLE)
        prop_charge = measure.charge(time, prop, *window)
        integral_charge = measure.charge(time, integral, *window)
        at = centroid(time, prop, *window)
        advance = measure.step(edges, before, after, at)
        since, profile = measure.profile(edges, before, start, after[1])
        rows.append(dict(width=WIDTHS[index], prop=prop_charge, integral=integral_charge, advance=advance,
                         per_fc=advance * 1e12 / (prop_charge * 1e15)))
        profiles.append((WIDTHS[index], since, profile))
        # the landed share, 5 ns after the pulse began
        landed = np.interp(LANDED_AFTER, since, profile) / advance
        rows[-1]["landed"] = landed
        before = after

    # held
    settled = measure.frequency(edges, *before)
    holding = measure.frequency(edges, held + HELD_SETTLE, held + length)
    held_charge = measure.charge(time, prop, held, held + length)
    return rows, profiles, dict(before=settled, held=holding, current=held_charge / length, length=length)


def preset_band(corner, middle):
    """The band whose frequency at mid-window is nearest the target (bands slow down with the code)."""
    found = {}
    for band in range(8):
        found[band] = loop.ring_frequency(corner, band, middle)
        if found[band] < TARGET:
            break
    band = min(found, key=lambda key: abs(np.log(found[key] / TARGET)))
    return band, found[band]


def held_band0(corner, fast, trim):
    """Ring frequency with UP held, band 0 at the window's fast end: the divider's fastest case."""
    floor = ring.floor(0, corner)
    first, fit, _ = timing(floor)
    start = first + fit + GUARD
    stop = start + HELD + 1e-9
    edges, _, _, _ = simulate(corner, "held_band0", 0, fast, trim, "up", [start], [start + HELD], stop,
                              floor * ring.FASTEST_OVER_FLOOR)
    return measure.frequency(edges, first, first + fit), measure.frequency(edges, start + HELD_SETTLE, start + HELD)


def main():
    corner = sim.corner()
    window = stimulus.window()
    band, preset = preset_band(corner, window[1])
    trim = trim_code(DIVIDE, band)
    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"f_mid_mhz = {preset / 1e6:.1f}")

    results = {}
    curve = ["swing_v,sign,width_ns,prop_charge_fc,integral_charge_fc,advance_ps,advance_ps_per_fc,landed_5ns"]
    shape = ["swing_v,sign,width_ns,time_ns,advance_ps"]
    for name, swing in zip(NAMES, window):
        for sign in SIGNS:
            rows, profiles, held = sweep(corner, name, band, swing, trim, sign, preset)
            results[(name, sign)] = (rows, held)
            for row in rows:
                curve.append(f"{swing:.4f},{sign},{row['width'] * 1e9:.2f},{row['prop'] * 1e15:.3f},"
                             f"{row['integral'] * 1e15:.3f},{row['advance'] * 1e12:.2f},{row['per_fc']:.4f},"
                             f"{row['landed']:.3f}")
            for width, since, profile in profiles:
                shape += [f"{swing:.4f},{sign},{width * 1e9:.2f},{t * 1e9:.4f},{a * 1e12:.2f}"
                          for t, a in zip(since, profile)]
            curve.append(f"{swing:.4f},{sign},held,{held['current'] * held['length'] * 1e15:.3f},,,,")
    (corner.folder / "advance_curve.csv").write_text("\n".join(curve) + "\n")
    (corner.folder / "advance_profile.csv").write_text("\n".join(shape) + "\n")

    # table
    print("advance (ps) and charge (fC) against pulse width; integral charge is what the integral pump moved on C1")
    print("point sign " + " ".join(f"{width * 1e9:>22.1f}ns" for width in WIDTHS) + "   held: f change")
    for (name, sign), (rows, held) in results.items():
        cells = " ".join(f"{row['advance'] * 1e12:8.1f}/{row['prop'] * 1e15:7.1f}/{row['integral'] * 1e15:5.1f}"
                         for row in rows)
        print(f"{name:5s} {sign:4s} {cells}   {100 * (held['held'] / held['before'] - 1):+.1f} %")

    # figures
    pick = WIDTHS.index(REPORT_WIDTH)
    per_fc = {key: rows[pick]["per_fc"] for key, (rows, _) in results.items()}
    currents = {}
    for (name, sign), (rows, _) in results.items():
        charges = [row["prop"] for row in rows]
        currents[(name, sign)] = abs(measure.slope(WIDTHS, charges))
    steady = all(measure.monotonic(WIDTHS, [(1 if sign == "up" else -1) * row["advance"] for row in rows])
                 for (name, sign), (rows, _) in results.items())
    ratio = measure.worst_ratio([per_fc[(name, "up")] for name in NAMES], [per_fc[(name, "dn")] for name in NAMES])
    landed = min(rows[pick]["landed"] for rows, _ in results.values())
    for name in NAMES:
        for sign in SIGNS:
            print(f"advance_{sign}_{name}_ps_per_fc = {per_fc[(name, sign)]:.4f}")
    for sign in SIGNS:
        print(f"i_prop_{sign}_ua = {currents[('mid', sign)] * 1e6:.2f}")
        held = results[("mid", sign)][1]
        print(f"f_{sign}_held_change_pct = {100 * (held['held'] / held['before'] - 1):.2f}")
    print(f"advance_up_ps_per_fc = {per_fc[('mid', 'up')]:.4f}")
    print(f"advance_dn_ps_per_fc = {per_fc[('mid', 'dn')]:.4f}")
    print(f"a_up = {per_fc[('mid', 'up')] * 1e-3 * currents[('mid', 'up')] * 1e6:.4f}")
    print(f"a_dn = {per_fc[('mid', 'dn')] * 1e-3 * currents[('mid', 'dn')] * 1e6:.4f}")
    print(f"up_dn_ratio_worst = {ratio:.4f}")
    print(f"monotonic = {int(steady)}")
    print(f"landed_5ns_min = {landed:.3f}")

    amplifier = bias_loop.loop_figures(corner, window)
    print(f"bias_unity_gain_mhz_min = {amplifier['unity'] / 1e6:.1f}")
    print(f"bias_phase_margin_deg_min = {amplifier['margin']:.1f}")
    print(f"replica_error_mv_max = {amplifier['error'] * 1e3:.2f}")

    free, held = held_band0(corner, window[2], trim_code(DIVIDE, 0))
    print(f"f_band0_fast_mhz = {free / 1e6:.1f}")
    print(f"f_up_held_band0_fast_mhz = {held / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ring.measure.MeasurementError) as error:
        print(f"advance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
