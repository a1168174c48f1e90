"""Verdicts of the time-step check: a case just past each bound, a missing run, the report, and
the inputs hash that lets --if-changed skip the ngspice runs."""

import argparse
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import cells, kit, spice, step_error
from twilight.characterise import TABLES, CharacteriseError, Setup, corners
from twilight.characterise import inputs
from twilight.characterise.inputs import InputError

PS = 1e-12
REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT_SOURCE = kit.root()
CELL = "sg13g2_dfrbp_1"
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
VERSION = "ngspice-45 : Circuit level simulation program"
SETUP = Setup(thresholds={"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8},
              slews=[18.6e-12, 2.5e-9], loads=[1e-15, 3e-13], d_slews=[18.6e-12, 2.5e-9],
              clock_slews=[18.6e-12, 2.5e-9])
SEEDS = [{"setup rise": 60 * PS, "hold rise": -10 * PS}, {"setup rise": 160 * PS, "hold rise": 5 * PS}]


def delay_pair(error):
    key = ("Q", "rise", 1e-15, "open")
    return {key: (200 * PS, 20 * PS)}, {key: (200 * PS + error, 20 * PS - error / 2)}


@pytest.mark.parametrize("error, verdict", [(0.199 * PS, "pass"), (0.201 * PS, "MISS"), (-0.201 * PS, "MISS")])
def test_delay_just_past_its_bound_misses(error, verdict):
    ours, reference = delay_pair(error)
    rows = step_error.compare(ours, reference, step_error.delay_quantities)
    assert [row[1] for row in rows] == ["delay", "transition"]
    assert rows[0][6] == verdict and rows[1][6] == "pass"
    assert step_error.passed(rows) is (verdict == "pass")


@pytest.mark.parametrize("error, verdict", [(0.299 * PS, "pass"), (0.301 * PS, "MISS")])
def test_setup_and_hold_just_past_their_bound_miss(error, verdict):
    ours = {"setup rise": 160 * PS, "hold fall": -5 * PS}
    reference = {"setup rise": 160 * PS, "hold fall": -5 * PS - error}
    rows = step_error.compare(ours, reference, step_error.constraint_quantities)
    assert {row[0]: row[6] for row in rows} == {"setup rise": "pass", "hold fall": verdict}
    assert {row[0]: row[1] for row in rows} == {"setup rise": "setup", "hold fall": "hold"}


def test_transition_misses_on_its_own():
    key = ("Q_N", "fall", 3e-13, "largest")
    rows = step_error.compare({key: (300 * PS, 80 * PS)}, {key: (300 * PS, 80.25 * PS)}, step_error.delay_quantities)
    assert [row[6] for row in rows] == ["pass", "MISS"] and not step_error.passed(rows)


def test_missing_reference_run_fails():
    ours, _ = delay_pair(0.0)
    rows = step_error.compare(ours, {}, step_error.delay_quantities)
    assert rows and all(row[6] == "missing run" for row in rows) and not step_error.passed(rows)
    rows = step_error.compare({}, ours, step_error.delay_quantities)
    assert all(row[6] == "missing run" for row in rows)


def test_no_figures_is_no_pass():
    assert not step_error.passed([])


def test_report_names_the_worst_of_each_quantity():
    ours, reference = delay_pair(0.15 * PS)
    rows = [("tt", "clock slew 18.6 ps", *row) for row in step_error.compare(ours, reference, step_error.delay_quantities)]
    text = step_error.report("X", rows, ["delay tt 6: ngspice exited 1"], "twilight checks step-error --cell X --corners tt",
                             {"decks/delay.sp": "0" * 64})
    assert "| delay | 0.150 | 0.2 |" in text and "| transition | 0.075 | 0.2 |" in text
    assert "Runs that failed" in text and "ngspice exited 1" in text
    assert "<!-- inputs sha256: " in text and "verdict: FAIL -->" in text and f"| decks/delay.sp | {'0' * 64} |" in text


def test_missing_record_stops_the_check(tmp_path, monkeypatch):
    monkeypatch.setattr(step_error, "BUILD", tmp_path)
    with pytest.raises(step_error.StepError, match="no characterisation record"):
        step_error.library_seeds("sg13g2_dfrbp_1", "tt")


# inputs hash

def lay_out(folder, monkeypatch):
    """A checkout and a kit of our own in folder: copies of what the hash reads, the OSDI models
    linked to the installed kit's."""
    ngspice = folder / "pdk" / kit.KIT / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    for name in MODEL_FILES:
        shutil.copy(KIT_SOURCE / "libs.tech" / "ngspice" / "models" / name, ngspice / "models" / name)
    shutil.copy(KIT_SOURCE / "libs.tech" / "ngspice" / ".spiceinit", ngspice / ".spiceinit")
    (ngspice / "osdi").symlink_to(KIT_SOURCE / "libs.tech" / "ngspice" / "osdi")
    spice_folder = folder / "pdk" / kit.KIT / "libs.ref" / "sg13g2_stdcell" / "spice"
    spice_folder.mkdir(parents=True)
    shutil.copy(KIT_SOURCE / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice", spice_folder)
    monkeypatch.setenv("PDK_ROOT", str(folder / "pdk"))

    (folder / "decks").mkdir()
    for name in step_error.STEP_DECKS:
        shutil.copy(REPO / "decks" / name, folder / "decks" / name)
    shutil.copytree(REPO / "twilight", folder / "twilight", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "cells").mkdir()
    shutil.copy(REPO / "cells" / "cells.toml", folder / "cells" / "cells.toml")
    aged = folder / "build" / "netlist" / "aged_5y"
    aged.mkdir(parents=True)
    shutil.copy(CASES / f"{CELL}_aged_5y.sp", aged / f"{CELL}.sp")

    monkeypatch.setattr(corners, "DECKS", folder / "decks")
    monkeypatch.setattr(corners, "BUILD", folder / "build")
    monkeypatch.setattr(step_error, "PACKAGE", folder / "twilight")
    monkeypatch.setattr(cells, "CELLS_FILE", folder / "cells" / "cells.toml")
    monkeypatch.setattr(step_error, "setup_from_header", lambda cell=None: SETUP)
    monkeypatch.setattr(step_error, "library_seeds", lambda cell_name, corner_name: SEEDS)
    monkeypatch.setattr(step_error, "ngspice_version", lambda: VERSION)
    return folder


@pytest.fixture
def place(tmp_path, monkeypatch):
    return lay_out(tmp_path, monkeypatch)


@pytest.fixture
def runs(monkeypatch):
    """Stands in for the ngspice runs: one delay figure 0.1 ps off, and a record of each call."""
    calls = []

    def run(cell_name, corner_names, workers):
        calls.append((cell_name, tuple(corner_names)))
        ours, reference = delay_pair(0.1 * PS)
        return [("tt", "clock slew 18.6 ps", *row) for row in step_error.compare(ours, reference,
                                                                                  step_error.delay_quantities)], []

    monkeypatch.setattr(step_error, "run", run)
    return calls


@pytest.fixture
def committed(monkeypatch):
    monkeypatch.setattr(step_error, "git", lambda path, *words: "abc1234" if "log" in words else "")


def check(out, if_changed=True, cell=CELL, corner_names=("tt", "aged_5y")):
    return step_error.command(argparse.Namespace(cell=cell, corners=list(corner_names), out=str(out), jobs=1,
                                                 if_changed=if_changed, made_by=""))


def replace_in(path, old, new, after=""):
    text = path.read_text()
    start = text.index(after)
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


def kit_file(place, *parts):
    return place / "pdk" / kit.KIT / Path(*parts)


def change_deck(place, monkeypatch):
    with open(place / "decks" / "delay.sp", "a") as handle:
        handle.write("* one more line\n")
    return "decks/delay.sp"


def change_code(place, monkeypatch):
    replace_in(place / "twilight" / "characterise" / "decks.py", "STEP_LIMITS = (2e-12, 4e-12)",
               "STEP_LIMITS = (2e-12, 5e-12)")
    return "twilight/characterise/decks.py"


def change_fresh_netlist(place, monkeypatch):
    replace_in(kit_file(place, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), "w=420.00n", "w=440.00n",
               after=f".subckt {CELL} ")
    return f"netlist tt {CELL}"


def change_aged_netlist(place, monkeypatch):
    replace_in(place / "build" / "netlist" / "aged_5y" / f"{CELL}.sp", "DC -0.0570", "DC -0.0580")
    return f"netlist aged_5y {CELL}"


def change_model(place, monkeypatch):
    with open(kit_file(place, "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"), "a") as handle:
        handle.write(".param extra = 1\n")
    return "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"


def change_spiceinit(place, monkeypatch):
    replace_in(kit_file(place, "libs.tech/ngspice/.spiceinit"), "*option klu", "option klu")
    return "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def change_version(place, monkeypatch):
    monkeypatch.setattr(step_error, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    return "ngspice version"


def change_cell_entry(place, monkeypatch):
    replace_in(place / "cells" / "cells.toml", "probability = { D = 0.5", "probability = { D = 0.4", after=f"[{CELL}]")
    return f"cells/cells.toml {CELL}"


def change_seeds(place, monkeypatch):
    monkeypatch.setattr(step_error, "library_seeds", lambda cell_name, corner_name: [SEEDS[1], SEEDS[0]])
    return "constraint seeds from build/char"


def change_points(place, monkeypatch):
    monkeypatch.setattr(step_error, "setup_from_header", lambda cell=None: replace(SETUP, loads=[1e-15, 2e-13]))
    return "indexes and thresholds"


@pytest.mark.parametrize("change", [change_deck, change_code, change_fresh_netlist, change_aged_netlist, change_model,
                                    change_spiceinit, change_version, change_cell_entry, change_seeds, change_points])
def test_each_input_changes_the_hash_and_reruns(place, runs, monkeypatch, capsys, change):
    out = place / "step_error.md"
    assert check(out, if_changed=False) == 0
    before = step_error.inputs(CELL, ["tt", "aged_5y"])
    assert step_error.recorded(out, CELL) == (step_error.combined(before), "PASS")
    assert step_error.recorded_inputs(out, CELL) == before
    capsys.readouterr()

    name = change(place, monkeypatch)
    after = step_error.inputs(CELL, ["tt", "aged_5y"])
    assert [key for key in after if after[key] != before[key]] == [name]
    assert check(out) == 0
    assert len(runs) == 2
    assert f"step error: running, inputs sha256 {step_error.combined(after)} differ" in capsys.readouterr().out
    assert step_error.recorded(out, CELL) == (step_error.combined(after), "PASS")


def test_one_tables_own_index_changes_the_hash(place, monkeypatch):
    tables = {name: [[18.6e-12, 2.5e-9], [18.6e-12, 2.5e-9]] for name in TABLES}
    monkeypatch.setattr(step_error, "setup_from_header", lambda cell=None: replace(SETUP, tables=tables))
    before = step_error.inputs(CELL, ["tt", "aged_5y"])

    # hold fall loses its slow D slew, which setup rise still holds
    tables["hold fall"] = [[18.6e-12], [18.6e-12, 2.5e-9]]
    after = step_error.inputs(CELL, ["tt", "aged_5y"])
    assert [key for key in after if after[key] != before[key]] == ["indexes and thresholds"]


def test_cell_and_corners_of_the_run_change_the_hash(place):
    both = step_error.combined(step_error.inputs(CELL, ["tt", "aged_5y"]))
    fresh = step_error.combined(step_error.inputs(CELL, ["tt"]))
    other = step_error.combined(step_error.inputs("sg13g2_dfrbp_2", ["tt"]))
    assert len({both, fresh, other}) == 3


def test_equal_hash_skips_and_names_the_hash_and_commit(place, runs, committed, capsys):
    out = place / "step_error.md"
    check(out, if_changed=False)
    capsys.readouterr()
    assert check(out) == 0
    assert len(runs) == 1
    digest = step_error.combined(step_error.inputs(CELL, ["tt", "aged_5y"]))
    assert capsys.readouterr().out == (f"step error: skipped, no ngspice run, inputs sha256 {digest} equal those of "
                                       f"{out} at commit abc1234\n")


def test_without_the_option_the_check_runs(place, runs):
    out = place / "step_error.md"
    check(out, if_changed=False)
    check(out, if_changed=False)
    assert len(runs) == 2


@pytest.mark.parametrize("answers, words", [
    ({"log": None, "status": None}, "whose commit git cannot tell"),
    ({"log": "", "status": "?? step_error.md"}, "which has never been committed"),
    ({"log": "abc1234", "status": " M step_error.md"}, "which has changes since its last commit abc1234"),
])
def test_skip_says_plainly_what_git_knows(place, runs, monkeypatch, capsys, answers, words):
    out = place / "step_error.md"
    check(out, if_changed=False)
    monkeypatch.setattr(step_error, "git", lambda path, *command: answers[command[0]])
    capsys.readouterr()
    assert check(out) == 0 and len(runs) == 1
    assert capsys.readouterr().out.rstrip().endswith(f"{out} {words}")


def test_report_outside_any_repository_has_no_commit(tmp_path):
    out = tmp_path / "step_error.md"
    out.write_text("report\n")
    assert step_error.commit_of(out) == "whose commit git cannot tell"


def no_report(text):
    return None


def no_line(text):
    return "".join(line for line in text.splitlines(True) if "inputs sha256" not in line)


def short_hash(text):
    return re.sub(r"sha256: ([0-9a-f]{63})[0-9a-f]", r"sha256: \1", text, count=1)


def garbled_line(text):
    return text.replace("<!-- inputs sha256: ", "<!-- inputs sha256 = ", 1)


def odd_verdict(text):
    return text.replace("verdict: PASS", "verdict: maybe", 1)


def two_lines(text):
    line = next(line for line in text.splitlines(True) if line.startswith("<!-- inputs sha256"))
    return text.replace(line, line + line, 1)


@pytest.mark.parametrize("spoil, reason", [
    (no_report, "no report at"), (no_line, "has no inputs sha256 line"), (short_hash, "cannot read"),
    (garbled_line, "cannot read"), (odd_verdict, "cannot read"), (two_lines, "has 2 inputs sha256 lines")])
def test_missing_report_or_unreadable_hash_line_reruns(place, runs, committed, capsys, spoil, reason):
    out = place / "step_error.md"
    check(out, if_changed=False)
    text = spoil(out.read_text())
    if text is None:
        out.unlink()
    else:
        out.write_text(text)
    capsys.readouterr()
    assert check(out) == 0
    assert len(runs) == 2 and reason in capsys.readouterr().out
    assert step_error.recorded(out, CELL)[0] == step_error.combined(step_error.inputs(CELL, ["tt", "aged_5y"]))


def test_failed_check_at_equal_inputs_reruns(place, runs, committed, monkeypatch, capsys):
    out = place / "step_error.md"
    ours, reference = delay_pair(0.5 * PS)
    rows = [("tt", "clock slew 18.6 ps", *row) for row in step_error.compare(ours, reference,
                                                                              step_error.delay_quantities)]
    monkeypatch.setattr(step_error, "run", lambda *arguments: (rows, []))
    assert check(out, if_changed=False) == 1
    assert step_error.recorded(out, CELL)[1] == "FAIL"
    assert check(out) == 1
    assert "records a failed check at these inputs" in capsys.readouterr().out


def test_model_files_are_those_the_decks_pull_in(place):
    names = {name for name in step_error.inputs(CELL, ["tt"]) if name.startswith("ihp-sg13g2/")}
    models = {f"ihp-sg13g2/libs.tech/ngspice/models/{name}" for name in MODEL_FILES}
    osdi = {f"ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")}
    assert names == models | osdi | {"ihp-sg13g2/libs.tech/ngspice/.spiceinit"}


def test_hash_is_the_same_in_another_checkout(tmp_path, monkeypatch):
    lay_out(tmp_path / "a", monkeypatch)
    first = step_error.inputs(CELL, ["tt", "aged_5y"])
    other = lay_out(tmp_path / "b", monkeypatch)
    replace_in(other / "build" / "netlist" / "aged_5y" / f"{CELL}.sp", "* source netlist: /opt/pdk/",
               f"* source netlist: {other}/pdk/")
    assert step_error.inputs(CELL, ["tt", "aged_5y"]) == first


def test_comments_and_other_cells_leave_the_hash(place):
    before = step_error.inputs(CELL, ["tt", "aged_5y"])
    with open(place / "build" / "netlist" / "aged_5y" / f"{CELL}.sp", "a") as handle:
        handle.write("* a note\n\n")
    replace_in(kit_file(place, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), "w=420.00n", "w=440.00n",
               after=".subckt sg13g2_dfrbp_2 ")
    assert step_error.inputs(CELL, ["tt", "aged_5y"]) == before


def drop_model(place):
    kit_file(place, "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").unlink()


def drop_section(place):
    replace_in(kit_file(place, "libs.tech/ngspice/models/cornerMOSlv.lib"), ".LIB mos_tt\n", ".LIB mos_tx\n")


def drop_deck(place):
    (place / "decks" / "constraint.sp").unlink()


def drop_aged_netlist(place):
    (place / "build" / "netlist" / "aged_5y" / f"{CELL}.sp").unlink()


def empty_aged_netlist(place):
    (place / "build" / "netlist" / "aged_5y" / f"{CELL}.sp").write_text("* nothing but a comment\n")


def drop_spiceinit(place):
    kit_file(place, "libs.tech/ngspice/.spiceinit").unlink()


@pytest.mark.parametrize("drop, error, message", [
    (drop_model, InputError, "model file named by ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib "
                                       "missing: .*sg13g2_moslv_parm.lib"),
    (drop_section, InputError, "cornerMOSlv.lib: no .lib section mos_tt"),
    (drop_deck, InputError, "deck template missing: .*constraint.sp"),
    (drop_aged_netlist, CharacteriseError, "aged netlist missing"),
    (empty_aged_netlist, InputError, "holds no circuit"),
    (drop_spiceinit, kit.KitError, "kit file missing: .*.spiceinit"),
])
def test_missing_input_fails_and_never_skips(place, runs, committed, drop, error, message):
    out = place / "step_error.md"
    check(out, if_changed=False)
    drop(place)
    with pytest.raises(error, match=message):
        step_error.inputs(CELL, ["tt", "aged_5y"])
    with pytest.raises(error, match=message):
        check(out)
    assert len(runs) == 1


BANNER = """******
** ngspice-45 : Circuit level simulation program
** Compiled with KLU Direct Linear Solver
******
"""


def test_version_line_is_the_first_that_names_ngspice():
    assert inputs.version_line(BANNER) == VERSION
    assert inputs.version_line("******\n******\n") is None
    assert inputs.version_line("usage: something else\n") is None


def test_ngspice_that_is_not_there_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", str(tmp_path / "ngspice"))
    with pytest.raises(InputError, match="not found"):
        step_error.ngspice_version()


def test_ngspice_without_a_version_line_fails(tmp_path, monkeypatch):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\necho '******'\n")
    program.chmod(0o755)
    monkeypatch.setattr(spice, "NGSPICE", str(program))
    with pytest.raises(InputError, match="without a line naming its version"):
        step_error.ngspice_version()
