"""Reports kept a section a cell: a build of some cells keeps the others, a garbled report fails
at its line, and a report of the layout before sections keeps its rows."""

from pathlib import Path

import pytest

from twilight import (ageing, characterise, end_of_life, gate, loading, margin, parts, reference_point, sections,
                      step_error)
from twilight.end_of_life import Anchor, Life, Removal

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ONE, TWO = "sg13g2_dfrbp_1", "sg13g2_dfrbp_2"
WRITERS = [(end_of_life, "end_of_life.md"), (gate, "constraint_gate.md"), (loading, "output_loading.md"),
           (margin, "margin.md"), (reference_point, "reference_point.md"), (step_error, "step_error.md")]


def old_reader(module):
    return step_error.old_sections if module is step_error else sections.split_rows


def results(age):
    stopped, longest = end_of_life.clocks(characterise.setup_from_header())
    kept = Anchor("kept", ageing.load())
    lives = [Life("", stopped, kept, age, "deck: Q crosses 0.6 V 4 times, expected 3"),
             Life("", longest, kept, age + 0.5, "deck: Q crosses 0.6 V 4 times, expected 3")]
    return lives, [Removal("R", "XN13", True, 1.0, 12.5e3, 0.0555, later=age + 0.25)]


def write_both(path):
    text = end_of_life.report({ONE: results(6.5), TWO: results(7.0)}, [ONE, TWO], "`make lib` build first")
    path.write_text(text)
    return text


# a build of some cells

def test_a_build_of_one_cell_keeps_the_other_cells_section(tmp_path):
    path = tmp_path / "end_of_life.md"
    write_both(path)
    before = sections.read(path, end_of_life.NAME)
    text = end_of_life.report({TWO: results(8.0)}, [TWO], "`make lib` build second", before)
    path.write_text(text)
    after = sections.read(path, end_of_life.NAME)
    assert after[ONE] == before[ONE]
    assert after[TWO] != before[TWO]
    assert after[TWO][2] == f"Made by `make lib` build second: `twilight checks end-of-life --cells {TWO}`."
    assert after[ONE][2].startswith("Made by `make lib` build first: ")
    assert parts.end_of_life_ages(path) == {ONE: 6.5, TWO: 8.0}


def test_sections_follow_the_cell_names_whatever_order_they_were_built_in(tmp_path):
    first = end_of_life.report({ONE: results(6.5)}, [ONE], "a")
    path = tmp_path / "end_of_life.md"
    path.write_text(first)
    text = end_of_life.report({TWO: results(7.0)}, [TWO], "b", sections.read(path, end_of_life.NAME))
    assert text.index(f"## {ONE}") < text.index(f"## {TWO}")
    path.write_text(end_of_life.report({TWO: results(7.0)}, [TWO], "b"))
    text = end_of_life.report({ONE: results(6.5)}, [ONE], "a", sections.read(path, end_of_life.NAME))
    assert text.index(f"## {ONE}") < text.index(f"## {TWO}")


def test_step_error_keeps_the_other_cells_section_and_its_inputs_line(tmp_path):
    path = tmp_path / "step_error.md"
    rows = [("tt", "clock slew 18.6 ps", ("Q", "rise", 1e-15, 0), "delay", 1e-11, 1e-11, 0.0, 0.2e-12, "pass")]
    path.write_text(step_error.report(ONE, rows, [], "one", {"a": "1" * 64}, "build first"))
    path.write_text(step_error.report(TWO, rows, [], "two", {"a": "2" * 64}, "build second",
                                      sections.read(path, step_error.NAME, step_error.old_sections)))
    assert step_error.recorded(path, ONE) == (step_error.combined({"a": "1" * 64}), "PASS")
    assert step_error.recorded(path, TWO) == (step_error.combined({"a": "2" * 64}), "PASS")
    assert step_error.recorded_inputs(path, ONE) == {"a": "1" * 64}
    assert step_error.recorded(path, "sg13g2_dfrbpq_1")[0] is None


def test_no_report_is_no_section(tmp_path):
    assert sections.read(tmp_path / "none.md", end_of_life.NAME) == {}


# garbled reports

def spoil_and_read(tmp_path, spoil):
    path = tmp_path / "end_of_life.md"
    lines = write_both(path).splitlines()
    spoil(lines)
    path.write_text("\n".join(lines) + "\n")
    return path, lines


