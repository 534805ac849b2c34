import math
import os
import subprocess
import sys
from dataclasses import astuple
from pathlib import Path

import numpy as np
import pytest

from outread import model, simdata, statistics
from outread.simdata import DataError
from outread.statistics import KitError, Mismatch, SimulationError, StatisticsError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT = CASES / "mismatch_kit" / "cornerMOSlv.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

CELL = """\
* two devices and a subcircuit around them
.subckt outread_cell A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos
+ w=0.15u l=0.13u ng=1 m=1
.ends
"""


def upper_quantile(probability):
    """z with P(Z > z) = probability, by bisection on erfc."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def synthetic_values(means, slopes, steps):
    """Nominal and shifted copies of two-sided margins that are exactly linear.

    means has shape (vdd, 2), slopes (vdd, 2, terms) and steps (terms).
    """
    means = np.asarray(means, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    count, _, terms = slopes.shape
    values = np.empty((count, 1 + 2 * terms, 2))
    values[:, 0] = means
    for term in range(terms):
        values[:, 1 + 2 * term] = means + steps[term] * slopes[:, :, term]
        values[:, 2 + 2 * term] = means - steps[term] * slopes[:, :, term]
    return values


# gaussian tail

def test_tail_at_four_sigma():
    assert statistics.failure_probability(4.0, 1.0) == pytest.approx(3.167e-5, rel=1e-3)
    assert statistics.failure_probability(0.12, 0.03) == pytest.approx(3.167e-5, rel=1e-3)


def test_tail_signs():
    assert statistics.failure_probability(0.0, 1.0) == pytest.approx(0.5)
    assert statistics.failure_probability(-2.0, 1.0) == pytest.approx(0.97725, rel=1e-4)
    assert statistics.failure_probability(2.0, 1.0) == pytest.approx(0.02275, rel=1e-3)
    assert statistics.failure_probability(1.0, 0.0) == 0.0
    assert statistics.failure_probability(-1.0, 0.0) == 1.0


def test_tail_rejects_negative_sigma():
    with pytest.raises(StatisticsError):
        statistics.failure_probability(1.0, -1.0)


# moments

def test_linear_sigma_adds_in_quadrature():
    slopes = np.array([[1.0, -2.0, 0.5]])
    sigmas = np.array([0.03, 0.01, 0.04])
    mean, covariance = statistics.linear_moments(np.array([0.2]), slopes, sigmas)
    assert mean[0] == 0.2
    assert math.sqrt(covariance[0, 0]) == pytest.approx(math.sqrt(0.03**2 + 0.02**2 + 0.02**2))


def test_worst_of_two_equal_independent_margins():
    mean, sigma = statistics.worst_moments(np.zeros(2), np.eye(2))
    assert mean == pytest.approx(-1 / math.sqrt(math.pi), rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_unequal_margins(order):
    means = np.array([0.30, 0.12])[list(order)]
    sigmas = np.array([0.02, 0.03])[list(order)]
    covariance = np.diag(sigmas**2)
    mean, sigma = statistics.worst_moments(means, covariance)
    assert mean == pytest.approx(0.12, abs=1e-7)
    assert sigma == pytest.approx(0.03, rel=1e-5)


def test_worst_of_two_against_sampling():
    means = np.array([0.10, 0.13])
    covariance = np.array([[0.03**2, 0.3 * 0.03 * 0.05], [0.3 * 0.03 * 0.05, 0.05**2]])
    draws = np.random.default_rng(7).multivariate_normal(means, covariance, 400_000)
    smaller = draws.min(axis=1)
    mean, sigma = statistics.worst_moments(means, covariance)
    assert mean == pytest.approx(smaller.mean(), abs=3e-4)
    assert sigma == pytest.approx(smaller.std(), rel=3e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("steps", [(0.01, 0.01), (0.01, 10e-9)])
def test_margin_statistics_from_shifted_copies(order, steps):
    means = np.array([[0.20, 0.35]])[:, list(order)]
    slopes = np.array([[[1.0, -0.5], [0.2, 0.1]]])[:, list(order)]
    sigmas = np.array([0.03, 0.02])
    result = statistics.margin_statistics("bwm", [1.2], synthetic_values(means, slopes, steps),
                                          ["a", "b"], sigmas, steps)
    worst = math.sqrt(0.03**2 + 0.01**2)
    other = math.sqrt(0.006**2 + 0.002**2)
    assert result.sensitivities[0] == pytest.approx(slopes[0])
    assert result.mean[0] == pytest.approx(0.20, abs=1e-6)
    assert result.sigma[0] == pytest.approx(worst, rel=1e-4)
    expected = (statistics.failure_probability(0.20, worst)
                + statistics.failure_probability(0.35, other))
    assert result.failure[0] == pytest.approx(expected, rel=1e-9)


def test_a_copy_without_margin_fails_every_bit():
    values = synthetic_values([[0.2, 0.3], [0.3, 0.4]], np.zeros((2, 2, 1)), [0.01])
    values[0, 2, 1] = np.nan
    result = statistics.margin_statistics("hsnm", [0.7, 0.8], values, ["a"], np.array([0.01]),
                                          [0.01])
    assert result.failure[0] == 1.0
    assert math.isnan(result.mean[0])
    assert result.failure[1] < 1e-100


# vmin

def analytic_vmin(slope, offset, spread, bits=statistics.BITS):
    """Mean slope * (V - offset) and sigma spread * V give one failing bit in closed form."""
    z = upper_quantile(1.0 / bits)
    return slope * offset / (slope - spread * z)


@pytest.mark.parametrize("step, tolerance", [(0.001, 2e-4), (0.01, 2e-3), (0.05, 1e-2)])
def test_vmin_of_an_analytic_margin(step, tolerance):
    slope, offset, spread = 0.8, 0.70, 0.04
    vdd = np.round(np.arange(0.70, 1.32 + step / 2, step), 6)
    mean = slope * (vdd - offset)
    sigma = spread * vdd
    bits = statistics.BITS * statistics.failure_probability(mean, sigma)
    expected = analytic_vmin(slope, offset, spread)
    assert 0.8 < expected < 1.0
    assert statistics.vmin(vdd, bits) == pytest.approx(expected, abs=tolerance)


def test_vmin_through_the_margin_statistics():
    slope, offset, spread = 0.8, 0.70, 0.04
    vdd = statistics.vdd_sweep(1.2)
    sigmas = np.array([0.02, 0.01])
    # two devices whose slopes give sigma = spread * V, the second component far away
    first = spread * vdd / math.hypot(*sigmas) * np.array([[1.0], [1.0]])
    slopes = np.zeros((vdd.size, 2, 2))
    slopes[:, 0, :] = first.T
    means = np.stack([slope * (vdd - offset), np.full(vdd.size, 5.0)], axis=1)
    steps = [0.01, 0.01]
    result = statistics.margin_statistics("bwm", vdd, synthetic_values(means, slopes, steps),
                                          ["a", "b"], sigmas, steps)
    bits = statistics.BITS * result.failure
    assert statistics.vmin(vdd, bits) == pytest.approx(analytic_vmin(slope, offset, spread),
                                                       abs=1e-2)


def test_vmin_takes_the_highest_failure():
    vdd = np.array([0.7, 0.8, 0.9, 1.0, 1.1])
    bits = np.array([100.0, 0.1, 10.0, 1e-3, 1e-6])
    assert 0.9 < statistics.vmin(vdd, bits) < 1.0


def test_vmin_below_the_sweep_is_its_lowest_point():
    assert statistics.vmin([0.7, 0.8], [0.5, 0.1]) == 0.7


def test_vmin_above_the_sweep_is_infinite():
    assert statistics.vmin([0.7, 0.8], [5.0, 2.0]) == math.inf
    assert statistics.vmin([0.7, 0.8, 0.9], [0.1, 0.5, 1.0]) == math.inf


@pytest.mark.parametrize("vdd, bits", [
    ([0.7, 0.8], [1.0, float("nan")]),
    ([0.8, 0.7], [1.0, 0.1]),
    ([0.7], [0.1]),
    ([0.7, 0.8], [1.0, -0.1]),
])
def test_vmin_garbled_input(vdd, bits):
    with pytest.raises(StatisticsError):
        statistics.vmin(vdd, bits)


# kit mismatch

def test_area_sigma_of_minimum_devices():
    assert statistics.area_sigma(0.0039, 0.15e-6, 0.13e-6) == pytest.approx(0.027928, rel=1e-4)
    assert statistics.area_sigma(0.0022, 0.15e-6, 0.13e-6) == pytest.approx(0.015755, rel=1e-4)
    four = statistics.area_sigma(0.0039, 0.15e-6, 0.13e-6, 4)
    assert four == pytest.approx(0.013964, rel=1e-4)


NMOS = Mismatch(threshold=0.0039, width=4e-9, length=2e-9, factor=0.005)
PMOS = Mismatch(threshold=0.0022, width=4e-9, length=2e-9, factor=0.0033)


@pytest.mark.parametrize("parameter, mismatch, size, expected", [
    ("threshold", NMOS, (0.15e-6, 5e-6, 1), 0.0045033),
    ("factor", NMOS, (0.15e-6, 5e-6, 1), 0.0057735),
    ("factor", PMOS, (0.15e-6, 0.13e-6, 1), 0.023632),
    ("factor", PMOS, (0.15e-6, 0.13e-6, 4), 0.011816),
    ("width", NMOS, (0.15e-6, 5e-6, 1), 4e-9),
    ("width", NMOS, (0.9e-6, 0.13e-6, 4), 4e-9),
    ("length", PMOS, (0.15e-6, 1e-6, 1), 2e-9),
    ("length", PMOS, (0.6e-6, 0.25e-6, 2), 2e-9),
])
def test_term_sigma(parameter, mismatch, size, expected):
    assert statistics.term_sigma(parameter, mismatch, *size) == pytest.approx(expected, rel=1e-4)


def test_term_sigma_of_an_unknown_term():
    with pytest.raises(StatisticsError, match="no mismatch term"):
        statistics.term_sigma("oxide", NMOS, 0.15e-6, 0.13e-6)


def test_term_sigmas_of_a_device():
    cell = statistics.read_subcircuit(CELL, "outread_cell")
    terms = statistics.mismatch_terms(cell.devices[1:])
    kit = {"sg13_lv_nmos": NMOS}
    sigmas = statistics.term_sigmas(terms, kit)
    assert [term.parameter for term in terms] == ["threshold", "width", "length", "factor"]
    assert sigmas == pytest.approx([0.027928, 4e-9, 2e-9, 0.035806], rel=1e-4)
    with pytest.raises(KitError, match="sg13_lv_pmos"):
        statistics.term_sigmas(statistics.mismatch_terms(cell.devices[:1]), kit)


def test_mismatch_of_the_case_kit():
    kit = statistics.kit_mismatch(KIT, "mos_tt_mismatch")
    assert sorted(kit) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert astuple(kit["sg13_lv_nmos"]) == pytest.approx((0.005, 6e-9, 3e-9, 0.005))
    assert astuple(kit["sg13_lv_pmos"]) == pytest.approx((0.003, 5e-9, 2.5e-9, 0.004))


@pytest.mark.parametrize("section, message", [
    ("mos_sf_mismatch", "no section"),
    ("mos_ss_mismatch", "no delvto"),
    ("mos_ff_mismatch", "missing"),
    ("mos_fs_mismatch", "sg13_lv_nmos draws no w of the form"),
])
def test_mismatch_of_a_broken_kit(section, message):
    with pytest.raises(KitError, match=message):
        statistics.kit_mismatch(KIT, section)


def test_mismatch_of_the_installed_kit():
    header = f"* tt\n.lib {LIBRARY} mos_tt\n.temp 27\n"
    kit = statistics.kit_mismatch(*statistics.mismatch_library(header))
    assert kit["sg13_lv_nmos"] == Mismatch(0.0039, 4e-9, 2e-9, 0.005)
    assert kit["sg13_lv_pmos"] == Mismatch(0.0022, 4e-9, 2e-9, 0.0033)
    nmos = statistics.area_sigma(kit["sg13_lv_nmos"].threshold, 0.15e-6, 0.13e-6)
    pmos = statistics.area_sigma(kit["sg13_lv_pmos"].threshold, 0.15e-6, 0.13e-6)
    assert nmos == pytest.approx(0.0279, abs=1e-4)
    assert pmos == pytest.approx(0.0158, abs=1e-4)


def test_mismatch_section_from_the_header():
    header = ".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerMOSlv.lib mos_ss\n"
    assert statistics.mismatch_library(header) == (Path("/kit/cornerMOSlv.lib"), "mos_ss_mismatch")
    with pytest.raises(KitError, match="one mismatch sample"):
        statistics.mismatch_library(".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n")
    with pytest.raises(KitError):
        statistics.mismatch_library(".lib /kit/cornerMOShv.lib mos_ss\n")


# netlist

def test_read_subcircuit():
    cell = statistics.read_subcircuit(CELL, "outread_cell")
    assert cell.pins == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in cell.devices] == ["XMP", "XMN"]
    assert [device.kind for device in cell.devices] == ["pmos", "nmos"]
    assert cell.devices[1].width == pytest.approx(0.15e-6)
    assert cell.devices[1].length == pytest.approx(0.13e-6)


# the cell's topology, typed out: storage pair, write accesses, read inverter and gate
TEN_T = """\
.subckt outread_cell WBL WBLB RBL WWL RWL RWLB VDDA VSS
XMPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMA1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u
XMRP RD QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.25u
XMRN RD QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMTN RD RWL RBL VSS sg13_lv_nmos w=0.4u l=0.13u
XMTP RBL RWLB RD VDDA sg13_lv_pmos w=0.45u l=0.2u
.ends
"""


@pytest.mark.parametrize("nodes, names", [
    (["Q", "QB"], ["XMPU1", "XMPD1", "XMPU2", "XMPD2", "XMA1", "XMA2"]),
    (["QB"], ["XMPU2", "XMPD2", "XMA2"]),
    (["Q"], ["XMPU1", "XMPD1", "XMA1"]),
    (["RBL"], ["XMRP", "XMRN", "XMTN", "XMTP"]),
])
def test_channel_devices(nodes, names):
    cell = statistics.read_subcircuit(TEN_T, "outread_cell")
    assert [device.name for device in statistics.channel_devices(cell, nodes)] == names


def test_variants_shift_each_term_both_ways():
    cell = statistics.read_subcircuit(CELL, "outread_cell")
    terms = statistics.mismatch_terms(cell.devices, ("threshold", "width"))
    assert [(term.device.name, term.parameter) for term in terms] == [
        ("XMP", "threshold"), ("XMP", "width"), ("XMN", "threshold"), ("XMN", "width")]
    variants = statistics.variants(terms)
    assert variants[0] == {}
    assert variants[1:5] == [{terms[0]: 0.01}, {terms[0]: -0.01},
                             {terms[1]: 10e-9}, {terms[1]: -10e-9}]
    assert len(variants) == 9
    assert statistics.shifts_of(variants[3], cell) == {"dw_xmp": 10e-9}
    assert statistics.shifts_of(variants[8], cell) == {"dw_xmn": -10e-9}


def test_shifted_subcircuit_opens_every_term():
    text = statistics.shifted_subcircuit(statistics.read_subcircuit(CELL, "outread_cell"))
    lines = text.splitlines()
    assert lines[0] == (".subckt outread_cell_shifted A Y VDD VSS params: dvt_xmp=0 dw_xmp=0 "
                        "dl_xmp=0 du_xmp=0 dvt_xmn=0 dw_xmn=0 dl_xmn=0 du_xmn=0")
    assert "vshift_xmp shifted_gate_xmp A {dvt_xmp}" in lines
    assert "vshift_xmn shifted_gate_xmn A {-dvt_xmn}" in lines
    assert ("XMN Y shifted_gate_xmn VSS VSS sg13_lv_nmos w={1.5e-07+dw_xmn} "
            "l={1.3e-07+dl_xmn} ng=1 m={1*(1+du_xmn)}") in lines
    assert lines[-1] == ".ends outread_cell_shifted"


def test_shifted_copies_match_drawn_devices(tmp_path):
    """The inverter's NMOS pulls its output down in shifted copies and in devices drawn so."""
    cell = statistics.read_subcircuit(CELL, "outread_cell")
    (tmp_path / ".spiceinit").write_text(model.spiceinit_text())
    shifts = {"nominal": {}, "threshold": {"dvt_xmn": 0.01}, "width": {"dw_xmn": 10e-9},
              "length": {"dl_xmn": 5e-9}, "factor": {"du_xmn": 0.02}}
    drawn = {"threshold": "gate 0 sg13_lv_nmos w=0.15u l=0.13u",
             "width": "vdd 0 sg13_lv_nmos w=0.16u l=0.13u",
             "length": "vdd 0 sg13_lv_nmos w=0.15u l=0.135u"}
    body = [f".lib {LIBRARY} mos_tt", ".temp 27", ".option reltol=1e-6",
            statistics.shifted_subcircuit(cell), "vdd vdd 0 1.2", "vgate gate 0 1.19",
            "vidle idle 0 0"]
    for name, shift in shifts.items():
        body += [statistics.instance(f"xshifted_{name}", cell, {
            "A": "vdd", "Y": f"shifted_{name}", "VDD": "vdd", "VSS": "0"}, shift),
            f"vshifted_{name} shifted_{name} 0 0.6"]
    for name, device in drawn.items():
        gate, rest = device.split(" ", 1)
        body += [f"xdrawn_{name} drawn_{name} {gate} {rest.replace(' sg13', ' 0 sg13', 1)}",
                 f"vdrawn_{name} drawn_{name} 0 0.6"]
    vectors = [f"i(vshifted_{name})" for name in shifts] + [f"i(vdrawn_{name})" for name in drawn]
    deck = "\n".join(["shifted copies"] + body + [
        ".control", "set wr_singlescale", "set wr_vecnames", "dc vidle 0 1 1",
        f"wrdata currents.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""])
    statistics.run_ngspice(tmp_path, "copies", deck, ["currents.txt"])
    table = {name: values[-1] for name, values in
             statistics.read_table(tmp_path / "currents.txt", vectors, 2).items()}

    nominal = table["i(vshifted_nominal)"]
    assert table["i(vshifted_factor)"] / nominal == pytest.approx(1.02, abs=1e-5)
    for name in drawn:
        assert table[f"i(vshifted_{name})"] == pytest.approx(table[f"i(vdrawn_{name})"],
                                                             rel=1e-5)
        assert abs(table[f"i(vshifted_{name})"] / nominal - 1) > 0.005


@pytest.mark.parametrize("text, message", [
    (CELL.replace("outread_cell", "outread_other"), "no subcircuit"),
    (CELL.replace("XMN Y A VSS VSS sg13_lv_nmos", "XMN Y A VSS VSS sg13_hv_nmos"), "only sg13_lv"),
    (CELL.replace("XMP", "RMP"), "only sg13_lv"),
    (CELL.replace(".ends\n", ""), "no .ends"),
    (CELL.replace("w=0.3u", "w 0.3u"), "not a parameter"),
])
def test_read_subcircuit_rejects(text, message):
    with pytest.raises(StatisticsError, match=message):
        statistics.read_subcircuit(text, "outread_cell")


def test_spice_numbers_are_the_models():
    assert statistics.spice_number is model.spice_number is simdata.spice_number
    assert statistics.spice_number("0.15u") == pytest.approx(0.15e-6)
    assert statistics.spice_number("2meg") == 2e6
    with pytest.raises(DataError):
        statistics.spice_number("0.1x5")


# simulation output

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table(tmp_path):
    write_table(tmp_path / "fight_0.txt", ["v-sweep", "i(va)"], [[0.0, 1e-6], [0.1, 2e-6]])
    table = statistics.read_table(tmp_path / "fight_0.txt", ["i(va)"], 2)
    assert table["i(va)"] == pytest.approx([1e-6, 2e-6])


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "fewer than two rows"),
    ("v-sweep i(va)\n0.0 1e-6\n", "fewer than two rows"),
    ("v-sweep i(va)\n0.0 1e-6\n0.1 2e-6\n0.2 3e-6\n", "holds 3 rows, not the 2"),
    ("v-sweep i(va)\n0.0 1e-6\n0.1 2e-0x\n", "not all numbers"),
    ("v-sweep i(va)\n0.0 1e-6\n0.1\n", "not all numbers"),
    ("v-sweep i(vb)\n0.0 1e-6\n0.1 2e-6\n", "no column"),
    ("v-sweep i(va)\n0.0 1e-6\n0.1 nan\n", "not finite"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "fight_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        statistics.read_table(path, ["i(va)"], 2)


def test_ngspice_error_raises(tmp_path):
    deck = "broken deck\nx1 a b no_such_cell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        statistics.run_ngspice(tmp_path, "broken", deck, ["out.txt"])


def test_ngspice_without_its_output_raises(tmp_path):
    deck = "quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        statistics.run_ngspice(tmp_path, "quiet", deck, ["out.txt"])


def test_ngspice_stale_output_is_removed(tmp_path):
    (tmp_path / "out.txt").write_text("v-sweep i(va)\n0 1\n")
    deck = "quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        statistics.run_ngspice(tmp_path, "quiet", deck, ["out.txt"])
    assert not (tmp_path / "out.txt").exists()


# command line

def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "outread.statistics", "bench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_cli_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_cli_netlist_without_the_cell(tmp_path):
    library = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    header = f"* tt\n.lib {library} mos_tt\n.temp 27\n.param vdd=1.2\n"
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(CELL.replace("outread_cell", "outread_other"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = run_bench(environment)
    assert result.returncode != 0
    assert "no subcircuit outread_cell" in result.stderr
    assert result.stdout == ""


def test_cli_prints_an_infinite_vmin(tmp_path, monkeypatch, capsys):
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("TEMP", "-40"), ("VDD", "1.08")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    figures = {"vmin_v": math.inf, "fight_ratio_mean_minus_3sigma": 0.42}
    monkeypatch.setattr(statistics, "run", lambda *arguments: figures)
    assert statistics.main(["bench"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["vmin_v = inf", "fight_ratio_mean_minus_3sigma = 0.42"]


# run with a stubbed bench

def stub_device(owner, name, model="sg13_lv_nmos"):
    return statistics.Device(owner, name, model, ("d", "g", "s", "b"), (("w", "1u"), ("l", "1u")))


class StubBench:
    """Margins linear in one threshold term each, at every supply of the sweep.

    The case kit gives a 5 mV threshold sigma to a 1/1 um NMOS.
    """

    def __init__(self, directory, header_path, netlist_path, vdd):
        self.vdd = np.asarray(vdd)

    def margins(self, means, slopes, owners):
        terms = tuple(statistics.Term(stub_device(owner, f"XM{index}"), "threshold")
                      for index, owner in enumerate(owners))
        count = self.vdd.size
        means = np.broadcast_to(np.asarray(means, dtype=float), (count, 2))
        slopes = np.broadcast_to(np.asarray(slopes, dtype=float), (count, 2, len(terms)))
        return terms, synthetic_values(means, slopes, [term.step for term in terms])

    def write_margins(self, parameters):
        return self.margins([0.030, 0.4], [[2.0], [0.0]], ["outread_cell"])

    def hold_margins(self, parameters):
        return self.margins([0.4, 0.025], [[0.0], [1.0]], ["outread_cell"])

    def fight_margins(self, parameters):
        # ln(ratio) 2.0 up and 3.0 down; the cell's term moves the up side by 3 per volt
        # (15 mV of ln), the receiver's the down side by 4 per volt (20 mV)
        return self.margins([2.0, 3.0], [[3.0, 0.0], [0.0, 4.0]], ["outread_cell", "outread_rx"])


class RoomyBench(StubBench):
    """The same with write and hold margins wide enough that no bit fails."""

    def write_margins(self, parameters):
        return self.margins([0.30, 0.4], [[2.0], [0.0]], ["outread_cell"])

    def hold_margins(self, parameters):
        return self.margins([0.4, 0.25], [[0.0], [1.0]], ["outread_cell"])


def stub_run(tmp_path, monkeypatch, read_terms=None, bench=StubBench):
    monkeypatch.setattr(statistics, "Bench", bench)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {KIT} mos_tt\n.temp 27\n.param vdd=1.2\n")
    return statistics.run(tmp_path, header, tmp_path / "cells.spice", 27, 1.2, read_terms)


def test_run_sums_every_margin_into_the_bit_fails(tmp_path, monkeypatch):
    figures = stub_run(tmp_path, monkeypatch)
    # write 0: 30 mV over 2 * 5 mV; hold q1: 25 mV over 5 mV; the fight and the far sides fail
    # too rarely to count
    expected = statistics.failure_probability(0.030, 0.010) + statistics.failure_probability(0.025, 0.005)
    assert figures["p_fail"] == pytest.approx(float(expected), rel=1e-6)
    assert figures["expected_failing_bits"] == pytest.approx(statistics.BITS * float(expected), rel=1e-6)
    assert figures["bwm_mean_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["bwm_sigma_mv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["hsnm_mean_minus_3sigma_mv"] == pytest.approx(25.0 - 15.0, abs=1e-3)


def test_run_takes_the_fight_at_mean_minus_three_sigma(tmp_path, monkeypatch):
    figures = stub_run(tmp_path, monkeypatch)
    assert figures["fight_mean_log"] == pytest.approx(2.0, abs=1e-6)
    assert figures["fight_sigma_log"] == pytest.approx(0.015, rel=1e-4)
    assert figures["fight_ratio_mean_minus_3sigma"] == pytest.approx(math.exp(2.0 - 0.045), rel=1e-5)


def test_run_adds_the_read_terms_and_passes_the_cell_spread(tmp_path, monkeypatch):
    seen = {}

    def read_terms(vdd, cell_sigma):
        seen["vdd"], seen["sigma"] = vdd, cell_sigma
        window = np.where(vdd[:, None] < 0.8, -np.inf, np.full((vdd.size, 2), 0.1))
        held = np.where(vdd[:, None] < 0.6, -1.0, 2.0) * np.ones((vdd.size, 2))
        return {"read": (window, cell_sigma), "held": (held, np.zeros_like(held))}

    figures = stub_run(tmp_path, monkeypatch, read_terms, RoomyBench)
    # only the cell's own term spreads the cell current
    assert seen["sigma"] == pytest.approx(np.tile([0.015, 0.0], (seen["vdd"].size, 1)))
    assert figures["p_fail"] == pytest.approx(float(statistics.failure_probability(0.1, 0.015)), rel=1e-6)
    # log(bits) is interpolated from the highest failing supply to the next one up
    assert 0.75 < figures["vmin_read_v"] < 0.8 and 0.55 <= figures["vmin_held_v"] < 0.6
    assert figures["vmin_v"] == pytest.approx(figures["vmin_read_v"])
    assert figures["vmin_is_bound"] == 0.0
    rows = (tmp_path / "statistics_terms.csv").read_text().splitlines()
    assert rows[0].split(",")[-5:] == ["p_fail_bwm", "p_fail_hsnm", "p_fail_fight", "p_fail_read", "p_fail_held"]
    rows = (tmp_path / "statistics_vdd.csv").read_text().splitlines()
    assert rows[0].split(",")[-2:] == ["p_fail", "expected_failing_bits"]


def test_run_reports_a_bound_at_the_bottom_of_the_sweep(tmp_path, monkeypatch):
    figures = stub_run(tmp_path, monkeypatch, bench=RoomyBench)
    assert figures["vmin_v"] == pytest.approx(statistics.VDD_LOW)
    assert figures["vmin_is_bound"] == 1.0


def test_a_read_term_without_two_sides_fails(tmp_path, monkeypatch):
    with pytest.raises(StatisticsError, match="two sides"):
        stub_run(tmp_path, monkeypatch, lambda vdd, sigma: {"read": (np.zeros(vdd.size), np.zeros(vdd.size))})
