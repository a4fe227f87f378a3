"""Model bench: block runs at the corner, the fit, and the phase-domain model's figures."""

import dataclasses
import io
import math
import os
import sys
import tomllib
from contextlib import contextmanager, nullcontext, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_blocks as blocks  # noqa: E402
from benches import ring  # noqa: E402
from benches import ring_measure  # noqa: E402
from benches.loop_measure import step_response  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402
from benches.waveform import MeasureError  # noqa: E402
from model import cycle_model, jitter, kept_band, lock_time, logic_sequence, loop_gains  # noqa: E402
from model import ripple, sampled_loop, spur  # noqa: E402
from model.ring_tables import TABLES  # noqa: E402
from model.trim_table import trim_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"

REFERENCE_HZ = 50e6
TARGETS_HZ = {16: 800e6, 8: 400e6}
RIPPLE_PP_V = 10e-3
RIPPLE_HZ = 10e6
SMALL_WIDTH_S = 1.1e-9

# Ring frequency above which the counter miscounted when clocked alone from kit inverters
# (3.0, 4.0 and 5.0 GHz at ss, tt and ff in the divider's own runs; doc/failures.md).
# Keyed by process, so a corner of another name (ss_cold) finds its process's figure.
DIVIDER_LIMIT_HZ = {"ss": 3.0e9, "tt": 4.0e9, "ff": 5.0e9}

EVERY_N = (8, 10, 12, 14, 16)


def side_slope(widths, values, sign):
    """Least-squares slope through zero of one side of a curve, over its short pulses."""
    pick = (np.sign(widths) == sign) & (np.abs(widths) <= SMALL_WIDTH_S)
    if np.count_nonzero(pick) < 1:
        raise MeasureError("no short pulse on one side of the curve")
    return float(np.dot(widths[pick], values[pick]) / np.dot(widths[pick], widths[pick]))


def small_signal(curves, setting, c1_f):
    """a for UP and DN, the advance per charge, the integral pump current and b at one setting."""
    widths = curves["widths_s"]
    a_up = side_slope(widths, curves["advance_s"], 1)
    a_down = side_slope(widths, curves["advance_s"], -1)
    short = np.abs(widths) <= SMALL_WIDTH_S
    advance_per_c = loop_gains.advance_per_charge(curves["advance_s"][short], curves["prop_charge_c"][short])
    up_per_c = loop_gains.advance_per_charge(curves["advance_s"][short & (widths > 0)],
                                             curves["prop_charge_c"][short & (widths > 0)])
    down_per_c = loop_gains.advance_per_charge(curves["advance_s"][short & (widths < 0)],
                                               curves["prop_charge_c"][short & (widths < 0)])
    integral_a = 0.5 * (side_slope(widths, curves["int_charge_c"], 1) + side_slope(widths, curves["int_charge_c"], -1))
    b = loop_gains.integral_gain(integral_a, setting.kvctrl_hz_per_v, c1_f, setting.divide * REFERENCE_HZ)
    return {"a_up": a_up, "a_down": a_down, "a": 0.5 * (a_up + a_down), "b": b, "advance_per_c": advance_per_c,
            "up_per_c": up_per_c, "down_per_c": down_per_c, "integral_a": integral_a}


def charge_curve(offsets, charges):
    """A per-cycle charge curve held past the sweep at the slope of its outer five points."""
    up = np.polyfit(offsets[-5:], charges[-5:], 1)[0]
    down = np.polyfit(offsets[:5], charges[:5], 1)[0]
    return cycle_model.PulseCurve(offsets, charges, up, down)


def write_curves(folder, chains):
    rows = ["divide,width_ns,advance_ps,prop_charge_fc,int_charge_fc"]
    for divide, curves in chains.items():
        for width, advance, prop, integral in zip(curves["widths_s"], curves["advance_s"], curves["prop_charge_c"],
                                                  curves["int_charge_c"]):
            rows.append(f"{divide},{width * 1e9:.3f},{advance * 1e12:.3f},{prop * 1e15:.3f},{integral * 1e15:.4f}")
    (folder / "model_curves.csv").write_text("\n".join(rows) + "\n")


