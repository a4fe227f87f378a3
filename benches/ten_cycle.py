"""Ten reference cycles of the whole transistor loop at N = 16 from band 0 at the window's fast end."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider_measure as measure  # noqa: E402
from benches import loop  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402
from model.trim_table import trim_code  # noqa: E402

CYCLES = 10
BAND = 0
OFFSET = 15e-9
FREE_RUN = 90e-9
RELEASE = 1.7e-9


def free_period(corner, swing, trim):
    """The first fdiv edge after settling and the fdiv period, with the PFD held in reset."""
    sim.run(loop.loop_deck(corner, BAND, swing, trim, 1.0, 1.0, FREE_RUN), corner.folder, "ten_cycle_free")
    free = loop.read_waveforms(corner.folder / "loop.txt")
    edges = measure.logic_edges(free["time"], free["fdiv"], corner.vdd)
    settled = edges[edges > loop.SETTLE - 20e-9]
    if settled.size < 2:
        raise sim.SimulationError("the divider gave fewer than two edges in the free run")
    return edges, settled[0], settled[1] - settled[0]


def ten_cycles(corner, swing):
    """Ring periods per fdiv period over the ten cycles, the offset used, the first fdiv period
    after release over the free run's, and the fastest ring period after release as a frequency.

    A reference edge up to 15 ns ahead of fdiv holds UP for most of the first cycle, so the ring
    runs past its fast end just as the counter has to keep up with it. A ratio below 1 is a
    correction of the right sign.
    """
    trim = trim_code(loop.DIVIDE, BAND)
    edges, first, period = free_period(corner, swing, trim)

    # At the fast end fdiv can run faster than the reference, and an offset longer than its period would
    # read as fdiv ahead. The offset then stops 1.7 ns short of that period, and the PFD is released
    # just after the previous fdiv edge: it needs more than a nanosecond out of reset before the
    # reference edge, or its reference latch is not precharged and that edge is lost.
    offset = min(OFFSET, period - RELEASE)
    reference_edge = first - offset
    release = reference_edge - 5e-9
    before = edges[edges < reference_edge]
    if before.size and before[-1] > release:
        release = before[-1] + 200e-12
    reference_period = 1 / loop.REFERENCE
    reference_delay = reference_edge - reference_period * np.floor(reference_edge / reference_period) - 50e-12
    stop = release + (CYCLES + 0.5) * reference_period
    sim.run(loop.loop_deck(corner, BAND, swing, trim, reference_delay, release, stop), corner.folder, "ten_cycle",
            minutes=25)

    wave = loop.read_waveforms(corner.folder / "loop.txt")
    output = measure.logic_edges(wave["time"], wave["clk_out"], corner.vdd)
    feedback = measure.logic_edges(wave["time"], wave["fdiv"], corner.vdd)
    feedback = feedback[feedback > release]
    if feedback.size < 2:
        raise sim.SimulationError("the divider gave fewer than two edges after release")
    counts = measure.periods_per_output(output, feedback, feedback[0])
    return counts, offset, (feedback[1] - feedback[0]) / period, measure.fastest(output[output > release])


def main():
    corner = sim.corner()
    _, _, high = stimulus.window()
    counts, offset, first_ratio, peak = ten_cycles(corner, high)
    wrong = measure.miscounted(counts, loop.DIVIDE, CYCLES - 2)
    print(f"ten cycles of the loop, N {loop.DIVIDE}: ring periods per fdiv period "
          f"{counts.tolist()}{' (miscount)' if wrong else ''}", file=sys.stderr)
    print(f"ten_cycle_miscounted = {int(wrong)}")
    print(f"ten_cycle_offset_ns = {offset * 1e9:.2f}")
    print(f"ten_cycle_first_period_ratio = {first_ratio:.4f}")
    print(f"ten_cycle_peak_mhz = {peak / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"ten-cycle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
