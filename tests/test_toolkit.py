"""Subset, merge, scale and the round-trip proof, on small cases and on the shipped files."""

import argparse
import copy
from pathlib import Path

import pytest

from twilight import kit, liberty, toolkit
from twilight.liberty import Attribute, LibertyError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"
UNKNOWN = CASES / "liberty_unknown_group.lib"
FLIP_FLOP = CASES / "liberty_ff_fresh.lib"

# the cells twilight-lib characterises, which the timing flow takes from our libraries
OURS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]


def run(*argv):
    parser = argparse.ArgumentParser(prog="twilight")
    toolkit.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args([str(a) for a in argv])
    return args.run(args)


def cell_names(tree):
    return [liberty.unquote(c.names[0]) for c in tree.findall("cell")]


def table(tree, cell, pin, kind, timing_type=None):
    for timing in tree.find("cell", cell).find("pin", pin).findall("timing"):
        if timing_type is None or timing.simple("timing_type") == timing_type:
            return timing.find(kind).complex("values")
    raise AssertionError(f"no {kind} of {timing_type}")


# Subset

def test_subset_keeps_named_cells_and_their_templates():
    tree = liberty.read(SMALL)
    inverter = toolkit.subset(tree, keep=["small_inv"])
    assert [g.label() for g in inverter.groups] == [
        'operating_conditions ("small_corner")', "lu_table_template (delay_3x2)", "cell (small_inv)"]
    assert inverter.attributes == tree.attributes
    assert inverter.find("cell", "small_inv") == tree.find("cell", "small_inv")

    # the latch names no template, so the delay template goes with the inverter
    latch = toolkit.subset(tree, drop=["small_inv"], name="latch_only")
    assert [g.label() for g in latch.groups] == ['operating_conditions ("small_corner")', "cell (small_latch)"]
    assert latch.names == ["latch_only"]
    assert liberty.difference(tree, liberty.read(SMALL)) is None


@pytest.mark.parametrize("keep, drop, words", [
    (["small_inv", "nothing"], None, "no cell nothing in library"),
    (None, ["nothing"], "no cell nothing in library"),
    (None, ["small_inv", "small_latch"], "the subset keeps no cell"),
    (["small_inv"], ["small_latch"], "not both or neither"),
    (None, None, "not both or neither"),
])
def test_subset_refuses(keep, drop, words):
    with pytest.raises(LibertyError, match=words):
        toolkit.subset(liberty.read(SMALL), keep=keep, drop=drop)


def test_subset_of_the_shipped_library_without_our_cells():
    tree = liberty.read(kit.stdcell_liberty())
    without = toolkit.subset(tree, drop=OURS)
    assert cell_names(without) == [name for name in cell_names(tree) if name not in OURS]
    assert len(cell_names(without)) == len(cell_names(tree)) - 6

    alone = toolkit.subset(tree, keep=["sg13g2_dfrbp_1"])
    kept = {liberty.unquote(g.names[0]) for g in alone.groups if g.type.endswith("_template")}
    named = {liberty.unquote(g.names[0]) for g in alone.find("cell", "sg13g2_dfrbp_1").walk()
             if g.type in toolkit.TIME_TABLES + toolkit.ENERGY_TABLES}
    assert kept == named - {"scalar"}


# Merge

def test_merge_of_subsets_gives_the_library_back():
    tree = liberty.read(SMALL)
    parts = [toolkit.subset(tree, keep=["small_inv"]), toolkit.subset(tree, keep=["small_latch"])]
    assert liberty.difference(tree, toolkit.merge(parts)) is None
    # the other order: the same groups, the cells in the order of the parts
    swapped = toolkit.merge(parts[::-1])
    assert [g.label() for g in swapped.groups] == [
        'operating_conditions ("small_corner")', "lu_table_template (delay_3x2)",
        "cell (small_latch)", "cell (small_inv)"]


