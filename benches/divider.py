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
SKIPPED = 1
COUNTED = 4
POINTS_PER_PERIOD = 25

# A random power-up state can take the counter through all eight states, 16 ring periods,
# before its first terminal count.
FIRST_EDGE = 16

# floor: the lowest ring frequency we expect, which sizes the short run that measures it
SPEEDS = {
    "fast": {"band": 0, "up": 1, "floor": 1e9},
    "slow": {"band": 7, "up": 0, "floor": 0.15e9},
}


def deck(corner, speed, swing, divide, stop, step):
    setting = SPEEDS[speed]
    vdd = corner.vdd
    return f"""* divider at the ring's {speed} end, N = {divide}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vctrl vctrl 0 {vdd - swing:.5f}

* static controls
{stimulus.ties('band', setting['band'], 3)}
{stimulus.ties('load', divide // 2 - 1, 3)}
{stimulus.level_driver('hold', 0, vdd)}
{stimulus.level_driver('up', setting['up'], vdd)}
{stimulus.level_driver('upb', 1 - setting['up'], vdd)}
{stimulus.level_driver('dn', 0, vdd)}
{stimulus.level_driver('dnb', 1, vdd)}
{stimulus.pulse_driver('kick', 'kick_src', vdd, [(0, 1), (KICK, 1), (KICK + 100e-12, 0)])}

* blocks
xbias vctrl kick hold vbn vbp vdd 0 pll_bias
xprop up upb dn dnb vbp vbn vdd 0 pll_cp_prop
xring band0 band1 band2 vbn vbp op on vdd 0 pll_ring
xbuf op on clk_out clk_div vdd 0 pll_outbuf
xdiv2 clk_div div_clk div_clkb vdd 0 pll_div2
xcount div_clk load0 load1 load2 fdiv vdd 0 pll_counter
xwires 0 fdiv up upb dn dnb vctrl vbn vbp op on clk_div div_clk 0 pll_wires

* loads: clk_out pad wiring, PFD input gates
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
    """A short run that sizes the counting runs."""
    floor = SPEEDS[speed]["floor"]
    sim.run(deck(corner, speed, swing, DIVIDES[0], START_UP + 10 / floor, 1 / (POINTS_PER_PERIOD * floor)),
            corner.folder, f"{speed}_frequency")
    time, ring, _ = read_waveforms(corner.folder / "divider.txt")
    edges = measure.ring_edges(time, ring)
    return measure.frequency(edges[edges > START_UP])


def count(corner, speed, swing, divide, frequency):
    """Ring periods in each counted fdiv period, and the ring frequency."""
    stop = START_UP + (FIRST_EDGE + (SKIPPED + COUNTED) * divide) / (0.9 * frequency)
    sim.run(deck(corner, speed, swing, divide, stop, 1 / (POINTS_PER_PERIOD * frequency)), corner.folder,
            f"{speed}_n{divide}")
    time, ring, output = read_waveforms(corner.folder / "divider.txt")
    ring_edges = measure.ring_edges(time, ring)
    ring_edges = ring_edges[ring_edges > START_UP]
    output_edges = measure.logic_edges(time, output, corner.vdd)
    output_edges = output_edges[output_edges > START_UP]
    start = output_edges[SKIPPED] if output_edges.size > SKIPPED else time[-1]
    counts = measure.periods_per_output(ring_edges, output_edges, start)
    return counts, measure.frequency(ring_edges)


def main():
    corner = sim.corner()
    low, _, high = stimulus.window()
    swings = {"fast": high, "slow": low}
    miscounts = 0
    frequencies = {}
    for speed in SPEEDS:
        frequencies[speed] = []
        estimate = ring_frequency(corner, speed, swings[speed])
        for divide in DIVIDES:
            counts, frequency = count(corner, speed, swings[speed], divide, estimate)
            frequencies[speed].append(frequency)
            wrong = measure.miscounted(counts, divide, COUNTED)
            miscounts += wrong
            print(f"{speed} N = {divide}: {frequency / 1e6:.1f} MHz, ring periods per fdiv period {counts.tolist()}"
                  f"{' (miscount)' if wrong else ''}", file=sys.stderr)
    print(f"miscounts = {miscounts}")
    print(f"f_fast_mhz = {np.mean(frequencies['fast']) / 1e6:.1f}")
    print(f"f_slow_mhz = {np.mean(frequencies['slow']) / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
