"""A characterise run killed by its pid resumes its finished jobs, and its ngspice children end with it."""

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import ageing, characterise, kit, liberty
from twilight.waveform import NotWorking

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_1"
JOBS = 7                  # two clock slews, two clear-pin slews and three input pins
POLLS = 4000              # at 50 ms, longer than a whole run
PAUSE = 0.05


def small_kit(place):
    """The kit with its delay index cut to the two fastest slews and the lightest load,
    so that one cell at tt is seven short jobs. Every other kit file is the installed one."""
    real = kit.root()
    stdcell = place / kit.KIT / "libs.ref" / "sg13g2_stdcell"
    (stdcell / "lib").mkdir(parents=True)
    (place / kit.KIT / "libs.tech").symlink_to(real / "libs.tech")
    for name in ("spice", "lef", "verilog"):
        (stdcell / name).symlink_to(real / "libs.ref" / "sg13g2_stdcell" / name)

    header = liberty.read_header()
    template = header.delay_template
    cut = {"index_1": header.transition_index[:2], "index_2": header.load_index[:1]}
    for attribute in template.attributes:
        if attribute.name in cut:
            attribute.values = [liberty.quote(", ".join(f"{v:g}" for v in cut[attribute.name]))]
    (stdcell / "lib" / kit.stdcell_liberty().name).write_text(liberty.write(header.group))
    return place


def tree(place):
    """Code, decks and cell list with a build/ of their own. The copied cell list gives the cell
    the latch rule, which has no setup and hold search yet, so that the run is seven short jobs
    and not also its constraint columns of tens of seconds each."""
    for name in ("twilight", "decks", "cells"):
        shutil.copytree(ROOT / name, place / name, ignore=shutil.ignore_patterns("__pycache__"))
    listing = place / "cells" / "cells.toml"
    text = listing.read_text()
    start = text.index(f"[{CELL}]")
    end = text.index('rule = "paper"', start)
    listing.write_text(text[:end] + 'rule = "latch"' + text[end + len('rule = "paper"'):])
    (place / "tests" / "fixtures").mkdir(parents=True)
    shutil.copy(ageing.TABLES, place / "tests" / "fixtures")
    return place


