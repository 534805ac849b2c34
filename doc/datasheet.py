#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet.py"
MACRO_CONFIG = "signoff/outread.toml"
COLUMN_CONFIG = "signoff/outread_column.toml"
LAYOUT_PICTURE = ROOT / "doc" / "outread_column.png"

BITS_IN_32KB = 32768
FAIL_FLOOR = 1e-12
MC_BENCHES = ("bwm", "hsnm", "fight", "rblleak")
COMMAND_VIEWS = {"model": "model", "bist": "RTL", "flow": "routed layout"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_COLUMNS = ["vdd_v", "rbl_load", "access_ns", "rise_ns", "fall_ns"]
CHECK_COLUMNS = ["point", "vdd_v", "rbl_load", "model_ns", "transistor_ns", "error_pct"]
MARGIN_COLUMNS = ["vdd", "bwm_mean_mv", "bwm_sigma_mv", "hsnm_mean_mv", "hsnm_sigma_mv",
                  "fight_log_mean", "fight_log_sigma", "p_fail", "expected_failing_bits"]

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SAMPLED = re.compile(r"^(.+), (\S+) of (\d+) samples$")


class DatasheetError(Exception):
    pass


def show(path):
    path = Path(path)
    for base in (Path.cwd(), ROOT):
        try:
            return str(path.resolve().relative_to(base.resolve()))
        except ValueError:
            continue
    return str(path)


def read_text(path, hint=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing" + (f": {hint}" if hint else ""))
    return path.read_text(errors="replace")


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def number(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e7:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def with_unit(value, unit):
    return number(value) if unit in ("", "ratio") else f"{number(value)} {unit}"


def seconds(text, where):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munpf]?)s?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a time")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def pretty(point):
    base, *changes = point.split()
    words = [base]
    for change in changes:
        name, _, value = change.partition("=")
        words.append(f"{value} C" if name == "temp" else f"{value} V" if name == "vdd" else change)
    return ", ".join(words)


def pretty_where(where):
    match = SAMPLED.match(where)
    if not match:
        return pretty(where)
    point, statistic, count = match.groups()
    words = {"3sigma": "mean - 3 sigma", "mean": "mean", "sigma": "sigma"}.get(statistic, statistic)
    return f"{pretty(point)}, {words} of {count} samples"


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


# configuration

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limit(self):
        bars = [f"{word} {number(bar)}" for word, bar in (("at least", self.low), ("at most", self.high))
                if bar is not None]
        return " and ".join(bars)

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None]
        return min(bars, default=0.0)


@dataclass
class Config:
    rows: dict
    corners: dict
    benches: dict


def load_toml(name, seen=()):
    path = ROOT / name
    if name in seen:
        raise DatasheetError(f"{name} includes itself")
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{show(path)}: {error}") from None
    merged = {"spec": [], "corner": [], "bench": []}
    include = data.get("include", [])
    for other in [include] if isinstance(include, str) else include:
        for key, entries in load_toml(other, seen + (name,)).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def load_config(name):
    data = load_toml(name)
    rows = {}
    for entry in data["spec"]:
        row = Row(entry["name"], entry.get("figure", ""), entry.get("unit", ""), entry.get("about", ""),
                  entry.get("min"), entry.get("max"), entry.get("stretch", False),
                  tuple(entry.get("corners", ())), entry.get("samples", 0), entry.get("statistic", "worst"))
        if row.name in rows:
            raise DatasheetError(f"{name}: the row {row.name} is given twice")
        rows[row.name] = row
    corners = {entry["name"]: entry for entry in data["corner"]}
    benches = {entry["name"]: entry for entry in data["bench"]}
    return Config(rows, corners, benches)


# inputs

def read_csv(path, columns, hint=""):
    lines = read_text(path, hint).splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != columns:
        raise DatasheetError(f"{show(path)}: the header is not {','.join(columns)}")
    rows = table[1:]
    if not rows:
        raise DatasheetError(f"{show(path)} holds no data")
    for index, row in enumerate(rows, 2):
        if len(row) != len(columns):
            raise DatasheetError(f"{show(path)}, line {index}: {len(row)} fields, not {len(columns)}")
    return rows


def read_json(path, hint=""):
    try:
        return json.loads(read_text(path, hint))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{show(path)} is not JSON ({error})") from None


def read_values(path, rows, hint=""):
    """{row name: [(where, value)]} of a spec/values.csv, checked against the configuration."""
    values = {}
    for index, (name, where, text, unit, _) in enumerate(read_csv(path, VALUES_HEADER, hint), 2):
        place = f"{show(path)}, line {index}"
        if name not in rows:
            raise DatasheetError(f"{place}: {name!r} is no row of the configuration")
        if unit != rows[name].unit:
            raise DatasheetError(f"{place}: the unit {unit!r} is not the row's {rows[name].unit!r}")
        if not where.strip():
            raise DatasheetError(f"{place}: the row {name} says nowhere where it was measured")
        values.setdefault(name, []).append((where, finite(text, place)))
    return values


