import os
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from outread import margins
from outread.margins import CrossingError, DataFileError, MarginError, SweepError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import margin_curves as curves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# brute-force square search, independent of the diagonal construction in hold_snm

def largest_square(inverter_q, inverter_qb, lobe, vdd=curves.VDD):
    """Largest square whose whole outline lies in one lobe, by bisection on the side."""

    def best_corner(corners_x, corners_y, points):
        t = np.linspace(0.0, 1.0, points)
        x0 = corners_x.reshape(-1, 1)
        y0 = corners_y.reshape(-1, 1)

        def fitting(side):
            edge = side * t
            x = np.hstack([x0 + edge, x0 + edge, x0 + 0 * t, x0 + side + 0 * t])
            y = np.hstack([y0 + 0 * t, y0 + side + 0 * t, y0 + edge, y0 + edge])
            if lobe == "q0":
                inside = (y <= inverter_q(x)) & (x >= inverter_qb(y))
            else:
                inside = (y >= inverter_q(x)) & (x <= inverter_qb(y))
            return np.all(inside, axis=1)

        low, high = 0.0, vdd
        for _ in range(22):
            middle = 0.5 * (low + high)
            if fitting(middle).any():
                low = middle
            else:
                high = middle
        index = int(np.argmax(fitting(low)))
        return low, corners_x[index], corners_y[index]

    # coarse corners first, then a 1 mV grid around the best one
    grid = np.linspace(0.0, vdd, 61)
    x, y = np.meshgrid(grid, grid)
    side, x_best, y_best = best_corner(x.ravel(), y.ravel(), 41)
    fine = np.linspace(-0.02, 0.02, 41)
    x, y = np.meshgrid(x_best + fine, y_best + fine)
    side, _, _ = best_corner(x.ravel(), y.ravel(), 101)
    return side


# n-curve

@pytest.mark.parametrize("a, b, c, k", [
    (0.15, 0.55, 1.15, 1.0e-3),
    (0.10, 0.80, 1.19, 2.5e-4),
])
def test_n_curve_figures(a, b, c, k):
    voltage, current = curves.n_curve_sweep(a, b, c, k)
    sinm, wti = curves.cubic_peaks(a, b, c, k)
    result = margins.n_curve(voltage, current)
    assert result.svnm == pytest.approx(b - a, abs=1e-5)
    assert result.wtv == pytest.approx(c - b, abs=1e-5)
    assert result.sinm == pytest.approx(sinm, rel=1e-3)
    assert result.wti == pytest.approx(wti, rel=1e-3)
    assert result.sinm > 0 > result.wti


def test_n_curve_crossing_on_a_sample():
    voltage = curves.sweep(0.0, 1.3)
    current = curves.cubic_current(voltage, 0.2, 0.6, 1.2, 1e-3)
    current[np.isclose(voltage, 0.6)] = 0.0
    result = margins.n_curve(voltage, current)
    assert result.svnm == pytest.approx(0.4, abs=1e-5)
    assert result.wtv == pytest.approx(0.6, abs=1e-5)


def test_n_curve_current_out_of_the_node():
    voltage, current = curves.n_curve_sweep(0.15, 0.55, 1.15, 1e-3)
    with pytest.raises(CrossingError, match="out of the node"):
        margins.n_curve(voltage, -current)


@pytest.mark.parametrize("current, count", [
    (lambda v: 1e-5 + 0 * v, "0"),
    (lambda v: 1e-4 * (v - 0.5), "1"),
    (lambda v: 1e-4 * (v - 0.3) * (v - 0.7), "2"),
    (lambda v: 1e-3 * (v - 0.1) * (v - 0.3) * (v - 0.6) * (v - 0.9) * (v - 1.1), "5"),
])
def test_n_curve_wrong_crossing_count(current, count):
    voltage = curves.sweep(0.0, curves.VDD)
    with pytest.raises(CrossingError, match=f"crosses zero {count} times"):
        margins.n_curve(voltage, current(voltage))


def test_n_curve_extra_stable_point():
    # a middle state that the accesses hold up, as with both bitlines high and a weak pull-down
    voltage = curves.sweep(0.0, curves.VDD)
    current = 1e-3 * (voltage - 0.25) * (voltage - 0.5) * (voltage - 0.6) * (voltage - 0.7) * (
        voltage - 1.15)
    with pytest.raises(CrossingError, match="5 times.*more than two stable points"):
        margins.n_curve(voltage, current)


