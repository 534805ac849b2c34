import dataclasses
import re
import shutil
import sys
from pathlib import Path

import pytest

from outread import patterns, waves

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import synthetic  # noqa: E402

FUNCTION = patterns.BENCHES["function"]
WALK = patterns.BENCHES["walk"]
ACCESS = patterns.BENCHES["access"]


def written(tmp_path, bench, traces, stop_ns):
    (tmp_path / f"{bench.name}.waves").write_text(synthetic.text(traces, stop_ns))
    return tmp_path


def figures(bench, folder):
    lines = []
    values = dict(waves.score(bench, folder, report=lines.append))
    return values, lines


# sequences

def test_function_holds_the_three_patterns():
    plan = patterns.schedule(FUNCTION)
    assert len(plan.cycles) - 1 == 96
    assert [item.expected for item in plan.reads[:2]] == [0x5555 ^ 0xFFFF, 0x5555]
    assert plan.reads[0].expected == patterns.checkerboard(0) == 0xAAAA
    assert [item.expected for item in plan.reads[16:18]] == [0x5555, 0xAAAA]
    assert [item.expected for item in plan.reads[32:]] == [1 << word for word in range(16)]


def test_walk_reads_every_word_once_with_one_bit_each():
    plan = patterns.schedule(WALK)
    assert [item.address for item in plan.reads] == list(range(16))
    assert [bin(item.expected).count("1") for item in plan.reads] == [1] * 16


def test_reads_carry_the_inverse_on_d():
    plan = patterns.schedule(FUNCTION)
    for item in plan.reads:
        assert plan.cycles[item.index].data == item.expected ^ 0xFFFF


def test_flop_inputs_change_well_away_from_the_clock():
    for bench in patterns.BENCHES.values():
        if bench.launch != "flop":
            continue
        plan = patterns.schedule(bench)
        for time, _ in plan.changes:
            nearest = min(abs(time - edge) for edge in plan.clock_edges)
            assert nearest >= 1.0, (bench.name, time)


def test_access_moves_q_both_ways_and_switches_every_input_both_ways():
    plan = patterns.schedule(ACCESS)
    moves = [(item.previous >> 15 & 1, item.expected >> 15 & 1) for item in plan.reads if item.previous is not None]
    assert all(before != after for before, after in moves)
    far = [item for item in plan.reads if item.address == 15]
    assert {item.expected >> 15 & 1 for item in far} == {0, 1}
    for signal in ACCESS.signals:
        levels = [cycle.level(signal) for cycle in plan.cycles]
        steps = {(before, after) for before, after in zip(levels, levels[1:]) if before != after}
        assert steps == {(0, 1), (1, 0)}, signal
    for (time, _), edge in zip(plan.changes, plan.clock_edges):
        assert edge - time == pytest.approx(patterns.T_SU_NS)


def test_access_read_after_write_carries_the_opposite_data():
    plan = patterns.schedule(ACCESS)
    after_write = [item for item in plan.reads if plan.cycles[item.index - 1].kind == "write"]
    assert after_write
    for item in after_write:
        assert plan.cycles[item.index].data == item.expected ^ 0xFFFF


def test_energy_windows_flip_every_bit_or_none():
    plan = patterns.schedule(patterns.BENCHES["energy"])
    for start, stop, flips in (("alternate_start", "alternate_stop", 0xFFFF), ("repeat_start", "repeat_stop", 0)):
        inside = [item for item in plan.reads if plan.marks[start] <= item.edge_ns < plan.marks[stop]]
        assert len(inside) == patterns.ENERGY_READS
        assert all(item.expected ^ item.previous == flips for item in inside)
        assert len({plan.cycles[item.index].data for item in inside}) == 1


def test_power_window_is_random_reads_and_writes_after_every_word():
    plan = patterns.schedule(patterns.BENCHES["power"])
    inside = [cycle for edge, cycle in zip(plan.edges, plan.cycles)
              if plan.marks["power_start"] <= edge < plan.marks["power_stop"]]
    assert len(inside) == patterns.POWER_CYCLES
    assert sum(cycle.kind == "read" for cycle in inside) == patterns.POWER_CYCLES // 2
    before = [cycle for edge, cycle in zip(plan.edges, plan.cycles) if edge < plan.marks["power_start"]]
    assert sorted(cycle.address for cycle in before if cycle.kind == "write") == list(range(16))
    assert all(item.expected is not None for item in plan.reads)


