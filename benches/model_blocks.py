"""Block runs that the phase-domain model is fitted to: ring tuning, the real pump chain, pushing, ISF and noise."""

from dataclasses import dataclass

import numpy as np

from benches import pump
from benches import pump_measure
from benches import ring
from benches import ring_measure
from benches import simulation as sim
from benches import stimulus
from benches import waveform
from model.cycle_model import ChainMeasurements, Drift
from model import ripple
from model.ring_tables import TABLES

REFERENCE_HZ = 50e6
GAIN_STEP_V = 0.02
SOURCE_EDGE_S = 100e-12

# time steps a ring cycle: frequency figures (tuning, kvctrl, pushing, advance) and jitter (ISF)
FREQUENCY_POINTS = 50

# A corner without a tuning table sizes a band's middle run from its floor. The window's middle
# runs about 1.5 times its slow end (band 1 at tt: 713 against 483 MHz), which is twice the floor.
MIDDLE_OVER_FLOOR = 2

# chain runs
CHAIN_SETTLE_S = 25e-9
PULSE_SETTLE_S = 15e-9
FIT_S = 20e-9
STEP_WIDTHS_S = (0.0, 0.25e-9, 1e-9, 3e-9, 15e-9)
SHORT_WIDTHS_S = (0.25e-9, 1e-9, 3e-9)
END_WIDTHS_S = (1e-9,)
QUIET_MARGIN_S = 10e-9
CHAIN_POINTS = 60
QUIET_POINTS = 50
DRIFT_CYCLES = 8

# The loop bench's quiet run stops at 400 ns, where most of the ring's drift is over, and the model
# holds the drift at its last value after that. If the ring's frequency over the last 100 ns still
# moved by 30 ppm or more from the 100 ns before, the quiet run is made again over the whole loop
# run. At 400 ns the five corners read 5 to 27 ppm there. Replaying a sign-off build with its
# 600 ns quiet runs cut at 400 ns moved no settling figure and the overshoot agreement by at most
# 0.15 points (ff, 14.20 to 14.05 %).
STEP_QUIET_S = 400e-9

DRIFT_SETTLED_S = 100e-9
DRIFT_SETTLED = 30e-6

# The loop bench's pulse widths. The step starts near 2 ns and only shrinks, so no pulse past 2 ns
# is needed; past it the curves run on at the slope of their last two points, and between the
# points they are linear. With points at 1 and 3 ns only, the model advanced the step's first
# pulse 17 ps more than the loop on transistors at ss, and with none between 0 and 0.25 ns its
# tail settled 37 ps away from the transistors' at ff.
LOOP_STEP_WIDTHS_S = (0.0, 0.05e-9, 0.1e-9, 0.25e-9, 1e-9, 2e-9)

# The model bench's own chain timing. With the quiet run's drift taken out, the advances read from
# 8 ns of settling and 6-cycle fits land within 1 ps of those from 15 ns and 20 ns fits at tt. The
# quiet run goes on 4 cycles past the pulsed one, more than the net advance of its pulses.
MODEL_FIRST_PULSE_S = 15e-9
MODEL_FIT_START_S = 4e-9
MODEL_PULSE_SETTLE_S = 8e-9
FIT_CYCLES = 6
QUIET_MARGIN_CYCLES = 4

# ISF run
# Twenty kicks. Replaying the 36-kick runs of a sign-off build with every other kick moved random
# jitter by at most 1 % at the five corners, about as far as the odd kicks and the even ones differ.
KICKS = 20
KICK_CHARGE_C = 1e-15
KICK_LENGTH_S = 10e-12
KICK_SPACING_PERIODS = 7
ISF_POINTS = 150
ISF_SKIP_EDGES = 2

# noise runs
BIAS_POINTS = 16
SWITCHED_SHARE = 0.5
NOISE_DECADE_POINTS = 4
NOISE_RANGE_HZ = (1e3, 1e9)


@dataclass
class Setting:
    """Where the logic puts the loop for one N: band, VDD - vctrl, trim code, ring frequency and gain."""
    divide: int
    band: int
    swing_v: float
    trim: int
    frequency_hz: float
    kvctrl_hz_per_v: float


def _check_run(folder, name):
    path = folder / f"{name}.txt"
    if not path.exists():
        raise sim.SimulationError(f"{name}: ngspice wrote no waveforms")
    return path


# ring tuning

def ring_frequency(corner, title, band, swing, guess_hz, periods=5, points=40 * ring.FASTEST_OVER_FLOOR, **options):
    """Frequency, ring current and waveform of the ring with its bias generator at one VDD - vctrl.

    The run lasts settle and periods cycles of guess_hz, at points steps a cycle of guess_hz.
    """
    found, current, _, _, wave = ring.run(corner, title, band, swing, guess_hz, periods, settle_periods=2.5,
                                          points=points, **options)
    return found, current, wave