def table_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_status_table(path, hint=""):
    """{row text: status} of a spec/table.md."""
    lines = [line for line in read_text(path, hint).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{show(path)}: the header is not | {' | '.join(TABLE_HEADER)} |")
    found = {}
    for index, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{show(path)}, line {index}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        found[cells[0]] = cells[-1]
    return found


def printed(folder):
    """{name: [(text, log)]} of the 'name = value' lines that a run printed."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{show(folder)} holds no run.log, post.log or command.log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                found.setdefault(match[1].lower(), []).append((match[2], log))
    return found


@dataclass
class Sampled:
    point: str
    statistic: str
    values: np.ndarray

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))


class Run:
    """The outputs of one signoff run or sim: spec/values.csv, spec/table.md, report.json and run folders."""

    def __init__(self, folder, label, command, config, report=True):
        self.folder = Path(folder)
        self.label = label
        self.command = command
        self.config = config
        hint = f"run {command} first"
        self.values = read_values(self.folder / "spec" / "values.csv", config.rows, hint)
        self.statuses = read_status_table(self.folder / "spec" / "table.md", hint)
        self.report = self._report(hint) if report else None
        self._printed = {}

    def _report(self, hint):
        path = self.folder / "report.json"
        report = read_json(path, hint)
        try:
            verdict = report["verdict"]
            items = report["checks"]["spec"]["items"]
            if not isinstance(verdict, str) or not all({"name", "status", "text"} <= item.keys() for item in items):
                raise TypeError
        except (KeyError, TypeError, AttributeError):
            raise DatasheetError(f"{show(path)} has no verdict or no spec check with its items") from None
        return report

    # figures of the runs

    def point_folder(self, bench, point):
        folder = self.folder / "spec" / bench / folder_name(point)
        if not folder.is_dir():
            raise DatasheetError(f"{show(folder)} is missing: the {bench} bench did not run at {point}")
        return folder

    def figure(self, bench, point, name, folder=None):
        folder = folder or self.point_folder(bench, point)
        if folder not in self._printed:
            self._printed[folder] = printed(folder)
        entries = self._printed[folder].get(name)
        if not entries:
            raise DatasheetError(f"{show(folder)}: no line '{name} = number' in its logs")
        found = {finite(text, f"{show(log)}: {name}") for text, log in entries}
        if len(found) != 1:
            raise DatasheetError(f"{show(folder)}: {name} was printed with {len(found)} different values")
        return found.pop()

    def samples(self, row):
        """The per-sample figures behind a row judged on a statistic of its samples."""
        found = []
        for where, _ in self.row_values(row):
            match = SAMPLED.match(where)
            if not match:
                raise DatasheetError(f"{self.values_path}: {row.name} at {where!r} names no samples")
            found.append(match.groups())
        if len({point for point, _, _ in found}) != 1:
            raise DatasheetError(f"{self.values_path}: {row.name} was sampled at more than one point")
        point, statistic, count = found[0]
        prefix = folder_name(f"{point} sample ")
        bench_folder = self.folder / "spec" / row.bench
        folders = sorted((path for path in bench_folder.glob(prefix + "*")
                          if re.fullmatch(r"\d+", path.name[len(prefix):])),
                         key=lambda path: int(path.name[len(prefix):]))
        if len(folders) != int(count):
            raise DatasheetError(f"{show(bench_folder)} holds {len(folders)} sample folders of {point}, "
                                 f"not the {count} that {self.values_path} names")
        values = np.array([self.figure(row.bench, point, row.quantity, folder) for folder in folders])
        sampled = Sampled(point, statistic, values)

        if statistic == "3sigma":
            expected = sorted(value for _, value in self.row_values(row))
            got = [sampled.mean - 3 * sampled.sigma, sampled.mean + 3 * sampled.sigma]
            if not np.allclose(expected, got, rtol=1e-6, atol=1e-9):
                raise DatasheetError(f"the samples in {show(bench_folder)} give {got[0]:.6g} and {got[1]:.6g}, "
                                     f"not the {expected[0]:.6g} and {expected[1]:.6g} of {self.values_path}")
        return sampled

    # rows

    @property
    def values_path(self):
        return show(self.folder / "spec" / "values.csv")

    def row_values(self, row):
        values = self.values.get(row.name)
        if not values:
            raise DatasheetError(f"{self.values_path} holds no value of the row {row.name} ({self.status(row)})")
        return values

    def points(self, row):
        """{point: value} of a row judged at each point on its worst value."""
        found = {}
        for where, value in self.row_values(row):
            if SAMPLED.match(where):
                raise DatasheetError(f"{self.values_path}: {row.name} at {where!r} is a statistic, not a point")
            if where in found and found[where] != value:
                raise DatasheetError(f"{self.values_path}: {row.name} has two values at {where}")
            found[where] = value
        return found

    def worst(self, row):
        return min(self.row_values(row), key=lambda pair: row.margin(pair[1]))

    def status(self, row):
        text = (row.about or row.name)
        if text not in self.statuses:
            raise DatasheetError(f"{show(self.folder / 'spec' / 'table.md')} has no line for the row {row.name}")
        if row.stretch or self.report is None:
            words = re.match(r"not measured|measured|met|missed", self.statuses[text])
            if not words:
                raise DatasheetError(f"{show(self.folder / 'spec' / 'table.md')}: the row {row.name} has the "
                                     f"status {self.statuses[text]!r}")
            return words[0] + " (stretch)" * row.stretch
        report = show(self.folder / "report.json")
        items = [item for item in self.report["checks"]["spec"]["items"] if item["name"] == row.name]
        if len(items) != 1:
            raise DatasheetError(f"{report} holds {len(items)} spec items for the row {row.name}")
        item = items[0]
        if item["status"] not in ("pass", "fail", "error"):
            raise DatasheetError(f"{report}: the row {row.name} has the status {item['status']!r}")
        words = {"pass": "met", "fail": "missed", "error": "not run"}[item["status"]]
        if item["status"] != "pass" and not self.values.get(row.name):
            words += f" ({item['text']})"
        if "pending" in item:
            words += f", open: {item['pending']}"
        return words

    def view(self, bench):
        if bench in COMMAND_VIEWS:
            return COMMAND_VIEWS[bench]
        folder = self.folder / "spec" / bench
        netlists = sorted(folder.glob("*/cells.spice"))
        if not netlists:
            raise DatasheetError(f"{show(folder)} holds no run with its cells.spice")
        views = {"extracted" if extracted_column(read_text(path)) else "schematic" for path in netlists}
        if len(views) != 1:
            raise DatasheetError(f"the runs of the {bench} bench in {show(folder)} mix schematic and extracted "
                                 "netlists")
        return views.pop()


def extracted_column(netlist):
    match = re.search(r"(?ims)^\.subckt\s+outread_column\b(.*?)^\.ends\b", netlist)
    return bool(match and re.search(r"(?im)^c\S*\s", match[1]))


# model outputs

@dataclass
class Sweep:
    vdd: np.ndarray
    load: np.ndarray
    access: np.ndarray


@dataclass
class Check:
    name: str
    vdd: float
    load: float
    model: float
    transistors: float
    error: float


def read_access_sweep(path):
    rows = read_csv(path, SWEEP_COLUMNS, "run make model first")
    table = []
    for index, row in enumerate(rows, 2):
        place = f"{show(path)}, line {index}"
        vdd, load = finite(row[0], place), finite(row[1], place)
        access = math.inf if row[2] == "inf" else finite(row[2], place)
        table.append((vdd, load, access))
    vdd, load, access = (np.array(column) for column in zip(*table))
    return Sweep(vdd, load, access)


def read_access_checks(path):
    checks = []
    for index, row in enumerate(read_csv(path, CHECK_COLUMNS, "run make model first"), 2):
        place = f"{show(path)}, line {index}"
        model = math.inf if row[3] == "inf" else finite(row[3], place)
        error = math.inf if row[5] == "inf" else finite(row[5], place)
        checks.append(Check(row[0], finite(row[1], place), finite(row[2], place), model,
                            finite(row[4], place), error))
    return checks


def read_margin_sweep(path):
    """The model's margins against VDD; a margin is NaN where a cell has none to measure."""
    columns = {name: [] for name in MARGIN_COLUMNS}
    for index, row in enumerate(read_csv(path, MARGIN_COLUMNS), 2):
        place = f"{show(path)}, line {index}"
        for name, text in zip(MARGIN_COLUMNS, row):
            if text.lower() == "nan" and name not in ("vdd", "p_fail", "expected_failing_bits"):
                columns[name].append(math.nan)
            else:
                columns[name].append(finite(text, place))
    table = {name: np.array(values) for name, values in columns.items()}
    if not np.all(np.diff(table["vdd"]) > 0):
        raise DatasheetError(f"{show(path)}: vdd does not rise strictly")
    if np.any(table["expected_failing_bits"] < 0) or np.any((table["p_fail"] < 0) | (table["p_fail"] > 1)):
        raise DatasheetError(f"{show(path)}: a failure probability or bit count is out of range")
    return table


def margin_sweep_path(run, corner):
    folder = run.folder / "spec" / "model" / folder_name(corner)
    found = sorted(folder.glob("**/statistics_vdd.csv"))
    if len(found) != 1:
        raise DatasheetError(f"{show(folder)} holds {len(found)} statistics_vdd.csv, not one: "
                             "the model bench did not write its margin sweep")
    return found[0]


def at_vdd(table, vdd, path):
    index = np.flatnonzero(np.isclose(table["vdd"], vdd, atol=1e-6))
    if index.size != 1:
        raise DatasheetError(f"{show(path)} has no line at {vdd:g} V")
    return index[0]


# tables

@dataclass
class Line:
    label: str
    view: str
    run: str
    limit: str
    cells: dict


def limit_text(rows, runs):
    texts = []
    for row, run in zip(rows, runs):
        text = row.limit + " (stretch)" * row.stretch
        if row.corners:
            text += " at " + ", ".join(pretty(point) for point in run.points(row))
        texts.append(text)
    return "; ".join(dict.fromkeys(texts)) or "–"


def row_cells(run, rows):
    cells = {}
    for row in rows:
        for point, value in run.points(row).items():
            text = number(value)
            if row.margin(value) < 0:
                text += " (missed, stretch)" if row.stretch else " (missed)"
            if cells.get(point, text) != text:
                raise DatasheetError(f"{run.values_path}: {', '.join(r.name for r in rows)} disagree at {point}")
            cells[point] = text
    return cells


def point_order(config):
    order = list(config.corners)

    def key(point):
        base = point.split()[0]
        return (order.index(base) if base in order else len(order), point)
    return key


def corner_table(lines, config):
    points = sorted({point for line in lines for point in line.cells}, key=point_order(config))
    out = ["| figure | view | run | limit | " + " | ".join(pretty(point) for point in points) + " |",
           "|---" * (4 + len(points)) + "|"]
    for line in lines:
        cells = [line.cells.get(point, "–") for point in points]
        out.append(f"| {line.label} | {line.view} | {line.run} | {line.limit} | " + " | ".join(cells) + " |")
    return out


def markdown_table(header, rows):
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# the power-up evidence

def ramp_time(run, point):
    """The ramp time of VDD and VDDA in the function run, which must start from 0 V with no .ic."""
    path = run.point_folder("function", point) / "run.sp"
    text = read_text(path)
    lines = [line.strip() for line in text.splitlines()]
    if any(re.match(r"(?i)\.(ic|nodeset)\b", line) for line in lines):
        raise DatasheetError(f"{show(path)} sets node voltages with .ic or .nodeset")
    if any(re.match(r"(?i)\.?tran\b.*\buic\b", line) for line in lines):
        raise DatasheetError(f"{show(path)} starts its transient with uic")
    ramps = {}
    for line in lines:
        match = re.match(r"(?i)v\S*\s+(vdda?)\s+0\s+pwl\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)$", line)
        if match:
            ramps[match[1].lower()] = match[2]
    if set(ramps) != {"vdd", "vdda"}:
        raise DatasheetError(f"{show(path)} does not ramp both VDD and VDDA from 0 V with a pwl source")
    parameters = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    times = {seconds(parameters.get(value.strip("{}"), value), show(path)) for value in ramps.values()}
    if len(times) != 1:
        raise DatasheetError(f"{show(path)} ramps VDD and VDDA over different times")
    return times.pop()


def clock_period(run, point):
    """The clock period of the function run, from its clock source."""
    path = run.point_folder("function", point) / "run.sp"
    match = re.search(r"(?im)^vsrc_clk\s+\S+\s+0\s+pwl\((.*)\)\s*$", read_text(path))
    if not match:
        raise DatasheetError(f"{show(path)} has no pwl clock source vsrc_clk")
    words = match[1].split()
    times = [seconds(word, show(path)) * 1e9 for word in words[0::2]]
    levels = [word != "0" for word in words[1::2]]
    rises = [times[index] for index in range(1, len(levels)) if levels[index] and not levels[index - 1]]
    periods = np.round(np.diff(rises), 6)
    if len(rises) < 3 or len(set(periods)) != 1:
        raise DatasheetError(f"{show(path)}: the clock source has no single period")
    return float(periods[0])


# plots

def save_figure(figure, path, source, title):
    figure.text(0.995, 0.005, f"{GENERATOR}, from {source}", ha="right", va="bottom", fontsize=6, color="0.45")
    figure.savefig(path, dpi=100, format="png", metadata={
        "Title": title,
        "Description": f"generated by {GENERATOR} from {source}; do not edit",
        "Software": GENERATOR})


def plot_access(sweep, checks, path):
    import matplotlib.pyplot as plt

    figure, (by_vdd, by_load) = plt.subplots(1, 2, figsize=(6.4, 4.2), sharey=True)
    loads, supplies = np.unique(sweep.load), np.unique(sweep.vdd)
    load_colours = dict(zip(loads, plt.cm.viridis(np.linspace(0, 0.85, loads.size))))
    vdd_colours = dict(zip(supplies, plt.cm.plasma(np.linspace(0, 0.8, supplies.size))))

    for load in loads:
        chosen = (sweep.load == load) & np.isfinite(sweep.access)
        by_vdd.plot(sweep.vdd[chosen], sweep.access[chosen], color=load_colours[load], label=f"model, {load:g} x RBL")
    for vdd in supplies:
        chosen = (sweep.vdd == vdd) & np.isfinite(sweep.access)
        by_load.plot(sweep.load[chosen], sweep.access[chosen], color=vdd_colours[vdd], label=f"model, {vdd:g} V")
    for check in checks:
        by_vdd.plot(check.vdd, check.transistors, "o", markeredgecolor="k",
                    color=load_colours.get(check.load, "k"))
        by_load.plot(check.load, check.transistors, "o", markeredgecolor="k",
                     color=vdd_colours.get(check.vdd, "k"))
    by_vdd.plot([], [], "o", color="w", markeredgecolor="k", label="transistors, extracted")
    by_load.plot([], [], "o", color="w", markeredgecolor="k", label="transistors, extracted")

    by_vdd.set_xlabel("VDD (V)")
    by_vdd.set_ylabel("read access, CLK to Q (ns)")
    by_load.set_xlabel("RBL load (times the drawn column)")
    for axis in (by_vdd, by_load):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.suptitle("read access at tt, 27 C", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_figure(figure, path, "make model (tt)", "read access against supply and RBL load")
    plt.close(figure)


@dataclass
class Panel:
    label: str
    samples: np.ndarray
    source: str
    model: tuple = None
    model_source: str = ""
    limit: float = None
    limit_label: str = ""


def plot_margins(panels, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.6))
    for axis, panel in zip(axes.flat, panels):
        axis.hist(panel.samples, bins=24, density=True, color="0.8", edgecolor="0.45",
                  label=f"{panel.samples.size} samples, {panel.source}")
        low, high = panel.samples.min(), panel.samples.max()
        if panel.model:
            mean, sigma = panel.model
            low, high = min(low, mean - 4 * sigma), max(high, mean + 4 * sigma)
            x = np.linspace(low, high, 300)
            axis.plot(x, np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
                      color="tab:red", label=f"model, {panel.model_source}")
        pad = 0.1 * (high - low)
        axis.set_xlim(low - pad, high + pad)

        # a limit far below the samples would squeeze them into a few bins, so it is named instead
        if panel.limit is not None and low - pad <= panel.limit <= high + pad:
            axis.axvline(panel.limit, color="k", linestyle="--", linewidth=1, label="limit")
        elif panel.limit is not None:
            axis.plot([], [], " ", label=f"limit {panel.limit_label or number(panel.limit)}, off the scale")
        axis.set_xlabel(panel.label, fontsize=8)
        axis.set_yticks([])
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_figure(figure, path, "make mc and the model bench of signoff run", "margin distributions")
    plt.close(figure)


def plot_failures(sweeps, vmin_bar, path):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, table in sweeps.items():
        axis.semilogy(table["vdd"], np.maximum(table["expected_failing_bits"], FAIL_FLOOR), marker=".",
                      label=corner)
    axis.axhline(1, color="k", linewidth=1, linestyle="--", label="one failing bit")
    if vmin_bar is not None:
        axis.axvline(vmin_bar, color="0.4", linewidth=1, linestyle=":", label=f"Vmin row, {number(vmin_bar)} V")
    axis.set_ylim(FAIL_FLOOR / 2, BITS_IN_32KB * 3)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("expected failing bits in 32 kb (model)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_figure(figure, path, "the model bench of signoff run", "expected failing bits against VDD")
    plt.close(figure)


# the datasheet

@dataclass
class Sources:
    build: Path
    macro: Run
    column: Run
    mc: dict
    sweep: Sweep
    checks: list
    sweep_path: Path
    checks_path: Path
    margins: dict = field(default_factory=dict)


def load_sources(build):
    build = Path(build)
    macro_config, column_config = load_config(MACRO_CONFIG), load_config(COLUMN_CONFIG)
    macro = Run(build / "signoff" / "outread", "macro sign-off", f"signoff run {MACRO_CONFIG}", macro_config)
    column = Run(build / "signoff" / "outread_column", "column sign-off", f"signoff run {COLUMN_CONFIG}",
                 column_config)
    mc = {bench: Run(build / "mc" / bench, "Monte Carlo", "make mc", macro_config, report=False)
          for bench in MC_BENCHES}
    sweep_path, checks_path = build / "model" / "access_sweep.csv", build / "model" / "access_checks.csv"
    sources = Sources(build, macro, column, mc, read_access_sweep(sweep_path), read_access_checks(checks_path),
                      sweep_path, checks_path)
    for where, _ in macro.row_values(macro_config.rows["model_access_agreement"]):
        path = margin_sweep_path(macro, where)
        sources.margins[where] = (read_margin_sweep(path), path)
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{show(LAYOUT_PICTURE)} is missing: the column picture is drawn by doc/plot_layout.py")
    return sources


class Datasheet:
    def __init__(self, sources, out):
        self.sources = sources
        self.macro = sources.macro
        self.config = sources.macro.config
        self.rows = self.config.rows
        self.out = Path(out)
        self.plots = {}

        self.function_points = [point for name in ("no_bit_errors", "no_bit_errors_ss_hot")
                                for point in self.macro.points(self.rows[name])]
        self.ramps = {ramp_time(self.macro, point) for point in self.function_points}
        periods = {clock_period(self.macro, point) for point in self.function_points}
        if len(periods) != 1:
            raise DatasheetError("the function runs do not share one clock period")
        self.period = periods.pop()

    def line(self, label, bench, quantity=None, rows=(), points=None, run=None, view=None):
        """A figure at each point: a row's own values, or a printed figure at the points of its rows."""
        run = run or self.macro
        rows = [run.config.rows[name] for name in rows]
        if quantity is None:
            cells = row_cells(run, rows)
        else:
            wanted = points or [point for row in rows for point in run.points(row)]
            cells = {point: number(run.figure(bench, point, quantity)) for point in dict.fromkeys(wanted)}
        return Line(label, view or run.view(bench), f"{run.label}, {bench}", limit_text(rows, [run] * len(rows))
                    if quantity is None else "–", cells)

    def vmin_line(self):
        line = self.line("model Vmin, fewer than one failing bit in 32 kb (V)", "model", rows=["model_vmin"])
        # at the bottom of the sweep the model only bounds Vmin from above
        for point in line.cells:
            if self.macro.figure("model", point, "vmin_is_bound"):
                line.cells[point] = "≤ " + line.cells[point]
        return line

    def access_points(self):
        return [point for name in ("read_window_slack", "read_window_slack_ss_hot")
                for point in self.macro.points(self.rows[name])]

    # sections

    def introduction(self):
        ramp = " or ".join(f"{number(value * 1e9)} ns" for value in sorted(self.ramps))
        return [
            "# Outread datasheet",
            "",
            "Outread is a 256-bit hard SRAM macro of 16 words by 16 bits with one synchronous read/write "
            "port, for the lookup and flow tables of a network switch. It is built in IHP SG13G2 on sg13_lv "
            "MOS at 1.2 V. Its bitcell is a non-precharging single-read-bitline 10T cell. A cross-coupled "
            "pair is written differentially through two NMOS accesses on WBL and WBLB, and a read inverter "
            "drives one read bitline (RBL) through a transmission gate on RWL and RWLB. A read never touches "
            "the storage nodes. RBL is not precharged: it is held between reads by the receiver's weak bus "
            "holder and moves only when the data read differs from the last, so a read of repeated data "
            "leaves the bitline where it is.",
            "",
            "The macro contains no feedback amplifier and no self-biased block. Every block is static CMOS "
            "logic, a latch or the bitcell, and no node is held at a bias level, so there is no loop whose "
            "stability or start-up needs a testbench of its own. The macro powers up from a supply ramp. The function testbench ramps VDD and VDDA from 0 V to "
            f"the corner's supply in {ramp}, with no .ic, .nodeset or uic, and then writes and reads the "
            "pattern set at every corner (bit errors under Timing).",
            "",
            "Every figure below names its view and the run that made it. \"extracted\" is the drawn column "
            "extracted with its capacitance, inside the slice or the macro whose other blocks are "
            "schematics with estimated wire loads. \"schematic\" is a netlist with no drawn part, here the cell "
            "alone. \"model\" is the Python "
            "model, fitted from block simulations at the same corner. Limits are the specification's, and a "
            "dash marks a point that the run does not simulate or a figure with no limit.",
            "",
        ]

    def runs(self):
        macro, column = self.macro.report, self.sources.column.report
        counts = " or ".join(sorted({str(run.samples(row).values.size) for bench, run in self.sources.mc.items()
                                     for row in self.rows.values() if row.bench == bench and row.samples}))
        rows = [
            [self.macro.label, f"`{self.macro.command}`", "`build/signoff/outread/`", f"SIGNOFF {macro['verdict']}"],
            [self.sources.column.label, f"`{self.sources.column.command}`", "`build/signoff/outread_column/`",
             f"SIGNOFF {column['verdict']}"],
            ["Monte Carlo", f"`make mc`, `signoff sim` of {', '.join(MC_BENCHES)} with {counts} samples",
             "`build/mc/BENCH/`", "–"],
            ["model sweep", "`make model`, the model against supply and RBL load at tt", "`build/model/`", "–"],
        ]
        lines = ["## Runs", "", "The figures were read from the outputs of these runs.", ""]
        lines += markdown_table(["run", "command", "outputs", "verdict"], rows)
        missed = []
        for run in (self.macro, self.sources.column):
            for name, check in run.report["checks"].items():
                for item in check.get("items", []):
                    if item["status"] != "pass":
                        state = item["status"] + (f", open: {item['pending']}" if "pending" in item else "")
                        missed.append([run.label, name, f"`{item['name']}`", state, item["text"]])
            if run.report.get("not_run"):
                missed.append([run.label, ", ".join(run.report["not_run"]), "–", "not run", "–"])
        if missed:
            lines += ["", "These items of the sign-off were not passed. A pending item is open, and is still run "
                      "and printed.", ""]
            lines += markdown_table(["run", "check", "item", "status", "result"],
                                    [[cell.replace("|", r"\|") for cell in row] for row in missed])
        return lines + [""]

    def diagram(self):
        return [
            "## Block diagram",
            "",
            "```text",
            " A,CE,WE,D --> ctrl: 22 input latches, clock buffer --ENR/ENW--> rowdec --WWL,RWL,RWLB (16 rows)--+",
            "                 | D latched, gated by the write (D, DB)                                          v",
            "                 +-------------> wdrv -- WBL,WBLB --> column: 16 x cell on WBL/WBLB/RBL --> rx + holder --> olat --> Q",
            "```",
            "",
            "The control block latches CE, WE, A and D in transparent latches that close at CLK rising, and "
            "gates CLK with the latched CE and WE into ENR and ENW. The row decoder (a 2 to 4 predecoder "
            "pair and 16 row drivers) fires WWL for a write, or RWL and RWLB for a read, while CLK is high. "
            "Each of the 16 columns holds 16 cells, the inverter write driver and the skewed-inverter "
            "receiver with its bus holder, and drives one output latch that is transparent while ENR is "
            "high. The latched D reaches the write drivers only in a write, from CLK rising until the "
            "latches reopen, so both write bitlines stay high between writes and while the clock is "
            "stopped.",
            "",
        ]

    def ports(self):
        return ["## Ports", ""] + markdown_table(["port", "direction", "function"], [
            ["CLK", "in", "one operation a cycle, rising edge"],
            ["CE", "in", "chip enable; CE = 0 is a no-operation and fires no wordline"],
            ["WE", "in", "1 writes D to A, 0 reads A to Q"],
            ["A[3:0]", "in", "word address"],
            ["D[15:0]", "in", "write data"],
            ["Q[15:0]", "out", "read data; changes only on a read and holds until the next read"],
            ["VDD", "supply", "periphery"],
            ["VDDA", "supply", "the 256 cells; VDDA = VDD"],
            ["VSS", "supply", "ground"],
        ]) + [""]

    def conditions(self):
        rows = [["supply, VDD = VDDA", "1.08 to 1.32 V"], ["junction temperature", "-40 to 105 C"],
                ["clock", f"{number(1e3 / self.period)} MHz ({number(self.period)} ns cycle), duty 45 % "
                          "(high phase 2.25 ns, low phase 2.75 ns), the only duty that the testbenches run; "
                          "with a 55 % duty the macro reads wrong data at ss_cold"],
                ["Q load in every testbench", "a kit flip-flop (sg13g2_dfrbpq_1) and 10 fF"]]
        corners = []
        for name, corner in self.config.corners.items():
            passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner)
            corners.append([name, corner["process"], number(corner["vdd"]), number(corner["temp"]),
                            passives or "typical"])
        return (["## Operating conditions", ""] + markdown_table(["condition", "range"], rows) +
                ["", "The sign-off runs every bench at the corners below. A row may add conditions to a corner, "
                 "such as ss_cold at 105 C, which is slower than ss_cold in this PDK.", ""] +
                markdown_table(["corner", "process", "VDD (V)", "temperature (C)", "passives"], corners) + [""])

    def timing(self):
        access = self.access_points()
        hold = list(self.macro.points(self.rows["hold_margin_fast_cold"]))

        # the access rows judge ss_cold alone, so the other points come from the runs' own logs
        worst = self.line("read access, CLK to Q, worst edge (ns)", "access",
                          rows=["read_access", "read_access_ss_hot"])
        worst.cells = {point: number(self.macro.figure("access", point, "t_access_ns")) for point in access} | \
            worst.cells

        lines = [
            self.line("setup time applied, every input to CLK rising, t_su (ns)", "access", "t_su_applied_ns",
                      points=access),
            self.line("bit errors, every input switched t_su before CLK rising", "access",
                      rows=["setup_bit_errors"]),
            self.line("hold time, every input after CLK rising, t_h (ps), measured at ff, 1.32 V, -40 C only and "
                      "longer at slower corners", "hold", "t_hold_ps", points=hold),
            self.line("hold margin to a kit flip-flop launch (ps)", "hold", rows=["hold_margin_fast_cold"]),
            self.line("read access, CLK to Q, Q rising (ns)", "access", "t_access_rise_ns", points=access),
            self.line("read access, CLK to Q, Q falling (ns)", "access", "t_access_fall_ns", points=access),
            worst,
            self.line("read window slack, receiver settled to ENR falling (ps)", "access",
                      rows=["read_window_slack", "read_window_slack_ss_hot"]),
            self.line(f"bit errors, pattern set at a {number(self.period)} ns cycle (slice)", "function",
                      rows=["no_bit_errors", "no_bit_errors_ss_hot"]),
            self.line("bits read, pattern set (slice)", "function", "bits_checked", points=self.function_points),
            self.line(f"bit errors, walking one at a {number(self.period)} ns cycle (macro)", "walk",
                      rows=["macro_bit_errors"]),
            self.line("bits read, walking one (macro)", "walk", "bits_checked",
                      points=list(self.macro.points(self.rows["macro_bit_errors"]))),
        ]
        return ["## Timing", "",
                "CE, WE, A and D are sampled at CLK rising and the operation runs while CLK is high. Q "
                "changes only on a read, once the output latch opens with ENR, and holds from ENR falling "
                "until the next read. The access testbench switches every input exactly t_su before CLK "
                "rising and reads the far row both ways after RBL has been held at the opposite rail. The "
                "function testbench launches its inputs from kit flip-flops on CLK rising, which is the hold "
                "case, and the hold testbench halves the input delay after CLK rising between a passing and "
                "a failing run.", ""] + corner_table(lines, self.config) + [""]

    def power(self):
        energy = list(self.macro.points(self.rows["read_energy_ratio"]))
        standby = list(self.macro.points(self.rows["standby_current"]))
        lines = [
            self.line(f"average power, random reads and writes at {number(1e3 / self.period)} MHz (uW)", "power",
                      rows=["average_power"]),
            self.line("standby current, array, clock stopped (uA)", "standby", rows=["standby_current"]),
            self.line("standby current, whole macro, clock stopped (uA)", "standby", "i_macro_ua", points=standby),
            self.line("read energy, alternating data (fJ a read)", "energy", "e_alternate_fj", points=energy),
            self.line("read energy, repeated data (fJ a read)", "energy", "e_repeat_fj", points=energy),
            self.line("repeated over alternating read energy (%)", "energy", rows=["read_energy_ratio"]),
        ]
        return ["## Power", "",
                "The standby testbench sets every cell, RBL and output latch, stops the clock and averages "
                "the supply current after the macro has settled, in three states: the checkerboard and its "
                "inverse, and every cell storing 1 with every RBL held 0. Its figure is the worst of the three, "
                "which all ones sets. The "
                "energy testbench reads two rows holding 0x0000 and 0xFFFF alternately, then the same reads "
                "of equal data.", ""] + corner_table(lines, self.config) + [""]

    def margins(self):
        macro, mc = self.macro, self.sources.mc
        table, panels = [], []
        for name, label, unit in (("write_margin", "bitline write margin", "mV"), ("hold_snm", "hold SNM", "mV")):
            row = self.rows[name]
            judged, sampled = macro.samples(row), mc[row.bench].samples(row)
            for run, found in ((macro, judged), (mc[row.bench], sampled)):
                table.append([f"{label} ({unit})", run.view(row.bench), f"{run.label}, {row.bench}",
                              pretty(found.point), found.values.size, number(found.mean), number(found.sigma),
                              number(found.mean - 3 * found.sigma), row.limit])
            mean, sigma, where = self.model_margin(sampled.point, row.bench)
            table.append([f"{label} ({unit})", "model", f"{macro.label}, model", where, "–", number(mean),
                          number(sigma), number(mean - 3 * sigma), row.limit])
            panels.append(Panel(f"{label} at {pretty(sampled.point)} ({unit})", sampled.values,
                                mc[row.bench].view(row.bench), (mean, sigma), where, row.low))

        for name, label in (("fight_ratio_mismatch", "fight ratio"),
                            ("holder_to_leak_ratio_mismatch", "holder to leakage ratio")):
            row = self.rows[name]
            for run in (macro, mc[row.bench]):
                found = run.samples(row)
                table.append([label, run.view(row.bench), f"{run.label}, {row.bench}", pretty(found.point),
                              found.values.size, number(found.mean), number(found.sigma),
                              number(found.mean - 3 * found.sigma), row.limit])

        fight_row = self.rows["fight_ratio_mismatch"]
        fight = mc["fight"].samples(fight_row)
        logs = np.log(fight.values)
        mean, sigma, where = self.model_margin(fight.point, "fight")
        fight_lines = [["Monte Carlo, fight", mc["fight"].view("fight"), pretty(fight.point), fight.values.size,
                        number(float(np.mean(logs))), number(float(np.std(logs, ddof=1))),
                        number(math.exp(np.mean(logs) - 3 * np.std(logs, ddof=1)))],
                       [f"{macro.label}, model", "model, cell and receiver", where, "–", number(mean),
                        number(sigma), number(math.exp(mean - 3 * sigma))]]
        panels.append(Panel(f"ln fight ratio at {pretty(fight.point)}", logs, mc["fight"].view("fight"),
                            (mean, sigma), where, math.log(fight_row.low), f"ln {number(fight_row.low)}"))
        leak_row = self.rows["holder_to_leak_ratio_mismatch"]
        leak = mc["rblleak"].samples(leak_row)
        panels.append(Panel(f"holder to leakage ratio at {pretty(leak.point)}", leak.values,
                            mc["rblleak"].view("rblleak"), limit=leak_row.low))

        self.plots["datasheet_margins.png"] = lambda path: plot_margins(panels, path)
        return (["## Margins", "",
                 "Each margin is judged at mean less 3 sigma of its mismatch samples. The macro sign-off runs "
                 "the samples of each margin's row, and `make mc` repeats the testbench with more samples. "
                 "The model takes each margin as linear in the threshold shift of every device, with the "
                 "sigma of each shift from the PDK's mismatch model.", ""] +
                markdown_table(["margin", "view", "run", "where", "samples", "mean", "sigma", "mean - 3 sigma",
                                "limit"], table) +
                ["", "The model's fight margin is the natural log of the cell's read current over the holder's "
                 "current, on the cell and the receiver alone, while the samples are of the extracted column. "
                 "The table compares the logs.", ""] +
                markdown_table(["run", "view", "where", "samples", "mean of ln ratio", "sigma of ln ratio",
                                "ratio at mean - 3 sigma"], fight_lines) +
                ["", "![margin distributions](datasheet_margins.png)", "",
                 "Histograms of the `make mc` samples, with the model's Gaussian over the write margin, the "
                 "hold SNM and the fight ratio. The model has no leakage margin. A limit is drawn dashed, or "
                 "named in the legend where it lies off the scale.", ""])

    def model_margin(self, point, bench):
        """(mean, sigma, where) of the model's margin at the point of a Monte Carlo run."""
        base, *changes = point.split()
        corner = self.config.corners.get(base)
        if base not in self.sources.margins:
            raise DatasheetError(f"the model bench did not run at {base}, where make mc samples {bench}")
        conditions = dict(change.split("=", 1) for change in changes)
        if float(conditions.get("temp", corner["temp"])) != corner["temp"]:
            raise DatasheetError(f"the model has no margins at {point}, where make mc samples {bench}: "
                                 f"its sweep runs at the corner's {number(corner['temp'])} C")
        vdd = float(conditions.get("vdd", corner["vdd"]))
        table, path = self.sources.margins[base]
        index = at_vdd(table, vdd, path)
        columns = {"bwm": ("bwm_mean_mv", "bwm_sigma_mv"), "hsnm": ("hsnm_mean_mv", "hsnm_sigma_mv"),
                   "fight": ("fight_log_mean", "fight_log_sigma")}[bench]
        mean, sigma = (table[column][index] for column in columns)
        if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0):
            raise DatasheetError(f"{show(path)}: the model has no {bench} margin at {vdd:g} V")
        return float(mean), float(sigma), f"{base}, {vdd:g} V"

    def held_bitline(self):
        access = self.access_points()
        skew = list(self.macro.points(self.rows["skew_bit_errors"]))
        lines = [
            self.line("fight ratio, cell against the engaged holder", "fight", rows=["fight_ratio"]),
            self.line("holder to leakage ratio, 16 cells against the holder", "rblleak",
                      rows=["holder_to_leak_ratio"]),
            self.line("receiver output flips in 1 us holds", "rblleak", rows=["rxo_flips"]),
            self.line("RWL to RWLB skew at the far column (ps)", "access", "rwl_skew_ps", points=access),
            self.line("bit errors, far row read at 0 and +-50 ps of RWLB skew", "skew", rows=["skew_bit_errors"]),
            self.line("largest slow-down of RWL to receiver output with +-50 ps of skew (ps)", "skew",
                      "access_slowdown_ps", points=skew),
        ]
        return ["## Held read bitline", "",
                "RBL has three failures of its own instead of those of a precharged bitline. The selected "
                "cell must overpower the holder until RBL crosses the receiver's threshold (fight ratio). "
                "Between reads the holder must outweigh the leakage of 16 cells that store the opposite value "
                "(holder to leakage ratio). RWL and RWLB must switch together, since a late RWLB passes a "
                "degraded level (wordline skew). Their mismatch figures are under Margins.", ""] + \
            corner_table(lines, self.config) + [""]

    def model(self):
        macro, sources = self.macro, self.sources
        agreement = self.rows["model_access_agreement"]
        points = list(macro.points(agreement))
        lines = [
            self.line("model read access, worst edge (ns)", "model", "model_access_ns", points=points),
            Line("transistor read access, worst edge (ns)", self.transistor_view(points), f"{macro.label}, model",
                 "–", {point: number(macro.figure("model", point, "transistor_access_ns")) for point in points}),
            self.line("model against transistors, access (%)", "model", rows=["model_access_agreement"],
                      view=f"model and {self.transistor_view(points)}"),
            self.vmin_line(),
        ]
        checks = [[check.name, number(check.vdd), number(check.load),
                   number(check.model) if math.isfinite(check.model) else "none", number(check.transistors),
                   number(check.error) if math.isfinite(check.error) else "none"] for check in sources.checks]
        short = sorted({(vdd, load) for vdd, load, access in zip(sources.sweep.vdd, sources.sweep.load,
                                                                 sources.sweep.access) if not math.isfinite(access)})
        self.plots["datasheet_access.png"] = lambda path: plot_access(sources.sweep, sources.checks, path)
        self.plots["datasheet_bitfail.png"] = lambda path: plot_failures(
            {corner: table for corner, (table, _) in sources.margins.items()}, self.rows["model_vmin"].high, path)
        text = ["## Model", "",
                "The Python model (`outread/model.py`) integrates RBL from the cell and holder currents, the "
                "RBL capacitance and the wordline drive of block simulations at the corner, and adds the "
                "clock path, the receiver and the output latch. The model bench of the sign-off fits it at "
                "every corner and runs the access testbench there on the slice with the extracted column.",
                ""] + corner_table(lines, self.config) + [
                "", "`make model` sweeps the model at tt against supply and RBL load "
                f"(`build/{sources.sweep_path.relative_to(sources.build)}`), and checks points of the sweep "
                "against the access testbench on the slice with the extracted column, whose RBL is loaded with "
                f"the extra capacitance (`build/{sources.checks_path.relative_to(sources.build)}`).", ""]
        text += markdown_table(["point", "VDD (V)", "RBL load (x)", "model (ns)", "transistors (ns)", "error (%)"],
                               checks)
        text += ["", "![read access against supply and RBL load](datasheet_access.png)", "",
                 "Read access against supply and against RBL load at tt. Lines are the model (`make model`), "
                 "points the transistors on the slice with the extracted column."]
        if short:
            text += ["", "The model finds no access at " + ", ".join(f"{vdd:g} V with {load:g} times the load"
                                                                    for vdd, load in short) +
                     ", where RBL settles short of the receiver threshold."]
        text += ["", "![expected failing bits against VDD](datasheet_bitfail.png)", "",
                 "Expected failing bits in 32 kb against VDD, from the model's margin distributions at each "
                 "corner's process and temperature (model bench of the macro sign-off). A cell fails when its "
                 f"write margin or hold SNM is at most 0, or its fight ratio at most 1. Values below "
                 f"{FAIL_FLOOR:g} are drawn at that floor.", ""]
        return text

    def transistor_view(self, points):
        views = set()
        for point in points:
            path = self.macro.point_folder("model", point) / "cells.spice"
            views.add("extracted" if extracted_column(read_text(path)) else "schematic")
        if len(views) != 1:
            raise DatasheetError("the model bench ran on both schematic and extracted columns")
        return views.pop()

    def logic(self):
        macro = self.macro
        slack_points = list(macro.points(self.rows["logic_slack"]))
        lines = [
            self.line("March C- tests failed (cocotb against the model memory, Icarus reset test)", "bist",
                      rows=["logic_bench"]),
            self.line("worst slack at 200 MHz, slow and fast Liberty corners, 5 % derate (ns)", "flow",
                      rows=["logic_slack"]),
            self.line("setup slack, slow corner (ns)", "flow", "setup_slack_slow_ns", points=slack_points),
            self.line("hold slack, slow corner (ns)", "flow", "hold_slack_slow_ns", points=slack_points),
            self.line("setup slack, fast corner (ns)", "flow", "setup_slack_fast_ns", points=slack_points),
            self.line("hold slack, fast corner (ns)", "flow", "hold_slack_fast_ns", points=slack_points),
            self.line("detailed-route violations", "flow", rows=["logic_routed"]),
        ]
        rows = [[line.label, line.view, line.run, line.limit, " ".join(line.cells.values())] for line in lines]
        return ["## Self-test logic", "",
                "The March C- controller (`rtl/outread_march.sv`) runs on a row-stripe data background, so "
                "consecutive reads expect opposite data and every read must move RBL. Its cocotb bench runs "
                "against the model memory with injected faults, and the stock OpenROAD flow places and "
                "routes it and times the routed layout. No process corner bears on either, so each runs once.",
                ""] + markdown_table(["figure", "view", "run", "limit", "value"], rows) + [""]

    def layout(self):
        column = self.sources.column
        report = column.report
        try:
            area = report["figures"]["outread_column.area_um2"]
            checks = {name: report["checks"][name] for name in ("drc", "lvs")}
            texts = {name: "; ".join(f"{item['name']}: {item['status']}, {item['text']}"
                                     for item in check["items"]) for name, check in checks.items()}
        except (KeyError, TypeError):
            raise DatasheetError(f"{show(column.folder / 'report.json')} has no column area, DRC or LVS result") \
                from None
        if not all(checks[name]["items"] for name in checks):
            raise DatasheetError(f"{show(column.folder / 'report.json')}: DRC or LVS judged nothing")
        lines = [self.line("bit errors, every row written and read both ways", "column",
                           rows=["column_bit_errors"], run=column)]
        picture = os.path.relpath(LAYOUT_PICTURE, self.out)
        return ["## Column layout", "",
                "The column (16 cells, the receiver and the write driver) is drawn by the Magic Tcl script "
                "`layout/outread_column.tcl` under the PDK's ordinary logic rules.", ""] + \
            markdown_table(["figure", "view", "run", "value"], [
                ["area (um2)", "drawn layout", column.label, number(area)],
                ["DRC", "drawn layout", column.label, f"{checks['drc']['status']} ({texts['drc']})"],
                ["LVS", "drawn layout against the schematic", column.label,
                 f"{checks['lvs']['status']} ({texts['lvs']})"],
            ]) + [""] + corner_table(lines, column.config) + [
                "", f"![column layout]({picture})", "",
                "The drawn column: the 16 rows above, the receiver and the write driver at the foot "
                "(`doc/plot_layout.py` drew the picture).", ""]

    def specification(self):
        lines = ["## Specification rows", "",
                 "Every row of both configurations as the sign-off judged it. The value is the worst over the "
                 "row's points, or the judged statistic of its samples.", ""]
        for run in (self.macro, self.sources.column):
            rows = []
            for row in run.config.rows.values():
                status = run.status(row)
                if run.values.get(row.name):
                    where, value = run.worst(row)
                    where, value, view = pretty_where(where), with_unit(value, row.unit), run.view(row.bench)
                    if row.name == "model_access_agreement":
                        view = f"model and {self.transistor_view(run.points(row))}"
                else:
                    where, value, view = "–", "none", "–"
                limit = " and ".join(f"{word} {with_unit(bar, row.unit)}" for word, bar in
                                     (("at least", row.low), ("at most", row.high)) if bar is not None)
                rows.append([f"`{row.name}`", f"`{row.figure}`", limit + " (stretch)" * row.stretch, value, where,
                             view, status.replace("|", r"\|")])
            lines += [f"{run.label.capitalize()} (`{run.command}`):", ""]
            lines += markdown_table(["row", "figure", "limit", "value", "where", "view", "status"], rows) + [""]
        return lines

    def text(self):
        sections = [self.introduction(), self.runs(), self.diagram(), self.ports(), self.conditions(),
                    self.timing(), self.power(), self.margins(), self.held_bitline(), self.model(),
                    self.logic(), self.layout(), self.specification()]
        header = [f"<!-- generated by {GENERATOR} from the outputs of signoff run, make mc and make model "
                  "under build/; edit the generator, not this file -->", ""]
        return "\n".join(header + [line for section in sections for line in section]).rstrip() + "\n"


def generate(build, out):
    import matplotlib
    matplotlib.use("Agg")

    out = Path(out)
    sheet = Datasheet(load_sources(build), out)
    text = sheet.text()

    # plots and text go to temporary names first, so a failure leaves the old datasheet whole
    out.mkdir(parents=True, exist_ok=True)
    written = []
    try:
        for name, draw in sheet.plots.items():
            path = out / f".{name}.tmp.png"
            draw(path)
            written.append((path, out / name))
        path = out / ".datasheet.md.tmp"
        path.write_text(text)
        written.append((path, out / "datasheet.md"))
    except BaseException:
        for path, _ in written:
            path.unlink(missing_ok=True)
        raise
    for temporary, final in written:
        temporary.replace(final)
    return [final for _, final in written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--build", default=str(ROOT / "build"), help="the build folder to read (default build/)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="where the datasheet and plots go (default doc/)")
    args = parser.parse_args(argv)
    try:
        written = generate(args.build, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {show(path)} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