def standby_level(value, state):
    """The level, 0 or 1, that a generated standby setting takes in one state."""
    if value in ("0", "{vdd}"):
        return int(value == "{vdd}")
    match = re.fullmatch(r"\{vdd\*\((.*)\)\}", value)
    assert match, value
    choice = match.group(1)
    while "?" in choice:
        condition, rest = choice.split("?", 1)
        chosen, choice = rest.split(":", 1)
        if int(condition.removeprefix("state==")) == state:
            return int(chosen)
    return int(choice)


def standby_settings():
    settings = {}
    for line in patterns.stimulus_text("standby").splitlines():
        if line.startswith(".ic"):
            for item in line.split()[1:]:
                node, value = item.split("=", 1)
                settings[node] = value
        elif line.startswith("vsrc_d"):
            name, _, _, value = line.split()
            settings[name] = value
    return settings


def test_standby_sets_every_cell_in_every_state():
    settings = standby_settings()
    cells = [node for node in settings if node.endswith("_q)")]
    assert len(cells) == 256
    for state, name in enumerate(patterns.STANDBY_STATES):
        words, held, pins = patterns.standby_state(name)
        for column in range(16):
            for row in range(16):
                node = f"v(xdut.xcol{column}.xcell{row}_q)"
                assert standby_level(settings[node], state) == words[row] >> column & 1
                assert standby_level(settings[node[:-1] + "b)"], state) == 1 - (words[row] >> column & 1)
            rbl = standby_level(settings[f"v(xdut.xcol{column}.rbl)"], state)
            assert rbl == held >> column & 1
            assert standby_level(settings[f"v(xdut.xolat{column}.x)"], state) == 1 - rbl
            assert standby_level(settings[f"vsrc_d{column}"], state) == pins >> column & 1


def test_standby_level_reads_each_state():
    assert [standby_level("{vdd*(state==0?1:state==1?0:1)}", state) for state in range(3)] == [1, 0, 1]
    assert [standby_level("{vdd}", state) for state in range(3)] == [1, 1, 1]
    assert [standby_level("0", state) for state in range(3)] == [0, 0, 0]


def test_standby_states_are_the_checkerboard_its_inverse_and_all_ones_against_rbl_low():
    assert patterns.STANDBY_STATES == ("checkerboard", "inverse", "all_ones")
    words, held, pins = patterns.standby_state("checkerboard")
    inverse = patterns.standby_state("inverse")
    assert words[0] == 0xAAAA and words[1] == 0x5555
    assert (held, pins) == (words[0], words[15])
    assert inverse[0] == [word ^ 0xFFFF for word in words]
    assert patterns.standby_state("all_ones") == ([0xFFFF] * 16, 0, 0)
    with pytest.raises(ValueError):
        patterns.standby_state("stripes")


# stimulus

def test_committed_stimulus_matches_its_generator():
    assert patterns.stale_stimulus() == []


def test_changed_or_missing_stimulus_is_found(tmp_path):
    shutil.copytree(patterns.ROOT / patterns.STIMULUS_DIR, tmp_path / patterns.STIMULUS_DIR)
    path = patterns.stimulus_path("walk", tmp_path)
    path.write_text(path.read_text().replace("{vdd}", "1.2", 1))
    patterns.stimulus_path("energy", tmp_path).unlink()
    assert patterns.stale_stimulus(tmp_path) == ["walk", "energy"]


def test_stimulus_says_it_is_generated():
    for name in patterns.STIMULI:
        first = patterns.stimulus_text(name).split("\n")[0]
        assert first == f"* generated by python3 -m outread.patterns stimulus {name}; do not edit"


# reads

