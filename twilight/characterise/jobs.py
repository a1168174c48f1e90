"""The job list, the key of everything a result is computed from, the results finished jobs
leave in their folders, and the pool that runs the jobs."""

import json
import os
import shutil
import sys
import tempfile
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import ageing, cells, constraint, kit, netlist, spice, waveform
from ..waveform import NotWorking
from . import corners
from .corners import CharacteriseError, corner, setup_from_header
from .clear import clear_job, clear_pin
from .delay import clock_to_output_job, delay_plan
from .setup_hold import column_points, constraint_job, row_job, row_points
from .capacitance import capacitance_job, resistors_on
from .inputs import code_digests, has_clear, has_constraints, job_kinds, sha256

DECK_FILES = ("delay.sp", "clear.sp", "pin_cap.sp", "constraint.sp")
RESULT_FILE = "result.json"
ROW = "constraint_row"


@dataclass
class Outcome:
    cell: str
    corner: str
    works: bool = True
    reason: str = ""
    errors: list = field(default_factory=list)
    delay: dict = field(default_factory=dict)
    clear: dict = field(default_factory=dict)
    capacitance: list = field(default_factory=list)
    constraint: dict = field(default_factory=dict)
    probes: int = 0
    constraint_seconds: float = 0.0
    constraint_cpu: float = 0.0
    constraint_runs: int = 0
    constraint_points: list = field(default_factory=list)
    constraints_run: bool = True
    seconds: float = 0.0
    cpu: float = 0.0
    transients: int = 0
    jobs: int = 0
    resumed: int = 0
    sources: dict = field(default_factory=dict)


def setup_of(setup, cell_name):
    """The setup of one cell: a setup serves every cell, a mapping by cell name its own."""
    if isinstance(setup, dict):
        if cell_name not in setup:
            raise CharacteriseError(f"cell {cell_name}: no setup given")
        return setup[cell_name]
    return setup


def jobs_for(cell_names, corner_names, setup, constraints=True):
    """The fastest clock slew of each cell and corner first, whose function check ends the
    runs of a cell that does not work there; then the first constraint row, whose values
    start the constraint columns; then the columns and the other clock slews, the slowest
    first, so that no long job is left to run alone at the end, and the clear arcs; then the
    pins. A column runs once the row of its cell and corner has finished. setup is one for
    every cell or a mapping by cell name."""
    jobs = [("clock_to_output", name, corner_name, 0) for name in cell_names for corner_name in corner_names]
    constrained = [(name, corner_name) for name in cell_names for corner_name in corner_names
                   if constraints and has_constraints(cells.get(name))]
    jobs += [(ROW, name, corner_name, 0) for name, corner_name in constrained]
    for name, corner_name in constrained:
        jobs += [("constraint", name, corner_name, j)
                 for j in reversed(range(len(setup_of(setup, name).clock_slews)))]
    for name in cell_names:
        for corner_name in corner_names:
            jobs += [("clock_to_output", name, corner_name, i)
                     for i in reversed(range(1, len(setup_of(setup, name).slews)))]
    for name in cell_names:
        if has_clear(cells.get(name)):
            for corner_name in corner_names:
                jobs += [("clear", name, corner_name, i) for i in reversed(range(len(setup_of(setup, name).slews)))]
    for name in cell_names:
        for corner_name in corner_names:
            jobs += [("pin_capacitance", name, corner_name, pin) for pin in cells.get(name).inputs]
    return jobs


def head_of(row, column):
    """The first row's values at one clock slew, the first point of that column."""
    return {name: values[column] for name, values in row["values"].items() if values[column] is not None}


