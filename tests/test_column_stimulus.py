import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("column_stimulus", ROOT / "benches/stimulus/column.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


def reads():
    return [(cycle, row, bit) for cycle, (kind, row, bit) in enumerate(stimulus.schedule())
            if kind == "read"]


def test_every_row_written_both_ways():
    writes = {(row, bit) for kind, row, bit in stimulus.schedule() if kind == "write"}
    assert writes == {(row, bit) for row in range(16) for bit in (0, 1)}


def test_every_row_read_both_ways_after_the_opposite_value():
    scored = reads()
    assert {(row, bit) for _, row, bit in scored} >= {(row, bit) for row in range(16) for bit in (0, 1)}
    bits = [bit for _, _, bit in scored]
    assert all(first != second for first, second in zip(bits, bits[1:]))


def test_each_read_expects_what_was_last_written():
    stored = {}
    for kind, row, bit in stimulus.schedule():
        if kind == "write":
            stored[row] = bit
        elif kind == "read":
            assert stored[row] == bit


def test_known_sample_times():
    text = stimulus.render()
    # the first read is cycle 16 (85 ns), captured on the next edge and sampled mid-cycle
    assert ".meas tran q_16 find v(qcap) at=92.5n" in text
    assert ".meas tran q_64 find v(qcap) at=332.5n" in text
    assert ".param t_stop=335n" in text
    assert ".meas tran bits_checked param='33'" in text
    summed = re.search(r"\.meas tran bit_errors param='([^']*)'", text).group(1)
    assert summed.split(" + ") == [f"miss_{cycle}" for cycle, _, _ in reads()]


def test_wordline_pulses_fall_inside_the_high_phase():
    text = stimulus.render()
    source = re.search(r"vsrc_rwl0 rwl_src0 0 pwl\(\n((?:\+ .*\n)+)", text).group(1)
    times = [float(word[:-1]) for word in source.replace("+", " ").replace(")", " ").split()
             if word.endswith("n")]
    assert times == [0, 85, 85.1, 87.25, 87.35, 95, 95.1, 97.25, 97.35, 250, 250.1, 252.25, 252.35]


def pulses(text, name):
    source = re.search(rf"{name} \S+ 0 pwl\(\n((?:\+ .*\n)+)", text).group(1)
    words = source.replace("+", " ").replace(")", " ").split()
    points = [(float(time[:-1]), level != "0") for time, level in zip(words[0::2], words[1::2])]
    edges = [time for (time, level), (_, after) in zip(points, points[1:]) if level != after]
    return list(zip(edges[0::2], edges[1::2]))


def test_data_lines_high_only_around_the_write_of_their_value():
    text = stimulus.render()
    data = {1: pulses(text, "vsrc_d"), 0: pulses(text, "vsrc_db")}
    wordline = {row: pulses(text, f"vsrc_wwl{row}") for row in range(16)}
    expected = {0: [], 1: []}
    for cycle, (kind, row, bit) in enumerate(stimulus.schedule()):
        if kind == "write":
            rise, fall = wordline[row].pop(0)
            expected[bit].append((rise, fall))
    for bit in (0, 1):
        assert len(data[bit]) == len(expected[bit])
        for (rise, fall), (open_at, close_at) in zip(data[bit], expected[bit]):
            assert rise <= open_at
            assert 0.2 <= fall - close_at <= 0.5
    starts = sorted(data[0] + data[1])
    assert all(first[1] < second[0] for first, second in zip(starts, starts[1:]))


def test_committed_stimulus_is_current():
    assert stimulus.main(["--check"]) == 0


@pytest.mark.parametrize("content", [None, "", "* garbled\n.param t_stop=1n\n"])
def test_check_fails_on_missing_or_altered_file(tmp_path, monkeypatch, content):
    path = tmp_path / "column.spice"
    if content is not None:
        path.write_text(content)
    monkeypatch.setattr(stimulus, "OUTPUT", path)
    assert stimulus.main(["--check"]) == 1
