"""Our own checks: the pending list, aged against fresh, error histograms, the Yosys mapping."""

import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from twilight import checks, liberty
from twilight.checks import CheckError
from twilight.liberty import LibertyError

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# pending list

def test_pending_rows_and_gates(tmp_path):
    path = write(tmp_path / "pending", "# comment\n"
                 "aged:liberty:sg13g2_dfrbp_1/aged_10y/present  end of life at 6.6 years\n"
                 "twilight:build:solver  not built\n"
                 "ci-fresh:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise  6 percent off\n"
                 "twilight:direct-runs:sg13g2_dfrbp_1  not run\n"
                 "fresh:reference  median too far\n")
    rows = checks.read_pending(path)
    assert [r.line for r in rows] == [2, 3, 4, 5, 6]
    assert [r.key for r in checks.gate_rows(rows)] == [
        "ci-fresh:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise", "twilight:direct-runs:sg13g2_dfrbp_1", "fresh:reference"]


def test_committed_pending_list_holds_no_gate():
    rows = checks.read_pending(Path(__file__).parent.parent / "signoff" / "pending")
    assert rows
    assert checks.gate_rows(rows) == []


@pytest.mark.parametrize("text", ["twilight:build:solver\n", "no_colon_here  a reason\n"])
def test_garbled_pending_row_fails(tmp_path, text):
    path = write(tmp_path / "pending", "twilight:build:x  fine\n" + text)
    with pytest.raises(CheckError, match="pending:2"):
        checks.read_pending(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        checks.read_pending(tmp_path / "pending")


# aged against fresh

def test_faster_entries_in_both_orders():
    fresh = liberty.read(CASES / "compare_fresh.lib")
    aged = liberty.read(CASES / "compare_aged.lib")
    found = [(f.table, f.index, f.fresh, f.aged) for f in checks.aged_against_fresh(fresh, aged, ["ff_x"])]
    assert found == [("cell_rise", (0, 1), 0.20, 0.19), ("rise_transition", (1, 0), 0.07, 0.06)]
    swapped = [(f.table, f.index) for f in checks.aged_against_fresh(aged, fresh, ["ff_x"])]
    assert swapped == [("cell_rise", (0, 0)), ("cell_rise", (1, 1)), ("rise_transition", (0, 1)), ("rise_transition", (1, 1))]


def test_faster_entry_key():
    fresh = liberty.read(CASES / "compare_fresh.lib")
    aged = liberty.read(CASES / "compare_aged.lib")
    first = checks.aged_against_fresh(fresh, aged, ["ff_x"])[0]
    assert first.key("aged_5y") == "twilight:aged-vs-fresh:ff_x/aged_5y/CK-Q/cell_rise"


def test_missing_table_fails(tmp_path):
    text = (CASES / "compare_aged.lib").read_text()
    start = text.index("        rise_transition")
    end = text.index("        }\n", start) + len("        }\n")
    aged = liberty.parse(text[:start] + text[end:], "cut.lib")
    with pytest.raises(CheckError, match="different tables"):
        checks.aged_against_fresh(liberty.read(CASES / "compare_fresh.lib"), aged, ["ff_x"])


def test_missing_cell_fails():
    fresh = liberty.read(CASES / "compare_fresh.lib")
    with pytest.raises(liberty.LibertyError, match="no group cell"):
        checks.aged_against_fresh(fresh, fresh, ["ff_y"])


def aged_vs_fresh_folders(tmp_path):
    for name, case in (("tt", "compare_fresh.lib"), ("aged_5y", "compare_aged.lib")):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / case, tmp_path / name / case)
    return tmp_path / "tt", tmp_path / "aged_5y"