def test_n_curve_garbled_input():
    voltage, current = curves.n_curve_sweep(0.15, 0.55, 1.15, 1e-3)

    with_nan = current.copy()
    with_nan[400] = np.nan
    with pytest.raises(SweepError, match="NaN"):
        margins.n_curve(voltage, with_nan)

    with pytest.raises(SweepError, match="too few"):
        margins.n_curve([], [])

    with pytest.raises(SweepError, match="unequal length"):
        margins.n_curve(voltage, current[:-5])

    shuffled = voltage.copy()
    shuffled[[100, 200]] = shuffled[[200, 100]]
    with pytest.raises(SweepError, match="does not rise"):
        margins.n_curve(shuffled, current)

    with pytest.raises(SweepError, match="does not rise"):
        margins.n_curve(voltage[::-1], current[::-1])

    with pytest.raises(SweepError, match="one-dimensional"):
        margins.n_curve(np.vstack([voltage, voltage]), np.vstack([current, current]))

    with pytest.raises(SweepError, match="not an array of numbers"):
        margins.n_curve(["0.0", "0.5", "x"], [1.0, 0.0, -1.0])

    with pytest.raises(SweepError, match="not an array of numbers"):
        margins.n_curve([[0.0, 0.5], [1.0]], [1.0, 0.0, -1.0])


# bitline write margin

@pytest.mark.parametrize("flip", [0.2, 0.537, 0.9])
def test_write_margin_flip_point(flip):
    assert margins.write_margin(*curves.write_sweep(flip)) == pytest.approx(flip, abs=1e-6)


def test_write_margin_follows_the_sweep_order():
    # a node that flips back would pass a crossing test done in the wrong order
    bitline, node, opposite = curves.write_sweep(0.6)
    with pytest.raises(SweepError, match="does not rise"):
        margins.write_margin(bitline[::-1], node[::-1], opposite[::-1])


@pytest.mark.parametrize("flip0, flip1", [(0.31, 0.47), (0.47, 0.31)])
def test_write_margins_worst_of_both(flip0, flip1):
    result = margins.write_margins(curves.write_sweep(flip0), curves.write_sweep(flip1))
    assert result.write0 == pytest.approx(flip0, abs=1e-6)
    assert result.write1 == pytest.approx(flip1, abs=1e-6)
    assert result.worst == pytest.approx(min(flip0, flip1), abs=1e-6)


def test_write_margin_never_flips():
    bitline = curves.sweep(curves.VDD, 0.0)
    node = np.full_like(bitline, 1.1)
    with pytest.raises(CrossingError, match="never flips"):
        margins.write_margin(bitline, node, curves.VDD - node)


def test_write_margin_wrong_start_state():
    bitline, node, opposite = curves.write_sweep(0.5)
    with pytest.raises(SweepError, match="does not hold 1"):
        margins.write_margin(bitline, opposite, node)


def test_write_margin_flips_back():
    bitline, node, opposite = curves.write_sweep(0.6)
    back = bitline < 0.3
    node[back], opposite[back] = opposite[back], node[back]
    with pytest.raises(CrossingError, match="2 times"):
        margins.write_margin(bitline, node, opposite)


def test_write_margin_garbled_input():
    bitline, node, opposite = curves.write_sweep(0.5)
    node[10] = np.nan
    with pytest.raises(SweepError, match="NaN"):
        margins.write_margin(bitline, node, opposite)
    with pytest.raises(SweepError, match="too few"):
        margins.write_margin([], [], [])
    bitline, node, opposite = curves.write_sweep(0.5)
    with pytest.raises(SweepError, match="unequal length"):
        margins.write_margin(bitline, node, opposite[1:])


# hold snm

@pytest.mark.parametrize("threshold_q, threshold_qb", [(0.50, 0.62), (0.62, 0.50), (0.45, 0.80)])
def test_hold_snm_ideal_switches(threshold_q, threshold_qb):
    inverter_q = partial(curves.steep_inverter, threshold=threshold_q)
    inverter_qb = partial(curves.steep_inverter, threshold=threshold_qb)
    result = margins.hold_snm(*curves.butterfly(inverter_q, inverter_qb))
    q0, q1 = curves.ideal_lobes(threshold_q, threshold_qb)
    assert result.q0 == pytest.approx(q0, abs=3e-3)
    assert result.q1 == pytest.approx(q1, abs=3e-3)
    assert result.worst == pytest.approx(min(q0, q1), abs=3e-3)


@pytest.mark.parametrize("threshold_q, threshold_qb, gain", [
    (0.52, 0.64, 12.0),
    (0.64, 0.52, 12.0),
    (0.60, 0.60, 4.0),
])
def test_hold_snm_against_brute_force(threshold_q, threshold_qb, gain):
    inverter_q = partial(curves.tanh_inverter, threshold=threshold_q, gain=gain)
    inverter_qb = partial(curves.tanh_inverter, threshold=threshold_qb, gain=gain)
    result = margins.hold_snm(*curves.butterfly(inverter_q, inverter_qb))
    q0 = largest_square(inverter_q, inverter_qb, "q0")
    q1 = largest_square(inverter_q, inverter_qb, "q1")
    assert result.q0 == pytest.approx(q0, abs=2e-3)
    assert result.q1 == pytest.approx(q1, abs=2e-3)
    assert result.worst == pytest.approx(min(q0, q1), abs=2e-3)
    if threshold_q != threshold_qb:
        assert abs(q0 - q1) > 0.05


