# Reference, sampler and register port around pll_ctrl
import math
from collections import deque
from dataclasses import dataclass

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from dco_model import Dco, DcoOptions

CONTROL = 0x0
BAND = 0x1
FINE = 0x2
TARGET = 0x3
GAIN_SCALE = 0x4
TDC_PROPORTIONAL = 0x5
START_WAIT = 0x9
STATUS = 0xA
INVALID_COUNT = 0xB
BAND_READ = 0xC
FINE_READ = 0xD
GAIN_SCALE_READ = 0xE

ENABLE = 0x1
TDC = 0x2
BANG_BANG = 0x4
MANUAL = 0x8
GAIN_PAGE = 0x10

LOSS_BIT = 1
BAND_FAIL_BIT = 2
CAL_FAIL_BIT = 3
BANG_BANG_BIT = 4
CLOSED_BIT = 5
REFERENCE_LOST_BIT = 6
RESTART_BIT = 7

CODE_DELAY_S = 0.2e-9
COUNT_DELAY_S = 2e-9
LOCK_POINT_LSB = 2

OUTPUTS = ("band", "fine", "bias_enable", "ring_start", "divider_reset_n", "lock", "fault", "reg_read_data")


def known(handle):
    value = handle.value
    return int(value) if value.is_resolvable else 0


def bit(value, position):
    return (value >> position) & 1


@dataclass
class Operation:
    address: int
    data: int = 0
    write: bool = False
    armed: bool = False
    done: bool = False
    result: int = None


@dataclass
class Record:
    time: float
    present: bool
    theta: float
    counter: float
    lock: int
    fault: int
    status: int
    band: int
    fine: int
    ring_start: int
    running: bool


