"""Rerunning only the transients of a deck that stopped on their time step, without ngspice."""

import re
from dataclasses import replace

import pytest

from twilight import cells, characterise, kit, netlist, spice, waveform
from twilight.characterise import Corner, decks

CELL = "sg13g2_dfrbp_1"
STOP = ('doAnalyses: TRAN:  Timestep too small; time = 6.368e-09, timestep = 2.5e-24: trouble with node "vss#branch"\n'
        "\ntran simulation(s) aborted\n")


def fake_ngspice(monkeypatch, stops, error=None):
    """spice.run writing each transient's file and a log, as ngspice -b does: a transient in
    stops[attempt] stops and leaves a partial file, and the deck goes on. Returns the runs as
    (folder, transients, step)."""
    runs = []

    def run(deck, folder, stops_allowed=False):
        names = re.findall(r'^echo "TRANSIENT (\S+)"$', deck, re.MULTILINE)
        steps = set(re.findall(r"^tran \S+ \S+ 0 (\S+)$", deck, re.MULTILINE))
        runs.append((folder, names, float(steps.pop()) if len(steps) == 1 else steps))
        stopping = stops[len(runs) - 1] if len(runs) <= len(stops) else ()
        folder.mkdir(parents=True, exist_ok=True)
        log = ""
        for name in names:
            log += f"TRANSIENT {name}\nInitial Transient Solution\n"
            log += STOP if name in stopping else "No. of Data Rows : 7716\n"
            (folder / name).write_text("partial" if name in stopping else "whole")
        if error:
            log += error + "\n"
        log += f"RESULT runs {len(names)}\n"
        return spice.parse(log, folder, stops_allowed)

    monkeypatch.setattr(spice, "run", lambda deck, folder, stops=False: run(deck, folder, stops))
    return runs


def make_deck(attempt, names):
    return "\n\n".join(decks.alter_block({}, {"Q": 1e-15}, 1e-8, name, ["v(Q)"], attempt, step=2e-12)
                       for name in names) + f'\necho "RESULT runs {len(names)}"\n'


NAMES = ["load0_0.txt", "load0_1.txt", "load0_2.txt", "load1_0.txt"]


def test_only_the_stopped_transient_is_run_again(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, [{"load0_1.txt"}])
    places, results, retries = decks.run_transients(make_deck, NAMES, tmp_path)
    assert [run[:2] for run in runs] == [(tmp_path, NAMES), (tmp_path / "retry1", ["load0_1.txt"])]
    assert runs[0][2] == pytest.approx(2e-12) and runs[1][2] == pytest.approx(2e-12 * 0.93)
    assert places == {"load0_0.txt": tmp_path, "load0_1.txt": tmp_path / "retry1", "load0_2.txt": tmp_path,
                      "load1_0.txt": tmp_path}
    assert retries == {"load0_1.txt": 1} and len(results) == 2

    # the partial waveform of the first run is gone, so that nothing can read it
    assert not (tmp_path / "load0_1.txt").exists()
    assert all((places[name] / name).read_text() == "whole" for name in NAMES)


def test_a_deck_that_runs_through_is_run_once(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, [])
    places, results, retries = decks.run_transients(make_deck, NAMES, tmp_path)
    assert [run[0] for run in runs] == [tmp_path] and retries == {} and len(results) == 1
    assert set(places.values()) == {tmp_path}


def test_each_transient_counts_its_own_attempts(tmp_path, monkeypatch):
    # two stop at first; one runs through on the first retry, the other on the last
    runs = fake_ngspice(monkeypatch, [{"load0_0.txt", "load1_0.txt"}, {"load1_0.txt"}])
    places, _, retries = decks.run_transients(make_deck, NAMES, tmp_path)
    assert [run[:2] for run in runs] == [(tmp_path, NAMES), (tmp_path / "retry1", ["load0_0.txt", "load1_0.txt"]),
                                         (tmp_path / "retry2", ["load1_0.txt"])]
    assert runs[2][2] == pytest.approx(2e-12 * 0.93 ** 2)
    assert retries == {"load0_0.txt": 1, "load1_0.txt": 2}
    assert places["load0_0.txt"] == tmp_path / "retry1" and places["load1_0.txt"] == tmp_path / "retry2"
    assert not (tmp_path / "retry1" / "load1_0.txt").exists()


def test_a_transient_that_stops_on_every_attempt_fails(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, [{"load0_2.txt"}] * (decks.RETRIES + 1))
    with pytest.raises(spice.SpiceError, match="Timestep too small in load0_2.txt after 2 retries"):
        decks.run_transients(make_deck, NAMES, tmp_path)
    assert decks.RETRIES == 2
    assert [run[:2] for run in runs] == [(tmp_path, NAMES), (tmp_path / "retry1", ["load0_2.txt"]),
                                         (tmp_path / "retry2", ["load0_2.txt"])]


@pytest.mark.parametrize("error", ["Error: unknown subckt: xdut", "singular matrix in the transient"])
def test_another_error_is_not_run_again(tmp_path, monkeypatch, error):
    runs = fake_ngspice(monkeypatch, [{"load0_1.txt"}], error)
    with pytest.raises(spice.SpiceError, match=re.escape(error)):
        decks.run_transients(make_deck, NAMES, tmp_path)
    assert [run[0] for run in runs] == [tmp_path]


def test_a_deck_that_drops_a_transient_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [])
    with pytest.raises(characterise.CharacteriseError, match="reported 3.0 runs, expected 4"):
        decks.run_transients(lambda attempt, names: make_deck(attempt, names[:-1]), NAMES, tmp_path)


def test_a_stop_in_a_transient_the_deck_did_not_ask_for_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [{"load9_9.txt"}])
    with pytest.raises(spice.SpiceError, match=r"\['load9_9.txt'\] are not in the deck"):
        decks.run_transients(lambda attempt, names: make_deck(attempt, ["load9_9.txt"] + names[1:]), NAMES, tmp_path)


def test_clock_to_output_reads_the_rerun_transient_from_its_retry_folder(tmp_path, monkeypatch):
    full = characterise.setup_from_header(constraints=False)
    setup = replace(full, slews=full.slews[:1], loads=full.loads[:2])
    runs = fake_ngspice(monkeypatch, [{"load1_2.txt"}])
    read = []
    monkeypatch.setattr(waveform, "read", lambda path: read.append(path) or path)
    monkeypatch.setattr(waveform, "check_function", lambda *args: None)
    monkeypatch.setattr(waveform, "delay_and_slew", lambda *args: (1e-10, 2e-11))
    result = characterise.clock_to_output_job(cells.get(CELL), netlist.read_subckt(kit.stdcell_spice(), CELL), Corner("tt", 0), setup, 0, tmp_path)

    # two outputs make five runs a load, and the largest load has no largest-load runs
    first = [f"load0_{k}.txt" for k in range(5)] + [f"load1_{k}.txt" for k in range(3)]
    assert [run[:2] for run in runs] == [(tmp_path, first), (tmp_path / "retry1", ["load1_2.txt"])]
    assert read == [tmp_path / name for name in first[:-1]] + [tmp_path / "retry1" / "load1_2.txt"]
    assert result["retries"] == {"load1_2.txt": 1} and result["transients"] == len(first)
