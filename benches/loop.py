"""Closed loop on transistors at N = 16: the band and code the logic keeps, vctrl preset from short ring runs, then 1.2 us from a 2 ns phase error."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_measure as measure  # noqa: E402
from benches import model_blocks  # noqa: E402
from benches import ring  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402
from model.cycle_model import predicted_errors  # noqa: E402
from model.kept_band import KeptBandError, likeliest_setting  # noqa: E402
from model.ring_tables import TABLES  # noqa: E402

REFERENCE = 50e6
DIVIDE = 16
TARGET = DIVIDE * REFERENCE
STEP = 2e-9
RUN = 1.2e-6
SETTLE = 60e-9
FREE_RUN_WINDOW = (SETTLE - 20e-9, SETTLE + 30e-9)
FREE_RUNS = 4
FREE_RUN_TOLERANCE = 3e-4
POINTS_PER_CYCLE = 50
SAVED = ("v(ref_pfd)", "v(fdiv)", "v(clk_out)", "i(vdd)", "v(vctrl)", "v(phase_error_sampled)")


def ring_frequency(corner, band, swing, guess=None):
    """Frequency of the ring with its bias generator and output buffer, vctrl held at VDD - swing.

    Runs are sized as in the ring bench, from the slowest the band can run, so a slow band at ss
    still gives enough periods. Once the band's frequency near the swing is known (guess), the step
    is taken from it instead, 50 points a cycle.
    """
    floor = ring.floor(band, corner)
    points = 40 * ring.FASTEST_OVER_FLOOR if guess is None else POINTS_PER_CYCLE * guess / floor
    return ring.run(corner, f"preset_b{band}_{swing:.4f}", band, swing, floor, 5, settle_periods=2.5,
                    points=points)[0]


def kept(corner):
    """The band and trim code that the logic keeps most often at this corner, N = 16."""
    if corner.name not in TABLES:
        raise sim.SimulationError(f"no ring table for {corner.name}, so the band the logic keeps is unknown")
    try:
        return likeliest_setting(TABLES[corner.name], corner.vdd, DIVIDE)
    except KeptBandError as error:
        raise sim.SimulationError(f"no kept band at {corner.name}: {error}") from None


def preset_swing(frequency, window, label):
    """The swing that gives the target in one band, its frequency there and the slope.

    frequency(swing, guess) runs the band's ring. The search starts mid-window, steps to the
    window's edge on the target's side, then follows the secant.
    """
    low, middle, high = window

    def run(swing, guess=None):
        value = float(frequency(swing, guess))
        if not (np.isfinite(value) and value > 0):
            raise sim.SimulationError(f"{label} gave {value!r} Hz at VDD - vctrl = {swing:.4f} V")
        return value

    swings = [middle]
    frequencies = [run(middle)]
    swings.append(high if frequencies[0] < TARGET else low)
    frequencies.append(run(swings[-1]))
    if (frequencies[0] - TARGET) * (frequencies[1] - TARGET) > 0:
        reach = sorted(frequencies)
        raise sim.SimulationError(f"{label} runs {reach[0] / 1e6:.1f} to {reach[1] / 1e6:.1f} MHz from the window's middle "
                                  f"to its edge, so it can't reach {TARGET / 1e6:.0f} MHz")

    def slope():
        rise = (frequencies[-1] - frequencies[-2]) / (swings[-1] - swings[-2])
        if not rise > 0:
            raise sim.SimulationError(f"{label} does not speed up with the swing near {swings[-1]:.4f} V")
        return rise

    for _ in range(4):
        swing = float(np.clip(swings[-1] + (TARGET - frequencies[-1]) / slope(), low, high))
        if swing == swings[-1]:
            break
        swings.append(swing)
        frequencies.append(run(swing, TARGET))
        if abs(frequencies[-1] / TARGET - 1) < 2e-3:
            break
    return swings[-1], frequencies[-1], slope()


def reference_source(vdd, delay, reference_stop=None):
    """The reference's source: a pulse train, or one that stops low after the last cycle to start before reference_stop."""
    period = 1 / REFERENCE
    if reference_stop is None:
        return f"vref ref_src 0 pulse(0 {vdd} {delay:.12g} 100p 100p {period / 2 - 100e-12:.12g} {period:.12g})"
    points = []
    start = delay
    while start < reference_stop:
        points += [(start, 0), (start + 100e-12, vdd), (start + period / 2, vdd), (start + period / 2 + 100e-12, 0)]
        start += period
    return "vref ref_src 0 pwl(" + " ".join(f"{time:.12g} {level:.4g}" for time, level in points) + ")"


