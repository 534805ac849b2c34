"""Static margins of the cell from DC sweeps.

The N-curve figures and the bitline-voltage write margin are those of "Novel Non Precharging
Single Bitline 8T Static Random Access Memory", sections 5.2 and 5.3.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ngspice resolves node voltages to vntol (1 uV), so smaller gaps between curves carry no sign
VOLTAGE_RESOLUTION = 1e-6


class MarginError(ValueError):
    pass


class SweepError(MarginError):
    pass


class CrossingError(MarginError):
    pass


class DataFileError(MarginError):
    pass


@dataclass(frozen=True)
class NCurve:
    svnm: float
    sinm: float
    wtv: float
    wti: float


@dataclass(frozen=True)
class WriteMargin:
    write0: float
    write1: float

    @property
    def worst(self):
        return min(self.write0, self.write1)


@dataclass(frozen=True)
class HoldSnm:
    q0: float
    q1: float

    @property
    def worst(self):
        return min(self.q0, self.q1)


def _sweep(names, *arrays):
    try:
        curves = [np.asarray(array, dtype=float) for array in arrays]
    except (TypeError, ValueError) as error:
        raise SweepError(f"a sweep is not an array of numbers ({error})") from None
    for name, curve in zip(names, curves):
        if curve.ndim != 1:
            raise SweepError(f"{name} is not a one-dimensional sweep")
        if curve.size < 3:
            raise SweepError(f"{name} holds {curve.size} points, too few for a sweep")
        if not np.all(np.isfinite(curve)):
            raise SweepError(f"{name} holds NaN or infinite values")
    if len({curve.size for curve in curves}) != 1:
        sizes = ", ".join(f"{name} {curve.size}" for name, curve in zip(names, curves))
        raise SweepError(f"sweeps of unequal length: {sizes}")
    return curves


def _strictly_rising(name, values):
    if not np.all(np.diff(values) > 0):
        raise SweepError(f"{name} does not rise strictly along the sweep")


def zero_crossings(x, y):
    """Where y changes sign along a rising x, by linear interpolation.

    A run of exact zeros between opposite signs counts once, at its middle, and so does a
    run at either end of the sweep.
    """
    sign = np.sign(y)
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return np.array([])

    crossings = []
    if nonzero[0] > 0:
        crossings.append(0.5 * (x[0] + x[nonzero[0] - 1]))
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if sign[left] == sign[right]:
            continue
        if right == left + 1:
            crossings.append(x[left] - y[left] * (x[right] - x[left]) / (y[right] - y[left]))
        else:
            crossings.append(0.5 * (x[left + 1] + x[right - 1]))
    if nonzero[-1] < y.size - 1:
        crossings.append(0.5 * (x[nonzero[-1] + 1] + x[-1]))
    return np.array(crossings)


def n_curve(voltage, current):
    """SVNM, SINM, WTV and WTI of an N-curve, in volts and amperes.

    voltage is forced on a storage node and rises; current is what the source drives into
    that node. The current crosses zero at A (stable), B (metastable) and C (stable). WTI is
    returned as the negative peak that it is, where the thesis tables list its magnitude.
    """
    voltage, current = _sweep(("voltage", "current"), voltage, current)
    _strictly_rising("voltage", voltage)

    crossings = zero_crossings(voltage, current)
    if crossings.size != 3:
        extra = ": the node has more than two stable points" if crossings.size > 3 else ""
        raise CrossingError(
            f"the N-curve crosses zero {crossings.size} times, not three (A, B, C){extra}")
    a, b, c = crossings

    between_ab = current[(voltage > a) & (voltage < b)]
    between_bc = current[(voltage > b) & (voltage < c)]
    if between_ab.size == 0 or between_bc.size == 0:
        raise SweepError("no sweep point lies between two of the crossings")

    sinm = between_ab.max()
    wti = between_bc.min()
    if sinm <= 0 or wti >= 0:
        raise CrossingError(
            "the current is negative between A and B and positive between B and C: "
            "it is the current out of the node, not into it")

    return NCurve(svnm=b - a, sinm=sinm, wtv=c - b, wti=wti)


def write_margin(bitline, node, opposite):
    """Bitline voltage at which the cell flips, as the bitline falls from VDD.

    node is the storage node on the swept bitline and holds 1 when the sweep starts;
    opposite is the other storage node. The flip is where the two nodes cross.
    """
    bitline, node, opposite = _sweep(("bitline", "node", "opposite"), bitline, node, opposite)
    _strictly_rising("bitline, reversed", bitline[::-1])

    gap = node - opposite
    if gap[0] <= 0:
        raise SweepError("the node on the swept bitline does not hold 1 when the sweep starts")

    # crossings are searched on the rising bitline, so the first flip in sweep order is last
    crossings = zero_crossings(bitline[::-1], gap[::-1])
    if crossings.size == 0:
        raise CrossingError(
            f"the cell never flips, down to a bitline at {bitline[-1]:.4g} V")
    if crossings.size > 1:
        raise CrossingError(
            f"the nodes cross {crossings.size} times: the sweep lost its state")
    return crossings[0]


def write_margins(write0, write1):
    """Write-0 and write-1 margins from two (bitline, node, opposite) sweeps."""
    return WriteMargin(write0=write_margin(*write0), write1=write_margin(*write1))


def hold_snm(q_forced, qb_response, qb_forced, q_response):
    """Side of the largest square in each lobe of the butterfly, in volts.

    The first curve forces Q and reads QB, the second forces QB and reads Q. The corners of
    a square between two falling curves lie on one line QB = Q + offset, so the side is the
    distance in Q between the curves along that line. It is positive in the lobe of the
    state Q=0 and negative in the lobe of Q=1.
    """
    q_forced, qb_response, qb_forced, q_response = _sweep(
        ("q_forced", "qb_response", "qb_forced", "q_response"),
        q_forced, qb_response, qb_forced, q_response)

    for forced, response, forced_name, name in (
            (q_forced, qb_response, "q_forced", "qb_response"),
            (qb_forced, q_response, "qb_forced", "q_response")):
        _strictly_rising(forced_name, forced)
        if np.any(np.diff(response) > VOLTAGE_RESOLUTION):
            raise SweepError(f"{name} rises somewhere along its sweep: not an inverter")
        if response[0] - response[-1] < 0.5 * (forced[-1] - forced[0]):
            raise SweepError(f"{name} swings less than half its input: not an inverter")

    first_offset = qb_response - q_forced
    second_offset = qb_forced - q_response

    low = max(first_offset.min(), second_offset.min())
    high = min(first_offset.max(), second_offset.max())
    offsets = np.union1d(first_offset, second_offset)
    offsets = offsets[(offsets >= low) & (offsets <= high)]

    first_q = np.interp(offsets, first_offset[::-1], q_forced[::-1])
    second_q = np.interp(offsets, second_offset, q_response)
    side = first_q - second_q

    # Along a rising offset the side is negative in the Q=1 lobe and positive in the Q=0 lobe.
    # Where a curve stops short of a rail, a sliver of the other sign lies beyond the stable
    # point at either end, so exactly one change from negative to positive is expected.
    resolved = np.flatnonzero(np.abs(side) > VOLTAGE_RESOLUTION)
    sign = np.sign(side[resolved])
    changes = np.flatnonzero(np.diff(sign))
    rising = [change for change in changes if sign[change] < 0]
    if not rising:
        raise CrossingError("the curves do not enclose two lobes: the cell is not bistable")
    if len(rising) > 1:
        raise CrossingError(
            f"the curves cross {changes.size} times between the ends of the sweep: "
            "the cell has more than two stable states")

    middle = rising[0]
    before = changes[changes < middle]
    after = changes[changes > middle]
    q1_start = resolved[before[-1] + 1] if before.size else 0
    q0_stop = resolved[after[0]] + 1 if after.size else side.size
    q1_lobe = side[q1_start:resolved[middle] + 1]
    q0_lobe = side[resolved[middle + 1]:q0_stop]
    return HoldSnm(q0=q0_lobe.max(), q1=-q1_lobe.min())


def read_columns(path, names):
    """Named columns of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataFileError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataFileError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    for name in names:
        if name not in header:
            raise DataFileError(f"{path} has no column {name} (header: {' '.join(header)})")
    if len(lines) < 2:
        raise DataFileError(f"{path} holds a header and no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataFileError(
                f"{path}, line {number}: {len(fields)} fields under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataFileError(f"{path}, line {number}: not a number") from None

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def _from_zero(table, scale, name):
    """Rows of a set-up-and-measure sweep from the point where the ramp passes zero."""
    ramp = table[scale]
    start = int(np.argmin(np.abs(ramp)))
    if abs(ramp[start]) > 0.5 * np.median(np.abs(np.diff(ramp))):
        raise DataFileError(f"the ramp in {name} never passes zero")
    return {column: values[start:] for column, values in table.items()}


def bwm_figures(directory):
    columns = ("v-sweep", "v(wbl)", "v(wblb)", "v(xcell.q)", "v(xcell.qb)")
    tables = {}
    for name in ("bwm_write0.txt", "bwm_write1.txt"):
        tables[name] = _from_zero(read_columns(directory / name, columns), "v-sweep", name)
    write0, write1 = tables["bwm_write0.txt"], tables["bwm_write1.txt"]
    margin = write_margins(
        (write0["v(wbl)"], write0["v(xcell.q)"], write0["v(xcell.qb)"]),
        (write1["v(wblb)"], write1["v(xcell.qb)"], write1["v(xcell.q)"]))
    return [("bwm_mv", 1e3 * margin.worst),
            ("bwm0_mv", 1e3 * margin.write0),
            ("bwm1_mv", 1e3 * margin.write1)]


def hsnm_figures(directory):
    columns = ("v(xcell.q)", "v(xcell.qb)")
    first = read_columns(directory / "hsnm_q.txt", columns)
    second = read_columns(directory / "hsnm_qb.txt", columns)
    snm = hold_snm(first["v(xcell.q)"], first["v(xcell.qb)"],
                   second["v(xcell.qb)"], second["v(xcell.q)"])
    return [("hsnm_mv", 1e3 * snm.worst),
            ("hsnm_q0_mv", 1e3 * snm.q0),
            ("hsnm_q1_mv", 1e3 * snm.q1)]


def ncurve_figures(directory):
    table = read_columns(directory / "ncurve.txt", ("v(xcell.qb)", "qb_current"))
    curve = n_curve(table["v(xcell.qb)"], table["qb_current"])
    return [("svnm_mv", 1e3 * curve.svnm),
            ("sinm_ua", 1e6 * curve.sinm),
            ("wtv_mv", 1e3 * curve.wtv),
            ("wti_ua", 1e6 * curve.wti)]


FIGURES = {"bwm": bwm_figures, "hsnm": hsnm_figures, "ncurve": ncurve_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.margins")
    parser.add_argument("bench", choices=sorted(FIGURES))
    bench = parser.parse_args(argv).bench

    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("margins: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = FIGURES[bench](Path(directory))
    except MarginError as error:
        print(f"margins {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
