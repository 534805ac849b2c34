import itertools
import math
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from outread import leakage, patterns
from outread.leakage import LeakageError
from outread.statistics import StatisticsError, normal_cdf, normal_pdf

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
STATE = (1, 0)
OTHER = (0, 1)
THIRD = (1, 1)


def exponential_currents(nominal, scale, rate, supplies=1):
    """Nominal and one term at +1 and -1 sigma of a current nominal + scale (exp(rate x) - 1)."""
    values = [nominal, nominal + scale * math.expm1(rate), nominal + scale * math.expm1(-rate)]
    return np.tile(np.array(values)[:, None], (1, supplies))


def lognormal_moments(nominal, scale, rate):
    mean = nominal + scale * math.expm1(rate ** 2 / 2)
    variance = scale ** 2 * math.exp(rate ** 2) * math.expm1(rate ** 2)
    return mean, math.sqrt(variance)


def maximum_moments(means, sigmas):
    """Mean and sigma of the largest of independent Gaussians, by a numeric integral."""
    x = np.linspace(min(means) - 12 * max(sigmas), max(means) + 12 * max(sigmas), 200001)
    below = [normal_cdf((x - mean) / sigma) for mean, sigma in zip(means, sigmas)]
    density = sum(normal_pdf((x - mean) / sigma) / sigma
                  * np.prod([below[j] for j in range(len(means)) if j != i], axis=0)
                  for i, (mean, sigma) in enumerate(zip(means, sigmas)))
    first = np.trapezoid(x * density, x)
    second = np.trapezoid(x * x * density, x)
    return first, math.sqrt(second - first * first)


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
                OTHER: exponential_currents(1e-9, 0.2e-9, 0.5),
                THIRD: exponential_currents(1.5e-9, 0.4e-9, -0.5)}
    alone = {state: leakage.figures_of({state: values}, {(state,): 100})
             for state, values in currents.items()}
    assert alone[STATE]["mean"] > 1.5 * max(alone[OTHER]["mean"], alone[THIRD]["mean"])
    for order in itertools.permutations(currents):
        worst = leakage.figures_of(currents, {order: 100})
        assert worst["nominal"] == pytest.approx(alone[STATE]["nominal"], rel=1e-9)
        assert worst["mean"] == pytest.approx(alone[STATE]["mean"], rel=1e-6)
        assert worst["sigma"] == pytest.approx(alone[STATE]["sigma"], rel=1e-6)


def test_each_pattern_keeps_its_own_figures():
    currents = {STATE: exponential_currents(3e-9, 1e-9, 0.5),
                OTHER: exponential_currents(1e-9, 0.2e-9, 0.5),
                THIRD: exponential_currents(1.5e-9, 0.4e-9, -0.5)}
    each = leakage.pattern_figures(currents, {(OTHER, THIRD, STATE): 10})
    for figures, (nominal, scale, rate) in zip(each, ((1e-9, 0.2e-9, 0.5), (1.5e-9, 0.4e-9, -0.5),
                                                      (3e-9, 1e-9, 0.5))):
        mean, sigma = lognormal_moments(nominal, scale, rate)
        assert figures["nominal"] == pytest.approx(10 * nominal, rel=1e-9)
        assert figures["mean_plus_3sigma"] == pytest.approx(
            10 * mean + 3 * math.sqrt(10) * sigma, rel=1e-6)


def test_covariance_across_three_states():
    scale, rate = 1e-9, 0.5
    currents = {STATE: exponential_currents(3e-9, scale, rate),
                OTHER: exponential_currents(3e-9, scale, -rate),
                THIRD: exponential_currents(2e-9, 2 * scale, rate)}
    _, mean, covariance = leakage.array_moments(currents, {(STATE, OTHER, THIRD): 4})
    growth = math.exp(rate ** 2)
    variance = scale ** 2 * growth * (growth - 1)
    opposite = scale ** 2 * (1 - growth)
    expected = 4 * np.array([[variance, opposite, 2 * variance],
                             [opposite, variance, 2 * opposite],
                             [2 * variance, 2 * opposite, 4 * variance]])
    assert covariance == pytest.approx(expected, rel=1e-6)
    assert mean[2] == pytest.approx(4 * lognormal_moments(2e-9, 2 * scale, rate)[0], rel=1e-6)


def test_opposite_patterns_raise_the_worst_mean():
    scale, rate = 1e-9, 0.5
    currents = {STATE: exponential_currents(3e-9, scale, rate),
                OTHER: exponential_currents(3e-9, scale, -rate)}
    mean, sigma = lognormal_moments(3e-9, scale, rate)
    covariance = scale ** 2 * math.exp(rate ** 2) * math.expm1(-rate ** 2)
    theta = math.sqrt(2 * sigma ** 2 - 2 * covariance)
    figures = leakage.figures_of(currents, {(STATE, OTHER): 1})
    assert figures["mean"] == pytest.approx(mean + theta / math.sqrt(2 * math.pi), rel=1e-6)


