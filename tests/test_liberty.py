import argparse
from pathlib import Path

import pytest

from twilight import kit, liberty, toolkit
from twilight.liberty import Attribute, Group, LibertyError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"


def small():
    return liberty.read(SMALL)


def run(*argv):
    parser = argparse.ArgumentParser(prog="twilight")
    toolkit.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(list(argv))
    return args.run(args)


# Parsing

def test_small_library_tree():
    tree = small()
    assert tree.type == "library" and tree.names == ["twilight_small"]
    assert [a.name for a in tree.attributes[:4]] == [
        "delay_model", "time_unit", "voltage_unit", "current_unit"]
    assert tree.simple("time_unit") == '"1ps"'
    assert tree.simple("delay_model") == "table_lookup"
    assert tree.complex("capacitive_load_unit") == ["1", "ff"]
    assert tree.complex("define") == ["drive_class", "cell", "string"]
    assert [g.label() for g in tree.groups] == [
        'operating_conditions ("small_corner")', "lu_table_template (delay_3x2)",
        "cell (small_inv)", "cell (small_latch)"]
    assert tree.find("operating_conditions", "small_corner").line == 24

    inverter = tree.find("cell", "small_inv")
    assert inverter.simple("area") == "3.5e+00"
    assert [p.names for p in inverter.findall("pin")] == [["A"], ["Y"]]
    timing = inverter.find("pin", "Y").find("timing")
    assert timing.names == []
    assert timing.find("cell_rise").complex("values") == ['"11, 20"', '"12, 21"', '"13.5, 22"']
    assert timing.find("cell_fall").complex("values") == ['"9, 18"', '"10, 19"', '"11.5, 20"']

    latch = tree.find("cell", "small_latch")
    statetable = latch.find("statetable")
    assert statetable.names == ['"D GATE"', '"IQ"']
    assert statetable.simple("table") == (
        '"H H : - : H ,\\\n               L H : - : L ,\\\n               - L : - : N "')


def test_written_layout():
    library = Group("library", ["demo"])
    library.add_simple("time_unit", liberty.quote("1ns"))
    library.add_simple("nom_voltage", 1.2)
    library.add_complex("capacitive_load_unit", [1, "pf"])
    cell = library.add_group("cell", ["demo_inv"])
    cell.add_group("leakage_power").add_simple("value", 0)
    assert liberty.write(library, comment="written by test_liberty") == (
        "/* written by test_liberty */\n"
        "library (demo) {\n"
        '  time_unit : "1ns" ;\n'
        "  nom_voltage : 1.2 ;\n"
        "  capacitive_load_unit (1, pf) ;\n"
        "  cell (demo_inv) {\n"
        "    leakage_power () {\n"
        "      value : 0 ;\n"
        "    }\n"
        "  }\n"
        "}\n")


def test_small_round_trip():
    tree = small()
    text = liberty.write(tree)
    again = liberty.parse(text, "written")
    assert again == tree
    assert liberty.write(again) == text


def test_difference_names_first_path():
    tree, other = small(), small()
    assert liberty.difference(tree, other) is None

    values = other.find("cell", "small_inv").find("pin", "Y").find("timing").find("cell_fall")
    values.attributes[0] = Attribute("values", ['"9, 18"', '"10, 19"', '"11.5, 21"'], True)
    path = ("library (twilight_small) / cell (small_inv) / pin (Y) / timing () / "
            "cell_fall (delay_3x2) / values")
    assert liberty.difference(tree, other).startswith(path)
    assert liberty.difference(other, tree).startswith(path)

    other.find("cell", "small_latch").add_group("pin", ["GATE"])
    first = liberty.difference(tree, other)
    assert first.startswith("library (twilight_small) / cell (small_inv)")


def test_difference_counts_repeated_groups():
    first = Group("cell", ["x"])
    second = Group("cell", ["x"])
    for group in (first, second):
        group.add_group("timing").add_simple("related_pin", '"A"')
        group.add_group("timing").add_simple("related_pin", '"B"')
    second.groups[1].attributes[0].values = ['"C"']
    assert liberty.difference(first, second) == (
        'cell (x) / timing ()[1] / related_pin: "B" against related_pin: "C"')
    second.groups.pop()
    assert liberty.difference(first, second) == "cell (x): 2 groups against 1"


