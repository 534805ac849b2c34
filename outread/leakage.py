"""Standby current of the array with mismatch, from the leakage of each device of the cell."""

import argparse
import csv
import math
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from outread import patterns
from outread.simdata import DataError, read_table, serve_bench
from outread.statistics import (CELL, PARAMETERS, StatisticsError, header_temperature, instance,
                                kit_mismatch, logical_lines, mismatch_library, mismatch_terms,
                                normal_cdf, read_subcircuit, run_ngspice, shifted_subcircuit,
                                term_sigmas, worst_moments)

ROOT = Path(__file__).resolve().parents[1]
CELLS = patterns.WORDS * patterns.BITS
CLASSES = {"xmpu1": "pull_up", "xmpu2": "pull_up", "xmpd1": "pull_down", "xmpd2": "pull_down",
           "xma1": "access", "xma2": "access", "xmrp": "read_inverter", "xmrn": "read_inverter",
           "xmtn": "pass_gate", "xmtp": "pass_gate"}
SUPPLIES = ("VDDA", "WBL", "WBLB", "RBL", "RWLB")
TERMINALS = ("d", "g", "s", "b")
STOP = 2e-9
STEP = 20e-12
QUADRATURE = 48
SIGNIFICANT = 1e-4
RATE_LIMIT = 2.0
# a device whose channel drops less than this passes the current of another one
ON_VDS = 0.05
SPICE_OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"


class LeakageError(StatisticsError):
    pass


# states

def every_state():
    """Stored value and held RBL level. The write drivers hold WBL and WBLB at VDD in standby."""
    return [(stored, held) for stored in (0, 1) for held in (0, 1)]


def state_label(state):
    stored, held = state
    return f"q{stored}_rbl{held}"


def cell_states(name):
    """The state of every cell in one standby pattern, by word and bit."""
    words, held, _ = patterns.standby_state(name)
    return [(word >> bit & 1, held >> bit & 1) for word in words for bit in range(patterns.BITS)]


def pattern_states():
    """How many cells take each combination of states, one state in each standby pattern."""
    return Counter(zip(*(cell_states(name) for name in patterns.STANDBY_STATES)))


def vdda_loads(column_text, macro_text):
    """Raise unless VDDA reaches only cells in the column and only columns in the macro."""
    for text, name, allowed in ((column_text, "outread_column", "outread_cell"),
                                (macro_text, "outread_macro", "outread_column")):
        inside = False
        found = False
        for line in logical_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
                inside = found = True
                continue
            if keyword.startswith(".ends"):
                inside = False
            if not inside:
                continue
            nodes = [field.upper() for field in fields[1:] if "=" not in field]
            if "VDDA" in nodes[:-1] and nodes[-1].lower() != allowed:
                raise LeakageError(f"{name}: VDDA reaches {fields[0]} ({fields[-1]}), so the array "
                                   "current holds periphery current that this figure leaves out")
        if not found:
            raise LeakageError(f"no subcircuit {name} to check the loads of VDDA in")


# decks

def sources(label, state, vdd):
    held = state[1]
    return [f"vvdda_{label} vdda_{label} 0 {vdd:.6g}",
            f"vwbl_{label} wbl_{label} 0 {vdd:.6g}",
            f"vwblb_{label} wblb_{label} 0 {vdd:.6g}",
            f"vrbl_{label} rbl_{label} 0 {vdd * held:.6g}",
            f"vrwlb_{label} rwlb_{label} 0 {vdd:.6g}"]


def pins(label):
    return {"WBL": f"wbl_{label}", "WBLB": f"wblb_{label}", "RBL": f"rbl_{label}", "WWL": "0",
            "RWL": "0", "RWLB": f"rwlb_{label}", "VDDA": f"vdda_{label}", "VSS": "0"}


def supply_vectors(label):
    return [f"i(v{supply.lower()}_{label})" for supply in SUPPLIES]


def initial(nodes, state, vdd):
    stored = state[0]
    return f".ic v({nodes[0]})={vdd * stored:.6g} v({nodes[1]})={vdd * (1 - stored):.6g}"


