"""Ring with its bias generator and output buffer: tuning per band, duty cycle at the load, supply pushing and oscillator gains."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ring_measure as measure  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

BANDS = 8
SUPPLY_STEP = 0.02
RIPPLE_HZ = 10e6
RIPPLE_PP = 10e-3
GAIN_STEP = 0.02
TARGETS = (400e6, 800e6)
NAMES = ("lo", "mid", "hi")

# points a cycle, and run lengths in periods of the run's frequency
POINTS = 50
PUSH_SETTLE = 3
PUSH_PERIODS = 20
RIPPLE_SETTLE = 8
RIPPLE_PERIODS = 1.25 * 800e6 / RIPPLE_HZ

# The gain runs still settle by up to 0.3 % over their first ten periods, and differently at the
# two vbp settings. Eight periods read kvbp 1 % above a settled run at tt, and sixteen 0.4 %.
GAIN_PERIODS = 16

# The corrector's integrator is preset from short runs: two at either trim and one more at the trim
# they point to, which is refined with the nearer of the first two. Each duty run then settles for
# about 100 ns from the result with the average at half the supply.
# The drawn buffer puts 50 % at 800 MHz anywhere from trim = 0.63 V (ss_cold) to 0.92 V (ff_hot),
# so the presets stand 0.1 V or more outside that spread. The switch runs at either end.
PRESET_TRIMS = (0.5, 1.1)
PRESET_PERIODS = 12
DUTY_SETTLE = 100e-9
DUTY_PERIODS = 20

# The 800 MHz duty run is a bypass exit. It starts on the reference with the integrator preset and
# frozen, and the logic ends bypass 0.3 ns after the falling edge of reference cycle 2, once clk_out
# has shown the reference alone for a whole high and low pulse. The run holds EXIT_CYCLES ring
# cycles after the handover, and its last DUTY_PERIODS start DUTY_SETTLE or more after the write.
REFERENCE_PERIOD = 20e-9
REFERENCE_FIRST_RISE = 5e-9
EXIT_WRITE_CYCLE = 2
CLOCK_TO_OUTPUT = 0.3e-9
LOGIC_EDGE = 0.1e-9
EXIT_CYCLES = 100
HANDOVER = 1e-9
HANDOVER_RING_PERIODS = 4

# one run from cold at 800 MHz for the corrector's settling, and the band that counts as settled
COLD_TIME = 1.2e-6
SETTLED_WITHIN = 0.005

# Band 0's rise from one window point to the next, for the step of its middle and fast-end runs.
# The sweeps give 1.48 to 3.71 and 1.18 to 1.58, so the step keeps 50 points a cycle or more.
BAND0_RISE = (3.8, 1.6)

# Runs are sized from floor(band, corner), the slowest a band can run at the window's slow end at
# this corner, with margin. One probe of band 0 at the slow end measures it once per process, and
# the measure refuses fewer than four periods, so a stopped ring fails.
# Each bank bit slows the slow end by its own share of band 0's period. The extracted ring gives
# 0.24, 0.54 and 1.18 at tt, and from 0.21, 0.47 and 1.03 at ff to 0.27, 0.60 and 1.32 at ss.
# The table sits near the slow end of that spread, and the floor's margin covers the rest.
BIT_SLOWDOWN = (0.25, 0.58, 1.28)
FLOOR_MARGIN = 0.75
FASTEST_OVER_FLOOR = 4

# The probe runs long enough for band 0 at under half its slowest in the sweeps (147 MHz at ss,
# 1.71 V, -40 C). Its step gives 20 points a cycle at 1.3 GHz, above the fastest slow end seen
# (952 MHz at ff, 1.89 V, 105 C). One period of settling is enough, since the ring's start-up
# settles within about 5 ns.
PROBE_SLOWEST = 65e6
PROBE_FASTEST = 1.3e9
PROBE_POINTS = 20

_probed = {}


def slow_end(corner):
    """Band 0's frequency at the window's slow end, from the probe."""
    key = (corner.name, corner.vdd, corner.temp, str(corner.header), str(corner.netlist))
    if key not in _probed:
        _probed[key] = run(corner, "floor_probe", 0, stimulus.window()[0], PROBE_SLOWEST, 5, settle_periods=1,
                           points=PROBE_POINTS * PROBE_FASTEST / PROBE_SLOWEST)[0]
    return _probed[key]


def slowdown(band):
    """A band's period over band 0's at the window's slow end, from the bits it switches in."""
    return 1 + sum(share for bit, share in enumerate(BIT_SLOWDOWN) if band >> bit & 1)