def tuning_point(corner, title, band, swing, slowest_hz, expected_hz):
    """Frequency and current of a ring that runs no slower than slowest_hz and near expected_hz.

    The run is as long as the slowest ring needs, and its step is 50 points a cycle of the faster
    of the two, so a ring at either frequency gets 50 points a cycle or fewer.
    """
    points = FREQUENCY_POINTS * max(expected_hz, slowest_hz) / slowest_hz
    return ring_frequency(corner, title, band, swing, slowest_hz, points=points)


def band_middle(corner, band, swing):
    """Ring frequency and current of one band at the window's middle.

    The step is sized from the tuning table's middle of that band, or from twice its floor at a
    corner with no table.
    """
    if corner.name in TABLES:
        expected = TABLES[corner.name][band][1] * 1e6
    else:
        expected = MIDDLE_OVER_FLOOR * ring.floor(band, corner)
    found, current, _ = tuning_point(corner, f"middle_b{band}", band, swing, ring.floor(band, corner), expected)
    return found, current


def operating_point(corner, window, band, target_hz, middle_hz, trim, divide):
    """VDD - vctrl that puts the band at the target, and the ring gain there from +-20 mV runs."""
    low, middle, high = window
    edge = high if middle_hz < target_hz else low
    # the fast end runs above the middle, the slow end above the floor
    slowest = ring.floor(band, corner)
    expected = middle_hz if edge == high else slowest
    edge_hz = tuning_point(corner, f"edge_n{divide}", band, edge, slowest, expected)[0]
    swing = float(np.clip(middle + (target_hz - middle_hz) * (edge - middle) / (edge_hz - middle_hz), low, high))
    faster = ring_frequency(corner, f"kvctrl_n{divide}_up", band, swing + GAIN_STEP_V, target_hz, periods=16,
                            points=FREQUENCY_POINTS)[0]
    slower = ring_frequency(corner, f"kvctrl_n{divide}_down", band, swing - GAIN_STEP_V, target_hz, periods=16,
                            points=FREQUENCY_POINTS)[0]
    gain = ring_measure.slope(swing - GAIN_STEP_V, slower, swing + GAIN_STEP_V, faster)
    if gain <= 0:
        raise sim.SimulationError(f"band {band}: the ring slows as VDD - vctrl rises")
    frequency = 0.5 * (faster + slower)
    return Setting(divide, band, swing, trim, frequency, gain)


def effective_capacitance_f(ring_current_a, frequency_hz, swing_v):
    """Ceff = I_tail / (f (VDD - vctrl)), with the ring current shared by four tails."""
    return ring_current_a / 4 / (frequency_hz * swing_v)


# supply pushing

# The rippled runs carry the switch with clk_out's load and the divider at the setting's N, as in
# pll_top, and the edges of the ring, clk_out and fdiv are compared with an equal run's without
# ripple over two ripple periods. They are read from 40 ns: from any power-up state the counter
# reaches its first terminal count within 16 ring periods, 20 ns at 800 MHz.
RIPPLE_EDGES_FROM_S = 40e-9
RIPPLE_EDGE_PERIODS = 2


def ripple_edges(corner, title):
    """The ring's rising crossings (op - on), clk_out's rising and falling edges and fdiv's rising
    edges, at half the nominal supply, from a run with the divider."""
    time, ring_wave, clock, divided = ring_measure.read_columns(corner.folder / f"{title}_edges.txt", 3)
    level = corner.vdd / 2
    return {"ring": ring_measure.rising_crossings(time, ring_wave),
            "clk_out_rise": waveform.crossings(time, clock, level),
            "clk_out_fall": waveform.crossings(time, clock, level, rising=False),
            "fdiv": waveform.crossings(time, divided, level)}