def test_clean_function_run_has_no_errors(tmp_path):
    values, lines = figures(FUNCTION, written(tmp_path, FUNCTION, *synthetic.captured(FUNCTION)))
    assert values == {"bit_errors": 0, "bits_checked": 48}
    assert lines == []


def test_wrong_bit_counts(tmp_path):
    plan = patterns.schedule(FUNCTION)
    one = next(number for number, item in enumerate(plan.reads) if item.expected >> 15 & 1)
    zero = next(number for number, item in enumerate(plan.reads) if not item.expected >> 15 & 1)
    traces = synthetic.captured(FUNCTION, {(one, 15): 0.0, (zero, 15): 1.2})
    values, lines = figures(FUNCTION, written(tmp_path, FUNCTION, *traces))
    assert values == {"bit_errors": 2, "bits_checked": 48}
    assert len(lines) == 2


def test_wrong_bit_in_one_column_of_the_macro(tmp_path):
    traces = synthetic.captured(WALK, {(5, 5): 0.0, (7, 2): 1.2})
    values, lines = figures(WALK, written(tmp_path, WALK, *traces))
    assert values == {"bit_errors": 2, "bits_checked": 256}
    assert "bit 5 is 0" in lines[0] and "bit 2 is 1" in lines[1]


@pytest.mark.parametrize("volts", [0.37, 0.6, 0.83])
def test_undecided_level_counts(tmp_path, volts):
    traces = synthetic.captured(FUNCTION, {(0, 15): volts})
    values, lines = figures(FUNCTION, written(tmp_path, FUNCTION, *traces))
    assert values["bit_errors"] == 1
    assert "undecided" in lines[0]


@pytest.mark.parametrize("volts, errors", [(0.35, 0), (0.85, 1)])
def test_levels_just_inside_the_rails_decide(tmp_path, volts, errors):
    plan = patterns.schedule(FUNCTION)
    number = next(index for index, item in enumerate(plan.reads) if not item.expected >> 15 & 1)
    traces = synthetic.captured(FUNCTION, {(number, 15): volts})
    values, _ = figures(FUNCTION, written(tmp_path, FUNCTION, *traces))
    assert values["bit_errors"] == errors


def test_read_of_a_word_never_written_counts(tmp_path):
    bench = dataclasses.replace(FUNCTION, items=(patterns.write(0, 0x8000), patterns.read(3, 0), patterns.read(0, 0)))
    values, lines = figures(bench, written(tmp_path, bench, *synthetic.captured(bench)))
    assert values == {"bit_errors": 1, "bits_checked": 2}
    assert "never written" in lines[0]


# broken input

def test_missing_folder_or_file_fails(tmp_path):
    with pytest.raises(waves.ScoreError, match="missing"):
        waves.score(FUNCTION, tmp_path)


def test_missing_column_fails(tmp_path):
    traces, stop = synthetic.captured(FUNCTION)
    del traces["v(qcap)"]
    with pytest.raises(waves.ScoreError, match="no column v\\(qcap\\)"):
        waves.score(FUNCTION, written(tmp_path, FUNCTION, traces, stop))


def test_early_end_fails(tmp_path):
    traces, stop = synthetic.captured(FUNCTION)
    with pytest.raises(waves.ScoreError, match="ends at"):
        waves.score(FUNCTION, written(tmp_path, FUNCTION, traces, stop - 3.0))


@pytest.mark.parametrize("case", ["garbled_row", "short_row", "no_header", "not_finite", "backwards", "empty"])
def test_garbled_file_fails(tmp_path, case):
    shutil.copy(CASES / f"{case}.waves", tmp_path / "function.waves")
    with pytest.raises(waves.ScoreError):
        waves.score(FUNCTION, tmp_path)


def test_unscored_bench_refuses(tmp_path):
    with pytest.raises(waves.ScoreError, match="own figures"):
        waves.score(patterns.BENCHES["power"], tmp_path)


