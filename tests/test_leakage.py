import math
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from outread import leakage
from outread.leakage import LeakageError
from outread.statistics import StatisticsError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
STATE = (1, 0, 1)
OTHER = (0, 1, 0)


def exponential_currents(nominal, scale, rate, supplies=1):
    """Nominal and one term at +1 and -1 sigma of a current nominal + scale (exp(rate x) - 1)."""
    values = [nominal, nominal + scale * math.expm1(rate), nominal + scale * math.expm1(-rate)]
    return np.tile(np.array(values)[:, None], (1, supplies))


def lognormal_moments(nominal, scale, rate):
    mean = nominal + scale * math.expm1(rate ** 2 / 2)
    variance = scale ** 2 * math.exp(rate ** 2) * math.expm1(rate ** 2)
    return mean, math.sqrt(variance)


# one term

def test_exponential_term_has_lognormal_moments():
    currents = {STATE: exponential_currents(3e-9, 1e-9, 0.5)}
    figures = leakage.figures_of(currents, {(STATE, STATE): 1})
    mean, sigma = lognormal_moments(3e-9, 1e-9, 0.5)
    assert figures["nominal"] == pytest.approx(3e-9, rel=1e-9)
    assert figures["mean"] == pytest.approx(mean, rel=1e-6)
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-6)
    assert figures["mean_plus_3sigma"] == pytest.approx(mean + 3 * sigma, rel=1e-6)


def test_falling_current_has_the_same_rise_of_the_mean():
    rising = leakage.figures_of({STATE: exponential_currents(3e-9, 1e-9, 0.5)},
                                {(STATE, STATE): 1})
    falling = leakage.figures_of({STATE: exponential_currents(3e-9, 1e-9, -0.5)},
                                 {(STATE, STATE): 1})
    assert falling["mean"] == pytest.approx(rising["mean"], rel=1e-6)
    assert falling["mean"] > 3e-9 * 1.04


def test_same_signed_changes_take_the_parabola():
    currents = {STATE: np.array([[1e-9], [1.3e-9], [1.1e-9]])}
    figures = leakage.figures_of(currents, {(STATE, STATE): 1})
    linear, square = 0.1e-9, 0.2e-9
    assert figures["mean"] == pytest.approx(1e-9 + square, rel=1e-6)
    assert figures["sigma"] == pytest.approx(math.sqrt(linear ** 2 + 2 * square ** 2), rel=1e-6)


def test_noise_sized_changes_stay_small():
    currents = {STATE: np.array([[2e-9], [2e-9 + 1e-18], [2e-9 - 1e-24]])}
    figures = leakage.figures_of(currents, {(STATE, STATE): 1})
    assert figures["mean_plus_3sigma"] == pytest.approx(2e-9, rel=1e-6)


def test_lopsided_term_takes_the_parabola():
    change = leakage.term_change(1.24e-12, -0.04e-12, 2.3e-9)
    assert float(change(np.array(6.0))) == pytest.approx(0.64e-12 * 6 + 0.6e-12 * 36, rel=1e-6)


# the array

def test_cells_add_independently():
    currents = {STATE: exponential_currents(3e-9, 1e-9, 0.5)}
    one = leakage.figures_of(currents, {(STATE, STATE): 1})
    array = leakage.figures_of(currents, {(STATE, STATE): 256})
    assert array["nominal"] == pytest.approx(256 * one["nominal"], rel=1e-9)
    assert array["mean"] == pytest.approx(256 * one["mean"], rel=1e-6)
    assert array["sigma"] == pytest.approx(16 * one["sigma"], rel=1e-6)


def test_worst_pattern_is_the_larger():
    currents = {STATE: exponential_currents(3e-9, 1e-9, 0.5),
                OTHER: exponential_currents(1e-9, 0.2e-9, 0.5)}
    low = leakage.figures_of({OTHER: currents[OTHER]}, {(OTHER, OTHER): 100})
    high = leakage.figures_of({STATE: currents[STATE]}, {(STATE, STATE): 100})
    both = leakage.figures_of(currents, {(STATE, OTHER): 100})
    assert both["nominal"] == pytest.approx(high["nominal"], rel=1e-9)
    assert both["mean"] == pytest.approx(high["mean"], rel=1e-4)
    assert both["mean"] > 2 * low["mean"]