def tuning_table(corner):
    """The ring bench's tuning table at this corner, from which the logic's kept bands are found."""
    if corner.name not in TABLES:
        raise sim.SimulationError(f"no ring tuning table for corner {corner.name!r}, so no kept band")
    return TABLES[corner.name]


def kept_operating_point(corner, window, middles, divide, band):
    """The band's trim code at N = divide, at the swing that puts that band at N fref."""
    trim = trim_code(divide, band)
    return blocks.operating_point(corner, window, band, divide * REFERENCE_HZ, middles[band][0], trim, divide)


def kept_odds(corner, divide):
    """{band: odds} of every band that the logic can keep at N = divide, the likeliest first."""
    odds = kept_band.setting_odds(tuning_table(corner), corner.vdd, divide)
    return {band: odds[band] for band in sorted(odds, key=lambda band: (-odds[band], band))}


def search_error(corner, setting):
    """The kept band's frequency at the hold level against the target, where acquisition starts."""
    held = kept_band.held_frequencies(tuning_table(corner), corner.vdd)[setting.band]
    return held / (setting.divide * REFERENCE_HZ) - 1


def measure_middles(corner, swing, middles, bands):
    """Add the window's middle of each band not yet in middles, with its Ceff printed."""
    for band in sorted(set(bands) - set(middles)):
        frequency, current = middles[band] = blocks.band_middle(corner, band, swing)
        ceff = blocks.effective_capacitance_f(current, frequency, swing)
        print(f"ceff_b{band}_ff = {ceff * 1e15:.1f}")


def choose_settings(corner, window):
    """Band, VDD - vctrl and trim for 800 and 400 MHz in the band the logic keeps most often, and every band's odds.

    Every band that the logic can keep at either N gets its middle run here, the second bands' too.
    """
    # a corner without a table fails before any run
    tuning_table(corner)
    odds = {divide: kept_odds(corner, divide) for divide in TARGETS_HZ}
    middles = {}
    measure_middles(corner, window[1], middles, [band for shares in odds.values() for band in shares])
    for divide, shares in odds.items():
        for band, share in shares.items():
            print(f"kept_odds_n{divide}_b{band}_pct = {100 * share:.1f}")
    settings = {divide: kept_operating_point(corner, window, middles, divide, next(iter(odds[divide])))
                for divide in TARGETS_HZ}
    return middles, settings, odds


def chain_gains(corner, setting, c1_f, name):
    """Pulse curves on the real chain at one setting, the model's measurements and small-signal gains."""
    widths = blocks.STEP_WIDTHS_S if setting.divide == 16 else blocks.SHORT_WIDTHS_S
    curves = blocks.model_chain_curves(corner, setting, widths, name)
    blocks.check_polarity(curves)
    measured = cycle_model.ChainMeasurements(curves["widths_s"], curves["advance_s"], curves["int_charge_c"],
                                             setting.kvctrl_hz_per_v, c1_f, setting.divide)
    return curves, measured, small_signal(curves, setting, c1_f)


def measure_chains(corner, settings, c1_f):
    """Pulse curves on the real chain at each setting, the model's measurements and small-signal gains."""
    chains, measured, gains = {}, {}, {}
    for divide, setting in settings.items():
        chains[divide], measured[divide], gains[divide] = chain_gains(corner, setting, c1_f, f"chain_n{divide}")
    write_curves(corner.folder, chains)
    return measured, gains


def window_ends(corner, window, setting):
    """Proportional gain UP and DN at the window's ends, in the N = 16 band.

    The ring runs faster than the setting at the fast end. At the slow end its frequency is taken
    from the tangent at the setting, which lies under the tuning curve, and it sizes the step and fits.
    """
    for name, swing in (("lo", window[0]), ("hi", window[2])):
        frequency = setting.frequency_hz
        if swing < setting.swing_v:
            tangent = setting.frequency_hz + setting.kvctrl_hz_per_v * (swing - setting.swing_v)
            frequency = max(tangent, ring.floor(setting.band, corner))
        end = blocks.Setting(setting.divide, setting.band, swing, setting.trim, frequency, setting.kvctrl_hz_per_v)
        curves = blocks.model_chain_curves(corner, end, blocks.END_WIDTHS_S, f"chain_{name}")
        blocks.check_polarity(curves)
        up = side_slope(curves["widths_s"], curves["advance_s"], 1)
        down = side_slope(curves["widths_s"], curves["advance_s"], -1)
        print(f"a_up_{name} = {up:.4f}")
        print(f"a_dn_{name} = {down:.4f}")
        print(f"a_updn_ratio_{name} = {up / down:.3f}")