# Broken inputs

@pytest.mark.parametrize("name, line, words", [
    ("liberty_garbled.lib", 7, "unexpected 'input'"),
    ("liberty_truncated.lib", 12, "'cell_rise (delay_3x2)' at line 10 is not closed"),
    ("liberty_unbalanced.lib", 16, "'pin (A)' at line 6 is closed by the '}' at line 9"),
])
def test_broken_cases_name_file_and_line(name, line, words):
    with pytest.raises(LibertyError) as caught:
        liberty.read(CASES / name)
    assert caught.value.filename == CASES / name
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{CASES / name}:{line}: ")
    assert words in str(caught.value)


@pytest.mark.parametrize("text, line, words", [
    ("library (x) {\n  a : 1 ;\n}\n}\n", 4, "the '}' at line 4 closes no group"),
    ("library (x) {\n  a : \"1 ;\n}\n", 2, "unterminated string"),
    ("library (x) {\n  a : 1 ;\n/* note\n}\n", 3, "unterminated comment"),
    ("library (x) {\n  a : 1\n  b : 2 ;\n}\n", 3, "unexpected 'b'"),
    ("library x {\n}\n", 1, "unexpected 'x', expected '('"),
    ("library (x) {\n  a 1 ;\n}\n", 2, "unexpected '1', expected '(' or ':'"),
    ("library (x) {\n  a : ;\n}\n", 2, "unexpected ';', expected a name or value or a string"),
    ("library (x) {\n  a : 1 ;\n  b (1, , 2) ;\n}\n", 3, "unexpected ','"),
    ("library (x) {\n  a : \x01 ;\n}\n", 2, "unexpected character"),
    ("", 1, "unexpected end of file"),
])
def test_broken_text_names_line(text, line, words):
    with pytest.raises(LibertyError) as caught:
        liberty.parse(text, "inline.lib")
    assert caught.value.filename == "inline.lib"
    assert caught.value.line == line
    assert words in str(caught.value)