def line_of(lines, start):
    return next(number for number, line in enumerate(lines, 1) if line.startswith(start))


def cut_table_line(lines):
    number = line_of(lines, f"| {TWO} | stopped")
    lines[number - 1] = lines[number - 1].rstrip("|").rstrip()


def move_a_row(lines):
    number = line_of(lines, f"| {TWO} | stopped")
    row = lines.pop(number - 1)
    lines.insert(line_of(lines, f"| {ONE} | stopped"), row)


def drop_second_head(lines):
    lines.pop(line_of(lines, f"## {TWO}") - 1)


def drop_first_head(lines):
    lines.pop(line_of(lines, f"## {ONE}") - 1)


def drop_made_by(lines):
    lines.pop(line_of(lines, "Made by ") - 1)


def short_row(lines):
    number = line_of(lines, f"| {TWO} | stopped")
    lines[number - 1] = f"| {TWO} | stopped clock |"


def foreign_head(lines):
    lines[line_of(lines, f"## {TWO}") - 1] = "## two words"


def second_section(lines):
    start = line_of(lines, f"## {ONE}") - 1
    end = line_of(lines, f"## {TWO}") - 1
    lines[end:end] = lines[start:end]


@pytest.mark.parametrize("spoil, message, row", [
    (cut_table_line, "cannot read the table line", f"| {TWO} | stopped"),
    (move_a_row, f"a row of {TWO} in the section of {ONE}", f"| {TWO} | stopped"),
    (drop_second_head, f"a row of {TWO} in the section of {ONE}", f"| {TWO} | stopped"),
    (drop_first_head, "a table line before the first section head", "| cell | clock"),
    (drop_made_by, f"the section of {ONE} does not name the run", f"## {ONE}"),
    (short_row, "2 columns", f"| {TWO} | stopped"),
    (foreign_head, "does not head the section of a cell", "## two words"),
    (second_section, f"a second section of {ONE}", f"## {ONE}"),
])
def test_a_garbled_report_fails_naming_file_and_line(tmp_path, spoil, message, row):
    path, lines = spoil_and_read(tmp_path, spoil)
    numbers = [number for number, line in enumerate(lines, 1) if line.startswith(row)]
    with pytest.raises(sections.SectionError, match=message) as caught:
        sections.read(path, end_of_life.NAME)
    assert any(str(caught.value).startswith(f"{path}:{number}: ") for number in numbers)


def test_a_writer_stops_before_writing_over_a_garbled_report(tmp_path, monkeypatch):
    path, lines = spoil_and_read(tmp_path, cut_table_line)
    text = path.read_text()
    monkeypatch.setattr(end_of_life, "scan", lambda *arguments, **options: pytest.fail("ran before reading"))
    args = type("Args", (), {"cells": [ONE], "jobs": 1, "report": str(path), "made_by": "x"})
    with pytest.raises(sections.SectionError):
        end_of_life.command(args)
    assert path.read_text() == text


def test_a_report_of_another_check_fails(tmp_path):
    path = tmp_path / "end_of_life.md"
    write_both(path)
    with pytest.raises(sections.SectionError, match=rf"{path}:1: not a report of `twilight checks margin`"):
        sections.read(path, margin.NAME)


def test_an_unreadable_report_fails(tmp_path):
    path = tmp_path / "end_of_life.md"
    path.write_bytes(b"\xff\xfe garbled")
    with pytest.raises(sections.SectionError, match="cannot read the report"):
        sections.read(path, end_of_life.NAME)


@pytest.mark.parametrize("old, new, marks, message", [
    ("| sg13g2_dfrbpq_1 | 6.75 |", "| sg13g2_dfrbp_4 | 6.75 |", lambda line: line.startswith("| sg13g2_dfrbp_4"),
     "a row of sg13g2_dfrbp_4"),
    ("| resistor of XN12 | 6.69 |", "| resistor of XN12 | 6.69", lambda line: line.endswith("XN12 | 6.69"),
     "cannot read the table line"),
])
def test_an_old_report_with_a_foreign_or_garbled_row_fails(tmp_path, old, new, marks, message):
    path = tmp_path / "end_of_life.md"
    text = (CASES / "end_of_life_before_sections.md").read_text()
    assert old in text
    text = text.replace(old, new)
    path.write_text(text)
    number = next(n for n, line in enumerate(text.splitlines(), 1) if marks(line))
    with pytest.raises(sections.SectionError, match=rf"{path}:{number}: {message}"):
        sections.read(path, end_of_life.NAME)


