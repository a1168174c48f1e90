"""The cell list reader and its check against the kit's subcircuits."""

import re
from pathlib import Path

import pytest

from twilight import cells, kit, netlist
from twilight.cells import CellError

CASES = Path(__file__).parent / "cases"
TWO_KINDS = CASES / "cells_two_kinds.toml"
MISMATCH = CASES / "cells_pins_mismatch.toml"


def garbled(tmp_path, old, new):
    text = TWO_KINDS.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# good lists

def test_two_kinds_load():
    listed = cells.load(TWO_KINDS)
    assert list(listed) == ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
    assert listed["sg13g2_dlhq_1"].inputs == ["D", "GATE"]
    assert listed["sg13g2_dfrbp_1"].source == str(TWO_KINDS)


def test_project_list_matches_kit():
    listed = cells.load()
    assert len(listed) == 6
    for name, cell in listed.items():
        cells.check_pins(cell, netlist.read_subckt(kit.stdcell_spice(), name))


# garbled entries

def test_output_not_a_pin_fails():
    with pytest.raises(CellError) as error:
        cells.load(CASES / "cells_output_qx.toml")
    assert str(error.value).startswith(f"{CASES / 'cells_output_qx.toml'}: cell sg13g2_dfrbp_1: outputs names QX")


@pytest.mark.parametrize("old, new, message", [
    ('clock = "CLK"', 'clock = "CK"', "clock names CK, which is not one of its pins"),
    ('clock = "CLK"', 'clock = ["CLK"]', "clock must be a pin name"),
    ('data = ["D"]', 'data = ["DIN"]', "data names DIN"),
    ('data = ["D"]', "data = []", "data must be a list of pin names"),
    ("levels = { RESET_B = 1 }", "levels = { RESET = 1 }", "levels names RESET"),
    ("probability = { D = 0.5, CLK = 0.5 }", "probability = { D = 0.5, CK = 0.5 }", "probability names CK"),
    ('outputs = ["Q", "Q_N"]', 'outputs = ["Q", "Q_N", "CLK"]', "output CLK is also the clock"),
    ('function = { Q = "IQ", Q_N = "IQN" }', 'function = { Q = "IQ" }', "function has no entry for output Q_N"),
    ('function = { Q = "IQ", Q_N = "IQN" }', 'function = { Q = "IQ", Q_N = "IQN", D = "IQ" }',
     "function has an entry for D, which is not an output"),
    ('function = { Q = "IQ", Q_N = "IQN" }', 'function = { Q = "IQ", Q_N = 0 }', "function of Q_N must be a string"),
    ('kind = "ff"', 'kind = "flop"', "kind must be ff or latch"),
    ('kind = "ff"', 'kind = "latch"', "kind latch needs the latch group"),
    ('rule = "paper"', 'rule = "paper"\nlatch = { enable = "CLK", data_in = "D" }',
     "kind ff must not have the latch group"),
    ('rule = "paper"', 'rule = "setup"', "rule must be paper or latch"),
    ('rule = "paper"\n', "", "no rule"),
    ('rule = "paper"', 'rule = "paper"\nrole = "x"', "unknown key role"),
    ('pins = ["Q", "Q_N", "CLK", "D", "RESET_B"]', 'pins = ["Q", "Q_N", "CLK", "D", "RESET_B", "D"]',
     "pins lists D twice"),
    ('pins = ["Q", "Q_N", "CLK", "D", "RESET_B"]', 'pins = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD"]',
     "pins lists the supply VDD"),
])
def test_garbled_flip_flop_fails(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(CellError, match=re.escape(f"{path}: cell sg13g2_dfrbp_1: {message}")):
        cells.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("latch = { enable", "ff = { enable", "kind latch needs the latch group"),
    ('rule = "latch"', 'rule = "paper"\nff = { clocked_on = "GATE" }', "kind latch must not have the ff group"),
    ('function = { Q = "IQ" }', 'function = { Q = "IQ", Q_N = "IQN" }', "function has an entry for Q_N"),
])
def test_garbled_latch_fails(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(CellError, match=re.escape(f"{path}: cell sg13g2_dlhq_1: {message}")):
        cells.load(path)


def test_unreadable_list_fails(tmp_path):
    path = garbled(tmp_path, 'kind = "ff"', 'kind = "ff')
    with pytest.raises(CellError, match=re.escape(str(path))):
        cells.load(path)
    with pytest.raises(CellError, match="cell list missing"):
        cells.load(tmp_path / "none.toml")


def test_unknown_cell_fails():
    with pytest.raises(CellError, match=re.escape(f"{cells.CELLS_FILE}: unknown cell sg13g2_nosuch_1")):
        cells.get("sg13g2_nosuch_1")


# pins against the subcircuit

def test_pin_missing_from_subcircuit_fails():
    cell = cells.load(MISMATCH)["sg13g2_dfrbp_1"]
    spice = kit.stdcell_spice()
    with pytest.raises(CellError) as error:
        cells.check_pins(cell, netlist.read_subckt(spice, cell.name))
    assert str(error.value) == (f"{MISMATCH}: cell sg13g2_dfrbp_1: pin SET_B is not a signal pin "
                                f"of subcircuit sg13g2_dfrbp_1 in {spice}")


def test_subcircuit_pin_missing_from_list_fails():
    cell = cells.load(MISMATCH)["sg13g2_dfrbp_2"]
    spice = kit.stdcell_spice()
    with pytest.raises(CellError) as error:
        cells.check_pins(cell, netlist.read_subckt(spice, cell.name))
    assert str(error.value) == (f"{MISMATCH}: cell sg13g2_dfrbp_2: subcircuit sg13g2_dfrbp_2 in {spice} "
                                "has pin RESET_B, which the cell list does not")


def test_pins_of_another_subcircuit_fail():
    cell = cells.load(TWO_KINDS)["sg13g2_dlhq_1"]
    with pytest.raises(CellError, match="checked against subcircuit sg13g2_dfrbp_1"):
        cells.check_pins(cell, netlist.read_subckt(kit.stdcell_spice(), "sg13g2_dfrbp_1"))