# the maximum of three

def test_maximum_of_three_independent_gaussians():
    means, sigmas = [1.0, 1.3, 0.8], [0.3, 0.2, 0.4]
    exact_mean, exact_sigma = maximum_moments(means, sigmas)
    assert exact_mean > max(means) + 0.05
    for order in itertools.permutations(range(3)):
        mean, sigma = leakage.worst_of([means[i] for i in order],
                                       np.diag([sigmas[i] ** 2 for i in order]))
        assert mean == pytest.approx(exact_mean, rel=2e-3)
        assert sigma == pytest.approx(exact_sigma, rel=3e-2)


def test_maximum_of_three_equal_gaussians():
    mean, sigma = leakage.worst_of([0.0, 0.0, 0.0], np.eye(3))
    assert maximum_moments([0, 0, 0], [1, 1, 1])[0] == pytest.approx(1.5 / math.sqrt(math.pi))
    assert mean == pytest.approx(1.5 / math.sqrt(math.pi), rel=3e-3)
    assert sigma == pytest.approx(maximum_moments([0, 0, 0], [1, 1, 1])[1], rel=3e-2)


def test_dominant_pattern_sets_the_maximum():
    means, sigmas = [10.0, 0.0, 1.0], [0.5, 1.0, 0.8]
    for order in itertools.permutations(range(3)):
        mean, sigma = leakage.worst_of([means[i] for i in order],
                                       np.diag([sigmas[i] ** 2 for i in order]))
        assert mean == pytest.approx(10.0, rel=1e-9)
        assert sigma == pytest.approx(0.5, rel=1e-6)


def test_maximum_carries_the_covariance():
    # the third pattern is a copy of the second, so their maximum is the second itself
    means = [-10.0, 5.0, 5.0]
    covariance = np.array([[1.0, 0.0, 0.0], [0.0, 1.0, 1.0], [0.0, 1.0, 1.0]])
    for order in itertools.permutations(range(3)):
        mean, sigma = leakage.worst_of([means[i] for i in order],
                                       covariance[np.ix_(order, order)])
        assert mean == pytest.approx(5.0, rel=1e-6)
        assert sigma == pytest.approx(1.0, rel=1e-6)


def test_the_standby_patterns():
    cells = leakage.pattern_states()
    assert patterns.STANDBY_STATES == ("checkerboard", "inverse", "all_ones")
    assert sum(cells.values()) == 256
    first = Counter()
    for (state, inverse, ones), count in cells.items():
        assert inverse == tuple(1 - bit for bit in state)
        assert ones == (1, 0)
        first[state] += count
    assert sorted(first) == leakage.every_state()
    assert sorted(first.values()) == [64, 64, 64, 64]


def test_standby_holds_both_bitlines_high():
    for state in leakage.every_state():
        levels = {line.split()[0]: float(line.split()[-1])
                  for line in leakage.sources("x", state, 1.32)}
        assert levels == {"vvdda_x": 1.32, "vwbl_x": 1.32, "vwblb_x": 1.32,
                          "vrbl_x": 1.32 * state[1], "vrwlb_x": 1.32}
    assert leakage.state_label((0, 1)) == "q0_rbl1"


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
    with pytest.raises(LeakageError):
        leakage.figures_of({STATE: exponential_currents(3e-9, 1e-9, 0.5),
                            OTHER: exponential_currents(1e-9, 1e-9, 0.5)},
                           {(STATE, OTHER, THIRD): 1})


def test_cells_without_patterns_fail():
    currents = {STATE: exponential_currents(3e-9, 1e-9, 0.5)}
    with pytest.raises(LeakageError):
        leakage.figures_of(currents, {})
    with pytest.raises(LeakageError):
        leakage.figures_of(currents, {(STATE, STATE, STATE): 1, (STATE, STATE): 1})


def test_garbled_moments_fail():
    with pytest.raises(LeakageError):
        leakage.worst_of([], np.zeros((0, 0)))
    with pytest.raises(LeakageError):
        leakage.worst_of([1.0, 2.0, 3.0], np.eye(2))
    with pytest.raises(LeakageError):
        leakage.worst_of([1.0, np.nan, 3.0], np.eye(3))
    with pytest.raises(LeakageError):
        leakage.worst_of([1.0, 2.0, 3.0], -np.eye(3))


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