def loop_deck(corner, band, swing, trim, reference_delay, release, stop, reference_stop=None, park=None):
    """The whole PLL, the PFD held in reset until release (and again from park), the reference from a kit clock buffer."""
    reset = [(0, 1), (release, 1), (release + 100e-12, 0)]
    if park is not None:
        reset += [(park, 0), (park + 100e-12, 1)]
    return f"""* closed loop, N = {DIVIDE}, band {band}, trim {trim}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}{sim.include('pll_top.spice')}
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}
{reference_source(corner.vdd, reference_delay, reference_stop)}
xrefbuf ref_src 0 0 vddb vddb ref_pfd sky130_fd_sc_hd__clkbuf_4
{stimulus.pulse_driver('rst', 'rst_src', corner.vdd, reset)}
{stimulus.level_driver('kick', 0, corner.vdd)}
{stimulus.level_driver('hold', 0, corner.vdd)}
{stimulus.ties('band', band, 3)}
{stimulus.ties('trim', trim, 5)}
{stimulus.ties('load', DIVIDE // 2 - 1, 3)}
{stimulus.run_mode()}
xpll ref_pfd rst kick hold pd bypass ring_on ring_stop band0 band1 band2 trim0 trim1 trim2 trim3 trim4 load0 load1 load2 clear phase_error
+ clk_out fdiv vctrl vdd 0 pll_top

* logic: clear toggles and phase_error is sampled on the reference's falling edge
{stimulus.pulse_driver('logic_reset_b', 'logic_reset_src', corner.vdd, [(0, 0), (1e-9, 0), (1.1e-9, 1)])}
xclear_flop ref_pfd clear_next logic_reset_b 0 0 vddb vddb clear sky130_fd_sc_hd__dfrtn_1
xclear_toggle clear 0 0 vddb vddb clear_next sky130_fd_sc_hd__inv_2
xsample_flop ref_pfd phase_error logic_reset_b 0 0 vddb vddb phase_error_sampled sky130_fd_sc_hd__dfrtn_1
cload clk_out 0 100f
* the ring starts the same way in the free run and in the loop run
.ic v(vctrl)={corner.vdd - swing:.5f}
.nodeset v(xpll.vbn)={0.6 + 0.3 * swing:.3f}
{ring.start('xpll.xring', corner.vdd, swing)}
{ring.divider_start('xpll.xdiv2', 'xpll.xcount', corner.vdd)}

* Keep only what the bench reads, so some 50000 time points don't hold all 1500 or so node vectors
* in memory. On the chain deck this saved no CPU time.
.save {' '.join(SAVED)}
.tran 5p {stop:.12g} 0 {1 / (POINTS_PER_CYCLE * TARGET):.4g}
.control
run
wrdata loop.txt {' '.join(SAVED)}
.endc
.end
"""


def read_waveforms(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise sim.SimulationError(f"{path} does not hold the six saved vectors")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: data[keep, 2 * index + 1] for index, name in enumerate(("ref", "fdiv", "clk_out", "supply", "vctrl", "phase_error"))} | {"time": time[keep]}


