import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from outread import rules
from outread.rules import LayoutError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rule_layouts as layouts  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

KEYS = ["lu_b", "m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f",
        "tm2_br"]

CASES = {case.name: case for case in layouts.CASES}


def counts(checks):
    return {check.key: len(check.violations) for check in checks}


# drawn cases

@pytest.mark.parametrize("case", layouts.CASES, ids=lambda case: case.name)
def test_case(tmp_path, case):
    checks = rules.measure(layouts.draw(case, tmp_path))
    assert list(counts(checks)) == KEYS
    assert counts(checks) == {key: case.violations.get(key, 0) for key in KEYS}

    if case.space is not None:
        check = next(check for check in checks if check.key in case.violations)
        assert check.least_space == pytest.approx(case.space, abs=1e-6)


def test_lu_b_marks_the_part_beyond_reach(tmp_path):
    checks = rules.measure(layouts.draw(CASES["lu_b_21_across"], tmp_path))
    latch_up = checks[0]
    assert dict(latch_up.figures) == {"nplus_areas": 1, "substrate_ties": 1}
    box = latch_up.violations[0].box
    # the strip runs from 18 to 21 um off the tie, which is 2 um wide
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(
        (22.0, 0.5, 23.0, 1.5), abs=0.003)


def test_wide_space_marks_the_gap(tmp_path):
    checks = rules.measure(layouts.draw(CASES["m1_e_below"], tmp_path))
    check = next(check for check in checks if check.key == "m1_e")
    assert dict(check.figures) == {"wide_areas": 1}
    box = check.violations[0].box
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(
        (0.4, 0.0, 0.615, 1.5), abs=1e-6)


def test_empty_layers_measure_zero(tmp_path):
    checks = rules.measure(layouts.draw(CASES["m3_e_above"], tmp_path))
    figures = {f"{check.key}_{name}": value for check in checks for name, value in check.figures}
    assert figures["lu_b_nplus_areas"] == 0
    assert figures["lu_b_substrate_ties"] == 0
    assert figures["m3_e_wide_areas"] == 1
    assert figures["m2_e_wide_areas"] == 0


# unreadable input

def write_layout(path, cells):
    layout = db.Layout()
    layout.dbu = layouts.DBU
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\nthis is not a layout\n")
    with pytest.raises(LayoutError, match="not a GDS file"):
        rules.measure(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LayoutError, match="is empty"):
        rules.measure(path)


def test_truncated_gds(tmp_path):
    whole = layouts.draw(CASES["m1_f_below"], tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(LayoutError, match="cannot be read"):
        rules.measure(path)


def test_gds_without_cells(tmp_path):
    with pytest.raises(LayoutError, match="holds no cell"):
        rules.measure(write_layout(tmp_path / "bare.gds", {}))


def test_empty_top_cell(tmp_path):
    with pytest.raises(LayoutError, match="holds no shapes"):
        rules.measure(write_layout(tmp_path / "blank.gds", {"blank": []}))


def test_cell_not_in_layout(tmp_path):
    path = layouts.draw(CASES["m1_e_above"], tmp_path)
    with pytest.raises(LayoutError, match="no cell named absent"):
        rules.measure(path, "absent")


def test_two_top_cells(tmp_path):
    path = write_layout(tmp_path / "two.gds", {"left": [(0, 0, 1, 1)], "right": [(0, 0, 1, 1)]})
    with pytest.raises(LayoutError, match="2 top cells \\(left, right\\)"):
        rules.measure(path)
    assert counts(rules.measure(path, "right")) == {key: 0 for key in KEYS}


def test_named_cell_is_flattened(tmp_path):
    path = layouts.draw(CASES["m2_e_below"], tmp_path, top="line_pair")
    layout = db.Layout()
    layout.read(str(path))
    parent = layout.create_cell("macro")
    child = layout.cell("line_pair")
    for column in range(3):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(20.0 * column, 0.0)))
    layout.write(str(path))

    assert counts(rules.measure(path))["m2_e"] == 3
    assert counts(rules.measure(path, "line_pair"))["m2_e"] == 1


# command line

def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "outread.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(value)
    return values


def test_cli_clean(tmp_path):
    result = run_rules(layouts.draw(CASES["lu_b_19_across"], tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert [name[:-len("_violations")] for name in values if name.endswith("_violations")] == KEYS
    assert all(values[f"{key}_violations"] == ["0"] for key in KEYS)
    assert values["lu_b_nplus_areas"] == ["1"]
    assert values["lu_b_substrate_ties"] == ["1"]


def test_cli_violation(tmp_path):
    result = run_rules(layouts.draw(CASES["m4_f_below"], tmp_path), "--cell", layouts.TOP)
    assert result.returncode == 1, result.stderr
    values = figures(result.stdout)
    assert values["m4_f_violations"] == ["1"]
    assert values["m4_f_least_space_um"] == ["0.595"]
    assert values["m4_f_violation"] == ["(10.500, 0.000) to (11.095, 12.000) um, space 0.595 um"]
    assert all(values[f"{key}_violations"] == ["0"] for key in KEYS if key != "m4_f")


def test_cli_lu_b_violation(tmp_path):
    result = run_rules(layouts.draw(CASES["lu_b_no_tie"], tmp_path))
    assert result.returncode == 1, result.stderr
    values = figures(result.stdout)
    assert values["lu_b_violations"] == ["1"]
    assert values["lu_b_substrate_ties"] == ["0"]
    assert values["lu_b_violation"] == ["(5.000, 0.500) to (8.000, 1.500) um"]


def test_cli_missing_gds(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_cli_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    result = run_rules(path)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr
    assert result.stdout == ""


def test_cli_missing_cell(tmp_path):
    result = run_rules(layouts.draw(CASES["m1_e_above"], tmp_path), "--cell", "absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stderr
    assert result.stdout == ""