def test_command_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert waves.main(["score", "function"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    written(tmp_path, WALK, *synthetic.captured(WALK, {(0, 0): 0.6}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.main(["score", "walk"]) == 0
    assert capsys.readouterr().out == "bit_errors = 1\nbits_checked = 256\n"


def test_command_fails_on_a_broken_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled_row.waves", tmp_path / "walk.waves")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.main(["score", "walk"]) == 1
    assert capsys.readouterr().out == ""


# access

def test_access_times_from_known_edges(tmp_path):
    values, lines = figures(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, rise_ns=0.9, fall_ns=0.6)))
    assert float(values["t_access_rise_ns"]) == pytest.approx(0.9, abs=1e-3)
    assert float(values["t_access_fall_ns"]) == pytest.approx(0.6, abs=1e-3)
    assert float(values["t_access_ns"]) == pytest.approx(0.9, abs=1e-3)
    assert values["bit_errors"] == 0 and values["bits_checked"] == len(patterns.schedule(ACCESS).reads)
    assert float(values["t_su_applied_ns"]) == pytest.approx(patterns.T_SU_NS, abs=1e-4)
    assert lines == []


def test_access_worst_when_fall_is_slower(tmp_path):
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, rise_ns=0.55, fall_ns=1.3)))
    assert float(values["t_access_rise_ns"]) == pytest.approx(0.55, abs=1e-3)
    assert float(values["t_access_fall_ns"]) == pytest.approx(1.3, abs=1e-3)
    assert float(values["t_access_ns"]) == pytest.approx(1.3, abs=1e-3)


def test_access_takes_the_slowest_read(tmp_path):
    plan = patterns.schedule(ACCESS)
    rising = [number for number, item in enumerate(plan.reads) if item.previous is not None and item.expected & 0x8000]
    traces = synthetic.access(ACCESS, rise_ns=0.7, fall_ns=0.6, slow={rising[-1]: 0.25, rising[0]: 0.1})
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *traces))
    assert float(values["t_access_rise_ns"]) == pytest.approx(0.95, abs=1e-3)


@pytest.mark.parametrize("on, off, worst", [(20.0, -35.0, 35.0), (-42.0, 12.0, 42.0), (8.0, 3.0, 8.0)])
def test_wordline_skew_is_the_worst_magnitude(tmp_path, on, off, worst):
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, skew_on_ps=on, skew_off_ps=off)))
    assert float(values["rwl_skew_ps"]) == pytest.approx(worst, abs=0.1)


def test_setup_within_tolerance_is_printed(tmp_path):
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, late_input="a2", late_ps=8.0)))
    assert float(values["t_su_applied_ns"]) == pytest.approx(patterns.T_SU_NS - 0.008, abs=1e-4)


@pytest.mark.parametrize("late", [15.0, -15.0])
def test_setup_off_by_more_than_tolerance_fails(tmp_path, late):
    with pytest.raises(waves.ScoreError, match="input we"):
        waves.score(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, late_input="we", late_ps=late)))


def test_read_that_never_moves_q_fails(tmp_path):
    plan = patterns.schedule(ACCESS)
    number = next(index for index, item in enumerate(plan.reads) if item.previous is not None)
    with pytest.raises(waves.ScoreError, match="never"):
        waves.score(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, dead_read=number)))


def test_access_counts_a_wrong_stored_bit(tmp_path):
    traces, stop = synthetic.access(ACCESS)
    wrong = synthetic.captured(ACCESS, {(5, 15): 0.6})[0]["v(qcap)"]
    traces["v(qcap)"] = wrong
    values, lines = figures(ACCESS, written(tmp_path, ACCESS, traces, stop))
    assert values["bit_errors"] == 1


def test_access_missing_wordline_probe_fails(tmp_path):
    traces, stop = synthetic.access(ACCESS)
    del traces[patterns.RWLB_PROBE]
    with pytest.raises(waves.ScoreError, match="no column"):
        waves.score(ACCESS, written(tmp_path, ACCESS, traces, stop))


def test_access_extra_clock_edge_fails(tmp_path):
    traces, stop = synthetic.access(ACCESS)
    traces["v(clk)"].move(stop - 1.0, 1.2).move(stop - 0.5, 0.0)
    with pytest.raises(waves.ScoreError, match="rises"):
        waves.score(ACCESS, written(tmp_path, ACCESS, traces, stop))


