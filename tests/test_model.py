import math

import numpy as np
import pytest

from outread import model

CASES = "tests/cases"


def full_drive(vdd, points=50):
    return np.linspace(0.0, 1e-9, points), np.full(points, vdd)


def constant_table(vdd, current):
    voltage = np.linspace(0.0, vdd, 121)
    wordline = np.linspace(0.0, vdd, 13)
    return voltage, wordline, np.full((wordline.size, voltage.size), current)


@pytest.mark.parametrize("current", [20e-6, -35e-6])
def test_swing_with_constant_current_and_capacitance(current):
    vdd, capacitance = 1.2, 30e-15
    voltage, wordline, table = constant_table(vdd, current)
    drive_time, drive = full_drive(vdd)
    start, stop = (0.0, 0.5) if current > 0 else (vdd, 0.5)
    expected = capacitance * abs(stop - start) / abs(current)
    found = model.swing_time(voltage, wordline, table, np.zeros(voltage.size), np.full(voltage.size, capacitance),
                             drive_time, drive, start, stop, 0.5e-12)
    assert found == pytest.approx(expected, abs=1e-12)


def test_swing_waits_for_the_wordline():
    vdd, capacitance, current = 1.2, 30e-15, 30e-6
    voltage = np.linspace(0.0, vdd, 121)
    wordline = np.linspace(0.0, vdd, 13)
    # the cell conducts only with its wordline above half the supply
    table = np.where(wordline[:, None] >= 0.6, current, 0.0) * np.ones((1, voltage.size))
    drive_time = np.array([0.0, 200e-12, 200.5e-12, 1e-9])
    drive = np.array([0.0, 0.0, vdd, vdd])
    found = model.swing_time(voltage, wordline, table, np.zeros(voltage.size), np.full(voltage.size, capacitance),
                             drive_time, drive, 0.0, 0.6, 0.5e-12)
    assert found == pytest.approx(200e-12 + capacitance * 0.6 / current, abs=2e-12)


def test_swing_against_a_stronger_holder_never_ends():
    vdd = 1.2
    voltage, wordline, table = constant_table(vdd, 10e-6)
    holder = np.where(voltage > 0.3, -20e-6, 0.0)
    drive_time, drive = full_drive(vdd)
    assert math.isinf(model.swing_time(voltage, wordline, table, holder, np.full(voltage.size, 30e-15),
                                       drive_time, drive, 0.0, 0.6, 1e-12))


def test_table_current_is_bilinear():
    voltage = np.array([0.0, 1.0, 2.0])
    wordline = np.array([0.0, 1.0])
    table = np.array([[0.0, 10.0, 20.0], [100.0, 110.0, 120.0]])
    assert model.table_current(table, voltage, wordline, 1.5, 0.25) == pytest.approx(15.0 + 25.0)
    assert model.table_current(table, voltage, wordline, 0.5, 1.0) == pytest.approx(105.0)


def test_receiver_lookup_is_linear_in_log_drive():
    drives = np.array([10e-6, 20e-6, 40e-6])
    delays = np.array([300e-12, 200e-12, 100e-12])
    assert model.interpolate_log(20e-6 * math.sqrt(2), drives, delays) == pytest.approx(150e-12)
    assert model.interpolate_log(80e-6, drives, delays) == pytest.approx(0.0, abs=1e-15)
    assert model.interpolate_log(5e-6, drives, delays) == pytest.approx(400e-12)


def test_column_wires_sum_ground_and_coupling():
    # the capacitors carry no m, so the corner's factor leaves them as they are
    column = model.column_wires(f"{CASES}/column_wires.spice", {"cap_cpara": 1.1})
    assert column.rbl / 1e-15 == pytest.approx(10 + 0.5 + 0.25)
    assert column.rwl / 1e-15 == pytest.approx(0.5 + 1.5)
    assert column.rwlb / 1e-15 == pytest.approx(2)


def test_column_with_rbl_adds_the_port():
    text = model.column_with_rbl(f"{CASES}/column_wires.spice")
    first = text.splitlines()[0].split()
    assert first[1] == "outread_column_rbl" and first[-1] == "rbl"
    assert "outread_cell" not in text


def test_schematic_column_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt outread_column D RXO VDD VSS\nxcell0 a b c outread_cell\n.ends\n")
    with pytest.raises(model.ModelError, match="not the extracted one"):
        model.column_wires(netlist, {"cap_cpara": 1.0})


@pytest.mark.parametrize("text, value", [("10f", 10e-15), ("0.5fF", 0.5e-15), ("1.9868e-16", 1.9868e-16),
                                         ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(model.DataError):
        model.spice_number("1.2.3f")


@pytest.mark.parametrize("name", ["garbled_row.waves", "not_finite.waves", "no_header.waves", "empty.waves",
                                  "missing.waves"])
def test_bad_simulation_output_fails(name):
    with pytest.raises(model.DataError):
        model.read_table(f"{CASES}/{name}", ["time", "v(qcap)"])


def test_missing_column_fails():
    with pytest.raises(model.DataError, match="no column"):
        model.read_table(f"{CASES}/short_row.waves", ["time", "v(rbl)"])


def test_crossing_found_both_ways_and_missing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert model.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert model.crossing(time, values, 0.5, False) == pytest.approx(1.5)
    assert model.crossing(time, values, 0.5, True, 1.0) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.crossing(time, values, 2.0, True)


def test_header_supply_is_moved():
    header = ".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
    assert ".param vdd=1\n" in model.header_at(header, 1.0)
    with pytest.raises(model.ModelError):
        model.header_at(".temp 27\n", 1.0)


def test_deck_parameters_are_replaced_once():
    deck = ".param c_rwl=36f c_rwlb=36f\n.param t_stop=6n\n"
    text = model.set_params(deck, {"c_rwlb": "40f"})
    assert "c_rwl=36f c_rwlb=40f" in text
    with pytest.raises(model.ModelError):
        model.set_params(deck, {"c_wwl": "1f"})


def test_access_error_takes_the_worse_edge():
    parts = {"rise": {"total": 1.10e-9}, "fall": {"total": 1.00e-9}}
    transistors = {"rise": 1.00e-9, "fall": 1.25e-9}
    assert model.error_pct(parts, transistors) == pytest.approx(20.0)
