"""Cycle model of the macro's port and array, with injectable faults.

Faults are stated on stored bits and rows, whatever data background a test writes.
"""

import dataclasses

WORDS = 16
BITS = 16
WORD_MASK = (1 << BITS) - 1


@dataclasses.dataclass(frozen=True)
class StuckAt:
    row: int
    bit: int
    value: int


@dataclasses.dataclass(frozen=True)
class Transition:
    row: int
    bit: int
    rising: bool


@dataclasses.dataclass(frozen=True)
class Coupling:
    aggressor: int
    victim: int
    bit: int
    rising: bool
    value: int | None


@dataclasses.dataclass(frozen=True)
class HeldRead:
    row: int
    mask: int


@dataclasses.dataclass(frozen=True)
class Bridge:
    first: int
    second: int


class Memory:
    def __init__(self, fill=0):
        if isinstance(fill, int):
            fill = [fill] * WORDS
        if len(fill) != WORDS:
            raise ValueError(f"fill has {len(fill)} words, not {WORDS}")
        self.cells = [word & WORD_MASK for word in fill]
        self.q = 0
        self.stuck = []
        self.transitions = []
        self.couplings = []
        self.held_reads = []
        self.bridges = []
        self.decoder = {}

    # fault injection

    def stuck_at(self, row, bit, value):
        self._check(row, bit)
        if value not in (0, 1):
            raise ValueError(f"stuck-at value {value} is not 0 or 1")
        self.stuck.append(StuckAt(row, bit, value))
        self._apply_stuck(row)

    def transition(self, row, bit, rising):
        """The cell cannot make a 0 to 1 (rising) or a 1 to 0 transition."""
        self._check(row, bit)
        self.transitions.append(Transition(row, bit, bool(rising)))

    def coupling(self, aggressor, victim, bit, rising, value=None):
        """A rising or falling transition of the aggressor row's bit sets the same bit of the
        victim row to value, or inverts it when value is None."""
        self._check(aggressor, bit)
        self._check(victim, bit)
        if aggressor == victim:
            raise ValueError("aggressor and victim are the same row")
        if value not in (None, 0, 1):
            raise ValueError(f"coupling value {value} is not 0, 1 or None")
        self.couplings.append(Coupling(aggressor, victim, bit, bool(rising), value))

    def decode(self, address, row):
        """Address reaches row instead of its own, or no row when row is None."""
        self._check(address, 0)
        if row is not None:
            self._check(row, 0)
        self.decoder[address] = row

    def held_read(self, row, mask=WORD_MASK):
        """A read of row leaves the columns in mask at the value of the previous read, because
        the row's cells do not drive their read bitlines."""
        self._check(row, 0)
        if not 0 < mask <= WORD_MASK:
            raise ValueError(f"mask {mask:#x} is not a set of columns")
        self.held_reads.append(HeldRead(row, mask))

    def bridge(self, first, second):
        """Outputs first and second are shorted as a wired AND: both read as the AND of the two
        bits that the output latch holds."""
        self._check(0, first)
        self._check(0, second)
        if first == second:
            raise ValueError("a bridge needs two different outputs")
        self.bridges.append(Bridge(first, second))

    # port

    def clock(self, ce, we, address, data):
        """One rising clock edge. Returns the new Q after a read, else None (Q holds)."""
        if not ce:
            return None
        if not 0 <= address < WORDS:
            raise ValueError(f"address {address} is outside the macro")
        row = self.decoder.get(address, address)
        if we:
            if row is not None:
                self._write(row, data & WORD_MASK)
            return None

        # a read that reaches no row drives no RBL, so every column holds
        held = WORD_MASK if row is None else 0
        for fault in self.held_reads:
            if fault.row == row:
                held |= fault.mask
        stored = 0 if row is None else self.cells[row]
        self.q = (self.q & held) | (stored & ~held & WORD_MASK)
        return self._outputs(self.q)

    def peek(self, row):
        return self.cells[row]

    # internals

    def _outputs(self, word):
        for fault in self.bridges:
            mask = (1 << fault.first) | (1 << fault.second)
            if word & mask != mask:
                word &= ~mask
        return word

    def _check(self, row, bit):
        if not 0 <= row < WORDS:
            raise ValueError(f"row {row} is outside 0 to {WORDS - 1}")
        if not 0 <= bit < BITS:
            raise ValueError(f"bit {bit} is outside 0 to {BITS - 1}")

    def _write(self, row, data):
        old = self.cells[row]
        new = data
        for fault in self.transitions:
            if fault.row != row:
                continue
            mask = 1 << fault.bit
            if fault.rising and not old & mask and new & mask:
                new &= ~mask
            if not fault.rising and old & mask and not new & mask:
                new |= mask
        self.cells[row] = new
        self._apply_stuck(row)
        new = self.cells[row]

        for fault in self.couplings:
            if fault.aggressor != row:
                continue
            mask = 1 << fault.bit
            rose = not old & mask and new & mask
            fell = old & mask and not new & mask
            if (rose and fault.rising) or (fell and not fault.rising):
                self._disturb(fault.victim, mask, fault.value)

    def _disturb(self, row, mask, value):
        if value is None:
            self.cells[row] ^= mask
        elif value:
            self.cells[row] |= mask
        else:
            self.cells[row] &= ~mask
        self._apply_stuck(row)

    def _apply_stuck(self, row):
        for fault in self.stuck:
            if fault.row != row:
                continue
            if fault.value:
                self.cells[row] |= 1 << fault.bit
            else:
                self.cells[row] &= ~(1 << fault.bit)