# the receiver's 10 % band is crossed 40 % of a ramp past its 50 % point
BAND_NS = 0.4 * synthetic.RAMP_NS
WINDOW_NS = synthetic.ENABLE_NS + patterns.DUTY * patterns.PERIOD_NS


def moving_reads():
    plan = patterns.schedule(ACCESS)
    return [number for number, item in enumerate(plan.reads)
            if item.previous is not None and (item.expected ^ item.previous) & 0x8000]


def test_window_slack_from_known_edges(tmp_path):
    traces = synthetic.access(ACCESS, receiver_rise_ns=0.7, receiver_fall_ns=0.5)
    values, lines = figures(ACCESS, written(tmp_path, ACCESS, *traces))
    assert float(values["window_slack_ps"]) == pytest.approx((WINDOW_NS - 0.7 - BAND_NS) * 1000, abs=0.5)
    assert lines == []


@pytest.mark.parametrize("rise, fall", [(1.1, 0.4), (0.4, 1.3)])
def test_window_slack_takes_the_slower_edge(tmp_path, rise, fall):
    traces = synthetic.access(ACCESS, receiver_rise_ns=rise, receiver_fall_ns=fall)
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *traces))
    assert float(values["window_slack_ps"]) == pytest.approx((WINDOW_NS - max(rise, fall) - BAND_NS) * 1000, abs=0.5)


def test_window_slack_takes_the_latest_read(tmp_path):
    late = moving_reads()
    traces = synthetic.access(ACCESS, receiver_rise_ns=0.6, receiver_fall_ns=0.6,
                              late_receiver={late[-1]: 0.35, late[0]: 0.1})
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *traces))
    assert float(values["window_slack_ps"]) == pytest.approx((WINDOW_NS - 0.6 - 0.35 - BAND_NS) * 1000, abs=0.5)


def test_receiver_settling_after_enr_gives_negative_slack(tmp_path):
    traces = synthetic.access(ACCESS, late_receiver={moving_reads()[1]: 2.0})
    values, _ = figures(ACCESS, written(tmp_path, ACCESS, *traces))
    assert float(values["window_slack_ps"]) < -200


def test_receiver_that_never_settles_is_reported(tmp_path):
    number = moving_reads()[2]
    values, lines = figures(ACCESS, written(tmp_path, ACCESS, *synthetic.access(ACCESS, stuck_receiver=number)))
    assert float(values["window_slack_ps"]) == pytest.approx((WINDOW_NS - patterns.PERIOD_NS) * 1000, abs=1.0)
    assert any("not settled" in line for line in lines)


def test_window_slack_needs_the_receiver_probe(tmp_path):
    traces, stop = synthetic.access(ACCESS)
    del traces[patterns.RECEIVER_PROBE]
    with pytest.raises(waves.ScoreError, match="no column"):
        waves.score(ACCESS, written(tmp_path, ACCESS, traces, stop))


def test_enable_that_stays_high_fails(tmp_path):
    traces, stop = synthetic.access(ACCESS)
    traces[patterns.ENABLE_PROBE] = synthetic.Trace(synthetic.VDD)
    with pytest.raises(waves.ScoreError, match="falls 0 times"):
        waves.score(ACCESS, written(tmp_path, ACCESS, traces, stop))


def test_every_far_read_follows_a_cycle_that_is_not_a_read():
    plan = patterns.schedule(ACCESS)
    for item in plan.reads:
        if item.address == patterns.WORDS - 1:
            assert plan.cycles[item.index - 1].kind != "read", item.index


def test_calibration_run_holds_both_edges_of_every_input():
    plan = patterns.schedule(ACCESS)
    stop = patterns.calibration_stop(plan, ACCESS.signals)
    for signal in ACCESS.signals:
        levels = [0] + [cycle.level(signal) for cycle in plan.cycles]
        edges = [(edge, after) for edge, before, after in zip(plan.clock_edges, levels, levels[1:]) if before != after]
        first = {after: edge for edge, after in reversed(edges)}
        assert set(first) == {0, 1}, signal
        assert max(first.values()) + 1.0 < stop