def pushing(corner, setting, supply_step=0.02, ripple_pp_v=10e-3, ripple_hz=10e6, periods=20):
    """Static pushing (worse of +-2 %), the ring's dynamic pushing at the ripple's frequency, both in
    %/%, and the edge displacement of the ring, clk_out and fdiv under the ripple.

    Every run is the same deck and step but for its supply and length: the ring with its bias
    generator, the output buffer, the switch with clk_out's load and the divider at the setting's N.
    The nominal point of the static pushing is read from the unrippled run over the stepped runs'
    window. The displacements are {name: ring_measure.Displacement}, for "ring", "clk_out_rise",
    "clk_out_fall" and "fdiv", each with the ripple's harmonics that the loop's sampling sees.
    """
    vdd = corner.vdd
    frequency = setting.frequency_hz
    output_side = {"switch": True, "divide": setting.divide}

    # As in the ring bench, an equal run without ripple is subtracted: the off band capacitors'
    # plates pump up from their operating point through the run, and that drift is no ripple.
    amplitude = ripple_pp_v / 2
    settle = 8
    edge_window = (RIPPLE_EDGES_FROM_S, RIPPLE_EDGES_FROM_S + RIPPLE_EDGE_PERIODS / ripple_hz)
    # the run goes on an fdiv period past the window, so a late rippled edge still has its pair
    ripple_periods = (edge_window[1] - 1e-9) * frequency - settle + setting.divide
    cycles, waves, edges = {}, {}, {}
    for name, supply in (("push_ripple", f"sin({vdd} {amplitude} {ripple_hz:.6g})"), ("push_ripple_reference", None)):
        _, _, _, _, (time, wave, start) = ring.run(corner, name, setting.band, setting.swing_v, frequency,
                                                   ripple_periods, settle_periods=settle, points=FREQUENCY_POINTS,
                                                   supply=supply, **output_side)
        cycles[name] = ring_measure.cycle_frequencies(time, wave, start)
        waves[name] = time, wave
        edges[name] = ripple_edges(corner, name)
    dynamic = ring_measure.ripple_pushing_pct_per_pct(*cycles["push_ripple"], ripple_hz, amplitude / vdd,
                                                      reference=cycles["push_ripple_reference"])
    displacements = {}
    for name in edges["push_ripple"]:
        times, moved = ring_measure.edge_displacement(edges["push_ripple"][name], edges["push_ripple_reference"][name],
                                                      *edge_window)
        displacements[name] = ring_measure.displacement_tones(times, moved, ripple_hz, ripple.harmonics_seen(ripple_hz))

    # static steps
    start = 1e-9 + 2.5 / frequency
    stop = start + periods / frequency
    time, wave = waves["push_ripple_reference"]
    if time[-1] < stop:
        raise sim.SimulationError("the unrippled run is shorter than the static pushing window")
    inside = time <= stop
    nominal = ring_measure.frequency(time[inside], wave[inside], start)
    static = []
    for sign, name in ((1, "up"), (-1, "down")):
        stepped_vdd = vdd * (1 + sign * supply_step)
        stepped = ring_frequency(corner, f"push_{name}", setting.band, setting.swing_v, frequency, periods,
                                 points=FREQUENCY_POINTS, supply=f"{stepped_vdd:.5f}", **output_side)[0]
        static.append(ring_measure.pushing_pct_per_pct(nominal, stepped, vdd, stepped_vdd))
    return ring_measure.worst_magnitude(static), dynamic, displacements


# real chain: PFD, both pumps, bias generator, ring and output buffer

def pulse_schedule(widths_s, first_s=CHAIN_SETTLE_S, settle_s=PULSE_SETTLE_S, fit_s=FIT_S):
    """(start, signed width) of each pulse, UP then DN for each width, with room to settle and fit.

    A zero width gives one pulse, with the reference and feedback edges together.
    """
    schedule = []
    start = first_s
    for width in widths_s:
        for sign in ((1,) if width == 0 else (1, -1)):
            schedule.append((start, sign * width))
            start += width + settle_s + fit_s
    return schedule


def schedule_stop(schedule, settle_s, fit_s):
    """End of a pulsed chain run: the last pulse, its settling and its fit."""
    last_start, last_width = schedule[-1]
    return last_start + abs(last_width) + settle_s + fit_s + 1e-9


def clock_points(edges, fall_after_s):
    half = SOURCE_EDGE_S / 2
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - half, 0), (edge + half, 1), (edge + fall_after_s - half, 1), (edge + fall_after_s + half, 0)]
    return points


def chain():
    """The real pump chain: PFD, both pumps, bias generator, C1, and the ring with its output buffer and
    loads, with ammeters on the charge into prop (vprop) and into C1 (vc1)."""
    return f"""* blocks
xpfd ref_pfd fdiv rst up upb dn dnb vdd 0 pll_pfd
xint up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd 0 pll_cp_int
xprop up upb dn dnb prop_pump vctrl vbn vdd 0 pll_cp_prop
{stimulus.run_mode()}
xbias vctrl kick hold pd prop vbn vbp vdd 0 pll_bias
xlf vctrl c1_bottom pll_lf
xring band0 band1 band2 vbn vbp op on vdd 0 pll_ring
xbuf op on pd clk_ring track clk_ring clk_div vdd 0 pll_outbuf
{stimulus.switch_stand_in()}
xwires ref_pfd fdiv up upb dn dnb vctrl vbn vbp prop op on clk_div 0 0 pll_wires

* ammeters
vc1 vdd c1_bottom 0
vprop prop_pump prop 0

* a kit buffer in place of the divider's clock input
xdivider clk_div 0 0 vddb vddb divider_unused {stimulus.BUFFER}"""