def deck(title, header, body, table, vectors):
    lines = [f"outread leakage {title}", f".include {Path(header).resolve()}", SPICE_OPTIONS]
    lines += body
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {STOP:g}", f"wrdata {table} {' '.join(vectors)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def last_row(path, vectors):
    try:
        table = read_table(path, ["time"] + vectors)
    except DataError as error:
        raise LeakageError(str(error)) from None
    if abs(table["time"][-1] - STOP) > 1e-3 * STOP:
        raise LeakageError(f"{path}: the transient stopped at {table['time'][-1]:.4g} s")
    return {name: float(table[name.lower()][-1]) for name in vectors}


def check_stored(label, stored, q, qb, vdd):
    if abs(q - vdd * stored) > 0.1 * vdd or abs(qb - vdd * (1 - stored)) > 0.1 * vdd:
        raise LeakageError(f"{label}: the cell lost its state (Q {q:.3g} V, QB {qb:.3g} V)")


def inflows(row, label):
    """Current into the cell at each supply pin (A), positive when the supply feeds it."""
    return {supply: -row[f"i(v{supply.lower()}_{label})"] for supply in SUPPLIES}


def shift_run(directory, header, cell, kit, states, vdd, parameters=PARAMETERS):
    """Supply currents of the nominal cell and of each term shifted by one sigma each way.

    Returns the terms, their sigmas and a dict state -> array (1 + 2 * terms, supplies).
    """
    terms = mismatch_terms(cell.devices, parameters)
    sigmas = term_sigmas(terms, kit)
    variants = [{}]
    for term, sigma in zip(terms, sigmas):
        variants += [{term.variable: sigma}, {term.variable: -sigma}]

    body = [shifted_subcircuit(cell)]
    vectors = []
    for state in states:
        for index, shifts in enumerate(variants):
            label = f"{state_label(state)}_{index}"
            body += sources(label, state, vdd)
            body.append(instance(f"x{label}", cell, pins(label), shifts))
            body.append(initial((f"x{label}.q", f"x{label}.qb"), state, vdd))
            vectors += supply_vectors(label) + [f"v(x{label}.q)", f"v(x{label}.qb)"]

    run_ngspice(directory, "leakage_shifts",
                deck("cell shifted by each mismatch term", header, body, "leakage_shifts.txt",
                     vectors), ["leakage_shifts.txt"])
    row = last_row(directory / "leakage_shifts.txt", vectors)

    currents = {}
    for state in states:
        values = np.empty((len(variants), len(SUPPLIES)))
        for index in range(len(variants)):
            label = f"{state_label(state)}_{index}"
            check_stored(label, state[0], row[f"v(x{label}.q)"], row[f"v(x{label}.qb)"], vdd)
            flows = inflows(row, label)
            values[index] = [flows[supply] for supply in SUPPLIES]
        currents[state] = values
    return terms, sigmas, currents


def split_run(directory, header, cell, states, vdd):
    """Own leakage of every device and the supply inflows of the nominal cell in each state.

    Every device terminal has its own sense source. A device that drops less than ON_VDS across
    its channel only passes the current of the off device in series with it, so it keeps only
    its gate and bulk currents. An off device keeps every current that enters it.
    """
    unknown = [device.name for device in cell.devices if device.name.lower() not in CLASSES]
    if unknown:
        raise LeakageError(f"no device class for {', '.join(unknown)} of {cell.name}")

    body = []
    vectors = []
    for state in states:
        label = state_label(state)
        outer = {pin.upper(): net for pin, net in pins(label).items()}
        body += sources(label, state, vdd)
        for device in cell.devices:
            name = device.name.lower()
            inner = []
            for terminal, node in zip(TERMINALS, device.nodes):
                net = outer.get(node.upper(), f"{label}_{node.lower()}")
                probe = f"{label}_{name}_{terminal}"
                body.append(f"vsense_{probe} {net} {probe} 0")
                inner.append(probe)
                vectors += [f"i(vsense_{probe})", f"v({probe})"]
            values = " ".join(f"{key}={value}" for key, value in device.parameters)
            body.append(f"{device.name}_{label} {' '.join(inner)} {device.model} {values}")
        body.append(initial((f"{label}_q", f"{label}_qb"), state, vdd))
        vectors += supply_vectors(label) + [f"v({label}_q)", f"v({label}_qb)"]

    run_ngspice(directory, "leakage_split",
                deck("split by device", header, body, "leakage_split.txt", vectors),
                ["leakage_split.txt"])
    row = last_row(directory / "leakage_split.txt", vectors)

    split = {}
    for state in states:
        label = state_label(state)
        check_stored(label, state[0], row[f"v({label}_q)"], row[f"v({label}_qb)"], vdd)
        own = {}
        for device in cell.devices:
            probe = f"{label}_{device.name.lower()}"
            current = {terminal: row[f"i(vsense_{probe}_{terminal})"] for terminal in TERMINALS}
            drop = abs(row[f"v({probe}_d)"] - row[f"v({probe}_s)"])
            if drop < ON_VDS:
                own[device.name.lower()] = abs(current["g"]) + abs(current["b"])
            else:
                own[device.name.lower()] = 0.5 * sum(abs(value) for value in current.values())
        split[state] = (own, inflows(row, label))
    return split


# statistics

def term_change(up, down, nominal):
    """Change of a current against a term in sigmas, through its changes at +1 and -1 sigma.

    Subthreshold leakage is exponential in the threshold, so where the two changes have
    opposite signs the change is a(exp(b x) - 1), a shifted log-normal in the term. Elsewhere
    it is the parabola through the three points. That covers changes within the solver's noise
    and the small, lopsided width terms, whose ratio would make a meaningless exponential.
    """
    rate = math.log(-up / down) if up * down < 0 else math.inf
    if abs(rate) <= RATE_LIMIT and max(abs(up), abs(down)) > SIGNIFICANT * abs(nominal):
        if abs(rate) > 1e-9:
            scale = up / math.expm1(rate)
            return lambda x: scale * np.expm1(rate * x)
        return lambda x: up * np.asarray(x, dtype=float)
    linear, square = 0.5 * (up - down), 0.5 * (up + down)
    return lambda x: linear * np.asarray(x, dtype=float) + square * np.asarray(x, dtype=float) ** 2


def gauss_points():
    nodes, weights = np.polynomial.hermite_e.hermegauss(QUADRATURE)
    return nodes, weights / math.sqrt(2 * math.pi)


def array_moments(currents, cells, column=0):
    """Nominal, mean and covariance of the array current in each pattern.

    currents maps each state to (1 + 2 * terms, supplies) as shift_run gives it, and cells
    counts the cells by their states, one in each pattern. Cells and terms are independent.
    Each term's change is evaluated on a Gauss-Hermite grid, which gives its mean and its
    covariance across the states of one cell exactly for the log-normal form.
    """
    nodes, weights = gauss_points()
    changes = {}
    for state, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 2 or values.shape[0] < 1 or values.shape[0] % 2 != 1:
            raise LeakageError(f"{state_label(state)}: need the nominal and each term both ways")
        if not np.all(np.isfinite(values[:, column])):
            raise LeakageError(f"{state_label(state)}: a current is not finite")
        nominal = values[0, column]
        grid = [term_change(values[1 + 2 * k, column] - nominal,
                            values[2 + 2 * k, column] - nominal, nominal)(nodes)
                for k in range((values.shape[0] - 1) // 2)]
        changes[state] = (nominal, np.array(grid).reshape(-1, nodes.size))

    counts = {len(value[1]) for value in changes.values()}
    if len(counts) != 1:
        raise LeakageError("the states have different numbers of mismatch terms")

    sizes = {len(states) for states in cells}
    if len(sizes) != 1 or min(sizes) < 1:
        raise LeakageError("every cell needs one state in each pattern")
    size = sizes.pop()

    nominal = np.zeros(size)
    mean = np.zeros(size)
    covariance = np.zeros((size, size))
    for states, count in cells.items():
        missing = [state for state in states if state not in changes]
        if missing:
            raise LeakageError(f"no currents for state {state_label(missing[0])}")
        grids = [changes[state][1] for state in states]
        means = [grid @ weights for grid in grids]
        for pattern, state in enumerate(states):
            nominal[pattern] += count * changes[state][0]
            mean[pattern] += count * (changes[state][0] + means[pattern].sum())
        centred = [grid - average[:, None] for grid, average in zip(grids, means)]
        for a in range(size):
            for b in range(size):
                covariance[a, b] += count * float(((centred[a] * centred[b]) @ weights).sum())
    return nominal, mean, covariance


def worst_of(mean, covariance):
    """Mean and sigma of the largest of jointly Gaussian pattern currents.

    Clark's moments of the larger of two are taken in turn, max(max(a, b), c), with each
    running maximum treated as Gaussian. Its covariance with a later pattern is the sum of
    the covariances of the two it came from, weighted by the chance that each is the larger.
    """
    mean = np.asarray(mean, dtype=float)
    covariance = np.asarray(covariance, dtype=float)
    if mean.ndim != 1 or mean.size < 1 or covariance.shape != (mean.size, mean.size):
        raise LeakageError("need a mean for each pattern and a square covariance of them")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(covariance))):
        raise LeakageError("a pattern's mean or covariance is not finite")
    if np.any(np.diag(covariance) < 0):
        raise LeakageError("a pattern has a negative variance")

    worst, variance = mean[0], covariance[0, 0]
    across = covariance[0].copy()
    for k in range(1, mean.size):
        pair = [[variance, across[k]], [across[k], covariance[k, k]]]
        low, sigma = worst_moments(-np.array([worst, mean[k]]), pair)

        # same cut as worst_moments, so that the weight follows the branch it took
        theta = math.sqrt(max(variance + covariance[k, k] - 2 * across[k], 0.0))
        if theta < 1e-12 * max(1.0, abs(worst), abs(mean[k])):
            weight = 1.0 if worst >= mean[k] else 0.0
        else:
            weight = float(normal_cdf((worst - mean[k]) / theta))
        across = weight * across + (1 - weight) * covariance[k]
        worst, variance = -low, sigma ** 2
    return float(worst), math.sqrt(variance)


def figures_of(currents, cells, column=0):
    nominal, mean, covariance = array_moments(currents, cells, column)
    worst_mean, worst_sigma = worst_of(mean, covariance)
    return {"nominal": float(max(nominal)), "mean": worst_mean, "sigma": worst_sigma,
            "mean_plus_3sigma": worst_mean + 3 * worst_sigma}


def pattern_figures(currents, cells, column=0):
    """Nominal and mean plus 3 sigma of each pattern on its own."""
    nominal, mean, covariance = array_moments(currents, cells, column)
    sigma = np.sqrt(np.diag(covariance))
    return [{"nominal": float(value), "mean_plus_3sigma": float(average + 3 * spread)}
            for value, average, spread in zip(nominal, mean, sigma)]


# bench

def run(directory, header_path, netlist_path, temp, vdd, parameters=PARAMETERS):
    directory = Path(directory)
    header_text = Path(header_path).read_text()
    if abs(header_temperature(header_text) - float(temp)) > 1e-6:
        raise LeakageError(f"the header's .temp is not the corner's {temp} C")
    kit = kit_mismatch(*mismatch_library(header_text))
    cell = read_subcircuit(Path(netlist_path).read_text(), CELL)
    vdda_loads((ROOT / "spice/outread_column.spice").read_text(),
               (ROOT / "spice/outread_macro.spice").read_text())

    cells = pattern_states()
    if sum(cells.values()) != CELLS:
        raise LeakageError(f"the standby patterns hold {sum(cells.values())} cells, not {CELLS}")
    used = sorted({state for states in cells for state in states})

    terms, sigmas, currents = shift_run(directory, header_path, cell, kit, used, vdd, parameters)
    split = split_run(directory, header_path, cell, every_state(), vdd)

    column = SUPPLIES.index("VDDA")
    array = figures_of(currents, cells, column)
    each = pattern_figures(currents, cells, column)
    # a line held high feeds the cell from VDD, and current into a line held low came from VDDA
    from_vdd = {state: values[:, 1:].clip(min=0).sum(axis=1, keepdims=True)
                for state, values in currents.items()}
    total = {state: values[:, :1] + from_vdd[state] for state, values in currents.items()}
    figures = {f"i_array_{key}_ua": 1e6 * value for key, value in array.items()}
    for name, pattern in zip(patterns.STANDBY_STATES, each):
        for key, value in pattern.items():
            figures[f"i_array_{name}_{key}_ua"] = 1e6 * value
    figures["i_cells_vdd_nominal_ua"] = 1e6 * figures_of(from_vdd, cells)["nominal"]
    for key, value in figures_of(total, cells).items():
        if key in ("nominal", "mean_plus_3sigma"):
            figures[f"i_cells_total_{key}_ua"] = 1e6 * value

    write_split(directory / "leakage_split.csv", split)
    write_terms(directory / "leakage_terms.csv", terms, sigmas, currents)

    # split the pattern that sets the nominal worst
    worst = max(range(len(each)), key=lambda index: each[index]["nominal"])
    counts = Counter(cell_states(patterns.STANDBY_STATES[worst]))
    for group in sorted(set(CLASSES.values())):
        own = sum(count * sum(value for name, value in split[state][0].items()
                              if CLASSES[name] == group) for state, count in counts.items())
        figures[f"split_{group}_na"] = 1e9 * own
    return figures


def write_split(path, split):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "supply_or_device", "class", "current_pa"])
        for state, (own, flows) in split.items():
            label = state_label(state)
            for supply, value in flows.items():
                writer.writerow([label, supply, "supply", f"{1e12 * value:.5g}"])
            for name, value in own.items():
                writer.writerow([label, name, CLASSES[name], f"{1e12 * value:.5g}"])


def write_terms(path, terms, sigmas, currents):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "device", "term", "sigma", "vdda_nominal_pa", "vdda_up_pa",
                         "vdda_down_pa"])
        for state, values in currents.items():
            for k, (term, sigma) in enumerate(zip(terms, sigmas)):
                writer.writerow([state_label(state), term.device.label, term.parameter,
                                 f"{sigma:.4g}", f"{1e12 * values[0, 0]:.6g}",
                                 f"{1e12 * values[1 + 2 * k, 0]:.6g}",
                                 f"{1e12 * values[2 + 2 * k, 0]:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.leakage")
    parser.add_argument("mode", choices=["bench"])
    parser.add_argument("--threshold-only", action="store_true",
                        help="shift only the threshold of each device")
    arguments = parser.parse_args(argv)

    parameters = ("threshold",) if arguments.threshold_only else PARAMETERS
    return serve_bench("leakage", lambda *inputs: run(*inputs, parameters),
                       (StatisticsError, DataError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