@pytest.mark.parametrize("listed, status", [(0, 1), (1, 1), (2, 0)])
def test_aged_vs_fresh_status_fails_until_every_faster_entry_is_listed(tmp_path, capsys, listed, status):
    fresh, aged = aged_vs_fresh_folders(tmp_path)
    keys = ["twilight:aged-vs-fresh:ff_x/aged_5y/CK-Q/cell_rise",
            "twilight:aged-vs-fresh:ff_x/aged_5y/CK-Q/rise_transition"]
    pending = write(tmp_path / "pending", "".join(f"{key}  faster when aged\n" for key in keys[:listed]))
    args = SimpleNamespace(fresh=fresh, aged=aged, cells=["ff_x"], pending=pending, window=False)
    assert checks.run_aged_vs_fresh(args) == status
    assert f"2 entries faster than fresh, 0 clear and preset arcs left out, {2 - listed} not as" in capsys.readouterr().out


# error histograms

def reference_csv(tmp_path, rows):
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"c,CLK-Q,rising_edge,{kind},0 {i},{own},{kit}" for i, (kind, own, kit) in enumerate(rows)]
    return write(tmp_path / "reference.csv", "\n".join(lines) + "\n")


def test_histograms_median_worst_and_bins(tmp_path):
    # errors of -3, +2 exactly (on a bin edge) and +12 percent, in two orders
    for rows in ([("cell_rise", 97, 100), ("cell_rise", 102, 100), ("cell_rise", 112, 100)],
                 [("cell_rise", 112, 100), ("cell_rise", 102, 100), ("cell_rise", 97, 100)]):
        figures = checks.histograms(checks.read_reference(reference_csv(tmp_path, rows)))["cell_rise"]
        assert figures["count"] == 3
        assert figures["median"] == pytest.approx(2.0)
        assert figures["worst"] == pytest.approx(12.0)
        labels = [checks.bin_label(k) for k, c in enumerate(figures["bins"]) for _ in range(c)]
        assert labels == ["-5 to -2", "2 to 5", "10 to 20"]


def test_worst_keeps_its_sign(tmp_path):
    rows = [("cell_fall", 80, 100), ("cell_fall", 115, 100)]
    figures = checks.histograms(checks.read_reference(reference_csv(tmp_path, rows)))["cell_fall"]
    assert figures["worst"] == pytest.approx(-20.0)
    assert figures["median"] == pytest.approx(-2.5)


def constraint_csv(tmp_path, rows):
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"c,CLK-D,{kind.split()[0]},{kind.split()[1]},0 {i},{own},{kit}" for i, (kind, own, kit) in enumerate(rows)]
    return write(tmp_path / "reference.csv", "\n".join(lines) + "\n")


def test_constraint_rows_are_told_apart_in_ps_with_zero_and_negative_kit_values(tmp_path):
    # differences of +3, -1 and -7.5 ps, in two orders; the kit's values include 0 and a negative one
    for rows in ([("hold_rising rise_constraint", -17.0, -20.0), ("hold_rising rise_constraint", -1.0, 0.0),
                  ("hold_rising rise_constraint", 2.5, 10.0)],
                 [("hold_rising rise_constraint", 2.5, 10.0), ("hold_rising rise_constraint", -1.0, 0.0),
                  ("hold_rising rise_constraint", -17.0, -20.0)]):
        found = checks.read_reference(constraint_csv(tmp_path, rows))
        assert checks.histograms(found) == {}
        figures = checks.differences(found)["hold_rising rise_constraint"]
        assert figures["count"] == 3
        assert figures["median"] == pytest.approx(-1.0)
        assert figures["worst"] == pytest.approx(-7.5)


def test_setup_and_hold_are_kept_apart_from_the_delay_tables(tmp_path):
    path = write(tmp_path / "reference.csv", "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                 "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                 "c,CLK-D,setup_rising,rise_constraint,0 0,40,50\n"
                 "c,CLK-D,hold_rising,rise_constraint,0 0,-10,-12\n")
    found = checks.read_reference(path)
    assert list(checks.histograms(found)) == ["cell_rise"]
    assert {k: f["worst"] for k, f in checks.differences(found).items()} == \
        {"hold_rising rise_constraint": pytest.approx(2.0), "setup_rising rise_constraint": pytest.approx(-10.0)}


