"""Reference stopped on the locked transistor loop at N = 16, with the pumps parked where the RTL parks them."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from benches import loop_measure  # noqa: E402
from benches import ref_loss_measure as measure  # noqa: E402
from benches import ring  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

LOCKED_CYCLES = 10
# The held ring reaches fdiv edge 19 about 970 ns after the stop.
HELD_RUN = 1.3e-6
# the park flop and the PFD's reset buffer after the fdiv edge that sets it
PARK_DELAY = 0.5e-9
# second run's length past the loss, at the park's fdiv rate
LOSS_MARGIN = 1.25


def preset(corner):
    """Band, trim and swing with the free run on the target, and the first settled fdiv edge."""
    window = stimulus.window()
    band, trim = loop.kept(corner)
    swing, _, slope = loop.preset_swing(lambda swing, guess: loop.ring_frequency(corner, band, swing, guess), window,
                                        f"band {band} at {corner.name}")
    low, _, high = window
    for attempt in range(loop.FREE_RUNS):
        sim.run(loop.loop_deck(corner, band, swing, trim, 1.0, 1.0, loop.FREE_RUN_WINDOW[1]), corner.folder,
                f"ref_loss_free{attempt}")
        free = loop.read_waveforms(corner.folder / "loop.txt")
        output = loop_measure.crossings(free["time"], free["clk_out"], corner.vdd / 2)
        output = output[output > loop.FREE_RUN_WINDOW[0]]
        if output.size < 10:
            raise sim.SimulationError("clk_out gave fewer than ten edges in the free run")
        free_frequency = (output.size - 1) / (output[-1] - output[0])
        if abs(free_frequency / loop.TARGET - 1) < loop.FREE_RUN_TOLERANCE or attempt == loop.FREE_RUNS - 1:
            break
        swing = float(np.clip(swing + (loop.TARGET - free_frequency) / slope, low, high))
    edges = loop_measure.crossings(free["time"], free["fdiv"], corner.vdd / 2)
    edges = edges[edges > loop.SETTLE - 20e-9]
    if edges.size == 0:
        raise sim.SimulationError("the divider gave no edge in the free run")
    return band, trim, swing, free_frequency, edges[0]


def edges_of(corner):
    wave = loop.read_waveforms(corner.folder / "loop.txt")
    level = corner.vdd / 2
    return wave, {key: loop_measure.crossings(wave["time"], wave[key], level) for key in ("ref", "fdiv", "clk_out")}


def main():
    corner = sim.corner()
    band, trim, swing, free_frequency, first = preset(corner)
    print(f"preset_band = {band}")
    print(f"trim_code = {trim}")
    print(f"preset_swing_v = {swing:.4f}")
    print(f"free_run_mhz = {free_frequency / 1e6:.2f}")

    # The reference meets the first settled fdiv edge with no step, so the loop starts locked.
    period = 1 / loop.REFERENCE
    release = first - 5e-9
    delay = first - period * np.floor(first / period) - 50e-12
    stop = first + (LOCKED_CYCLES - 0.5) * period
    park_edges, loss_edges = measure.detector_edges()

    # first run: DN held from the stop on
    sim.run(loop.loop_deck(corner, band, swing, trim, delay, release, stop + HELD_RUN, reference_stop=stop),
            corner.folder, "ref_loss_held", minutes=60)
    held_wave, held = edges_of(corner)
    reference = held["ref"][held["ref"] > release]
    last = reference[-1]
    _, errors = loop_measure.phase_errors(reference, held["fdiv"])
    park, _ = measure.replay(held["ref"], held["fdiv"], park_edges, loss_edges)
    if park is None:
        raise sim.SimulationError(f"the held run ended before the RTL's park ({park_edges} quiet fdiv edges)")
    if held["fdiv"][park] < last:
        raise sim.SimulationError("the RTL's park came while the reference was running")
    park_time = held["fdiv"][park] + PARK_DELAY
    park_fdiv = measure.frequency(held["fdiv"], held["fdiv"][park - 3], held["fdiv"][park])
    print(f"locked_error_ps = {np.max(np.abs(errors[-5:])) * 1e12:.1f}")
    print(f"held_swing_end_v = {corner.vdd - held_wave['vctrl'][-1]:.4f}")
    print(f"held_ring_end_mhz = {measure.frequency(held['clk_out'], held_wave['time'][-1] - 50e-9, held_wave['time'][-1]) / 1e6:.1f}")
    print(f"held_fdiv_edges = {measure.edges_after(held['fdiv'], last, held['fdiv'].size - 1)}")

    # second run: the same deck with the PFD held in reset from the park on
    end = park_time + LOSS_MARGIN * (loss_edges - park_edges) / park_fdiv + 50e-9
    sim.run(loop.loop_deck(corner, band, swing, trim, delay, release, end, reference_stop=stop, park=park_time),
            corner.folder, "ref_loss_parked", minutes=120)
    wave, parked = edges_of(corner)
    park_again, loss = measure.replay(parked["ref"], parked["fdiv"], park_edges, loss_edges)
    if park_again != park:
        raise sim.SimulationError(f"the parked run's park edge {park_again} differs from the held run's {park}")
    if loss is None:
        raise sim.SimulationError(f"the parked run ended before the RTL's loss count ({loss_edges} quiet fdiv edges)")
    loss_time = parked["fdiv"][loss]
    swing_at_park = corner.vdd - float(np.interp(park_time, wave["time"], wave["vctrl"]))
    swing_at_loss = corner.vdd - float(np.interp(loss_time, wave["time"], wave["vctrl"]))
    print(f"stop_ring_mhz = {measure.frequency(parked['clk_out'], last - 50e-9, last) / 1e6:.1f}")
    print(f"park_edges = {measure.edges_after(parked['fdiv'], last, park)}")
    print(f"park_ns = {(park_time - last) * 1e9:.1f}")
    print(f"park_swing_v = {swing_at_park:.4f}")
    print(f"loss_edges = {measure.edges_after(parked['fdiv'], last, loss)}")
    print(f"loss_ns = {(loss_time - last) * 1e9:.1f}")
    print(f"loss_swing_v = {swing_at_loss:.4f}")
    print(f"parked_ring_mhz = {measure.frequency(parked['clk_out'], park_time, loss_time) / 1e6:.1f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ring.measure.MeasurementError) as error:
        print(f"reference-loss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