def floor(band, corner):
    return FLOOR_MARGIN * slow_end(corner) / slowdown(band)


def start(ring, vdd, swing):
    """Operating-point lines that start the ring `ring` (an instance path) from stage 1.

    Stage 1 is held at its two levels for the operating point, which releases it at t = 0; holding
    one side alone leaves the output buffer's converters without a DC solution at ss.
    """
    return f".ic v({ring}.s1p)={vdd} v({ring}.s1n)={vdd - swing:.5f}"


def divider_start(divide_by_2, counter, vdd):
    """Operating-point lines that start the divide-by-2 and the counter (instance paths) in one state.

    With clk_div high at t = 0 the TSPC stages have storage nodes that only leakage defines, and at
    ss_cold and ff_hot gmin and source stepping fail on them. The pseudo-transient that follows lost
    the .ic on vctrl at ss_cold and did not finish at ff_hot. We hold the divide-by-2 with its output
    low, so the counter's clock is low too, and hold the counter's outputs at a count of 7, where
    every other node is driven. They are released at t = 0, as the ring's stage 1 is.
    """
    return ("* divider and counter held for the operating point\n"
            f".ic v({divide_by_2}.tsecond)=0 v({counter}.bit0)={vdd} v({counter}.bit1)={vdd} "
            f"v({counter}.bit2)={vdd} v({counter}.tc)=0\n"
            f".nodeset v({divide_by_2}.state)={vdd} v({divide_by_2}.tfirst)=0 v({divide_by_2}.tstack1)={vdd}")