def chain_deck(corner, setting, schedule, stop, name, points=CHAIN_POINTS):
    vdd = corner.vdd
    reference, feedback, falls = [], [], []
    for start, width in schedule:
        reference.append(start if width > 0 else start - width)
        feedback.append(start + width if width > 0 else start)
    fall_after = 3e-9
    reference_points = [(0.0, 0)]
    feedback_points = [(0.0, 0)]
    for ref_edge, fb_edge in zip(reference, feedback):
        last = max(ref_edge, fb_edge) + fall_after
        reference_points += clock_points([ref_edge], last - ref_edge)[1:]
        feedback_points += clock_points([fb_edge], last - fb_edge)[1:]
    step = 1 / (points * setting.frequency_hz)
    return f"""* model bench, pump chain: band {setting.band}, trim {setting.trim}, VDD - vctrl = {setting.swing_v:.4f} V
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clocks and controls
{stimulus.pulse_driver('ref_pfd', 'ref_source', vdd, reference_points)}
{stimulus.pulse_driver('fdiv', 'fb_source', vdd, feedback_points)}
{stimulus.pulse_driver('rst', 'rst_source', vdd, [(0, 1), (3e-9, 1), (3.1e-9, 0)])}
{stimulus.level_driver('kick', 0, vdd)}
{stimulus.level_driver('hold', 0, vdd)}
{stimulus.ties('trim', setting.trim, 5)}
{stimulus.ties('band', setting.band, 3)}

{chain()}

.nodeset v(vbn)={0.6 + 0.3 * setting.swing_v:.3f}
.ic v(vctrl)={vdd - setting.swing_v:.5f}
{ring.start('xring', vdd, setting.swing_v)}
.tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}
.control
set wr_singlescale
run
wrdata {name}.txt v(op)-v(on) i(vprop) i(vc1)
.endc
.end
"""


def edge_fit(edges, first, last, correction=None):
    """Line t = intercept + period n through the edges in [first, last], n their index in the whole run.

    With a correction (one value an edge), the line goes through edges - correction instead.
    """
    index = np.nonzero((edges >= first) & (edges <= last))[0]
    if index.size < 4:
        raise sim.SimulationError(f"fewer than four ring edges between {first:.4g} s and {last:.4g} s")
    values = edges[index] if correction is None else edges[index] - correction[index]
    period, intercept = np.polyfit(index.astype(float), values, 1)
    return intercept, period


def step_between(edges, before, after, when, correction=None):
    """Edge advance at time `when` from the fit before a disturbance to the fit after it."""
    intercept, period = edge_fit(edges, *before, correction)
    later_intercept, later_period = edge_fit(edges, *after, correction)
    index = (when - intercept) / period
    return (intercept + period * index) - (later_intercept + later_period * index)


def quiet_edges(corner, setting, stop, name, points=CHAIN_POINTS):
    """Ring edges of the chain deck with no pulse at all, from the same start as the pulsed deck."""
    sim.run(chain_deck(corner, setting, [], stop, name, points), corner.folder, name, minutes=30)
    time, wave, _, _ = ring_measure.read_columns(_check_run(corner.folder, name), 3)
    return ring_measure.rising_crossings(time, wave)


