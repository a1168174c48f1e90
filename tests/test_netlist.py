"""The SPICE subcircuit reader."""

import re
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


# numbers

@pytest.mark.parametrize("text, value", [
    ("420.00n", 420e-9), ("0.42um", 0.42e-6), ("0.13UM", 0.13e-6), ("1.4e-13", 1.4e-13), ("142.8E-15", 1.428e-13),
    ("2", 2.0), ("1.5Meg", 1.5e6), ("1MEG", 1e6), ("1m", 1e-3), ("2mil", 50.8e-6), ("3k", 3e3), ("1T", 1e12),
    ("1g", 1e9), ("5p", 5e-12), ("2f", 2e-15), ("7a", 7e-18), (".5u", 0.5e-6), ("1e-6u", 1e-12), ("-1u", -1e-6),
])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "u", "1x", "0.42x", "1e", "1.2.3", "1u)", "nan", "inf", "1e999", "{w}"])
def test_not_a_spice_number_fails(text):
    with pytest.raises(ValueError):
        netlist.spice_number(text)


def test_sizes_with_units():
    cell = netlist.read_subckt(CASES / "netlist_micrometre.sp", "unit_inv")
    xn0, xp0 = cell.device("XN0"), cell.device("XP0")
    assert xn0.size("w") == pytest.approx(0.42e-6)
    assert xn0.size("l") == pytest.approx(0.13e-6)
    assert xn0.params["w"] == "0.42um"
    assert xp0.size("w") == pytest.approx(1.12e-6)
    assert xp0.size("l") == pytest.approx(130e-9)


def test_width_not_a_number_fails():
    path = CASES / "stub_cell_bad_width.sp"
    with pytest.raises(NetlistError, match=re.escape(f"{path}:5: XN1 has w=abc, which is not a number")):
        netlist.read_subckt(path, "stub_cell")


def test_instance_name_with_an_equals_sign_fails():
    path = CASES / "stub_cell_bad_name.sp"
    with pytest.raises(NetlistError, match=re.escape(f"{path}:5: XN=1 is not a MOS instance")):
        netlist.read_subckt(path, "stub_cell")


@pytest.mark.parametrize("key", ["w", "l", "ng", "ad", "as", "pd", "ps", "m", "nf"])
def test_every_parameter_is_a_number(tmp_path, key):
    line = "XN1 Y EN n1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06"
    words = [word for word in line.split() if not word.startswith(f"{key}=")] + [f"{key}=1.0q"]
    path = tmp_path / "bad.sp"
    path.write_text(f"* test\n.subckt one Y EN n1 VSS\n{' '.join(words)}\n.ends one\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: XN1 has {key}=1.0q, which is not a number")):
        netlist.read_subckt(path, "one")


@pytest.mark.parametrize("width, message", [
    ("1e-9", None), ("0", "which is not positive"), ("-420n", "which is not positive"),
])
def test_width_must_be_positive(tmp_path, width, message):
    path = tmp_path / "w.sp"
    path.write_text(f"* test\n.subckt one Y A VSS\nXN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n\n.ends one\n")
    if message is None:
        assert netlist.read_subckt(path, "one").device("XN0").size("w") == pytest.approx(1e-9)
        return
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: XN0 has w={width}, {message}")):
        netlist.read_subckt(path, "one")


def test_parameter_given_twice_fails(tmp_path):
    path = tmp_path / "twice.sp"
    path.write_text("* test\n.subckt one Y A VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n W=840n\n.ends one\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: XN0 has w= twice")):
        netlist.read_subckt(path, "one")


def test_bad_parameter_on_continuation_names_its_line():
    path = CASES / "netlist_bad_continued.sp"
    with pytest.raises(NetlistError, match=re.escape(f"{path}:5: XN0 has as=1.428x, which is not a number")):
        netlist.read_subckt(path, "cont_bad")
