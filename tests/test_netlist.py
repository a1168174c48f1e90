"""The SPICE subcircuit reader."""

from pathlib import Path

import pytest

from twilight import kit, netlist
from twilight.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_kit_flip_flop():
    cell = netlist.read_subckt(kit.stdcell_spice(), "sg13g2_dfrbp_1")
    assert cell.pins == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert len(cell.devices) == 34
    xn1 = cell.device("XN1")
    assert (xn1.kind, xn1.drain, xn1.gate, xn1.source) == ("nmos", "net10", "RESET_B", "VSS")
    assert xn1.size("w") == pytest.approx(420e-9)


def test_continuation_lines():
    cell = netlist.read_subckt(CASES / "netlist_continued.sp", "cont_inv")
    assert cell.device("XP0").size("w") == pytest.approx(1.12e-6)
    assert cell.device("XN0").params["l"] == "130.00n"


@pytest.mark.parametrize("case, name, message", [
    ("netlist_truncated.sp", "half_inv", "no .ends"),
    ("netlist_garbled.sp", "bad_inv", "netlist_garbled.sp:3"),
    ("netlist_continued.sp", "other_cell", "no subcircuit other_cell"),
    ("no_such_file.sp", "x", "netlist missing"),
])
def test_bad_netlists_fail(case, name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_subckt(CASES / case, name)
