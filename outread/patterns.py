import dataclasses
import os
import random
import sys
from pathlib import Path

WORDS = 16
BITS = 16
FULL_WORD = (1 << BITS) - 1

PERIOD_NS = 5.0
DUTY = 0.45
T_SU_NS = 0.40
SETUP_TOLERANCE_NS = 0.010

RAMP_NS = 2.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
LAUNCH_LEAD_NS = 1.5
BUFFER_DELAY_NS = 0.3

POWER_SEED = 7
POWER_CYCLES = 32

SLICE_SIGNALS = ("ce", "we", "a0", "a1", "a2", "a3", "d15")
MACRO_SIGNALS = ("ce", "we", "a0", "a1", "a2", "a3") + tuple(f"d{bit}" for bit in range(BITS))
FAR_BIT = BITS - 1
RWL_PROBE = "v(xdut.rwl15)"
RWLB_PROBE = "v(xdut.rwlb15)"
RECEIVER_PROBE = "v(xdut.rxo)"
ENABLE_PROBE = "v(xdut.enr)"

ROOT = Path(__file__).resolve().parent.parent
STIMULUS_DIR = Path("benches") / "stimulus"


@dataclasses.dataclass(frozen=True)
class Cycle:
    ce: int
    we: int
    address: int
    data: int

    @property
    def kind(self):
        return "nop" if not self.ce else "write" if self.we else "read"

    def level(self, signal):
        if signal == "ce":
            return self.ce
        if signal == "we":
            return self.we
        if signal[0] == "a":
            return self.address >> int(signal[1:]) & 1
        return self.data >> int(signal[1:]) & 1


@dataclasses.dataclass(frozen=True)
class Mark:
    name: str
    offset_ns: float = 0.0


def write(address, data):
    return Cycle(1, 1, address, data & FULL_WORD)


def read(address, data):
    """A read; data is what the D inputs carry meanwhile."""
    return Cycle(1, 0, address, data & FULL_WORD)


def nop(address, data, we=0):
    return Cycle(0, we, address, data & FULL_WORD)


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(word):
    return ~word & FULL_WORD


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    circuit: str
    launch: str
    items: tuple
    scored: bool
    title: str
    counts: tuple = ()

    @property
    def signals(self):
        return SLICE_SIGNALS if self.circuit == "slice" else MACRO_SIGNALS

    @property
    def bits(self):
        return (FAR_BIT,) if self.circuit == "slice" else tuple(range(BITS))


# sequences

def write_then_read(words):
    """Write every word, then read them back in order with D at the inverse of the word read."""
    items = [write(address, data) for address, data in enumerate(words)]
    items += [read(address, inverse(data)) for address, data in enumerate(words)]
    return items


def function_items():
    board = [checkerboard(word) for word in range(WORDS)]
    diagonal = [1 << word for word in range(WORDS)]
    return write_then_read(board) + write_then_read([inverse(data) for data in board]) + write_then_read(diagonal)


def walk_items():
    return write_then_read([1 << word for word in range(WORDS)])


def access_items():
    """Row 15 read rising and falling after the opposite level on RBL.

    Every input switches t_su ahead of the clock. In each cycle that a late input would
    spoil, D or the previous address carries a value that a later read of the word exposes.
    Each read of row 15 follows a cycle that is not a read, so RBL has been held at the
    opposite rail for a whole cycle first.
    """
    far, near, other = WORDS - 1, 0, 1
    ones, zeros = FULL_WORD, 0
    return [
        nop(near, zeros),
        write(other, ones),
        write(near, zeros),
        write(far, ones),
        read(near, ones),
        nop(near, ones, we=1),
        read(far, zeros),
        write(far, zeros),
        read(far, ones),
        read(other, zeros),
        nop(other, ones),
        read(far, ones),
        read(other, zeros),
        read(near, ones),
        write(far, ones),
        read(far, zeros),
        read(near, ones),
        nop(near, zeros, we=1),
        read(far, zeros),
    ]


