"""Phase-domain stand-in for the PLL's analog part, run event by event around the logic."""

import heapq
import math
from dataclasses import dataclass

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from model.kept_band import WINDOW_SWINGS, corner_supplies, frequency_at, hold_swing, kept_bands, swing_at
from model.logic_sequence import parameter
from model.ring_tables import TABLES
from model.sweep_tables import table
from model.trim_table import CEFF_RELATIVE, MIDDLES_TT, TARGET_B, ideal_code

REFERENCE_PS = 20_000
REFERENCE_HZ = 50e6
DETECTOR_PS = 1_000
CLEAR_DELAY_PS = 200

# proportional advance per cycle at the reference setting
PROPORTIONAL = 0.33

# the clamp of a pump's correction
LOWEST_SWING = WINDOW_SWINGS[0]
HIGHEST_SWING = WINDOW_SWINGS[-1]

# With the reference stopped and DN held, the ring drops to HELD_DOWN_CUT of its frequency as soon
# as DN is on (proportional pump) and then by HELD_DOWN_RATIO each fdiv cycle (integral pump). Both
# are fitted to the transistor loop at ss_cold, N = 16, which gave fdiv edges 8, 16 and 24 at 314,
# 764 and 1377 ns after the stop and 163 MHz after 26 edges; these give 316, 758, 1376 ns and 165 MHz.
HELD_DOWN_CUT = 0.59
HELD_DOWN_RATIO = 0.959

SEARCH_COUNT_CYCLES = parameter("pll_band_search", "COUNT_CYCLES")


@dataclass(frozen=True)
class Ring:
    """Ring frequency against band and swing (VDD - vctrl), piecewise linear over the tuning table.

    rows holds (lo, mid, hi) in MHz for each band at the window's slow end, middle and fast end
    (swings of 0.7, 0.95 and 1.1 V), and the swing clamps at the window's ends.
    """

    name: str
    rows: tuple
    vdd: float

    @classmethod
    def scaled(cls, name, band1_hz, span, vdd=1.8):
        """A ring whose bands follow the trim table's capacitance ratios from band 1, reaching span either way."""
        middles = [band1_hz / ratio / 1e6 for ratio in CEFF_RELATIVE]
        return cls.from_tuning(name, [(middle * (1 - span), middle, middle * (1 + span)) for middle in middles], vdd)

    @classmethod
    def from_tuning(cls, name, rows, vdd):
        """A ring from the ring bench's tuning table, one (lo, mid, hi) row in MHz for each band."""
        if len(rows) != 8 or any(len(row) != 3 or not 0 < row[0] < row[1] < row[2] for row in rows):
            raise ValueError(f"{name}: the tuning table needs eight rising rows of lo, mid and hi")
        if not 0 < vdd:
            raise ValueError(f"{name}: no supply")
        return cls(name, tuple(tuple(float(value) for value in row) for row in rows), float(vdd))

    def rows_at(self, time_ps):
        return self.rows

    def frequency(self, band, swing, time_ps=0):
        swing = min(HIGHEST_SWING, max(LOWEST_SWING, swing))
        return frequency_at(self.rows_at(time_ps)[band], swing)

    def swing_for(self, band, frequency, time_ps=0):
        """The swing at which the band runs at frequency, clamped to the window."""
        return swing_at(self.rows_at(time_ps)[band], frequency)

    def held(self, band, time_ps=0):
        """The band's frequency in Hz with vctrl on the hold tap."""
        return self.frequency(band, hold_swing(self.vdd), time_ps)

    def count(self, band, divide, cycles=32):
        """fdiv edges in `cycles` reference cycles with vctrl held."""
        return cycles * self.held(band) / (divide * REFERENCE_HZ)