def drift_correction(edges, quiet):
    """How far each quiet edge lies from a straight line through them all, for the pulsed run's edges.

    The ring's frequency drifts by tenths of a percent for a microsecond after its start, so a
    straight-line fit on either side of a pulse reads the drift as part of the pulse's advance. The
    quiet run drifts the same way, edge for edge, and its departure from a line is taken out.
    """
    edges = np.asarray(edges, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if quiet.size < max(edges.size, 8):
        raise sim.SimulationError(f"the quiet run gave {quiet.size} ring edges, the pulsed run {edges.size}")
    index = np.arange(quiet.size, dtype=float)
    straight = np.polyval(np.polyfit(index, quiet, 1), index)
    return (quiet - straight)[:edges.size]


def free_run_drift(edges, window):
    """The quiet ring's frequency against time, as a fraction off its mean over window (start, stop).

    One point each DRIFT_CYCLES ring cycles, at the middle of its cycles; the mean over the window is
    taken from the first to the last edge inside it, as the loop bench reads its free run.
    """
    edges = np.asarray(edges, dtype=float)
    start, stop = window
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2 * DRIFT_CYCLES or edges.size < 2 * DRIFT_CYCLES or np.any(np.diff(edges) <= 0):
        raise sim.SimulationError("too few quiet ring edges for the ring's drift")
    reference = (inside.size - 1) / (inside[-1] - inside[0])
    first = edges[:-DRIFT_CYCLES:DRIFT_CYCLES]
    last = edges[DRIFT_CYCLES::DRIFT_CYCLES]
    frequencies = DRIFT_CYCLES / (last - first)
    return Drift(0.5 * (first + last), frequencies / reference - 1)


def drift_change(edges, span_s=DRIFT_SETTLED_S):
    """The quiet ring's frequency over the last span_s of its edges against the span before, as a fraction."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise sim.SimulationError("the quiet run's edges do not rise")
    end = edges[-1]
    later = edges[edges >= end - span_s]
    earlier = edges[(edges >= end - 2 * span_s) & (edges <= later[0])]
    if later.size < DRIFT_CYCLES or earlier.size < DRIFT_CYCLES or earlier[0] - edges[0] < 0.5 * span_s:
        raise sim.SimulationError(f"the quiet run is too short to tell whether its drift settled over {span_s:.3g} s")
    frequency = (later.size - 1) / (later[-1] - later[0])
    before = (earlier.size - 1) / (earlier[-1] - earlier[0])
    return frequency / before - 1


def chain_curves(corner, setting, widths_s, name, quiet=None, points=60, first_s=CHAIN_SETTLE_S,
                 settle_s=PULSE_SETTLE_S, fit_s=FIT_S, quiet_margin_s=QUIET_MARGIN_S):
    """Advance, charge into prop and charge into C1 of each pulse, against signed pulse width.

    quiet holds the ring edges of the same deck without pulses, run at least as long; without it a
    quiet run is made here, at the same step.
    """
    schedule = pulse_schedule(widths_s, first_s, settle_s, fit_s)
    stop = schedule_stop(schedule, settle_s, fit_s)
    sim.run(chain_deck(corner, setting, schedule, stop, name, points), corner.folder, name, minutes=20)
    time, wave, prop_current, c1_current = ring_measure.read_columns(_check_run(corner.folder, name), 3)
    edges = ring_measure.rising_crossings(time, wave)
    if quiet is None:
        quiet_name = f"{name}_quiet"
        sim.run(chain_deck(corner, setting, [], stop + quiet_margin_s, quiet_name, points), corner.folder, quiet_name,
                minutes=30)
        quiet_time, quiet_wave, _, _ = ring_measure.read_columns(_check_run(corner.folder, quiet_name), 3)
        quiet = ring_measure.rising_crossings(quiet_time, quiet_wave)
    correction = drift_correction(edges, quiet)

    widths, advances, prop_charges, int_charges = [], [], [], []
    for start, width in schedule:
        end = start + abs(width)
        advance = step_between(edges, (start - fit_s - 1e-9, start - 1e-9),
                               (end + settle_s, end + settle_s + fit_s), start + abs(width) / 2, correction)
        window = (start - 0.5e-9, abs(width) + 3.5e-9)
        prop_charge = pump_measure.window_charges(time, prop_current, [window[0]], window[1])[0]
        int_charge = pump_measure.window_charges(time, c1_current, [window[0]], window[1])[0]
        widths.append(width)
        advances.append(advance)
        prop_charges.append(prop_charge)
        int_charges.append(int_charge)
    order = np.argsort(widths)
    return {key: np.asarray(values)[order] for key, values in
            (("widths_s", widths), ("advance_s", advances), ("prop_charge_c", prop_charges),
             ("int_charge_c", int_charges))}


def model_chain_curves(corner, setting, widths_s, name):
    """chain_curves at the model bench's step and timing, the fits sized in ring cycles.

    The first fit starts 4 ns in, once the ring is running, and the first pulse no sooner than 15 ns.
    """
    period = 1 / setting.frequency_hz
    fit = FIT_CYCLES * period
    return chain_curves(corner, setting, widths_s, name, points=FREQUENCY_POINTS,
                        first_s=max(MODEL_FIRST_PULSE_S, MODEL_FIT_START_S + fit + 1e-9),
                        settle_s=MODEL_PULSE_SETTLE_S, fit_s=fit, quiet_margin_s=QUIET_MARGIN_CYCLES * period)


def check_polarity(curves):
    """UP must advance the edges and speed the ring through C1, DN the reverse."""
    widths = curves["widths_s"]
    for key in ("advance_s", "prop_charge_c", "int_charge_c"):
        values = curves[key]
        if not (np.all(values[widths > 0] > 0) and np.all(values[widths < 0] < 0)):
            raise sim.SimulationError(f"{key} has the wrong sign for some pulses: {values}")


def c1_capacitance_f(corner):
    """C1 from a 1 MHz small-signal run on pll_lf."""
    name = "c1_ac"
    deck = f"""* model bench: C1 at 1 MHz
{corner.includes}
vac top 0 dc 0 ac 1
xlf top 0 pll_lf
.control
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vac))) / (2 * pi * 1e6)
print capacitance
.endc
.end
"""
    log = sim.run(deck, corner.folder, name)
    capacitance = sim.figures(log, "capacitance")[0]
    if not 1e-12 < capacitance < 1e-9:
        raise sim.SimulationError(f"C1 reads {capacitance:.3g} F")
    return capacitance


def chain_measurements(corner, setting, widths_s=STEP_WIDTHS_S, quiet=None):
    """What the cycle model's step response needs at one setting, on the real chain."""
    curves = chain_curves(corner, setting, widths_s, f"chain_n{setting.divide}", quiet)
    check_polarity(curves)
    return ChainMeasurements(curves["widths_s"], curves["advance_s"], curves["int_charge_c"],
                             setting.kvctrl_hz_per_v, c1_capacitance_f(corner), setting.divide), curves


