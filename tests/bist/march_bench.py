import random
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from outread.memory import WORDS, Memory

PERIOD_NS = 5
RUN_OPERATIONS = 160
RUN_TIMEOUT_CYCLES = 200

OUTPUTS = ("ce", "we", "a", "d", "busy", "done", "fail", "fail_addr", "fail_bit")
UNKNOWN_Q = LogicArray("X" * 16)
BACKGROUND = 0x5555
CONSTRAINTS = Path(__file__).resolve().parents[2] / "flow" / "constraint.sdc"


def constraint(name):
    """A figure that the flow's constraints set with 'set NAME VALUE'."""
    found = re.findall(rf"^set {name} ([0-9]+(?:\.[0-9]+)?)$", CONSTRAINTS.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{CONSTRAINTS} sets {name} {len(found)} times, not once")
    return float(found[0])


# Q is unknown from its hold time after the clock until the access budget, then the word read;
# the flow times the controller against the same two figures
Q_BUDGET_NS = constraint("q_budget_ns")
Q_HOLD_NS = constraint("q_hold_ns")

UP = list(range(WORDS))
DOWN = UP[::-1]
ELEMENTS = (
    ("w0", (UP, DOWN), ("w0",)),
    ("up r0,w1", (UP,), ("r0", "w1")),
    ("up r1,w0", (UP,), ("r1", "w0")),
    ("down r0,w1", (DOWN,), ("r0", "w1")),
    ("down r1,w0", (DOWN,), ("r1", "w0")),
    ("r0", (UP, DOWN), ("r0",)),
)


def background(address, value):
    return BACKGROUND ^ (0xFFFF if (address & 1) ^ value else 0x0000)


def element_of(index):
    """The March element that issues operation index of a run."""
    position = 0
    for name, _, steps in ELEMENTS:
        position += WORDS * len(steps)
        if index < position:
            return name
    raise ValueError(f"operation {index} is past the end of a run")


def value_of(dut, name):
    text = str(getattr(dut, name).value)
    if set(text) - {"0", "1"}:
        raise AssertionError(f"{name} is {text}")
    return int(text, 2)


def unknown_outputs(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS
            if set(str(getattr(dut, name).value)) - {"0", "1"}}


class Bench:
    def __init__(self, dut, memory):
        self.dut = dut
        self.memory = memory
        self.operations = []
        self.sampled = None
        self.cycle = 0
        self.issued = {}
        self.failed_at = None
        # operation index to the bits answered unknown
        self.unknown = {}

    def port(self):
        return tuple(value_of(self.dut, name) for name in ("ce", "we", "a", "d"))

    async def watch(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.sampled = self.port()
            if self.failed_at is None and str(self.dut.fail.value) == "1":
                self.failed_at = self.cycle

    def failing_element(self):
        """The element of the read that raised fail, two clocks before it rose."""
        if self.failed_at is None:
            return None
        index = self.issued.get(self.failed_at - 2)
        return None if index is None else element_of(index)

    async def serve(self):
        while True:
            await RisingEdge(self.dut.clk)
            if self.dut.rst_n.value != 1:
                continue
            self.cycle += 1
            ce, we, address, data = self.port()
            if self.sampled is not None and (ce, we, address, data) != self.sampled:
                raise AssertionError(
                    f"port moved between the falling and rising edge: {self.sampled} to "
                    f"{(ce, we, address, data)}")
            if not ce:
                continue
            self.issued[self.cycle] = len(self.operations)
            self.operations.append((we, address, data))
            word = self.memory.clock(ce, we, address, data)
            if word is not None:
                unknown = self.unknown.get(len(self.operations) - 1, 0)
                cocotb.start_soon(self.answer(word, unknown))

    async def answer(self, word, unknown=0):
        await Timer(Q_HOLD_NS, "ns")
        self.dut.q.value = UNKNOWN_Q
        await Timer(Q_BUDGET_NS - Q_HOLD_NS, "ns")
        bits = "".join("X" if unknown >> bit & 1 else str(word >> bit & 1) for bit in range(15, -1, -1))
        self.dut.q.value = LogicArray(bits)


async def reset(dut, start=0):
    dut.rst_n.value = 0
    dut.start.value = start
    dut.q.value = UNKNOWN_Q
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def setup(dut, memory, start=0):
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    bench = Bench(dut, memory)
    await reset(dut, start)
    cocotb.start_soon(bench.watch())
    cocotb.start_soon(bench.serve())
    return bench


async def pulse_start(dut):
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0


async def finish(dut):
    for _ in range(RUN_TIMEOUT_CYCLES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if value_of(dut, "done"):
            await FallingEdge(dut.clk)
            return value_of(dut, "fail"), value_of(dut, "fail_addr"), value_of(dut, "fail_bit")
    raise AssertionError(f"done did not rise within {RUN_TIMEOUT_CYCLES} cycles")


async def run(dut, memory, unknown=None):
    bench = await setup(dut, memory)
    bench.unknown = dict(unknown or {})
    await pulse_start(dut)
    return await finish(dut), bench


async def expect_failure(dut, memory, address, bit, element=None, unknown=None):
    (fail, fail_addr, fail_bit), bench = await run(dut, memory, unknown)
    assert fail == 1, "the fault passed the self-test"
    assert (fail_addr, fail_bit) == (address, bit), (
        f"first failure reported at address {fail_addr} bit {fail_bit}, "
        f"expected address {address} bit {bit}")
    if element is not None:
        assert bench.failing_element() == element, (
            f"first failure raised by element {bench.failing_element()}, expected {element}")


def element_errors(operations):
    errors = []
    if len(operations) != RUN_OPERATIONS:
        errors.append(f"{len(operations)} operations, expected {RUN_OPERATIONS}")
    position = 0
    for name, orders, steps in ELEMENTS:
        length = WORDS * len(steps)
        chunk = operations[position:position + length]
        position += length
        addresses = [address for _, address, _ in chunk[::len(steps)]]
        if addresses not in [list(order) for order in orders]:
            errors.append(f"element {name} visited {addresses}")
        for index, (we, address, data) in enumerate(chunk):
            step = steps[index % len(steps)]
            expected_address = addresses[index // len(steps)] if addresses else None
            if address != expected_address:
                errors.append(f"element {name} step {step} at address {address}, "
                              f"expected {expected_address}")
            if we != (step[0] == "w"):
                errors.append(f"element {name} step {step} at address {address} has we = {we}")
            if we and data != background(address, int(step[1])):
                errors.append(f"element {name} wrote {data:#06x} at address {address}")
    return errors


# reset

@cocotb.test()
async def reset_outputs_known(dut):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.q.value = UNKNOWN_Q
    await Timer(1, "ns")
    assert not unknown_outputs(dut), f"unknown in reset before a clock: {unknown_outputs(dut)}"

    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    for _ in range(8):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"
        idle = {name: value_of(dut, name) for name in ("ce", "we", "busy", "done", "fail")}
        assert not any(idle.values()), f"not idle after reset: {idle}"


@cocotb.test()
async def reset_during_run(dut):
    bench = await setup(dut, Memory())
    await pulse_start(dut)
    await ClockCycles(dut.clk, 57)
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"
    stopped = {name: value_of(dut, name) for name in ("ce", "we", "busy", "done", "fail")}
    assert not any(stopped.values()), f"reset did not stop the run: {stopped}"

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    bench.operations.clear()
    await pulse_start(dut)
    fail, _, _ = await finish(dut)
    assert fail == 0
    assert not element_errors(bench.operations)


# fault-free memory

@cocotb.test()
async def fault_free_passes(dut):
    memory = Memory()
    (fail, _, _), _ = await run(dut, memory)
    assert fail == 0, "a fault-free memory failed the self-test"
    assert memory.cells == [background(address, 0) for address in range(WORDS)]


@cocotb.test()
async def fault_free_random_contents_pass(dut):
    generator = random.Random(20)
    memory = Memory(fill=[generator.getrandbits(16) for _ in range(WORDS)])
    (fail, _, _), _ = await run(dut, memory)
    assert fail == 0, "a fault-free memory failed the self-test"


@cocotb.test()
async def element_order(dut):
    _, bench = await run(dut, Memory())
    errors = element_errors(bench.operations)
    assert not errors, "\n".join(errors[:12])


@cocotb.test()
async def start_as_level_runs_once(dut):
    bench = await setup(dut, Memory(), start=1)
    fail, _, _ = await finish(dut)
    assert fail == 0
    await ClockCycles(dut.clk, 40)
    await ReadOnly()
    assert value_of(dut, "busy") == 0, "a held start began a second run"
    assert value_of(dut, "done") == 1, "done did not hold"
    assert len(bench.operations) == RUN_OPERATIONS


@cocotb.test()
async def second_run_clears_status(dut):
    memory = Memory()
    memory.stuck_at(6, 3, 0)
    (fail, _, _), bench = await run(dut, memory)
    assert fail == 1

    bench.memory = Memory()
    await pulse_start(dut)
    await ReadOnly()
    assert (value_of(dut, "busy"), value_of(dut, "done"), value_of(dut, "fail")) == (1, 0, 0)
    fail, fail_addr, fail_bit = await finish(dut)
    assert (fail, fail_addr, fail_bit) == (0, 0, 0)


# cell faults

@cocotb.test()
async def stuck_at_0(dut):
    memory = Memory()
    memory.stuck_at(6, 3, 0)
    await expect_failure(dut, memory, 6, 3)


@cocotb.test()
async def stuck_at_1(dut):
    memory = Memory()
    memory.stuck_at(9, 12, 1)
    await expect_failure(dut, memory, 9, 12)


@cocotb.test()
async def stuck_at_1_read_as_0(dut):
    memory = Memory()
    memory.stuck_at(4, 0, 1)
    await expect_failure(dut, memory, 4, 0)


@cocotb.test()
async def transition_up(dut):
    memory = Memory()
    memory.transition(10, 5, rising=True)
    await expect_failure(dut, memory, 10, 5)


@cocotb.test()
async def transition_down(dut):
    memory = Memory()
    memory.transition(3, 7, rising=False)
    await expect_failure(dut, memory, 3, 7)


@cocotb.test()
async def coupling_aggressor_above(dut):
    # row 11 falling sets bit 2 of row 4, seen only by an element that visits 11 before 4
    memory = Memory()
    memory.coupling(11, 4, 2, rising=False, value=1)
    await expect_failure(dut, memory, 4, 2)


@cocotb.test()
async def coupling_aggressor_above_clears(dut):
    memory = Memory()
    memory.coupling(14, 1, 8, rising=True, value=0)
    await expect_failure(dut, memory, 1, 8)


@cocotb.test()
async def coupling_aggressor_below(dut):
    memory = Memory()
    memory.coupling(2, 13, 14, rising=True, value=0)
    await expect_failure(dut, memory, 13, 14)


# decoder and read path faults

@cocotb.test()
async def decoder_other_word(dut):
    memory = Memory()
    memory.decode(7, 12)
    await expect_failure(dut, memory, 7, 0)


@cocotb.test()
async def decoder_other_word_same_stripe(dut):
    memory = Memory()
    memory.decode(6, 12)
    await expect_failure(dut, memory, 12, 0)


@cocotb.test()
async def decoder_no_word(dut):
    memory = Memory()
    memory.decode(9, None)
    await expect_failure(dut, memory, 9, 0)


@cocotb.test()
async def held_rbl_one_column(dut):
    memory = Memory()
    memory.held_read(6, 1 << 9)
    await expect_failure(dut, memory, 6, 9)


@cocotb.test()
async def held_rbl_whole_row(dut):
    memory = Memory()
    memory.held_read(10)
    await expect_failure(dut, memory, 10, 0)


# Stated in logical values of the March run, the aggressor above falls its victim to 0, seen
# first by down r1,w0, and the aggressor below falls its victim to 1, seen first by the last r0.
# Physical bits follow the background, so both are rising transitions here.

@cocotb.test()
async def coupling_seen_by_down_r1_w0(dut):
    memory = Memory()
    memory.coupling(12, 5, 6, rising=True, value=0)
    await expect_failure(dut, memory, 5, 6, element="down r1,w0")


@cocotb.test()
async def coupling_seen_by_last_r0(dut):
    memory = Memory()
    memory.coupling(3, 10, 9, rising=True, value=1)
    await expect_failure(dut, memory, 10, 9, element="r0")


@cocotb.test()
async def bridge_between_outputs(dut):
    # a wired AND between Q3 and Q4 passes a background whose neighbouring bits agree
    memory = Memory()
    memory.bridge(3, 4)
    await expect_failure(dut, memory, 0, 4, element="up r0,w1")


# unknown Q

@cocotb.test()
async def unknown_q_fails(dut):
    # the read of address 5 in up r0,w1 is operation 16 + 2 * 5
    await expect_failure(dut, Memory(), 5, 0, element="up r0,w1", unknown={26: 0xFFFF})


@cocotb.test()
async def unknown_bit_fails(dut):
    await expect_failure(dut, Memory(), 5, 7, element="up r0,w1", unknown={26: 1 << 7})