def test_merge_refuses_a_header_that_differs_in_either_order(tmp_path):
    text = SMALL.read_text()
    other = tmp_path / "other.lib"
    other.write_text(text.replace('time_unit : "1ps"', 'time_unit : "1ns"').replace("cell (small_inv)", "cell (other_inv)"))
    small, changed = liberty.read(SMALL), liberty.read(other)
    with pytest.raises(LibertyError) as caught:
        toolkit.merge([small, changed])
    assert str(caught.value).startswith(f"{other}:4: header attribute time_unit differs")
    with pytest.raises(LibertyError) as caught:
        toolkit.merge([changed, small])
    assert str(caught.value).startswith(f"{SMALL}:4: header attribute time_unit differs")


def test_merge_refuses_a_cell_twice_and_a_template_that_differs(tmp_path):
    small = liberty.read(SMALL)
    with pytest.raises(LibertyError, match=r"cell small_inv is in .*liberty_small.lib:35 too"):
        toolkit.merge([small, liberty.read(SMALL)])

    other = tmp_path / "other.lib"
    other.write_text(SMALL.read_text().replace('index_2 ("1, 50")', 'index_2 ("1, 60")')
                     .replace("cell (small_inv)", "cell (other_inv)").replace("cell (small_latch)", "cell (other_latch)"))
    with pytest.raises(LibertyError) as caught:
        toolkit.merge([small, liberty.read(other)])
    assert str(caught.value).startswith(f"{other}:29: lu_table_template (delay_3x2) differs from the one at {SMALL}:29")


def test_merge_names_and_counts(tmp_path):
    small = liberty.read(SMALL)
    renamed = toolkit.subset(liberty.read(SMALL), keep=["small_latch"], name="other_name")
    with pytest.raises(LibertyError, match="give the merged library a name"):
        toolkit.merge([toolkit.subset(small, keep=["small_inv"]), renamed])
    merged = toolkit.merge([toolkit.subset(small, keep=["small_inv"]), renamed], name="joined")
    assert merged.names == ["joined"] and cell_names(merged) == ["small_inv", "small_latch"]

    with pytest.raises(LibertyError, match="at least one library"):
        toolkit.merge([])
    shorter = toolkit.subset(liberty.read(SMALL), keep=["small_latch"])
    shorter.attributes.pop()
    with pytest.raises(LibertyError, match="header has 19 attributes"):
        toolkit.merge([toolkit.subset(small, keep=["small_inv"]), shorter])


# Unknown groups

def test_unknown_group_in_a_cell_is_kept():
    tree = liberty.read(UNKNOWN)
    note = tree.find("cell", "odd_buf").find("twilight_note")
    assert note.names == ["layout", '"row 3"'] and note.simple("text") == '"kept as written"'
    assert note.find("twilight_inner").simple("weight") == "2"

    result = toolkit.round_trip(UNKNOWN)
    assert result.difference is None and result.groups == 9
    again = liberty.parse(liberty.write(toolkit.merge([toolkit.subset(tree, keep=["odd_buf"])])))
    assert again.find("cell", "odd_buf").find("twilight_note") == note


# Scale