# the layout before sections

def test_an_old_report_keeps_every_row_in_its_cells_section(tmp_path):
    path = tmp_path / "end_of_life.md"
    path.write_text((CASES / "end_of_life_before_sections.md").read_text())
    found = sections.read(path, end_of_life.NAME)
    assert sorted(found) == [ONE, "sg13g2_dfrbpq_1"]
    old_rows = [line for line in path.read_text().splitlines() if line.startswith("| sg13g2")]
    for name, body in found.items():
        assert body[0] == f"## {name}"
        assert body[2].startswith("Made by `twilight checks end-of-life --cells sg13g2_dfrbp_1 sg13g2_dfrbpq_1` ")
        assert [line for line in body if line.startswith("| sg13g2")] == [row for row in old_rows
                                                                          if row.startswith(f"| {name} |")]
        assert "### Device that fails first" in body

    # a build of the other cell writes the new layout and keeps both old sections
    path.write_text(end_of_life.report({TWO: results(7.0)}, [TWO], "build", found))
    again = sections.read(path, end_of_life.NAME)
    assert again[ONE] == found[ONE] and again["sg13g2_dfrbpq_1"] == found["sg13g2_dfrbpq_1"]
    assert parts.end_of_life_ages(path) == {ONE: 6.56, "sg13g2_dfrbpq_1": 6.75, TWO: 7.0}


@pytest.mark.parametrize("module, name", WRITERS)
def test_every_committed_report_is_read_and_keeps_its_rows(tmp_path, module, name):
    committed = ROOT / "reports" / name
    found = sections.read(committed, module.NAME, old_reader(module))
    assert found
    old_rows = sorted(line for line in committed.read_text().splitlines() if line.startswith("| "))
    kept = sorted(line for body in found.values() for line in body if line.startswith("| "))
    if module is step_error:
        assert old_rows == kept
    else:
        cell_rows = [row for row in old_rows if row.split("|")[1].strip() in found]
        assert cell_rows and set(cell_rows) <= set(kept)
        assert len([row for row in kept if row.split("|")[1].strip() in found]) == len(cell_rows)

    # written in the new layout, read back the same
    path = tmp_path / name
    path.write_text(sections.join(module.HEAD, found))
    assert sections.read(path, module.NAME, old_reader(module)) == found


def test_the_committed_step_report_keeps_its_inputs_line():
    committed = ROOT / "reports" / "step_error.md"
    digest, verdict = step_error.recorded(committed, ONE)
    assert digest is not None and verdict in ("PASS", "FAIL")
    assert step_error.recorded_inputs(committed, ONE)


def test_the_committed_end_of_life_ages_read_alike_in_both_layouts(tmp_path):
    committed = ROOT / "reports" / "end_of_life.md"
    path = tmp_path / "end_of_life.md"
    path.write_text(sections.join(end_of_life.HEAD, sections.read(committed, end_of_life.NAME)))
    assert parts.end_of_life_ages(path) == parts.end_of_life_ages(committed)


# the least age over the clocks of a cell's section

@pytest.mark.parametrize("first, second", [(6.5, 7.0), (7.0, 6.5)])
def test_end_of_life_is_the_least_over_the_clocks_in_either_order(tmp_path, first, second):
    stopped, longest = end_of_life.clocks(characterise.setup_from_header())
    kept = Anchor("kept", ageing.load())
    lives = [Life("", stopped, kept, first, "x: lost"), Life("", longest, kept, second, "x: lost"),
             Life("", stopped, Anchor("late", ageing.load()), 5.0, "x: lost")]
    path = tmp_path / "end_of_life.md"
    path.write_text(end_of_life.report({ONE: (lives, [])}, [ONE], "build"))
    assert parts.end_of_life_ages(path) == {ONE: 6.5}


def test_a_cell_that_works_at_ten_years_has_no_end_of_life(tmp_path):
    stopped, _ = end_of_life.clocks(characterise.setup_from_header())
    lives = [Life("", stopped, Anchor("kept", ageing.load()), None, "")]
    path = tmp_path / "end_of_life.md"
    path.write_text(end_of_life.report({ONE: (lives, [])}, [ONE], "build"))
    assert parts.end_of_life_ages(path) == {}
