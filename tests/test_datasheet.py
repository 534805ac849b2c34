import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)

ROWS = {
    "read_window_slack": datasheet.Row(
        "read_window_slack", "access.window_slack_ps", "ps",
        "least time from the receiver output settling to ENR falling", low=250),
    "read_energy_ratio": datasheet.Row(
        "read_energy_ratio", "energy.repeat_to_alternate_pct", "%",
        "energy per read for repeated data over that for alternating data", high=40, stretch=True),
}
CORNERS = {name: {"process": name[:2], "vdd": 1.2, "temp": 27} for name in ("tt", "ss_cold", "ff_hot")}
CONFIG = datasheet.Config(ROWS, CORNERS, {})


def case_run(folder=CASES / "run"):
    return datasheet.Run(folder, "macro sign-off", "signoff run signoff/outread.toml", CONFIG)


def test_missing_input_fails_and_names_the_file(tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(tmp_path / "build"), "--out", str(out)]) == 1
    assert "signoff/outread/spec/values.csv is missing" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()


def test_missing_run_folder_names_it():
    with pytest.raises(datasheet.DatasheetError, match=r"spec/access/ss_cold is missing"):
        case_run().figure("access", "ss_cold", "t_access_ns")


@pytest.mark.parametrize("name, message", [
    ("garbled_values.csv", r"values.csv, line 3: 'fast' is not a number"),
    ("short_values.csv", r"values.csv, line 2: 4 fields, not 5"),
])
def test_garbled_values_fail(tmp_path, name, message):
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.copy(CASES / name, tmp_path / "run" / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match=message):
        case_run(tmp_path / "run")


def test_corner_table_line():
    run = case_run()
    rows = [ROWS["read_window_slack"]]
    line = datasheet.Line("read window slack (ps)", run.view("access"), "macro sign-off, access",
                          datasheet.limit_text(rows, [run]), datasheet.row_cells(run, rows))
    table = datasheet.corner_table([line], CONFIG)
    assert table[0] == "| figure | view | run | limit | tt | ss_cold | ff_hot |"
    assert table[2] == ("| read window slack (ps) | extracted | macro sign-off, access | at least 250 "
                        "| 1229 | 575.2 | 120 (missed) |")


def test_statuses_and_printed_figures():
    run = case_run()
    assert run.status(ROWS["read_window_slack"]) == "missed, open: the receiver is being resized"
    assert run.status(ROWS["read_energy_ratio"]) == "missed (stretch)"
    assert run.worst(ROWS["read_window_slack"]) == ("ff_hot", 120.0)
    assert run.figure("access", "tt", "t_access_ns") == pytest.approx(1.188)
    assert run.figure("energy", "tt", "e_repeat_fj") == 826
    assert run.view("energy") == "schematic"
