"""Self-checking tests of the control logic around the phase-domain stand-in."""

import cocotb
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.types import Logic, LogicArray
from cocotb.utils import get_sim_time

from analog import (FAST, FF_HOT, REFERENCE_PS, SEARCH_COUNT_CYCLES, SLOW, SS_COLD, TYPICAL, Analog, Drift, Ring,
                    keepable_bands, known, sweep_ring)
from bench import (ACQUIRE, BAND_STEP, BYPASS, BYPASS_ON, CAL, CAL_FAIL, CTRL, DIVIDE, DIVIDE_ERROR, ENABLE, FAILED,
                   LOCK, LOCKED, LOSS, MANUAL_BAND, MANUAL_TRIM, OUTPUTS, POWERED_DOWN, RECAL_ON_LOSS, RECALIBRATE,
                   REF_LOSS, RING_ON, SEARCH, STATUS, bring_up, record, registers_ready, reset_pulse, state_of,
                   table_address, wait_for)
from model.logic_sequence import (band_write_hold_release_cycles, hold_release_cycles, parameter, parameters,
                                  ring_off_cycles, wake_hold_release_cycles)
from model.trim_table import CEFF_RELATIVE, trim_code

LOCK_LIMIT = 1000
STAY_LOCKED = 100
DIVIDES = (16, 8, 10, 12, 14)

# the sweeps' rings, and the two ends of each drift at 1.71 V
SS_27C = sweep_ring("ss_27c", "ss", 27, 1.71)
FF_105C = sweep_ring("ff_105c", "ff", 105, 1.89)
DRIFT_ENDS = {process: (sweep_ring(f"{process}_cold", process, -40, 1.71),
                        sweep_ring(f"{process}_hot", process, 105, 1.71))
              for process in ("tt", "ss")}
DRIFT_PS = 100_000_000
AFTER_DRIFT_CYCLES = 1500

# the lock-time row, 8 us
WAKE_LOCK_LIMIT = 400
# the held DN slows the ring, so at 800 MHz the loss count takes about 2.1 us
STOPPED_PS = 4_000_000
POWERED_DOWN_CYCLES = 100
# lines to the macro, then what the gated clock drives
MACRO_LINES = ("kick", "hold", "pfd_rst", "band", "trim", "load", "lockdet_clear", "pd", "bypass", "ring_on",
               "ring_stop", "lock")
GATED = ("clk_gated", "sequencer.state", "sequencer.timer", "band_search.timer", "lock_detect.error_sample",
         "lock_detect.window_timer", "fdiv_counter.count", "ref_loss.gray")


def sequencer_state(analog):
    value = analog.dut.sequencer.state.value
    return int(value) if known(value) else -1


async def lock_after(analog, apb, start, divide, label):
    """Wait for lock or a calibration failure at N = divide and check band, trim and load.

    Returns a list of misses, empty when the loop locked as expected.
    """
    misses = []
    kicked = await wait_for(analog, lambda: analog.outputs["kick"], 8)
    if kicked is None:
        return [f"{label}: no kick within 8 cycles"]
    done = await wait_for(analog, lambda: analog.outputs["lock"] or sequencer_state(analog) == FAILED,
                          LOCK_LIMIT)
    calibration = await apb.read(CAL)
    band, trim, count = calibration & 7, (calibration >> 8) & 31, (calibration >> 16) & 255
    status = await apb.read(STATUS)
    bands = keepable_bands(analog.ring, divide)
    analog.dut._log.info("%s: band %d trim %d count %d status 0x%02x, the search can keep %s",
                         label, band, trim, count, status, bands)
    record(f"kept_band_{label}", band)
    record(f"count_{label}", count)

    if not status & LOCK:
        misses.append(f"{label}: no lock ({'calibration failed' if status & CAL_FAIL else 'timed out'}, "
                      f"band {band} counted {count})")
        return misses
    cycles = done - start
    record(f"lock_cycles_{label}", cycles)
    analog.dut._log.info("%s: locked %d reference cycles (%.2f us) after start", label, cycles, cycles / 50)

    if status & BAND_STEP:
        misses.append(f"{label}: the band was stepped on the way to lock")
    misses += first_pfd_edges(analog, label)
    if any(running for _, running in analog.parks):
        misses.append(f"{label}: the pumps were parked while the reference ran")
    analog.parks.clear()
    if band not in bands:
        misses.append(f"{label}: band {band}, expected {bands}")
    if trim != trim_code(divide, band):
        misses.append(f"{label}: trim {trim}, expected {trim_code(divide, band)}")
    if analog.outputs["load"] != divide // 2 - 1:
        misses.append(f"{label}: load {analog.outputs['load']}")
    error_ppm = (analog.divide * 1e12 / analog.period / (divide * 50e6) - 1) * 1e6
    analog.dut._log.info("%s: ring %.0f ppm from N * fref at lock", label, error_ppm)
    if abs(error_ppm) > 1000:
        misses.append(f"{label}: locked {error_ppm:.0f} ppm off")
    if any(abs(error) > 1000 for error in analog.errors[-16:]):
        misses.append(f"{label}: phase error over 1 ns in the last 16 cycles")

    lost = await wait_for(analog, lambda: not analog.outputs["lock"], STAY_LOCKED)
    if lost is not None:
        misses.append(f"{label}: lock dropped {lost - done} cycles after it was asserted")
    return misses


def first_pfd_edges(analog, label):
    """Every release of the PFD comes after a falling edge and lets the next reference edge through."""
    misses = []
    for after_reference in analog.pfd_releases:
        if not REFERENCE_PS // 2 <= after_reference < REFERENCE_PS:
            misses.append(f"{label}: pfd_rst released {after_reference} ps after a reference edge")
    analog.pfd_releases.clear()
    for released, cycle, kind, after_reference in analog.pfd_starts:
        analog.dut._log.info("%s: first PFD edge after the release at cycle %d: %s, %d ps after a reference edge",
                             label, released, kind, after_reference)
        if kind == "ref" and cycle != released + 1:
            misses.append(f"{label}: PFD released at cycle {released}, first reference edge at {cycle}")
        if kind == "fdiv" and after_reference < REFERENCE_PS // 2:
            misses.append(f"{label}: fdiv reached the PFD {after_reference} ps after a reference edge, before the release")
    analog.pfd_starts.clear()
    return misses