def power_items():
    generator = random.Random(POWER_SEED)
    items = [write(address, generator.getrandbits(BITS)) for address in range(WORDS)]
    kinds = ["read", "write"] * (POWER_CYCLES // 2)
    generator.shuffle(kinds)
    items.append(Mark("power_start"))
    for kind in kinds:
        address, data = generator.randrange(WORDS), generator.getrandbits(BITS)
        items.append(read(address, data) if kind == "read" else write(address, data))
    items.append(Mark("power_stop"))
    return items


ENERGY_READS = 8


def energy_items():
    """Rows 0 and 1 hold opposite words and rows 2 and 3 equal ones.

    Each window is primed by one read, so every read inside the first flips all 16 RBLs and
    none inside the second moves one. D and the address bits other than A0 stay put in both.
    """
    items = [write(0, 0), write(1, FULL_WORD), write(2, 0), write(3, 0)]
    items.append(read(1, 0))
    items.append(Mark("alternate_start"))
    items += [read(index % 2, 0) for index in range(ENERGY_READS)]
    items.append(Mark("alternate_stop"))
    items.append(read(3, 0))
    items.append(Mark("repeat_start"))
    items += [read(2 + index % 2, 0) for index in range(ENERGY_READS)]
    items.append(Mark("repeat_stop"))
    return items


STANDBY_SETTLE_NS = 25.0
STANDBY_AVERAGE_NS = 15.0


STANDBY_STATES = ("checkerboard", "inverse", "all_ones")


def standby_state(name):
    """Stored words, held RBL levels and D pins of one state of the standby bench.

    The checkerboard and its inverse hold word 0 on RBL, as after a read of it, and word 15 on
    D, as after the last write of the pattern. In all_ones every cell stores 1 while D carries
    0000 and every RBL holds 0, as after reading a word of zeros and then writing ones to every
    row, so every cell's read inverter drives a 1 against a held 0.
    """
    if name == "all_ones":
        return [FULL_WORD] * WORDS, 0, 0
    if name not in STANDBY_STATES:
        raise ValueError(f"unknown standby state {name}")
    words = [checkerboard(word) for word in range(WORDS)]
    if name == "inverse":
        words = [inverse(word) for word in words]
    return words, words[0], words[-1]


def standby_text():
    """Every state, set by .ic and selected by the parameter state (the index in STANDBY_STATES).

    A run from writes would spend most of its time writing; .ic sets every bistable node
    instead: both storage nodes of all 256 cells, each RBL and each output latch. The input
    latches are transparent with the clock stopped, so they need none. The storage nodes carry
    the drawn column's extracted names (xcell0_q), because signoff renames schematic paths only
    one level below the deck's instance, and .ic on a missing node stops ngspice.
    """
    states = [standby_state(name) for name in STANDBY_STATES]
    lines = ["* generated by python3 -m outread.patterns stimulus standby; do not edit",
             "* states " + ", ".join(f"{name} (state = {index})" for index, name in enumerate(STANDBY_STATES)),
             ".param state=0",
             f".param t_stop={_ns(STANDBY_SETTLE_NS + STANDBY_AVERAGE_NS)}",
             f".param t_average_start={_ns(STANDBY_SETTLE_NS)}"]

    def level(bits, negated=False):
        bits = [int(bit) ^ int(negated) for bit in bits]
        if len(set(bits)) == 1:
            return _level(bits[0])
        choice = str(bits[-1])
        for index in range(len(bits) - 2, -1, -1):
            choice = f"state=={index}?{bits[index]}:{choice}"
        return f"{{vdd*({choice})}}"

    lines += [f"vsrc_d{bit} d{bit}_src 0 {level([pins >> bit & 1 for _, _, pins in states])}"
              for bit in range(BITS)]
    for column in range(BITS):
        lines.append(f"* column {column}")
        for row in range(WORDS):
            stored = [words[row] >> column & 1 for words, _, _ in states]
            cell = f"xdut.xcol{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={level(stored)} v({cell}_qb)={level(stored, True)}")
        rbl = [held >> column & 1 for _, held, _ in states]
        lines.append(f".ic v(xdut.xcol{column}.rbl)={level(rbl)} v(xdut.xolat{column}.x)={level(rbl, True)}")
    return "\n".join(lines) + "\n"