class Bench:
    def __init__(self, dut, table, ref_hz=40e6, options=None):
        self.dut = dut
        self.dco = Dco(table, options or DcoOptions())
        self.table = table
        self.ref_hz = ref_hz
        self.period = 1 / ref_hz
        self.now_ps = get_sim_time("ps")
        self.time = self.now_ps * 1e-12
        self.dco.time = self.time
        self.edge = self.time + 5e-9
        self.gaps = []
        self.queue = deque()
        self.operation = None
        self.status = 0
        self.records = []
        self.reset_time = None
        self.sample = (0, 0, 0)
        self.hooks = []
        self.lock_changes = []

    def watch_lock(self):
        """Log every change of lock with its exact time"""
        return cocotb.start_soon(self._watch_lock())

    async def _watch_lock(self):
        while True:
            await self.dut.lock.value_change
            self.lock_changes.append((get_sim_time("ps") * 1e-12, known(self.dut.lock)))

    # Time
    async def _until(self, time):
        target = round(time * 1e12)
        if target > self.now_ps:
            await Timer(target - self.now_ps, "ps")
            self.now_ps = target
        self.time = time

    async def _to(self, time):
        # Walk to time, stopping at every count3 edge on the way
        while True:
            edge = self.dco.next_count3_edge()
            if edge is None or edge >= time:
                break
            await self._until(edge)
            self.dco.advance(edge)
            self.dut.count3.value = self.dco.count3()
        await self._until(time)
        self.dco.advance(time)
        self.dut.count3.value = self.dco.count3()

    def stop_reference(self, start, duration):
        self.gaps.append((start, start + duration))

    def _present(self, time):
        return not any(begin <= time < end for begin, end in self.gaps)

    # Steps in lock
    def step_frequency(self, hertz):
        """Move the DCO by hertz from now on, as a step of its supply would"""
        self.dco.options.ppm += hertz / (16 * self.ref_hz) * 1e6

    def step_reference(self, seconds):
        """Delay every later reference edge by seconds"""
        self.edge += seconds

    def scale_gain(self, factor, references=64):
        """Scale the DCO's gain about the mean code of the last references, as a calibration error would"""
        dco = self.dco
        options = dco.options
        code = sum(record.fine for record in self.records[-references:]) / references
        before = dco.frequency_of(code, self.time)
        options.gain *= factor
        after = dco.frequency_of(code, self.time)
        options.ppm = ((1 + 1e-6 * options.ppm) * before / after - 1) * 1e6

    # One reference period
    async def _period(self):
        dut = self.dut
        rise = self.edge
        present = self._present(rise)
        await self._to(rise)
        edge_state = (self.dco.theta, self.dco.counter_phase())
        if present:
            self.sample = self.dco.sample()
            dut.ref_clock.value = 1

        # Drive the code, then take the logic's outputs
        await self._to(rise + CODE_DELAY_S)
        if present:
            dut.code.value = self.sample[0]
        self._outputs(rise, present, edge_state)

        # Drive the counts
        await self._to(rise + COUNT_DELAY_S)
        if present:
            dut.count_early.value = self.sample[1]
            dut.count_late.value = self.sample[2]

        # Fall, and present the next register access
        await self._to(rise + self.period / 2)
        if present:
            dut.ref_clock.value = 0
            self._arm()
        self.edge = rise + self.period

    def _outputs(self, rise, present, edge_state):
        dut = self.dut
        band = known(dut.band)
        fine = known(dut.fine)
        ring_start = known(dut.ring_start)
        self.dco.apply(self.dco.time, band, fine, known(dut.bias_enable), ring_start,
                       known(dut.divider_reset_n))
        read = known(dut.reg_read_data)
        operation = self.operation
        if present and operation and operation.armed:
            if operation.write:
                dut.reg_write.value = 0
            else:
                operation.result = read
            operation.done = True
            self.operation = None
            dut.reg_address.value = STATUS
        elif present:
            self.status = read
        self.records.append(Record(rise, present, *edge_state, known(dut.lock),
                                   known(dut.fault), self.status, band, fine, ring_start, self.dco.running))
        for hook in self.hooks:
            hook(self)

    def _arm(self):
        if self.operation is None and self.queue:
            operation = self.operation = self.queue.popleft()
            self.dut.reg_address.value = operation.address
            self.dut.reg_write_data.value = operation.data
            self.dut.reg_write.value = int(operation.write)
            operation.armed = True

    async def run(self, references, until=None):
        """Run up to references periods, stopping early once until(bench) holds"""
        for _ in range(references):
            await self._period()
            if until is not None and until(self):
                return True
        return until is None

    async def run_for(self, seconds, until=None):
        return await self.run(max(1, math.ceil(seconds / self.period)), until)

    # Reset and register port
    def hold_reset(self):
        """Assert reset with every input driven"""
        dut = self.dut
        dut.reset_n.value = 0
        dut.ref_clock.value = 0
        dut.code.value = 0
        dut.count_early.value = 0
        dut.count_late.value = 0
        dut.count3.value = 0
        dut.reg_address.value = STATUS
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0

    def release_reset(self):
        self.dut.reset_n.value = 1
        self.reset_time = self.time

    async def reset(self, references=4):
        self.hold_reset()
        await self.run(references)
        self.release_reset()
        await self.run(3)

    async def write(self, address, data):
        operation = Operation(address, data, True)
        self.queue.append(operation)
        await self.run(16, lambda bench: operation.done)

    async def read(self, address):
        operation = Operation(address)
        self.queue.append(operation)
        await self.run(16, lambda bench: operation.done)
        return operation.result

    async def start(self, control, start_wait=None, **settings):
        """Write the settings, then the control register"""
        addresses = {"band": BAND, "fine": FINE, "target": TARGET, "scale": GAIN_SCALE}
        for name, value in settings.items():
            await self.write(addresses[name], value)
        if start_wait is not None:
            await self.write(START_WAIT, start_wait)
        await self.write(CONTROL, control)

    # Figures from the bench's own state
    @property
    def last(self):
        return self.records[-1]

    def first(self, predicate, since=0):
        for index in range(since, len(self.records)):
            if predicate(self.records[index]):
                return index
        return None

    def mean_ppm(self, end, references=128):
        """Mean DCO frequency over the references before record end, against 16 f_ref"""
        start = end - references
        if start < 0:
            return math.nan
        cycles = self.records[end].theta - self.records[start].theta
        seconds = self.records[end].time - self.records[start].time
        return (cycles / seconds / (16 * self.ref_hz) - 1) * 1e6

    def phase_lsb(self, index):
        """Phase at a reference edge from the nearest phase 2 boundary, in LSB"""
        lsb = (self.records[index].theta % 1.0) * 16
        return (lsb - LOCK_POINT_LSB + 8) % 16 - 8

    def word_offset(self, index, target):
        """Phase word against target in LSB, from the counter's own phase"""
        return (16 * self.records[index].counter - target + 128) % 256 - 128

    def since_reset_us(self, index):
        return (self.records[index].time - self.reset_time) * 1e6