def test_calibration_needs_both_edges():
    bench = dataclasses.replace(ACCESS, items=(patterns.write(1, 0xFFFF), patterns.read(1, 0)))
    with pytest.raises(ValueError, match="both ways"):
        patterns.calibration_stop(patterns.schedule(bench), bench.signals)


# neighbour

def neighbour_windows():
    cycles = patterns.neighbour_cycles()
    runs, current = [], []
    for kind, row, levels in cycles:
        if kind == "write":
            current.append((row, levels))
        elif current:
            runs.append(current)
            current = []
    return cycles, runs


def test_neighbour_holds_both_levels_against_the_opposite_cells():
    cycles, runs = neighbour_windows()
    reads = [levels[1] for kind, _, levels in cycles if kind == "read"]
    assert reads == [1, 0]
    assert len(runs) == 2
    for held, run in zip(reads, runs):
        assert {levels[1] for _, levels in run} == {1 - held}


def test_neighbour_toggles_both_neighbours_on_every_write():
    cycles, runs = neighbour_windows()
    for run in runs:
        assert [row for row, _ in run] == list(range(patterns.WORDS))
        before = None
        for _, (left, _, right) in run:
            assert left == right
            assert left != before
            before = left
    starts = [index for index, (kind, _, _) in enumerate(cycles) if kind == "write"]
    for index in (starts[0], starts[patterns.NEIGHBOUR_WRITES]):
        assert cycles[index - 1][2][0] != cycles[index][2][0]


def test_neighbour_stimulus_windows_follow_the_settling_cycles():
    text = patterns.stimulus_text("neighbour")
    params = dict(line.split()[1].split("=") for line in text.splitlines() if line.startswith(".param"))
    edge = patterns.FIRST_EDGE_NS + patterns.PERIOD_NS * (3 + patterns.NEIGHBOUR_SETTLE_CYCLES)
    assert params["t_one_from"] == f"{edge - patterns.NEIGHBOUR_DATA_LEAD_NS - 0.5:g}n"
    assert params["toggles"] == str(patterns.NEIGHBOUR_WRITES)
    assert "vsrc_rwl15 rwl_src15" in text and "vsrc_wwl0 wwl_src0" in text


def neighbour_pulses(text, name):
    source = re.search(rf"v{name} \S+ 0 pwl\(\n((?:\+ .*\n)+)", text).group(1)
    words = source.replace("+", " ").replace(")", " ").split()
    points = [(float(time.rstrip("n")), level != "0") for time, level in zip(words[0::2], words[1::2])]
    edges = [time for (time, level), (_, after) in zip(points, points[1:]) if level != after]
    return list(zip(edges[0::2], edges[1::2]))


def test_neighbour_data_lines_high_only_around_the_write_of_their_value():
    text = patterns.stimulus_text("neighbour")
    cycles = patterns.neighbour_cycles()
    wordlines = [neighbour_pulses(text, f"src_wwl{row}") for row in range(patterns.WORDS)]
    for column in range(patterns.NEIGHBOUR_COLUMNS):
        data = {1: neighbour_pulses(text, f"src_d{column}"), 0: neighbour_pulses(text, f"src_db{column}")}
        expected = {0: [], 1: []}
        for index, (kind, row, levels) in enumerate(cycles):
            if kind in ("fill", "write"):
                edge = patterns.FIRST_EDGE_NS + patterns.PERIOD_NS * index
                opened = [pulse for pulse in wordlines[row if kind == "write" else 0] if pulse[0] == edge]
                assert len(opened) == 1
                expected[levels[column]].append(opened[0])
        for value in (0, 1):
            assert len(data[value]) == len(expected[value])
            for (rise, fall), (open_at, close_at) in zip(data[value], expected[value]):
                assert rise <= open_at
                assert 0.2 <= fall - close_at <= 0.5
        ordered = sorted(data[0] + data[1])
        assert all(first[1] < second[0] for first, second in zip(ordered, ordered[1:]))
