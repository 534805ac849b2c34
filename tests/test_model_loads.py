import re
from pathlib import Path

import pytest

from outread import model

CASES = Path(__file__).parent / "cases"
FF = 1e-15
COLD = {"cap_cpara": 1.1}


def whole_column(tmp_path):
    """The corner column with the wordlines of rows 0 to 14, which the netlist generator needs."""
    rows = [f"Cr{line}{row} {line}{row} VSS 1f m={{cap_cpara}}" for row in range(15)
            for line in ("WWL", "RWL", "RWLB")]
    text = (CASES / "corner_column.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(".ends outread_column", "\n".join(rows) + "\n.ends outread_column"))
    return path


# cap corner

def test_header_sets_the_factor_through_a_library_section():
    header = (CASES / "corner_header.spice").read_text()
    assert model.cap_factor(header, CASES) == pytest.approx(1.1)
    assert model.cap_factor(header.replace("cap_high", "cap_low"), CASES) == pytest.approx(0.9)


def test_header_sets_the_factor_directly():
    assert model.cap_factor(".temp 27\n.param cap_cpara=1.1\n.param vdd=1.2\n") == pytest.approx(1.1)


@pytest.mark.parametrize("header, message", [
    (".temp 27\n.param vdd=1.2\n", "does not set cap_cpara"),
    (".param cap_cpara=1.1\n.param cap_cpara=0.9\n", "sets cap_cpara to"),
    (".param cap_cpara=mc_cap_cpara\n", "can not evaluate"),
    (".lib corner_caps.lib cap_none\n", "no section cap_none"),
    (".lib absent.lib cap_high\n", "does not exist"),
])
def test_an_unread_factor_fails(header, message):
    with pytest.raises(model.ModelError, match=message):
        model.cap_factor(header, CASES)


def test_column_wires_take_the_factor():
    column = model.column_wires(CASES / "corner_column.spice", COLD)
    assert column.rbl / FF == pytest.approx(1.1 * 12.5)
    assert column.rwl / FF == pytest.approx(1.1 * 2.0)
    assert column.rwlb / FF == pytest.approx(1.1 * 2.0)


def test_the_header_and_the_column_agree_at_the_corner():
    header = (CASES / "corner_header.spice").read_text()
    params = {"cap_cpara": model.cap_factor(header, CASES)}
    assert model.column_wires(CASES / "corner_column.spice", params).rbl / FF == pytest.approx(13.75)


@pytest.mark.parametrize("line, femtofarads", [
    ("C1 a b 2f m={cap_cpara}", 2.2),
    ("C1 a b 2f m='cap_cpara'", 2.2),
    ("C1 a b 2f m=3", 6.0),
    ("C1 a b 2f", 2.0),
    ("x1 a b cparasitic c=2f", 2.2),
])
def test_each_form_of_capacitor(line, femtofarads):
    assert [value / FF for _, _, value in model.capacitors(line, COLD)] == [pytest.approx(femtofarads)]


def test_an_unknown_multiplier_fails():
    with pytest.raises(model.ModelError, match="m=\\{cap_carea\\}"):
        list(model.capacitors("C1 a b 2f m={cap_carea}", COLD))


# ENR across the slice

def test_enr_load_takes_the_drawn_column_and_the_slice(tmp_path):
    found = model.enr_load(whole_column(tmp_path), COLD, tmp_path / "periphery", CASES / "enr_slice.spice")
    # drawn: 0.5 + 1 + 0.25 on ENR and the 1 fF to ENRB again; the slice: 30 + 40
    assert found / FF == pytest.approx(1.1 * (2.75 + 70))


def test_enr_load_refuses_a_cell_that_the_periphery_deck_lacks(tmp_path):
    text = (CASES / "enr_slice.spice").read_text()
    netlist = tmp_path / "slice.spice"
    netlist.write_text(text.replace(".ends", "xextra ENR VDD VSS outread_rx\n.ends"))
    with pytest.raises(model.ModelError, match="outread_rx"):
        model.enr_load(whole_column(tmp_path), COLD, tmp_path / "periphery", netlist)


def test_periphery_loads_are_all_set():
    column = model.Column(13.75 * FF, 2.2 * FF, 2.2 * FF)
    loads = model.periphery_loads(column, 80 * FF)
    assert loads == {"c_rwl": f"{35.2 * FF:.6e}", "c_rwlb": f"{35.2 * FF:.6e}", "c_enr": f"{80 * FF:.6e}",
                     "c_rbl": f"{13.75 * FF:.6e}"}


def test_periphery_deck_types_in_no_load():
    deck = (model.DECKS / "periphery.sp").read_text()
    elements = [line.split() for line in deck.splitlines() if re.match(r"^[cCxX]", line)]
    values = [fields[3] for fields in elements if fields[0][0] in "cC"]
    values += [field for fields in elements for field in fields if field.lower().startswith("c=")]
    assert values and all(re.fullmatch(r"(c=)?\{c_\w+\}", value) for value in values), values
