import argparse
import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numba import njit

from outread import margins, parasitics, patterns, statistics, waves
from outread.simdata import DataError, read_table, spice_number

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
ACCESS_DECK = ROOT / "benches" / "access.sp"
SLICE_NETLIST = ROOT / "spice" / "outread_slice.spice"
GENERATOR = ROOT / "spice" / "gen_netlists.py"
SWEEP_DIR = ROOT / "build" / "model"

NS = 1e-9
FF = 1e-15
ROWS = 16
FAR_ROW = ROWS - 1

SWING_STEP = 0.5e-12

SWEEP_VDD = (0.9, 1.0, 1.08, 1.2, 1.32)
SWEEP_LOAD = (1.0, 1.5, 2.0, 3.0, 4.0)
CHECK_POINTS = (("fitted", 1.2, 1.0), ("double_load", 1.2, 2.0), ("quadruple_load", 1.2, 4.0),
                ("low_supply", 1.0, 1.0))

EDGES = ("rise", "fall")
SIDES = ("low", "high")

# grids of the cell current tables, at the corner's supply and at the others of the sweep
FINE_GRID = (120, 12)
SWEEP_GRID = (30, 6)

# cells on RBL that can leak against the held level
LEAKING_CELLS = ROWS

# share of the supply that the far row's pass-gate drive must reach for a read to complete
RAIL = 0.95


class ModelError(DataError):
    pass


# simulation