def test_scale_to_picoseconds_and_femtofarads_by_hand():
    tree = liberty.read(FLIP_FLOP)
    scaled = toolkit.scale(tree, time_unit="1ps", capacitance_unit="1ff")
    assert scaled.simple("time_unit") == '"1ps"' and scaled.complex("capacitive_load_unit") == ["1", "ff"]
    template = scaled.find("lu_table_template", "delay_2x2")
    assert template.complex("index_1") == ['"20, 200"'] and template.complex("index_2") == ['"1, 100"']
    constraint = scaled.find("lu_table_template", "constraint_2x2")
    assert constraint.complex("index_1") == ['"20, 500"'] and constraint.complex("index_2") == ['"30, 400"']
    assert table(scaled, "case_ff", "Q", "cell_rise") == ['"200, 400"', '"250, 470"']
    assert table(scaled, "case_ff", "D", "fall_constraint", "hold_rising") == ['"-15, -5"', '"-25, 10"']
    assert scaled.find("cell", "case_ff").find("pin", "D").simple("capacitance") == "1.5"
    assert scaled.find("cell", "case_ff").find("pin", "D").simple("max_transition") == "500"
    assert scaled.find("cell", "case_ff").simple("area") == "30"

    # one unit alone: the load axis follows, the slew axis stays
    loads = toolkit.scale(tree, capacitance_unit="1ff")
    assert loads.simple("time_unit") == '"1ns"'
    timing = loads.find("cell", "case_ff").find("pin", "Q").find("timing")
    assert timing.find("cell_fall").complex("index_1") == ['"0.02, 0.2"']
    assert timing.find("cell_fall").complex("index_2") == ['"1, 100"']
    assert timing.find("cell_fall").complex("values") == ['"0.18, 0.35"', '"0.22, 0.41"']
    slews = toolkit.scale(tree, time_unit="1ps")
    timing = slews.find("cell", "case_ff").find("pin", "Q").find("timing")
    assert timing.find("cell_fall").complex("index_1") == ['"20, 200"']
    assert timing.find("cell_fall").complex("index_2") == ['"0.001, 0.1"']

    # the input is only read
    assert liberty.difference(tree, liberty.read(FLIP_FLOP)) is None


def test_scale_of_the_shipped_library_by_hand():
    tree = liberty.read(kit.stdcell_liberty())
    scaled = toolkit.scale(tree, time_unit="1ps", capacitance_unit="1ff")
    timing = scaled.find("cell", "sg13g2_inv_1").find("pin", "Y").find("timing")
    # 0.0205647 ns at 18.6 ps and 1 fF in the shipped file
    assert liberty.floats(timing.find("cell_rise").complex("values")[0])[0] == 20.5647
    assert liberty.floats(timing.find("cell_rise").complex("index_2")[0])[-1] == 300
    assert scaled.simple("default_max_transition") == "2507.4"
    assert liberty.difference(tree, toolkit.scale(scaled, time_unit="1ns", capacitance_unit="1pf")) is None


def test_flat_factor_scales_only_the_named_tables():
    tree = liberty.read(FLIP_FLOP)
    scaled = toolkit.scale(tree, factor=1.1, tables=["cell_rise", "rise_constraint"], timing_types=["setup_rising"])
    assert table(scaled, "case_ff", "D", "rise_constraint", "setup_rising") == ['"0.11, 0.132"', '"0.165, 0.198"']
    assert table(scaled, "case_ff", "D", "rise_constraint", "hold_rising") == ['"-0.02, -0.01"', '"-0.03, 0.005"']
    assert table(scaled, "case_ff", "Q", "cell_rise") == ['"0.2, 0.4"', '"0.25, 0.47"']
    assert scaled.simple("time_unit") == '"1ns"'

    everywhere = toolkit.scale(tree, factor=2, tables=["cell_fall"])
    assert table(everywhere, "case_ff", "Q", "cell_fall") == ['"0.36, 0.7"', '"0.44, 0.82"']


@pytest.mark.parametrize("options, words", [
    (dict(factor=0, tables=["cell_rise"]), "positive number"),
    (dict(factor=-1.1, tables=["cell_rise"]), "positive number"),
    (dict(factor=float("nan"), tables=["cell_rise"]), "positive number"),
    (dict(factor=1.1), "name the table kinds"),
    (dict(factor=1.1, tables=["cell_rize"]), "not a table kind the toolkit scales: cell_rize"),
    (dict(factor=1.1, tables=["cell_rise"], timing_types=["falling_edge"]), "no table cell_rise of timing type"),
    (dict(tables=["cell_rise"]), "go with a factor"),
    ({}, "needs a time unit, a capacitance unit or a factor"),
    (dict(time_unit="1 fortnight"), "not a known s unit"),
    (dict(capacitance_unit="1ps"), "not a known f unit"),
])
def test_scale_refuses(options, words):
    with pytest.raises(LibertyError, match=words):
        toolkit.scale(liberty.read(FLIP_FLOP), **options)