def check_request(cell_names, corner_names, workers, setup):
    """Names, job count, cell list against the kit's subcircuits and the delay plan of every
    cell, all before the first job, so that a wrong name leaves nothing behind."""
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise CharacteriseError(f"jobs must be a whole number of ngspice processes of at least 1, got {workers!r}")
    for what, names in (("cell", list(cell_names)), ("corner", list(corner_names))):
        if not names:
            raise CharacteriseError(f"no {what} to characterise")
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise CharacteriseError(f"{what} {', '.join(doubled)} given twice")
    for corner_name in corner_names:
        corner(corner_name)
    for name in cell_names:
        cell = cells.get(name)
        cells.check_pins(cell, netlist.read_subckt(kit.stdcell_spice(), name))
        own = setup_of(setup, name)
        delay_plan(cell, own, own.slews[0], own.loads[0])
        if has_clear(cell):
            clear_pin(cell)


def check_netlists(cell_names, corner_names):
    """Every netlist the decks will include is there and its TDDB resistors read."""
    for name in cell_names:
        cell = cells.get(name)
        for corner_name in corner_names:
            place = corner(corner_name)
            path = place.netlist(name)
            if place.years:
                for pin in cell.inputs:
                    resistors_on(path, cell, pin)
    ageing.load()


# what a result is computed from

def sources(cell_name, corner_name):
    """The netlist the decks of a cell and corner include, with the sha256 of it, of the
    ageing constants, of every deck template and of the code its jobs run. A record carries
    these, and the library writer refuses a record whose hashes no longer match."""
    path = Path(corner(corner_name).netlist(cell_name))
    digests = {"netlist": sha256(path.read_bytes()), "ageing constants": sha256(ageing.load().constants())}
    for name in DECK_FILES:
        digests[f"decks/{name}"] = sha256((corners.DECKS / name).read_bytes())
    digests.update(code_digests(job_kinds(cells.get(cell_name)), ("job",)))
    return {"netlist": str(path), "sha256": digests}


def job_key(job, cell, subckt, setup, found, seeds=None):
    """sha256 of everything a job's result depends on. The code that writes the decks and
    measures the waveforms is in it too, through the sources, so that a changed measurement is
    never resumed, and so are the seeds a constraint column takes from the fresh table."""
    text = json.dumps({"job": list(job), "cell": asdict(cell), "ports": subckt.pins, "setup": asdict(setup),
                       "sources": found["sha256"], "seeds": seeds}, sort_keys=True)
    return sha256(text)


# finished jobs

def job_folder(job, window=""):
    kind, name, corner_name, point = job
    place = {"clock_to_output": f"slew{point}", "clear": f"slew{point}", "constraint": f"clock{point}",
             ROW: "row"}.get(kind, point)
    return corners.tree(window) / "runs" / name / corner_name / ("constraint" if kind == ROW else kind) / str(place)


def fresh_seeds(cell_name, setup, job):
    """Setup and hold from the fresh record along a job's line (the first row, or one clock
    slew's column), None where a table has no point, as seeds for the same line at an age; or
    None when there is no fresh record of these indexes."""
    path = corners.tree(setup.window) / "char" / "tt" / f"{cell_name}.json"
    try:
        record = json.loads(path.read_text())
    except (FileNotFoundError, ValueError):
        return None
    if record.get("constraint_tables") != setup.tables or not record.get("constraints"):
        return None
    kind, _, _, column = job
    points, _ = row_points(setup) if kind == ROW else column_points(setup, column)
    seeds = {}
    for group in record["constraints"]:
        name = group["timing_type"].split("_")[0]
        for edge in constraint.EDGES:
            table = f"{name} {edge}"
            d_slews, clock_slews = setup.grid(table)
            rows = group["tables"][f"{edge}_constraint"]
            seeds[table] = [rows[d_slews.index(d)][clock_slews.index(c)] if d in d_slews and c in clock_slews else None
                            for d, c in points]
    return seeds


DELAY_KINDS = ("clock_to_output", "clear")


def encode(kind, result):
    if kind not in DELAY_KINDS:
        return result
    tables = [{"output": output, "kind": edge, "load": j, "states": states}
              for (output, edge), by_load in result["tables"].items() for j, states in by_load.items()]
    return dict(result, tables=tables)