def main():
    corner = sim.corner()
    window = stimulus.window()
    band, trim = kept(corner)
    swing, frequency, slope = preset_swing(lambda swing, guess: ring_frequency(corner, band, swing, guess), window,
                                           f"band {band} at {corner.name}")
    print(f"preset_band = {band}")
    print(f"preset_mhz = {frequency / 1e6:.2f}")
    print(f"trim_code = {trim}")

    # Free runs of the whole deck with the PFD held in reset. The pumps' switches and the loop's
    # own loads move the ring by up to 1 % from the ring bench's deck, so vctrl is trimmed here
    # until the free run is within 0.03 % of the target, and the last run's divider edges place the
    # reference 2 ns ahead of one of them.
    low, _, high = window
    for attempt in range(FREE_RUNS):
        sim.run(loop_deck(corner, band, swing, trim, 1.0, 1.0, FREE_RUN_WINDOW[1]), corner.folder, f"free_run{attempt}")
        free = read_waveforms(corner.folder / "loop.txt")
        output = measure.crossings(free["time"], free["clk_out"], corner.vdd / 2)
        output = output[output > FREE_RUN_WINDOW[0]]
        if output.size < 10:
            raise sim.SimulationError("clk_out gave fewer than ten edges in the free run")
        free_frequency = (output.size - 1) / (output[-1] - output[0])
        if abs(free_frequency / TARGET - 1) < FREE_RUN_TOLERANCE or attempt == FREE_RUNS - 1:
            break
        swing = float(np.clip(swing + (TARGET - free_frequency) / slope, low, high))
    print(f"preset_swing_v = {swing:.4f}")
    print(f"free_run_mhz = {free_frequency / 1e6:.2f}")
    edges = measure.crossings(free["time"], free["fdiv"], corner.vdd / 2)
    edges = edges[edges > SETTLE - 20e-9]
    if edges.size == 0:
        raise sim.SimulationError("the divider gave no edge in the free run")
    first = edges[0]
    reference_edge = first - STEP
    release = reference_edge - 5e-9
    period = 1 / REFERENCE
    reference_delay = reference_edge - period * np.floor(reference_edge / period) - 50e-12

    sim.run(loop_deck(corner, band, swing, trim, reference_delay, release, release + RUN), corner.folder, "loop",
            minutes=55)
    wave = read_waveforms(corner.folder / "loop.txt")
    reference = measure.crossings(wave["time"], wave["ref"], corner.vdd / 2)
    feedback = measure.crossings(wave["time"], wave["fdiv"], corner.vdd / 2)
    output = measure.crossings(wave["time"], wave["clk_out"], corner.vdd / 2)
    reference = reference[reference > release]

    result = measure.lock(reference, feedback, output, TARGET)
    span = reference[-(measure.LOCK_CYCLES + 1):]
    power = measure.average_power(wave["time"], wave["supply"], corner.vdd, span[0], span[-1])
    times, errors = measure.phase_errors(reference, feedback)
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"locked = {result['locked']}")
    print(f"static_phase_error_ps = {abs(result['static_phase_error_s']) * 1e12:.2f}")
    print(f"signed_phase_error_ps = {result['static_phase_error_s'] * 1e12:.2f}")
    print(f"frequency_error_ppm = {result['frequency_error'] * 1e6:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    flags = np.interp(reference, wave["time"], wave["phase_error"]) > corner.vdd / 2
    print(f"detector_clear_cycles = {measure.trailing_clear(flags)}")
    (corner.folder / "loop_errors.csv").write_text(
        "time_ns,error_ps\n" + "".join(f"{time * 1e9:.3f},{error * 1e12:.2f}\n" for time, error in zip(times, errors)))
    try:
        response = measure.step_response(times, errors, errors[0])
    except measure.MeasureError as error:
        # No agreement figure is printed, so the agreement rows read as not measured.
        print(f"settling not measured, so the model is not compared: {error}", file=sys.stderr)
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        return
    print(f"settling_ns = {response['settling_s'] * 1e9:.1f}")
    print(f"overshoot_pct = {response['overshoot_pct']:.2f}")

    # the model's step response at this preset, from its own block runs
    measured, quiet = model_blocks.step_blocks(corner, band, swing, trim, DIVIDE, release + RUN)
    # The model starts from the same step and from the free run's residual frequency error. Its ring
    # then drifts as the chain deck's ring does without pulses, on the same time axis from the same
    # start, about that ring's mean over the free run's window.
    drift = model_blocks.free_run_drift(quiet, FREE_RUN_WINDOW).shifted(times[0])
    _, predicted = predicted_errors(measured, errors[0], errors.size, free_frequency / TARGET - 1, drift)
    (corner.folder / "model_errors.csv").write_text(
        "time_ns,error_ps\n" + "".join(f"{time * 1e9:.3f},{error * 1e12:.2f}\n" for time, error in zip(times, predicted)))
    modelled = measure.step_response(times, predicted, errors[0])
    print(f"model_settling_ns = {modelled['settling_s'] * 1e9:.1f}")
    print(f"model_overshoot_pct = {modelled['overshoot_pct']:.2f}")
    print(f"settling_error_pct = {measure.agreement(modelled['settling_s'], response['settling_s']):.2f}")
    print(f"overshoot_error_pct = {measure.agreement(modelled['overshoot_pct'], response['overshoot_pct']):.2f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ring.measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