def step_quiet_stop(stop_s):
    """How long the loop bench's quiet chain run lasts: past the pulsed run, whose edges it corrects."""
    pulsed_stop = schedule_stop(pulse_schedule(LOOP_STEP_WIDTHS_S), PULSE_SETTLE_S, FIT_S)
    return min(stop_s, max(STEP_QUIET_S, pulsed_stop + QUIET_MARGIN_S))


def step_blocks(corner, band, swing_v, trim, divide, stop_s):
    """Measurements for the loop bench's model overlay at its preset.

    Returns the ChainMeasurements that model.cycle_model.predicted_errors takes, and the ring edges
    of the chain deck left without pulses, from which the ring's own drift is read. That run lasts
    step_quiet_stop(stop_s), or until stop_s when its drift has not settled by then.
    """
    target = divide * REFERENCE_HZ
    faster, slower = (ring.run(corner, f"step_kvctrl_{name}", band, swing_v + sign * GAIN_STEP_V, target, 16,
                               settle_periods=2.5, points=50)[0]
                      for name, sign in (("up", 1), ("down", -1)))
    gain = ring_measure.slope(swing_v - GAIN_STEP_V, slower, swing_v + GAIN_STEP_V, faster)
    setting = Setting(divide, band, swing_v, trim, 0.5 * (faster + slower), gain)

    # The quiet run gives the ring's drift, a frequency, so it takes 50 points a cycle, not the
    # pulsed run's 60. At tt that moved its correction of the pulsed edges by at most 5.4 ps and the
    # model's phase errors by 1.2 ps.
    quiet_stop = step_quiet_stop(stop_s)
    quiet = quiet_edges(corner, setting, quiet_stop, f"chain_n{divide}_quiet", QUIET_POINTS)
    if quiet_stop < stop_s and abs(drift_change(quiet)) >= DRIFT_SETTLED:
        quiet = quiet_edges(corner, setting, stop_s, f"chain_n{divide}_quiet_whole", QUIET_POINTS)

    return chain_measurements(corner, setting, LOOP_STEP_WIDTHS_S, quiet)[0], quiet


# pump curve, charge per cycle against offset

def pump_curve(corner, setting):
    """Integral and proportional charge per cycle against t_fb - t_ref (+-200 ps), on the pump bench's deck.

    The PFD's reset pulse at zero offset sets how long the pumps conduct in lock. A PFD that gives
    no pulse there (no reset delay) leaves them off, and the curve shows the dead zone instead.
    """
    schedule = pump.offsets()
    text, reference = pump.deck(corner, setting.swing_v, setting.trim, schedule)
    name = f"pump_{setting.swing_v:.4f}_{setting.trim}"
    sim.run(text, corner.folder, name)
    data = np.loadtxt(_check_run(corner.folder, name), skiprows=1, ndmin=2)
    if data.shape[1] != 8 or not np.all(np.isfinite(data)):
        raise sim.SimulationError(f"{name}: the waveforms are not the eight saved columns")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    time, ref, fb, up, dn, c1, prop, _ = data[keep].T
    level = corner.vdd / 2

    ref_edges = pump_measure.crossings(time, ref, level)
    ref_edges = ref_edges[ref_edges > reference[0] - pump.PERIOD / 2]
    if ref_edges.size != reference.size:
        raise sim.SimulationError(f"{name}: {ref_edges.size} reference edges at the PFD, {reference.size} sent")
    offsets = pump_measure.pair_offsets(ref_edges, pump_measure.crossings(time, fb, level))
    starts = ref_edges - pump.PERIOD / 4
    int_charge = pump_measure.window_charges(time, c1, starts, pump.PERIOD)
    prop_charge = pump_measure.window_charges(time, prop, starts, pump.PERIOD)

    zero = int(np.argmin(np.abs(schedule)))
    try:
        up_rise, up_fall = pump_measure.pulse(time, up, level, ref_edges[zero] - pump.PERIOD / 4,
                                              ref_edges[zero] + pump.PERIOD / 2)
        dn_rise, dn_fall = pump_measure.pulse(time, dn, level, ref_edges[zero] - pump.PERIOD / 4,
                                              ref_edges[zero] + pump.PERIOD / 2)
        reset = 0.5 * ((up_fall - up_rise) + (dn_fall - dn_rise))
    except pump_measure.MeasureError:
        reset = 0.0
    order = np.argsort(offsets)
    return {"offsets_s": offsets[order], "int_charge_c": int_charge[order], "prop_charge_c": prop_charge[order],
            "reset_s": reset}


# ring ISF and noise

