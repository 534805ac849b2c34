import math
from pathlib import Path

import numpy as np
import pytest

from outread import model
from outread.model import NS

CASES = Path(__file__).parent / "cases"
FF = 1e-15
UA = 1e-6
PS = 1e-12
VDD = 1.2

# receiver and latch delays, linear in log2 of RBL's slope in V/ns, distinct for each edge
DELAYS = {"rise": (100 * PS, -30 * PS), "fall": (60 * PS, -20 * PS)}
LATCHES = {"rise": (40 * PS, -5 * PS), "fall": (70 * PS, -8 * PS)}
SLOPES = np.array([0.25, 0.5, 1.0, 2.0, 4.0]) / NS


def line(pair, slope):
    return pair[0] + pair[1] * math.log2(slope * NS)


def hand_blocks(cell_rise=20 * UA, cell_fall=-40 * UA, holder=2 * UA, capacitance=30 * FF, wire=15 * FF,
                threshold=0.6, clock_to_enr=0.2 * NS, window=2.4 * NS):
    voltage = np.linspace(0.0, VDD, 121)
    wordline = np.linspace(0.0, VDD, 13)
    ones = np.ones((wordline.size, voltage.size))
    return model.Blocks(
        VDD, clock_to_enr, window, np.array([0.0, 5 * NS]), np.array([VDD, VDD]), voltage, wordline,
        {"rise": cell_rise * ones, "fall": cell_fall * ones}, np.full(voltage.size, holder),
        np.full(voltage.size, capacitance), wire, threshold,
        {edge: SLOPES for edge in model.EDGES},
        {edge: np.array([line(DELAYS[edge], slope) for slope in SLOPES]) for edge in model.EDGES},
        {edge: np.array([line(LATCHES[edge], slope) for slope in SLOPES]) for edge in model.EDGES},
        VDD)


def expected_access(edge, load=1.0, cell_rise=20 * UA, cell_fall=-40 * UA, holder=2 * UA):
    capacitance = 30 * FF + (load - 1) * 15 * FF
    net = abs((cell_rise if edge == "rise" else cell_fall) + holder)
    swing = capacitance * 0.6 / net
    slope = net / capacitance
    return {"clock": 0.2 * NS, "swing": swing, "receiver": line(DELAYS[edge], slope),
            "latch": line(LATCHES[edge], slope)}


# access

@pytest.mark.parametrize("load", [1.0, 2.0, 4.0])
@pytest.mark.parametrize("edge", model.EDGES)
def test_access_of_hand_made_blocks(edge, load):
    found = model.access(hand_blocks(), load)[edge]
    expected = expected_access(edge, load)
    for part, value in expected.items():
        assert found[part] == pytest.approx(value, rel=2e-3, abs=1 * PS), part
    assert found["total"] == pytest.approx(sum(expected.values()), rel=2e-3)


def test_delays_follow_the_load():
    light, heavy = model.access(hand_blocks(), 1.0), model.access(hand_blocks(), 4.0)
    # four times the load is 75 fF against 30 fF
    octaves = math.log2(75 / 30)
    for edge in model.EDGES:
        assert heavy[edge]["receiver"] - light[edge]["receiver"] == pytest.approx(
            -DELAYS[edge][1] * octaves, rel=1e-3)
        assert heavy[edge]["latch"] - light[edge]["latch"] == pytest.approx(-LATCHES[edge][1] * octaves, rel=1e-3)


def test_a_lower_supply_scales_the_delays_and_compares_slopes_as_fractions():
    blocks = hand_blocks()
    blocks.vdd, blocks.delay_scale = 0.6, 3.0
    blocks.voltage = np.linspace(0.0, 0.6, 121)
    blocks.wordline = np.linspace(0.0, 0.6, 13)
    blocks.threshold = 0.3
    blocks.wordline_drive = np.array([0.6, 0.6])
    found = model.access(blocks)["rise"]
    slope = 22 * UA / (30 * FF) * 2
    assert found["receiver"] == pytest.approx(3.0 * line(DELAYS["rise"], slope), rel=1e-3)
    assert found["latch"] == pytest.approx(3.0 * line(LATCHES["rise"], slope), rel=1e-3)


