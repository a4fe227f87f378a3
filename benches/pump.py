"""PFD and both pumps with the bias generator and C1: net charge per reference cycle against phase offset."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pump_measure as measure  # noqa: E402
from benches import simulation as sim  # noqa: E402
from benches import stimulus  # noqa: E402

PERIOD = 20e-9
SOURCE_EDGE = 100e-12
FIRST_EDGE = 5e-9
SETTLE_CYCLES = 1
OFFSET_STEP = 10e-12
OFFSET_SPAN = 200e-12
HIGHEST_CODE = 31
LOWEST_CODE = 6
FIT_FROM = 60e-12
MAX_STEP = 5e-9


def offsets():
    # Offsets run in order, so a pump that carries charge from one cycle into the next shows a lag
    # in the curve rather than a hump.
    steps = int(round(OFFSET_SPAN / OFFSET_STEP))
    return OFFSET_STEP * np.arange(-steps, steps + 1)


def lowest_code():
    text = (sim.CIRCUITS / "pll_params.spice").read_text()
    found = re.search(r"\btrim_code_min\s*=\s*\{?\s*(\d+)", text)
    return int(found.group(1)) if found else LOWEST_CODE


def clock_points(rises, falls):
    half = SOURCE_EDGE / 2
    points = [(0.0, 0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
    return points


def deck(corner, swing, code, schedule):
    cycles = SETTLE_CYCLES + schedule.size
    reference = FIRST_EDGE + PERIOD * np.arange(cycles)
    feedback = reference + np.concatenate((np.full(SETTLE_CYCLES, schedule[0]), schedule))
    # Both clocks fall together. The PFD ignores falling edges, and one event a cycle instead of two
    # saves about a tenth of the time points.
    falls = reference + PERIOD / 2
    stop = reference[-1] + PERIOD
    vctrl = corner.vdd - swing
    return f"""* pump bench: VDD - vctrl = {swing:.4f} V, trim code {code}
{corner.includes}{sim.include('pll_params.spice')}{sim.include('pll_wires.spice')}
vdd vdd 0 {corner.vdd}
vddb vddb 0 {corner.vdd}

* clocks and controls
{stimulus.pulse_driver('ref_pfd', 'ref_source', corner.vdd, clock_points(reference, falls))}
{stimulus.pulse_driver('fdiv', 'fb_source', corner.vdd, clock_points(feedback, falls))}
{stimulus.level_driver('rst', 0, corner.vdd)}
{stimulus.pulse_driver('kick', 'kick_source', corner.vdd, [(0, 1), (3e-9, 1), (3.1e-9, 0)])}
{stimulus.level_driver('hold', 0, corner.vdd)}
{stimulus.ties('trim', code, 5)}

* blocks
xpfd ref_pfd fdiv rst up upb dn dnb vdd 0 pll_pfd
xint up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd 0 pll_cp_int
xprop up upb dn dnb prop_pump vctrl vbn vdd 0 pll_cp_prop
xbias vctrl kick hold prop vbn vbp vdd 0 pll_bias
xlf vctrl c1_bottom pll_lf
xwires ref_pfd fdiv up upb dn dnb vctrl vbn vbp prop 0 0 0 0 0 pll_wires

* ammeters
vc1 vdd c1_bottom 0
vprop prop_pump prop 0