def test_scale_refuses_what_it_cannot_convert(tmp_path):
    text = FLIP_FLOP.read_text()
    unknown_table = tmp_path / "table.lib"
    unknown_table.write_text(text.replace("fall_transition (delay_2x2)", "retaining_fall (delay_2x2)"))
    with pytest.raises(LibertyError) as caught:
        toolkit.scale(liberty.read(unknown_table), time_unit="1ps")
    assert str(caught.value).startswith(f"{unknown_table}:83: cannot tell the unit of retaining_fall values")

    unknown_attribute = tmp_path / "attribute.lib"
    unknown_attribute.write_text(text.replace("      capacitance : 0.002 ;", "      fanout_load : 2 ;"))
    with pytest.raises(LibertyError) as caught:
        toolkit.scale(liberty.read(unknown_attribute), capacitance_unit="1ff")
    assert str(caught.value).startswith(f"{unknown_attribute}:26: pin (CLK): cannot tell the unit of fanout_load")

    unknown_variable = tmp_path / "variable.lib"
    unknown_variable.write_text(text.replace("variable_2 : related_pin_transition", "variable_2 : output_net_length"))
    with pytest.raises(LibertyError, match="cannot tell the unit of variable output_net_length"):
        toolkit.scale(liberty.read(unknown_variable), time_unit="1ps")


# Round-trip proof

@pytest.mark.parametrize("path", toolkit.shipped_files(), ids=lambda p: p.stem)
def test_shipped_files_round_trip(path):
    result = toolkit.round_trip(path)
    assert result.difference is None
    assert result.cells > 80 and result.groups > 4000


def test_six_shipped_files():
    assert [p.name for p in toolkit.shipped_files()] == [
        "sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p65V_m40C.lib",
        "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p35V_125C.lib",
        "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p50V_25C.lib"]


def test_round_trip_finds_a_writer_that_loses_text(monkeypatch):
    write = liberty.write

    def losing(group, comment=None):
        lost = copy.deepcopy(group)
        lost.find("cell", "small_inv").attributes.pop()
        return write(lost, comment)

    monkeypatch.setattr(liberty, "write", losing)
    assert toolkit.round_trip(SMALL).difference == "library (twilight_small) / cell (small_inv): 2 attributes against 1"


# Command line

def test_commands_write_and_name_themselves(tmp_path, capsys):
    out = tmp_path / "inv.lib"
    assert run("liberty", "subset", SMALL, "--cells", "small_inv", "--out", out) == 0
    assert out.read_text().startswith(f"/* Generated by `twilight liberty subset {SMALL} --cells small_inv "
                                      f"--out {out}` */\n")
    latch = tmp_path / "latch.lib"
    assert run("liberty", "subset", SMALL, "--without", "small_inv", "--out", latch) == 0
    merged = tmp_path / "merged.lib"
    assert run("liberty", "merge", out, latch, "--out", merged) == 0
    assert cell_names(liberty.read(merged)) == ["small_inv", "small_latch"]

    scaled = tmp_path / "scaled.lib"
    assert run("liberty", "scale", FLIP_FLOP, "--factor", "1.1", "--tables", "cell_rise", "--out", scaled) == 0
    assert "--factor 1.1 --tables cell_rise" in scaled.read_text().splitlines()[0]
    assert run("liberty", "roundtrip", out, merged, scaled) == 0
    assert "round trip: 3 of 3 files identical" in capsys.readouterr().out


def test_commands_refuse_to_write_over_their_input_or_the_kit(tmp_path):
    copied = tmp_path / "small.lib"
    copied.write_text(SMALL.read_text())
    with pytest.raises(LibertyError, match="is an input"):
        run("liberty", "subset", copied, "--cells", "small_inv", "--out", copied)
    with pytest.raises(LibertyError, match="lies in the installed kit"):
        run("liberty", "subset", SMALL, "--cells", "small_inv", "--out", kit.root() / "small.lib")


def test_roundtrip_command_fails_on_a_broken_file_among_good_ones(capsys):
    assert run("liberty", "roundtrip", SMALL, CASES / "liberty_truncated.lib") == 1
    captured = capsys.readouterr()
    assert "liberty_truncated.lib:12:" in captured.err
    assert "round trip: 1 of 2 files identical" in captured.out
    assert run("liberty", "roundtrip") == 1