NEIGHBOUR_WRITES = 16
NEIGHBOUR_SETTLE_CYCLES = 3
NEIGHBOUR_COLUMNS = 3
NEIGHBOUR_DATA_LEAD_NS = 0.1
NEIGHBOUR_DATA_LAG_NS = 0.3
NEIGHBOUR_READ_ROW = WORDS - 1


def neighbour_cycles():
    """(kind, row, latched data of the three columns) a cycle.

    The middle column's RBL is read to one level, its 16 cells are written the other in one
    cycle with every write wordline high, and it is then held while both neighbours write
    toggling data into one row after another and the middle column writes its stored value
    back. Only a fill or a write passes the latched data on to D or DB. The weak holder takes
    about 10 ns to pull RBL back after the 16 cells flip together, so the hold is judged only
    from the first toggling write on.
    """
    cycles = []
    for held in (1, 0):
        stored = 1 - held
        cycles.append(("fill", None, (held,) * NEIGHBOUR_COLUMNS))
        cycles.append(("read", NEIGHBOUR_READ_ROW, (held,) * NEIGHBOUR_COLUMNS))
        cycles.append(("fill", None, (stored,) * NEIGHBOUR_COLUMNS))
        cycles += [("idle", None, (stored,) * NEIGHBOUR_COLUMNS)] * NEIGHBOUR_SETTLE_CYCLES
        for write in range(NEIGHBOUR_WRITES):
            toggled = held if write % 2 == 0 else stored
            cycles.append(("write", write % WORDS, (toggled, stored, toggled)))
        cycles.append(("idle", None, cycles[-1][2]))
    return cycles


def neighbour_text():
    cycles = neighbour_cycles()
    first_edge = FIRST_EDGE_NS

    def edge(index):
        return first_edge + PERIOD_NS * index

    def high(index):
        return edge(index), edge(index) + DUTY * PERIOD_NS

    def source(name, node, pulses):
        points = [("0", "0")]
        for rise, fall in pulses:
            points += [(_ns(rise), "0"), (_ns(rise + EDGE_NS), "{vdd}"),
                       (_ns(fall), "{vdd}"), (_ns(fall + EDGE_NS), "0")]
        return _pwl(name, node, points)

    lines = ["* generated by python3 -m outread.patterns stimulus neighbour; do not edit",
             "* the middle column's RBL held at 1, then at 0, while both neighbours write toggling data"]
    windows = []
    start = None
    for index, (kind, _, _) in enumerate(cycles):
        if kind == "write" and start is None:
            start = edge(index) - NEIGHBOUR_DATA_LEAD_NS - 0.5
        if kind == "idle" and start is not None:
            windows.append((start, edge(index + 1) - 0.5))
            start = None
    params = {"t_ramp": RAMP_NS, "t_stop": edge(len(cycles))}
    for name, (begin, end) in zip(("one", "zero"), windows):
        params[f"t_{name}_from"] = begin
        params[f"t_{name}_to"] = end
    lines += [f".param {key}={_ns(value)}" for key, value in params.items()]
    lines.append(f".param toggles={NEIGHBOUR_WRITES}")

    # D and DB stay low but in a fill or a write, and the line for the written value rises just
    # ahead of WWL and falls after the latches would reopen, as the control block gates them
    for column in range(NEIGHBOUR_COLUMNS):
        for line, value in (("d", 1), ("db", 0)):
            pulses = [(edge(index) - NEIGHBOUR_DATA_LEAD_NS, high(index)[1] + NEIGHBOUR_DATA_LAG_NS)
                      for index, (kind, _, levels) in enumerate(cycles)
                      if kind in ("fill", "write") and levels[column] == value]
            lines += source(f"src_{line}{column}", f"{line}{column}_src", pulses)

    lines += source("src_enr", "enr_src", [high(index) for index, (kind, _, _) in enumerate(cycles)
                                             if kind == "read"])
    lines += source(f"src_rwl{NEIGHBOUR_READ_ROW}", f"rwl_src{NEIGHBOUR_READ_ROW}",
                    [high(index) for index, (kind, _, _) in enumerate(cycles) if kind == "read"])
    for row in range(WORDS):
        pulses = [high(index) for index, (kind, target, _) in enumerate(cycles)
                  if kind == "fill" or (kind == "write" and target == row)]
        lines += source(f"src_wwl{row}", f"wwl_src{row}", pulses)
    return "\n".join(lines) + "\n"


