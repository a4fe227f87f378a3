"""Divider driven by the ring through the output buffer, at the ring's fastest and slowest and with the
proportional pump pulsed, N = 8 to 16, and ten reference cycles of the whole loop from the fast end."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider_measure as measure  # noqa: E402
from benches import loop  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

DIVIDES = (8, 10, 12, 14, 16)
KICK = 2e-9
START_UP = 6e-9
COUNTED = 2
POINTS_PER_PERIOD = 25
MARGIN = 0.95

# A random power-up state can take the counter through all eight states, 16 ring periods,
# before its first terminal count.
FIRST_EDGE = 16

# proportional pump pulses in the pulsed runs: UP, then DN half a period later
PULSE_PERIOD = 20e-9
PULSE_WIDTH = 3e-9
PULSE_START = START_UP + 2e-9

# end: the window's end (fast or slow); floor: the lowest ring frequency we expect, which sizes the
# short run that measures it. A pulsed run is sized from the ring with the pump off, so the slow
# one reuses the slow run's frequency.
# The fast run steps through every N, since the counter's load path is what runs out of time there.
# The slow run only has to show that the dynamic nodes hold, and the pulsed runs look for edges that
# the buffer gains or loses while a pulse moves the ring's swing and common mode, so fewer N do for
# them and keep the bench near 5 CPU minutes.
RUNS = {
    "fast": {"band": 0, "end": "fast", "pump": "up", "floor": 1e9, "divides": DIVIDES},
    "slow": {"band": 7, "end": "slow", "pump": "off", "floor": 0.15e9, "divides": DIVIDES},
    "fast_pulsed": {"band": 0, "end": "fast", "pump": "pulsed", "floor": 0.7e9, "divides": (8, 16)},
    "slow_pulsed": {"band": 7, "end": "slow", "pump": "pulsed", "floor": 0.15e9, "divides": (8, 16),
                    "sized_by": "slow"},
}


def tie(net, level):
    high, low = (net, f"{net}_unused") if level else (f"{net}_unused", net)
    return f"xtie_{net} 0 0 vddb vddb {high} {low} {stimulus.TIE}"


def pump_drivers(pump, stop, vdd):
    """Kit cells on up, upb, dn and dnb: held, or pulsed from PULSE_START until stop."""
    if pump != "pulsed":
        up = 1 if pump == "up" else 0
        return "\n".join([tie("up", up), tie("upb", 1 - up), tie("dn", 0), tie("dnb", 1)])
    edge = 100e-12
    lines = []
    for net, offset, active in (("up", 0, 1), ("upb", 0, 0), ("dn", PULSE_PERIOD / 2, 1), ("dnb", PULSE_PERIOD / 2, 0)):
        points = [(0, 1 - active)]
        begin = PULSE_START + offset
        while begin + PULSE_WIDTH < stop:
            points += [(begin, 1 - active), (begin + edge, active),
                       (begin + PULSE_WIDTH, active), (begin + PULSE_WIDTH + edge, 1 - active)]
            begin += PULSE_PERIOD
        lines.append(stimulus.pulse_driver(net, f"{net}_src", vdd, points))
    return "\n".join(lines)


def load_drivers(changes, divides, vdd):
    """Kit buffers on load0..2, stepping through N at the given times.

    The counter takes a new N at its next terminal count, so one run covers every N and
    pays for the ring's start-up once.
    """
    lines = []
    for bit in range(3):
        points = []
        for time, divide in zip(changes, divides):
            level = (divide // 2 - 1) >> bit & 1
            if points:
                points.append((time, points[-1][1]))
            points.append((time + (100e-12 if points else 0), level))
        lines.append(stimulus.pulse_driver(f"load{bit}", f"load{bit}_src", vdd, points))
    return "\n".join(lines)


def deck(corner, name, swing, changes, stop, step, pump=None):
    setting = RUNS[name]
    pump = pump or setting["pump"]
    vdd = corner.vdd
    return f"""* divider at the ring's {setting['end']} end, pump {pump}, N = {' '.join(str(divide) for divide in setting['divides'])}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
* Counting edges needs no more than ngspice's default reltol, and the tighter global tolerances
* double this bench's CPU time.
.option reltol=1e-3 vntol=1e-4 abstol=1e-10
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vctrl vctrl 0 {vdd - swing:.5f}