@dataclass(frozen=True)
class Drift:
    """A ring that moves linearly from one tuning table to another over duration_ps from start_ps."""

    name: str
    start: Ring
    end: Ring
    start_ps: float
    duration_ps: float

    def __post_init__(self):
        if self.start.vdd != self.end.vdd:
            raise ValueError(f"{self.name}: the two tables are at different supplies")
        if not self.duration_ps > 0:
            raise ValueError(f"{self.name}: the drift needs a duration")

    @property
    def vdd(self):
        return self.start.vdd

    def fraction(self, time_ps):
        return min(1.0, max(0.0, (time_ps - self.start_ps) / self.duration_ps))

    def rows_at(self, time_ps):
        x = self.fraction(time_ps)
        return tuple(tuple(a + (b - a) * x for a, b in zip(first, last))
                     for first, last in zip(self.start.rows, self.end.rows))

    frequency = Ring.frequency
    swing_for = Ring.swing_for
    held = Ring.held
    count = Ring.count


# stand-in rings from the ring bench's tuning tables on the extracted ring (model/ring_tables.py)
SUPPLIES = corner_supplies()
TYPICAL = Ring.from_tuning("tt", TABLES["tt"], SUPPLIES["tt"])
SLOW = Ring.from_tuning("ss", TABLES["ss"], SUPPLIES["ss"])
FAST = Ring.from_tuning("ff", TABLES["ff"], SUPPLIES["ff"])
SS_COLD = Ring.from_tuning("ss_cold", TABLES["ss_cold"], SUPPLIES["ss_cold"])
FF_HOT = Ring.from_tuning("ff_hot", TABLES["ff_hot"], SUPPLIES["ff_hot"])


def sweep_ring(name, process, temp_c, vdd):
    """A stand-in ring from the sweeps' tuning table at one process, temperature and supply."""
    rows, vdd = table(process, temp_c, vdd)
    return Ring.from_tuning(name, rows, vdd)


def keepable_bands(ring, divide):
    """Every band that the search can keep on this ring at N = divide, fastest first."""
    return sorted(kept_bands([ring.held(band) for band in range(8)], divide * REFERENCE_HZ))


def integral_gain(trim, divide, band):
    """Per-cycle integral gain b: TARGET_B at the trim table's own code, in proportion to the code."""
    return TARGET_B * trim / ideal_code(divide, MIDDLES_TT[band])


def known(value):
    return all(bit in "01" for bit in str(value))