def loop_response(setting, gain):
    """Bandwidth and peaking of the sampled loop at one setting, with the tolerance sweep printed beside."""
    divide = setting.divide
    bandwidth = sampled_loop.bandwidth_hz(gain["a"], gain["b"])
    peaking = sampled_loop.peaking_db(gain["a"], gain["b"])
    lowest, highest, peak = sampled_loop.tolerance_sweep(gain["a"], gain["b"])
    print(f"band_n{divide} = {setting.band}")
    print(f"swing_n{divide}_v = {setting.swing_v:.4f}")
    print(f"trim_n{divide} = {setting.trim}")
    print(f"ring_n{divide}_mhz = {setting.frequency_hz / 1e6:.2f}")
    print(f"kvctrl_n{divide}_mhz_per_v = {setting.kvctrl_hz_per_v / 1e6:.1f}")
    print(f"icp_int_n{divide}_ua = {gain['integral_a'] * 1e6:.3f}")
    print(f"advance_up_n{divide}_ps_per_fc = {gain['up_per_c'] * 1e-3:.3f}")
    print(f"advance_dn_n{divide}_ps_per_fc = {gain['down_per_c'] * 1e-3:.3f}")
    print(f"a_up_n{divide} = {gain['a_up']:.4f}")
    print(f"a_dn_n{divide} = {gain['a_down']:.4f}")
    print(f"b_n{divide} = {gain['b']:.5f}")
    print(f"damping_n{divide} = {sampled_loop.damping(gain['a'], gain['b']):.3f}")
    print(f"natural_n{divide}_mhz = {sampled_loop.natural_hz(gain['b']) / 1e6:.3f}")
    print(f"sweep_bandwidth_min_n{divide}_mhz = {lowest[0] / 1e6:.3f}")
    print(f"sweep_bandwidth_max_n{divide}_mhz = {highest[0] / 1e6:.3f}")
    print(f"sweep_peaking_max_n{divide}_db = {peak[0]:.3f}")
    return bandwidth, peaking


def ripple_jitter(corner, setting, gain):
    """clk_out's peak-to-peak displacement in lock under the ripple, the worse of its two edges.

    The open-loop displacements of the ring, clk_out and fdiv are printed beside it, each as its
    peak-to-peak with the line taken out and as the peak of its tone at the ripple's frequency, and
    so is the ring's own share in lock.
    """
    static, dynamic, moved = blocks.pushing(corner, setting, ripple_pp_v=RIPPLE_PP_V, ripple_hz=RIPPLE_HZ)
    print(f"pushing_pct_per_pct = {static:.4f}")
    print(f"ripple_pushing_pct_per_pct = {dynamic:.4f}")
    for name, displacement in moved.items():
        print(f"ripple_{name}_open_pp_ps = {displacement.open_pp * 1e12:.2f}")
        print(f"ripple_{name}_tone_ps = {abs(displacement.tones[0]) * 1e12:.2f}")
    ring_alone = ripple.ring_alone_pp_s(moved["ring"], gain["a"], gain["b"], RIPPLE_HZ)
    print(f"ripple_jitter_ring_pp_ps = {ring_alone * 1e12:.2f}")
    edges = {}
    for name in ("clk_out_rise", "clk_out_fall"):
        edges[name] = ripple.locked_pp_s(moved[name], moved["fdiv"].tones, gain["a"], gain["b"], RIPPLE_HZ)
        print(f"ripple_jitter_{name}_pp_ps = {edges[name] * 1e12:.2f}")
    return max(edges.values())


