"""Reading what an ngspice run printed, and the kit's paths."""

import pytest

from twilight import kit, spice
from twilight.spice import SpiceError


def test_results_in_order_and_failed_measure():
    text = "RESULT tcq 1.5e-10\nError: measure  bogus  trig(TRIG) : out of interval\nRESULT bogus \nRESULT tcq 2e-10\n"
    result = spice.parse(text, "run")
    assert result.values == {"tcq": [1.5e-10, 2e-10], "bogus": [None]}
    with pytest.raises(SpiceError, match="2 times"):
        result.one("tcq")
    with pytest.raises(SpiceError, match="no RESULT missing"):
        result.one("missing")


@pytest.mark.parametrize("text, message", [
    ("RESULT tcq 1e-10 extra\n", "cannot read"),
    ("RESULT tcq one\n", "cannot read"),
    ("RESULT x 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
    ("Error: unknown subckt: xdut\n", "unknown subckt"),
    ("Circuit: nothing printed\n", "no RESULT line"),
])
def test_bad_runs_fail(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse(text, "run")


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 6.368e-09\n\ntran simulation(s) aborted\n"


def test_stopped_transients_are_named_when_asked_for():
    text = "TRANSIENT a.txt\n" + STOPPED + "TRANSIENT b.txt\nNo. of Data Rows : 10\nTRANSIENT c.txt\n" + STOPPED
    result = spice.parse(text + "RESULT runs 3\n", "run", stops=True)
    assert result.stopped == ["a.txt", "c.txt"] and result.one("runs") == 3
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.parse(text + "RESULT runs 3\n", "run")

    # ngspice's closing complaint when the last transient stopped
    ending = "Error: incomplete or empty netlist\nno simulations run!\nRESULT runs 3\n"
    assert spice.parse(text + ending, "run", stops=True).stopped == ["a.txt", "c.txt"]
    with pytest.raises(SpiceError, match="empty netlist"):
        spice.parse(text.replace(STOPPED, "", 2) + ending, "run", stops=True)


@pytest.mark.parametrize("text, message", [
    (STOPPED + "TRANSIENT a.txt\nRESULT runs 1\n", "Timestep too small"),
    ("TRANSIENT a.txt\ntran simulation(s) aborted\nRESULT runs 1\n", "aborted"),
    ("TRANSIENT a.txt\n" + STOPPED + "Error: unknown subckt: xdut\nRESULT runs 1\n", "unknown subckt"),
])
def test_a_stop_outside_a_transient_or_another_error_still_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse(text, "run", stops=True)


GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_singular_operating_point_that_gmin_stepping_solved_passes():
    text = "Warning: singular matrix:  check node xdut.net12\n\n" + GMIN + "RESULT runs 1\n"
    assert spice.parse(text, "run").one("runs") == 1


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node xdut.net12\nRESULT runs 1\n",
    "Warning: singular matrix:  check node xdut.net12\nNote: Starting dynamic gmin stepping\nRESULT runs 1\n",
    "singular matrix in the transient\n" + GMIN + "RESULT runs 1\n",
])
def test_singular_matrix_without_a_finished_gmin_stepping_fails(text):
    with pytest.raises(SpiceError, match="singular matrix"):
        spice.parse(text, "run")


def test_wrong_kit_name_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.stdcell_spice()


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.stdcell_spice()


def test_ngspice_runs_under_its_death_signal():
    line = spice.command()
    assert line[:4] == [str(spice.SETPRIV), "--pdeathsig", "KILL", "ngspice"]


def test_missing_setpriv_fails_before_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SETPRIV", tmp_path / "setpriv")
    with pytest.raises(SpiceError, match=f"{tmp_path / 'setpriv'} missing"):
        spice.run("* nothing\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_ngspice_fails_before_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice not found on PATH"):
        spice.run("* nothing\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()