def spiceinit_text():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = sorted((pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError(f"no compiled device models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def header_at(header, vdd):
    """The corner's header with its supply parameter moved to vdd."""
    pattern = re.compile(r"^\.param vdd=\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(header)) != 1:
        raise ModelError("the corner header does not set .param vdd exactly once")
    return pattern.sub(f".param vdd={vdd:.6g}", header)


def set_params(text, values):
    """Replace the values of .param entries that the deck defines."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise ModelError(f"the deck defines .param {name} {len(pattern.findall(text))} times, not once")
        text = pattern.sub(lambda match: match.group(1) + value, text)
    return text


@dataclass
class Setup:
    """Where the block simulations of one corner run, and what they include."""
    folder: Path
    header: str
    netlist: Path
    vdd: float
    temp: float
    corner: str = "tt"
    runs: list = field(default_factory=list)

    def run(self, deck, name, vdd=None, params=None, netlist=None, words=None):
        vdd = self.vdd if vdd is None else vdd
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "header.spice").write_text(header_at(self.header, vdd))

        lines = Path(deck).read_text().splitlines(keepends=True)
        body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
        for word, value in (words or {}).items():
            body = body.replace(f"${word}", value)
        body = set_params(body, params or {})
        netlist = Path(netlist or self.netlist).resolve()
        (folder / "run.sp").write_text(lines[0] + ".include header.spice\n" + f".include {netlist}\n" + body)

        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^(Error|.*fatal)", text, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f"ngspice failed on {folder / 'run.sp'} (exit {result.returncode}); see {folder / 'run.log'}")
        if "timestep too small" in text:
            raise ModelError(f"{folder / 'run.sp'} stopped with a time step too small; see {folder / 'run.log'}")
        self.runs.append(name)
        return folder


def crossing(time, values, level, rising, start=0.0):
    """First time after start at which values pass level in one direction."""
    above = values >= level if rising else values <= level
    for index in range(max(np.searchsorted(time, start), 1), len(time)):
        if above[index] and not above[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if found >= start:
                return found
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start / NS:.3f} ns")


# the extracted column

def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def library_section(path, section):
    """The lines of one .lib section of a model file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the corner header reads {path}, which does not exist")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", path.read_text(errors="replace"),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"{path} has no section {section}")
    return match.group(1)


def parameter_values(text, name, folder):
    """Every value that .param lines give name, in text and in the files that it includes."""
    values = []
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".param":
            values += re.findall(rf"\b{name}\s*=\s*([^\s]+)", line, re.IGNORECASE)
        elif keyword == ".lib" and len(fields) == 3:
            path = folder / fields[1].strip("'\"")
            values += parameter_values(library_section(path, fields[2]), name, path.parent)
        elif keyword == ".include" and len(fields) == 2:
            path = folder / fields[1].strip("'\"")
            if not path.is_file():
                raise ModelError(f"the corner header reads {path}, which does not exist")
            values += parameter_values(path.read_text(errors="replace"), name, path.parent)
    return values


def cap_factor(header, folder=None):
    """cap_cpara as the corner's header sets it, directly or through the kit's cap corner section.

    The kit's cparasitic and every capacitor of the project's extraction (m={cap_cpara}) are
    scaled by it.
    """
    values = set(parameter_values(header, "cap_cpara", Path(folder or Path.cwd())))
    if not values:
        raise ModelError("the corner header does not set cap_cpara")
    if len(values) > 1:
        raise ModelError(f"the corner header sets cap_cpara to {' and '.join(sorted(values))}")
    value = values.pop()
    try:
        return spice_number(value)
    except DataError:
        raise ModelError(f"cap_cpara is {value}, which the model can not evaluate") from None


def multiplier(text, params):
    """The value of an m= field: a number, or a parameter in braces or quotes."""
    bare = text.strip("{}'\"").strip()
    if bare.lower() in params:
        return params[bare.lower()]
    try:
        return spice_number(bare)
    except DataError:
        raise ModelError(f"a capacitor's m={text} is neither a number nor a parameter of the corner") from None


def capacitors(text, params):
    """(net, net, farads) of each capacitor in a netlist, at the corner's cap factor.

    A plain C takes its own m, and the kit's cparasitic scales its c by cap_cpara.
    """
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cCxX":
            continue
        try:
            found = parasitics.capacitor(fields)
        except parasitics.ParasiticsError as error:
            raise ModelError(str(error)) from None
        if found is None:
            continue
        first, second, value = found
        scale = params["cap_cpara"] if fields[0][0] in "xX" else 1.0
        for entry in fields[3:]:
            if entry.lower().startswith("m="):
                scale *= multiplier(entry[2:], params)
        yield first, second, value * scale


def net_capacitance(subckt_text, net, params):
    """Sum of the capacitors that touch a net at the corner, coupling counted to ground."""
    found = [value for first, second, value in capacitors(subckt_text, params)
             if net.lower() in (first.lower(), second.lower())]
    if not found:
        raise ModelError(f"the netlist has no capacitor on {net}")
    return sum(found)


@dataclass
class Column:
    """The drawn column's RBL and far-row wordlines at the corner, in farads."""
    rbl: float
    rwl: float
    rwlb: float


def column_wires(netlist, params):
    text = subcircuit(Path(netlist).read_text(errors="replace"), "outread_column")
    if not re.search(r"^C", text, re.MULTILINE | re.IGNORECASE):
        raise ModelError("the column in the netlist carries no capacitor, so it is not the extracted one")
    return Column(net_capacitance(text, "rbl", params),
                  net_capacitance(text, f"RWL{FAR_ROW}", params),
                  net_capacitance(text, f"RWLB{FAR_ROW}", params))


# cells that load ENR in the slice, each with its own copy in the periphery deck
ENR_CELLS = {"outread_ctrl", "outread_rowdec", "outread_column", "outread_olat", "outread_enrload"}


def netlist_generator():
    spec = importlib.util.spec_from_file_location("gen_netlists", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def enr_load(netlist, params, folder, slice_netlist=SLICE_NETLIST):
    """ENR's wire in the slice at the corner, in farads.

    The slice's own capacitors on ENR cover the 15 undrawn columns and the wire across the
    output latches. The periphery deck has the schematic receiver in place of the drawn
    column, so the drawn column's ENR is taken as the generator takes each undrawn one.
    """
    text = subcircuit(Path(slice_netlist).read_text(errors="replace"), "outread_slice")
    text = re.sub(r"\n\+", " ", text)
    cells = set()
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or parasitics.capacitor(fields) is not None:
            continue
        nodes = [entry for entry in fields[1:] if "=" not in entry]
        if "enr" in (node.lower() for node in nodes[:-1]):
            cells.add(nodes[-1].lower())
    if cells != ENR_CELLS:
        raise ModelError(f"{slice_netlist} loads ENR with {', '.join(sorted(cells))}, "
                         f"where the periphery deck carries {', '.join(sorted(ENR_CELLS))}")
    undrawn = net_capacitance(text, "ENR", params)

    folder.mkdir(parents=True, exist_ok=True)
    column = folder / "column.spice"
    column.write_text(subcircuit(Path(netlist).read_text(errors="replace"), "outread_column") + "\n")
    try:
        drawn = netlist_generator().Loads(column).enr * parasitics.FEMTO * params["cap_cpara"]
    except parasitics.ParasiticsError as error:
        raise ModelError(f"{column}: {error}") from None
    return drawn + undrawn


# blocks

@dataclass
class Periphery:
    """Clock to ENR, ENR's high time, and the far row's pass-gate drive from ENR rising, in the
    measured cycle.

    clock_to_enr is infinite where ENR never rises in the cycle, and window is zero where ENR
    never rises, never falls before the next clock edge, or the drive never reaches its rail.
    """
    vdd: float
    clock_to_enr: float
    window: float
    wordline_time: np.ndarray
    wordline_drive: np.ndarray
    simulated: bool = True

    @property
    def completed(self):
        return math.isfinite(self.clock_to_enr) and self.window > 0


@dataclass
class ReadPath:
    """Currents into RBL against RBL and the wordline at one supply, and the schematic receiver's threshold."""
    vdd: float
    voltage: np.ndarray
    wordline: np.ndarray
    cell: dict
    holder: np.ndarray
    holder_engaged: np.ndarray
    threshold: float


@dataclass
class Blocks:
    vdd: float
    clock_to_enr: float
    window: float
    wordline_time: np.ndarray
    wordline_drive: np.ndarray
    voltage: np.ndarray
    wordline: np.ndarray
    cell_current: dict
    holder_current: np.ndarray
    capacitance: np.ndarray
    wire_capacitance: float
    threshold: float
    slope: dict
    receiver_delay: dict
    latch_delay: dict
    receiver_vdd: float
    delay_scale: float = 1.0


def supply_key(vdd):
    return f"{vdd:.3f}"


def never_read(vdd, simulated=True):
    return Periphery(vdd, math.inf, 0.0, np.array([0.0, 1 * NS]), np.zeros(2), simulated)


def measured_edge(deck_text):
    """The clock edge of the periphery deck's measured read, after its settling cycles."""
    values = {}
    for name in ("t_clock", "t_period", "cycles"):
        found = re.findall(rf"^\.param\b.*?\b{name}=(\S+)", deck_text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"the periphery deck defines .param {name} {len(found)} times, not once")
        values[name] = spice_number(found[0])
    if values["cycles"] < 1 or values["cycles"] != int(values["cycles"]):
        raise ModelError(f"the periphery deck clocks {values['cycles']:g} cycles ahead of the measured one, "
                         "and the latches need at least one whole cycle to settle")
    return values["t_clock"] + values["cycles"] * values["t_period"]


def periphery_timing(table, vdd, edge):
    """The Periphery of one supply from the deck's table, for the read clocked at edge."""
    time, half = table["time"], vdd / 2
    clock = crossing(time, table["v(clk)"], half, True, edge)
    try:
        enr = crossing(time, table["v(enr)"], half, True, clock)
    except ModelError:
        return never_read(vdd)
    try:
        enr_fall = crossing(time, table["v(enr)"], half, False, enr)
    except ModelError:
        enr_fall = enr
    # the deck ends a cycle once ENR has fallen, which can come before the clock's own fall
    try:
        clock_fall = crossing(time, table["v(clk)"], half, False, clock)
    except ModelError:
        clock_fall = time[-1]

    # the pass gate is driven by the later of its two wordlines
    drive = np.clip(np.minimum(table["v(rwl15)"], vdd - table["v(rwlb15)"]), 0.0, vdd)
    # the drive is kept until the clock falls, so that a slow read's swing is not cut short
    # by the wordline's fall; the window decides whether such a read is in time
    kept = (time >= enr) & (time <= clock_fall)
    if np.count_nonzero(kept) < 2:
        return Periphery(vdd, enr - clock, 0.0, np.array([0.0, 1 * NS]), np.zeros(2))
    # input latches that LE has not written select another row, so row 15 never rises
    if np.max(drive[kept]) < RAIL * vdd:
        return Periphery(vdd, enr - clock, 0.0, time[kept] - enr, drive[kept])
    return Periphery(vdd, enr - clock, enr_fall - enr, time[kept] - enr, drive[kept])


def periphery_loads(column, enr):
    """The wire loads of the periphery deck, at the corner."""
    loads = {"c_rwl": ROWS * column.rwl, "c_rwlb": ROWS * column.rwlb, "c_enr": enr, "c_rbl": column.rbl}
    deck = (DECKS / "periphery.sp").read_text()
    named = {name.lower() for line in re.findall(r"^\.param\b.*$", deck, re.MULTILINE | re.IGNORECASE)
             for name in re.findall(r"\b(c_\w+)\s*=", line)}
    if named != set(loads):
        raise ModelError(f"the periphery deck's loads are {', '.join(sorted(named))}, "
                         f"and the model sets {', '.join(sorted(loads))}")
    return {name: f"{value:.6e}" for name, value in loads.items()}


def periphery(setup, column, enr, supplies):
    """The Periphery at each supply, keyed by supply_key."""
    supplies = sorted(supplies, reverse=True)
    edge = measured_edge((DECKS / "periphery.sp").read_text())
    words = {"SUPPLIES": " ".join(supply_key(vdd) for vdd in supplies)}
    folder = setup.run(DECKS / "periphery.sp", "periphery", supplies[0], periphery_loads(column, enr), words=words)
    result = {}
    stopped = False
    for vdd in supplies:
        path = folder / f"periphery_{supply_key(vdd)}.waves"
        if stopped or not path.is_file():
            # the deck stops below the first supply at which the measured read does not
            # complete; a deck that stopped early for any other reason leaves a supply above
            # that one missing
            if not stopped:
                raise ModelError(f"{path} is missing, though the read completed at every supply above it")
            result[supply_key(vdd)] = never_read(vdd, simulated=False)
            continue
        table = read_table(path, ["time", "v(clk)", "v(enr)", "v(rwl15)", "v(rwlb15)"])
        timing = periphery_timing(table, vdd, edge)
        result[supply_key(vdd)] = timing
        stopped = not timing.completed
    return result


def read_path_table(table, vdd):
    """The ReadPath of one supply from the deck's table."""
    sweep = table[next(iter(table))]
    points = int(np.argmax(np.diff(sweep) < 0)) + 1
    if points < 10 or sweep.size % points:
        raise ModelError("the nested sweep of the cell currents does not repeat evenly")
    shape = (sweep.size // points, points)
    voltage, wordline = sweep[:points], table["v(rwl)"].reshape(shape)[:, 0]
    if abs(voltage[0]) > 1e-6 or abs(voltage[-1] - vdd) > 1e-3 or abs(wordline[-1] - vdd) > 1e-3:
        raise ModelError(f"the sweeps of the cell currents do not run from 0 to {vdd} V")

    # ngspice counts a source's current from its positive node through the source
    cell = {"rise": table["i(vrbl)"].reshape(shape), "fall": -table["i(vsense_zero)"].reshape(shape)}
    holder = -table["i(vsense_rx)"].reshape(shape)[-1]
    engaged = -table["i(vsense_hold)"].reshape(shape)[0]
    if cell["rise"][-1, 0] <= 0 or cell["fall"][-1, -1] >= 0:
        raise ModelError(f"at {vdd} V the selected cells do not drive RBL towards their data")
    if engaged[1] >= 0 or engaged[-2] <= 0:
        raise ModelError(f"at {vdd} V the engaged holder does not pull RBL back to either rail")
    threshold = crossing(voltage, table["v(rxo)"].reshape(shape)[0], vdd / 2, False)
    return ReadPath(vdd, voltage, wordline, cell, holder, engaged, threshold)


def read_currents(setup, supplies, grid, name):
    """The ReadPath at each supply, keyed by supply_key, on a grid of RBL and wordline steps."""
    words = {"SUPPLIES": " ".join(supply_key(vdd) for vdd in supplies)}
    params = {"rbl_points": str(grid[0]), "wordline_points": str(grid[1])}
    folder = setup.run(DECKS / "readpath.sp", name, max(supplies), params, words=words)
    result = {}
    for vdd in supplies:
        path = folder / f"readpath_{supply_key(vdd)}.waves"
        table = read_table(path, ["i(vrbl)", "i(vsense_zero)", "i(vsense_rx)", "i(vsense_hold)", "v(rwl)",
                                  "v(rxo)"])
        try:
            result[supply_key(vdd)] = read_path_table(table, vdd)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None
    return result


def column_with_rbl(netlist):
    """The extracted column's subcircuit renamed, with its internal RBL added as the last port."""
    text = subcircuit(Path(netlist).read_text(errors="replace"), "outread_column")
    first = text.splitlines()[0]
    nets = {name.lower() for line in text.splitlines()[1:] for name in line.split()[1:3]}
    if "rbl" not in nets:
        raise ModelError("the extracted column has no net rbl")
    return text.replace(first, first.replace("outread_column", "outread_column_rbl", 1) + " rbl", 1) + "\n"


def drawn_folder(setup, name):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "column_rbl.spice").write_text(column_with_rbl(setup.netlist))
    return folder


def rbl_capacitance(setup, vdd, voltage):
    """RBL's whole capacitance in the extracted column against its voltage, and the receiver's threshold."""
    folder = drawn_folder(setup, f"rblcap_{vdd:.3f}")
    setup.run(DECKS / "rblcap.sp", folder.name, vdd)
    static = read_table(folder / "threshold.waves", ["v(rxo)"])
    threshold = crossing(static[next(iter(static))], static["v(rxo)"], vdd / 2, False)

    table = read_table(folder / "rblcap.waves", ["time", "v(rbl)", "i(vrbl)"])
    time, rbl, current = table["time"], table["v(rbl)"], table["i(vrbl)"]
    sweeping = (rbl > 0.02 * vdd) & (rbl < 0.98 * vdd)
    slope = np.gradient(rbl, time)[sweeping]
    # the source takes the current that charges RBL, so i(vrbl) is negative on the way up
    capacitance = -current[sweeping] / slope
    if capacitance.size < 10 or np.any(capacitance <= 0):
        raise ModelError(f"{folder}: RBL's charge does not grow with its voltage")
    return np.interp(voltage, rbl[sweeping], capacitance), threshold


def edge_rate(time, rbl, threshold, vdd, rising):
    """RBL's slope through the threshold, over a tenth of the supply around it."""
    below = crossing(time, rbl, threshold - 0.05 * vdd, rising, 0.4 * NS)
    above = crossing(time, rbl, threshold + 0.05 * vdd, rising, 0.4 * NS)
    return 0.1 * vdd / abs(above - below)


def receiver_delays(tables, vdd, threshold):
    """Receiver and latch delays against RBL's slope at the threshold, each edge, from
    {(edge, drive): table}; each edge's slopes rise."""
    points = {edge: [] for edge in EDGES}
    for (edge, drive), table in tables.items():
        if edge not in EDGES:
            raise ModelError(f"{edge} is not a rising or falling RBL")
        rising = edge == "rise"
        time = table["time"]
        at_threshold = crossing(time, table["v(rbl)"], threshold, rising, 0.4 * NS)
        output = crossing(time, table["v(rxo)"], vdd / 2, not rising, 0.4 * NS)
        q = crossing(time, table["v(q)"], vdd / 2, rising, 0.4 * NS)
        points[edge].append((edge_rate(time, table["v(rbl)"], threshold, vdd, rising),
                             output - at_threshold, q - output))
    if any(len(points[edge]) < 4 for edge in EDGES):
        raise ModelError("the receiver was not characterised at four or more currents each way")
    slopes, delays, latches = {}, {}, {}
    for edge in EDGES:
        rows = np.array(sorted(points[edge]))
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise ModelError(f"two currents gave the same {edge} slope of RBL")
        slopes[edge], delays[edge], latches[edge] = rows[:, 0], rows[:, 1], rows[:, 2]
    return slopes, delays, latches


def receiver(setup, vdd, threshold):
    """Receiver and output latch delays against RBL's slope, from constant currents into the drawn RBL."""
    folder = drawn_folder(setup, f"receiver_{vdd:.3f}")
    setup.run(DECKS / "receiver.sp", folder.name, vdd)
    tables = {}
    for path in sorted(folder.glob("receiver_*_*.waves")):
        edge, drive = path.stem.split("_")[1:]
        tables[edge, drive] = read_table(path, ["time", "v(rbl)", "v(rxo)", "v(q)"])
    try:
        return receiver_delays(tables, vdd, threshold)
    except ModelError as error:
        raise ModelError(f"{folder}: {error}") from None


def characterise(setup, column, timing, path):
    """Blocks at one supply from its periphery and read path, with the drawn RBL and receiver there."""
    vdd = path.vdd
    # a read that does not complete inside its 200 MHz cycle has no access
    if not timing.completed:
        timing = never_read(vdd)
    capacitance, threshold = rbl_capacitance(setup, vdd, path.voltage)
    slope, receiver_delay, latch_delay = receiver(setup, vdd, threshold)
    return Blocks(vdd, timing.clock_to_enr, timing.window, timing.wordline_time, timing.wordline_drive,
                  path.voltage, path.wordline, path.cell, path.holder, capacitance, column.rbl, threshold,
                  slope, receiver_delay, latch_delay, vdd)


def supply_blocks(corner, corner_path, timing, path):
    """Blocks at another supply of the sweep, from its own periphery and read path.

    The drawn RBL's capacitance is taken at the same fraction of the supply, and the drawn
    receiver's threshold is moved by its offset from the schematic one at the corner's supply.
    The receiver and latch delays are the corner's, looked up at the same slope as a fraction
    of the supply and scaled by the periphery's clock to ENR against the corner's.
    """
    capacitance = np.interp(path.voltage * corner.vdd / path.vdd, corner.voltage, corner.capacitance)
    threshold = path.threshold * corner.threshold / corner_path.threshold
    scale = timing.clock_to_enr / corner.clock_to_enr
    return Blocks(path.vdd, timing.clock_to_enr, timing.window, timing.wordline_time, timing.wordline_drive,
                  path.voltage, path.wordline, path.cell, path.holder, capacitance, corner.wire_capacitance,
                  threshold, corner.slope, corner.receiver_delay, corner.latch_delay, corner.vdd, scale)


# the model

@njit(cache=False)
def table_current(current, voltage, wordline, rbl, drive):
    """Bilinear interpolation of the cell current table at an RBL level and a wordline drive."""
    step_v = voltage[1] - voltage[0]
    step_w = wordline[1] - wordline[0]
    x = min(max((rbl - voltage[0]) / step_v, 0.0), voltage.size - 1.000001)
    y = min(max((drive - wordline[0]) / step_w, 0.0), wordline.size - 1.000001)
    i, j = int(x), int(y)
    fx, fy = x - i, y - j
    return ((1 - fy) * ((1 - fx) * current[j, i] + fx * current[j, i + 1])
            + fy * ((1 - fx) * current[j + 1, i] + fx * current[j + 1, i + 1]))


@njit(cache=False)
def swing_time(voltage, wordline, current, holder, capacitance, drive_time, drive, start, stop, step):
    """Time from ENR to RBL reaching stop, integrating dV/dt = (I_cell(V, w(t)) + I_holder(V)) / C(V).

    Returns infinity when RBL settles short of stop within the time allowed.
    """
    rising = stop > start
    level, time = start, 0.0
    limit = drive_time[-1] + 40e-9
    index = 0
    while time < limit:
        while index < drive_time.size - 1 and drive_time[index + 1] <= time:
            index += 1
        if index < drive_time.size - 1:
            share = (time - drive_time[index]) / (drive_time[index + 1] - drive_time[index])
            gate = drive[index] + share * (drive[index + 1] - drive[index])
        else:
            gate = drive[-1]
        net = table_current(current, voltage, wordline, level, gate) + np.interp(level, voltage, holder)
        level += net * step / np.interp(level, voltage, capacitance)
        time += step
        if (level >= stop) if rising else (level <= stop):
            return time
    return np.inf


def interpolate_log(x, xs, ys):
    """Linear in the logarithm of the drive, and linear beyond the outer pair."""
    return float(np.interp(np.log(x), np.log(xs), ys)) if xs[0] <= x <= xs[-1] else \
        float(ys[0] + (np.log(x / xs[0])) * (ys[1] - ys[0]) / np.log(xs[1] / xs[0])) if x < xs[0] else \
        float(ys[-1] + (np.log(x / xs[-1])) * (ys[-1] - ys[-2]) / np.log(xs[-1] / xs[-2]))


def access(blocks, load=1.0):
    """Clock edge to Q for a read that moves RBL each way, and its parts, in seconds."""
    capacitance = blocks.capacitance + (load - 1.0) * blocks.wire_capacitance
    result = {}
    for edge in EDGES:
        rising = edge == "rise"
        current = blocks.cell_current[edge]
        start = 0.0 if rising else blocks.vdd
        swing = math.inf
        if math.isfinite(blocks.clock_to_enr):
            swing = swing_time(blocks.voltage, blocks.wordline, current, blocks.holder_current, capacitance,
                               blocks.wordline_time, blocks.wordline_drive, start, blocks.threshold, SWING_STEP)
        parts = {"clock": blocks.clock_to_enr, "swing": swing}
        if math.isfinite(swing):
            net = abs(table_current(current, blocks.voltage, blocks.wordline, blocks.threshold, blocks.vdd)
                      + float(np.interp(blocks.threshold, blocks.voltage, blocks.holder_current)))
            slope = net / float(np.interp(blocks.threshold, blocks.voltage, capacitance))
            # the receiver's tables were made at receiver_vdd, so the slope is compared as a
            # fraction of the supply
            rate = slope * blocks.receiver_vdd / blocks.vdd
            parts["slope_v_per_ns"] = slope * NS
            parts["receiver"] = blocks.delay_scale * interpolate_log(rate, blocks.slope[edge],
                                                                     blocks.receiver_delay[edge])
            parts["latch"] = blocks.delay_scale * interpolate_log(rate, blocks.slope[edge],
                                                                  blocks.latch_delay[edge])
        else:
            parts["receiver"] = parts["latch"] = math.inf
        parts["total"] = parts["clock"] + parts["swing"] + parts["receiver"] + parts["latch"]
        result[edge] = parts
    return result


def worst(parts):
    """The slower edge's access."""
    return max(parts[edge]["total"] for edge in EDGES)


def read_margins(blocks, parts=None):
    """ln(time left in the ENR window for RBL's swing / the swing's time), each edge.

    The receiver and latch must follow before ENR falls, because the output latch closes then.
    A read that never starts or never reaches the threshold has a margin of minus infinity.
    """
    parts = parts or access(blocks)
    result = {}
    for edge in EDGES:
        left = blocks.window - parts[edge]["receiver"] - parts[edge]["latch"]
        swing = parts[edge]["swing"]
        finite = math.isfinite(blocks.clock_to_enr) and math.isfinite(swing) and math.isfinite(left)
        result[edge] = math.log(left / swing) if finite and left > 0 and swing > 0 else -math.inf
    return result


def held_margins(path, cells=LEAKING_CELLS):
    """ln(engaged holder current / leakage of the opposite cells) for RBL held low and high.

    The ratio is taken at its best level between the held rail and the threshold, since the
    holder holds RBL wherever it outpulls the leakage.
    """
    voltage, threshold = path.voltage, path.threshold
    result = {}
    for side, leaking, sign, span in (("low", path.cell["rise"][0], -1.0, voltage < threshold),
                                      ("high", path.cell["fall"][0], 1.0, voltage > threshold)):
        holding = sign * path.holder_engaged[span]
        against = -sign * cells * leaking[span]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(against > 0, holding / np.where(against > 0, against, 1.0), np.inf)
        best = float(np.max(ratio)) if ratio.size else 0.0
        result[side] = math.log(best) if best > 0 else -math.inf
    return result


# transistors

def transistor_access(setup, name, vdd, extra_rbl=0.0):
    """The access bench on the slice with the extracted column, run here at this corner."""
    netlist = None
    if extra_rbl:
        text = Path(setup.netlist).read_text(errors="replace")
        column = subcircuit(text, "outread_column")
        loaded = column.replace(column.splitlines()[-1],
                                f"cextra_rbl rbl VSS {extra_rbl:.6e}\n" + column.splitlines()[-1])
        netlist = setup.folder / f"{name}.cells.spice"
        netlist.write_text(text.replace(column, loaded))
    folder = setup.run(ACCESS_DECK, name, vdd, netlist=netlist)
    figures = dict(waves.score(patterns.BENCHES["access"], folder, report=lambda line: print(line, file=sys.stderr)))
    if int(figures["bit_errors"]) != 0:
        raise ModelError(f"{folder}: the transistors read {figures['bit_errors']} bits wrong")
    return {"rise": float(figures["t_access_rise_ns"]) * NS, "fall": float(figures["t_access_fall_ns"]) * NS}


def error_pct(model, transistors):
    return max(abs(model[edge]["total"] - transistors[edge]) / transistors[edge] * 100 for edge in EDGES)


# commands

def setup_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    return Setup(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                 Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                 float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", ""))


def ns(value):
    return f"{value / NS:.4f}" if math.isfinite(value) else "inf"


def wordline_delay(blocks):
    if not math.isfinite(blocks.clock_to_enr):
        return math.inf
    return crossing(blocks.wordline_time, blocks.wordline_drive, blocks.vdd / 2, True)


def read_terms(corner, corner_path, timings, paths):
    """The read window and the held RBL at every supply of the sweep, as statistics.run takes them."""
    def terms(vdd, cell_sigma):
        window = np.full((len(vdd), 2), -np.inf)
        held = np.full((len(vdd), 2), -np.inf)
        for index, supply in enumerate(vdd):
            key = supply_key(supply)
            blocks = corner if math.isclose(supply, corner.vdd) else \
                supply_blocks(corner, corner_path, timings[key], paths[key])
            margin = read_margins(blocks)
            window[index] = [margin[edge] for edge in EDGES]
            margin = held_margins(paths[key])
            held[index] = [margin[side] for side in SIDES]
        # a slower cell stretches the swing in proportion, so the window's margin takes the
        # spread of ln(cell current); the leakage is taken at its nominal value
        return {"read": (window, cell_sigma), "held": (held, np.zeros_like(held))}
    return terms


def wires(setup):
    """The drawn column's wires and the slice's ENR load at the corner."""
    params = {"cap_cpara": cap_factor(setup.header)}
    return column_wires(setup.netlist, params), enr_load(setup.netlist, params, setup.folder / "periphery")


def bench():
    setup = setup_from_environment()
    column, enr = wires(setup)
    supplies = statistics.vdd_sweep(setup.vdd)
    key = supply_key(setup.vdd)
    timings = periphery(setup, column, enr, supplies)
    paths = read_currents(setup, supplies, SWEEP_GRID, "readpath_sweep")
    corner_path = read_currents(setup, [setup.vdd], FINE_GRID, "readpath")[key]
    blocks = characterise(setup, column, timings[key], corner_path)
    model = access(blocks)
    transistors = transistor_access(setup, "access", setup.vdd)

    (setup.folder / "margins").mkdir(exist_ok=True)
    figures = statistics.run(setup.folder / "margins", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             setup.temp, setup.vdd, read_terms(blocks, corner_path, timings, paths))
    if figures["vmin_is_bound"]:
        print(f"model: Vmin is at or below {figures['vmin_v']:.2f} V, the bottom of the sweep", file=sys.stderr)

    margin = read_margins(blocks, model)
    held = held_margins(corner_path)
    lines = [
        ("model_access_ns", ns(worst(model))),
        ("model_access_rise_ns", ns(model["rise"]["total"])),
        ("model_access_fall_ns", ns(model["fall"]["total"])),
        ("transistor_access_ns", ns(max(transistors.values()))),
        ("access_error_pct", f"{error_pct(model, transistors):.2f}" if math.isfinite(worst(model)) else "inf"),
        ("clock_to_enr_ns", ns(blocks.clock_to_enr)),
        ("enr_window_ns", ns(blocks.window)),
        ("enr_to_wordline_ns", ns(wordline_delay(blocks))),
        ("enr_to_rbl_rise_ns", ns(model["rise"]["swing"])),
        ("enr_to_rbl_fall_ns", ns(model["fall"]["swing"])),
        ("read_window_margin_log", f"{min(margin.values()):.4g}"),
        ("held_rbl_margin_log", f"{min(held.values()):.4g}"),
        ("receiver_threshold_v", f"{blocks.threshold:.4f}"),
        ("rbl_wire_ff", f"{column.rbl / FF:.3f}"),
        ("enr_wire_ff", f"{enr / FF:.3f}"),
        ("rbl_total_ff", f"{float(np.interp(blocks.threshold, blocks.voltage, blocks.capacitance)) / FF:.3f}"),
        ("periphery_supplies", str(sum(timing.simulated for timing in timings.values()))),
    ]
    lines += [(name, f"{value:.6g}") for name, value in figures.items()]
    for name, value in lines:
        print(f"{name} = {value}")


def sweep():
    setup = setup_from_environment()
    column, enr = wires(setup)
    SWEEP_DIR.mkdir(parents=True, exist_ok=True)
    supplies = sorted(set(SWEEP_VDD) | {setup.vdd})
    timings = periphery(setup, column, enr, supplies)
    paths = read_currents(setup, supplies, FINE_GRID, "readpath")
    characterised = {vdd: characterise(setup, column, timings[supply_key(vdd)], paths[supply_key(vdd)])
                     for vdd in supplies}

    with open(SWEEP_DIR / "access_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "rbl_load", "access_ns", "rise_ns", "fall_ns"])
        for vdd, blocks in characterised.items():
            for load in SWEEP_LOAD:
                model = access(blocks, load)
                writer.writerow([f"{vdd:.3f}", f"{load:.2f}", ns(worst(model)), ns(model["rise"]["total"]),
                                 ns(model["fall"]["total"])])

    with open(SWEEP_DIR / "access_checks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "vdd_v", "rbl_load", "model_ns", "transistor_ns", "error_pct"])
        for name, vdd, load in CHECK_POINTS:
            model = access(characterised[vdd], load)
            transistors = transistor_access(setup, f"access_{name}", vdd, (load - 1) * column.rbl)
            writer.writerow([name, f"{vdd:.3f}", f"{load:.2f}", ns(worst(model)), ns(max(transistors.values())),
                             f"{error_pct(model, transistors):.2f}"])
            print(f"{name}_model_ns = {ns(worst(model))}")
            print(f"{name}_transistor_ns = {ns(max(transistors.values()))}")
            print(f"{name}_error_pct = {error_pct(model, transistors):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.model")
    parser.add_argument("command", choices=["bench", "sweep"])
    command = parser.parse_args(argv).command
    try:
        bench() if command == "bench" else sweep()
    except (DataError, waves.ScoreError, statistics.StatisticsError, margins.MarginError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
