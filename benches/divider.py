"""Divider driven by the ring through the output buffer, at the ring's fastest and slowest, N = 8 to 16."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider_measure as measure  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

DIVIDES = (8, 10, 12, 14, 16)
KICK = 2e-9
START_UP = 6e-9
COUNTED = 3
POINTS_PER_PERIOD = 25
MARGIN = 0.95

# A random power-up state can take the counter through all eight states, 16 ring periods,
# before its first terminal count.
FIRST_EDGE = 16

# floor: the lowest ring frequency we expect, which sizes the short run that measures it
SPEEDS = {
    "fast": {"band": 0, "up": 1, "floor": 1e9},
    "slow": {"band": 7, "up": 0, "floor": 0.15e9},
}


def tie(net, level):
    high, low = (net, f"{net}_unused") if level else (f"{net}_unused", net)
    return f"xtie_{net} 0 0 vddb vddb {high} {low} {stimulus.TIE}"


def load_drivers(changes, vdd):
    """Kit buffers on load0..2, stepping through N at the given times.

    The counter takes a new N at its next terminal count, so one run covers every N and
    pays for the ring's start-up once.
    """
    lines = []
    for bit in range(3):
        points = []
        for time, divide in zip(changes, DIVIDES):
            level = (divide // 2 - 1) >> bit & 1
            if points:
                points.append((time, points[-1][1]))
            points.append((time + (100e-12 if points else 0), level))
        lines.append(stimulus.pulse_driver(f"load{bit}", f"load{bit}_src", vdd, points))
    return "\n".join(lines)


def deck(corner, speed, swing, changes, stop, step):
    setting = SPEEDS[speed]
    vdd = corner.vdd
    return f"""* divider at the ring's {speed} end, N = {' '.join(str(divide) for divide in DIVIDES)}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
* Counting edges needs no more than ngspice's default tolerance, and the tighter global
* reltol takes this bench from about 5 to about 11 CPU minutes a corner.
.option reltol=1e-3
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vctrl vctrl 0 {vdd - swing:.5f}

* controls
{stimulus.ties('band', setting['band'], 3)}
{tie('hold', 0)}
{tie('up', setting['up'])}
{tie('upb', 1 - setting['up'])}
{tie('dn', 0)}
{tie('dnb', 1)}
{stimulus.pulse_driver('kick', 'kick_src', vdd, [(0, 1), (KICK, 1), (KICK + 100e-12, 0)])}
{load_drivers(changes, vdd)}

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


def ring_frequency(corner, speed, swing):
    """A short run that sizes the counting run."""
    floor = SPEEDS[speed]["floor"]
    sim.run(deck(corner, speed, swing, [0], START_UP + 10 / floor, 1 / (POINTS_PER_PERIOD * floor)),
            corner.folder, f"{speed}_frequency")
    time, ring, _ = read_waveforms(corner.folder / "divider.txt")
    edges = measure.ring_edges(time, ring)
    return measure.frequency(edges[edges > START_UP])


def schedule(frequency):
    """Times at which N steps to its next value, and the end of the run.

    Each N gets the rest of the previous count, one period that is left out, COUNTED periods
    and 1 ns for the delay from the ring to fdiv. The period left out is given 16 ring periods,
    because a load bit that changes in the counter's setup window can load any value once.
    """
    period = 1 / (MARGIN * frequency)
    changes = [0.0]
    end = START_UP + FIRST_EDGE * period
    for index, divide in enumerate(DIVIDES):
        if index:
            changes.append(end)
            end += DIVIDES[index - 1] * period
        end += (max(DIVIDES) + COUNTED * divide) * period + 1e-9
    return changes, end


def count(corner, speed, swing):
    """Ring periods in each counted fdiv period for every N, and the ring frequency."""
    estimate = ring_frequency(corner, speed, swing)
    changes, stop = schedule(estimate)
    sim.run(deck(corner, speed, swing, changes, stop, 1 / (POINTS_PER_PERIOD * estimate)), corner.folder, speed)
    time, ring, output = read_waveforms(corner.folder / "divider.txt")
    ring_edges = measure.ring_edges(time, ring)
    ring_edges = ring_edges[ring_edges > START_UP]
    output_edges = measure.logic_edges(time, output, corner.vdd)
    output_edges = output_edges[output_edges > START_UP]
    counts = []
    for begin, end in zip(changes, changes[1:] + [stop]):
        after = output_edges[output_edges > begin]
        if after.size > 1 and after[1] < end:
            counts.append(measure.periods_per_output(ring_edges, output_edges, after[1], end))
        else:
            counts.append(np.array([], dtype=int))
    return counts, measure.frequency(ring_edges)


def main():
    corner = sim.corner()
    low, _, high = stimulus.window()
    swings = {"fast": high, "slow": low}
    miscounts = 0
    frequencies = {}
    for speed in SPEEDS:
        counts, frequencies[speed] = count(corner, speed, swings[speed])
        for divide, periods in zip(DIVIDES, counts):
            wrong = measure.miscounted(periods, divide, COUNTED)
            miscounts += wrong
            print(f"{speed} {frequencies[speed] / 1e6:.1f} MHz, N {divide}: ring periods per fdiv period "
                  f"{periods.tolist()}{' (miscount)' if wrong else ''}", file=sys.stderr)
    print(f"miscounts = {miscounts}")
    print(f"f_fast_mhz = {frequencies['fast'] / 1e6:.1f}")
    print(f"f_slow_mhz = {frequencies['slow'] / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