def start(place, pdk_root):
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(pdk_root), PYTHONPATH=str(place))
    return subprocess.Popen([sys.executable, "-m", "twilight.cli", "characterise", "--cells", CELL,
                             "--corners", "tt", "--jobs", "2"],
                            cwd=place, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finished(place):
    return {path: path.read_bytes() for path in (place / "build" / "runs" / CELL / "tt").glob("*/*/result.json")}


def stat(pid):
    """(parent pid, command name, state) of a live process, or None."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    state, parent = text[text.rindex(")") + 2:].split()[:2]
    return int(parent), name, state


def completed(folder):
    return "RESULT runs" in (folder / "run.log").read_text(errors="replace")


def running_decks(pid):
    """Run folders of the ngspice children of pid whose deck has not printed its last line."""
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            seen = stat(entry.name)
            if seen and seen[0] == pid and seen[1] == "ngspice" and seen[2] != "Z":
                try:
                    folder = Path(os.readlink(entry / "cwd"))
                except FileNotFoundError:
                    continue
                if not completed(folder):
                    found[int(entry.name)] = folder
    return found


def kill_after_a_job(place, pdk_root, sig, before):
    """Starts characterise and kills it once a job beyond `before` has finished while an
    ngspice deck runs. Returns the finished jobs and the ngspice children seen at the kill.

    An ngspice that outlived its parent would finish its deck, so each deck that ran at the
    kill must never print its last line."""
    process = start(place, pdk_root)
    try:
        for _ in range(POLLS):
            done, children = finished(place), running_decks(process.pid)
            if before < len(done) < JOBS and children:
                break
            assert process.poll() is None, f"characterise ended before it could be killed: {process.communicate()}"
            time.sleep(PAUSE)
        else:
            pytest.fail(f"no job finished in {POLLS} polls")
        os.kill(process.pid, sig)
        process.communicate()
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()

    for _ in range(POLLS):
        alive = [pid for pid in children if stat(pid) and stat(pid)[2] != "Z"]
        if not alive:
            break
        time.sleep(PAUSE)
    else:
        for pid in alive:
            os.kill(pid, signal.SIGKILL)
        pytest.fail(f"ngspice {alive} outlived characterise killed by {sig.name}")
    survived = [str(folder) for folder in children.values() if completed(folder)]
    assert not survived, f"ngspice finished its deck after characterise was killed by {sig.name}: {survived}"
    assert not (place / "build" / "char").exists()
    return finished(place), children


def record(place):
    found = json.loads((place / "build" / "char" / "tt" / f"{CELL}.json").read_text())
    # measured times differ from run to run
    del found["seconds"], found["cpu_seconds"]
    return found


def test_killed_run_resumes_its_finished_jobs(tmp_path):
    pdk_root = small_kit(tmp_path / "pdk")

    whole = tree(tmp_path / "whole")
    process = start(whole, pdk_root)
    output, errors = process.communicate()
    assert process.returncode == 0, errors
    assert f"0 of {JOBS} jobs resumed" in output

    killed = tree(tmp_path / "killed")
    first, children = kill_after_a_job(killed, pdk_root, signal.SIGTERM, 0)
    assert children
    second, children = kill_after_a_job(killed, pdk_root, signal.SIGKILL, len(first))
    assert children
    assert set(first) < set(second)
    # a job finished before a kill is not run again
    assert all(second[path] == first[path] for path in first)

    process = start(killed, pdk_root)
    output, errors = process.communicate()
    assert process.returncode == 0, errors
    assert f"{len(second)} of {JOBS} jobs resumed" in output
    assert errors.splitlines()[-1].startswith(f"characterise: {JOBS}/{JOBS} runs done, {len(second)} resumed, 0 not")
    assert all(finished(killed)[path] == second[path] for path in second)
    assert record(killed) == record(whole)


# resume keys, without ngspice

@pytest.fixture
def jobs(tmp_path, monkeypatch):
    """run_job on a build folder of its own, with job functions that record their calls."""
    calls = []

    def clock_to_output_job(cell, subckt, corner, setup, point, folder):
        assert not folder.exists(), f"{folder} was not emptied"
        folder.mkdir(parents=True)
        (folder / "load0_0.txt").write_text("time v(q)\n")
        calls.append(point)
        if point == 1:
            raise NotWorking("Q does not settle")
        return {"tables": {("Q", "rise"): {0: [("open", 1.5e-10, 2e-11), ("open", 1.4e-10, 2.1e-11)]}},
                "seconds": 2.0, "transients": 3, "retries": 0}

    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)
    monkeypatch.setattr(characterise.jobs, "clock_to_output_job", clock_to_output_job)
    return characterise, characterise.setup_from_header(), calls


def test_finished_job_is_read_back(jobs):
    characterise, setup, calls = jobs
    job = ("clock_to_output", CELL, "tt", 0)
    first = characterise.run_job(job, setup)
    again = characterise.run_job(job, setup)
    assert calls == [0]
    assert not first["resumed"] and again["resumed"]
    assert again["tables"] == first["tables"] == {("Q", "rise"): {0: [("open", 1.5e-10, 2e-11), ("open", 1.4e-10, 2.1e-11)]}}
    assert again["seconds"] == 2.0 and again["sources"] == first["sources"]


def test_job_under_another_setup_is_run_again(jobs):
    characterise, setup, calls = jobs
    job = ("clock_to_output", CELL, "tt", 0)
    characterise.run_job(job, setup)
    other = characterise.run_job(job, replace(setup, loads=setup.loads[:-1]))
    assert calls == [0, 0] and not other["resumed"]


@pytest.mark.parametrize("leftover", [None, "{\"key\": ", "{\"key\": \"0000\", \"result\": {}}"])
def test_unfinished_or_foreign_folder_is_emptied_and_run(jobs, leftover):
    characterise, setup, calls = jobs
    job = ("clock_to_output", CELL, "tt", 0)
    folder = characterise.job_folder(job)
    (folder / "retry1").mkdir(parents=True)
    (folder / "load0_0.txt").write_text("time v(q)\n0 0\n")
    if leftover is not None:
        (folder / characterise.RESULT_FILE).write_text(leftover)
    result = characterise.run_job(job, setup)
    assert calls == [0] and not result["resumed"]
    assert not (folder / "retry1").exists()


def test_cell_that_does_not_work_is_read_back(jobs):
    characterise, setup, calls = jobs
    job = ("clock_to_output", CELL, "tt", 1)
    for resumed in (False, True):
        with pytest.raises(NotWorking, match="Q does not settle") as caught:
            characterise.run_job(job, setup)
        assert caught.value.resumed is resumed
    assert calls == [1]