def test_the_swing_waits_for_the_later_wordline_in_the_blocks():
    blocks = hand_blocks()
    blocks.wordline_time = np.array([0.0, 0.3 * NS, 0.3 * NS + 1 * PS, 5 * NS])
    blocks.wordline_drive = np.array([0.0, 0.0, VDD, VDD])
    cell = np.where(blocks.wordline[:, None] > 0.5 * VDD, 1.0, 0.0) * np.ones((1, blocks.voltage.size))
    blocks.cell_current = {"rise": 20 * UA * cell, "fall": -40 * UA * cell}
    blocks.holder_current = np.zeros(blocks.voltage.size)
    found = model.access(blocks)["rise"]
    assert found["swing"] == pytest.approx(0.3 * NS + 30 * FF * 0.6 / (20 * UA), abs=3 * PS)


def test_a_read_that_never_starts_is_infinite():
    parts = model.access(hand_blocks(clock_to_enr=math.inf))
    assert all(math.isinf(parts[edge]["total"]) for edge in model.EDGES)
    margins = model.read_margins(hand_blocks(clock_to_enr=math.inf))
    assert all(margin == -math.inf for margin in margins.values())


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_the_worst_edge_is_the_slower(order):
    parts = {order[0]: {"total": 1.3 * NS}, order[1]: {"total": 0.9 * NS}}
    assert model.worst(parts) == 1.3 * NS
    parts = {order[0]: {"total": 0.7 * NS}, order[1]: {"total": 1.1 * NS}}
    assert model.worst(parts) == 1.1 * NS


# read window and held RBL

def test_read_margin_of_hand_made_blocks():
    blocks = hand_blocks(window=1.5 * NS)
    margins = model.read_margins(blocks)
    for edge in model.EDGES:
        parts = expected_access(edge)
        left = 1.5 * NS - parts["receiver"] - parts["latch"]
        assert margins[edge] == pytest.approx(math.log(left / parts["swing"]), abs=5e-3)


def test_a_read_past_the_window_has_a_negative_margin_and_an_empty_window_none():
    blocks = hand_blocks(cell_rise=2 * UA, holder=0.0, window=2.0 * NS)
    margins = model.read_margins(blocks)
    swing = 30 * FF * 0.6 / (2 * UA)
    left = 2.0 * NS - line(DELAYS["rise"], 2 * UA / (30 * FF)) - line(LATCHES["rise"], 2 * UA / (30 * FF))
    assert margins["rise"] == pytest.approx(math.log(left / swing), abs=5e-3)
    assert margins["rise"] < 0 < margins["fall"]
    assert model.read_margins(hand_blocks(window=0.0))["fall"] == -math.inf


def hand_path(holder_scale=1.0, leak_one=1e-9, leak_zero=-2e-9, threshold=0.6):
    voltage = np.linspace(0.0, VDD, 13)
    wordline = np.array([0.0, VDD])
    # the engaged holder pulls towards the nearer rail, most strongly half way to the threshold
    engaged = holder_scale * np.where(voltage < threshold, -np.sin(np.pi * voltage / threshold),
                                      np.sin(np.pi * (voltage - threshold) / (VDD - threshold))) * 1e-7
    cell = {"rise": np.vstack([np.full(voltage.size, leak_one), np.full(voltage.size, 30e-6)]),
            "fall": np.vstack([np.full(voltage.size, leak_zero), np.full(voltage.size, -30e-6)])}
    return model.ReadPath(VDD, voltage, wordline, cell, np.zeros(voltage.size), engaged, threshold)


def test_held_margins_against_sixteen_cells():
    margins = model.held_margins(hand_path())
    assert margins["low"] == pytest.approx(math.log(1e-7 / (16 * 1e-9)))
    assert margins["high"] == pytest.approx(math.log(1e-7 / (16 * 2e-9)))


def test_a_weak_holder_loses_the_held_level():
    margins = model.held_margins(hand_path(holder_scale=0.01))
    assert margins["low"] == pytest.approx(math.log(1e-9 / 16e-9))
    assert margins["low"] < 0 and margins["high"] < 0
    reversed_holder = hand_path()
    reversed_holder.holder_engaged = -reversed_holder.holder_engaged
    assert model.held_margins(reversed_holder) == {"low": -math.inf, "high": -math.inf}


# blocks from hand-made simulation tables