def ring_deck(corner, setting, extra, analysis, control):
    vdd = corner.vdd
    return f"""* model bench, ring: band {setting.band}, VDD - vctrl = {setting.swing_v:.4f} V
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsw vdd vctrl {setting.swing_v:.5f}

{stimulus.ties('band', setting.band, 3)}
{stimulus.level_driver('kick', 0, vdd)}
{stimulus.level_driver('hold', 0, vdd)}

{stimulus.run_mode()}
xbias vctrl kick hold pd prop vbn vbp vdd 0 pll_bias
xring band0 band1 band2 vbn vbp op on vdd 0 pll_ring
xbuf op on pd clk_ring track clk_ring clk_div vdd 0 pll_outbuf
{stimulus.switch_stand_in()}
xwires 0 0 0 0 0 0 vctrl vbn vbp prop op on clk_div 0 0 pll_wires
xdivider clk_div 0 0 vddb vddb divider_unused {stimulus.BUFFER}

{extra}
.nodeset v(vbn)={0.6 + 0.3 * setting.swing_v:.3f}
{analysis}
.control
{control}
.endc
.end
"""


def kick_times(setting):
    period = 1 / setting.frequency_hz
    first = 10 * period
    return np.array([first + k * KICK_SPACING_PERIODS * period + (k / KICKS) * period for k in range(KICKS)])


def isf(corner, setting):
    """Edge delay per coulomb kicked into op, against the phase of the kick; and the waveform it came from."""
    kicks = kick_times(setting)
    period = 1 / setting.frequency_hz
    height = 2 * KICK_CHARGE_C / KICK_LENGTH_S
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + KICK_LENGTH_S / 2:.6e} {height:.6e}", f"{kick + KICK_LENGTH_S:.6e} 0"]
    extra = f"* charge kicks into op\nikick 0 op pwl({' '.join(points)})\n" + ring.start('xring', corner.vdd, setting.swing_v)
    stop = kicks[-1] + KICK_SPACING_PERIODS * period
    step = period / ISF_POINTS
    name = "isf"
    control = f"set wr_singlescale\nrun\nwrdata {name}.txt v(op)-v(on) v(op) v(on)"
    deck = ring_deck(corner, setting, extra, f".tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}", control)
    sim.run(deck, corner.folder, name, minutes=20)
    time, wave, op, on = ring_measure.read_columns(_check_run(corner.folder, name), 3)
    edges = ring_measure.rising_crossings(time, wave)
    return isf_from_edges(edges, kicks, KICK_CHARGE_C), (time, wave, op, on)


def _fit_window(edges, after, before):
    """From the third edge after `after` up to `before`."""
    following = edges[edges > after]
    if following.size <= ISF_SKIP_EDGES:
        raise sim.SimulationError(f"no ring edges after {after:.4g} s")
    return following[ISF_SKIP_EDGES], before