def test_hold_snm_swapped_curves():
    inverter_q = partial(curves.tanh_inverter, threshold=0.52)
    inverter_qb = partial(curves.tanh_inverter, threshold=0.64)
    q_forced, qb_response, qb_forced, q_response = curves.butterfly(inverter_q, inverter_qb)
    plain = margins.hold_snm(q_forced, qb_response, qb_forced, q_response)
    swapped = margins.hold_snm(qb_forced, q_response, q_forced, qb_response)
    assert swapped.q0 == pytest.approx(plain.q1, abs=1e-6)
    assert swapped.q1 == pytest.approx(plain.q0, abs=1e-6)


def test_hold_snm_one_lobe():
    # a pair with one inverter switching near ground keeps only the state Q=1
    inverter_q = partial(curves.tanh_inverter, threshold=0.05, gain=3.0)
    inverter_qb = partial(curves.tanh_inverter, threshold=0.6, gain=3.0)
    with pytest.raises(CrossingError, match="not bistable"):
        margins.hold_snm(*curves.butterfly(inverter_q, inverter_qb))


def test_hold_snm_no_lobe():
    # inverters with a gain below one cross once, at a stable middle point
    def weak(x):
        return 0.5 * curves.VDD - 0.9 * (x - 0.5 * curves.VDD)

    with pytest.raises(CrossingError, match="not bistable"):
        margins.hold_snm(*curves.butterfly(weak, weak))


def test_hold_snm_extra_crossings():
    # two-step inverters meet three times between the stable points
    def staircase(x):
        return 0.5 * (curves.steep_inverter(x, 0.3) + curves.steep_inverter(x, 0.9))

    with pytest.raises(CrossingError, match="cross 3 times"):
        margins.hold_snm(*curves.butterfly(staircase, staircase))


def test_hold_snm_garbled_input():
    inverter = partial(curves.tanh_inverter, threshold=0.6)
    q_forced, qb_response, qb_forced, q_response = curves.butterfly(inverter, inverter)

    with_nan = qb_response.copy()
    with_nan[7] = np.nan
    with pytest.raises(SweepError, match="NaN"):
        margins.hold_snm(q_forced, with_nan, qb_forced, q_response)

    with pytest.raises(SweepError, match="too few"):
        margins.hold_snm([], [], [], [])

    with pytest.raises(SweepError, match="q_forced does not rise"):
        margins.hold_snm(q_forced[::-1], qb_response[::-1], qb_forced, q_response)

    with pytest.raises(SweepError, match="qb_response rises"):
        margins.hold_snm(q_forced, q_forced.copy(), qb_forced, q_response)

    with pytest.raises(SweepError, match="swings less"):
        margins.hold_snm(q_forced, 0.3 * qb_response, qb_forced, q_response)


# data files

def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    curves.write_wrdata(path, {"v-sweep": np.array([0.0, 0.5, 1.0]),
                               "v(xcell.q)": np.array([1.2, 0.6, 0.0])})
    table = margins.read_columns(path, ("v(xcell.q)", "v-sweep"))
    assert table["v-sweep"] == pytest.approx([0.0, 0.5, 1.0])
    assert table["v(xcell.q)"] == pytest.approx([1.2, 0.6, 0.0])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" v-sweep v(xcell.q)\n", "header and no data"),
    (" v-sweep v(xcell.qb)\n 0.0 1.0\n", "no column v\\(xcell.q\\)"),
    (" v-sweep v(xcell.q)\n 0.0 1.0\n 0.5\n", "line 3: 1 fields under 2"),
    (" v-sweep v(xcell.q)\n 0.0 1.0\n 0.5 abc\n", "line 3: not a number"),
])
def test_read_columns_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(DataFileError, match=message):
        margins.read_columns(path, ("v-sweep", "v(xcell.q)"))


def test_read_columns_missing(tmp_path):
    with pytest.raises(DataFileError, match="missing"):
        margins.read_columns(tmp_path / "absent.txt", ("v-sweep",))


def test_errors_are_value_errors():
    for error in (SweepError, CrossingError, DataFileError):
        assert issubclass(error, MarginError)
    assert issubclass(MarginError, ValueError)


# command line

def run_margins(bench, directory):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "outread.margins", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write_bench_files(directory, flip0, flip1):
    write0, write1 = curves.bench_write_tables(flip0, flip1)
    curves.write_wrdata(directory / "bwm_write0.txt", write0)
    curves.write_wrdata(directory / "bwm_write1.txt", write1)