def test_opposite_patterns_raise_the_worst_mean():
    scale, rate = 1e-9, 0.5
    currents = {STATE: exponential_currents(3e-9, scale, rate),
                OTHER: exponential_currents(3e-9, scale, -rate)}
    mean, sigma = lognormal_moments(3e-9, scale, rate)
    covariance = scale ** 2 * math.exp(rate ** 2) * math.expm1(-rate ** 2)
    theta = math.sqrt(2 * sigma ** 2 - 2 * covariance)
    figures = leakage.figures_of(currents, {(STATE, OTHER): 1})
    assert figures["mean"] == pytest.approx(mean + theta / math.sqrt(2 * math.pi), rel=1e-6)


def test_the_standby_patterns():
    pairs = leakage.pattern_pairs()
    assert sum(pairs.values()) == 256
    first = Counter()
    for (state, inverse), count in pairs.items():
        assert inverse == tuple(1 - bit for bit in state)
        assert state[2] == 1 - state[1]
        first[state] += count
    assert sorted(first.values()) == [64, 64, 64, 64]


def test_inflow_is_positive_from_a_supply():
    row = {f"i(v{supply.lower()}_x)": 0.0 for supply in leakage.SUPPLIES}
    row["i(vvdda_x)"] = -2e-9
    row["i(vwbl_x)"] = 1e-9
    flows = leakage.inflows(row, "x")
    assert flows["VDDA"] == pytest.approx(2e-9)
    assert flows["WBL"] == pytest.approx(-1e-9)


# inputs that must fail

def test_missing_sides_fail():
    with pytest.raises(LeakageError):
        leakage.figures_of({STATE: np.array([[1e-9], [2e-9]])}, {(STATE, STATE): 1})


def test_not_finite_fails():
    with pytest.raises(LeakageError):
        leakage.figures_of({STATE: np.array([[1e-9], [np.nan], [1e-9]])}, {(STATE, STATE): 1})


def test_missing_state_fails():
    with pytest.raises(LeakageError):
        leakage.figures_of({STATE: exponential_currents(3e-9, 1e-9, 0.5)}, {(STATE, OTHER): 1})


def test_missing_table_fails(tmp_path):
    with pytest.raises(LeakageError):
        leakage.last_row(tmp_path / "none.txt", ["i(vvdda_x)"])


def test_garbled_table_fails():
    with pytest.raises(LeakageError):
        leakage.last_row(CASES / "garbled.txt", ["i(vvdda_x)"])


def test_short_transient_fails():
    with pytest.raises(LeakageError):
        leakage.last_row(CASES / "short.txt", ["i(vvdda_x)"])


def test_lost_state_fails():
    with pytest.raises(LeakageError):
        leakage.check_stored("x", 1, 0.7, 0.6, 1.32)


def test_vdda_loads():
    column = (ROOT / "spice/outread_column.spice").read_text()
    macro = (ROOT / "spice/outread_macro.spice").read_text()
    leakage.vdda_loads(column, macro)
    with pytest.raises(LeakageError):
        leakage.vdda_loads((CASES / "column_rx_on_vdda.spice").read_text(), macro)
    with pytest.raises(LeakageError):
        leakage.vdda_loads("", macro)


def test_unknown_device_fails(tmp_path):
    text = (CASES / "cell_extra_device.spice").read_text()
    cell = leakage.read_subcircuit(text, "outread_cell")
    with pytest.raises(LeakageError):
        leakage.split_run(tmp_path, tmp_path / "header.spice", cell, leakage.every_state(), 1.32)


def test_header_without_the_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nowhere/nokit.lib mos_tt\n.temp 105\n")
    with pytest.raises(StatisticsError):
        leakage.run(tmp_path, header, ROOT / "tests/cases/leakage/cell_extra_device.spice",
                    105, 1.32)


def test_bench_needs_its_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "outread.leakage", "bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "not set" in result.stderr
