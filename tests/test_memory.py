import pytest

from outread.memory import WORD_MASK, Memory


def write(memory, address, data):
    assert memory.clock(1, 1, address, data) is None


def read(memory, address):
    return memory.clock(1, 0, address, 0)


BACKGROUND = 0x5555
ELEMENT_NAMES = ("w0", "up r0,w1", "up r1,w0", "down r0,w1", "down r1,w0", "r0")


def word_of(address, value, background=BACKGROUND):
    return background ^ (WORD_MASK if (address & 1) ^ value else 0)


def first_failure(memory, down_elements_count_up=False, background=BACKGROUND):
    """March C- on the row-stripe background; returns the element, address and word of the
    first read that differs, or None."""
    up = list(range(16))
    down = up if down_elements_count_up else up[::-1]
    elements = [(up, [("w", 0)]), (up, [("r", 0), ("w", 1)]), (up, [("r", 1), ("w", 0)]),
                (down, [("r", 0), ("w", 1)]), (down, [("r", 1), ("w", 0)]), (up, [("r", 0)])]
    for name, (order, operations) in zip(ELEMENT_NAMES, elements):
        for address in order:
            for kind, value in operations:
                word = word_of(address, value, background)
                if kind == "w":
                    write(memory, address, word)
                    continue
                answer = read(memory, address)
                if answer != word:
                    return name, address, answer
    return None


def march(memory, down_elements_count_up=False, background=BACKGROUND):
    failure = first_failure(memory, down_elements_count_up, background)
    return None if failure is None else failure[1:]


# fault-free port

def test_read_returns_written_word():
    memory = Memory()
    write(memory, 3, 0xA5C3)
    write(memory, 4, 0x1234)
    assert read(memory, 3) == 0xA5C3
    assert read(memory, 4) == 0x1234


def test_q_holds_through_writes_and_idle_cycles():
    memory = Memory()
    write(memory, 1, 0x00FF)
    assert read(memory, 1) == 0x00FF
    write(memory, 1, 0xFF00)
    assert memory.clock(0, 0, 1, 0) is None
    assert memory.clock(0, 1, 1, 0xFFFF) is None
    assert memory.q == 0x00FF
    assert memory.peek(1) == 0xFF00


def test_fill_sets_every_word():
    memory = Memory(fill=list(range(16)))
    assert [read(memory, address) for address in range(16)] == list(range(16))
    with pytest.raises(ValueError):
        Memory(fill=[0] * 15)


# cell faults

def test_stuck_at_zero_and_one():
    memory = Memory()
    memory.stuck_at(5, 3, 0)
    memory.stuck_at(9, 12, 1)
    write(memory, 5, 0xFFFF)
    write(memory, 9, 0x0000)
    assert read(memory, 5) == 0xFFF7
    assert read(memory, 9) == 0x1000


def test_stuck_at_one_holds_from_the_start():
    memory = Memory()
    memory.stuck_at(2, 0, 1)
    assert memory.peek(2) == 0x0001


def test_transition_up_fails_only_rising():
    memory = Memory()
    memory.transition(10, 5, rising=True)
    write(memory, 10, 0xFFFF)
    assert read(memory, 10) == 0xFFDF
    memory = Memory(fill=0xFFFF)
    memory.transition(10, 5, rising=True)
    write(memory, 10, 0x0000)
    write(memory, 10, 0xFFFF)
    assert read(memory, 10) == 0xFFDF


def test_transition_down_fails_only_falling():
    memory = Memory(fill=0xFFFF)
    memory.transition(3, 7, rising=False)
    write(memory, 3, 0x0000)
    assert read(memory, 3) == 0x0080
    memory = Memory()
    memory.transition(3, 7, rising=False)
    write(memory, 3, 0xFFFF)
    assert read(memory, 3) == 0xFFFF


def test_coupling_sets_victim_on_the_named_edge_only():
    memory = Memory()
    memory.coupling(11, 4, 2, rising=False, value=1)
    write(memory, 11, 0xFFFF)
    assert memory.peek(4) == 0x0000
    write(memory, 11, 0x0000)
    assert memory.peek(4) == 0x0004
    assert memory.peek(11) == 0x0000


def test_coupling_clears_and_inverts():
    memory = Memory(fill=0xFFFF)
    memory.coupling(2, 13, 14, rising=True, value=0)
    memory.coupling(2, 7, 1, rising=False)
    write(memory, 2, 0x0000)
    assert memory.peek(7) == 0xFFFD
    assert memory.peek(13) == 0xFFFF
    write(memory, 2, 0xFFFF)
    assert memory.peek(13) == 0xBFFF
    write(memory, 2, 0x0000)
    assert memory.peek(7) == 0xFFFF


