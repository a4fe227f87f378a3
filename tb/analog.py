"""Phase-domain stand-in for the PLL's analog part, run event by event around the logic."""

import heapq
import math
from dataclasses import dataclass

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import Logic

from model.ring_tables import TABLES
from model.trim_table import CEFF_RELATIVE, CODE_N16_BAND1, TARGET_B

REFERENCE_PS = 20_000
REFERENCE_HZ = 50e6
DETECTOR_PS = 1_000
CLEAR_DELAY_PS = 200

# sampled loop at the reference setting: proportional advance and integral gain per cycle
PROPORTIONAL = 0.33
INTEGRAL = TARGET_B


@dataclass(frozen=True)
class Ring:
    """Ring frequency against band and the normalised control u (-1 to 1 across the window)."""

    name: str
    middles: tuple
    span: float

    @classmethod
    def scaled(cls, name, band1_hz, span):
        """A ring whose bands follow the trim table's capacitance ratios from band 1."""
        return cls(name, tuple(band1_hz / ratio for ratio in CEFF_RELATIVE), span)

    @classmethod
    def from_tuning(cls, name, rows):
        """A ring from the ring bench's tuning table, one (lo, mid, hi) row in MHz for each band.

        The span is the least reach of any band over the window about its middle, so the stand-in
        never reaches further than the ring.
        """
        if len(rows) != 8 or any(len(row) != 3 or not 0 < row[0] < row[1] < row[2] for row in rows):
            raise ValueError(f"{name}: the tuning table needs eight rising rows of lo, mid and hi")
        span = min(min(middle - low, high - middle) / middle for low, middle, high in rows)
        return cls(name, tuple(middle * 1e6 for _, middle, _ in rows), span)

    def middle(self, band):
        return self.middles[band]

    def frequency(self, band, control):
        return self.middle(band) * (1 + self.span * control)

    def count(self, band, divide, cycles=32):
        """fdiv edges in `cycles` reference cycles with vctrl held mid-window."""
        return cycles * self.middle(band) / (divide * REFERENCE_HZ)


# stand-in rings from the ring bench's tuning tables on the extracted ring (model/ring_tables.py)
TYPICAL = Ring.from_tuning("tt", TABLES["tt"])
SLOW = Ring.from_tuning("ss", TABLES["ss"])
FAST = Ring.from_tuning("ff", TABLES["ff"])
SS_COLD = Ring.from_tuning("ss_cold", TABLES["ss_cold"])
FF_HOT = Ring.from_tuning("ff_hot", TABLES["ff_hot"])


def nearest_bands(ring, divide):
    """Bands whose held count is nearest 32, with any band within one count of the best."""
    distance = {band: abs(ring.count(band, divide) - 32) for band in range(8)}
    best = min(distance.values())
    return best, sorted(band for band in distance if distance[band] - best < 1)


def integral_gain(trim, divide, band):
    """Per-cycle integral gain b, which the trim table holds at the reference setting."""
    return INTEGRAL * (trim / CODE_N16_BAND1) * (divide / 16) * CEFF_RELATIVE[band]


def known(value):
    return all(bit in "01" for bit in str(value))


class Analog:
    """Ring, divider, PFD, pumps and lock detector cell around the logic.

    The bench owns clk_ref, fdiv and phase_error. Each PFD pulse of signed width e (fdiv late is
    positive) advances the next fdiv edge by PROPORTIONAL * e and shortens the fdiv period by
    b * e, with the control clamped to the window. The detector cell sets phase_error once a
    pulse has lasted DETECTOR_PS and clears on every edge of lockdet_clear unless a long pulse
    is still on.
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
        self.reset_state()

    def reset_state(self):
        self.running = False
        self.control = 0.0
        self.period = None
        self.fdiv = 0
        self.next_toggle = math.inf
        self.up = self.down = False
        self.pulse_start = 0
        self.first_edge = "ref"
        self.lock_edges = []
        self.errors = []
        self.phase_error = 0
        self.clear_seen = None
        self.outputs = dict(kick=0, hold=1, pfd_rst=1, band=0, trim=0, load=7, lock=0)

    # control
    def start(self):
        self.push(self.now + REFERENCE_PS, "ref_rise")
        self.task = cocotb.start_soon(self.run())

    def pin(self, offset):
        """Hold the ring at N * fref * (1 + offset) whatever the pumps do; None releases it."""
        self.pinned = offset
        if not self.running:
            return
        if offset is None:
            frequency = self.divide * 1e12 / self.period
            middle = self.ring.middle(self.outputs["band"])
            self.control = min(1.0, max(-1.0, (frequency / middle - 1) / self.ring.span))
            self.period = self.divide * 1e12 / self.frequency()
        else:
            self.update_period()

    @property
    def divide(self):
        return 2 * (self.outputs["load"] + 1)

    def frequency(self):
        return self.ring.frequency(self.outputs["band"], self.control)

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
        self.read_outputs()
        self.dut.clk_ref.value = 1
        self.cycle += 1
        self.push(self.now + CLEAR_DELAY_PS, "clear_check")
        self.push(self.now + REFERENCE_PS // 2, "ref_fall")
        self.push(self.now + REFERENCE_PS, "ref_rise")
        if self.outputs["pfd_rst"]:
            self.up = self.down = False
        elif not self.up:
            self.up = True
            self.edge_arrived()

    def ref_fall(self, _):
        self.dut.clk_ref.value = 0
        self.push(self.now + CLEAR_DELAY_PS, "clear_check")

    def read_outputs(self):
        for name in self.outputs:
            value = getattr(self.dut, name).value
            if known(value):
                self.outputs[name] = int(value)
        last = self.lock_edges[-1][1] if self.lock_edges else 0
        if self.outputs["lock"] != last:
            self.lock_edges.append((self.cycle, self.outputs["lock"]))
        if self.outputs["kick"] and not self.running and self.alive:
            self.running = True
            self.next_toggle = self.now + REFERENCE_PS // 4
        if self.outputs["hold"]:
            self.control = 0.0
        if self.running:
            self.update_period()
        self.drive_inputs()

    def update_period(self):
        if self.pinned is not None:
            self.period = 1e12 / (REFERENCE_HZ * (1 + self.pinned))
        elif self.period is None or self.outputs["hold"]:
            self.period = self.divide * 1e12 / self.frequency()

    def drive_inputs(self):
        if self.unknown_inputs:
            self.dut.fdiv.value = Logic("X")
            self.dut.phase_error.value = Logic("X")
        else:
            self.dut.fdiv.value = self.fdiv
            self.dut.phase_error.value = self.phase_error

    # divider output
    def toggle(self):
        self.fdiv ^= 1
        if not self.unknown_inputs:
            self.dut.fdiv.value = self.fdiv
        self.next_toggle = self.now + round(self.period / 2)
        if self.fdiv and not self.outputs["pfd_rst"] and not self.down:
            self.down = True
            self.edge_arrived()

    # PFD and pumps
    def edge_arrived(self):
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
        middle = self.ring.middle(self.outputs["band"])
        self.control = min(1.0, max(-1.0, (frequency / middle - 1) / self.ring.span))
        self.period = self.divide * 1e12 / self.frequency()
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