class HandSetup:
    """Stands in for model.Setup: each run writes the tables given for it into its folder."""

    def __init__(self, folder, tables):
        self.folder = Path(folder)
        self.netlist = CASES / "column_wires.spice"
        self.tables = tables
        self.calls = []

    def run(self, deck, name, vdd=None, params=None, netlist=None, words=None):
        self.calls.append((Path(deck).name, name, vdd, params, words))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, table in self.tables.items():
            write_table(folder / file_name, table)
        return folder


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                     for row in rows) + "\n")


def ramp(time, points):
    """A piecewise-linear wave through (time, value) points, sampled at time."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def periphery_table(vdd, clock, enr_rise, enr_fall, rwl_rise, rwlb_fall):
    time = np.arange(0.0, 11 * NS, 5 * PS)
    clock_fall = clock + 2.5 * NS
    table = {"time": time,
             "v(clk)": ramp(time, [(0, 0), (clock - 10 * PS, 0), (clock + 10 * PS, vdd),
                                   (clock_fall - 10 * PS, vdd), (clock_fall + 10 * PS, 0), (1, 0)])}
    table["v(enr)"] = np.zeros(time.size) if enr_rise is None else ramp(
        time, [(0, 0), (enr_rise - 10 * PS, 0), (enr_rise + 10 * PS, vdd)]
        + ([(enr_fall - 10 * PS, vdd), (enr_fall + 10 * PS, 0)] if enr_fall else [])
        + [(1, 0 if enr_fall else vdd)])
    table["v(rwl15)"] = ramp(time, [(0, 0), (rwl_rise - 100 * PS, 0), (rwl_rise + 100 * PS, vdd), (1, vdd)])
    table["v(rwlb15)"] = ramp(time, [(0, vdd), (rwlb_fall - 100 * PS, vdd), (rwlb_fall + 100 * PS, 0), (1, 0)])
    return table


def pulses(vdd, edges, stop):
    """(time, value) points of a wave high from each (rise, fall) pair, held high with no fall."""
    points = [(0, 0)]
    for rise, fall in edges:
        points += [(rise - 10 * PS, 0), (rise + 10 * PS, vdd)]
        points += [(fall - 10 * PS, vdd), (fall + 10 * PS, 0)] if fall else [(stop, vdd)]
    return points + [(stop, points[-1][1])]


def clocked_table(vdd, reads, stop=None):
    """The periphery deck's waves for 200 MHz reads clocked from 1 ns, each read given as ENR's
    delay from its clock edge and its high time; None leaves ENR low, and a high time of None
    leaves it high to the end."""
    edges = [1 * NS + index * 5 * NS for index in range(len(reads))]
    stop = stop or edges[-1] + 5 * NS
    time = np.arange(0.0, stop, 5 * PS)
    enr = [(edge + delay, edge + delay + width if width else None)
           for edge, (delay, width) in zip(edges, reads) if delay is not None]
    # the far row's wordlines follow ENR 0.2 ns later
    wordline = [(rise + 0.2 * NS, fall + 0.2 * NS if fall else None) for rise, fall in enr]
    table = {"time": time,
             "v(clk)": ramp(time, pulses(vdd, [(edge, edge + 2.5 * NS) for edge in edges], stop)),
             "v(enr)": ramp(time, pulses(vdd, enr, stop)),
             "v(rwl15)": ramp(time, pulses(vdd, wordline, stop))}
    table["v(rwlb15)"] = vdd - table["v(rwl15)"]
    return table


MEASURED = 11 * NS
SETTLED_READS = clocked_table(1.2, [(0.3 * NS, 2.5 * NS)] * 3)


@pytest.mark.parametrize("rwl, rwlb", [(1.6 * NS, 1.9 * NS), (1.9 * NS, 1.6 * NS)])
def test_periphery_timing_takes_the_later_wordline(rwl, rwlb):
    timing = model.periphery_timing(periphery_table(VDD, 1.0 * NS, 1.3 * NS, 3.8 * NS, rwl, rwlb), VDD, 1 * NS)
    assert timing.clock_to_enr == pytest.approx(0.3 * NS, abs=1 * PS)
    assert timing.window == pytest.approx(2.5 * NS, abs=1 * PS)
    later = max(rwl, rwlb) - 1.3 * NS
    found = model.crossing(timing.wordline_time, timing.wordline_drive, VDD / 2, True)
    assert found == pytest.approx(later, abs=1 * PS)
    # the drive is kept until the clock falls
    assert timing.wordline_time[-1] == pytest.approx(3.5 * NS - 1.3 * NS, abs=10 * PS)


def test_a_cycle_cut_short_without_enr_never_reads():
    table = periphery_table(0.7, 1.0 * NS, None, None, 9 * NS, 9 * NS)
    short = {name: values[table["time"] < 3.3 * NS] for name, values in table.items()}
    timing = model.periphery_timing(short, 0.7, 1 * NS)
    assert math.isinf(timing.clock_to_enr) and timing.window == 0.0 and not timing.completed


def test_the_deck_measures_a_read_after_two_whole_cycles():
    deck = (model.DECKS / "periphery.sp").read_text()
    assert model.measured_edge(deck) == pytest.approx(MEASURED)
    with pytest.raises(model.ModelError, match="at least one whole cycle"):
        model.measured_edge(deck.replace("cycles=2", "cycles=0"))
    with pytest.raises(model.ModelError, match="t_period 0 times"):
        model.measured_edge(deck.replace("t_period=5n", "period=5n"))


def test_slow_first_reads_do_not_reach_the_measured_one():
    # the first read's latches are still settling, and the second's ENR never rises
    table = clocked_table(VDD, [(0.8 * NS, 2.0 * NS), (None, None), (0.3 * NS, 2.5 * NS)])
    first = model.periphery_timing(table, VDD, 1 * NS)
    assert first.clock_to_enr == pytest.approx(0.8 * NS, abs=1 * PS)
    timing = model.periphery_timing(table, VDD, MEASURED)
    assert timing.completed
    assert timing.clock_to_enr == pytest.approx(0.3 * NS, abs=1 * PS)
    assert timing.window == pytest.approx(2.5 * NS, abs=1 * PS)
    assert model.crossing(timing.wordline_time, timing.wordline_drive, VDD / 2, True) == \
        pytest.approx(0.2 * NS, abs=1 * PS)


@pytest.mark.parametrize("reads, rises", [
    # ENR never rises in the measured cycle
    ([(0.3 * NS, 2.5 * NS), (0.3 * NS, 2.5 * NS), (None, None)], False),
    # the read before it holds ENR high across the measured edge
    ([(0.3 * NS, 2.5 * NS), (0.3 * NS, None), (None, None)], False),
    # ENR rises and has not fallen by the next edge
    ([(0.3 * NS, 2.5 * NS), (0.3 * NS, 2.5 * NS), (0.3 * NS, None)], True),
])
def test_a_measured_read_that_does_not_complete_fails(reads, rises):
    timing = model.periphery_timing(clocked_table(VDD, reads), VDD, MEASURED)
    assert not timing.completed and timing.window == 0.0
    assert math.isfinite(timing.clock_to_enr) == rises


@pytest.mark.parametrize("reached", [0.0, 0.9])
def test_a_measured_read_of_another_row_fails(reached):
    # ENR rises and falls in time, and row 15 never rises or stops short of its rail
    table = clocked_table(VDD, [(0.3 * NS, 2.5 * NS)] * 3)
    measured = table["time"] >= MEASURED
    table["v(rwl15)"] = np.where(measured, np.minimum(table["v(rwl15)"], reached * VDD), table["v(rwl15)"])
    table["v(rwlb15)"] = VDD - table["v(rwl15)"]
    timing = model.periphery_timing(table, VDD, MEASURED)
    assert not timing.completed and timing.window == 0.0
    assert timing.clock_to_enr == pytest.approx(0.3 * NS, abs=1 * PS)


def test_periphery_sweep_stops_below_a_supply_whose_read_does_not_complete(tmp_path):
    supplies = [1.2, 1.0, 0.8, 0.6]
    setup = HandSetup(tmp_path, {})
    folder = tmp_path / "periphery"
    folder.mkdir()
    write_table(folder / "periphery_1.200.waves", SETTLED_READS)
    write_table(folder / "periphery_1.000.waves",
                clocked_table(1.0, [(None, None), (0.6 * NS, 2.4 * NS), (0.4 * NS, 2.5 * NS)]))
    write_table(folder / "periphery_0.800.waves",
                clocked_table(0.8, [(None, None), (None, None), (2.0 * NS, None)]))
    timings = model.periphery(setup, model.Column(15 * FF, 2 * FF, 2 * FF), 100 * FF, supplies)
    deck, _, vdd, params, words = setup.calls[0]
    assert deck == "periphery.sp" and vdd == 1.2
    assert words["SUPPLIES"] == "1.200 1.000 0.800 0.600"
    assert params == {"c_rwl": f"{32 * FF:.6e}", "c_rwlb": f"{32 * FF:.6e}", "c_enr": f"{100 * FF:.6e}",
                      "c_rbl": f"{15 * FF:.6e}"}
    assert timings["1.200"].clock_to_enr == pytest.approx(0.3 * NS, abs=1 * PS)
    assert timings["1.000"].clock_to_enr == pytest.approx(0.4 * NS, abs=1 * PS)
    assert timings["1.000"].window == pytest.approx(2.5 * NS, abs=1 * PS)
    # ENR that never falls before the next edge leaves no window, and the deck stops there
    assert timings["0.800"].clock_to_enr == pytest.approx(2.0 * NS, abs=1 * PS)
    assert timings["0.800"].window == 0.0 and timings["0.800"].simulated
    assert math.isinf(timings["0.600"].clock_to_enr) and not timings["0.600"].simulated


def test_periphery_sweep_missing_a_supply_fails(tmp_path):
    folder = tmp_path / "periphery"
    folder.mkdir()
    write_table(folder / "periphery_1.200.waves", SETTLED_READS)
    with pytest.raises(model.ModelError, match="missing"):
        model.periphery(HandSetup(tmp_path, {}), model.Column(15 * FF, 2 * FF, 2 * FF), 100 * FF, [1.2, 1.0])


def readpath_table(vdd=VDD, rbl_points=12, wordline_points=4):
    voltage = np.linspace(0.0, vdd, rbl_points + 1)
    wordline = np.linspace(0.0, vdd, wordline_points + 1)
    rbl, gate = np.meshgrid(voltage, wordline)
    return {
        "v-sweep": rbl.ravel(),
        # current from the cell storing 1 into vrbl, and from the cell storing 0 out of vsense_zero
        "i(vrbl)": (1e-9 + 30e-6 * gate / vdd * (1 - rbl / vdd)).ravel(),
        "i(vsense_zero)": (2e-9 + 50e-6 * gate / vdd * rbl / vdd).ravel(),
        "i(vsense_rx)": (3e-9 * (rbl / vdd - 0.5)).ravel(),
        "i(vsense_hold)": (-4e-7 * (rbl / vdd - 0.5)).ravel(),
        "v(rwl)": gate.ravel(),
        "v(rxo)": np.clip(vdd - (rbl - 0.45 * vdd) * 10, 0, vdd).ravel(),
    }


def test_read_currents_signs_and_threshold(tmp_path):
    setup = HandSetup(tmp_path, {"readpath_1.200.waves": readpath_table()})
    paths = model.read_currents(setup, [1.2], (12, 4), "readpath")
    assert setup.calls[0][3] == {"rbl_points": "12", "wordline_points": "4"}
    path = paths["1.200"]
    assert path.voltage == pytest.approx(np.linspace(0.0, VDD, 13))
    assert path.wordline == pytest.approx(np.linspace(0.0, VDD, 5))
    assert path.cell["rise"][-1, 0] == pytest.approx(1e-9 + 30e-6, rel=1e-6, abs=0)
    assert path.cell["rise"][0, 3] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert path.cell["fall"][-1, -1] == pytest.approx(-(2e-9 + 50e-6), rel=1e-6, abs=0)
    assert path.cell["fall"][0, 3] == pytest.approx(-2e-9, rel=1e-6, abs=0)
    # the released holder opposes a rising RBL below half the supply and helps above
    assert path.holder[0] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert path.holder[-1] == pytest.approx(-1.5e-9, rel=1e-6, abs=0)
    assert path.holder_engaged[0] == pytest.approx(-2e-7, rel=1e-6, abs=0)
    assert path.holder_engaged[-1] == pytest.approx(2e-7, rel=1e-6, abs=0)
    assert path.threshold == pytest.approx(0.45 * VDD + 0.06)


def test_read_currents_refuse_cells_against_their_data(tmp_path):
    table = readpath_table()
    table["i(vrbl)"] = -table["i(vrbl)"]
    with pytest.raises(model.ModelError, match="towards their data"):
        model.read_currents(HandSetup(tmp_path, {"readpath_1.200.waves": table}), [1.2], (12, 4),
                            "readpath")


def test_rbl_capacitance_of_a_ramp(tmp_path):
    time = np.linspace(0.0, 12 * NS, 2401)
    level = ramp(time, [(0, 0), (2 * NS, 0), (12 * NS, VDD)])
    slope = VDD / (10 * NS)
    capacitance = 20 * FF + 10 * FF * level / VDD
    sweep = np.linspace(0.0, VDD, 121)
    tables = {"threshold.waves": {"v-sweep": sweep, "v(rxo)": np.clip(VDD - (sweep - 0.5) * 12, 0, VDD)},
              "rblcap.waves": {"time": time, "v(rbl)": level,
                               "i(vrbl)": -capacitance * np.where(time > 2 * NS, slope, 0.0)}}
    voltage = np.array([0.3, 0.6, 0.9])
    found, threshold = model.rbl_capacitance(HandSetup(tmp_path, tables), VDD, voltage)
    assert found == pytest.approx(20 * FF + 10 * FF * voltage / VDD, rel=1e-3, abs=0)
    assert threshold == pytest.approx(0.55)


def receiver_table(edge, drive, threshold=0.55, capacitance=30 * FF):
    time = np.arange(0.0, 8 * NS, 1 * PS)
    slope = drive / capacitance
    start = 0.5 * NS
    rising = edge == "rise"
    rbl = np.clip(slope * (time - start), 0, VDD) if rising else np.clip(VDD - slope * (time - start), 0, VDD)
    at_threshold = start + (threshold if rising else VDD - threshold) / slope
    output = at_threshold + line(DELAYS[edge], slope)
    q = output + line(LATCHES[edge], slope)
    # RXO is the inverse of RBL, and Q follows RBL
    rxo = ramp(time, [(0, VDD if rising else 0), (output - 10 * PS, VDD if rising else 0),
                      (output + 10 * PS, 0 if rising else VDD), (1, 0 if rising else VDD)])
    out = ramp(time, [(0, 0 if rising else VDD), (q - 10 * PS, 0 if rising else VDD),
                      (q + 10 * PS, VDD if rising else 0), (1, VDD if rising else 0)])
    return {"time": time, "v(rbl)": rbl, "v(rxo)": rxo, "v(q)": out}


def test_receiver_delays_against_the_slope(tmp_path):
    drives = (5, 10, 20, 40, 80)
    tables = {f"receiver_{edge}_{drive}.waves": receiver_table(edge, drive * UA)
              for edge in model.EDGES for drive in drives}
    slopes, delays, latches = model.receiver(HandSetup(tmp_path, tables), VDD, 0.55)
    for edge in model.EDGES:
        expected = np.array([drive * UA / (30 * FF) for drive in drives])
        assert slopes[edge] == pytest.approx(expected, rel=1e-3)
        assert delays[edge] == pytest.approx([line(DELAYS[edge], slope) for slope in expected], abs=0.5 * PS)
        assert latches[edge] == pytest.approx([line(LATCHES[edge], slope) for slope in expected], abs=0.5 * PS)


def test_receiver_with_too_few_currents_fails(tmp_path):
    tables = {f"receiver_{edge}_{drive}.waves": receiver_table(edge, drive * UA)
              for edge in model.EDGES for drive in (10, 20, 40)}
    with pytest.raises(model.ModelError, match="four or more"):
        model.receiver(HandSetup(tmp_path, tables), VDD, 0.55)


def test_blocks_at_another_supply():
    corner = hand_blocks()
    corner_path = hand_path(threshold=0.5)
    path = hand_path(threshold=0.25)
    path.vdd = 0.6
    path.voltage = np.linspace(0.0, 0.6, 13)
    timing = model.Periphery(0.6, 0.8 * NS, 2.0 * NS, np.array([0.0, 1 * NS]), np.array([0.6, 0.6]))
    blocks = model.supply_blocks(corner, corner_path, timing, path)
    assert blocks.delay_scale == pytest.approx(4.0)
    assert blocks.threshold == pytest.approx(0.25 * 0.6 / 0.5)
    assert blocks.receiver_vdd == VDD and blocks.window == 2.0 * NS