def test_unreadable_files(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (x) {\n  a : \xff ;\n}\n")
    with pytest.raises(LibertyError) as caught:
        liberty.read(binary)
    assert caught.value.line == 2


# Helpers

def test_lookups_fail_when_missing_or_repeated():
    tree = small()
    inverter = tree.find("cell", "small_inv")
    assert tree.findall("cell", "nothing") == []
    with pytest.raises(LibertyError, match="no group cell \\(nothing\\)"):
        tree.find("cell", "nothing")
    with pytest.raises(LibertyError, match="2 groups pin"):
        inverter.find("pin")
    with pytest.raises(LibertyError) as caught:
        inverter.simple("cell_footprint")
    assert caught.value.filename == str(SMALL) and caught.value.line == 35
    with pytest.raises(LibertyError, match="no simple attribute capacitive_load_unit"):
        tree.simple("capacitive_load_unit")
    inverter.add_simple("area", 4)
    with pytest.raises(LibertyError, match="given 2 times"):
        inverter.simple("area")


@pytest.mark.parametrize("value", ["two words", '"open', "a;b", "", True, None])
def test_add_rejects_what_would_not_parse(value):
    with pytest.raises(LibertyError):
        Group("cell", ["x"]).add_simple("area", value)


def test_quote_and_numbers():
    assert liberty.quote("1ns") == '"1ns"'
    with pytest.raises(LibertyError):
        liberty.quote('say "x"')
    assert liberty.unquote('"1ns"') == "1ns" and liberty.unquote("pf") == "pf"
    assert liberty.floats('"0.5, 1e-3,\\\n 2"') == [0.5, 0.001, 2.0]
    with pytest.raises(LibertyError):
        liberty.floats('"0.5, x"')


@pytest.mark.parametrize("text, base, factor", [
    ('"1ns"', "s", 1e-9), ('"10ps"', "s", 1e-11), ('"1V"', "v", 1.0), ('"1mV"', "v", 1e-3),
    ('"1uA"', "a", 1e-6), ('"1pW"', "w", 1e-12), ('"1kohm"', "ohm", 1e3),
    ("1pf", "f", 1e-12), ("1ff", "f", 1e-15),
])
def test_unit_factor(text, base, factor):
    assert liberty.unit_factor(text, base) == pytest.approx(factor)


@pytest.mark.parametrize("text, base", [('"1xs"', "s"), ('"1ns"', "v"), ('"ns"', "s")])
def test_unit_factor_rejects(text, base):
    with pytest.raises(LibertyError):
        liberty.unit_factor(text, base)


# Header

def test_header_of_small_library():
    header = liberty.read_header(SMALL, template="delay_3x2")
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (45, 55)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (40, 60)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (10, 85)
    assert header.slew_derate_from_library == 0.5
    assert header.time_unit == pytest.approx(1e-12)
    assert header.capacitive_load_unit == pytest.approx(1e-15)
    assert header.current_unit == pytest.approx(1e-3)
    assert header.pulling_resistance_unit == pytest.approx(10)
    assert header.operating_conditions.simple("temperature") == "40"
    assert header.transition_index == [10, 100, 1000] and header.load_index == [1, 50]
    assert header.group.findall("cell") == []
    assert header.group.attributes == small().attributes


@pytest.mark.parametrize("old, new, words", [
    ("  slew_upper_threshold_pct_fall : 85 ;\n", "", "no simple attribute slew_upper_threshold_pct_fall"),
    ("input_threshold_pct_rise : 45", "input_threshold_pct_rise : fifty", "not a number"),
    ('time_unit : "1ps"', 'time_unit : "1 fortnight"', "not a known s unit"),
    ("capacitive_load_unit (1, ff)", "capacitive_load_unit (1)", "has 1 values"),
    ("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition",
     "not total_output_net_capacitance"),
    ('    index_2 ("1, 50") ;\n', "", "no complex attribute index_2"),
    ('index_2 ("1, 50")', 'index_2 ("50, 1")', "index_2 does not rise"),
    ('index_1 ("10, 100, 1000")', 'index_1 ("10, 100, 100")', "index_1 does not rise"),
    ('index_1 ("10, 100, 1000")', 'index_1 ("10, 1OO, 1000")', "not a list of numbers"),
])
def test_header_fails_on_missing_or_garbled(tmp_path, old, new, words):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError) as caught:
        liberty.read_header(path, template="delay_3x2")
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"{path}:")


def test_header_needs_the_delay_template():
    with pytest.raises(LibertyError, match="no group lu_table_template \\(TIMING_DELAY_7x7ds1\\)"):
        liberty.read_header(SMALL)


def test_header_of_shipped_typical_library():
    header = liberty.read_header()
    assert header.path == kit.stdcell_liberty()
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitive_load_unit == pytest.approx(1e-12)
    assert header.nom_voltage == 1.2 and header.nom_temperature == 25
    assert header.delay_model == "table_lookup"
    assert header.operating_conditions.simple("voltage") == "1.2"
    assert len(header.transition_index) == len(header.load_index) == 7
    assert header.transition_index[0] == 0.0186 and header.transition_index[-1] == 2.5074
    assert header.load_index[0] == 0.001 and header.load_index[-1] == 0.3
    assert {g.type for g in header.group.groups} == {"operating_conditions", "lu_table_template"}


# Command line

def test_check_and_roundtrip_commands(capsys):
    assert run("liberty", "check", str(SMALL)) == 0
    assert "12 groups, 2 cells" in capsys.readouterr().out
    assert run("liberty", "roundtrip", str(SMALL)) == 0
    assert "identical after round trip" in capsys.readouterr().out

    garbled = CASES / "liberty_garbled.lib"
    assert run("liberty", "check", str(SMALL), str(garbled)) == 1
    assert f"{garbled}:7:" in capsys.readouterr().err
    assert run("liberty", "roundtrip", str(CASES / "liberty_truncated.lib")) == 1
    assert "liberty_truncated.lib:12:" in capsys.readouterr().err