@pytest.mark.parametrize("text", [
    "cell,arc,table\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,CLK-Q,rising_edge,cell_rise,0 0,abc,100\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,CLK-Q,rising_edge,cell_rise,0 0,100,0\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\n",
    "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,CLK-D,setup_rising,rise_constraint,0 0,40\n",
])
def test_garbled_reference_fails(tmp_path, text):
    with pytest.raises(CheckError):
        checks.read_reference(write(tmp_path / "reference.csv", text))


# fastest twin

def twin_folders(tmp_path, main, twin):
    (tmp_path / "fastest").mkdir()
    shutil.copy(CASES / main, tmp_path / "main.lib")
    shutil.copy(CASES / twin, tmp_path / "fastest" / "twin.lib")

    return SimpleNamespace(libs=[tmp_path], cells=["ff_x"])


@pytest.mark.parametrize("main, twin", [("compare_fresh.lib", "compare_aged.lib"),
                                        ("compare_aged.lib", "compare_fresh.lib")])
def test_twin_slower_than_main_fails_in_both_orders(tmp_path, capsys, main, twin):
    assert checks.run_fastest_twin(twin_folders(tmp_path, main, twin)) == 1
    assert "entries slower than the main library: FAIL" in capsys.readouterr().out


def test_twin_equal_to_main_passes(tmp_path):
    assert checks.run_fastest_twin(twin_folders(tmp_path, "compare_fresh.lib", "compare_fresh.lib")) == 0


def test_missing_twin_fails(tmp_path):
    shutil.copy(CASES / "compare_fresh.lib", tmp_path / "main.lib")

    args = SimpleNamespace(libs=[tmp_path], cells=["ff_x"])
    with pytest.raises(LibertyError, match="expected one library, found 0"):
        checks.run_fastest_twin(args)


# Yosys mapping

def test_mapping_fails_when_our_flip_flop_loses_its_clear(tmp_path):
    text = (CASES / "clear_ff_other.lib").read_text().replace("other_dfrbp", "sg13g2_dfrbp_1")
    (tmp_path / "no_clear.lib").write_text(text.replace('      clear : "!RESET_B" ;\n', ""))

    args = SimpleNamespace(libs=[tmp_path])
    with pytest.raises(CheckError, match="its ff group has no clear"):
        checks.run_yosys_map(args)


def test_mapping_fails_when_registers_land_on_another_cell(tmp_path, capsys):
    # the same flip-flop under another name and a smaller area takes the registers
    text = (CASES / "clear_ff_other.lib").read_text()
    start, end = text.index("  cell (other_dfrbp)"), text.rindex("}")
    ours = text[start:end].replace("other_dfrbp", "sg13g2_dfrbp_1").replace("area : 10 ;", "area : 100 ;")
    (tmp_path / "two.lib").write_text(text[:end] + ours + "}\n")

    args = SimpleNamespace(libs=[tmp_path])
    assert checks.run_yosys_map(args) == 1
    assert "0 of 4 registers on our cells" in capsys.readouterr().out


def test_mapping_fails_with_generic_cells_left(tmp_path, capsys):
    # an active-high clear needs an inverter that the library does not hold
    text = (CASES / "clear_ff_other.lib").read_text().replace("other_dfrbp", "sg13g2_dfrbp_1")
    (tmp_path / "high_clear.lib").write_text(text.replace('clear : "!RESET_B"', 'clear : "RESET_B"'))

    args = SimpleNamespace(libs=[tmp_path])
    assert checks.run_yosys_map(args) == 1
    assert "4 generic cells left: FAIL" in capsys.readouterr().out


def test_mapping_is_not_asked_of_a_library_without_our_flip_flops(tmp_path, capsys):
    shutil.copy(CASES / "clear_ff_other.lib", tmp_path / "other.lib")

    args = SimpleNamespace(libs=[tmp_path])
    assert checks.run_yosys_map(args) == 0
    assert "N/A" in capsys.readouterr().out


