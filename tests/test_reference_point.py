"""The reference-point report: knock-out groups of an aged netlist, and runs that fail."""

import re
from pathlib import Path

import pytest

from twilight import constraint, reference_point
from twilight.reference_point import ReferencePointError

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"
AGED = (CASES / "sg13g2_dfrbp_1_aged_5y.sp").read_text()


def test_resistors_group_by_the_gate_net_they_hang_on():
    groups = reference_point.resistor_groups(AGED)
    assert groups["RESET_B"] == ["XN13", "XN1", "XN7"]
    assert groups["D"] == ["XN0", "XP1"] and groups["CLK"] == ["XN2", "XP2"]
    # every resistor in exactly one group
    resistors = re.findall(r"^R(\S+)_tddb ", AGED, re.MULTILINE)
    assert sorted(d for devices in groups.values() for d in devices) == sorted(resistors)


def test_variants_take_out_every_resistor_every_shift_or_one_group():
    found = dict(reference_point.variants(AGED))
    assert found[reference_point.AS_WRITTEN] == []
    text = reference_point.knocked_out(AGED, found[reference_point.NO_RESISTORS])
    assert "_tddb" not in text and text.count("_dvth") == AGED.count("_dvth")
    text = reference_point.knocked_out(AGED, found[reference_point.NO_SHIFTS])
    assert re.findall(r"_dvth \S+ \S+ DC (\S+)", text) == ["0.0000"] * AGED.count("_dvth")
    assert text.count("_tddb") == AGED.count("_tddb")
    text = reference_point.knocked_out(AGED, found["resistors on RESET_B removed (XN13, XN1, XN7)"])
    assert "RXN13_tddb" not in text and "RXN1_tddb" not in text and "RXN7_tddb" not in text
    assert text.count("_tddb") == AGED.count("_tddb") - 3


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    values = {"tt": -18.8e-12, "aged_1y": -15.1e-12, "aged_5y": -19.3e-12}

    def library_values(corner_name, cell_name):
        return 18.6e-12, 18.6e-12, {name: values[corner_name] + k * 1e-12
                                    for k, name in enumerate(reference_point.NAMES)}
    monkeypatch.setattr(reference_point, "library_values", library_values)
    monkeypatch.setattr(reference_point, "BUILD", tmp_path)
    for corner_name in ("aged_1y", "aged_5y"):
        path = tmp_path / "netlist" / corner_name / f"{CELL}.sp"
        path.parent.mkdir(parents=True)
        path.write_text(AGED)
    return tmp_path


def test_report_puts_the_ages_side_by_side_and_each_knock_out_against_its_library(stubbed, monkeypatch):
    def search(cell_name, corner_name, years, text, point, seeds, folder):
        shift = 7e-12 if "_tddb" not in text else 0.0
        return {name: value + shift for name, value in seeds.items()}
    monkeypatch.setattr(reference_point, "search", search)
    values, knocked = reference_point.run([CELL], ["tt", "aged_1y", "aged_5y"], 1)
    text = reference_point.report(values, knocked, [CELL], ["tt", "aged_1y", "aged_5y"], "command")
    assert f"| {CELL} | hold rise | -16.80 | -13.10 | -17.30 | +3.70 | -0.50 |" in text
    assert f"| {CELL} | aged_5y | every TDDB resistor removed | -12.30 | -11.30 | -10.30 | -9.30 | +7.00 |" in text
    assert f"| {CELL} | aged_5y | as written | -19.30 | -18.30 | -17.30 | -16.30 | +0.00 |" in text


def test_a_search_that_fails_fails_the_command(stubbed, monkeypatch, tmp_path, capsys):
    def search(cell_name, corner_name, years, text, point, seeds, folder):
        if "RXN13_tddb" not in text:
            raise constraint.SearchError("no bracket of least T_DQ after 8 widening rounds")
        return dict(seeds)
    monkeypatch.setattr(reference_point, "search", search)
    out = tmp_path / "reference_point.md"
    args = type("Args", (), {"cells": [CELL], "corners": ["tt", "aged_5y"], "jobs": 1, "out": str(out), "made_by": ""})
    assert reference_point.command(args) == 1
    assert "| resistors on RESET_B removed (XN13, XN1, XN7) | search failed: no bracket" in out.read_text()
    assert "search failed" in capsys.readouterr().out


@pytest.mark.parametrize("corners", [["aged_5y", "tt"], ["tt"]])
def test_command_wants_fresh_first_and_an_age(corners):
    args = type("Args", (), {"cells": [CELL], "corners": corners, "jobs": 1, "out": "x.md", "made_by": ""})
    with pytest.raises(ReferencePointError, match="tt first"):
        reference_point.command(args)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reference_point, "BUILD", tmp_path)
    with pytest.raises(ReferencePointError, match="expected one library, found 0"):
        reference_point.library_values("aged_5y", CELL)