def decode(kind, stored):
    if kind not in DELAY_KINDS:
        return stored
    tables = {}
    for entry in stored["tables"]:
        tables.setdefault((entry["output"], entry["kind"]), {})[entry["load"]] = [tuple(s) for s in entry["states"]]
    return dict(stored, tables=tables)


def save_result(folder, key, content):
    """Written aside and renamed once the job is complete, so that a kill never leaves a
    partial result under the real name."""
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=f"{RESULT_FILE}.", suffix=".partial",
                                     delete=False) as handle:
        json.dump(dict(content, key=key), handle)
        handle.flush()
        os.fsync(handle.fileno())
    os.replace(handle.name, folder / RESULT_FILE)


def stored_result(folder, key):
    """The result a finished job left under this key, or None."""
    try:
        stored = json.loads((folder / RESULT_FILE).read_text())
    except (FileNotFoundError, ValueError):
        return None
    return stored if isinstance(stored, dict) and stored.get("key") == key else None


def run_job(job, setup, head=None):
    """One job, or the result it left in its folder when it finished under the same key. A
    constraint column takes head, its first point from the row."""
    kind, name, corner_name, point = job
    cell = cells.get(name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), name)
    place = corner(corner_name)
    found = sources(name, corner_name)
    seeds = fresh_seeds(name, setup, job) if kind in ("constraint", ROW) and place.years else None
    key = job_key(job, cell, subckt, setup, found, {"fresh": seeds, "head": head} if head else seeds)
    folder = job_folder(job, setup.window)

    stored = stored_result(folder, key)
    if stored is not None and "not_working" in stored:
        error = NotWorking(stored["not_working"])
        error.sources, error.resumed = found, True
        raise error
    if stored is not None:
        return dict(decode(kind, stored["result"]), sources=found, resumed=True)

    # anything else in the folder is from a killed run or other inputs
    if folder.exists():
        shutil.rmtree(folder)
    try:
        if kind == "clock_to_output":
            result = clock_to_output_job(cell, subckt, place, setup, point, folder)
        elif kind == "clear":
            result = clear_job(cell, subckt, place, setup, point, folder)
        elif kind == ROW:
            result = row_job(cell, subckt, place, setup, folder, seeds)
        elif kind == "constraint":
            if head is None:
                raise CharacteriseError(f"{folder}: a constraint column needs the first row's values")
            result = constraint_job(cell, subckt, place, setup, point, folder, head, seeds)
        else:
            result = capacitance_job(cell, subckt, place, setup, point, folder)
    except NotWorking as error:
        save_result(folder, key, {"not_working": str(error)})
        error.sources, error.resumed = found, False
        raise
    save_result(folder, key, {"result": encode(kind, result)})
    return dict(result, sources=found, resumed=False)


def take_sources(outcome, found, what):
    """Every job of a cell and corner must have read the same files."""
    if not found:
        return
    if not outcome.sources:
        outcome.sources = found
    elif found != outcome.sources:
        outcome.errors.append(f"{outcome.cell} {outcome.corner} {what}: the netlist, ageing constants "
                              "or decks changed while the jobs ran")