def test_mapping_is_not_asked_of_a_latch_library(tmp_path, capsys):
    shutil.copy(CASES / "latch_only.lib", tmp_path / "latches.lib")

    args = SimpleNamespace(libs=[tmp_path])
    assert checks.run_yosys_map(args) == 0
    assert "N/A, the library holds none of our flip-flops with clear" in capsys.readouterr().out


def test_mapping_fails_on_a_garbled_library(tmp_path):
    shutil.copy(CASES / "liberty_garbled.lib", tmp_path / "garbled.lib")

    args = SimpleNamespace(libs=[tmp_path])
    with pytest.raises(CheckError):
        checks.run_yosys_map(args)


def test_mapping_fails_on_an_empty_folder(tmp_path):
    args = SimpleNamespace(libs=[tmp_path])
    with pytest.raises(CheckError, match="no library"):
        checks.run_yosys_map(args)


# clear arcs left out of an aged library

def without_clear(text, name):
    """The library text under another name, with its clear timing group cut out."""
    start = text.index("      timing () {\n        related_pin : \"RN\"")
    end = text.index("\n      }\n", text.index("fall_transition", start)) + len("\n      }\n")
    return text[:start].replace("library (compare_fresh_clear)", f"library ({name})") + text[end:]


def clear_folders(tmp_path, aged_text):
    for name, text in (("tt", (CASES / "compare_fresh_clear.lib").read_text()), ("aged_5y", aged_text)):
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.lib").write_text(text)
    return tmp_path / "tt", tmp_path / "aged_5y"


def test_absent_clear_arc_is_named_and_fails_where_no_absence_is_allowed():
    fresh = liberty.read(CASES / "compare_fresh_clear.lib")
    aged = liberty.parse(without_clear((CASES / "compare_fresh_clear.lib").read_text(), "aged"), "aged.lib")
    absent = []
    assert checks.aged_against_fresh(fresh, aged, ["ff_x"], absent) == []
    assert absent == [("ff_x", "RN", "Q")]
    with pytest.raises(CheckError, match="different tables"):
        checks.aged_against_fresh(fresh, aged, ["ff_x"])


def test_half_of_a_clear_arc_fails():
    text = (CASES / "compare_fresh_clear.lib").read_text()
    start = text.index("        fall_transition")
    end = text.index("        }\n", start) + len("        }\n")
    aged = liberty.parse(text[:start] + text[end:], "half.lib")
    with pytest.raises(CheckError, match="part of the clear arc RN to Q"):
        checks.aged_against_fresh(liberty.read(CASES / "compare_fresh_clear.lib"), aged, ["ff_x"], [])


KEY = "twilight:aged-vs-fresh:ff_x/aged_5y/RN-Q"


@pytest.mark.parametrize("absent, listed, window, status", [
    (True, False, False, 1),      # left out and not listed
    (True, True, False, 0),       # left out and listed
    (False, True, False, 1),      # listed, yet the release library holds it
    (False, True, True, 0),       # listed, held by a window, which holds only some entries
    (False, False, False, 0),
])
def test_left_out_clear_arc_must_be_listed_exactly(tmp_path, capsys, absent, listed, window, status):
    text = (CASES / "compare_fresh_clear.lib").read_text()
    fresh, aged = clear_folders(tmp_path, without_clear(text, "aged") if absent else text)
    pending = write(tmp_path / "pending", f"{KEY}  left out at five years\n" if listed else "# none\n")
    args = SimpleNamespace(fresh=fresh, aged=aged, cells=["ff_x"], pending=pending, window=window)
    assert checks.run_aged_vs_fresh(args) == status
    out = capsys.readouterr().out
    assert (f"left out when aged ({'listed' if listed else 'NOT LISTED'}): {KEY}" in out) == absent


# main library and fastest twin in OpenSTA