def test_roundtrip_command_fails_without_the_shipped_files(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(toolkit, "shipped_files", lambda: [])
    assert run("liberty", "roundtrip", "--kit", SMALL) == 1
    assert "no shipped sg13g2_stdcell Liberty" in capsys.readouterr().err


# Tables

def test_tables_of_the_cases_and_the_shipped_library():
    assert toolkit.check_tables(liberty.read(FLIP_FLOP)) == 8
    assert toolkit.check_tables(liberty.read(SMALL)) == 2
    # every table of the shipped typical file, one- and two-dimensional
    assert toolkit.check_tables(liberty.read(kit.stdcell_liberty())) > 2000


@pytest.mark.parametrize("name, line, words", [
    ("liberty_table_garbled_number.lib", 81, "cell_fall (delay_2x2): values holds '0.2l', not a number"),
    ("liberty_table_short_row.lib", 86, "values hold rows of 2, 1 numbers, the indices ask for 2, 2"),
    ("liberty_table_falling_index.lib", 15, 'index_2 does not rise: "0.4, 0.03"'),
    ("liberty_table_no_template.lib", 68, "cell_rise (delay_7x7): template delay_7x7 is not defined"),
])
def test_garbled_tables_stop_with_file_and_line(name, line, words, capsys):
    path = CASES / name
    tree = liberty.read(path)
    with pytest.raises(LibertyError) as caught:
        toolkit.check_tables(tree)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)
    assert run("liberty", "check", path) == 1
    assert run("liberty", "roundtrip", path) == 1
    assert f"{path}:{line}: " in capsys.readouterr().err


@pytest.mark.parametrize("item", ["1_0", "nan", "inf", "0x1", "", "1.2.3"])
def test_table_numbers_are_plain_decimals(item):
    group = liberty.Group("cell_rise", ["scalar"])
    group.add_complex("values", [f'"{item}"'])
    with pytest.raises(LibertyError, match="not a number"):
        toolkit.check_tables(liberty.Group("library", ["x"], groups=[group]))


def test_a_scaled_table_is_checked_before_it_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(toolkit, "_scaled", lambda value, factor: '"1"')
    with pytest.raises(LibertyError, match="values hold rows of 1, 1 numbers, the indices ask for 1$"):
        run("liberty", "scale", FLIP_FLOP, "--time-unit", "1ps", "--out", tmp_path / "scaled.lib")
    assert not (tmp_path / "scaled.lib").exists()


# The second reading

def test_statements_by_a_plain_tokenizer():
    read = toolkit.statements('library (x) {\n  a : 0_1k ; /* note */\n  pin (A) { b : "1, \\\n 2" ; }\n  c (1, 2) ;\n}\n')
    assert read[()] == ([], [("library", "(", "x", ")")])
    top = (("library", "(", "x", ")"), 0)
    assert read[(top,)] == ([("a", ":", "0_1k"), ("c", "(", "1", ",", "2", ")")], [("pin", "(", "A", ")")])
    assert read[(top, (("pin", "(", "A", ")"), 0))] == ([("b", ":", '"1, \\\n 2"')], [])
    assert toolkit.statements("library (x) { a : 0_1 k ; }") != toolkit.statements("library (x) { a : 0_1k ; }")
    for broken in ("library (x) { a : 1 ; ", "library (x) { a : 1 ; } }", "library (x) { a : 1 }"):
        with pytest.raises(LibertyError, match="unbalanced"):
            toolkit.statements(broken)


def test_round_trip_finds_a_parser_that_misreads_its_input(monkeypatch):
    read = liberty.read

    def misreading(path):
        tree = read(path)
        tree.find("cell", "small_inv").attributes[0].values = ["3.5"]
        return tree

    monkeypatch.setattr(liberty, "read", misreading)
    assert toolkit.round_trip(SMALL).difference == (
        "the statements of library ( twilight_small ) / cell ( small_inv ) differ")
