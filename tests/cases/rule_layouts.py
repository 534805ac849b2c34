"""Layouts with known distances for outread.rules, drawn as GDS into a folder."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

TOP = "rule_case"
DBU = 0.001

# the kit's layer numbers, written out again here so that a wrong number in the product shows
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
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

GRID = 0.005


@dataclass(frozen=True)
class Case:
    name: str
    shapes: tuple
    violations: dict = field(default_factory=dict)
    space: float = None


def draw(case, directory, top=TOP):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for layer, box in case.shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = Path(directory) / f"{case.name}.gds"
    layout.write(str(path))
    return path


def on_grid(value):
    return round(value / GRID) * GRID


# latch-up

TIE_SIZE = 2.0


def tie(contact=True, well=False):
    """A p-tap at the origin, its P+ area TIE_SIZE square."""
    shapes = [("activ", (0, 0, TIE_SIZE, TIE_SIZE)), ("psd", (-0.2, -0.2, 2.2, 2.2))]
    if contact:
        shapes.append(("cont", (0.92, 0.92, 1.08, 1.08)))
    if well:
        shapes.append(("nwell", (-1.0, -1.0, 3.0, 3.0)))
    return shapes


def across(distance, length=3.0):
    """N+ strip to the right of the tie, its far end distance from the tie."""
    right = TIE_SIZE + distance
    return [("activ", (right - length, 0.5, right, 1.5))]


def at_angle(distance, degrees, size=0.5):
    """N+ square above right of the tie, its far corner distance from the tie corner."""
    x = TIE_SIZE + on_grid(distance * math.cos(math.radians(degrees)))
    y = TIE_SIZE + on_grid(distance * math.sin(math.radians(degrees)))
    return [("activ", (x - size, y - size, x, y))]


def latch_up_cases():
    far = [("activ", (40.0, 0.5, 43.0, 1.5))]
    return [
        Case("lu_b_19_across", (*tie(), *across(19.0))),
        Case("lu_b_21_across", (*tie(), *across(21.0)), {"lu_b": 1}),
        Case("lu_b_21_whole_area", (*tie(), *across(21.0, length=0.5)), {"lu_b": 1}),
        Case("lu_b_19_diagonal", (*tie(), *at_angle(19.0, 45))),
        Case("lu_b_21_diagonal", (*tie(), *at_angle(21.0, 45)), {"lu_b": 1}),
        Case("lu_b_19_shallow", (*tie(), *at_angle(19.0, 22.5))),
        Case("lu_b_21_shallow", (*tie(), *at_angle(21.0, 22.5)), {"lu_b": 1}),
        Case("lu_b_tie_without_contact", (*tie(contact=False), *across(6.0)), {"lu_b": 1}),
        Case("lu_b_tie_in_nwell", (*tie(well=True), *across(6.0)), {"lu_b": 1}),
        Case("lu_b_nplus_in_nwell", (*tie(), *far, ("nwell", (39.0, -0.5, 44.0, 2.5)))),
        Case("lu_b_pplus_far", (*tie(), *far, ("psd", (39.8, 0.3, 43.2, 1.7)))),
        Case("lu_b_nsd_block_far", (*tie(), *far, ("nsd_block", (39.8, 0.3, 43.2, 1.7)))),
        Case("lu_b_pwell_block_far", (*tie(), *far, ("pwell_block", (39.0, -0.5, 44.0, 2.5)))),
        Case("lu_b_no_tie", tuple(across(6.0)), {"lu_b": 1}),
    ]


# wide metal

# width, run and space are the rule's, wide, partner and long the drawn lines, and close is a
# space under the limit, drawn where the rule must not apply
@dataclass(frozen=True)
class Family:
    key: str
    layer: str
    width: float
    run: float
    space: float
    wide: float
    partner: float
    long: float
    close: float


def pair(layer, width, space, run, partner):
    return ((layer, (0.0, 0.0, width, run)),
            (layer, (width + space, 0.0, width + space + partner, run)))


def notch(layer, width, space, run):
    """Two wide arms joined at the bottom, space apart."""
    return ((layer, (0.0, 0.0, width, run)),
            (layer, (width + space, 0.0, 2 * width + space, run)),
            (layer, (0.0, -width, 2 * width + space, 0.0)))


def wide_space_cases(family):
    key, layer, below, above = family.key, family.layer, family.space - GRID, family.space + GRID
    line = dict(run=family.long, partner=family.partner)
    cases = [
        Case(f"{key}_below", pair(layer, family.wide, below, **line), {key: 1}, space=below),
        Case(f"{key}_at", pair(layer, family.wide, family.space, **line)),
        Case(f"{key}_above", pair(layer, family.wide, above, **line)),
        Case(f"{key}_narrow", pair(layer, family.width, family.close, **line)),
        Case(f"{key}_short", pair(layer, family.wide, family.close, family.run, family.partner)),
        Case(f"{key}_both_wide", pair(layer, family.wide, below, family.long, family.wide),
             {key: 1}, space=below),
    ]
    if key == "m1_e":
        cases.append(Case(f"{key}_notch", notch(layer, family.wide, below, family.long),
                          {key: 1}, space=below))
    if key == "tm2_br":
        inductor = ("ind", (-1.0, -1.0, family.wide + 1.0, family.long + 1.0))
        cases.append(Case(f"{key}_inductor",
                          (*pair(layer, family.wide, family.close, **line), inductor)))
    return cases


FAMILIES = (
    Family("m1_e", "metal1", width=0.3, run=1.0, space=0.22,
           wide=0.4, partner=0.2, long=1.5, close=0.2),
    Family("m1_f", "metal1", width=10.0, run=10.0, space=0.6,
           wide=10.5, partner=1.0, long=12.0, close=0.4),
    *(family for number in range(2, 6) for family in (
        Family(f"m{number}_e", f"metal{number}", width=0.39, run=1.0, space=0.24,
               wide=0.5, partner=0.2, long=1.5, close=0.225),
        Family(f"m{number}_f", f"metal{number}", width=10.0, run=10.0, space=0.6,
               wide=10.5, partner=1.0, long=12.0, close=0.4))),
    Family("tm2_br", "topmetal2", width=5.0, run=50.0, space=5.0,
           wide=5.5, partner=2.0, long=60.0, close=4.0),
)

CASES = latch_up_cases() + [case for family in FAMILIES for case in wide_space_cases(family)]