BENCHES = {
    bench.name: bench for bench in (
        Bench("function", "slice", "flop", tuple(function_items()), True,
              "checkerboard, inverse and walking one on the slice"),
        Bench("walk", "macro", "buffer", tuple(walk_items()), True,
              "walking one on the whole macro"),
        Bench("access", "slice", "pins", tuple(access_items()), True,
              "far row read both ways with every input at t_su"),
        Bench("power", "macro", "buffer", tuple(power_items()), False,
              f"{POWER_CYCLES} random reads and writes after a write of every word"),
        Bench("energy", "macro", "buffer", tuple(energy_items()), False,
              "alternating against repeated read data", (("energy_reads", ENERGY_READS),)),
    )
}


STIMULI = (*BENCHES, "standby", "neighbour")


# timeline

@dataclasses.dataclass(frozen=True)
class Read:
    index: int
    address: int
    expected: object
    previous: object
    edge_ns: float
    next_edge_ns: float
    sample_ns: float


@dataclasses.dataclass(frozen=True)
class Schedule:
    cycles: tuple
    edges: tuple
    clock_edges: tuple
    changes: tuple
    marks: dict
    stop_ns: float
    reads: tuple


def schedule(bench):
    """Clock edges, input changes and expected reads of a bench.

    With launch "flop" the inputs come from flip-flops on CLK, so a cycle's inputs are
    captured one edge ahead and the source changes LAUNCH_LEAD_NS before that edge. With
    launch "buffer" they come through buffers and the source changes BUFFER_DELAY_NS after
    that edge, as a flip-flop's output would. With launch "pins" the sources switch T_SU_NS
    ahead of the cycle's own edge.
    """
    cycles, edges, marks = [], [], {}
    launched = bench.launch in ("flop", "buffer")
    previous_edge = FIRST_EDGE_NS if launched else FIRST_EDGE_NS - PERIOD_NS
    for item in bench.items:
        if isinstance(item, Mark):
            marks[item.name] = previous_edge + PERIOD_NS + item.offset_ns
        else:
            previous_edge += PERIOD_NS
            cycles.append(item)
            edges.append(previous_edge)

    last = cycles[-1]
    cycles.append(nop(last.address, last.data))
    edges.append(edges[-1] + PERIOD_NS)

    if launched:
        clock_edges = (FIRST_EDGE_NS, *edges)
        offset = -LAUNCH_LEAD_NS if bench.launch == "flop" else BUFFER_DELAY_NS
        changes = [(launch + offset, cycle) for launch, cycle in zip(clock_edges, cycles)]
    else:
        clock_edges = tuple(edges)
        changes = [(edge - T_SU_NS, cycle) for edge, cycle in zip(edges, cycles)]

    memory, reads, previous = [None] * WORDS, [], None
    for index, cycle in enumerate(cycles[:-1]):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            expected = memory[cycle.address]
            reads.append(Read(index, cycle.address, expected, previous, edges[index], edges[index + 1],
                              edges[index + 1] + PERIOD_NS / 2))
            previous = expected

    return Schedule(tuple(cycles), tuple(edges), clock_edges, tuple(changes), marks,
                    edges[-1] + PERIOD_NS, tuple(reads))


# stimulus

def _ns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def _level(bit):
    return "{vdd}" if bit else "0"


