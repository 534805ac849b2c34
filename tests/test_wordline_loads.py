import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"\{name=(\w+) l=(\S+) w=(\S+) ng=1 m=\d+ model=(\w+)")


def devices(name):
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    return {match[1]: match.groups()[1:] for match in DEVICE.finditer(text)}


# the wordline loads stand for cells, so their gates must follow the cell's sizes
@pytest.mark.parametrize("load", ["outread_wlload", "outread_wlcap"])
def test_wordline_gates_match_the_cell(load):
    cell = devices("outread_cell")
    gates = devices(load)
    assert set(gates) == {"MA1", "MA2", "MTN", "MTP"}
    for name, size in gates.items():
        assert size == cell[name], name
