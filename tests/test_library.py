"""The library writer against bad, stale and not-working characterisation records."""

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import ageing, cells, characterise, library, release_index, verdict
from twilight.library import LibraryError

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of its own, with the five-year case netlist as the aged one."""
    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)
    aged = tmp_path / "netlist" / "aged_5y" / f"{CELL}.sp"
    aged.parent.mkdir(parents=True)
    shutil.copy(CASES / "sg13g2_dfrbp_1_aged_5y.sp", aged)
    return tmp_path


@pytest.fixture(scope="module")
def setup():
    """Two slews and three loads, so that rows and columns differ; three D slews and two
    clock slews for the constraints, of which setup fall takes only two D slews."""
    full = characterise.setup_from_header(constraints=False)
    d_slews, clock_slews = [18.6e-12, 100e-12, 500e-12], [18.6e-12, 2507.4e-12]
    tables = {name: [d_slews, clock_slews] for name in characterise.TABLES}
    tables["setup fall"] = [[18.6e-12, 500e-12], clock_slews]
    return characterise.with_tables(replace(full, slews=full.slews[:2], loads=full.loads[:3]), tables)


def outcome(setup, corner="tt"):
    """A characterised cell with made-up tables: three other-output states per entry."""
    made = characterise.Outcome(CELL, corner, jobs=5)
    for i in range(len(setup.slews)):
        made.delay[i] = {(output, kind): {j: [("open", 1e-10 * (1 + i + j), 2e-11 * (1 + i + j)),
                                              ("equal", 1.1e-10 * (1 + i + j), 1.9e-11 * (1 + i + j)),
                                              ("largest", 0.9e-10 * (1 + i + j), 1.9e-11 * (1 + i + j))]
                                          for j in range(len(setup.loads))}
                         for output in ("Q", "Q_N") for kind in ("rise", "fall")}
    # clear arcs: 3 ps slower with the clock high than low
    for i in range(len(setup.slews)):
        made.clear[i] = {(output, kind): {j: [(state, f"CLK={level} D=1", 2e-10 * (1 + i + j) + 3e-12 * level,
                                               2e-11 * (1 + i + j) + 1e-12 * level)
                                              for state in ("open", "equal", "largest") for level in (1, 0)]
                                          for j in range(len(setup.loads))}
                         for output, kind in (("Q", "fall"), ("Q_N", "rise"))}
    made.capacitance = [{"pin": pin, "states": [{"state": {}, "rise": 2e-15, "fall": 2.1e-15, "dc_current": 1e-9}]}
                        for pin in cells.get(CELL).inputs]
    # setup and hold: value (ps) = 100 * kind + 10 * edge + D slew position, minus the clock slew
    # position, negative for hold
    for j in range(len(setup.clock_slews)):
        points, _ = characterise.column_points(setup, j)
        made.constraint[j] = {f"{kind} {edge}": [(1 if kind == "setup" else -1) * (100 + 10 * e + i - j) * 1e-12
                                                 if f"{kind} {edge}" in setup.names_at(*point) else None
                                                 for i, point in enumerate(points)]
                              for kind in ("setup", "hold") for e, edge in enumerate(("rise", "fall"))}
    made.sources = characterise.sources(CELL, corner)
    return made


def written(build, setup, corner="tt"):
    [path] = characterise.write_results([outcome(setup, corner)], setup, folder=build / "char")
    return path


def change(path, edit):
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record))


def refused(build, corner, pattern):
    with pytest.raises(LibraryError, match=pattern):
        library.build(corner, [CELL])
    assert not (build / "lib").exists()


# records that pass

def test_record_writes_its_library(build, setup):
    written(build, setup)
    path, left_out = library.build("tt", [CELL])
    assert path == build / "lib" / "tt" / f"{library.library_name('tt')}.lib" and not left_out
    assert "cell (sg13g2_dfrbp_1)" in path.read_text()


def test_libraries_state_the_output_loading(build, setup):
    written(build, setup)
    main = library.build("tt", [CELL])[0].read_text()
    twin = library.build("tt", [CELL], fastest=True)[0].read_text()
    assert "each delay and transition with every other output unloaded" in main
    # the largest load of this setup is its third, 12 fF
    assert "at the largest table load (12 fF), for minimum delays only" in twin


def test_cells_of_other_indices_are_refused(build, setup):
    written(build, setup)
    other = replace(setup, loads=setup.loads[:2] + [2 * setup.loads[2]])
    made = outcome(other)
    made.cell = "sg13g2_dfrbp_2"
    made.sources = characterise.sources("sg13g2_dfrbp_2", "tt")
    characterise.write_results([made], other, folder=build / "char")
    with pytest.raises(LibraryError, match="index_2 differs from that of sg13g2_dfrbp_1"):
        library.build("tt", [CELL, "sg13g2_dfrbp_2"])
    assert not (build / "lib").exists()


def test_pin_without_leakage_passes(build, setup):
    path = written(build, setup)
    change(path, lambda r: r["pins"]["D"].update(dc_current=0.0))
    assert library.build("tt", [CELL])[0].is_file()


def test_asked_path_and_its_parts_are_the_only_files_written(build, setup, tmp_path_factory):
    written(build, setup)
    asked = tmp_path_factory.mktemp("asked") / "asked.lib"
    path, _ = library.build("tt", [CELL], out=asked)
    assert path == asked and asked.is_file()
    assert not (build / "lib").exists()
    assert sorted(asked.parent.rglob("*")) == [asked, asked.parent / "cells", asked.parent / "cells" / f"{CELL}.lib"]


def test_library_is_the_merge_of_its_parts(build, setup):
    written(build, setup)
    other = outcome(setup)
    other.cell = "sg13g2_dfrbp_2"
    other.sources = characterise.sources("sg13g2_dfrbp_2", "tt")
    characterise.write_results([other], setup, folder=build / "char")
    path, _ = library.build("tt", [CELL, "sg13g2_dfrbp_2"])

    parts = [build / "lib" / "tt" / "cells" / f"{cell}.lib" for cell in (CELL, "sg13g2_dfrbp_2")]
    trees = [library.liberty.read(part) for part in parts]
    assert [[c.names[0] for c in tree.findall("cell")] for tree in trees] == [[CELL], ["sg13g2_dfrbp_2"]]
    assert parts[0].read_text().startswith(f"/* Generated by `twilight library --corner tt --cells {CELL} "
                                           "sg13g2_dfrbp_2` from ngspice runs in build/char/tt, the part of "
                                           f"{CELL}, merged into {path.name} */")
    merged = library.liberty.read(path)
    assert library.liberty.difference(merged, library.toolkit.merge(trees)) is None
    assert [g.label() for g in merged.groups] == [
        "operating_conditions (sg13g2_stdcell_typ_1p20V_25C)", "lu_table_template (delay_2x3)",
        "lu_table_template (setup_rise_3x2)", "lu_table_template (setup_fall_2x2)",
        "lu_table_template (hold_rise_3x2)", "lu_table_template (hold_fall_3x2)", f"cell ({CELL})", "cell (sg13g2_dfrbp_2)"]


def test_a_cell_that_stops_working_leaves_no_part_behind(build, setup):
    written(build, setup)
    written(build, setup, corner="aged_5y")
    path, _ = library.build("aged_5y", [CELL])
    part = path.parent / "cells" / f"{CELL}.lib"
    assert part.is_file()

    dead = characterise.Outcome(CELL, "aged_5y", works=False, reason="Q holds 0.700 V at 3.1 ns after its rise",
                                sources=characterise.sources(CELL, "aged_5y"))
    characterise.write_results([dead], setup, folder=build / "char")
    assert library.build("aged_5y", [CELL])[0] is None
    assert not part.exists() and not path.exists()


def test_record_of_a_cell_that_does_not_work(build, setup):
    dead = characterise.Outcome(CELL, "aged_5y", works=False, reason="Q holds 0.700 V at 3.1 ns after its rise",
                                sources=characterise.sources(CELL, "aged_5y"))
    [path] = characterise.write_results([dead], setup, folder=build / "char")
    record = json.loads(path.read_text())
    assert not record["works"] and not record["errors"]
    assert "arcs" not in record and "arcs_fastest" not in record and "pins" not in record
    assert library.build("aged_5y", [CELL]) == (None, {CELL: "Q holds 0.700 V at 3.1 ns after its rise"})
    assert not (build / "lib").exists()


# table and pin shapes

def test_constraint_cost_counts_the_points_and_keeps_hundredths_of_a_second(build, setup):
    # three D slews by two clock slews, and the points' simulated time (each to 0.001 ns) summed
    # to a tenth of a nanosecond
    made = outcome(setup)
    made.constraint_seconds, made.constraint_cpu = 12.34567, 7.65432
    made.constraint_points = [{"d_slew": 100e-12, "clock_slew": 18.6e-12, "simulated_ns": 8.125},
                              {"d_slew": 18.6e-12, "clock_slew": 18.6e-12, "simulated_ns": 4.212}]
    [path] = characterise.write_results([made], setup, folder=build / "char")
    cost = json.loads(path.read_text())["constraint_cost"]
    assert cost["points"] == 6
    assert cost["seconds"] == 12.35 and cost["cpu_seconds"] == 7.65
    assert cost["simulated_ns"] == 12.3
    assert [p["d_slew"] for p in cost["by_point"]] == [18.6e-12, 100e-12]


def test_row_of_three_values_names_record_cell_pin_arc_and_table(build):
    path = build / "char" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "record_short_row.json", path)
    refused(build, "tt", rf"{path}: cell {CELL}, pin Q, arc CLK rising_edge \(arcs\), table cell_rise: "
                         r"row 2 has 3 values, index_2 has 2 loads")


@pytest.mark.parametrize("edit, pattern", [
    (lambda r: r["arcs"][0]["tables"].update(cell_fall=[list(c) for c in zip(*r["arcs"][0]["tables"]["cell_fall"])]),
     r"pin Q, arc CLK rising_edge \(arcs\), table cell_fall: 3 rows, index_1 has 2 slews"),
    (lambda r: r["arcs_fastest"][1]["tables"]["rise_transition"][0].pop(),
     r"pin Q_N, arc CLK rising_edge \(arcs_fastest\), table rise_transition: row 1 has 2 values, index_2 has 3"),
    (lambda r: r["arcs"][1]["tables"]["fall_transition"][1].__setitem__(2, -1e-11),
     r"pin Q_N, .* table fall_transition: row 2 holds -1e-11"),
    (lambda r: r["arcs"][0]["tables"]["cell_rise"][0].__setitem__(0, 0.0), r"pin Q, .* table cell_rise: row 1 holds 0.0"),
    (lambda r: r["arcs"][0]["tables"].pop("cell_rise"), r"pin Q, .* table cell_rise: missing"),
    (lambda r: r["arcs"].pop(), r"pin Q_N: 0 arcs from RESET_B in arcs, expected 1"),
    (lambda r: r["arcs"][0].update(related_pin="D"), r"pin Q, arc D .* not the clock CLK"),
    (lambda r: r["pins"].pop("RESET_B"), r"pin RESET_B: no capacitance"),
    (lambda r: r["pins"]["D"].update(fall_capacitance=-2.1e-15), r"pin D: fall_capacitance is -2.1e-15"),
    (lambda r: r["pins"]["CLK"].pop("rise_capacitance"), r"pin CLK: rise_capacitance is None"),
    (lambda r: r["pins"]["CLK"].update(dc_current=-1e-12), r"pin CLK: dc_current is -1e-12"),
    (lambda r: r["pins"].update(SET_B=r["pins"]["D"]), r"pin SET_B is not an input"),
    (lambda r: r.update(index_1=r["index_1"][::-1]), r"index_1 is not a rising list"),
    (lambda r: r.update(works=False, reason="dead"), r"does not work or failed, yet holds arcs"),
])
def test_bad_record_is_refused(build, setup, edit, pattern):
    path = written(build, setup)
    change(path, edit)
    refused(build, "tt", rf"{path}: cell {CELL}.*{pattern}")


# stale records

def test_record_from_another_netlist_is_refused(build, setup):
    path = written(build, setup, "aged_5y")
    aged = build / "netlist" / "aged_5y" / f"{CELL}.sp"
    aged.write_text(aged.read_text() + "* written again\n")
    refused(build, "aged_5y", rf"{path}: stale, the sha256 of the netlist {aged} differs")


def test_record_under_other_ageing_constants_is_refused(build, setup, monkeypatch):
    path = written(build, setup)
    model = ageing.load()
    monkeypatch.setattr(ageing, "load", lambda: replace(model, a=model.a * 1.01))
    refused(build, "tt", rf"{path}: stale, the sha256 of the ageing constants differs")


def test_record_from_other_decks_is_refused(build, setup, monkeypatch, tmp_path_factory):
    path = written(build, setup)
    decks = tmp_path_factory.mktemp("decks")
    for name in characterise.DECK_FILES:
        shutil.copy(characterise.DECKS / name, decks)
    (decks / "pin_cap.sp").write_text((decks / "pin_cap.sp").read_text().replace(".temp 25", ".temp 27"))
    monkeypatch.setattr(characterise.corners, "DECKS", decks)
    refused(build, "tt", rf"{path}: stale, the sha256 of the decks/pin_cap.sp differs")


def test_record_without_hashes_is_refused(build, setup):
    path = written(build, setup)
    change(path, lambda r: r.pop("sources"))
    refused(build, "tt", rf"{path}: no source hashes")


def test_record_without_hashes_is_not_written(build, setup):
    unhashed = replace(outcome(setup), sources={})
    with pytest.raises(characterise.CharacteriseError, match=f"{CELL} tt: no job reported"):
        characterise.write_results([unhashed], setup, folder=build / "char")
    assert not (build / "char").exists()


# LEF areas

def test_lef_area_of_the_kit():
    assert library.lef_areas()[CELL] == pytest.approx(13.92 * 3.78)


def test_garbled_lef_size_names_its_line():
    path = CASES / "lef_garbled_size.lef"
    with pytest.raises(LibraryError, match=rf"^{path}:9: cannot read 'SIZE 13.92 3.78 ;'$"):
        library.lef_areas(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibraryError, match=f"LEF missing: {tmp_path / 'none.lef'}"):
        library.lef_areas(tmp_path / "none.lef")


# arcs on the wrong pin or without their timing words

def test_arc_on_an_input_pin_is_refused(build, setup):
    # the outputs keep one arc each, so only the pin check can see the extra arc
    path = written(build, setup)
    change(path, lambda r: r["arcs"].append(dict(r["arcs"][0], pin="D")))
    refused(build, "tt", rf"{path}: cell {CELL}, pin D, arc CLK rising_edge \(arcs\): D is not an output of the cell")


@pytest.mark.parametrize("pin, wrong, right, edge", [("Q", "preset", "clear", "fall"), ("Q_N", "clear", "preset", "rise")])
def test_clear_pin_arc_typed_against_its_output_edge_is_refused(build, setup, pin, wrong, right, edge):
    path = written(build, setup)
    change(path, lambda r: clear_arc(r, "arcs", pin).update(timing_type=wrong))
    refused(build, "tt", rf"{path}: cell {CELL}, pin {pin}, arc RESET_B {wrong} \(arcs\): the arc drives {pin} {edge}, "
            rf"so its type is {right}$")


@pytest.mark.parametrize("edit, name", [
    (lambda arc: arc.update(timing_type=""), "timing_type"),
    (lambda arc: arc.pop("timing_sense"), "timing_sense"),
    (lambda arc: arc.update(timing_sense=1), "timing_sense"),
])
def test_arc_without_timing_words_is_refused(build, setup, edit, name):
    path = written(build, setup)
    change(path, lambda r: edit(r["arcs_fastest"][1]))
    refused(build, "tt", rf"{path}: cell {CELL}, pin Q_N, .*\(arcs_fastest\): no {name}$")


# setup and hold

def test_constraint_tables_run_by_d_slew_and_clock_slew(build, setup):
    written(build, setup)
    text = library.build("tt", [CELL])[0].read_text()
    assert "lu_table_template (setup_rise_3x2)" in text and "lu_table_template (setup_fall_2x2)" in text
    assert "variable_1 : constrained_pin_transition ;" in text and "variable_2 : related_pin_transition ;" in text
    lib = library.liberty.read(build / "lib" / "tt" / f"{library.library_name('tt')}.lib")
    pin = lib.find("cell", CELL).find("pin", "D")
    kinds = {t.simple("timing_type"): t for t in pin.findall("timing")}
    assert sorted(kinds) == ["hold_rising", "setup_rising"]
    rows = [library.liberty.floats(v) for v in kinds["setup_rising"].find("rise_constraint").complex("values")]
    assert rows == [[0.1, 0.099], [0.101, 0.1], [0.102, 0.101]]
    rows = [library.liberty.floats(v) for v in kinds["hold_rising"].find("fall_constraint").complex("values")]
    assert rows == [[-0.11, -0.109], [-0.111, -0.11], [-0.112, -0.111]]
    # setup fall on its own index, without the 100 ps D slew
    fall = kinds["setup_rising"].find("fall_constraint")
    assert [library.liberty.floats(v) for v in fall.complex("values")] == [[0.11, 0.109], [0.112, 0.111]]
    assert library.liberty.floats(fall.complex("index_1")[0]) == [0.0186, 0.5]
    assert library.liberty.unquote(fall.names[0]) == "setup_fall_2x2"
    assert "setup and hold of D by the ageing paper's definitions" in text
    # the constraint index ends at 500 ps of D slew and 2507.4 ps of clock slew
    cell = lib.find("cell", CELL)
    assert cell.find("pin", "D").simple("max_transition") == "0.5"
    assert cell.find("pin", "CLK").simple("max_transition") == "2.5074"
    assert not [a for a in cell.find("pin", "RESET_B").attributes if a.name == "max_transition"]


def test_fastest_twin_carries_the_same_constraints(build, setup):
    written(build, setup)
    main = library.liberty.read(library.build("tt", [CELL])[0]).find("cell", CELL).find("pin", "D")
    twin = library.liberty.read(library.build("tt", [CELL], fastest=True)[0]).find("cell", CELL).find("pin", "D")
    assert library.liberty.write(main) == library.liberty.write(twin)


@pytest.mark.parametrize("edit, pattern", [
    (lambda r: r.pop("constraints"), "no setup and hold"),
    (lambda r: r["constraints"].pop(), "constraints miss"),
    (lambda r: r["constraints"].append(dict(r["constraints"][0])), "repeat a group"),
    (lambda r: r["constraints"][0].update(timing_type="recovery_rising"), "timing_type is not one of"),
    (lambda r: r["constraints"][0].update(pin="RESET_B"), "not a data pin"),
    (lambda r: r["constraints"][0]["tables"].pop("fall_constraint"), "tables must be"),
    (lambda r: r["constraints"][0]["tables"]["rise_constraint"].pop(), "2 rows, index_1 has 3"),
    (lambda r: r["constraints"][0]["tables"]["rise_constraint"][0].__setitem__(1, None), "holds None"),
    (lambda r: r.update(constraint_index_2=[2e-11, 1e-11]), "constraint_index_2 is not a rising list"),
    (lambda r: r.pop("constraint_tables"), "constraint_tables must give the index of"),
    (lambda r: r["constraint_tables"]["hold fall"][0].append(3e-9), "index holds a slew that constraint_index_1 lacks"),
    (lambda r: r["constraint_tables"]["setup fall"][0].insert(1, 1e-10), "3 rows, index_1 has 2|2 rows, index_1 has 3"),
    (lambda r: r["constraint_tables"]["hold rise"].pop(), "is not a D and a clock axis"),
])
def test_bad_constraints_are_refused(build, setup, edit, pattern):
    change(written(build, setup), edit)
    refused(build, "tt", pattern)


def test_run_without_constraints_writes_no_setup_and_hold_and_says_so(build, setup):
    made = outcome(setup)
    made.constraint, made.constraints_run = {}, False
    characterise.write_results([made], setup, folder=build / "char")
    path = library.build("tt", [CELL])[0]
    text = path.read_text()
    assert "setup_rising" not in text and "hold_rising" not in text and "_3x2" not in text.replace("delay_2x3", "")
    assert "setup and hold not characterised in this run" in text
    cell = library.liberty.read(path).find("cell", CELL)
    assert not [a for a in cell.find("pin", "D").attributes if a.name == "max_transition"]


def test_constraints_from_a_run_without_them_are_refused(build, setup):
    path = written(build, setup)
    change(path, lambda r: r.update(constraints_run=False))
    refused(build, "tt", "from a run without setup and hold")


def test_clock_pin_alone_is_a_clock_and_capacitance_is_in_the_library_unit(build, setup):
    written(build, setup)
    cell = library.liberty.read(library.build("tt", [CELL])[0]).find("cell", CELL)
    clocks = {name: [a.values[0] for a in cell.find("pin", name).attributes if a.name == "clock"]
              for name in cells.get(CELL).inputs}
    assert clocks == {"CLK": ["true"], "D": [], "RESET_B": []}
    # the record holds 2 fF and 2.1 fF; the kit's header counts capacitance in pF
    pin = cell.find("pin", "D")
    assert float(pin.simple("rise_capacitance")) == pytest.approx(0.002)
    assert float(pin.simple("fall_capacitance")) == pytest.approx(0.0021)
    assert float(pin.simple("capacitance")) == pytest.approx(0.0021)


def test_flip_flop_gets_an_ff_group_and_its_outputs_their_direction(build, setup):
    written(build, setup)
    cell = library.liberty.read(library.build("tt", [CELL])[0]).find("cell", CELL)
    kinds = [g.type for g in cell.groups if g.type in ("ff", "latch")]
    assert kinds == ["ff"]
    assert {name: cell.find("pin", name).simple("direction") for name in ("Q", "Q_N", "D")} == \
        {"Q": "output", "Q_N": "output", "D": "input"}


def test_a_build_that_stops_takes_its_older_library_with_it(build, setup):
    path = written(build, setup)
    library_path, _ = library.build("tt", [CELL])
    part = library_path.parent / "cells" / f"{CELL}.lib"
    assert library_path.is_file() and part.is_file()

    change(path, lambda r: r["arcs"][0]["tables"]["cell_rise"][0].pop())
    with pytest.raises(LibraryError, match="cell_rise"):
        library.build("tt", [CELL])
    assert not library_path.exists() and not part.exists()


def test_aged_library_and_its_cells_carry_the_notice_after_the_merge(build, setup):
    written(build, setup)
    written(build, setup, corner="aged_5y")
    for fastest in (False, True):
        tree = library.liberty.read(library.build("aged_5y", [CELL], fastest=fastest)[0])
        assert library.LABEL in tree.simple("comment")
        assert tree.find("cell", CELL).simple("comment") == f'"{library.LABEL}, 5 years of mission-mode stress"'


# the CI window and the release index

def test_window_library_has_its_own_name_folder_and_comment(build, setup):
    window = replace(setup, window="ci_window")
    characterise.write_results([outcome(window)], window)
    for fastest in (False, True):
        path, _ = library.build("tt", [CELL], fastest=fastest, window="ci_window")
        name = library.library_name("tt", fastest, "ci_window")
        assert name.endswith("_ci_window") and name != library.library_name("tt", fastest)
        assert path == build / "ci_window" / "lib" / "tt" / ("fastest" if fastest else "") / f"{name}.lib"
        lib = library.liberty.read(path)
        assert "CI window ci_window, not a release library" in lib.simple("comment")
        # D and the clock end at the window's constraint index, 500 and 2507.4 ps here
        cell = lib.find("cell", CELL)
        assert cell.find("pin", "D").simple("max_transition") == "0.5"
        assert cell.find("pin", "CLK").simple("max_transition") == "2.5074"
    assert not (build / "lib").exists()


@pytest.mark.parametrize("written_on, built_on, pattern", [
    ("ci_window", "", "characterised on the window ci_window, not on the release index"),
    ("", "ci_window", "characterised on the release index, not on the window ci_window"),
])
def test_library_refuses_records_of_another_window(build, setup, written_on, built_on, pattern):
    made = replace(setup, window=written_on)
    [path] = characterise.write_results([outcome(made)], made)
    target = characterise.tree(built_on) / "char" / "tt" / f"{CELL}.json"
    if target != path:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    with pytest.raises(LibraryError, match=pattern):
        library.build("tt", [CELL], window=built_on)


def test_record_without_a_window_is_refused(build, setup):
    path = written(build, setup)
    change(path, lambda r: r.pop("window"))
    refused(build, "tt", "the record names no window")


def axes_of(setup, clock_slews=None):
    return {"input_net_transition": setup.slews, "total_output_net_capacitance": setup.loads,
            "constrained_pin_transition": {"": {name: setup.grid(name)[0] for name in characterise.TABLES}},
            "related_pin_transition": {"": {name: clock_slews or setup.grid(name)[1] for name in characterise.TABLES}}}


def test_release_index_passes_whole_tables_and_names_each_partial_one(build, setup):
    written(build, setup)
    path, _ = library.build("tt", [CELL])
    partial, count = release_index.partial_tables(path, axes_of(setup))
    # four tables a clock arc, two a clear arc and two a constraint group; templates are not tables
    assert count == 2 * 4 + 2 * 2 + 2 * 2 and not partial
    # the same library against a release index one clock slew longer
    longer = axes_of(setup, clock_slews=setup.clock_slews + [3000e-12])
    partial, _ = release_index.partial_tables(path, longer)
    assert len(partial) == 4 and {variable for _, variable, _, _ in partial} == {"related_pin_transition"}
    # and against a release whose setup fall takes the 100 ps D slew as well
    wider = axes_of(setup)
    wider["constrained_pin_transition"][""]["setup fall"] = setup.d_slews
    partial, _ = release_index.partial_tables(path, wider)
    assert [(where.split(": ")[-1], variable) for where, variable, _, _ in partial] == [
        ("fall_constraint (setup_fall_2x2)", "constrained_pin_transition")]
    # and against one whose last load differs by more than the rounding of the written numbers
    moved = dict(axes_of(setup), total_output_net_capacitance=setup.loads[:-1] + [setup.loads[-1] * 1.001])
    assert len(release_index.partial_tables(path, moved)[0]) == 12


def test_release_index_fails_the_committed_window_samples():
    samples = sorted((Path(__file__).parent.parent / "libs").glob("*_ci_window.lib"))
    assert len(samples) == 2
    for path in samples:
        partial, count = release_index.partial_tables(path)
        # every table, each with both its axes cut: clock arcs, clear arcs and setup and hold
        # fresh; at five years the clear arcs are left out as faster than fresh (signoff/pending)
        assert count == (12 if "aged_5y" in path.name else 16) and len({where for where, _, _, _ in partial}) == count and len(partial) == 2 * count, path


@pytest.mark.parametrize("case, pattern", [
    ("liberty_truncated.lib", "liberty_truncated.lib"),
    ("liberty_table_no_template.lib", "is not defined"),
    ("not_there.lib", "not_there.lib"),
])
def test_release_index_fails_on_a_file_it_cannot_read(case, pattern):
    with pytest.raises(LibraryError, match=pattern):
        release_index.partial_tables(CASES / case)


def test_release_index_fails_on_a_library_without_tables(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (empty) {\n  time_unit : "1ns" ;\n  capacitive_load_unit (1, pf) ;\n}\n')
    with pytest.raises(LibraryError, match="no table to check"):
        release_index.partial_tables(path, {})


def test_release_index_command_fails_on_a_partial_table(build, setup, capsys, monkeypatch):
    written(build, setup)
    path, _ = library.build("tt", [CELL])
    monkeypatch.setattr(release_index, "release_axes", lambda: axes_of(setup))
    assert release_index.run_release_index(type("Args", (), {"libs": [path]})) == 0
    monkeypatch.setattr(release_index, "release_axes", lambda: dict(axes_of(setup), input_net_transition=setup.slews[:1]))
    assert release_index.run_release_index(type("Args", (), {"libs": [path]})) == 1
    assert "input_net_transition runs 2 points from 18.6 to" in capsys.readouterr().out


# aged clear arcs against fresh

def clear_arc(record, key, pin):
    return next(a for a in record[key] if a["related_pin"] == "RESET_B" and a["pin"] == pin)


def timing_groups(path, pin):
    cell = library.liberty.read(path).find("cell", CELL)
    return sorted(library.liberty.unquote(t.simple("related_pin")) for t in cell.find("pin", pin).findall("timing"))


def test_clear_pin_arcs_are_written_with_the_type_and_sense_of_their_output(build, setup):
    written(build, setup)
    cell = library.liberty.read(library.build("tt", [CELL])[0]).find("cell", CELL)
    for pin, kind, sense, tables in (("Q", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
                                     ("Q_N", "preset", "negative_unate", ["cell_rise", "rise_transition"])):
        [timing] = [t for t in cell.find("pin", pin).findall("timing") if t.simple("timing_type") == kind]
        assert library.liberty.unquote(timing.simple("related_pin")) == "RESET_B"
        assert timing.simple("timing_sense") == sense
        assert [g.type for g in timing.groups] == tables


@pytest.mark.parametrize("key, delta, left_out", [
    ("arcs", 0.0, False),             # as slow as fresh
    ("arcs", -1e-15, True),           # just faster, main table
    ("arcs_fastest", -1e-15, True),   # just faster, twin only
])
def test_aged_clear_arc_faster_than_fresh_leaves_main_and_twin(build, setup, key, delta, left_out):
    written(build, setup)
    aged = written(build, setup, corner="aged_5y")
    change(aged, lambda r: clear_arc(r, key, "Q")["tables"]["cell_fall"][1].__setitem__(
        2, clear_arc(r, key, "Q")["tables"]["cell_fall"][1][2] + delta))
    found = verdict.faster_clear_arcs("aged_5y", [CELL])
    expected = ["CLK"] if left_out else ["CLK", "RESET_B"]
    for fastest in (False, True):
        path = library.build("aged_5y", [CELL], fastest=fastest)[0]
        assert timing_groups(path, "Q") == expected
        assert timing_groups(path, "Q_N") == ["CLK", "RESET_B"]
    if not left_out:
        assert found == {}
        return
    miss = found[CELL][("RESET_B", "Q")]
    assert miss.count == 1 and miss.index == (1, 2)
    assert miss.table == "cell_fall" + (" (fastest)" if key == "arcs_fastest" else "")
    assert miss.fresh - miss.aged == pytest.approx(1e-15)


@pytest.mark.parametrize("order", [(1e-13, 3e-13), (3e-13, 1e-13)])
def test_verdict_names_the_worst_of_unequal_faster_entries(build, setup, order):
    written(build, setup)
    aged = written(build, setup, corner="aged_5y")

    def edit(record):
        rows = clear_arc(record, "arcs", "Q_N")["tables"]["cell_rise"]
        rows[0][0] -= order[0]
        rows[1][1] -= order[1]
    change(aged, edit)
    miss = verdict.faster_clear_arcs("aged_5y", [CELL])[CELL][("RESET_B", "Q_N")]
    assert miss.count == 2 and miss.table == "cell_rise"
    assert miss.index == ((0, 0) if order[0] > order[1] else (1, 1))
    assert miss.fresh - miss.aged == pytest.approx(3e-13)


def test_aged_clear_arcs_need_a_fresh_record(build, setup):
    written(build, setup, corner="aged_5y")
    with pytest.raises(LibraryError, match="characterisation result missing: .*/char/tt/"):
        library.build("aged_5y", [CELL])


def test_own_constraint_index_names_its_templates_after_the_cell(build, setup):
    written(build, setup)
    change(build / "char" / "tt" / f"{CELL}.json", lambda r: r.update(constraint_owner=CELL))
    text = library.build("tt", [CELL])[0].read_text()
    assert f"lu_table_template ({CELL}_setup_rise_3x2)" in text
    assert "lu_table_template (setup_rise_3x2)" not in text
