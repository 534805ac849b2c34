import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numba import njit

from outread import patterns, waves

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
ACCESS_DECK = ROOT / "benches" / "access.sp"
SWEEP_DIR = ROOT / "build" / "model"

NS = 1e-9
FF = 1e-15
ROWS = 16
FAR_ROW = ROWS - 1

SWING_STEP = 0.5e-12

SWEEP_VDD = (0.9, 1.0, 1.08, 1.2, 1.32)
SWEEP_LOAD = (1.0, 1.5, 2.0, 3.0, 4.0)
CHECK_POINTS = (("fitted", 1.2, 1.0), ("double_load", 1.2, 2.0), ("low_supply", 1.0, 1.0))

EDGES = ("rise", "fall")


class ModelError(Exception):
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

    def run(self, deck, name, vdd=None, params=None, netlist=None):
        vdd = self.vdd if vdd is None else vdd
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "header.spice").write_text(header_at(self.header, vdd))

        lines = Path(deck).read_text().splitlines(keepends=True)
        body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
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


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the deck wrote no table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in needed if name.lower() not in names]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: a row has the wrong number of values, or one is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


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

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def net_capacitance(subckt_text, net):
    """Sum of the capacitors that touch a net, coupling counted to ground."""
    total, found = 0.0, 0
    for line in subckt_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net.lower() in (fields[1].lower(), fields[2].lower()):
            total += spice_number(fields[3])
            found += 1
    if not found:
        raise ModelError(f"the extracted column has no capacitor on {net}")
    return total


@dataclass
class Column:
    rbl: float
    rwl: float
    rwlb: float


def column_wires(netlist):
    text = subcircuit(Path(netlist).read_text(errors="replace"), "outread_column")
    if not re.search(r"^C", text, re.MULTILINE | re.IGNORECASE):
        raise ModelError("the column in the netlist carries no capacitor, so it is not the extracted one")
    return Column(net_capacitance(text, "rbl"),
                  net_capacitance(text, f"RWL{FAR_ROW}"),
                  net_capacitance(text, f"RWLB{FAR_ROW}"))


# blocks

@dataclass
class Blocks:
    vdd: float
    clock_to_enr: float
    wordline_time: np.ndarray
    wordline_drive: np.ndarray
    voltage: np.ndarray
    wordline: np.ndarray
    cell_current: dict
    holder_current: np.ndarray
    capacitance: np.ndarray
    wire_capacitance: float
    threshold: float
    drive: np.ndarray
    receiver_delay: dict
    latch_delay: dict


def periphery(setup, column, vdd):
    """Clock to ENR, and the far row's pass-gate drive against time from ENR."""
    folder = setup.run(DECKS / "periphery.sp", f"periphery_{vdd:.3f}", vdd,
                       {"c_rwl": f"{ROWS * column.rwl:.6e}", "c_rwlb": f"{ROWS * column.rwlb:.6e}"})
    table = read_table(folder / "periphery.waves", ["time", "v(clk)", "v(enr)", "v(rwl15)", "v(rwlb15)"])
    time, half = table["time"], vdd / 2
    clock = crossing(time, table["v(clk)"], half, True, 1 * NS)
    enr = crossing(time, table["v(enr)"], half, True, clock)
    after = time >= enr
    # the pass gate is driven by the later of its two wordlines
    drive = np.clip(np.minimum(table["v(rwl15)"], vdd - table["v(rwlb15)"]), 0.0, vdd)
    if drive[-1] < 0.95 * vdd:
        raise ModelError(f"{folder}: the far row's wordlines do not reach their rails")
    return enr - clock, time[after] - enr, drive[after]