def _pwl(name, node, points):
    words = [f"{time} {level}" for time, level in points]
    lines = [f"v{name} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def clock_points(plan):
    points = [("0", "0")]
    for edge in plan.clock_edges:
        fall = edge + DUTY * PERIOD_NS
        points += [(_ns(edge - EDGE_NS / 2), "0"), (_ns(edge + EDGE_NS / 2), "{vdd}"),
                   (_ns(fall - EDGE_NS / 2), "{vdd}"), (_ns(fall + EDGE_NS / 2), "0")]
    return points


def signal_points(plan, signal, shifted):
    points, level = [("0", "0")], 0
    for time, cycle in plan.changes:
        new = cycle.level(signal)
        if new == level:
            continue
        shift = f"{'rise' if new else 'fall'}_shift_{signal}" if shifted else None
        for offset, value in ((-EDGE_NS / 2, level), (EDGE_NS / 2, new)):
            at = time + offset
            points.append((f"{{{at:.4f}e-9+{shift}}}" if shift else _ns(at), _level(value)))
        level = new
    return points


def calibration_stop(plan, signals):
    """End of the shortest run that holds a rising and a falling edge of every input."""
    last = 0.0
    for signal in signals:
        seen, level = set(), 0
        for edge, (_, cycle) in zip(plan.clock_edges, plan.changes):
            new = cycle.level(signal)
            if new != level and new not in seen:
                seen.add(new)
                last = max(last, edge)
            level = new
        if seen != {0, 1}:
            raise ValueError(f"input {signal} does not switch both ways")
    return last + PERIOD_NS / 2


def stimulus_text(name):
    if name == "standby":
        return standby_text()
    if name == "neighbour":
        return neighbour_text()
    bench = BENCHES[name]
    plan = schedule(bench)
    shifted = bench.launch == "pins"
    lines = [f"* generated by python3 -m outread.patterns stimulus {name}; do not edit",
             f"* {bench.title}"]

    params = {"t_ramp": RAMP_NS, "t_stop": plan.stop_ns}
    if shifted:
        params["t_su"] = T_SU_NS
        params["t_calibrate"] = FIRST_EDGE_NS - PERIOD_NS / 2
        params["t_calibrate_stop"] = calibration_stop(plan, bench.signals)
    params.update({f"t_{mark}": time for mark, time in plan.marks.items()})
    lines += [f".param {key}={_ns(value)}" for key, value in params.items()]
    lines += [f".param {key}={value}" for key, value in bench.counts]
    if shifted:
        lines += [f".param rise_shift_{signal}=0 fall_shift_{signal}=0" for signal in bench.signals]

    lines += _pwl("src_clk", "clk_src", clock_points(plan))
    for signal in bench.signals:
        lines += _pwl(f"src_{signal}", f"{signal}_src", signal_points(plan, signal, shifted))
    return "\n".join(lines) + "\n"


def stimulus_path(name, root=ROOT):
    return Path(root) / STIMULUS_DIR / f"{name}.spice"


def write_stimulus(names, root=ROOT):
    for name in names:
        path = stimulus_path(name, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(stimulus_text(name))
        print(f"wrote {path}")


def stale_stimulus(root=ROOT):
    """Names of the benches whose committed stimulus differs from a fresh one."""
    stale = []
    for name in STIMULI:
        path = stimulus_path(name, root)
        if not path.is_file() or path.read_text() != stimulus_text(name):
            stale.append(name)
    return stale


def main(arguments):
    usage = "usage: python3 -m outread.patterns stimulus [BENCH...] | check"
    if not arguments:
        print(usage, file=sys.stderr)
        return 2
    command, names = arguments[0], arguments[1:]
    unknown = [name for name in names if name not in STIMULI]
    if unknown:
        print(f"unknown bench {', '.join(unknown)}; the benches are {', '.join(STIMULI)}", file=sys.stderr)
        return 2

    if command == "stimulus":
        write_stimulus(names or list(STIMULI))
        return 0

    if command == "check":
        stale = stale_stimulus()
        for name in stale:
            print(f"{stimulus_path(name)} differs from its generator: run python3 -m outread.patterns stimulus {name}",
                  file=sys.stderr)
        if not stale:
            print(f"{len(STIMULI)} stimulus files match their generator")
        return 1 if stale else 0

    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