def spur_and_jitter(corner, setting, gain, c1_f):
    """Reference spur and the random jitter estimate at 800 MHz, both from the pump curve."""
    pump = blocks.pump_curve(corner, setting)
    integral_curve = charge_curve(pump["offsets_s"], pump["int_charge_c"])
    prop_curve = charge_curve(pump["offsets_s"], pump["prop_charge_c"])
    centre = jitter.operating_point(integral_curve)
    net_prop = spur.net_charge_at(pump["offsets_s"], pump["prop_charge_c"], centre)
    spur_dbc = spur.spur_dbc(spur.advance_per_cycle_s(net_prop, gain["advance_per_c"]), TARGETS_HZ[16])
    print(f"static_phase_error_ps = {centre * 1e12:.2f}")
    print(f"net_prop_charge_fc = {net_prop * 1e15:.3f}")
    print(f"reset_pulse_ps = {pump['reset_s'] * 1e12:.1f}")

    (phases, sensitivity), waveform = blocks.isf(corner, setting)
    points = blocks.bias_points(waveform, setting)
    noise_hz, node_noise = blocks.ring_node_noise(corner, setting, points)
    others = blocks.loop_noise(corner, setting)
    ring_noise = jitter.RingNoise(phases, sensitivity, np.array([phase for phase, _, _ in points]), noise_hz, node_noise)
    loop_noise = jitter.LoopNoise(others["frequency_hz"], others["bias_v2_per_hz"], others["prop_pump_a2_per_hz"],
                                  others["int_pump_a2_per_hz"], pump["reset_s"] * REFERENCE_HZ)
    paths = jitter.LoopPaths(TARGETS_HZ[16], setting.kvctrl_hz_per_v, c1_f, gain["advance_per_c"], integral_curve,
                             prop_curve)
    estimate = jitter.random_jitter(ring_noise, loop_noise, paths)
    print(f"isf_rms_ps_per_fc = {np.sqrt(np.mean(sensitivity ** 2)) * 1e-3:.3f}")
    print(f"isf_mean_ps_per_fc = {np.mean(sensitivity) * 1e-3:.3f}")
    for source, share in estimate["shares_s"].items():
        print(f"random_jitter_{source}_ps = {share * 1e12:.3f}")
    write_phase_noise(corner.folder, estimate)
    print(f"jitter_loop_a = {estimate['a']:.4f}")
    print(f"jitter_loop_b = {estimate['b']:.5f}")
    return spur_dbc, estimate["rms_s"]