def isf_from_edges(edges, kicks, charge_c):
    """Phase (cycles after a rising edge) and edge delay per coulomb of each kick.

    Lines are fitted to the edges between kicks, skipping the first two after each kick, and each
    kick's delay is the jump between the lines on either side of it, taken at the kick.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 8 or kicks.size == 0:
        raise sim.SimulationError("too few ring edges or no kicks for an ISF")
    phases, sensitivities = [], []
    for k, kick in enumerate(kicks):
        previous = edges[edges <= kick]
        if previous.size < 4:
            raise sim.SimulationError(f"too few ring edges before the kick at {kick:.4g} s")
        # The first kick's line starts five edges back, clear of the ring's own start.
        before = _fit_window(edges, kicks[k - 1], kick) if k else (previous[-5], kick)
        after = _fit_window(edges, kick, kicks[k + 1] if k + 1 < kicks.size else edges[-1] + 1e-15)
        delay = -step_between(edges, before, after, kick)
        period = float(np.median(np.diff(previous[-4:])))
        phases.append(((kick - previous[-1]) / period) % 1.0)
        sensitivities.append(delay / charge_c)
    return np.array(phases), np.array(sensitivities)


def bias_points(waveform, setting, count=BIAS_POINTS):
    """(phase, v(op), v(on)) at evenly spread phases of one undisturbed cycle before the first kick.

    Points near a crossing are left out. Frozen there, the ring is balanced and its other three
    stages amplify their own noise into op, which the ISF already counts at their own nodes; the
    noise near a crossing is interpolated from the switched points on either side.
    """
    time, wave, op, on = waveform
    edges = ring_measure.rising_crossings(time, wave)
    settled = edges[edges < kick_times(setting)[0]]
    if settled.size < 3:
        raise sim.SimulationError("too few ring edges before the first kick for the bias points")
    start, end = settled[-2], settled[-1]
    points = []
    for k in range(count):
        phase = k / count
        when = start + phase * (end - start)
        points.append((phase, float(np.interp(when, time, op)), float(np.interp(when, time, on))))
    widest = max(abs(high - low) for _, high, low in points)
    switched = [point for point in points if abs(point[1] - point[2]) >= SWITCHED_SHARE * widest]
    if len(switched) < count // 2:
        raise sim.SimulationError("the ring's swing never settles to a switched state")
    return switched


def noise_control(output, source, name, first_plot=1):
    """One .noise sweep and its spectra written to name.txt; noise plots come in pairs."""
    return (f"noise {output} {source} dec {NOISE_DECADE_POINTS} {NOISE_RANGE_HZ[0]:.3g} {NOISE_RANGE_HZ[1]:.3g}\n"
            f"setplot noise{first_plot}\n"
            f"wrdata {name}.txt onoise_spectrum inoise_spectrum")


def read_noise(folder, name):
    """(frequency, output density, input-referred density) of one noise sweep, densities as rms per root Hz."""
    path = _check_run(folder, name)
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 4:
        raise sim.SimulationError(f"{path} is not a noise table")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(data[:, 3] < 0):
        raise sim.SimulationError(f"{path} holds a noise density that is not a finite magnitude")
    return data[:, 0], data[:, 1], data[:, 3]


def ring_node_noise(corner, setting, points):
    """Short-circuit current noise (A^2/Hz) into op with the ring frozen at each bias point."""
    _, op, on = points[0]
    # .noise does not run under KLU, so the solver is named here whatever the configuration chooses
    extra = (".option sparse\n"
             "* op and on held at one bias point, the current into op sensed\n"
             f"vhold_op op_hold 0 dc {op:.5f}\nvsense_op op_hold op 0\n"
             f"vhold_on on 0 dc {on:.5f} ac 1\nhsense sense 0 vsense_op 1")
    control = []
    for k, (_, op, on) in enumerate(points):
        control += [f"alter vhold_op dc={op:.5f}", f"alter vhold_on dc={on:.5f}",
                    noise_control("v(sense)", "vhold_on", f"ring_noise_{k}", 2 * k + 1)]
    sim.run(ring_deck(corner, setting, extra, "", "\n".join(control)), corner.folder, "ring_noise", minutes=10)
    tables = [read_noise(corner.folder, f"ring_noise_{k}") for k in range(len(points))]
    frequency = tables[0][0]
    return frequency, np.array([table[1] ** 2 for table in tables])


def loop_noise(corner, setting):
    """Noise of the bias generator referred to vctrl (pumps off), and of each pump into its node while on."""
    vdd = corner.vdd
    name = "loop_noise"
    drivers = "\n".join(f"v{net}_src {net}_src 0 {level}\nxbuf_{net} {net}_src 0 0 vddb vddb {net} {stimulus.BUFFER}"
                        for net, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)))
    deck = f"""* model bench, noise of the bias generator and pumps: trim {setting.trim}, VDD - vctrl = {setting.swing_v:.4f} V
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vctrl held, the current into it sensed; the proportional pump's current into prop sensed
vhold vctrl_hold 0 dc {vdd - setting.swing_v:.5f} ac 1
vsense_int vctrl_hold vctrl 0
hsense_int sense_int 0 vsense_int 1
vprop prop_pump prop 0
hsense_prop sense_prop 0 vprop 1

* PFD outputs from kit buffers, stepped between sweeps
{drivers}
{stimulus.level_driver('kick', 0, vdd)}
{stimulus.level_driver('hold', 0, vdd)}
{stimulus.ties('trim', setting.trim, 5)}
{stimulus.ties('band', setting.band, 3)}

xint up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd 0 pll_cp_int
xprop up upb dn dnb prop_pump vctrl vbn vdd 0 pll_cp_prop
{stimulus.run_mode()}
xbias vctrl kick hold pd prop vbn vbp vdd 0 pll_bias
xring band0 band1 band2 vbn vbp op on vdd 0 pll_ring
xwires 0 0 up upb dn dnb vctrl vbn vbp prop op on 0 0 0 pll_wires

* .noise does not run under KLU
.option sparse
.nodeset v(vbn)={0.6 + 0.3 * setting.swing_v:.3f}
.control
{noise_control("v(vbn)", "vhold", name + "_bias", 1)}
alter vup_src dc={vdd}
alter vupb_src dc=0
alter vdn_src dc={vdd}
alter vdnb_src dc=0
{noise_control("v(sense_int)", "vhold", name + "_int", 3)}
{noise_control("v(sense_prop)", "vhold", name + "_prop", 5)}
.endc
.end
"""
    sim.run(deck, corner.folder, name, minutes=10)
    frequency, _, bias = read_noise(corner.folder, name + "_bias")
    _, integral, _ = read_noise(corner.folder, name + "_int")
    _, prop, _ = read_noise(corner.folder, name + "_prop")
    return {"frequency_hz": frequency, "bias_v2_per_hz": bias ** 2,
            "int_pump_a2_per_hz": integral ** 2, "prop_pump_a2_per_hz": prop ** 2}