def deck(corner, title, band, swing, stop, step, supply=None, held_vbn=None, vbp_swing=None, outputs=False,
         trim=None, switch=None, exit_write=None, divide=None):
    """One transient of the ring, its output buffer and, unless vbn is held, its bias generator.

    outputs adds clk_out, the buffer's and the switch's supply currents and the corrector's trim to the
    saved vectors. switch puts the bypass switch and clk_out's load after the buffer (always with
    outputs); without it a kit cell stands for the switch and the corrector holds.
    trim presets the corrector's integrator, with its average at half the supply.
    exit_write starts the switch on a 50 MHz reference and has the logic hand clk_out to the ring at
    that time (the time of the drivers' sources).
    divide puts the feedback divider, set to that N and loaded as by the PFD, on clk_div in place of
    the kit buffer (with the switch), and writes the ring, clk_out and fdiv to {title}_edges.txt.
    """
    if exit_write is not None:
        switch = True
    elif switch is None:
        switch = outputs
    vdd = corner.vdd
    supply = supply or f"{vdd}"
    if held_vbn is None:
        bias = (f"vsw vdd vctrl {swing:.5f}\n"
                "xbias vctrl kick hold pd prop vbn vbp vdd 0 pll_bias\n"
                f".nodeset v(vbn)={0.6 + 0.3 * swing:.3f}")
        wires = "vctrl vbn vbp prop"
        saved = "v(op)-v(on) i(vring) v(vbn) v(prop)-v(vctrl)"
    else:
        bias = f"vbn vbn 0 {held_vbn:.6f}\nvbp vdd vbp {vbp_swing:.5f}"
        wires = "0 vbn vbp 0"
        saved = "v(op)-v(on) i(vring) v(vbn) v(vbp)"
    if outputs:
        saved += " v(clk_out) i(vbuf) v(xbuf.trim) i(vsel)"
    reference = "ref_idle" if exit_write is None else "ref"
    if switch:
        output_side = ("xbuf op on pd clk_out track clk_ring clk_div vdd_buf 0 pll_outbuf\n"
                       f"xsel clk_ring {reference} pd bypass ring_on ring_stop track clk_out vdd_sel 0 pll_clksel\n"
                       "cload clk_out 0 100f")
    else:
        output_side = f"xbuf op on pd clk_ring track clk_ring clk_div vdd_buf 0 pll_outbuf\n{stimulus.switch_stand_in()}"
    if divide is None:
        divider = f"* a kit buffer in place of the divider's clock input\nxdivider clk_div 0 0 vddb vddb divider_unused {stimulus.BUFFER}"
        fdiv_wire, div_clk_wire = "0", "0"
        edges = preset_divider = ""
    else:
        if not switch or divide not in range(8, 17, 2):
            raise sim.SimulationError(f"the divider runs with the switch and an even N from 8 to 16, not {divide}")
        # as in pll_top: /2, then /(N/2) with load = N/2 - 1; fdiv drives the PFD's input gates
        divider = (f"* the feedback divider, N = {divide}\n{stimulus.ties('load', divide // 2 - 1, 3)}\n"
                   "xdiv2 clk_div div_clk div_clkb vdd 0 pll_div2\n"
                   "xcount div_clk load0 load1 load2 fdiv vdd 0 pll_counter\n"
                   "cpfd fdiv 0 4f")
        fdiv_wire, div_clk_wire = "fdiv", "div_clk"
        edges = f"\nwrdata {title}_edges.txt v(op)-v(on) v(clk_out) v(fdiv)"
        preset_divider = "\n" + divider_start("xdiv2", "xcount", vdd)
    preset = "" if trim is None else f"\n.ic v(xbuf.trim)={trim:.5f} v(xbuf.average)={vdd / 2:.5f}"
    if exit_write is None:
        modes = stimulus.run_mode()
        reference_wire = "0"
    else:
        modes = f"{exit_drivers(vdd, exit_write)}\n{stimulus.run_mode(driven=('bypass', 'ring_on', 'ref_idle'))}"
        reference_wire = "ref"
    return f"""* ring bench: {title}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
* supplies, the ring, the output buffer and the switch on their own ammeters
vdd vdd 0 {supply}
vddb vddb vdd 0
vring vdd vdd_ring 0
vbuf vdd vdd_buf 0
vsel vdd vdd_sel 0

* static controls
{stimulus.ties('band', band, 3)}
{stimulus.level_driver('kick', 0, vdd)}
{stimulus.level_driver('hold', 0, vdd)}

* bias
{bias}
{modes}

* ring, output buffer and switch
xring band0 band1 band2 vbn vbp op on vdd_ring 0 pll_ring
{output_side}
xwires {reference_wire} {fdiv_wire} 0 0 0 0 {wires} op on clk_div {div_clk_wire} 0 pll_wires

{divider}

{start('xring', vdd, swing)}{preset}{preset_divider}
.tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}
.control
set wr_singlescale
run
wrdata {title}.txt {saved}{edges}
.endc
.end
"""


def exit_write_time():
    """Source time of the logic's write that ends bypass."""
    return REFERENCE_FIRST_RISE + (EXIT_WRITE_CYCLE + 0.5) * REFERENCE_PERIOD + CLOCK_TO_OUTPUT


def exit_drivers(vdd, write):
    """The reference through a kit clock buffer, and the logic's bypass and ring_on, which start on
    the reference and change at write."""
    high = REFERENCE_PERIOD / 2 - LOGIC_EDGE
    return (f"v_reference reference_source 0 pulse(0 {vdd} {REFERENCE_FIRST_RISE:.6g} {LOGIC_EDGE:.3g} "
            f"{LOGIC_EDGE:.3g} {high:.6g} {REFERENCE_PERIOD:.6g})\n"
            f"xreference reference_source 0 0 vddb vddb ref {stimulus.CLOCK_BUFFER}\n"
            f"{stimulus.pulse_driver('bypass', 'bypass_source', vdd, [(0, 1), (write, 1), (write + LOGIC_EDGE, 0)])}\n"
            f"{stimulus.pulse_driver('ring_on', 'ring_on_source', vdd, [(0, 0), (write, 0), (write + LOGIC_EDGE, 1)])}")