def characterise(cell_names, corner_names, workers=None, setup=None, constraints=True):
    """Every job of the cells and corners; constraints=False leaves setup and hold out. setup
    is one for every cell, a mapping by cell name, or by default each cell's own from the
    kit's header and the constraint index."""
    setup = setup or {name: setup_from_header(cell=name) for name in cell_names}
    check_request(cell_names, corner_names, workers, setup)
    waiting = jobs_for(cell_names, corner_names, setup, constraints)
    total = len(waiting)
    outcomes = {(n, c): Outcome(n, c, constraints_run=constraints) for n in cell_names for c in corner_names}
    for job in waiting:
        outcomes[job[1:3]].jobs += 1
    workers = workers or os.cpu_count() or 1
    rows = {}              # first constraint row of each cell and corner, once finished
    done = resumed = failed = skipped = 0

    def ready(job):
        return job[0] != "constraint" or job[1:3] in rows

    def drop(name, corner_name, kinds=None):
        """Waiting jobs of a cell and corner that will not run, as a count."""
        nonlocal waiting
        kept = [job for job in waiting if job[1:3] != (name, corner_name) or (kinds and job[0] not in kinds)]
        count = len(waiting) - len(kept)
        waiting = kept
        return count

    # one progress line on a terminal, a line a run in a log
    start, end = ("\r", "") if sys.stderr.isatty() else ("", "\n")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        while waiting or running:
            # the first ready jobs in list order fill the free workers
            while len(running) < workers:
                job = next((job for job in waiting if ready(job)), None)
                if job is None:
                    break
                waiting.remove(job)
                head = head_of(rows[job[1:3]], job[3]) if job[0] == "constraint" else None
                running[pool.submit(run_job, job, setup_of(setup, job[1]), head)] = job
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                kind, name, corner_name, point = job = running.pop(future)
                outcome = outcomes[(name, corner_name)]
                what = f"{kind} {point}"
                try:
                    result = future.result()
                except NotWorking as error:
                    take_sources(outcome, getattr(error, "sources", None), what)
                    if getattr(error, "resumed", False):
                        resumed += 1
                        outcome.resumed += 1
                    # a fresh cell that fails its function is a deck or netlist fault, not a result
                    if corner(corner_name).years == 0:
                        outcome.errors.append(f"fails its function fresh: {error}")
                        if kind == ROW:
                            skipped += drop(name, corner_name, ("constraint",))
                    else:
                        outcome.works = False
                        outcome.reason = outcome.reason or str(error)
                        # the rest of a dead cell's runs at this age are not needed
                        skipped += drop(name, corner_name)
                    failed += 1
                except (spice.SpiceError, waveform.WaveformError, CharacteriseError, netlist.NetlistError,
                        kit.KitError, cells.CellError, ageing.AgeingError, constraint.SearchError) as error:
                    outcome.errors.append(str(error))
                    failed += 1
                    if kind == ROW:
                        skipped += drop(name, corner_name, ("constraint",))
                else:
                    take_sources(outcome, result.get("sources"), what)
                    if result.get("resumed"):
                        resumed += 1
                        outcome.resumed += 1
                    outcome.seconds += result["seconds"]
                    outcome.cpu += result["cpu"]
                    outcome.transients += result["transients"]
                    if kind == "clock_to_output":
                        outcome.delay[point] = result["tables"]
                    elif kind == "clear":
                        outcome.clear[point] = result["tables"]
                    elif kind in ("constraint", ROW):
                        if kind == ROW:
                            rows[(name, corner_name)] = result
                        else:
                            outcome.constraint[point] = result["values"]
                        outcome.probes += result["probes"]
                        outcome.constraint_seconds += result["seconds"]
                        outcome.constraint_cpu += result["cpu"]
                        outcome.constraint_runs += result["transients"]
                        outcome.constraint_points += result["points"]
                    else:
                        outcome.capacitance.append(result)
                done += 1
                print(f"{start}characterise: {done}/{total} runs done, {resumed} resumed, "
                      f"{failed} not working or failed, {skipped} skipped on cells that do not work "
                      "or after a failed first row", end=end, file=sys.stderr, flush=True)
    if end != "\n":
        print(file=sys.stderr)

    # a search that failed on a cell that does not work at that age decides nothing
    for outcome in outcomes.values():
        if not outcome.works and outcome.errors:
            outcome.reason += f"; {len(outcome.errors)} other runs failed as well, first: {outcome.errors[0]}"
            outcome.errors = []
    return [outcomes[key] for key in sorted(outcomes)], setup