SAMPLE = Path(__file__).parent.parent / "libs" / "twilight_sg13g2_typ_1p20V_25C_fresh_ci_window.lib"


def pair_folder(place, cut_pin=None):
    """The committed fresh window library and a twin of it under its own name, from which the
    timing groups of one output may be cut."""
    (place / "fastest").mkdir(parents=True)
    shutil.copy(SAMPLE, place / "main.lib")
    twin = liberty.read(SAMPLE)
    twin.names = ["pair_twin"]
    if cut_pin:
        pin = twin.find("cell", "sg13g2_dfrbp_1").find("pin", cut_pin)
        pin.groups = [group for group in pin.groups if group.type != "timing"]
    (place / "fastest" / "twin.lib").write_text(liberty.write(twin))
    return place


def test_twin_without_a_group_of_its_main_library_fails_in_opensta(tmp_path, capsys):
    assert checks.run_sta_pair(SimpleNamespace(libs=[pair_folder(tmp_path / "same")])) == 0
    assert checks.run_sta_pair(SimpleNamespace(libs=[pair_folder(tmp_path / "cut", "Q_N")])) == 1
    assert "Warning 1111" in capsys.readouterr().out


def test_folder_without_a_twin_fails(tmp_path):
    shutil.copy(CASES / "compare_fresh_clear.lib", tmp_path / "main.lib")
    with pytest.raises(CheckError, match="one library and one fastest twin, found 1 and 0"):
        checks.sta_pair(tmp_path)


# every written delay arc an OpenSTA edge

PARTS = Path(__file__).parent.parent / "libs" / "parts"


@pytest.mark.parametrize("part", sorted(PARTS.glob("**/*.lib")), ids=lambda p: p.relative_to(PARTS).as_posix())
def test_every_delay_arc_of_a_committed_part_is_an_opensta_edge(part):
    count, missing = checks.sta_edges(part)
    assert count and missing == []


def test_clear_and_preset_arcs_each_become_their_edge():
    assert checks.sta_edges(CASES / "edges_reset_ff.lib") == (4, [])


def test_reset_to_the_rising_output_typed_clear_has_no_edge(tmp_path):
    text = (CASES / "edges_reset_ff.lib").read_text().replace("timing_type : preset", "timing_type : clear")
    count, missing = checks.sta_edges(write(tmp_path / "clear_qn.lib", text))
    assert (count, missing) == (4, ["ff_x RN -> QN (clear, output ^)"])


def test_reset_to_the_falling_output_typed_preset_has_no_edge(tmp_path, capsys):
    text = (CASES / "edges_reset_ff.lib").read_text().replace("timing_type : clear", "timing_type : preset")
    path = write(tmp_path / "preset_q.lib", text)
    assert checks.run_sta_edges(SimpleNamespace(libs=[CASES / "edges_reset_ff.lib", path])) == 1
    said = capsys.readouterr().out
    assert "no OpenSTA edge for ff_x RN -> Q (preset, output v)" in said
    assert said.count("FAIL") == 1


def test_edges_of_a_missing_or_arcless_library_fail(tmp_path):
    with pytest.raises(LibertyError):
        checks.sta_edges(tmp_path / "none.lib")
    with pytest.raises(CheckError, match="no delay arc"):
        checks.sta_edges(CASES / "latch_only.lib")


def test_garbled_report_edges_line_fails():
    assert checks.read_edges("CK -> Q Reg Clk to Q\n  ^ -> v 0.11:0.11\n", "x") == {("CK", "Q"): {("^", "v")}}
    with pytest.raises(CheckError, match="unparsed OpenSTA line"):
        checks.read_edges("CK -> Q Reg Clk to Q\n  ^ -> ? 0.11\n", "x")
    with pytest.raises(CheckError, match="unparsed OpenSTA line"):
        checks.read_edges("  ^ -> v 0.11:0.11\n", "x")


def test_edges_without_opensta_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not found on PATH"):
        checks.sta_edges(CASES / "edges_reset_ff.lib")