* ring stand-in
* The ring itself would oscillate and swamp the charge, so vbn sees the ring's four tails and vbp the
* gates of its eight load devices. The load drains sit on vdd, which gives a little more gate
* capacitance than the ring's saturated devices. The tail drains sit at the vctrl level, as on the
* conducting side of each delay cell, and one of them is the ammeter for I_tail.
vring ring_drain 0 {vctrl:.5f}
vtail ring_drain tail_drain 0
xtail_switch tail_drain vdd tail_source 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail_source vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xring_switches ring_drain vdd ring_sources 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xring_tails ring_sources vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xring_loads vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ic v(vctrl)={vctrl:.5f}
* At the default reltol vctrl settles only to within about 1 mV, which is 20 fC on C1. At 2e-4 the
* curve lands within 1 % and 3 ps of 1e-4 in three quarters of the time.
.option reltol=2e-4 klu
.tran 2n {stop:.6g} 0 {MAX_STEP:.3g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_{swing:.4f}_{code}.txt v(ref_pfd) v(fdiv) v(up) v(dn) i(vc1) i(vprop) i(vtail)
quit
.endc
.end
""", reference[SETTLE_CYCLES:]


def simulate(corner, swing, code, schedule):
    """Charge curves of one transient, with the PFD's pulse timing at zero offset and the ring's tail current."""
    text, reference = deck(corner, swing, code, schedule)
    name = f"pump_{swing:.4f}_{code}"
    sim.run(text, corner.folder, name)
    path = corner.folder / f"{name}.txt"
    if not path.exists():
        raise sim.SimulationError(f"{name}: ngspice wrote no waveforms")
    data = np.loadtxt(path, skiprows=1)
    time, ref, fb, up, dn, c1, prop, tail = data.T
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, ref, fb, up, dn, c1, prop, tail = (column[keep] for column in (time, ref, fb, up, dn, c1, prop, tail))
    level = corner.vdd / 2

    ref_edges = measure.crossings(time, ref, level)
    fb_edges = measure.crossings(time, fb, level)
    ref_edges = ref_edges[ref_edges > reference[0] - PERIOD / 2]
    if ref_edges.size != reference.size:
        raise measure.MeasureError(f"{name}: {ref_edges.size} reference edges at the PFD, {reference.size} sent")
    offset = measure.pair_offsets(ref_edges, fb_edges)
    starts = ref_edges - PERIOD / 4
    charge = -measure.window_charges(time, c1, starts, PERIOD)
    prop_charge = measure.window_charges(time, prop, starts, PERIOD)

    # PFD timing in the cycle sent with zero offset
    zero = int(np.argmin(np.abs(schedule)))
    ref_edge, fb_edge = ref_edges[zero], ref_edges[zero] + offset[zero]
    up_rise, up_fall = measure.pulse(time, up, level, ref_edge - PERIOD / 4, ref_edge + PERIOD / 2)
    dn_rise, dn_fall = measure.pulse(time, dn, level, fb_edge - PERIOD / 4, fb_edge + PERIOD / 2)
    pick = (time > ref_edges[0]) & (time < ref_edges[-1])
    return dict(offset=offset, charge=charge, prop_charge=prop_charge,
                reset=0.5 * ((up_fall - up_rise) + (dn_fall - dn_rise)),
                skew=(up_rise - ref_edge) - (dn_rise - fb_edge),
                tail=float(np.mean(tail[pick])))


def main():
    corner = sim.corner()
    window = stimulus.window()
    codes = (HIGHEST_CODE, lowest_code())
    schedule = offsets()
    runs = {(swing, code): simulate(corner, swing, code, schedule) for swing in window for code in codes}

    # curve for the model
    rows = ["swing_v,trim_code,offset_ps,charge_fc,prop_charge_fc"]
    for (swing, code), run in runs.items():
        order = np.argsort(run["offset"])
        for i in order:
            rows.append(f"{swing:.4f},{code},{run['offset'][i] * 1e12:.2f},{run['charge'][i] * 1e15:.4f},"
                        f"{run['prop_charge'][i] * 1e15:.3f}")
    (corner.folder / "pump_curve.csv").write_text("\n".join(rows) + "\n")

    print("net charge into C1 per reference cycle (fC) against t_fb - t_ref as sent (measured at the PFD in the CSV)")
    keys = list(runs)
    print("sent_ps   " + " ".join(f"{swing:.3f}V/c{code:<3d}" for swing, code in keys))
    for i in np.argsort(schedule):
        print(f"{schedule[i] * 1e12:9.0f} " + " ".join(f"{runs[key]['charge'][i] * 1e15:11.3f}" for key in keys))

    # polarity
    for (swing, code), run in runs.items():
        slope = np.polyfit(run["offset"], run["charge"], 1)[0]
        if slope >= 0:
            raise measure.MeasureError(f"swing {swing:.3f} V, code {code}: charge into C1 rises with t_fb - t_ref, "
                                       "so UP would slow the ring")

    errors = {key: measure.static_phase_error(run["offset"], run["charge"]) for key, run in runs.items()}
    for (swing, code), error in errors.items():
        print(f"  zero crossing at VDD - vctrl = {swing:.3f} V, code {code}: {error * 1e12:.1f} ps")
    middle = runs[(window[1], HIGHEST_CODE)]
    icp_int = measure.pump_current(middle["offset"], middle["charge"], FIT_FROM, OFFSET_SPAN)
    lowest = runs[(window[1], codes[1])]
    icp_lowest = measure.pump_current(lowest["offset"], lowest["charge"], FIT_FROM, OFFSET_SPAN)
    icp_prop = measure.pump_current(middle["offset"], middle["prop_charge"], FIT_FROM, OFFSET_SPAN)

    print(f"static_phase_error_ps = {measure.worst(list(errors.values())) * 1e12:.2f}")
    print(f"reset_pulse_ps = {max(run['reset'] for run in runs.values()) * 1e12:.1f}")
    print(f"updn_skew_ps = {measure.worst([run['skew'] for run in runs.values()]) * 1e12:.2f}")
    print(f"icp_int_ua_code31 = {icp_int * 1e6:.3f}")
    print(f"icp_prop_ua = {icp_prop * 1e6:.2f}")
    print(f"x_code31 = {icp_int / middle['tail']:.5f}")
    print(f"icp_int_ua_lowest_code = {icp_lowest * 1e6:.3f}")
    print(f"x_per_unit_code31 = {icp_int / middle['tail'] / HIGHEST_CODE:.6f}")
    print(f"x_per_unit_lowest_code = {icp_lowest / lowest['tail'] / codes[1]:.6f}")
    print(f"p_ratio = {icp_prop / middle['tail']:.4f}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        sys.exit(1)
