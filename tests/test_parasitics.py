import importlib.util
from pathlib import Path

import pytest

from outread import parasitics

ROOT = Path(__file__).resolve().parents[1]
MAGIC = ROOT / "tests" / "cases" / "magic_column.spice"

spec = importlib.util.spec_from_file_location("gen_netlists", ROOT / "spice" / "gen_netlists.py")
gen_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_netlists)


def converted(tmp_path):
    path = tmp_path / "outread_column.spice"
    path.write_text(parasitics.convert(MAGIC.read_text()))
    return path


def test_every_capacitor_takes_the_corner_factor(tmp_path):
    lines = converted(tmp_path).read_text().splitlines()
    capacitors = [line for line in lines if line.startswith("Cw")]
    assert len(capacitors) == 7
    assert all(line.endswith(" m={cap_cpara}") for line in capacitors)
    assert "Cw5 ENR VSS 0.25f m={cap_cpara}" in capacitors
    assert any(line.startswith("X0 rbl RWL15") for line in lines)


def test_totals_count_coupling_on_both_nets(tmp_path):
    extracted = parasitics.Capacitance(converted(tmp_path))
    assert extracted.total("WWL15") == pytest.approx(2.5)
    assert extracted.total("RWL15") == pytest.approx(1.5)
    assert extracted.total("ENR") == pytest.approx(2.0)
    assert extracted.between("xrx_enrb", "ENR") == pytest.approx(1.0)
    assert extracted.between("ENR", "WWL15") == 0.0


def whole_column(tmp_path):
    rows = [f"Cw{row}{line} {line}{row} VSS {row + 1}f" for row in range(16) for line in ("WWL", "RWL", "RWLB")]
    text = MAGIC.read_text().replace(".ends", "\n".join(rows) + "\n.ends")
    path = tmp_path / "whole.spice"
    path.write_text(parasitics.convert(text))
    return path


def test_slice_loads_take_enrb_twice_and_the_far_wwl_across(tmp_path):
    loads = gen_netlists.Loads(whole_column(tmp_path))
    assert loads.enr == pytest.approx(3.0)
    assert loads.row["RWL", 3] == pytest.approx(4.0)
    assert loads.row["WWL", 15] == pytest.approx(18.5)
    assert loads.across(16) == pytest.approx(16 * 18.5)


def test_slice_loads_need_every_row(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="wwl0"):
        gen_netlists.Loads(converted(tmp_path))


def test_a_net_without_capacitors_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor on wwl3"):
        parasitics.Capacitance(converted(tmp_path)).total("WWL3")


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="make pex"):
        parasitics.Capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw9 a b tenf", "Cw9 a b 1f c=2f", "Cw9 a b"])
def test_a_garbled_capacitor_fails(line):
    text = MAGIC.read_text().replace(".ends", f"{line}\n.ends")
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.convert(text)


def test_command_reports_a_garbled_file(tmp_path, capsys):
    source = tmp_path / "bad.spice"
    source.write_text("* no subcircuit\nCw0 a b 1f\n")
    assert parasitics.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