async def every_divide(dut, ring):
    analog, apb, start = await bring_up(dut, ring)
    misses = []
    for divide in DIVIDES:
        if divide != 16:
            assert await apb.write(DIVIDE, divide) == 0
            start = analog.cycle
        misses += await lock_after(analog, apb, start, divide, f"{ring.name}_n{divide}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_slow_corner_locks(dut):
    """The slow ring locks at every N in a band the search can keep, with its table trim."""
    await every_divide(dut, SLOW)


@cocotb.test()
async def test_fast_corner_locks(dut):
    """The fast ring locks at every N in a band the search can keep, with its table trim."""
    await every_divide(dut, FAST)


async def one_divide(dut, ring, divide):
    analog, apb, start = await bring_up(dut, ring)
    if divide != 16:
        assert await apb.write(DIVIDE, divide) == 0
        start = analog.cycle
    misses = await lock_after(analog, apb, start, divide, f"{ring.name}_n{divide}")
    assert not misses, "; ".join(misses)


# One test for each ring and N, so that a listed miss names one N.
@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_ss_cold_locks(dut, divide):
    """The ss_cold ring locks at N = divide in a band the search can keep, with its table trim."""
    await one_divide(dut, SS_COLD, divide)


@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_ff_hot_locks(dut, divide):
    """The ff_hot ring locks at N = divide in a band the search can keep, with its table trim."""
    await one_divide(dut, FF_HOT, divide)


@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_tt_locks(dut, divide):
    """The tt ring locks at N = divide in a band the search can keep, with its table trim."""
    await one_divide(dut, TYPICAL, divide)


@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_ss_27c_locks(dut, divide):
    """The sweeps' ring at ss, 1.71 V, 27 C locks at N = divide."""
    await one_divide(dut, SS_27C, divide)


@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_ff_105c_locks(dut, divide):
    """The sweeps' ring at ff, 1.89 V, 105 C locks at N = divide."""
    await one_divide(dut, FF_105C, divide)


@cocotb.test()
async def test_search_keeps_nearer_band(dut):
    """With the target 1 % either side of a band's middle, that band is kept."""
    target = 16 * 50e6
    analog, apb, start = await bring_up(dut, TYPICAL)
    misses = []
    for band in range(8):
        for factor in (1.01, 0.99):
            ring = Ring.scaled(f"b{band}x{factor}", target / factor * CEFF_RELATIVE[band], 0.3)
            analog.ring = ring
            await reset_pulse(dut, analog)
            done = await wait_for(analog, lambda: not analog.outputs["hold"] or dut.irq.value == 1, 400)
            calibration = await apb.read(CAL)
            kept, count = calibration & 7, (calibration >> 16) & 255
            dut._log.info("target %.2f x band %d middle: kept band %d, count %d", factor, band, kept, count)
            if done is None or kept != band or abs(count - SEARCH_COUNT_CYCLES) > 1:
                misses.append(f"{factor} x band {band}: kept band {kept} with count {count}")
    assert not misses, "; ".join(misses)


async def calibration_fails(dut, analog, apb, ring, alive, expected_band, expected_count=None):
    analog.ring = ring
    analog.alive = alive
    start = await reset_pulse(dut, analog)
    failed = await wait_for(analog, lambda: dut.irq.value == 1, 3000)
    assert failed is not None, f"{ring.name}: no calibration failure within 3000 cycles"
    await analog.cycles(600)
    status = await apb.read(STATUS)
    calibration = await apb.read(CAL)
    band, count = calibration & 7, (calibration >> 16) & 255
    steps = len(analog.band_changes) - 1
    dut._log.info("%s: failure after %d cycles, status 0x%03x, band %d, count %d, bands %s", ring.name,
                  failed - start, status, band, count, [value for _, value in analog.band_changes])
    assert status & CAL_FAIL and state_of(status) == FAILED and not status & LOCK, f"{ring.name}: status {status:#x}"
    assert not analog.lock_edges, f"{ring.name}: lock was asserted"
    assert analog.outputs["hold"] == 1 and analog.outputs["pfd_rst"] == 1
    assert analog.outputs["ring_stop"] == 1 and analog.outputs["ring_on"] == 0, f"{ring.name}: ring_stop or ring_on"
    log = Changes(dut, ("lockdet_clear",))
    await analog.cycles(20)
    log.stop()
    assert not log.changes, f"{ring.name}: lockdet_clear moved after the failure"
    assert band == expected_band, f"{ring.name}: failed in band {band}"
    if expected_count is not None:
        assert count == expected_count
    return steps


def gap_ring(name, target, band):
    """A ring that reaches 20 % either way, band under the target at its fast end and band - 1 over it at its slow end."""
    middles = [0.8 * target * 1.6 ** (band - index) / 1e6 for index in range(8)]
    return Ring.from_tuning(name, [(0.8 * middle, middle, 1.2 * middle) for middle in middles], 1.8)


@cocotb.test()
async def test_fastest_band_too_slow(dut):
    """A target out of reach fails calibration and never locks.

    Band 0 at its fast end under the target, band 7 at its slow end over it, and a gap between
    bands 3 and 4 where each rails the other way.
    """
    record("calibration_failure_flagged", 0)
    target = 16 * 50e6
    analog, apb, _ = await bring_up(dut, TYPICAL)

    short = Ring.scaled("band0_short", 0.7 * target * CEFF_RELATIVE[0], 0.2)
    assert short.frequency(0, 1.1) < target
    await calibration_fails(dut, analog, apb, short, True, 0)

    over = Ring.scaled("band7_over", 1.4 * target * CEFF_RELATIVE[7], 0.2)
    assert over.frequency(7, 0.8) > target
    await calibration_fails(dut, analog, apb, over, True, 7)

    gap = gap_ring("gap_3_4", target, 4)
    assert gap.frequency(4, 1.1) < target < gap.frequency(3, 0.8)
    assert all(gap.frequency(band, 1.1) < target for band in range(4, 8))
    assert all(gap.frequency(band, 0.8) > target for band in range(4))
    changes = await calibration_fails_any_band(dut, analog, apb, gap, (3, 4))
    dut._log.info("gap ring: %d band changes before the failure", changes)
    record("calibration_failure_flagged", 1)


async def calibration_fails_any_band(dut, analog, apb, ring, bands):
    analog.ring = ring
    analog.alive = True
    start = await reset_pulse(dut, analog)
    failed = await wait_for(analog, lambda: dut.irq.value == 1, 6000)
    assert failed is not None, f"{ring.name}: no calibration failure within 6000 cycles"
    await analog.cycles(100)
    status = await apb.read(STATUS)
    band = await apb.read(CAL) & 7
    dut._log.info("%s: failure after %d cycles, status 0x%03x, band %d, bands %s", ring.name, failed - start,
                  status, band, [value for _, value in analog.band_changes])
    assert status & CAL_FAIL and state_of(status) == FAILED and not analog.lock_edges
    assert band in bands
    return len(analog.band_changes) - 1


@cocotb.test()
async def test_dead_ring(dut):
    """A ring that never starts counts zero and fails calibration."""
    analog, apb, _ = await bring_up(dut, TYPICAL)
    await calibration_fails(dut, analog, apb, TYPICAL, False, 0, expected_count=0)


# tt, N = 12 (600 MHz): band 5 reaches only 554 MHz at the window's fast end, band 4 617 MHz
MANUAL_DIVIDE = 12
MANUAL_SHORT = 5
MANUAL_REACHES = 4
MANUAL_FAIL_LIMIT = 1000


def slip(dut):
    return dut.lock_detect.slip.value.to_signed()


async def band_write(analog, apb, control, until, limit):
    """Write CTRL, then wait for until().

    Returns the cycles from the write to until() (None if it never held) and to the edge at which
    hold reads low after the write has raised it.
    """
    await apb.write(CTRL, control)
    written = analog.cycle
    held = False
    release = None
    while analog.cycle - written < limit:
        await RisingEdge(analog.dut.clk_ref)
        if analog.outputs["hold"]:
            held = True
        elif held and release is None:
            release = analog.cycle - written
        if until():
            return analog.cycle - written, release
    return None, release


async def manual_fails(dut, analog, apb, label):
    """Write the short manual band and check that calibration fails in it, with its flag and irq."""
    control = ENABLE | MANUAL_BAND | (MANUAL_SHORT << 4)
    cycles, release = await band_write(analog, apb, control, lambda: sequencer_state(analog) == FAILED,
                                       MANUAL_FAIL_LIMIT)
    assert cycles is not None, f"{label}: no calibration failure within {MANUAL_FAIL_LIMIT} cycles of the write"
    await analog.cycles(2)
    status = await apb.read(STATUS)
    calibration = await apb.read(CAL)
    band, trim = calibration & 7, (calibration >> 8) & 31
    record(f"manual_fail_cycles_band{MANUAL_SHORT}_{label}", cycles)
    record(f"manual_fail_trim_band{MANUAL_SHORT}_{label}", trim)
    dut._log.info("%s: manual band %d failed %d cycles after the write (hold released at %s), band %d trim %d, "
                  "status 0x%03x", label, MANUAL_SHORT, cycles, release, band, trim, status)
    assert status & CAL_FAIL and state_of(status) == FAILED and not status & LOCK, f"{label}: status {status:#x}"
    assert dut.irq.value == 1, f"{label}: no irq with calibration failed"
    assert band == MANUAL_SHORT and trim == trim_code(MANUAL_DIVIDE, MANUAL_SHORT), f"{label}: band {band} trim {trim}"
    assert analog.outputs["hold"] == 1 and analog.outputs["pfd_rst"] == 1
    assert release == band_write_hold_release_cycles(False), \
        f"{label}: hold released {release} cycles after the write, the model says {band_write_hold_release_cycles(False)}"


async def locks_after_write(dut, analog, apb, control, search, label):
    """Write CTRL and check lock, the hold release against the model, band and trim; returns the band."""
    cycles, release = await band_write(analog, apb, control, lambda: analog.outputs["lock"], LOCK_LIMIT)
    calibration = await apb.read(CAL)
    band, trim = calibration & 7, (calibration >> 8) & 31
    status = await apb.read(STATUS)
    dut._log.info("%s: lock %s cycles after the write (hold released at %s), band %d trim %d, status 0x%03x", label,
                  cycles, release, band, trim, status)
    assert cycles is not None, f"{label}: no lock within {LOCK_LIMIT} cycles of the write (status {status:#x})"
    record(f"manual_lock_cycles_{label}", cycles)
    record(f"manual_lock_band_{label}", band)
    record(f"manual_lock_trim_{label}", trim)
    assert not status & CAL_FAIL and dut.irq.value == 0, f"{label}: status {status:#x}, irq {dut.irq.value}"
    assert trim == trim_code(MANUAL_DIVIDE, band), f"{label}: trim {trim} in band {band}"
    assert release == band_write_hold_release_cycles(search), \
        f"{label}: hold released {release} cycles after the write, the model says {band_write_hold_release_cycles(search)}"
    error_ppm = (analog.divide * 1e12 / analog.period / (MANUAL_DIVIDE * 50e6) - 1) * 1e6
    assert abs(error_ppm) < 1000, f"{label}: locked {error_ppm:.0f} ppm off"
    lost = await wait_for(analog, lambda: not analog.outputs["lock"], STAY_LOCKED)
    assert lost is None, f"{label}: lock dropped within {STAY_LOCKED} cycles"
    return band


@cocotb.test()
async def test_manual_band(dut):
    """A manual band that can't reach fails calibration, one that can locks, and the search returns with the enable.

    The tt ring at N = 12: band 5 written after lock fails, band 4 written then locks, band 4
    written while band 5 slips clears the slip and locks, and after another failure in band 5 the
    manual enable cleared runs the search and locks in the band it keeps.
    """
    label = f"tt_n{MANUAL_DIVIDE}"
    analog, apb, _ = await bring_up(dut, TYPICAL)
    await registers_ready(analog)
    assert TYPICAL.frequency(MANUAL_SHORT, 1.1) < MANUAL_DIVIDE * 50e6 < TYPICAL.frequency(MANUAL_REACHES, 1.1)
    assert await apb.write(DIVIDE, MANUAL_DIVIDE) == 0
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None, f"{label}: no first lock"

    # short band from lock, then a band that reaches from the failure
    await manual_fails(dut, analog, apb, f"{label}_from_lock")
    band = await locks_after_write(dut, analog, apb, ENABLE | MANUAL_BAND | (MANUAL_REACHES << 4), False,
                                   f"band{MANUAL_REACHES}_{label}")
    assert band == MANUAL_REACHES

    # the short band slipping, then the band that reaches
    cycles, _ = await band_write(analog, apb, ENABLE | MANUAL_BAND | (MANUAL_SHORT << 4),
                                 lambda: slip(dut) < 0 and sequencer_state(analog) == ACQUIRE, MANUAL_FAIL_LIMIT)
    assert cycles is not None, f"{label}: band {MANUAL_SHORT} never slipped in acquisition"
    slipped = slip(dut)
    await apb.write(CTRL, ENABLE | MANUAL_BAND | (MANUAL_REACHES << 4))
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    cleared = slip(dut)
    await RisingEdge(dut.clk_ref)
    record(f"manual_slip_at_write_{label}", slipped)
    dut._log.info("%s: band %d written with %d cycles slipped, slip %d after the write", label, MANUAL_REACHES,
                  slipped, cleared)
    assert cleared == 0, f"{label}: slip {cleared} after the band was written"
    relocked = await wait_for(analog, lambda: analog.outputs["lock"] or sequencer_state(analog) == FAILED, LOCK_LIMIT)
    assert relocked is not None and analog.outputs["lock"], f"{label}: no lock in band {MANUAL_REACHES} after the slip"
    assert analog.outputs["band"] == MANUAL_REACHES

    # failed again, then the search
    await manual_fails(dut, analog, apb, f"{label}_from_band{MANUAL_REACHES}")
    band = await locks_after_write(dut, analog, apb, ENABLE, True, f"enable_cleared_{label}")
    bands = keepable_bands(TYPICAL, MANUAL_DIVIDE)
    assert band in bands, f"{label}: the search kept band {band}, expected {bands}"


async def held_off(dut, analog, apb, offset=None, pumps=True):
    analog.pin(None)
    analog.pumps = pumps
    analog.detector_sets = 0
    await reset_pulse(dut, analog)
    acquiring = await wait_for(analog, lambda: not analog.outputs["hold"], 400)
    assert acquiring is not None, "acquisition never started"
    analog.pin(offset)
    await analog.cycles(600)
    status = await apb.read(STATUS)
    dut._log.info("offset %s, pumps %s: %d detector sets, status 0x%02x", offset, pumps,
                  analog.detector_sets, status)
    assert not analog.lock_edges, f"lock asserted at cycle {analog.lock_edges[0][0]}"
    # a ring held off may rail, step its band, recalibrate or fail, but never locks
    assert state_of(status) != LOCKED and not status & LOCK


@cocotb.test()
async def test_held_off_never_locks(dut):
    """The ring pinned 1 % slow or 4 % fast, or the pumps off: no lock."""
    analog, apb, _ = await bring_up(dut, TYPICAL)
    await held_off(dut, analog, apb, -0.01)
    await held_off(dut, analog, apb, +0.04)
    await held_off(dut, analog, apb, pumps=False)


@cocotb.test()
async def test_loss_of_lock(dut):
    """After lock, a ring pinned off drops lock and sets the sticky bit, by phase or by count."""
    analog, apb, start = await bring_up(dut, TYPICAL)
    locked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert locked is not None
    record("lock_cycles_tt_n16", locked - start)
    await analog.cycles(50)

    # reacquire in place
    analog.pin(-0.04)
    lost = await wait_for(analog, lambda: not analog.outputs["lock"], 100)
    assert lost is not None, "lock held with the ring 4 % slow"
    dut._log.info("lock dropped %d cycles after the ring was pinned 4 %% slow", lost - locked - 50)
    status = await apb.read(STATUS)
    assert status & LOSS and dut.irq.value == 1 and state_of(status) == ACQUIRE
    assert not analog.outputs["kick"]
    assert dut.ring_on.value == 1 and status & RING_ON, "ring_on fell at a loss of lock without a restart"
    assert await apb.write(STATUS, 0) == 0
    assert await apb.read(STATUS) & LOSS
    await apb.write(STATUS, LOSS)
    assert not await apb.read(STATUS) & LOSS
    analog.pin(None)
    relocked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert relocked is not None, "no lock again after the ring was released"

    # recalibrate on loss
    await apb.write(CTRL, ENABLE | RECAL_ON_LOSS)
    await analog.cycles(50)
    analog.pin(+0.04)
    lost = await wait_for(analog, lambda: not analog.outputs["lock"], 100)
    assert lost is not None, "lock held with the ring 4 % fast"
    kicked = await wait_for(analog, lambda: analog.outputs["kick"], 10)
    assert kicked is not None, "no kick after a loss with recalibration on"
    assert dut.ring_on.value == 0 and dut.ring_stop.value == 1, "ring_on or ring_stop wrong in the kick"
    analog.pin(None)
    relocked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert relocked is not None, "no lock after recalibration"
    assert dut.ring_on.value == 1, "ring_on low after the lock that followed the recalibration"
    assert await apb.read(STATUS) & LOSS

    # counts alone, with the detector cell stuck clear: 18 edges a window
    await analog.cycles(50)
    analog.detector = False
    analog.pin(+0.13)
    lost = await wait_for(analog, lambda: not analog.outputs["lock"], 40)
    assert lost is not None, "lock held with the ring 13 % fast and no phase error"


@cocotb.test()
async def test_divide_write_restarts(dut):
    """N written during the search and after lock restarts the whole sequence."""
    analog, apb, start = await bring_up(dut, TYPICAL)
    searching = await wait_for(analog, lambda: sequencer_state(analog) == SEARCH, 200)
    assert searching is not None
    await analog.cycles(60)
    assert state_of(await apb.read(STATUS)) == SEARCH
    misses = []
    for divide in (12, 8):
        assert await apb.write(DIVIDE, divide) == 0
        written = analog.cycle
        kicked = await wait_for(analog, lambda: analog.outputs["kick"], 4)
        assert kicked is not None, f"no kick within 4 cycles of writing N = {divide}"
        assert not analog.outputs["lock"]
        misses += await lock_after(analog, apb, written, divide, f"tt_n{divide}_written")
    assert not await apb.read(STATUS) & LOSS, "an N write set the loss-of-lock bit"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_reset_with_unknown_inputs(dut):
    """Every input X before and during reset, then no output X or Z after it."""
    record("unknown_outputs", -1)
    inputs = {"clk_ref": 1, "rst_n": 1, "fdiv": 1, "phase_error": 1, "psel": 1, "penable": 1,
              "pwrite": 1, "paddr": 8, "pwdata": 32}
    for name, width in inputs.items():
        getattr(dut, name).value = Logic("X") if width == 1 else LogicArray("X" * width)
    await Timer(40, unit="ns")
    dut.rst_n.value = 0
    await Timer(40, unit="ns")

    analog = Analog(dut, TYPICAL)
    analog.unknown_inputs = True
    analog.start()
    await analog.cycles(4)
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    analog.unknown_inputs = False
    await analog.cycles(1)
    dut.rst_n.value = 1

    release = analog.cycle
    unknown = set()
    changes = {}
    last = {}
    for _ in range(500):
        await RisingEdge(dut.clk_ref)
        for name in OUTPUTS:
            value = str(getattr(dut, name).value)
            unknown |= {f"{name}[{len(value) - 1 - i}]" for i, bit in enumerate(value) if bit not in "01"}
            if name in ("kick", "hold", "lock", "lockdet_clear") and value != last.get(name, value):
                changes.setdefault(name, []).append(analog.cycle - release)
            last[name] = value
    record("unknown_outputs", len(unknown))
    assert not unknown, f"unknown after reset: {sorted(unknown)}"

    dut._log.info("after reset release: kick at %s, hold at %s, lock at %s", changes.get("kick"),
                  changes.get("hold"), changes.get("lock"))
    kick_on, kick_off = changes["kick"]
    assert kick_off - kick_on == parameter("pll_sequencer", "KICK_CYCLES")
    record("hold_release_cycles", changes["hold"][0])
    assert changes["hold"] == [hold_release_cycles()], f"hold released at {changes['hold']}, the model says {hold_release_cycles()}"
    assert changes["lock"][0] - changes["hold"][0] >= 32
    assert changes["lockdet_clear"][0] >= changes["hold"][0], f"lockdet_clear moved at {changes['lockdet_clear'][0]}"


@cocotb.test()
async def test_registers(dut):
    """Reset values, read and write, W1C of the sticky bits, illegal N refused."""
    analog, apb, start = await bring_up(dut, TYPICAL)
    await registers_ready(analog)

    # reset values
    assert await apb.read(CTRL) == ENABLE
    assert await apb.read(STATUS) & (REF_LOSS | BAND_STEP | LOSS | CAL_FAIL | DIVIDE_ERROR) == 0
    assert await apb.read(DIVIDE) == 16 | (7 << 8)
    for divide in range(8, 17, 2):
        for band in range(8):
            assert await apb.read(table_address(divide, band)) == trim_code(divide, band)
    assert await apb.read(CTRL + 1) == 0, "unaligned read"

    # manual band and trim
    await apb.write(CTRL, ENABLE | MANUAL_BAND | MANUAL_TRIM | (5 << 4) | (21 << 8))
    assert await apb.read(CTRL) == ENABLE | MANUAL_BAND | MANUAL_TRIM | (5 << 4) | (21 << 8)
    await analog.cycles(2)
    assert analog.outputs["band"] == 5 and analog.outputs["trim"] == 21
    await apb.write(CTRL, ENABLE)

    # trim table entry
    await apb.write(table_address(12, 3), 0x3F)
    assert await apb.read(table_address(12, 3)) == 0x1F
    await apb.write(table_address(12, 3), trim_code(12, 3))

    # illegal N
    locked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert locked is not None
    for value in (9, 7, 18, 6, 0, 15, 16 | (1 << 8), 0xFFFFFFF0):
        assert await apb.write(DIVIDE, value) == 1, f"N = {value:#x} accepted"
        assert await apb.read(DIVIDE) == 16 | (7 << 8)
    status = await apb.read(STATUS)
    assert status & DIVIDE_ERROR and status & LOCK and state_of(status) == LOCKED
    assert not analog.outputs["kick"] and dut.irq.value == 1

    # same N again does not restart
    assert await apb.write(DIVIDE, 16) == 0
    await analog.cycles(4)
    assert state_of(await apb.read(STATUS)) == LOCKED

    # W1C
    await apb.write(STATUS, LOSS)
    assert await apb.read(STATUS) & (LOSS | DIVIDE_ERROR) == DIVIDE_ERROR
    await apb.write(STATUS, DIVIDE_ERROR)
    assert not await apb.read(STATUS) & DIVIDE_ERROR
    await analog.cycles(1)
    assert dut.irq.value == 0

    # enable, into power-down
    await apb.write(CTRL, 0)
    await analog.cycles(4)
    status = await apb.read(STATUS)
    assert state_of(status) == 0 and status & POWERED_DOWN, f"status {status:#x}"
    assert not analog.outputs["hold"] and not analog.outputs["lock"] and analog.outputs["band"] == 7
    await apb.write(CTRL, ENABLE)
    assert await wait_for(analog, lambda: analog.outputs["kick"], 4) is not None


@cocotb.test()
async def test_recalibrate_bit(dut):
    """CTRL's recalibrate bit restarts from the kick once, reads back as zero, and the loop locks again."""
    analog, apb, start = await bring_up(dut, TYPICAL)
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None
    await analog.cycles(20)
    await apb.write(CTRL, ENABLE | RECALIBRATE)
    written = analog.cycle
    assert await wait_for(analog, lambda: analog.outputs["kick"], 4) is not None, "no kick after the write"
    assert await apb.read(CTRL) == ENABLE
    while analog.outputs["kick"]:
        await analog.cycles(1)
    relocked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert relocked is not None, "no lock after the recalibration"
    assert sequencer_state(analog) == LOCKED and not analog.outputs["kick"]
    dut._log.info("locked again %d cycles after the recalibrate write", relocked - written)
    assert not await apb.read(STATUS) & LOSS, "a recalibration set the loss-of-lock bit"


async def drift(dut, process, warming, divide):
    """Calibrate at one end of the temperature range, move the ring to the other over 100 us and watch lock."""
    cold, hot = DRIFT_ENDS[process]
    first, last = (cold, hot) if warming else (hot, cold)
    label = f"{process}_{'warming' if warming else 'cooling'}_n{divide}"
    analog, apb, start = await bring_up(dut, first)
    if divide != 16:
        assert await apb.write(DIVIDE, divide) == 0
        start = analog.cycle
    locked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert locked is not None, f"{label}: no lock before the drift"
    misses = []
    bands = keepable_bands(first, divide)
    if analog.outputs["band"] not in bands:
        count = (await apb.read(CAL) >> 16) & 255
        misses.append(f"{label}: calibrated in band {analog.outputs['band']} at count {count}, expected {bands}")
    analog.ring = Drift(label, first, last, analog.now, DRIFT_PS)
    changes = len(analog.band_changes)

    unlocked = 0
    last_loss = None
    for _ in range(DRIFT_PS // REFERENCE_PS + AFTER_DRIFT_CYCLES):
        await RisingEdge(dut.clk_ref)
        if not analog.outputs["lock"]:
            unlocked += 1
            last_loss = analog.cycle
    bands = [value for _, value in analog.band_changes[changes - 1:]]
    status = await apb.read(STATUS)
    record(f"unlocked_cycles_{label}", unlocked)
    record(f"band_steps_{label}", len(bands) - 1)
    dut._log.info("%s: %d cycles without lock, bands %s, status 0x%03x, locked at the end %s", label, unlocked,
                  bands, status, bool(analog.outputs["lock"]))
    assert status & LOCK, f"{label}: no lock at the end ({unlocked} cycles without it, bands {bands})"
    assert bool(status & BAND_STEP) == (len(bands) > 1), f"{label}: step bit {status & BAND_STEP:#x}, bands {bands}"
    await apb.write(STATUS, BAND_STEP)
    assert not await apb.read(STATUS) & BAND_STEP
    assert not misses, "; ".join(misses)
    if last_loss is not None:
        assert analog.cycle - last_loss > STAY_LOCKED, f"{label}: lock lost again {analog.cycle - last_loss} cycles before the end"


@cocotb.test()
@cocotb.parametrize(process=("tt", "ss"), warming=(True, False), divide=DIVIDES)
async def test_drift(dut, process, warming, divide):
    """Drift from -40 C to 105 C or back over 100 us after calibration: lock held, or regained."""
    await drift(dut, process, warming, divide)


@cocotb.test()
async def test_reference_loss(dut):
    """The reference stopped for 4 us while locked: lock drops, hold goes on, the bit is set and lock returns.

    Band and trim stay as they were locked, so the ring waits at its own band's hold level.
    """
    analog, apb, start = await bring_up(dut, TYPICAL)
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None
    await analog.cycles(50)
    assert await apb.read(STATUS) & (LOCK | REF_LOSS) == LOCK
    band, trim = int(dut.band.value), int(dut.trim.value)

    # stop after the next edge
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ps")
    log = Changes(dut, ("band", "trim"))
    analog.stop_reference(STOPPED_PS)
    stopped = analog.origin + analog.last_reference_ps
    await First(FallingEdge(dut.lock), Timer(STOPPED_PS, unit="ps"))
    dropped = get_sim_time(unit="ps")
    assert not int(dut.lock.value), "lock held with the reference stopped"
    drop_ns = (dropped - stopped) / 1000
    record("ref_loss_lock_drop_ns", round(drop_ns))
    dut._log.info("lock dropped %.0f ns after the last reference edge", drop_ns)
    await Timer(10_000, unit="ps")
    assert int(dut.hold.value) == 1 and int(dut.pfd_rst.value) == 1 and int(dut.lock.value) == 0
    assert int(dut.kick.value) == 0

    # just before the reference returns: the ring in its locked band at the hold level
    await Timer(stopped + STOPPED_PS - 1_000 - get_sim_time(unit="ps"), unit="ps")
    log.stop()
    running = analog.divide * 1e12 / analog.period
    held = analog.ring.held(band)
    record("ref_loss_ring_mhz", round(running / 1e6, 1))
    record("ref_loss_held_mhz", round(held / 1e6, 1))
    dut._log.info("reference stopped: band %d trim %d, ring %.1f MHz against band %d's %.1f MHz at the hold level "
                  "(band 0's is %.1f MHz)", int(dut.band.value), int(dut.trim.value), running / 1e6, band,
                  held / 1e6, analog.ring.held(0) / 1e6)
    assert not log.changes, f"band or trim moved with the reference stopped: {log.changes}"
    assert (int(dut.band.value), int(dut.trim.value)) == (band, trim)
    assert abs(running / held - 1) < 1e-9, f"the ring ran at {running / 1e6:.1f} MHz, band {band} holds {held / 1e6:.1f} MHz"

    # the reference returns
    await Timer(stopped + STOPPED_PS + REFERENCE_PS - get_sim_time(unit="ps"), unit="ps")
    back = analog.cycle
    assert await wait_for(analog, lambda: analog.outputs["kick"], 30) is not None, "no kick once the reference was back"
    relocked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert relocked is not None, "no lock after the reference came back"
    record("ref_loss_relock_cycles", relocked - back)
    dut._log.info("locked again %d cycles (%.2f us) after the reference came back", relocked - back,
                  (relocked - back) / 50)
    status = await apb.read(STATUS)
    assert status & REF_LOSS and dut.irq.value == 1, f"status {status:#x}"
    await apb.write(STATUS, REF_LOSS)
    assert not await apb.read(STATUS) & REF_LOSS
    await analog.cycles(1)
    assert dut.irq.value == 0


@cocotb.test()
async def test_reference_loss_slowing_ring(dut):
    """ss_cold, N = 16: with the reference stopped the held DN slows the ring, the pumps park and the loss still sets."""
    detector = parameters("pll_ref_loss")
    park_edges, loss_edges = detector["PARK_EDGES"], detector["LOSS_EDGES"]
    analog, apb, start = await bring_up(dut, SS_COLD)
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None
    await analog.cycles(50)
    locked_hz = analog.frequency()

    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ps")
    analog.stop_reference(STOPPED_PS)
    stopped = analog.origin + analog.last_reference_ps
    first_edge = analog.fdiv_edges

    # The sync flops take three edges to see the last count, so the park comes on edge 19.
    await First(RisingEdge(dut.ref_loss.park), Timer(STOPPED_PS, unit="ps"))
    assert int(dut.ref_loss.park.value) == 1, "the pumps were never parked"
    parked = analog.fdiv_edges - first_edge
    park_ns = (get_sim_time(unit="ps") - stopped) / 1000
    park_hz = analog.frequency()
    await RisingEdge(dut.fdiv)
    await Timer(1, unit="ps")
    assert int(dut.pfd_rst.value) == 1 and not analog.held_down, "the park did not reach the PFD"
    away_hz = analog.frequency()

    await First(RisingEdge(dut.ref_lost), Timer(STOPPED_PS, unit="ps"))
    assert int(dut.ref_lost.value) == 1, "the reference loss never set"
    lost = analog.fdiv_edges - first_edge
    lost_ns = (get_sim_time(unit="ps") - stopped) / 1000
    lost_hz = analog.frequency()
    await Timer(10_000, unit="ps")
    assert int(dut.lock.value) == 0 and int(dut.hold.value) == 1

    for name, value in (("park_edges", parked), ("park_ns", round(park_ns)), ("park_mhz", round(park_hz / 1e6)),
                        ("away_mhz", round(away_hz / 1e6)), ("lost_edges", lost), ("lost_ns", round(lost_ns))):
        record(f"ref_loss_ss_cold_{name}", value)
    dut._log.info("ring %.0f MHz locked, %.0f MHz at the park on fdiv edge %d (%.0f ns), %.0f MHz parked, "
                  "loss on edge %d (%.0f ns)", locked_hz / 1e6, park_hz / 1e6, parked, park_ns, away_hz / 1e6,
                  lost, lost_ns)
    assert park_edges <= parked <= park_edges + 3, f"parked on fdiv edge {parked}"
    assert loss_edges <= lost <= loss_edges + 3, f"loss set on fdiv edge {lost}"
    assert abs(lost_hz / away_hz - 1) < 1e-9, "the parked ring still slowed"

    # the reference returns, the park lets go and the loop locks again
    await Timer(stopped + STOPPED_PS + REFERENCE_PS - get_sim_time(unit="ps"), unit="ps")
    back = analog.cycle
    relocked = await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT)
    assert int(dut.ref_loss.park.value) == 0, "the park held after the reference came back"
    assert relocked is not None, "no lock after the reference came back"
    record("ref_loss_ss_cold_relock_cycles", relocked - back)


class Changes:
    """Every change of some signals: (time in ps, name, new value, clk_ref's level then)."""

    def __init__(self, dut, names):
        self.dut = dut
        self.changes = []
        self.tasks = [cocotb.start_soon(self.watch(name)) for name in names]

    def signal(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        return handle

    async def watch(self, name):
        signal = self.signal(name)
        while True:
            await ValueChange(signal)
            self.changes.append((get_sim_time(unit="ps"), name, str(signal.value), str(self.dut.clk_ref.value)))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def of(self, name, value=None, after=-1, before=float("inf")):
        return [time for time, which, new, _ in self.changes
                if which == name and (value is None or new == value) and after < time < before]

    def first(self, name, value, after=-1):
        times = self.of(name, value, after)
        return times[0] if times else None


def ring_off_order(log, label):
    """ring_on's fall and pd's rise, checked against the power-down control's delay; returns the gap in cycles."""
    ring_off, pd_on = log.first("ring_on", "0"), log.first("pd", "1")
    assert pd_on is not None, f"{label}: pd never rose"
    assert ring_off is not None, f"{label}: ring_on never fell"
    gap = (pd_on - ring_off) / REFERENCE_PS
    gap = int(gap) if gap == int(gap) else gap
    assert gap >= 2, f"{label}: pd rose {gap} cycles after ring_on fell"
    assert gap == ring_off_cycles(), f"{label}: pd rose {gap} cycles after ring_on fell, the model says {ring_off_cycles()}"
    return gap


def quiet(log, start, end, allowed=()):
    """Names that changed between start and end (ps), other than those allowed."""
    return sorted({name for time, name, _, _ in log.changes if start < time < end and name not in allowed})


async def wake(dut, analog, apb, divide, label):
    """Write enable = 1 in power-down; check the wake against the model and return the cycles to lock."""
    await apb.write(CTRL, ENABLE)
    woke = analog.cycle
    hold_release = None
    locked = None
    kick_seen = False
    while analog.cycle - woke < WAKE_LOCK_LIMIT + 100 and locked is None:
        await RisingEdge(dut.clk_ref)
        cycles = analog.cycle - woke
        if int(dut.kick.value):
            kick_seen = True
            assert not int(dut.pd.value), f"{label}: kick with pd high"
        if kick_seen and hold_release is None and not int(dut.hold.value):
            hold_release = cycles
        if int(dut.lock.value):
            locked = cycles
    assert kick_seen, f"{label}: no kick after the wake"
    assert locked is not None, f"{label}: no lock within {WAKE_LOCK_LIMIT + 100} cycles of the wake"
    record(f"wake_hold_release_cycles_{label}", hold_release)
    record(f"wake_lock_cycles_{label}", locked)
    dut._log.info("%s: hold released %d cycles and lock %d cycles (%.2f us) after the wake", label, hold_release,
                  locked, locked / 50)
    assert hold_release == wake_hold_release_cycles(), \
        f"{label}: hold released {hold_release} cycles after the wake, the model says {wake_hold_release_cycles()}"
    assert locked <= WAKE_LOCK_LIMIT, f"{label}: lock {locked} cycles after the wake, over the 8 us row"
    assert analog.outputs["load"] == divide // 2 - 1
    return locked


@cocotb.test()
@cocotb.parametrize(divide=DIVIDES)
async def test_power_down_and_wake(dut, divide):
    """Locked at N = divide, powered down for 2 us with nothing moving, then woken: lock within 8 us.

    The ss_cold ring, whose lock from reset is the bench's slowest.
    """
    label = f"ss_cold_n{divide}"
    analog, apb, start = await bring_up(dut, SS_COLD)
    if divide != 16:
        assert await apb.write(DIVIDE, divide) == 0
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None, f"{label}: no first lock"
    await analog.cycles(20)
    assert int(dut.ring_on.value) == 1 and int(dut.ring_stop.value) == 0

    log = Changes(dut, MACRO_LINES + GATED + ("fdiv",))
    await apb.write(CTRL, 0)
    assert await wait_for(analog, lambda: int(dut.pd.value), 8) is not None, f"{label}: no pd"
    record(f"ring_off_to_pd_cycles_{label}", ring_off_order(log, label))
    pd_on = log.first("pd", "1")

    # parked
    await analog.cycles(2)
    parked = {name: int(log.signal(name).value) for name in ("kick", "hold", "pfd_rst", "band", "lock", "ring_on",
                                                            "ring_stop")}
    assert parked == dict(kick=0, hold=0, pfd_rst=1, band=7, lock=0, ring_on=0, ring_stop=1), f"{label}: {parked}"
    status = await apb.read(STATUS)
    assert status & POWERED_DOWN and not status & (LOCK | RING_ON), f"{label}: status {status:#x}"

    # a recalibration written in power-down must not kick
    await apb.write(CTRL, RECALIBRATE)
    await analog.cycles(POWERED_DOWN_CYCLES)
    end = get_sim_time(unit="ps")
    moved = quiet(log, pd_on + REFERENCE_PS, end)
    log.stop()
    assert not moved, f"{label}: {', '.join(moved)} moved in power-down"

    await wake(dut, analog, apb, divide, label)
    assert int(dut.ring_on.value) == 1, f"{label}: ring_on low at lock after the wake"


async def bypass_orders(dut, bypass_first):
    label = "bypass_first" if bypass_first else "power_down_first"
    analog, apb, _ = await bring_up(dut, TYPICAL)
    assert await wait_for(analog, lambda: analog.outputs["lock"], LOCK_LIMIT) is not None
    await analog.cycles(20)
    log = Changes(dut, ("bypass", "ring_on", "pd", "ring_stop", "kick", "lock"))

    async def write(value, cycles=10):
        await apb.write(CTRL, value)
        await analog.cycles(cycles)
        return await apb.read(STATUS)

    if bypass_first:
        status = await write(ENABLE | BYPASS)
        assert int(dut.bypass.value) == 1 and int(dut.ring_on.value) == 0, f"{label}: bypass on, ring_on still high"
        assert status & BYPASS_ON and not status & RING_ON and status & LOCK, f"{label}: status {status:#x}"
        assert int(dut.ring_stop.value) == 0, f"{label}: ring_stop high with the ring running"
        status = await write(BYPASS)
        assert int(dut.pd.value) == 1 and status & POWERED_DOWN
        ring_off = log.first("ring_on", "0")
        assert log.first("pd", "1") - ring_off >= 2 * REFERENCE_PS
        status = await write(0)
    else:
        status = await write(0)
        assert int(dut.pd.value) == 1 and status & POWERED_DOWN
        record(f"ring_off_to_pd_cycles_{label}", ring_off_order(log, label))
        status = await write(BYPASS)
        assert int(dut.bypass.value) == 1 and status & BYPASS_ON, f"{label}: bypass did not rise in power-down"
        status = await write(0)
    assert int(dut.bypass.value) == 0 and not status & BYPASS_ON, f"{label}: bypass did not fall in power-down"
    assert int(dut.ring_stop.value) == 1, f"{label}: ring_stop low in power-down"
    woken = get_sim_time(unit="ps")

    locked = await wake(dut, analog, apb, 16, label)
    await analog.cycles(2)
    log.stop()
    status = await apb.read(STATUS)
    assert status & RING_ON and not status & BYPASS_ON, f"{label}: status {status:#x} after the wake"

    # bypass only while clk_ref is low, and exactly two changes of it
    bypass = [(time, level) for time, name, _, level in log.changes if name == "bypass"]
    assert len(bypass) == 2, f"{label}: bypass changed {len(bypass)} times"
    assert all(level == "0" for _, level in bypass), f"{label}: bypass changed with clk_ref high"

    # ring_stop from pd through the kick, then low; ring_on back with lock
    pd_on, pd_off = log.first("pd", "1"), log.first("pd", "0")
    kick_on, kick_off = log.first("kick", "1", woken), log.first("kick", "0", woken)
    assert pd_off == kick_on, f"{label}: pd fell at {pd_off} ps, the kick rose at {kick_on} ps"
    assert log.first("ring_stop", "1") == pd_on, f"{label}: ring_stop did not rise with pd"
    assert log.first("ring_stop", "0", pd_on) == kick_off, f"{label}: ring_stop fell before the kick ended"
    assert log.first("ring_on", "1", woken) == log.first("lock", "1", woken), f"{label}: ring_on did not rise with lock"
    dut._log.info("%s: lock and ring_on %d cycles after the wake", label, locked)


@cocotb.test()
async def test_bypass_then_power_down(dut):
    """Lock, bypass = 1, enable = 0, bypass = 0, enable = 1: back to lock and ring_on."""
    await bypass_orders(dut, True)


@cocotb.test()
async def test_power_down_then_bypass(dut):
    """Lock, enable = 0, bypass = 1, bypass = 0, enable = 1: back to lock and ring_on."""
    await bypass_orders(dut, False)