def run(corner, title, band, swing, frequency, periods, settle_periods=3, points=60, outputs=False, **options):
    """Run one deck. Returns the frequency, the means of ring current, vbn and the fourth saved vector
    after settling, and the differential waveform with the start of its measured part. With outputs,
    the clk_out duty cycle, the buffer's mean supply current, the trim and the switch's mean supply
    current follow."""
    start = 1e-9 + settle_periods / frequency
    stop = start + periods / frequency
    step = 1 / (points * frequency)
    sim.run(deck(corner, title, band, swing, stop, step, outputs=outputs, **options), corner.folder, title)
    return measured(corner, title, start, stop, outputs)


def measured(corner, title, start, stop, outputs=False):
    """The figures of run() for the part of a run's waveforms from start to stop.

    A longer run can stand in for a shorter one of the same deck: the samples are cut at stop,
    with the point at stop interpolated, so the window matches the shorter run's.
    """
    columns = measure.read_columns(corner.folder / f"{title}.txt", 8 if outputs else 4)
    time = columns[0]
    # the deck holds stop to six digits
    if time[-1] < stop * (1 - 1e-5):
        raise measure.MeasurementError(f"{title} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    stop = min(stop, time[-1])
    keep = time < stop
    columns = [np.append(column[keep], np.interp(stop, time, column)) for column in columns]
    time, ring, current, vbn, extra = columns[:5]
    found = measure.frequency(time, ring, start)
    result = (found, measure.window_mean(time, current, start), measure.window_mean(time, vbn, start),
              measure.window_mean(time, extra, start), (time, ring, start))
    if outputs:
        clock, buffer_current, trim, switch_current = columns[5:]
        result += (measure.duty_cycle(time, clock, corner.vdd / 2, start),
                   measure.window_mean(time, buffer_current, start), trim[-1],
                   measure.window_mean(time, switch_current, start))
    return result


def tuning(corner, window, bands=BANDS):
    """Frequency of the first `bands` bands at the window's points, and the largest replica error.

    Every run settles for 2.5 periods of its band's floor. Its step is set for the frequency
    expected there: the band above scaled by the bits' slowdown, or for band 0 the probe and the
    point below.
    """
    table = []
    replica_error = 0.0
    for band in range(bands):
        row = []
        lowest = floor(band, corner)
        for point, (name, swing) in enumerate(zip(NAMES, window)):
            if band:
                expected = table[band - 1][point] * slowdown(band - 1) / slowdown(band)
            elif point:
                expected = row[-1] * BAND0_RISE[point - 1]
            else:
                expected = slow_end(corner)
            # A band runs faster up the window, so past the slow end five periods of three quarters of
            # the point below are measured. The settling time stays the floor's.
            pace = max(lowest, FLOOR_MARGIN * row[-1]) if point else lowest
            found, _, _, error, _ = run(corner, f"tune_b{band}_{name}", band, swing, lowest, 5 * lowest / pace,
                                        settle_periods=2.5, points=POINTS * expected / lowest)
            row.append(found)
            replica_error = max(replica_error, abs(error))
            print(f"f_b{band}_{name}_mhz = {found / 1e6:.1f}")
        table.append(row)
    return table, replica_error


def pushing(corner, label, band, swing, target, nominal, trim):
    """Pushing of the two supply steps about a nominal run of PUSH_PERIODS at target."""
    vdd = corner.vdd
    pushes = []
    for sign, direction in ((1, "up"), (-1, "down")):
        stepped_vdd = vdd * (1 + sign * SUPPLY_STEP)
        stepped = run(corner, f"push{label}_{direction}", band, swing, target, PUSH_PERIODS,
                      settle_periods=PUSH_SETTLE, points=POINTS, supply=f"{stepped_vdd:.5f}", trim=trim, switch=True)
        pushes.append(measure.pushing_pct_per_pct(nominal[0], stepped[0], vdd, stepped_vdd))
    return pushes


def corrector_preset(corner, label, band, swing, target):
    """The trim at which clk_out runs at 50 %, from three short runs."""
    def duty(index, trim):
        return run(corner, f"preset{label}_{index}", band, swing, target, PRESET_PERIODS, settle_periods=PUSH_SETTLE,
                   points=POINTS, outputs=True, trim=trim)[5]

    duties = [duty(index, trim) for index, trim in enumerate(PRESET_TRIMS)]
    guess = measure.trim_for_half(PRESET_TRIMS, duties)
    guess_duty = duty(2, guess)
    # The guess is refined with the first run on the other side of one half, so the pair brackets
    # it even when the guess lands on a preset trim. With none there it is refined with the farther
    # preset, since a guess just past the nearer one sits within the ring's cycle-to-cycle spread.
    across = [index for index in range(2) if (duties[index] - 0.5) * (guess_duty - 0.5) < 0]
    partner = across[0] if across else max(range(2), key=lambda index: abs(PRESET_TRIMS[index] - guess))
    pair = sorted([(PRESET_TRIMS[partner], duties[partner]), (guess, guess_duty)])
    return measure.trim_for_half(*zip(*pair))


def duty_run(corner, label, band, swing, target, trim):
    """clk_out's duty cycle, the buffer's and the switch's power DUTY_SETTLE after the corrector's preset."""
    found = run(corner, f"duty{label}", band, swing, target, DUTY_PERIODS, settle_periods=DUTY_SETTLE * target,
                points=POINTS, outputs=True, trim=trim)
    return found[5], found[6] * corner.vdd, found[7], found[8] * corner.vdd


def exit_run(corner, label, band, swing, target, trim):
    """A bypass exit at target from the preset trim: the duty run's figures over its last
    DUTY_PERIODS, then the figures of clk_out around the handover and the trim's drift while frozen."""
    title = f"exit{label}"
    write = exit_write_time()
    handover = HANDOVER + HANDOVER_RING_PERIODS / target
    stop = write + max(handover + (EXIT_CYCLES + 1) / target, DUTY_SETTLE + DUTY_PERIODS / target)
    sim.run(deck(corner, title, band, swing, stop, 1 / (POINTS * target), outputs=True, trim=trim, exit_write=write),
            corner.folder, title)
    found = measured(corner, title, stop - DUTY_PERIODS / target, stop, outputs=True)
    time, _, _, _, _, clock, _, trim_wave, _ = measure.read_columns(corner.folder / f"{title}.txt", 8)
    # The reference is read from its second rising edge, clear of the start from the operating
    # point. The ring is read alone from a reference period and the handover after the write, as in
    # the bypass bench.
    reference_from = REFERENCE_FIRST_RISE + REFERENCE_PERIOD - HANDOVER
    ring_from = write + REFERENCE_PERIOD + handover
    handed = measure.bypass_exit(time, clock, corner.vdd, write, reference_from, ring_from, EXIT_CYCLES)
    drift = measure.trim_drift(time, trim_wave, trim, write)
    return (found[5], found[6] * corner.vdd, found[7], found[8] * corner.vdd), handed, drift


def corrector_settling(corner, band, swing):
    """Settling of the corrector from the operating point at 800 MHz, and its final duty cycle."""
    title = "corrector_cold800"
    step = 1 / (POINTS * 800e6)
    sim.run(deck(corner, title, band, swing, COLD_TIME, step, outputs=True), corner.folder, title)
    time, _, _, _, _, clock, _, _, _ = measure.read_columns(corner.folder / f"{title}.txt", 8)
    times, duties = measure.duty_cycles(time, clock, corner.vdd / 2, 10e-9)
    return measure.settling_time(times, duties, SETTLED_WITHIN), float(np.mean(duties[-DUTY_PERIODS:]))


def main():
    corner = sim.corner()
    window = stimulus.window()
    vdd = corner.vdd
    # Away from the corner's own supply or temperature signoff judges only the range rows stated
    # there, which read the tuning, so we stop after it. A later row stated there on another ring
    # figure will read as unmeasured and fail, never pass.
    tuning_only = "--tuning" in sys.argv[1:]
    fastest_only = "--fastest-band" in sys.argv[1:]
    off_corner = not tuning_only and sim.off_corner(corner)
    cold_start = "--cold-start" in sys.argv[1:]
    duty_only = "--duty" in sys.argv[1:]

    # band_high_mhz is band 0's fast end in the full table too, so a run for that row alone
    # tunes band 0 and stops
    if fastest_only:
        table, replica_error = tuning(corner, window, bands=1)
        print(f"band_high_mhz = {table[0][-1] / 1e6:.1f}")
        print(f"replica_error_band0_mv = {replica_error * 1e3:.2f}")
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return

    # tuning at the window's ends and middle
    table, replica_error = tuning(corner, window)
    edges = [(row[0], row[-1]) for row in table]
    band_low, band_high, overlap = measure.band_figures(edges)
    print(f"band_low_mhz = {band_low / 1e6:.1f}")
    print(f"band_high_mhz = {band_high / 1e6:.1f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"replica_error_max_mv = {replica_error * 1e3:.2f}")
    if tuning_only or off_corner:
        if off_corner:
            print(f"ring bench: {vdd} V and {corner.temp:g} C are not {corner.name}'s own conditions, so it ends "
                  "after the tuning", file=sys.stderr)
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return
    # Where no band reaches a target (400 MHz at ff, 105 C) no run has failed, so the bench ends
    # here with its tuning figures and exit 0, and the rows on the later figures read as unmeasured.
    try:
        settings = {target: measure.setting_for(window, table, target) for target in TARGETS}
    except measure.UnreachableTarget as error:
        print(f"ring bench: {error}, so it ends after the tuning", file=sys.stderr)
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return

    # duty cycle at the load after the corrector's preset, at 800 MHz after a bypass exit
    trims = {}
    duties = {}
    for target in TARGETS:
        band, swing = settings[target]
        label = f"{target / 1e6:.0f}"
        trims[target] = corrector_preset(corner, label, band, swing, target)
        if target == 800e6:
            duties[target], handed, drift = exit_run(corner, label, band, swing, target, trims[target])
            print(f"exit_duty_pct_{label} = {handed['duty_pct']:.2f}")
            print(f"exit_runt_pulses = {handed['runt_pulses']}")
            print(f"exit_runt_threshold_ps = {handed['runt_threshold'] * 1e12:.1f}")
            print(f"exit_shortest_pulse_ps = {handed['shortest_pulse'] * 1e12:.1f}")
            print(f"corrector_trim_drift_mv_bypass = {drift * 1e3:.3f}")
            for start, end, high in handed["runts"]:
                print(f"runt at {start * 1e9:.3f} ns, {'high' if high else 'low'} for {(end - start) * 1e12:.1f} ps",
                      file=sys.stderr)
            for when in handed["glitches"]:
                print(f"glitch at {when * 1e9:.3f} ns", file=sys.stderr)
        else:
            duties[target] = duty_run(corner, label, band, swing, target, trims[target])
        print(f"duty_cycle_pct_{label} = {duties[target][0] * 100:.2f}")
        print(f"corrector_trim_v_{label} = {trims[target]:.4f}")
    print(f"duty_cycle_error_pct = {measure.duty_cycle_error_pct([duty for duty, _, _, _ in duties.values()]):.2f}")
    print(f"outbuf_power_mw_800 = {duties[800e6][1] * 1e3:.4f}")
    print(f"clksel_power_mw_800 = {duties[800e6][3] * 1e3:.4f}")
    # The output buffer's own configuration reads the duty cycle alone, so its bench stops here.
    if duty_only:
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return
    # The corrector's settling from cold takes a 1.2 us run, so it is left to --cold-start, which
    # ends the bench there.
    if cold_start:
        band, swing = settings[800e6]
        settle, cold_duty = corrector_settling(corner, band, swing)
        print(f"corrector_settle_ns = {settle * 1e9:.1f}")
        print(f"duty_cycle_pct_800_cold = {cold_duty * 100:.2f}")
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return

    # 10 MHz ripple at 800 MHz
    # An equal run without ripple is subtracted, so that any drift left from the start-up does not
    # read as pushing. Both carry the switch, as do the static pushing runs, since the reference
    # is also the 800 MHz nominal.
    band, swing = settings[800e6]
    amplitude = RIPPLE_PP / 2
    rippled = f"sin({vdd} {amplitude} {RIPPLE_HZ:.6g})"
    cycles = {}
    for name, supply, outputs in (("ripple800", rippled, False), ("ripple800_reference", None, True)):
        time, ring, start = run(corner, name, band, swing, 800e6, RIPPLE_PERIODS, settle_periods=RIPPLE_SETTLE,
                                points=POINTS, supply=supply, outputs=outputs, trim=trims[800e6], switch=True)[4]
        cycles[name] = measure.cycle_frequencies(time, ring, start)
    ripple = measure.ripple_pushing_pct_per_pct(*cycles["ripple800"], RIPPLE_HZ, amplitude / vdd,
                                                reference=cycles["ripple800_reference"])

    # static pushing, VDD - vctrl held
    # The ripple reference is the 800 MHz nominal deck run longer, so its first PUSH_PERIODS serve.
    pushes = []
    nominals = {}
    for target in TARGETS:
        band, swing = settings[target]
        label = f"{target / 1e6:.0f}"
        start = 1e-9 + PUSH_SETTLE / target
        if target == 800e6:
            nominal = measured(corner, "ripple800_reference", start, start + PUSH_PERIODS / target, outputs=True)
        else:
            nominal = run(corner, f"push{label}_nominal", band, swing, target, PUSH_PERIODS,
                          settle_periods=PUSH_SETTLE, points=POINTS, outputs=True, trim=trims[target])
        nominals[target] = nominal
        pushes += pushing(corner, label, band, swing, target, nominal, trims[target])
        print(f"f_push_{label}_mhz = {nominal[0] / 1e6:.1f}")
        print(f"band_push_{label} = {band}")

    # oscillator gains near 800 MHz: vctrl with the bias generator closed, vbp with vbn held
    band, swing = settings[800e6]
    gain_run = dict(settle_periods=PUSH_SETTLE, points=POINTS, trim=trims[800e6])
    faster = run(corner, "kvctrl_faster", band, swing + GAIN_STEP, 800e6, GAIN_PERIODS, **gain_run)[0]
    slower = run(corner, "kvctrl_slower", band, swing - GAIN_STEP, 800e6, GAIN_PERIODS, **gain_run)[0]
    kvctrl = measure.slope(vdd - (swing - GAIN_STEP), slower, vdd - (swing + GAIN_STEP), faster)
    held_vbn = nominals[800e6][2]
    faster = run(corner, "kvbp_faster", band, swing, 800e6, GAIN_PERIODS, held_vbn=held_vbn,
                 vbp_swing=swing + GAIN_STEP, **gain_run)[0]
    slower = run(corner, "kvbp_slower", band, swing, 800e6, GAIN_PERIODS, held_vbn=held_vbn,
                 vbp_swing=swing - GAIN_STEP, **gain_run)[0]
    kvbp = measure.slope(vdd - (swing - GAIN_STEP), slower, vdd - (swing + GAIN_STEP), faster)

    print(f"pushing_pct_per_pct = {measure.worst_magnitude(pushes):.4f}")
    print(f"ripple_pushing_pct_per_pct = {ripple:.4f}")
    print(f"kvctrl_mhz_per_v = {kvctrl / 1e6:.1f}")
    print(f"kvbp_mhz_per_v = {kvbp / 1e6:.1f}")
    print(f"iring_ma_800 = {nominals[800e6][1] * 1e3:.4f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    print("pushing per run (%/%): " + ", ".join(f"{value:+.4f}" for value in pushes), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