def write_phase_noise(folder, estimate):
    """Output jitter spectrum by source, as single-sideband phase noise at 800 MHz (an estimate)."""
    names = list(estimate["psd_s2_per_hz"])
    rows = ["frequency_hz," + ",".join(f"{name}_dbc_per_hz" for name in names)]
    scale = (2 * math.pi * TARGETS_HZ[16]) ** 2 / 2
    for index, frequency in enumerate(estimate["frequency_hz"]):
        values = (10 * math.log10(max(estimate["psd_s2_per_hz"][name][index] * scale, 1e-30)) for name in names)
        rows.append(f"{frequency:.6g}," + ",".join(f"{value:.2f}" for value in values))
    (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")


def divider_limit_hz(environ=os.environ):
    process = environ.get("SIGNOFF_PROCESS")
    if process not in DIVIDER_LIMIT_HZ:
        raise sim.SimulationError(f"no divider speed limit is recorded for process {process!r}")
    return DIVIDER_LIMIT_HZ[process]


def lock_row(corner, settings, measured, thresholds):
    """Lock time of each N given, with the divider's limit and the lock detector's thresholds at this corner."""
    limit = divider_limit_hz()
    print(f"hold_release_cycles = {logic_sequence.hold_release_cycles()}")
    print(f"lockdet_threshold_up_ns = {thresholds[0] * 1e9:.3f}")
    print(f"lockdet_threshold_dn_ns = {thresholds[1] * 1e9:.3f}")
    search_errors = {divide: search_error(corner, setting) for divide, setting in settings.items()}
    for divide, error in search_errors.items():
        print(f"search_error_n{divide}_pct = {error * 100:.2f}")
    return {divide: lock_time.worst_lock_time_s({divide: cycle_model.blocks_from_chain(measured[divide], limit)},
                                                thresholds, {divide: search_errors[divide]})
            for divide in measured}


def band_rows(corner, setting, gain, c1_f):
    """The rows' figures of one N in one band but lock time: loop response, and the jitter rows at N = 16."""
    divide = setting.divide
    bandwidth, peaking = loop_response(setting, gain)
    rows = {f"bandwidth_n{divide}_mhz": bandwidth / 1e6, f"peaking_n{divide}_db": peaking}
    if divide == 16:
        rows["ripple_jitter_pp_ps"] = ripple_jitter(corner, setting, gain) * 1e12
        spur_dbc, random_rms = spur_and_jitter(corner, setting, gain, c1_f)
        rows["random_jitter_rms_ps"] = random_rms * 1e12
        rows["reference_spur_dbc"] = spur_dbc
    return rows


@contextmanager
def printed_for_band(divide, band):
    """Print the figures made inside under names of their own (n16_b4_band_n16).

    The runs in a second band print the same names as the first, and a name printed twice would
    be read as two figures of one row.
    """
    buffer = io.StringIO()
    try:
        with redirect_stdout(buffer):
            yield
    finally:
        for line in buffer.getvalue().splitlines():
            name, equals, value = line.partition(" = ")
            print(f"n{divide}_b{band}_{name} = {value}" if equals else line)


def row_bars(name, path=LIMITS):
    """(min, max) of every row that reads model.name, either one None where the row has no such bar."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise sim.SimulationError(f"can't read the rows from {path}: {error}") from None
    bars = [(row.get("min"), row.get("max")) for row in rows if row.get("figure") == f"model.{name}"]
    if not bars:
        raise sim.SimulationError(f"no row in {path} reads model.{name}")
    return bars


def margin(bars, value):
    """The least room that value leaves to any bar."""
    room = [value - low for low, _ in bars if low is not None] + [high - value for _, high in bars if high is not None]
    if not room:
        raise sim.SimulationError("a row with neither a min nor a max")
    return min(room)


def worst_rows(cases, path=LIMITS):
    """{figure: value}, each figure from the case that leaves the least room to its rows."""
    worst = {}
    for rows in cases:
        for name, value in rows.items():
            if not math.isfinite(value):
                raise sim.SimulationError(f"{name} is {value}")
            room = margin(row_bars(name, path), value)
            if name not in worst or room < worst[name][1]:
                worst[name] = (value, room)
    return {name: value for name, (value, _) in worst.items()}


def every_n(corner, window, middles, settings, measured, gains, c1_f, thresholds):
    """Bandwidth, peaking and lock time at every even N in the band kept most often, for the sweeps (--every-n).

    N = 8 and 16 reuse the runs above and add only their own lock time, so no figure is printed twice.
    """
    limit = divider_limit_hz()
    for divide in EVERY_N:
        if divide in settings:
            setting, chain, gain = settings[divide], measured[divide], gains[divide]
        else:
            band = next(iter(kept_odds(corner, divide)))
            measure_middles(corner, window[1], middles, [band])
            setting = kept_operating_point(corner, window, middles, divide, band)
            _, chain, gain = chain_gains(corner, setting, c1_f, f"chain_n{divide}")
            print(f"band_n{divide} = {setting.band}")
            print(f"trim_n{divide} = {setting.trim}")
            print(f"swing_n{divide}_v = {setting.swing_v:.4f}")
            print(f"ring_n{divide}_mhz = {setting.frequency_hz / 1e6:.2f}")
            print(f"bandwidth_n{divide}_mhz = {sampled_loop.bandwidth_hz(gain['a'], gain['b']) / 1e6:.3f}")
            print(f"peaking_n{divide}_db = {sampled_loop.peaking_db(gain['a'], gain['b']):.3f}")
        lock = lock_time.worst_lock_time_s({divide: cycle_model.blocks_from_chain(chain, limit)}, thresholds,
                                           {divide: search_error(corner, setting)})
        print(f"lock_time_n{divide}_us = {lock * 1e6:.3f}")


ROW_FORMATS = {"bandwidth_n16_mhz": ".3f", "bandwidth_n8_mhz": ".3f", "peaking_n16_db": ".3f", "peaking_n8_db": ".3f",
               "ripple_jitter_pp_ps": ".2f", "random_jitter_rms_ps": ".3f", "lock_time_us": ".3f",
               "reference_spur_dbc": ".2f"}


def loop_only(corner):
    """Bandwidth and peaking at N = 8 in every band the logic can keep, from the same runs and code as the whole bench (--loop)."""
    tuning_table(corner)
    window = stimulus.window()
    odds = kept_odds(corner, 8)
    middles = {}
    measure_middles(corner, window[1], middles, odds)
    c1_f = blocks.c1_capacitance_f(corner)
    print(f"c1_pf = {c1_f * 1e12:.2f}")
    cases = {}
    for band in odds:
        first = not cases
        band_corner = corner if first else dataclasses.replace(corner, folder=corner.folder / f"n8_b{band}")
        with nullcontext() if first else printed_for_band(8, band):
            setting = kept_operating_point(band_corner, window, middles, 8, band)
            curves = blocks.model_chain_curves(band_corner, setting, blocks.SHORT_WIDTHS_S, "chain_n8")
            blocks.check_polarity(curves)
            bandwidth, peaking = loop_response(setting, small_signal(curves, setting, c1_f))
        cases[band] = {"bandwidth_n8_mhz": bandwidth / 1e6, "peaking_n8_db": peaking}
    for band, rows in cases.items():
        for name, value in rows.items():
            print(f"n8_b{band}_{name} = {value:{ROW_FORMATS[name]}}")
    worst = worst_rows(cases.values())
    print(f"bandwidth_n8_mhz = {worst['bandwidth_n8_mhz']:.3f}")
    print(f"peaking_n8_db = {worst['peaking_n8_db']:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


def main():
    corner = sim.corner()
    if "--loop" in sys.argv[1:]:
        loop_only(corner)
        return
    thresholds = lock_time.detector_thresholds_s(corner.name)
    window = stimulus.window()
    middles, settings, odds = choose_settings(corner, window)
    c1_f = blocks.c1_capacitance_f(corner)
    print(f"c1_pf = {c1_f * 1e12:.2f}")
    measured, gains = measure_chains(corner, settings, c1_f)
    window_ends(corner, window, settings[16])

    times, errors = cycle_model.predicted_errors(measured[16], 2e-9, 60)
    step = step_response(times, errors, errors[0])
    print(f"step_settling_n16_ns = {step['settling_s'] * 1e9:.1f}")
    print(f"step_overshoot_n16_pct = {step['overshoot_pct']:.2f}")

    # rows in every band the logic can keep
    cases = {(divide, setting.band): band_rows(corner, setting, gains[divide], c1_f)
             for divide, setting in settings.items()}
    for divide, lock in lock_row(corner, settings, measured, thresholds).items():
        cases[divide, settings[divide].band]["lock_time_us"] = lock * 1e6
    extra_start = sim.cpu_seconds()
    for divide, shares in odds.items():
        for band in list(shares)[1:]:
            # A second band's runs go to a folder of their own so that the first band's decks and
            # curves stay as the datasheet and the plots read them.
            band_corner = dataclasses.replace(corner, folder=corner.folder / f"n{divide}_b{band}")
            with printed_for_band(divide, band):
                setting = kept_operating_point(band_corner, window, middles, divide, band)
                _, chain, gain = chain_gains(band_corner, setting, c1_f, f"chain_n{divide}")
                cases[divide, band] = band_rows(band_corner, setting, gain, c1_f)
                lock = lock_row(band_corner, {divide: setting}, {divide: chain}, thresholds)[divide]
            cases[divide, band]["lock_time_us"] = lock * 1e6
    print(f"extra_bands_cpu_s = {sim.cpu_seconds() - extra_start:.1f}")
    for (divide, band), rows in cases.items():
        for name, value in rows.items():
            print(f"n{divide}_b{band}_{name} = {value:{ROW_FORMATS[name]}}")

    worst = worst_rows(cases.values())
    for name in ROW_FORMATS:
        print(f"{name} = {worst[name]:{ROW_FORMATS[name]}}")
    if "--every-n" in sys.argv[1:]:
        every_n(corner, window, middles, settings, measured, gains, c1_f, thresholds)
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ring_measure.MeasurementError, MeasureError, ValueError, kept_band.KeptBandError,
            logic_sequence.SequenceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