def read_currents(setup, vdd):
    """Cell currents into RBL against RBL and the wordline, and the released holder's."""
    folder = setup.run(DECKS / "readpath.sp", f"readpath_{vdd:.3f}", vdd)
    table = read_table(folder / "readpath.waves", ["i(vrbl)", "i(vsense_zero)", "i(vsense_rx)", "v(rwl)"])
    sweep = table[next(iter(table))]
    points = int(np.argmax(np.diff(sweep) < 0)) + 1
    if points < 10 or sweep.size % points:
        raise ModelError(f"{folder / 'readpath.waves'}: the nested sweep does not repeat evenly")
    shape = (sweep.size // points, points)
    voltage, wordline = sweep[:points], table["v(rwl)"].reshape(shape)[:, 0]
    if abs(voltage[0]) > 1e-6 or abs(voltage[-1] - vdd) > 1e-3 or abs(wordline[-1] - vdd) > 1e-3:
        raise ModelError(f"{folder / 'readpath.waves'}: the sweeps do not run from 0 to {vdd} V")
    # ngspice counts a source's current from its positive node through the source
    cell = {"rise": table["i(vrbl)"].reshape(shape), "fall": -table["i(vsense_zero)"].reshape(shape)}
    holder = -table["i(vsense_rx)"].reshape(shape)[-1]
    if cell["rise"][-1, 0] <= 0 or cell["fall"][-1, -1] >= 0:
        raise ModelError(f"{folder}: the selected cells do not drive RBL towards their data")
    return voltage, wordline, cell, holder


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
    capacitance = -current[sweeping] / slope
    if capacitance.size < 10 or np.any(capacitance <= 0):
        raise ModelError(f"{folder}: RBL's charge does not grow with its voltage")
    return np.interp(voltage, rbl[sweeping], capacitance), threshold


def receiver(setup, vdd, threshold):
    """Receiver and output latch delays against a constant current into the drawn RBL."""
    folder = drawn_folder(setup, f"receiver_{vdd:.3f}")
    setup.run(DECKS / "receiver.sp", folder.name, vdd)
    delays = {edge: {} for edge in EDGES}
    latches = {edge: {} for edge in EDGES}
    for path in sorted(folder.glob("receiver_*_*.waves")):
        edge, drive = path.stem.split("_")[1:]
        if edge not in EDGES:
            raise ModelError(f"{path}: not a file of a rising or falling RBL")
        rising = edge == "rise"
        table = read_table(path, ["time", "v(rbl)", "v(rxo)", "v(q)"])
        time = table["time"]
        at_threshold = crossing(time, table["v(rbl)"], threshold, rising, 0.4 * NS)
        output = crossing(time, table["v(rxo)"], vdd / 2, not rising, 0.4 * NS)
        q = crossing(time, table["v(q)"], vdd / 2, rising, 0.4 * NS)
        delays[edge][float(drive) * 1e-6] = output - at_threshold
        latches[edge][float(drive) * 1e-6] = q - output
    drives = sorted(delays["rise"])
    if len(drives) < 4 or sorted(delays["fall"]) != drives:
        raise ModelError(f"{folder}: the receiver was not characterised at four or more currents each way")
    return np.array(drives), {edge: np.array([delays[edge][drive] for drive in drives]) for edge in EDGES}, \
        {edge: np.array([latches[edge][drive] for drive in drives]) for edge in EDGES}


def characterise(setup, column, vdd):
    clock_to_enr, wordline_time, wordline_drive = periphery(setup, column, vdd)
    voltage, wordline, cell, holder = read_currents(setup, vdd)
    capacitance, threshold = rbl_capacitance(setup, vdd, voltage)
    drive, receiver_delay, latch_delay = receiver(setup, vdd, threshold)
    return Blocks(vdd, clock_to_enr, wordline_time, wordline_drive, voltage, wordline, cell, holder,
                  capacitance, column.rbl, threshold, drive, receiver_delay, latch_delay)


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
        swing = swing_time(blocks.voltage, blocks.wordline, current, blocks.holder_current, capacitance,
                           blocks.wordline_time, blocks.wordline_drive, start, blocks.threshold, SWING_STEP)
        parts = {"clock": blocks.clock_to_enr, "swing": swing}
        if math.isfinite(swing):
            net = abs(table_current(current, blocks.voltage, blocks.wordline, blocks.threshold, blocks.vdd)
                      + float(np.interp(blocks.threshold, blocks.voltage, blocks.holder_current)))
            parts["drive_ua"] = net * 1e6
            parts["receiver"] = interpolate_log(net, blocks.drive, blocks.receiver_delay[edge])
            parts["latch"] = interpolate_log(net, blocks.drive, blocks.latch_delay[edge])
        else:
            parts["receiver"] = parts["latch"] = math.inf
        parts["total"] = parts["clock"] + parts["swing"] + parts["receiver"] + parts["latch"]
        result[edge] = parts
    return result


# transistors

def transistor_access(setup, name, vdd, extra_rbl=0.0):
    """The access bench on the slice with the extracted column, run here at this corner."""
    netlist = None
    if extra_rbl:
        text = Path(setup.netlist).read_text(errors="replace")
        column = subcircuit(text, "outread_column")
        loaded = column.replace(column.splitlines()[-1],
                                f"xcextra_rbl rbl VSS cparasitic c={extra_rbl:.6e}\n" + column.splitlines()[-1])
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


def bench():
    setup = setup_from_environment()
    column = column_wires(setup.netlist)
    blocks = characterise(setup, column, setup.vdd)
    model = access(blocks)
    transistors = transistor_access(setup, "access", setup.vdd)

    from outread import statistics
    (setup.folder / "margins").mkdir(exist_ok=True)
    margins = statistics.run(setup.folder / "margins", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             setup.temp, setup.vdd)

    worst = max(model[edge]["total"] for edge in EDGES)
    lines = [
        ("model_access_ns", ns(worst)),
        ("model_access_rise_ns", ns(model["rise"]["total"])),
        ("model_access_fall_ns", ns(model["fall"]["total"])),
        ("transistor_access_ns", ns(max(transistors.values()))),
        ("access_error_pct", f"{error_pct(model, transistors):.2f}" if math.isfinite(worst) else "inf"),
        ("clock_to_enr_ns", ns(blocks.clock_to_enr)),
        ("enr_to_wordline_ns", ns(crossing(blocks.wordline_time, blocks.wordline_drive, blocks.vdd / 2, True))),
        ("enr_to_rbl_rise_ns", ns(model["rise"]["swing"])),
        ("enr_to_rbl_fall_ns", ns(model["fall"]["swing"])),
        ("receiver_threshold_v", f"{blocks.threshold:.4f}"),
        ("rbl_wire_ff", f"{column.rbl / FF:.3f}"),
        ("rbl_total_ff", f"{float(np.interp(blocks.threshold, blocks.voltage, blocks.capacitance)) / FF:.3f}"),
    ]
    lines += [(name, value) for name, value in margins.items()]
    for name, value in lines:
        print(f"{name} = {value}")


def sweep():
    setup = setup_from_environment()
    column = column_wires(setup.netlist)
    SWEEP_DIR.mkdir(parents=True, exist_ok=True)
    characterised = {vdd: characterise(setup, column, vdd) for vdd in sorted(set(SWEEP_VDD) | {setup.vdd})}

    with open(SWEEP_DIR / "access_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "rbl_load", "access_ns", "rise_ns", "fall_ns"])
        for vdd, blocks in characterised.items():
            for load in SWEEP_LOAD:
                model = access(blocks, load)
                writer.writerow([f"{vdd:.3f}", f"{load:.2f}", ns(max(model[edge]["total"] for edge in EDGES)),
                                 ns(model["rise"]["total"]), ns(model["fall"]["total"])])

    with open(SWEEP_DIR / "access_checks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "vdd_v", "rbl_load", "model_ns", "transistor_ns", "error_pct"])
        for name, vdd, load in CHECK_POINTS:
            model = access(characterised[vdd], load)
            transistors = transistor_access(setup, f"access_{name}", vdd, (load - 1) * column.rbl)
            worst = max(model[edge]["total"] for edge in EDGES)
            writer.writerow([name, f"{vdd:.3f}", f"{load:.2f}", ns(worst), ns(max(transistors.values())),
                             f"{error_pct(model, transistors):.2f}"])
            print(f"{name}_model_ns = {ns(worst)}")
            print(f"{name}_transistor_ns = {ns(max(transistors.values()))}")
            print(f"{name}_error_pct = {error_pct(model, transistors):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.model")
    parser.add_argument("command", choices=["bench", "sweep"])
    command = parser.parse_args(argv).command
    from outread import margins, statistics
    try:
        bench() if command == "bench" else sweep()
    except (ModelError, waves.ScoreError, statistics.StatisticsError, margins.MarginError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
