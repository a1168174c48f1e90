"""Per-cell parts: what their inputs sha256 covers, copying a build's parts, and the merge of the
full libraries with its refusals."""

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import cells, checks, characterise, liberty, library, parts
from twilight.characterise import inputs
from twilight.parts import PartError

from test_library import CELL, outcome

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
OTHER = "sg13g2_dfrbp_2"


def netlists(folder):
    """The five-year case netlist as the aged one of both cells."""
    for cell in (CELL, OTHER):
        aged = folder / "netlist" / "aged_5y" / f"{cell}.sp"
        aged.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "sg13g2_dfrbp_1_aged_5y.sp", aged)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of its own."""
    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path / "build")
    netlists(tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture(scope="module")
def whole():
    """The release index: parts are copied only on it."""
    return characterise.setup_from_header()


@pytest.fixture(scope="module")
def small():
    full = characterise.setup_from_header(constraints=False)
    return characterise.with_tables(replace(full, slews=full.slews[:2], loads=full.loads[:3]),
                                    {name: [[18.6e-12, 500e-12], [18.6e-12, 2507.4e-12]]
                                     for name in characterise.TABLES})


def built(build, setup, build_id="b1", corners=("tt", "aged_5y")):
    """The parts of CELL in build/lib, main and fastest twin, from made-up records."""
    for corner in corners:
        characterise.write_results([outcome(setup, corner)], setup, folder=build / "char")
        for fastest in (False, True):
            library.build(corner, [CELL], fastest=fastest, build_id=build_id)
    return build / "lib"


def first_line(path):
    return Path(path).read_text().split("\n", 1)[0]


def now(cell, corner):
    return characterise.part_hash(cell, corner)


@pytest.fixture(scope="module")
def made(tmp_path_factory, whole):
    """A build of CELL's parts on the release index, fresh and at five years, and their copy in a
    parts folder, made once."""
    folder = tmp_path_factory.mktemp("made")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise.corners, "BUILD", folder / "build")
        netlists(folder / "build")
        built(folder / "build", whole)
        parts.copy([CELL], dest=folder / "parts")
    return folder


@pytest.fixture
def source(build, made):
    """The made build's libraries in this test's build folder."""
    shutil.copytree(made / "build" / "lib", build / "lib")
    return build / "lib"


@pytest.fixture
def copied(build, made, tmp_path):
    dest = tmp_path / "parts"
    shutil.copytree(made / "parts", dest)
    return dest


def merged(copied, corners=("tt", "aged_5y"), digest=now, ages=None, rows=()):
    return parts.merge(list(corners), folder=copied, digest=digest, ages={} if ages is None else ages, rows=list(rows))


def edit(path, old, new, count=1):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new, count))


# the part's first comment

def test_part_names_command_commit_build_and_inputs(build, small):
    lib = built(build, small)
    for corner in ("tt", "aged_5y"):
        for twin in ("", "fastest/"):
            path = lib / corner / f"{twin}cells" / f"{CELL}.lib"
            line = first_line(path)
            assert re.search(r"--build b1` at commit [0-9a-f]{7}( with uncommitted changes)? from ngspice runs", line), line
            assert line.endswith(f"; build b1; inputs sha256 {now(CELL, corner)} */")
            part = parts.read_part(path, corner, bool(twin))
            assert (part.build, part.digest) == ("b1", now(CELL, corner))


def test_library_of_a_build_id_that_is_no_name_is_refused(build, small):
    characterise.write_results([outcome(small)], small, folder=build / "char")
    with pytest.raises(library.LibraryError, match="not a name"):
        library.build("tt", [CELL], build_id="b 1")


def test_window_library_takes_no_build(build, small):
    with pytest.raises(library.LibraryError, match="no part of a full library"):
        library.build("tt", [CELL], window="ci_window", build_id="b1")


# the inputs sha256

@pytest.fixture
def package(tmp_path, monkeypatch):
    """A copy of the package, whose files a test may change."""
    copy = tmp_path / "package"
    shutil.copytree(inputs.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(inputs, "PACKAGE", copy)
    return copy


@pytest.fixture
def decks(tmp_path, monkeypatch):
    copy = tmp_path / "decks"
    shutil.copytree(inputs.DECKS, copy)
    monkeypatch.setattr(inputs, "DECKS", copy)
    return copy


def hashes():
    return {(cell, corner): now(cell, corner) for cell in (CELL, OTHER) for corner in ("tt", "aged_5y")}


def moved(before, after):
    return sorted(key for key in before if before[key] != after[key])


ALL = [(CELL, "aged_5y"), (CELL, "tt"), (OTHER, "aged_5y"), (OTHER, "tt")]


@pytest.mark.parametrize("name, expected", [
    ("characterise/delay.py", ALL),                  # a measurement module
    ("waveform.py", ALL),                            # crossings and slews
    ("characterise/records.py", ALL),                # reduces records
    ("library.py", ALL),                             # the part writer
    ("liberty.py", ALL),
    ("ageing.py", [(CELL, "aged_5y"), (OTHER, "aged_5y")]),   # the ageing model: aged parts only
    ("checks.py", []),
    ("parts.py", []),
])
def test_part_hash_moves_with_the_code_that_its_numbers_depend_on(build, package, name, expected):
    before = hashes()
    with open(package / name, "a") as handle:
        handle.write("\n# changed\n")
    assert moved(before, hashes()) == expected


def test_module_of_another_cell_kind_leaves_the_flip_flops_alone(build, package, monkeypatch):
    before = hashes()
    (package / "characterise" / "latch_search.py").write_text("# a search that only latch jobs run\n")
    monkeypatch.setitem(inputs.CODE, "characterise/latch_search.py", ("job", ("latch_constraint",)))
    assert moved(before, hashes()) == []
    assert "twilight/characterise/latch_search.py" in inputs.code_digests(["latch_constraint"], ("job",))


def test_module_missing_from_the_code_list_stops_every_hash(build, package):
    (package / "characterise" / "latch_search.py").write_text("# a search that only latch jobs run\n")
    with pytest.raises(inputs.InputError, match="latch_search.py .* is not in the code list"):
        now(CELL, "tt")


def test_code_list_names_every_file_of_the_package():
    assert sorted(inputs.CODE) == inputs.package_files(inputs.PACKAGE)


def test_part_hash_moves_with_a_deck_template(build, decks):
    before = hashes()
    edit(decks / "delay.sp", ".temp 25", ".temp 25\n.option reltol=1e-4")
    assert moved(before, hashes()) == ALL


def test_part_hash_moves_with_the_aged_netlist_alone(build):
    before = hashes()
    edit(build / "netlist" / "aged_5y" / f"{CELL}.sp", "\n.ends", "\nR_extra a b 1e12\n.ends")
    assert moved(before, hashes()) == [(CELL, "aged_5y")]


def test_part_hash_leaves_out_the_aged_netlist_comments(build):
    before = hashes()
    path = build / "netlist" / "aged_5y" / f"{CELL}.sp"
    path.write_text("* written in another clone at /elsewhere\n" + path.read_text())
    assert moved(before, hashes()) == []


def test_part_hash_moves_with_a_model_file(build, monkeypatch):
    before = hashes()
    original = inputs.read

    def read(path, what):
        data = original(path, what)
        return data + b"\n* changed\n" if Path(path).name == "cornerMOSlv.lib" else data

    monkeypatch.setattr(inputs, "read", read)
    assert moved(before, hashes()) == ALL


def test_model_files_hold_the_corner_library_its_sections_and_the_spiceinit():
    names = inputs.model_files({"delay.sp": (inputs.DECKS / "delay.sp").read_bytes()})
    assert f"{inputs.kit.KIT}/libs.tech/ngspice/models/cornerMOSlv.lib" in names
    assert f"{inputs.kit.KIT}/libs.tech/ngspice/.spiceinit" in names
    assert len(names) > 3


def test_part_hash_moves_with_the_ngspice_release():
    assert characterise.part_hash(CELL, "tt", "ngspice-44 : x") != characterise.part_hash(CELL, "tt", "ngspice-45 : x")


@pytest.mark.parametrize("line", ["", "ngspice-", "Circuit level simulation program", "ngspice : 45"])
def test_unreadable_ngspice_release_fails(line):
    with pytest.raises(inputs.InputError, match="release number"):
        inputs.ngspice_release(line)


def test_part_hash_moves_with_the_cell_entry_of_that_cell_alone(build, monkeypatch):
    before = hashes()
    original = cells.get

    def get(name):
        cell = original(name)
        return replace(cell, levels={**cell.levels, "SPARE": 1}) if name == CELL else cell

    monkeypatch.setattr(cells, "get", get)
    assert moved(before, hashes()) == [(CELL, "aged_5y"), (CELL, "tt")]


def test_part_hash_moves_with_the_index_of_that_cell_alone(build, monkeypatch):
    before = hashes()
    original = inputs.index_groups

    def index_groups():
        groups = original()
        own = {name: [d_slews[:-1] + [d_slews[-1] * 1.01], clock_slews] for name, (d_slews, clock_slews)
               in groups[""].items()}
        return {**groups, OTHER: own}

    monkeypatch.setattr(inputs, "index_groups", index_groups)
    assert moved(before, hashes()) == [(OTHER, "aged_5y"), (OTHER, "tt")]


def test_index_text_holds_the_delay_index_and_the_constraint_tables():
    text = json.loads(inputs.index_text(CELL))
    setup = characterise.setup_from_header(cell=CELL)
    assert (text["slews"], text["loads"]) == (setup.slews, setup.loads)
    assert text["constraint tables"] == {name: [list(axis) for axis in axes] for name, axes in setup.tables.items()}


def test_part_hash_is_the_same_in_another_clone(tmp_path):
    """The tracked files as they stand here, in another folder: names in the hash are relative."""
    clone = tmp_path / "clone"
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        if (ROOT / name).is_file():
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, clone / name)
    script = ("from twilight import characterise\n"
              f"print(characterise.part_hash('{CELL}', 'tt'), characterise.part_hash('{OTHER}', 'tt'))\n")
    environment = {**os.environ, "PYTHONPATH": str(clone)}
    there = subprocess.run([sys.executable, "-c", script], cwd=clone, env=environment, capture_output=True,
                           text=True, check=True).stdout.split()
    assert there == [now(CELL, "tt"), now(OTHER, "tt")]


# make parts

def test_copy_takes_every_part_of_the_cell_and_drops_its_older_ones(build, source, tmp_path):
    dest = tmp_path / "parts"
    stray = [dest / "aged_10y" / f"{CELL}.lib", dest / "aged_10y" / "fastest" / f"{CELL}.lib"]
    other = dest / "tt" / f"{OTHER}.lib"
    for path in stray + [other]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("older\n")
    written = parts.copy([CELL], dest=dest)
    assert sorted(path.relative_to(dest).as_posix() for path in written) == sorted([
        f"aged_5y/{CELL}.lib", f"aged_5y/fastest/{CELL}.lib", f"tt/{CELL}.lib", f"tt/fastest/{CELL}.lib"])
    assert not any(path.exists() for path in stray) and other.read_text() == "older\n"
    assert (dest / "tt" / f"{CELL}.lib").read_text() == (build / "lib" / "tt" / "cells" / f"{CELL}.lib").read_text()


def test_copy_refuses_a_part_off_the_release_index(build, small, tmp_path):
    built(build, small)
    with pytest.raises(PartError, match=f"{CELL}.lib.*not the whole release index"):
        parts.copy([CELL], dest=tmp_path / "parts")
    assert not (tmp_path / "parts").exists()


def test_copy_refuses_a_stale_part(build, source, tmp_path):
    with pytest.raises(PartError, match=f"{CELL} aged_5y: the part .* rebuild it"):
        parts.copy([CELL], dest=tmp_path / "parts", digest=lambda cell, corner: now(cell, corner) + "0"
                   if corner == "aged_5y" else now(cell, corner))


def test_copy_refuses_a_build_without_the_fresh_part(build, source, tmp_path):
    shutil.rmtree(source / "tt")
    with pytest.raises(PartError, match="no fresh part"):
        parts.copy([CELL], dest=tmp_path / "parts")


def test_copy_refuses_parts_of_two_builds(build, source, tmp_path):
    for path in (source / "aged_5y").rglob(f"{CELL}.lib"):
        edit(path, "--build b1`", "--build b2`")
        edit(path, "; build b1;", "; build b2;")
    with pytest.raises(PartError, match="2 builds \\(b1, b2\\)"):
        parts.copy([CELL], dest=tmp_path / "parts")


# make merge

def test_merge_writes_each_library_and_twin_from_the_parts(build, copied):
    written, stale, wrong = merged(copied)
    assert (stale, wrong) == ({}, [])
    assert sorted(path.relative_to(build / "lib").as_posix() for path in written) == sorted(
        f"{corner}/{twin}{library.library_name(corner, bool(twin))}.lib"
        for corner in ("tt", "aged_5y") for twin in ("", "fastest/"))
    tree = liberty.read(written[0])
    part = liberty.read(copied / "tt" / f"{CELL}.lib")
    assert not liberty.difference(tree, part)
    assert "Generated by `twilight parts merge`" in first_line(written[0]) and "of build b1" in first_line(written[0])


def test_merge_of_two_cells_holds_both(build, copied):
    twin_of_other(copied)
    written, stale, wrong = merged(copied, digest=as_first)
    assert (stale, wrong) == ({}, [])
    for path in written:
        assert [liberty.unquote(group.names[0]) for group in liberty.read(path).findall("cell")] == [CELL, OTHER]


def test_merge_refuses_a_garbled_part(copied):
    path = copied / "aged_5y" / "fastest" / f"{CELL}.lib"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(PartError, match=re.escape(str(path))):
        merged(copied)


def test_merge_refuses_a_part_without_its_first_comment(copied):
    path = copied / "tt" / f"{CELL}.lib"
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(PartError, match=re.escape(f"{path}:1: the first comment")):
        merged(copied)


def test_merge_refuses_a_part_whose_comment_names_two_builds(copied):
    path = copied / "tt" / f"{CELL}.lib"
    edit(path, "--build b1`", "--build b9`")
    with pytest.raises(PartError, match="names build b9 and the comment build b1"):
        merged(copied)


def test_merge_refuses_a_cell_outside_cells_toml(copied):
    path = copied / "tt" / f"{CELL}.lib"
    other = path.with_name("sg13g2_nocell_1.lib")
    other.write_text(path.read_text().replace(f"cell ({CELL})", "cell (sg13g2_nocell_1)"))
    with pytest.raises(PartError, match=re.escape(str(other)) + ".*sg13g2_nocell_1"):
        merged(copied)


def test_merge_refuses_a_part_that_holds_another_cell(copied):
    path = copied / "tt" / f"{CELL}.lib"
    path.rename(path.with_name(f"{OTHER}.lib"))
    with pytest.raises(PartError, match=f"{OTHER}.lib: holds the cells {CELL}, expected {OTHER} alone"):
        merged(copied)


def test_merge_refuses_a_part_under_the_library_name_of_another_corner(copied):
    path = copied / "tt" / f"{CELL}.lib"
    target = copied / "aged_5y" / f"{CELL}.lib"
    shutil.copy(path, target)
    with pytest.raises(PartError, match=f"{re.escape(str(target))}:.* is not {library.library_name('aged_5y')}"):
        merged(copied)


def test_merge_refuses_a_stray_file(copied):
    stray = copied / "tt" / "notes.txt"
    stray.write_text("x\n")
    with pytest.raises(PartError, match=re.escape(str(stray))):
        merged(copied)


def twin_of_other(copied):
    """Parts of the second cell beside the first, as copies of them; it reads the first cell's
    inputs sha256 as its own (as_first)."""
    for path in copied.rglob(f"{CELL}.lib"):
        path.with_name(f"{OTHER}.lib").write_text(path.read_text().replace(f"cell ({CELL})", f"cell ({OTHER})"))
    return copied / "tt" / f"{OTHER}.lib"


def as_first(cell, corner):
    return now(CELL, corner)


def test_merge_refuses_two_templates_of_one_name_with_different_indexes(copied):
    path = twin_of_other(copied)
    text = path.read_text()
    template = re.search(r'lu_table_template \("?(\w+)"?\) \{\s*variable_1[^}]*index_1 \("([^"]+)"\)', text)
    first = template.group(2).split(",")[0]
    changed = text.replace(template.group(0), template.group(0).replace(f'index_1 ("{first},',
                                                                         f'index_1 ("{float(first) * 0.5:g},'))
    path.write_text(changed)
    with pytest.raises(PartError, match=f"{re.escape(str(path))}.*{template.group(1)}.* differs"):
        merged(copied, digest=as_first)


def test_merge_refuses_headers_that_differ(copied):
    path = twin_of_other(copied)
    edit(path, "nom_voltage : 1.2", "nom_voltage : 1.3")
    with pytest.raises(PartError, match=f"{re.escape(str(path))}.*nom_voltage"):
        merged(copied, digest=as_first)


def test_merge_takes_headers_that_differ_in_their_first_comment(copied):
    path = twin_of_other(copied)
    edit(path, "the part of", "the part, copied, of")
    written, stale, _ = merged(copied, digest=as_first)
    assert len(written) == 4 and not stale


def test_merge_refuses_parts_of_one_cell_from_two_builds(copied):
    path = copied / "aged_5y" / f"{CELL}.lib"
    edit(path, "--build b1`", "--build b2`")
    edit(path, "; build b1;", "; build b2;")
    with pytest.raises(PartError, match=f"{CELL}: parts of 2 builds \\(b1, b2\\).*{re.escape(str(path))} build b2"):
        merged(copied)


def test_merge_refuses_a_part_without_its_twin(copied):
    (copied / "aged_5y" / "fastest" / f"{CELL}.lib").unlink()
    with pytest.raises(PartError, match=f"{CELL} aged_5y: expected a part and its fastest twin"):
        merged(copied)


@pytest.mark.parametrize("corners, ages, refused", [
    (("tt", "aged_1y", "aged_5y"), {}, f"{CELL} aged_1y: no part, and no end of life is reported"),
    (("tt", "aged_1y", "aged_5y"), {CELL: 1.5}, f"{CELL} aged_1y: no part, and its end of life is 1.5 years"),
    (("tt", "aged_5y", "aged_10y"), {CELL: 5.01}, None),                  # ends just past the part: no ten-year part wanted
    (("tt", "aged_5y", "aged_10y"), {CELL: 5.0}, "a part at 5 years, past the end of life of 5 years"),
    (("tt", "aged_5y", "aged_10y"), {CELL: 4.99}, "a part at 5 years, past the end of life of 4.99 years"),
])
def test_merge_wants_a_part_or_an_end_of_life_at_every_corner(copied, corners, ages, refused):
    if refused is None:
        assert merged(copied, corners, ages=ages)[0]
    else:
        with pytest.raises(PartError, match=re.escape(refused)):
            merged(copied, corners, ages=ages)


def test_merge_refuses_a_part_at_no_corner_of_the_release(copied):
    with pytest.raises(PartError, match=f"{CELL}: parts at aged_5y, which is no corner"):
        merged(copied, ("tt",))


# current and stale

def stale_at(corner):
    return lambda cell, place: now(cell, place) + ("0" if place == corner else "")


def row(key, reason, line=1):
    return checks.Row(key, reason, line)


def test_stale_part_is_left_out_and_must_be_listed(build, copied):
    digest = now(CELL, "aged_5y")
    written, stale, wrong = merged(copied, digest=stale_at("aged_5y"))
    assert stale == {(CELL, "aged_5y"): (digest, digest + "0")}
    assert wrong == [f"stale part NOT LISTED: full-aged:liberty:{CELL}/aged_5y/present  stale part: inputs sha256 "
                     f"{digest} in libs/parts, {digest}0 in the checkout"]
    assert not (build / "lib" / "aged_5y" / f"{library.library_name('aged_5y')}.lib").exists()
    assert (build / "lib" / "tt" / f"{library.library_name('tt')}.lib").exists()


def test_listed_stale_part_passes(copied):
    digest = now(CELL, "tt")
    rows = [row(f"full-fresh:liberty:{CELL}/tt/present", f"stale part: inputs sha256 {digest} in libs/parts")]
    _, stale, wrong = merged(copied, digest=stale_at("tt"), rows=rows)
    assert list(stale) == [(CELL, "tt")] and wrong == []


def test_listed_stale_part_must_name_its_own_hash(copied):
    rows = [row(f"full-fresh:liberty:{CELL}/tt/present", "stale part: inputs sha256 0123", 7)]
    _, _, wrong = merged(copied, digest=stale_at("tt"), rows=rows)
    assert len(wrong) == 1 and wrong[0].startswith("signoff/pending:7: ") and "does not name" in wrong[0]


def test_listed_part_that_is_current_fails(copied):
    rows = [row(f"full-aged:liberty:{CELL}/aged_5y/present", "stale part: inputs sha256 0123", 3),
            row(f"full-aged:liberty:{OTHER}/aged_5y/present", "model misses: left out until it passes", 4)]
    _, stale, wrong = merged(copied, rows=rows)
    assert stale == {} and wrong == [f"signoff/pending:3: full-aged:liberty:{CELL}/aged_5y/present is listed, but no "
                                     "such part is stale; the row must go"]


def test_part_hash_that_cannot_be_computed_fails(copied):
    def digest(cell, corner):
        raise inputs.InputError("aged netlist missing: build/netlist/aged_5y/x.sp")

    with pytest.raises(PartError, match="cannot compute the inputs sha256 of the checkout: aged netlist missing"):
        merged(copied, digest=digest)


def test_missing_or_empty_parts_folder_fails(tmp_path):
    with pytest.raises(PartError, match="parts folder missing"):
        parts.merge(["tt"], folder=tmp_path / "none", ages={}, rows=[])
    (tmp_path / "empty").mkdir()
    with pytest.raises(PartError, match="no part in"):
        parts.merge(["tt"], folder=tmp_path / "empty", ages={}, rows=[])


# aged against fresh on the merged tables

FIRST_ENTRY = re.compile(r'cell_rise \("?\w+"?\) \{[^}]*?values \("([0-9.eE+-]+)')


def first_entry(path):
    return re.search(FIRST_ENTRY, Path(path).read_text())


@pytest.mark.parametrize("factor, failed", [(0.999, True), (1.001, False)])
def test_merge_holds_aged_entries_against_fresh(build, copied, tmp_path, monkeypatch, capsys, factor, failed):
    """The first cell_rise entry of the aged part just below and just above the fresh one."""
    fresh = float(first_entry(copied / "tt" / f"{CELL}.lib").group(1))
    path = copied / "aged_5y" / f"{CELL}.lib"
    text = path.read_text()
    found = first_entry(path)
    path.write_text(text[:found.start(1)] + f"{fresh * factor:.6g}" + text[found.end(1):])
    pending = tmp_path / "pending"
    pending.write_text("")
    monkeypatch.setattr(parts, "PARTS", copied)
    monkeypatch.setattr(parts, "PENDING", pending)
    monkeypatch.setattr(parts, "end_of_life_ages", lambda: {})
    monkeypatch.setattr(parts, "part_hash", now)
    status = parts.run_merge(type("Args", (), {"corners": ["tt", "aged_5y"]})())
    said = capsys.readouterr().out
    assert status == (1 if failed else 0), said
    assert ("faster when aged (NOT LISTED)" in said) == failed


# the end-of-life report

def test_end_of_life_ages_take_the_kept_anchor_and_the_least_clock(tmp_path):
    path = tmp_path / "end_of_life.md"
    path.write_text("# End of life\n\n| cell | K anchor | clock | end of life (years) |\n|---|---|---|---|\n"
                    f"| {CELL} | kept | high | 6.75 |\n| {CELL} | kept | low | 7.97 |\n"
                    f"| {CELL} | other | low | 3.0 |\n| {OTHER} | kept | high | none before 10 years |\n\n")
    assert parts.end_of_life_ages(path) == {CELL: 6.75}
    path.write_text(path.read_text().replace("| 6.75 |\n| " + CELL + " | kept | low | 7.97",
                                             "| 7.97 |\n| " + CELL + " | kept | low | 6.75"))
    assert parts.end_of_life_ages(path) == {CELL: 6.75}


@pytest.mark.parametrize("text, message", [
    ("# End of life\n", "no table with the columns"),
    (f"| cell | K anchor | end of life (years) |\n|---|---|---|\n| {CELL} | kept |\n", "2 columns"),
    (f"| cell | K anchor | end of life (years) |\n|---|---|---|\n| {CELL} | kept | soon |\n", "cannot read the end of life"),
])
def test_garbled_end_of_life_report_fails(tmp_path, text, message):
    path = tmp_path / "end_of_life.md"
    path.write_text(text)
    with pytest.raises(PartError, match=message):
        parts.end_of_life_ages(path)
    with pytest.raises(PartError, match="cannot read"):
        parts.end_of_life_ages(tmp_path / "none.md")


def test_committed_end_of_life_report_is_read():
    ages = parts.end_of_life_ages()
    assert set(ages) <= set(cells.load()) and all(0 < years < 10 for years in ages.values())