def test_coupling_without_a_transition_does_nothing():
    memory = Memory(fill=0xFFFF)
    memory.coupling(2, 13, 14, rising=True, value=0)
    write(memory, 2, 0xFFFF)
    assert memory.peek(13) == 0xFFFF


# decoder and read path faults

def test_address_reaching_another_row():
    memory = Memory()
    memory.decode(7, 12)
    write(memory, 7, 0xBEEF)
    assert memory.peek(7) == 0x0000
    assert memory.peek(12) == 0xBEEF
    write(memory, 12, 0x1111)
    assert read(memory, 7) == 0x1111


def test_address_reaching_no_row_returns_the_held_value():
    memory = Memory()
    memory.decode(9, None)
    write(memory, 8, 0x0F0F)
    write(memory, 9, 0xFFFF)
    assert memory.cells == [0x0000] * 8 + [0x0F0F] + [0x0000] * 7
    assert read(memory, 8) == 0x0F0F
    assert read(memory, 9) == 0x0F0F


def test_held_read_keeps_only_the_masked_columns():
    memory = Memory()
    memory.held_read(6, 1 << 9)
    write(memory, 5, 0xFFFF)
    write(memory, 6, 0x0000)
    assert read(memory, 5) == 0xFFFF
    assert read(memory, 6) == 0x0200
    write(memory, 7, 0x0000)
    assert read(memory, 7) == 0x0000
    assert read(memory, 6) == 0x0000


def test_held_read_is_invisible_after_equal_data():
    memory = Memory()
    memory.held_read(6)
    write(memory, 5, 0x1234)
    write(memory, 6, 0x1234)
    assert read(memory, 5) == 0x1234
    assert read(memory, 6) == 0x1234


def test_bad_arguments_raise():
    memory = Memory()
    for call in (lambda: memory.stuck_at(16, 0, 0), lambda: memory.stuck_at(0, 16, 0),
                 lambda: memory.stuck_at(0, 0, 2), lambda: memory.coupling(3, 3, 0, True),
                 lambda: memory.coupling(3, 4, 0, True, value=2), lambda: memory.decode(0, 16),
                 lambda: memory.held_read(4, 0), lambda: memory.clock(1, 0, 16, 0)):
        with pytest.raises(ValueError):
            call()


# known answers of March C- on the row-stripe background

def test_march_passes_a_fault_free_memory():
    assert march(Memory(fill=0x5A5A)) is None


@pytest.mark.parametrize("down_elements_count_up", [False, True])
def test_march_finds_aggressor_below_either_way(down_elements_count_up):
    memory = Memory()
    memory.coupling(2, 13, 14, rising=True, value=0)
    assert march(memory, down_elements_count_up) == (13, 0x1555)


def test_aggressor_above_needs_the_down_elements():
    memory = Memory()
    memory.coupling(11, 4, 2, rising=False, value=1)
    assert march(memory) == (4, 0xAAAE)
    memory = Memory()
    memory.coupling(11, 4, 2, rising=False, value=1)
    assert march(memory, down_elements_count_up=True) is None


def test_held_read_escapes_a_solid_background():
    memory = Memory()
    memory.held_read(6)
    for address in range(16):
        write(memory, address, 0x0000)
    assert [read(memory, address) for address in range(16)] == [0x0000] * 16
    assert march(memory) == (6, 0xAAAA)


def test_bridge_reads_the_and_of_both_outputs():
    memory = Memory()
    memory.bridge(3, 4)
    write(memory, 0, 0x0008)
    write(memory, 1, 0x0018)
    write(memory, 2, 0xFFE7)
    assert read(memory, 0) == 0x0000
    assert read(memory, 1) == 0x0018
    assert read(memory, 2) == 0xFFE7
    assert memory.q == 0xFFE7


def test_bridge_escapes_the_solid_stripe_only():
    memory = Memory()
    memory.bridge(3, 4)
    assert march(memory, background=0x0000) is None
    memory = Memory()
    memory.bridge(3, 4)
    assert march(memory) == (0, 0x5545)


def test_bad_bridge_raises():
    memory = Memory()
    for call in (lambda: memory.bridge(3, 3), lambda: memory.bridge(16, 2)):
        with pytest.raises(ValueError):
            call()


# Stated in logical values of the March run, the first falls the aggressor above its victim to
# 0, and the second falls the aggressor below its victim to 1; physical bits follow 5555 hex.

def test_coupling_seen_first_by_down_r1_w0():
    memory = Memory()
    memory.coupling(12, 5, 6, rising=True, value=0)
    assert first_failure(memory) == ("down r1,w0", 5, word_of(5, 1) & ~(1 << 6))


def test_coupling_seen_first_by_the_last_r0():
    memory = Memory()
    memory.coupling(3, 10, 9, rising=True, value=1)
    assert first_failure(memory) == ("r0", 10, word_of(10, 0) | (1 << 9))
