"""SPICE numbers and ngspice wrdata tables, shared by the access and margin models."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}


class DataError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?[a-z]*", text.lower())
    if not match:
        raise DataError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing: the deck wrote no table")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise DataError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in needed if name.lower() not in names]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a row is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a row has the wrong number of values, or one is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


BENCH_ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")


def serve_bench(name, compute, errors):
    """Run a command bench's computation on signoff's environment and print its figures."""
    missing = [key for key in BENCH_ENVIRONMENT if not os.environ.get(key)]
    if missing:
        print(f"{name}: {', '.join(missing)} not set", file=sys.stderr)
        return 2

    started = time.monotonic()
    try:
        figures = compute(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
                          float(os.environ["SIGNOFF_VDD"]))
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"{name}_seconds = {time.monotonic() - started:.3g}")
    return 0