* controls
{stimulus.ties('band', setting['band'], 3)}
{tie('hold', 0)}
{pump_drivers(pump, stop, vdd)}
{stimulus.pulse_driver('kick', 'kick_src', vdd, [(0, 1), (KICK, 1), (KICK + 100e-12, 0)])}
{load_drivers(changes, setting['divides'], vdd)}

* blocks
xbias vctrl kick hold prop vbn vbp vdd 0 pll_bias
xprop up upb dn dnb prop vctrl vbn vdd 0 pll_cp_prop
xring band0 band1 band2 vbn vbp op on vdd 0 pll_ring
xbuf op on clk_out clk_div vdd 0 pll_outbuf
xdiv2 clk_div div_clk div_clkb vdd 0 pll_div2
xcount div_clk load0 load1 load2 fdiv vdd 0 pll_counter
xwires 0 fdiv up upb dn dnb vctrl vbn vbp prop op on clk_div div_clk 0 pll_wires

* loads: clk_out wiring and pad, PFD input gates
cload clk_out 0 100f
cpfd fdiv 0 4f

.tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}
.control
run
wrdata divider.txt v(op) v(on) v(fdiv)
.endc
.end
"""


def read_waveforms(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise sim.SimulationError(f"{path} does not hold the three saved vectors")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], data[keep, 1] - data[keep, 3], data[keep, 5]


def ring_frequency(corner, name, swing):
    """A short run that sizes the counting run, with the pump held off where the run pulses it."""
    setting = RUNS[name]
    floor = setting["floor"]
    pump = "off" if setting["pump"] == "pulsed" else setting["pump"]
    sim.run(deck(corner, name, swing, [0], START_UP + 10 / floor, 1 / (POINTS_PER_PERIOD * floor), pump=pump),
            corner.folder, f"{name}_frequency")
    time, ring, _ = read_waveforms(corner.folder / "divider.txt")
    edges = measure.ring_edges(time, ring)
    return measure.frequency(edges[edges > START_UP])


def schedule(frequency, divides):
    """Times at which N steps to its next value, and the end of the run.

    Each N gets two periods that are left out, COUNTED periods, one more ring period and 1 ns
    for the delay from the ring to fdiv. The first period left out is the rest of the previous
    count, or a whole period of the new N when the step lands just after a terminal count. The
    second may load any value once, because a load bit can change in the counter's setup window.
    Both are given 16 ring periods.
    """
    period = 1 / (MARGIN * frequency)
    changes = [0.0]
    end = START_UP + FIRST_EDGE * period
    for index, divide in enumerate(divides):
        if index:
            changes.append(end)
            end += max(DIVIDES) * period
        end += (max(DIVIDES) + COUNTED * divide + 1) * period + 1e-9
    return changes, end


def count(corner, name, swing, estimate):
    """Ring periods in each counted fdiv period for every N, the mean ring frequency and the
    fastest single ring period as a frequency."""
    changes, stop = schedule(estimate, RUNS[name]["divides"])
    sim.run(deck(corner, name, swing, changes, stop, 1 / (POINTS_PER_PERIOD * estimate)), corner.folder, name)
    time, ring, output = read_waveforms(corner.folder / "divider.txt")
    ring_edges = measure.ring_edges(time, ring)
    ring_edges = ring_edges[ring_edges > START_UP]
    output_edges = measure.logic_edges(time, output, corner.vdd)
    output_edges = output_edges[output_edges > START_UP]
    counts = []
    first = None
    for begin, end in zip(changes, changes[1:] + [stop]):
        after = output_edges[output_edges > begin]
        if after.size > 1 and after[1] < end:
            counts.append(measure.periods_per_output(ring_edges, output_edges, after[1], end))
            first = after[1] if first is None else first
        else:
            counts.append(np.array([], dtype=int))
    counted = ring_edges[ring_edges >= first] if first is not None else ring_edges
    return counts, measure.frequency(ring_edges), measure.fastest(counted)


# whole loop from band 0 at the window's fast end, the reference 15 ns ahead of fdiv
TEN_CYCLES = 10
TEN_CYCLE_OFFSET = 15e-9
TEN_CYCLE_FREE_RUN = 90e-9
TEN_CYCLE_RELEASE = 1.7e-9


def ten_cycle(corner, swing):
    """Ring periods per fdiv period over ten reference cycles of the whole loop at N = 16, the offset
    used, and the first fdiv period after release over the free run's.

    A reference edge up to 15 ns ahead of fdiv holds UP for most of the first cycle, so the ring runs past its fast end
    just as the counter has to keep up with it. A ratio below 1 is a correction of the right sign.
    """
    band = 0
    trim = loop.trim_code(loop.DIVIDE, band)
    sim.run(loop.loop_deck(corner, band, swing, trim, 1.0, 1.0, TEN_CYCLE_FREE_RUN), corner.folder, "ten_cycle_free")
    free = loop.read_waveforms(corner.folder / "loop.txt")
    all_edges = measure.logic_edges(free["time"], free["fdiv"], corner.vdd)
    free_edges = all_edges[all_edges > loop.SETTLE - 20e-9]
    if free_edges.size < 2:
        raise sim.SimulationError("the divider gave fewer than two edges in the free run")
    free_period = free_edges[1] - free_edges[0]

    # At the fast end fdiv can run faster than the reference, and an offset longer than its period would
    # read as fdiv ahead. The offset then stops 1.7 ns short of that period, and the PFD is released
    # just after the previous fdiv edge: it needs more than a nanosecond out of reset before the
    # reference edge, or its reference latch is not precharged and that edge is lost.
    offset = min(TEN_CYCLE_OFFSET, free_period - TEN_CYCLE_RELEASE)
    reference_edge = free_edges[0] - offset
    release = reference_edge - 5e-9
    before = all_edges[all_edges < reference_edge]
    if before.size and before[-1] > release:
        release = before[-1] + 200e-12
    period = 1 / loop.REFERENCE
    reference_delay = reference_edge - period * np.floor(reference_edge / period) - 50e-12
    stop = release + (TEN_CYCLES + 0.5) * period
    sim.run(loop.loop_deck(corner, band, swing, trim, reference_delay, release, stop), corner.folder, "ten_cycle",
            minutes=25)
    wave = loop.read_waveforms(corner.folder / "loop.txt")
    output = measure.logic_edges(wave["time"], wave["clk_out"], corner.vdd)
    feedback = measure.logic_edges(wave["time"], wave["fdiv"], corner.vdd)
    feedback = feedback[feedback > release]
    if feedback.size < 2:
        raise sim.SimulationError("the divider gave fewer than two edges after release")
    counts = measure.periods_per_output(output, feedback, feedback[0])
    return counts, offset, (feedback[1] - feedback[0]) / free_period, measure.fastest(output[output > release])


def main():
    corner = sim.corner()
    low, _, high = stimulus.window()
    swings = {"fast": high, "slow": low}
    miscounts = 0
    frequencies = {}
    fastest = {}
    for name, setting in RUNS.items():
        swing = swings[setting["end"]]
        if "sized_by" in setting:
            estimate = frequencies[setting["sized_by"]]
        else:
            estimate = ring_frequency(corner, name, swing)
        counts, frequencies[name], fastest[name] = count(corner, name, swing, estimate)
        for divide, periods in zip(setting["divides"], counts):
            wrong = measure.miscounted(periods, divide, COUNTED)
            miscounts += wrong
            print(f"{name} {frequencies[name] / 1e6:.1f} MHz, N {divide}: ring periods per fdiv period "
                  f"{periods.tolist()}{' (miscount)' if wrong else ''}", file=sys.stderr)
    counts, offset, first_ratio, ten_cycle_fastest = ten_cycle(corner, high)
    wrong = measure.miscounted(counts, loop.DIVIDE, TEN_CYCLES - 2)
    miscounts += wrong
    print(f"ten cycles of the loop, N {loop.DIVIDE}: ring periods per fdiv period "
          f"{counts.tolist()}{' (miscount)' if wrong else ''}", file=sys.stderr)
    print(f"miscounts = {miscounts}")
    print(f"ten_cycle_miscounted = {int(wrong)}")
    print(f"ten_cycle_offset_ns = {offset * 1e9:.2f}")
    print(f"ten_cycle_first_period_ratio = {first_ratio:.4f}")
    print(f"ten_cycle_peak_mhz = {ten_cycle_fastest / 1e6:.1f}")
    print(f"f_fast_mhz = {frequencies['fast'] / 1e6:.1f}")
    print(f"f_slow_mhz = {frequencies['slow'] / 1e6:.1f}")
    print(f"f_fast_pulsed_peak_mhz = {fastest['fast_pulsed'] / 1e6:.1f}")
    print(f"f_slow_pulsed_mhz = {frequencies['slow_pulsed'] / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