@pytest.mark.parametrize("flip0, flip1", [(0.42, 0.55), (0.55, 0.42)])
def test_cli_bwm(tmp_path, flip0, flip1):
    write_bench_files(tmp_path, flip0, flip1)
    result = run_margins("bwm", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bwm0_mv"] == pytest.approx(1e3 * flip0, abs=0.01)
    assert values["bwm1_mv"] == pytest.approx(1e3 * flip1, abs=0.01)
    assert values["bwm_mv"] == pytest.approx(1e3 * min(flip0, flip1), abs=0.01)


@pytest.mark.parametrize("threshold_q, threshold_qb", [(0.50, 0.62), (0.62, 0.50)])
def test_cli_hsnm(tmp_path, threshold_q, threshold_qb):
    inverter_q = partial(curves.steep_inverter, threshold=threshold_q)
    inverter_qb = partial(curves.steep_inverter, threshold=threshold_qb)
    q_forced, qb_response, qb_forced, q_response = curves.butterfly(inverter_q, inverter_qb)
    curves.write_wrdata(tmp_path / "hsnm_q.txt", {
        "v-sweep": q_forced, "v(xcell.q)": q_forced, "v(xcell.qb)": qb_response})
    curves.write_wrdata(tmp_path / "hsnm_qb.txt", {
        "v-sweep": qb_forced, "v(xcell.qb)": qb_forced, "v(xcell.q)": q_response})
    result = run_margins("hsnm", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    q0, q1 = curves.ideal_lobes(threshold_q, threshold_qb)
    assert values["hsnm_q0_mv"] == pytest.approx(1e3 * q0, abs=3)
    assert values["hsnm_q1_mv"] == pytest.approx(1e3 * q1, abs=3)
    assert values["hsnm_mv"] == pytest.approx(1e3 * min(q0, q1), abs=3)


def test_cli_ncurve(tmp_path):
    a, b, c, k = 0.15, 0.55, 1.15, 1e-3
    voltage, current = curves.n_curve_sweep(a, b, c, k)
    curves.write_wrdata(tmp_path / "ncurve.txt", {
        "v-sweep": voltage, "v(xcell.qb)": voltage, "qb_current": current})
    result = run_margins("ncurve", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    sinm, wti = curves.cubic_peaks(a, b, c, k)
    assert values["svnm_mv"] == pytest.approx(1e3 * (b - a), abs=0.01)
    assert values["wtv_mv"] == pytest.approx(1e3 * (c - b), abs=0.01)
    assert values["sinm_ua"] == pytest.approx(1e6 * sinm, rel=1e-3)
    assert values["wti_ua"] == pytest.approx(1e6 * wti, rel=1e-3)


@pytest.mark.parametrize("bench", ["bwm", "hsnm", "ncurve"])
def test_cli_missing_file(tmp_path, bench):
    result = run_margins(bench, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_cli_one_file_missing(tmp_path):
    write_bench_files(tmp_path, 0.4, 0.5)
    (tmp_path / "bwm_write1.txt").unlink()
    result = run_margins("bwm", tmp_path)
    assert result.returncode != 0
    assert "bwm_write1.txt is missing" in result.stderr
    assert result.stdout == ""


def test_cli_without_signoff_dir():
    result = run_margins("ncurve", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_cli_garbled_file(tmp_path):
    write_bench_files(tmp_path, 0.4, 0.5)
    path = tmp_path / "bwm_write0.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    result = run_margins("bwm", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cli_cell_that_is_not_written(tmp_path):
    write0, write1 = curves.bench_write_tables(0.4, 0.5)
    write1["v(xcell.qb)"] = np.full_like(write1["v(xcell.qb)"], 1.1)
    write1["v(xcell.q)"] = np.full_like(write1["v(xcell.q)"], 0.1)
    curves.write_wrdata(tmp_path / "bwm_write0.txt", write0)
    curves.write_wrdata(tmp_path / "bwm_write1.txt", write1)
    result = run_margins("bwm", tmp_path)
    assert result.returncode != 0
    assert "never flips" in result.stderr
    assert result.stdout == ""


def test_cli_ramp_without_zero(tmp_path):
    write0, write1 = curves.bench_write_tables(0.4, 0.5)
    keep = write0["v-sweep"] > 0.2
    curves.write_wrdata(tmp_path / "bwm_write0.txt",
                        {name: values[keep] for name, values in write0.items()})
    curves.write_wrdata(tmp_path / "bwm_write1.txt", write1)
    result = run_margins("bwm", tmp_path)
    assert result.returncode != 0
    assert "never passes zero" in result.stderr


def test_cli_unknown_bench(tmp_path):
    assert run_margins("snm", tmp_path).returncode != 0
