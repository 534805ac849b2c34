"""Margin distributions of the cell under the kit's mismatch, and its bit-fail rate against VDD."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from outread import margins
from outread.simdata import DataError, serve_bench, spice_number
from outread.simdata import read_table as read_wrdata

CELL = "outread_cell"
RECEIVER = "outread_rx"

# mismatch terms, the subcircuit parameter that shifts each, and the step of the central difference
PARAMETERS = ("threshold", "width", "length", "factor")
PREFIXES = {"threshold": "dvt", "width": "dw", "length": "dl", "factor": "du"}
STEPS = {"threshold": 0.01, "width": 10e-9, "length": 5e-9, "factor": 0.02}
SWEEP_STEP = 1e-3
LOCATE_STEP = 5e-3
HOLD_STEP = 5e-3
SETUP_STEPS = 10
COARSE_STEPS = 10
WINDOW = 0.04
WINDOW_EDGE = 0.02
VDD_LOW = 0.50
VDD_HIGH = 1.32
VDD_STEP = 0.05
SUPPLY_RANGE = (1.08, 1.32)
BITS = 32768
NGSPICE_SECONDS = 300

MOS_MODEL = re.compile(r"^sg13_lv_[np]mos$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(
    r"\berror\b|unknown model type|unable to find definition|undefined parameter|no such command|"
    r"too (few|many) parameters|unable to open|aborted|no convergence|timestep too small",
    re.IGNORECASE)


class StatisticsError(RuntimeError):
    pass


class SimulationError(StatisticsError):
    pass


class KitError(StatisticsError):
    pass


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StatisticsError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# netlist

@dataclass(frozen=True)
class Device:
    owner: str
    name: str
    model: str
    nodes: tuple
    parameters: tuple

    @property
    def kind(self):
        return self.model.lower()[-4:]

    def parameter(self, key, default=None):
        for name, value in self.parameters:
            if name == key:
                return spice_number(value)
        if default is None:
            raise StatisticsError(f"{self.owner}.{self.name} has no {key}")
        return default

    @property
    def width(self):
        return self.parameter("w")

    @property
    def length(self):
        return self.parameter("l")

    @property
    def multiplier(self):
        return self.parameter("m", 1.0)

    @property
    def label(self):
        return f"{self.owner}.{self.name.lower()}"


@dataclass(frozen=True)
class Term:
    """One mismatch parameter of one device."""
    device: Device
    parameter: str

    @property
    def variable(self):
        return f"{PREFIXES[self.parameter]}_{self.device.name.lower()}"

    @property
    def step(self):
        return STEPS[self.parameter]


def mismatch_terms(devices, parameters=PARAMETERS):
    return tuple(Term(device, parameter) for device in devices for parameter in parameters)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    pins: tuple
    devices: tuple


def read_subcircuit(text, name):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            start = index
            break
    if start is None:
        raise StatisticsError(f"the netlist holds no subcircuit {name}")

    pins = tuple(field for field in lines[start].split()[2:] if "=" not in field)
    devices = []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields[0].lower() == ".ends":
            break
        if fields[0].lower().startswith(".") or len(fields) < 6 \
                or not fields[0].lower().startswith("x") or not MOS_MODEL.match(fields[5]):
            raise StatisticsError(
                f"{name}: no gate source can be placed in '{line}', only sg13_lv MOS devices")
        parameters = []
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if not value:
                raise StatisticsError(f"{name}: '{field}' in '{line}' is not a parameter")
            parameters.append((key.lower(), value))
        devices.append(Device(name, fields[0], fields[5], tuple(fields[1:5]), tuple(parameters)))
    else:
        raise StatisticsError(f"the subcircuit {name} has no .ends")

    if not devices:
        raise StatisticsError(f"the subcircuit {name} holds no MOS device")
    return Subcircuit(name, pins, tuple(devices))


def shifted_subcircuit(subcircuit):
    """The subcircuit renamed, with a threshold source on every gate and every device's width,
    length and multiplier open to shifts.

    A positive threshold shift weakens the device: the NMOS gate is lowered and the PMOS gate
    raised. A factor shift is relative.
    """
    shifts = " ".join(f"{term.variable}=0" for term in mismatch_terms(subcircuit.devices))
    lines = [f".subckt {subcircuit.name}_shifted {' '.join(subcircuit.pins)} params: {shifts}"]
    for device in subcircuit.devices:
        shift = {term.parameter: term.variable for term in mismatch_terms([device])}
        drain, gate, source, bulk = device.nodes
        inner = f"shifted_gate_{device.name.lower()}"
        sign = "-" if device.kind == "nmos" else ""
        values = dict(device.parameters)
        values["w"] = f"{{{device.width:.10g}+{shift['width']}}}"
        values["l"] = f"{{{device.length:.10g}+{shift['length']}}}"
        # the kit's nominal subcircuit fixes factuo at 1, so the current factor goes through m,
        # which scales the whole current where factuo moved 83 to 99 % of it (ss_cold)
        values["m"] = f"{{{device.multiplier:.10g}*(1+{shift['factor']})}}"
        parameters = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f"vshift_{device.name.lower()} {inner} {gate} {{{sign}{shift['threshold']}}}")
        lines.append(f"{device.name} {drain} {inner} {source} {bulk} {device.model} {parameters}")
    lines.append(f".ends {subcircuit.name}_shifted")
    return "\n".join(lines)


def instance(name, subcircuit, connections, shifts=None):
    missing = [pin for pin in subcircuit.pins if pin.upper() not in connections]
    if missing:
        raise StatisticsError(f"{name}: no net for pin {', '.join(missing)} of {subcircuit.name}")
    nodes = " ".join(connections[pin.upper()] for pin in subcircuit.pins)
    values = "".join(f" {key}={value:.6g}" for key, value in (shifts or {}).items())
    return f"{name} {nodes} {subcircuit.name}_shifted{values}"


# kit mismatch

# how the kit draws each term, whitespace removed: key, nominal and divisor of agauss
DRAWS = {"threshold": ("delvto", "0", "/sqrt(m*l*w*1e12)"),
         "width": ("w", "w", ""),
         "length": ("l", "l", ""),
         "factor": ("factuo", "1", "/sqrt(m*l*w*1e12)")}
DRAW_PATTERNS = {
    parameter: re.compile(rf"(?<!\w){key}='agauss\({nominal},(\w+){re.escape(divisor)},"
                          r"\(mm_ok!=1\?0:1\)\)'")
    for parameter, (key, nominal, divisor) in DRAWS.items()}


@dataclass(frozen=True)
class Mismatch:
    """The kit's mismatch of one MOS model.

    threshold (V um) and factor (um, relative) are divided by sqrt(m W L) with W and L in um.
    width and length are the sigmas of the drawn W and L in metres, whatever the size.
    """
    threshold: float
    width: float
    length: float
    factor: float


def library_section(path, section):
    """Lines of one .lib section of a corner library."""
    lines = logical_lines(Path(path).read_text())
    inside = False
    body = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2 and fields[1].lower() == section:
            inside = True
        elif keyword == ".endl" and inside:
            return body
        elif inside:
            body.append(line)
    raise KitError(f"{path} has no section {section}")


def mismatch_library(header_text):
    """The corner library of the sg13_lv MOS and its mismatch section, from a bench header."""
    for line in logical_lines(header_text):
        fields = line.split()
        if fields[0].lower() == ".lib" and len(fields) == 3 \
                and Path(fields[1]).name.lower() == "cornermoslv.lib":
            section = fields[2].lower()
            if section.endswith("_mismatch"):
                raise KitError(f"the header loads {section}, so every deck would be one "
                               "mismatch sample, not the nominal corner")
            return Path(fields[1]), f"{section}_mismatch"
    raise KitError("the header loads no cornerMOSlv.lib section")


def kit_mismatch(library, section):
    """The Mismatch of every MOS subcircuit in a mismatch section that draws delvto."""
    parameters = {}
    texts = []
    for line in library_section(library, section):
        fields = line.split()
        if fields[0].lower() == ".include":
            included = Path(library).parent / fields[1].strip("'\"")
            if not included.is_file():
                raise KitError(f"{included}, included by {section}, is missing")
            texts.append(included.read_text())
        elif fields[0].lower() == ".param":
            texts.append(line)

    for text in texts:
        for line in logical_lines(text):
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line[6:]):
                    parameters[name.lower()] = value

    kit = {}
    for text in texts:
        for block in re.split(r"(?im)^\s*\.subckt\s+", text)[1:]:
            model = block.split()[0].lower()
            body = re.sub(r"\s+", "", block).lower()
            if "delvto=" not in body:
                continue
            figures = {}
            for parameter, pattern in DRAW_PATTERNS.items():
                key, nominal, divisor = DRAWS[parameter]
                names = set(pattern.findall(body))
                if not names:
                    raise KitError(f"{model} draws no {key} of the form "
                                   f"agauss({nominal}, A{divisor}, (mm_ok != 1 ? 0 : 1))")
                if len(names) > 1:
                    raise KitError(f"{model} draws {key} from {len(names)} different parameters")
                name = names.pop()
                if name not in parameters:
                    raise KitError(f"{section} does not set {name}, the {key} figure of {model}")
                figures[parameter] = spice_number(parameters[name])
            kit[model] = Mismatch(**figures)
    if not kit:
        raise KitError(
            f"{section} holds no delvto of the form agauss(0, A/sqrt(m*l*w*1e12), ...)")
    return kit


def area_sigma(coefficient, width, length, multiplier=1.0):
    """Sigma of a term that the kit divides by sqrt(m W L), for W and L in metres."""
    return coefficient / math.sqrt(multiplier * width * length * 1e12)


def term_sigma(parameter, mismatch, width, length, multiplier=1.0):
    """Sigma of one term in its own unit: V (threshold), m (width, length) or relative (factor).

    The kit draws the width and length once for an instance, so m does not average them.
    """
    if parameter in ("threshold", "factor"):
        return area_sigma(getattr(mismatch, parameter), width, length, multiplier)
    if parameter in ("width", "length"):
        return getattr(mismatch, parameter)
    raise StatisticsError(f"no mismatch term {parameter}")


def term_sigmas(terms, kit):
    sigmas = []
    for term in terms:
        device = term.device
        model = device.model.lower()
        if model not in kit:
            raise KitError(f"the mismatch section has no delvto for {model}")
        sigmas.append(term_sigma(term.parameter, kit[model], device.width, device.length,
                                 device.multiplier))
    return np.array(sigmas)


# gaussian arithmetic

def normal_cdf(x):
    return 0.5 * np.vectorize(math.erfc)(-np.asarray(x, dtype=float) / math.sqrt(2))


def normal_pdf(x):
    x = np.asarray(x, dtype=float)
    return np.exp(-0.5 * x * x) / math.sqrt(2 * math.pi)


def failure_probability(mean, sigma):
    """P(margin <= 0) of a Gaussian margin."""
    mean = np.asarray(mean, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if np.any(sigma < 0):
        raise StatisticsError("a negative sigma")
    with np.errstate(divide="ignore", invalid="ignore"):
        z = np.where(sigma > 0, -mean / np.where(sigma > 0, sigma, 1),
                     np.where(mean > 0, -np.inf, np.inf))
    return normal_cdf(z)


def linear_moments(nominal, sensitivities, sigmas):
    """Mean and covariance of margins linear in independent mismatch terms.

    nominal holds the margins (k), sensitivities their slopes against each term (k, n).
    """
    weighted = sensitivities * sigmas
    return nominal, weighted @ weighted.T


def worst_moments(mean, covariance):
    """Mean and sigma of the smaller of two jointly Gaussian margins.

    The moments are exact for a bivariate normal pair, as given in "The Greatest of a Finite
    Set of Random Variables" (C. E. Clark, Operations Research, 1961).
    """
    (mean_a, mean_b), ((var_a, cov), (_, var_b)) = mean, covariance
    theta = math.sqrt(max(var_a + var_b - 2 * cov, 0.0))
    if theta < 1e-12 * max(1.0, abs(mean_a), abs(mean_b)):
        low = min(mean_a, mean_b)
        return low, math.sqrt(var_a if mean_a <= mean_b else var_b)

    # min(a, b) = -max(-a, -b)
    alpha = (mean_b - mean_a) / theta
    weight_a = float(normal_cdf(alpha))
    weight_b = 1.0 - weight_a
    density = float(normal_pdf(alpha))
    first = mean_a * weight_a + mean_b * weight_b - theta * density
    second = ((mean_a ** 2 + var_a) * weight_a + (mean_b ** 2 + var_b) * weight_b
              - (mean_a + mean_b) * theta * density)
    return first, math.sqrt(max(second - first * first, 0.0))


def vmin(vdd, expected_bits, limit=1.0):
    """Lowest VDD from which upwards fewer than limit failing bits are expected.

    Between the highest failing point and the next one up, log(bits) is interpolated
    linearly. When every point passes, the lowest point is returned, which bounds Vmin from
    above. When the top point still fails, there is no Vmin in the sweep and infinity is
    returned, so that the other figures are still printed.
    """
    vdd = np.asarray(vdd, dtype=float)
    bits = np.asarray(expected_bits, dtype=float)
    if vdd.ndim != 1 or vdd.size != bits.size or vdd.size < 2:
        raise StatisticsError("vdd and expected bits must be equal sweeps of two points or more")
    if not np.all(np.diff(vdd) > 0):
        raise StatisticsError("vdd must rise strictly")
    if np.any(np.isnan(bits)) or np.any(bits < 0):
        raise StatisticsError("an expected bit count is negative or not a number")

    failing = np.flatnonzero(bits >= limit)
    if failing.size == 0:
        return float(vdd[0])
    last = failing[-1]
    if last == vdd.size - 1:
        return math.inf

    low, high = vdd[last], vdd[last + 1]
    floor = np.finfo(float).tiny
    log_low, log_high = math.log(bits[last]), math.log(max(bits[last + 1], floor))
    return float(low + (high - low) * (log_low - math.log(limit)) / (log_low - log_high))


# simulation

def run_ngspice(directory, name, deck, outputs):
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                                cwd=directory, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran longer than {NGSPICE_SECONDS} s") from None

    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else (result.stderr.strip() or f"exit {result.returncode}")
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {log_path}")
    for output in outputs:
        if not (directory / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}; see {log_path}")


def read_table(path, names, rows):
    try:
        table = read_wrdata(path, names)
    except DataError as error:
        raise SimulationError(str(error)) from None
    count = len(next(iter(table.values())))
    if count != rows:
        raise SimulationError(f"{path} holds {count} rows, not the {rows} of its sweep")
    return table


def channel_devices(subcircuit, nodes):
    """Devices whose channel reaches one of nodes without passing through a pin.

    No DC current flows into a gate, so the shift of any other device cannot move a DC
    voltage or current at those nodes while the pins are held by sources.
    """
    pins = {pin.upper() for pin in subcircuit.pins}
    reached = {node.upper() for node in nodes}
    frontier = list(reached)
    chosen = set()
    while frontier:
        node = frontier.pop()
        for device in subcircuit.devices:
            drain, _, source, _ = (name.upper() for name in device.nodes)
            if device in chosen or node not in (drain, source):
                continue
            chosen.add(device)
            for other in (drain, source):
                if other not in reached and other not in pins:
                    reached.add(other)
                    frontier.append(other)
    return tuple(device for device in subcircuit.devices if device in chosen)


def variants(terms):
    """The nominal circuit, then each term shifted up and down by its step."""
    result = [{}]
    for term in terms:
        for sign in (1, -1):
            result.append({term: sign * term.step})
    return result


def shifts_of(variant, subcircuit):
    return {term.variable: value for term, value in variant.items()
            if term.device.owner == subcircuit.name}


def no_margin(function, *curves):
    """A margin, or None where the curves show that the cell has none to measure.

    Only crossing errors mean that: a sweep that is garbled still raises.
    """
    try:
        return function(*curves)
    except margins.CrossingError:
        return None


def bitline_ramp(step):
    """Ramp expressions of the swept and the set-up bitline, and the ramp's start.

    Below zero the set-up bitline rises from 0 to VDD in ten steps, which writes the start
    state. Above zero the swept bitline falls from VDD to v(top) in a few coarse steps, then
    at 1 V per unit of ramp through the window down to v(bottom), then coarsely to 0.
    """
    coarse = COARSE_STEPS * step
    swept = (f"v(vdda) - (v(vdda) - v(top)) * min(max(v(ramp), 0), {coarse:g}) / {coarse:g}"
             f" - min(max(v(ramp) - {coarse:g}, 0), v(top) - v(bottom))"
             f" - v(bottom) * min(max(v(ramp) - {coarse:g} - (v(top) - v(bottom)), 0),"
             f" {coarse:g}) / {coarse:g}")
    setup = f"v(vdda) * min(1, max(0, 1 + v(ramp) / {SETUP_STEPS * step:g}))"
    return swept, setup, -SETUP_STEPS * step


class Bench:
    """Decks of the cell and the receiver with a copy of the circuit for every shift."""

    def __init__(self, directory, header_path, netlist_path, vdd):
        self.directory = Path(directory)
        self.header = Path(header_path).resolve()
        netlist = Path(netlist_path).read_text()
        self.cell = read_subcircuit(netlist, CELL)
        self.receiver = read_subcircuit(netlist, RECEIVER)
        self.vdd = [float(supply) for supply in vdd]

    def deck(self, title, subcircuits, body, control):
        lines = [f"outread statistics {title}", f".include {self.header}"]
        lines += [shifted_subcircuit(subcircuit) for subcircuit in subcircuits]
        lines += body
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += control
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def write_margins(self, parameters):
        """Write-0 and write-1 margins (V) as the bwm bench finds them, (vdd, variant, 2).

        A coarse sweep of the nominal cell places a window around its flips, and every
        variant is then swept finely through that window only.
        """
        terms = mismatch_terms(channel_devices(self.cell, ["Q", "QB"]), parameters)
        full = [[(WINDOW_EDGE, supply - WINDOW_EDGE)] * 2 for supply in self.vdd]
        nominal = self.write_sweep("bwm_locate", {}, full, LOCATE_STEP)

        windows = []
        for supply, flips in zip(self.vdd, nominal):
            sides = []
            for flip in flips:
                if np.isnan(flip):
                    sides.append((WINDOW_EDGE, supply - WINDOW_EDGE))
                else:
                    sides.append((max(WINDOW_EDGE, flip - WINDOW),
                                  min(supply - WINDOW_EDGE, flip + WINDOW)))
            windows.append(sides)

        # one deck a variant, because a flip makes ngspice step gmin over the whole circuit,
        # which flips every other copy of the cell in the same deck at that point
        values = np.stack([self.write_sweep(f"bwm_{k}", variant, windows, SWEEP_STEP)
                           for k, variant in enumerate(variants(terms))], axis=1)

        for index, sides in enumerate(windows):
            for side, (bottom, top) in enumerate(sides):
                flips = values[index, :, side]
                outside = flips[~np.isnan(flips) & ((flips < bottom) | (flips > top))]
                if outside.size:
                    raise SimulationError(
                        f"bwm at {self.vdd[index]:.3g} V: a flip at {outside[0]:.4g} V lies "
                        f"outside the fine window from {bottom:.4g} to {top:.4g} V")
        return terms, values

    def write_sweep(self, name, variant, windows, step):
        """Both write margins of one variant at every VDD, (vdd, 2)."""
        nets = {"WBL": "wbl", "WBLB": "wblb", "RBL": "0", "WWL": "vdda", "RWL": "0",
                "RWLB": "vdda", "VDDA": "vdda", "VSS": "0"}
        swept, setup, start = bitline_ramp(step)
        body = ["vdda vdda 0 1.2", "vramp ramp 0 0", "vside side 0 0", "vtop top 0 1",
                "vbottom bottom 0 0",
                f"bwbl wbl 0 v = v(side) < 0.5 ? {swept} : {setup}",
                f"bwblb wblb 0 v = v(side) < 0.5 ? {setup} : {swept}",
                instance("xcell", self.cell, nets, shifts_of(variant, self.cell))]
        vectors = ["v(wbl)", "v(wblb)", "v(xcell.q)", "v(xcell.qb)"]

        control = []
        rows = {}
        for index, supply in enumerate(self.vdd):
            for side in (0, 1):
                bottom, top = windows[index][side]
                steps = max(1, round((top - bottom) / step))
                count = SETUP_STEPS + 2 * COARSE_STEPS + steps + 1
                rows[index, side] = count
                control += [f"alter vdda dc = {supply:.6g}", f"alter vside dc = {side}",
                            f"alter vtop dc = {bottom + steps * step:.6g}",
                            f"alter vbottom dc = {bottom:.6g}",
                            f"dc vramp {start:.6g} {start + (count - 1) * step:.6g} {step:.6g}",
                            f"wrdata {name}_{index}_{side}.txt {' '.join(vectors)}"]
        outputs = [f"{name}_{index}_{side}.txt" for index, side in rows]
        run_ngspice(self.directory, name,
                    self.deck("bitline write margin", [self.cell], body, control), outputs)

        result = np.full((len(self.vdd), 2), np.nan)
        for (index, side), count in rows.items():
            table = read_table(self.directory / f"{name}_{index}_{side}.txt",
                               ["v-sweep"] + vectors, count)
            measured = table["v-sweep"] >= -step / 2
            bitline = table["v(wblb)" if side else "v(wbl)"][measured]
            node, opposite = table["v(xcell.q)"][measured], table["v(xcell.qb)"][measured]
            if side:
                node, opposite = opposite, node
            flip = no_margin(margins.write_margin, bitline, node, opposite)
            if flip is not None:
                result[index, side] = flip
        return result

    def hold_margins(self, parameters):
        """Both lobes of the hold SNM (V) as the hsnm bench finds them, (vdd, variant, 2).

        Forcing Q leaves the curve QB(Q) to the devices on QB alone, and forcing QB leaves
        Q(QB) to those on Q, so a shifted device gets a copy only on its own curve.
        """
        terms = mismatch_terms(channel_devices(self.cell, ["Q", "QB"]), parameters)
        on_qb = set(channel_devices(self.cell, ["QB"]))
        on_q = set(channel_devices(self.cell, ["Q"]))
        nets = {"WBL": "0", "WBLB": "vdda", "RBL": "0", "WWL": "0", "RWL": "0",
                "RWLB": "vdda", "VDDA": "vdda", "VSS": "0"}

        body = ["vdda vdda 0 1.2", "vforce force 0 0"]
        vectors = []
        first, second = [], []
        for k, variant in enumerate(variants(terms)):
            shifts = shifts_of(variant, self.cell)
            moved = {term.device for term in variant}
            if k == 0 or moved & on_qb:
                body += [instance(f"xq{k}", self.cell, nets, shifts), f"rq{k} force xq{k}.q 1e-3"]
                vectors += [f"v(xq{k}.q)", f"v(xq{k}.qb)"]
            if k == 0 or moved & on_q:
                body += [instance(f"xqb{k}", self.cell, nets, shifts),
                         f"rqb{k} force xqb{k}.qb 1e-3"]
                vectors += [f"v(xqb{k}.qb)", f"v(xqb{k}.q)"]
            first.append(k if k == 0 or moved & on_qb else 0)
            second.append(k if k == 0 or moved & on_q else 0)

        control = []
        rows = []
        for index, supply in enumerate(self.vdd):
            count = round(supply / HOLD_STEP) + 1
            rows.append(count)
            control += [f"alter vdda dc = {supply:.6g}",
                        f"dc vforce 0 {(count - 1) * HOLD_STEP:.6g} {HOLD_STEP:g}",
                        f"wrdata hsnm_{index}.txt {' '.join(vectors)}"]
        outputs = [f"hsnm_{index}.txt" for index in range(len(self.vdd))]
        run_ngspice(self.directory, "hsnm",
                    self.deck("hold snm", [self.cell], body, control), outputs)

        result = np.full((len(self.vdd), len(first), 2), np.nan)
        for index, count in enumerate(rows):
            table = read_table(self.directory / f"hsnm_{index}.txt", vectors, count)
            for k, (a, b) in enumerate(zip(first, second)):
                snm = no_margin(margins.hold_snm,
                                table[f"v(xq{a}.q)"], table[f"v(xq{a}.qb)"],
                                table[f"v(xqb{b}.qb)"], table[f"v(xqb{b}.q)"])
                if snm is not None:
                    result[index, k] = (snm.q0, snm.q1)
        return terms, result

    def fight_margins(self, parameters):
        """log(cell current / holder current) pulling RBL up and down, (vdd, variant, 2).

        RBL is forced to the receiver's own threshold, which a replica of the receiver gives
        with its input tied to its output and its holder released. The cell's state is held
        through its write port, which in DC is the same as holding it.
        """
        devices = (channel_devices(self.cell, ["RBL"])
                   + channel_devices(self.receiver, ["RBL", "RXO"]))
        # one deck a device: in a single deck every copy is evaluated until the slowest has
        # converged, and its operating point needed gmin stepping, which made it twice as slow
        terms = []
        values = []
        for index, device in enumerate(devices):
            group = mismatch_terms([device], parameters)
            result = self.fight_deck(f"fight_{index}", group)
            terms += group
            values.append(result if index == 0 else result[:, 1:])
        return tuple(terms), np.concatenate(values, axis=1)

    def fight_deck(self, name, terms):
        """The fight of the nominal copies and of each term shifted both ways, (vdd, variant, 2).

        A variant that moves only the cell meets the nominal threshold and holder, so it
        borrows those of variant 0.
        """
        # the last supply is repeated one step on, since pwl() needs two points
        points = list(enumerate(self.vdd)) + [(len(self.vdd), self.vdd[-1])]
        supplies = ", ".join(f"{index}, {supply:.6g}" for index, supply in points)
        body = ["vindex index 0 0", f"bvdda vdda 0 v = pwl(v(index), {supplies})"]
        vectors = ["v(vdda)"]
        holders = []
        for k, variant in enumerate(variants(terms)):
            cell_shifts = shifts_of(variant, self.cell)
            receiver_shifts = shifts_of(variant, self.receiver)
            own = k if k == 0 or receiver_shifts else 0
            holders.append(own)
            if own == k:
                body.append(instance(f"xreplica{k}", self.receiver, {
                    "RBL": f"threshold{k}", "ENR": "vdda", "RXO": f"threshold{k}",
                    "VDD": "vdda", "VSS": "0"}, receiver_shifts))
                vectors.append(f"v(threshold{k})")
            for side, stored, held in (("up", ("vdda", "0"), "vdda"), ("down", ("0", "vdda"), "0")):
                label = f"{side}{k}"
                body += [
                    instance(f"xcell_{label}", self.cell, {
                        "WBL": stored[0], "WBLB": stored[1], "RBL": f"cell_{label}",
                        "WWL": "vdda", "RWL": "vdda", "RWLB": "0", "VDDA": "vdda",
                        "VSS": "0"}, cell_shifts),
                    f"eforce_{label} rbl_{label} 0 threshold{own} 0 1",
                    f"vcell_{label} rbl_{label} cell_{label} 0"]
                vectors += [f"i(vcell_{label})", f"v(xcell_{label}.q)"]
                if own == k:
                    body += [
                        instance(f"xrx_{label}", self.receiver, {
                            "RBL": f"rx_{label}", "ENR": "0", "RXO": held, "VDD": "vdda",
                            "VSS": "0"}, receiver_shifts),
                        f"vholder_{label} rbl_{label} rx_{label} 0"]
                    vectors.append(f"i(vholder_{label})")

        control = [f"dc vindex 0 {len(self.vdd) - 1} 1",
                   f"wrdata {name}.txt {' '.join(vectors)}"]
        run_ngspice(self.directory, name,
                    self.deck("read fight", [self.cell, self.receiver], body, control),
                    [f"{name}.txt"])

        table = read_table(self.directory / f"{name}.txt", vectors, len(self.vdd))
        if not np.allclose(table["v(vdda)"], self.vdd, atol=1e-6):
            raise SimulationError(f"{name}.txt: the supply does not follow the sweep")
        result = np.full((len(self.vdd), len(holders), 2), np.nan)
        for index, supply in enumerate(self.vdd):
            for k, own in enumerate(holders):
                for side, sign, column in (("up", -1.0, 0), ("down", 1.0, 1)):
                    stored = table[f"v(xcell_{side}{k}.q)"][index]
                    if (side == "up") != (stored > supply / 2):
                        raise SimulationError(
                            f"{name} at {supply:.3g} V: variant {k} stores the wrong value "
                            f"({stored:.3g} V on Q)")
                    cell = sign * table[f"i(vcell_{side}{k})"][index]
                    holder = -sign * table[f"i(vholder_{side}{own})"][index]
                    if holder <= 0:
                        raise SimulationError(
                            f"{name} at {supply:.3g} V: the holder of variant {own} does not "
                            f"oppose the cell pulling {side} ({holder:.3g} A)")
                    # a cell that cannot pull its way at all has no ratio, and fails
                    if cell > 0:
                        result[index, k, column] = math.log(cell / holder)
        return result


# model

# name, bench method, mismatch terms, scale to the printed unit, and the two sides whose
# smaller is the margin
MARGINS = (("bwm", "write_margins", ("threshold",), 1e3, ("write0", "write1")),
           ("hsnm", "hold_margins", ("threshold",), 1e3, ("q0", "q1")),
           ("fight", "fight_margins", PARAMETERS, 1.0, ("up", "down")))


@dataclass
class MarginStatistics:
    name: str
    vdd: np.ndarray
    mean: np.ndarray
    sigma: np.ndarray
    failure: np.ndarray
    sensitivities: np.ndarray
    terms: tuple
    sigmas: np.ndarray


def margin_statistics(name, vdd, values, terms, sigmas, steps):
    """Statistics of a two-sided margin from the values of the nominal and shifted copies.

    values has shape (vdd, 1 + 2 * terms, 2), each term shifted up and then down by its step.
    A point where any copy has no margin is counted as failing every bit.
    """
    count = len(vdd)
    mean = np.full(count, np.nan)
    sigma = np.full(count, np.nan)
    failure = np.ones(count)
    slopes = np.full((count, 2, len(terms)), np.nan)
    steps = np.asarray(steps, dtype=float)
    for index in range(count):
        point = values[index]
        if np.any(np.isnan(point)):
            continue
        nominal = point[0]
        slope = ((point[1::2] - point[2::2]).T / (2 * steps))
        centre, covariance = linear_moments(nominal, slope, sigmas)
        component_sigma = np.sqrt(np.diag(covariance))
        mean[index], sigma[index] = worst_moments(centre, covariance)
        failure[index] = min(1.0, float(np.sum(failure_probability(centre, component_sigma))))
        slopes[index] = slope
    return MarginStatistics(name, np.asarray(vdd), mean, sigma, failure, slopes, tuple(terms),
                            np.asarray(sigmas))


def vdd_sweep(corner_vdd):
    """A grid below the top of the supply range, with both ends of the range and the corner."""
    count = int(math.floor((VDD_HIGH - VDD_LOW) / VDD_STEP + 1e-9)) + 1
    grid = np.round(VDD_LOW + VDD_STEP * np.arange(count), 6)
    return np.unique(np.concatenate([grid, SUPPLY_RANGE, [round(corner_vdd, 6)]]))


def header_temperature(header_text):
    for line in logical_lines(header_text):
        fields = line.split()
        if fields[0].lower() == ".temp" and len(fields) > 1:
            return spice_number(fields[1])
    raise StatisticsError("the header sets no .temp")


def cell_current_sigma(result, cell=CELL):
    """Sigma of ln(cell current) pulling RBL up and down, (vdd, 2), from the fight's cell terms.

    A term of the cell alone moves only the cell's side of ln(cell current / holder current).
    """
    own = np.array([term.device.owner == cell for term in result.terms])
    weighted = result.sensitivities[:, :, own] * result.sigmas[own]
    return np.sqrt(np.sum(weighted * weighted, axis=2))


def side_failure(mean, sigma):
    """Failure probability of a margin with two sides, (vdd, 2), summed over the sides.

    A side with no value fails, and one without a sigma is taken as exact.
    """
    mean = np.where(np.isnan(mean), -np.inf, np.asarray(mean, dtype=float))
    sigma = np.nan_to_num(np.asarray(sigma, dtype=float), nan=0.0)
    return np.minimum(1.0, np.sum(failure_probability(mean, sigma), axis=1))


def run(directory, header_path, netlist_path, temp, vdd_corner, read_terms=None):
    """Margin statistics at the corner and the VDD sweep, written to statistics_vdd.csv.

    read_terms, when given, is called with the sweep and cell_current_sigma, and returns
    {name: (mean, sigma)} of further two-sided margins (vdd, 2) that enter the bit-fail sum.
    """
    directory = Path(directory)
    header_text = Path(header_path).read_text()
    if abs(header_temperature(header_text) - float(temp)) > 1e-6:
        raise StatisticsError(f"the header's .temp is not the corner's {temp} C")
    kit = kit_mismatch(*mismatch_library(header_text))

    vdd = vdd_sweep(float(vdd_corner))
    bench = Bench(directory, header_path, netlist_path, vdd)
    results = {}
    for name, method, parameters, _, _ in MARGINS:
        terms, values = getattr(bench, method)(parameters)
        results[name] = margin_statistics(name, vdd, values, terms, term_sigmas(terms, kit),
                                          [term.step for term in terms])

    failures = {name: result.failure for name, result in results.items()}
    extra = read_terms(vdd, cell_current_sigma(results["fight"])) if read_terms else {}
    for name, (mean, sigma) in extra.items():
        if np.shape(mean) != (len(vdd), 2) or np.shape(sigma) != (len(vdd), 2):
            raise StatisticsError(f"the margin {name} does not have two sides at every supply")
        failures[name] = side_failure(mean, sigma)
    failure = np.minimum(1.0, sum(failures.values()))
    bits = BITS * failure

    with open(directory / "statistics_vdd.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd", "bwm_mean_mv", "bwm_sigma_mv", "hsnm_mean_mv", "hsnm_sigma_mv",
                         "fight_log_mean", "fight_log_sigma", "p_fail", "expected_failing_bits"])
        for index, supply in enumerate(vdd):
            row = [f"{supply:.4g}"]
            for name, _, _, scale, _ in MARGINS:
                row += [f"{scale * results[name].mean[index]:.6g}",
                        f"{scale * results[name].sigma[index]:.6g}"]
            row += [f"{failure[index]:.6g}", f"{bits[index]:.6g}"]
            writer.writerow(row)

    with open(directory / "statistics_terms.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["vdd"]
        for name in extra:
            header += [f"{name}_{part}_{side}" for side in (0, 1) for part in ("log_mean", "log_sigma")]
        writer.writerow(header + [f"p_fail_{name}" for name in failures])
        for index, supply in enumerate(vdd):
            row = [f"{supply:.4g}"]
            for mean, sigma in extra.values():
                for side in (0, 1):
                    row += [f"{mean[index][side]:.6g}", f"{sigma[index][side]:.6g}"]
            row += [f"{failures[name][index]:.6g}" for name in failures]
            writer.writerow(row)

    corner = int(np.flatnonzero(np.isclose(vdd, float(vdd_corner)))[0])
    with open(directory / "statistics_sensitivity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd", "margin", "side", "device", "term", "sigma", "slope",
                         "sigma_contribution"])
        for name, _, _, scale, sides in MARGINS:
            result = results[name]
            for side, slopes in zip(sides, result.sensitivities[corner]):
                for term, sigma, slope in zip(result.terms, result.sigmas, slopes):
                    writer.writerow([f"{vdd[corner]:.4g}", name, side, term.device.label,
                                     term.parameter, f"{sigma:.4g}", f"{slope:.4g}",
                                     f"{scale * slope * sigma:.4g}"])

    figures = {"vmin_v": vmin(vdd, bits)}
    # at the bottom of the sweep Vmin is only a bound from above
    figures["vmin_is_bound"] = float(figures["vmin_v"] == vdd[0])
    for name, part in failures.items():
        figures[f"vmin_{name}_v"] = vmin(vdd, BITS * part)
    for name, _, _, scale, _ in MARGINS:
        mean, sigma = results[name].mean[corner], results[name].sigma[corner]
        if np.isnan(mean):
            raise StatisticsError(f"{name} has no margin at the corner's {vdd_corner} V")
        unit = "_mv" if scale == 1e3 else "_log"
        figures[f"{name}_mean{unit}"] = scale * mean
        figures[f"{name}_sigma{unit}"] = scale * sigma
        figures[f"{name}_mean_minus_3sigma{unit}"] = scale * (mean - 3 * sigma)
    figures["fight_ratio_mean_minus_3sigma"] = math.exp(figures["fight_mean_minus_3sigma_log"])
    figures["p_fail"] = float(failure[corner])
    figures["expected_failing_bits"] = float(bits[corner])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.statistics")
    parser.add_argument("mode", choices=["bench"])
    parser.parse_args(argv)

    return serve_bench("statistics", run, (StatisticsError, DataError, margins.MarginError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
