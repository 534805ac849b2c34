import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "digisub": (60, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"

TIE_REACH = 20.0
CIRCLE_CORNERS = 256


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    exclude: str = None

    @property
    def key(self):
        return self.name.lower().replace(".", "_")


SPACE_RULES = (
    SpaceRule("M1.e", "metal1", width=0.3, run=1.0, space=0.22),
    SpaceRule("M1.f", "metal1", width=10.0, run=10.0, space=0.6),
    *(rule for number in range(2, 6) for rule in (
        SpaceRule(f"M{number}.e", f"metal{number}", width=0.39, run=1.0, space=0.24),
        SpaceRule(f"M{number}.f", f"metal{number}", width=10.0, run=10.0, space=0.6))),
    SpaceRule("TM2.bR", "topmetal2", width=5.0, run=50.0, space=5.0, exclude="ind"),
)


@dataclass(frozen=True)
class Violation:
    box: db.DBox
    space: float = None


@dataclass(frozen=True)
class Check:
    key: str
    figures: tuple
    violations: tuple

    @property
    def least_space(self):
        spaces = [violation.space for violation in self.violations if violation.space is not None]
        return min(spaces) if spaces else None


class Layers:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def __getitem__(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, dbu):
        return dbu * self.layout.dbu

    def box(self, polygon):
        return polygon.bbox().to_dtype(self.layout.dbu)


def read_quietly(layout, path):
    # the reader prints its warnings on stdout, so they are moved to stderr for the report
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if not header:
        raise LayoutError(f"{path} is empty")
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        read_quietly(layout, path)
    except RuntimeError as error:
        message = str(error).split(", in file:")[0]
        raise LayoutError(f"{path} cannot be read: {message}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}): name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


# latch-up

def pwell(layers):
    digisub = layers["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, layers.dbu(0.001)))
    chip = db.Region(layers.cell.bbox())
    return chip - layers["pwell_block"] - layers["nwell"] - digisub_gap


def circle(radius):
    # the corners are rounded toward the centre, so the polygon lies inside the reach and can
    # only tighten the rule, by about 2 nm at 20 um
    angles = (2 * math.pi * corner / CIRCLE_CORNERS for corner in range(CIRCLE_CORNERS))
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle)))
                       for angle in angles])


def beyond_reach(area, ties, reach):
    # diamond sizing stays inside the circle, so only what it leaves needs the exact sum
    outside = area - ties.sized(reach - 1, 0)
    if outside.is_empty():
        return outside
    nearby = ties.interacting(outside.sized(reach))
    return outside - nearby.minkowski_sum(circle(reach))


def latch_up(layers):
    well = pwell(layers)
    activ = layers["activ"]
    psd = layers["psd"]
    n_active = (activ - (psd | layers["nsd_block"])) & well
    ties = (activ & psd & well).overlapping(layers["cont"])

    far = beyond_reach(n_active, ties, layers.dbu(TIE_REACH)).merged()
    return Check(
        key="lu_b",
        figures=(("nplus_areas", n_active.merged().count()), ("substrate_ties", ties.count())),
        violations=tuple(Violation(layers.box(part)) for part in far.each()))


# wide metal

def sites(layers, pairs):
    """One violation per group of touching markers, with the least space in the group."""
    markers = [(pair.polygon(1), pair) for pair in pairs.each()]
    violations = []
    for site in db.Region([polygon for polygon, _ in markers]).merged().each():
        group = [pair for polygon, pair in markers if site.touches(polygon)]
        box = db.Box()
        for pair in group:
            box += pair.bbox()
        space = min(pair.distance() for pair in group)
        violations.append(Violation(box.to_dtype(layers.layout.dbu), layers.microns(space)))
    return tuple(sorted(violations, key=lambda violation: (violation.box.left,
                                                           violation.box.bottom)))


def wide_space(layers, rule):
    metal = layers[rule.layer]
    source = metal - layers[rule.exclude] if rule.exclude else metal
    half = layers.dbu(rule.width / 2)
    wide = source.sized(-half).sized(half)

    space = layers.dbu(rule.space)
    run = layers.dbu(rule.run) + 1
    euclidian = db.Metrics.Euclidian
    pairs = metal.separation_check(wide, space, False, euclidian, None, run, None)
    # the partner's own edge shields a gap between two wide lines from the check above,
    # so the wide lines are also checked among themselves
    pairs += wide.space_check(space, False, euclidian, None, run, None)

    return Check(key=rule.key, figures=(("wide_areas", wide.merged().count()),),
                 violations=sites(layers, pairs))


def measure(path, cell_name=None):
    layers = Layers(*read_layout(path, cell_name))
    return [latch_up(layers)] + [wide_space(layers, rule) for rule in SPACE_RULES]


def report(check):
    lines = [f"{check.key}_{name} = {value}" for name, value in check.figures]
    lines.append(f"{check.key}_violations = {len(check.violations)}")
    if check.least_space is not None:
        lines.append(f"{check.key}_least_space_um = {check.least_space:.3f}")
    for violation in check.violations:
        box = violation.box
        line = (f"{check.key}_violation = ({box.left:.3f}, {box.bottom:.3f}) "
                f"to ({box.right:.3f}, {box.top:.3f}) um")
        if violation.space is not None:
            line += f", space {violation.space:.3f} um"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m outread.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        checks = measure(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for check in checks:
        print("\n".join(report(check)))
    return 1 if any(check.violations for check in checks) else 0


if __name__ == "__main__":
    sys.exit(main())