class Analog:
    """Ring, divider, PFD, pumps and lock detector cell around the logic.

    The bench owns clk_ref, fdiv and phase_error. Each PFD pulse of signed width e (fdiv late is
    positive) advances the next fdiv edge by PROPORTIONAL * e and shortens the fdiv period by
    b * e, and the ring's swing follows, clamped to the window. The PFD reads pfd_rst as it is at
    each edge, so a reference edge that comes with the release is lost. The detector cell sets
    phase_error once a pulse has lasted DETECTOR_PS and clears on every edge of lockdet_clear
    unless a long pulse is still on. While the reference is stopped a DN held by the PFD slows the
    ring at once and then each fdiv cycle, until the PFD is reset, and the ring follows band and hold
    as the logic drives them. While pd is high the ring and the divider stop with fdiv low, and only
    the kick starts them again.
    """

    def __init__(self, dut, ring):
        self.dut = dut
        self.ring = ring
        self.alive = True
        self.pumps = True
        self.pinned = None
        self.detector = True
        self.unknown_inputs = False
        self.now = 0
        self.cycle = 0
        self.events = []
        self.sequence = 0
        self.pulse_id = 0
        self.detector_sets = 0
        self.stopped_until = -1
        self.last_reference_ps = 0
        self.parks = []
        self.reset_state()

    def reset_state(self):
        self.running = False
        self.swing = hold_swing(self.ring.vdd)
        self.held_down = False
        self.slowdown = 1.0
        self.period = None
        self.fdiv = 0
        self.fdiv_edges = 0
        self.next_toggle = math.inf
        self.up = self.down = False
        self.pulse_start = 0
        self.first_edge = "ref"
        self.lock_edges = []
        self.band_changes = []
        self.errors = []
        self.phase_error = 0
        self.clear_seen = None
        self.pfd_reset = 1
        self.released = None
        self.pfd_starts = []
        self.pfd_releases = []
        self.outputs = dict(kick=0, hold=1, pfd_rst=1, band=0, trim=0, load=7, lock=0, pd=0, bypass=0, ring_on=0,
                            ring_stop=0)

    # control
    def start(self):
        self.origin = get_sim_time(unit="ps")
        self.push(self.now + REFERENCE_PS, "ref_rise")
        self.task = cocotb.start_soon(self.run())
        self.watch = cocotb.start_soon(self.watch_pfd_reset())
        self.watch_parks = cocotb.start_soon(self.watch_park())

    async def watch_pfd_reset(self):
        """Every release of pfd_rst, as the time since the last reference edge."""
        while True:
            await FallingEdge(self.dut.pfd_rst)
            self.pfd_releases.append(get_sim_time(unit="ps") - self.origin - self.last_reference_ps)

    async def watch_park(self):
        """Every rise of the park flop, with whether the reference was running then."""
        while True:
            await RisingEdge(self.dut.ref_loss.park)
            self.parks.append((get_sim_time(unit="ps") - self.origin, self.now >= self.stopped_until))

    def pin(self, offset):
        """Hold the ring at N * fref * (1 + offset) whatever the pumps do; None releases it."""
        self.pinned = offset
        if not self.running:
            return
        if offset is None:
            frequency = self.divide * 1e12 / self.period
            self.swing = self.ring.swing_for(self.outputs["band"], frequency, self.now)
            self.slowdown = 1.0
        self.update_period()

    def stop_reference(self, duration_ps):
        """No reference edges for duration_ps from the next one on."""
        self.stopped_until = self.now + duration_ps

    @property
    def divide(self):
        return 2 * (self.outputs["load"] + 1)

    def frequency(self):
        cut = HELD_DOWN_CUT if self.held_down else 1.0
        return self.ring.frequency(self.outputs["band"], self.swing, self.now) * self.slowdown * cut

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    # event queue
    def push(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, data))

    async def run(self):
        while True:
            time = min(self.events[0][0], self.next_toggle)
            if time > self.now:
                await Timer(time - self.now, unit="ps")
                self.now = time
            if self.next_toggle <= self.now:
                self.toggle()
                continue
            _, _, kind, data = heapq.heappop(self.events)
            getattr(self, kind)(data)

    # reference
    def ref_rise(self, _):
        self.push(self.now + REFERENCE_PS, "ref_rise")
        if self.now < self.stopped_until:
            self.read_pfd_reset()
            return
        self.read_outputs()
        self.dut.clk_ref.value = 1
        self.cycle += 1
        self.last_reference_ps = self.now
        self.push(self.now + CLEAR_DELAY_PS, "clear_check")
        self.push(self.now + REFERENCE_PS // 2, "ref_fall")
        if self.pfd_reset:
            self.up = self.down = False
        elif not self.up:
            self.up = True
            self.edge_arrived("ref")

    def ref_fall(self, _):
        self.dut.clk_ref.value = 0
        self.push(self.now + CLEAR_DELAY_PS, "clear_check")

    def read_pfd_reset(self):
        """pfd_rst as the PFD sees it now; a release is noted with the edge that first follows it."""
        value = self.dut.pfd_rst.value
        if not known(value):
            return
        value = int(value)
        if self.pfd_reset and not value:
            self.released = self.cycle
        self.pfd_reset = value
        if value:
            self.up = self.down = False
            self.release_down()

    def read_outputs(self):
        self.read_pfd_reset()
        for name in self.outputs:
            value = getattr(self.dut, name).value
            if known(value):
                self.outputs[name] = int(value)
        last = self.lock_edges[-1][1] if self.lock_edges else 0
        if self.outputs["lock"] != last:
            self.lock_edges.append((self.cycle, self.outputs["lock"]))
        if not self.band_changes or self.band_changes[-1][1] != self.outputs["band"]:
            self.band_changes.append((self.cycle, self.outputs["band"]))
        if self.powered_down():
            self.stop_ring()
        if self.outputs["kick"] and not self.running and self.alive:
            self.running = True
            self.next_toggle = self.now + REFERENCE_PS // 4
        if self.outputs["hold"]:
            self.swing = hold_swing(self.ring.vdd)
            self.slowdown = 1.0
        if self.running:
            self.update_period()
        self.drive_inputs()

    def update_period(self):
        if self.pinned is not None:
            self.period = 1e12 / (REFERENCE_HZ * (1 + self.pinned))
        else:
            self.period = self.divide * 1e12 / self.frequency()

    def drive_inputs(self):
        if self.unknown_inputs:
            self.dut.fdiv.value = Logic("X")
            self.dut.phase_error.value = Logic("X")
        else:
            self.dut.fdiv.value = self.fdiv
            self.dut.phase_error.value = self.phase_error

    def powered_down(self):
        value = self.dut.pd.value
        return known(value) and int(value) == 1

    def stop_ring(self):
        self.running = False
        self.next_toggle = math.inf
        self.fdiv = 0
        if not self.unknown_inputs:
            self.dut.fdiv.value = 0

    # divider output
    def toggle(self):
        if self.powered_down():
            self.stop_ring()
            return
        self.fdiv ^= 1
        self.fdiv_edges += self.fdiv
        if not self.unknown_inputs:
            self.dut.fdiv.value = self.fdiv
        if self.now < self.stopped_until:
            self.without_reference()
        self.next_toggle = self.now + round(self.period / 2)
        if not self.fdiv:
            return
        self.read_pfd_reset()
        if self.pfd_reset:
            return
        pulling = self.now < self.stopped_until and self.pumps and self.pinned is None
        if not self.down:
            self.down = True
            self.edge_arrived("fdiv")
            if pulling and self.down:
                self.held_down = True
                self.update_period()
        elif pulling:
            self.slowdown *= HELD_DOWN_RATIO
            self.update_period()

    def release_down(self):
        """The PFD's reset ends a held DN's proportional cut; the integral pump's part stays on C1."""
        if self.held_down:
            self.held_down = False
            if self.running:
                self.update_period()

    def without_reference(self):
        """With no reference edges the logic's band and hold reach the ring only through the lines themselves."""
        band, hold = self.dut.band.value, self.dut.hold.value
        if known(band):
            self.outputs["band"] = int(band)
        if known(hold) and int(hold):
            self.swing = hold_swing(self.ring.vdd)
            self.slowdown = 1.0
        self.update_period()

    # PFD and pumps
    def edge_arrived(self, kind):
        if self.released is not None:
            self.pfd_starts.append((self.released, self.cycle, kind, self.now - self.last_reference_ps))
            self.released = None
        if self.up and self.down:
            width = self.now - self.pulse_start
            error = width if self.first_edge == "ref" else -width
            self.up = self.down = False
            self.pulse_id += 1
            self.errors.append(error)
            self.correct(error)
        else:
            self.first_edge = "ref" if self.up else "fdiv"
            self.pulse_start = self.now
            self.pulse_id += 1
            self.push(self.now + DETECTOR_PS, "pulse_check", self.pulse_id)

    def correct(self, error):
        """Pump action of one completed pulse; error > 0 when fdiv came late."""
        if not self.pumps or self.pinned is not None:
            return
        gain = integral_gain(self.outputs["trim"], self.divide, self.outputs["band"])
        period = max(self.period - gain * error, 0.5 * self.period)
        frequency = self.divide * 1e12 / period
        self.swing = self.ring.swing_for(self.outputs["band"], frequency, self.now)
        self.slowdown = 1.0
        self.update_period()
        advance = max(-self.period / 4, min(self.period / 4, PROPORTIONAL * error))
        self.next_toggle = max(self.now + 1, round(self.next_toggle - advance))

    # lock detector cell
    def pulse_on(self):
        return (self.up or self.down) and self.now - self.pulse_start >= DETECTOR_PS

    def pulse_check(self, pulse):
        if self.detector and pulse == self.pulse_id and (self.up or self.down):
            self.phase_error = 1
            self.detector_sets += 1
            self.drive_inputs()

    def clear_check(self, _):
        value = self.dut.lockdet_clear.value
        if not known(value):
            return
        value = int(value)
        if self.clear_seen is not None and value != self.clear_seen and not self.pulse_on():
            self.phase_error = 0
            self.drive_inputs()
        self.clear_seen = value
