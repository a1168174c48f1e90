"""The time step's own error: our decks against the same decks at a 1 ps maximum step with reltol
1e-4, at a fixed list of reference points. Delay and transition must stay within a tenth of the
2 ps bound, setup and hold within a tenth of the 3 ps bound. Each cell's section of the report
carries the sha256 of everything its figures depend on, and --if-changed runs no ngspice when
that is unchanged."""

import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from . import cells, constraint, kit, netlist, sections, spice, waveform
from .characterise import (BUILD, CharacteriseError, clock_to_output_job, constraint_point, corner, corners,
                           setup_from_header)
from .characterise.inputs import (cell_entry, code_digests, combined, job_kinds, model_files, netlist_text,
                                  ngspice_version, read, sha256)
from .waveform import NotWorking

REFERENCE_STEP = 1e-12
REFERENCE_OPTIONS = "option reltol=1e-4"
BOUNDS = {"delay": 0.2e-12, "transition": 0.2e-12, "setup": 0.3e-12, "hold": 0.3e-12}
REPORT = Path("reports") / "step_error.md"

# what the figures depend on
STEP_DECKS = ("delay.sp", "constraint.sp")
PACKAGE = Path(__file__).resolve().parent
INPUTS_LINE = re.compile(r"<!-- inputs sha256: ([0-9a-f]{64}), verdict: (PASS|FAIL) -->")
INPUT_ROW = re.compile(r"\| (.+) \| ([0-9a-f]{64}) \|")


class StepError(Exception):
    pass


def delay_points(setup):
    """Fastest and slowest clock slew; the lightest load, a middle one and the largest."""
    loads = sorted(setup.loads)
    return [i for i in (0, len(setup.slews) - 1)], [loads[0], loads[len(loads) // 2], loads[-1]]


def constraint_points(setup):
    """Each end of the constraint index, both axes together."""
    return [(setup.d_slews[0], setup.clock_slews[0]), (setup.d_slews[-1], setup.clock_slews[-1])]


def delay_run(cell_name, corner_name, setup, slew_index, loads, folder, reference):
    """{(output, edge, load, state): (delay, transition)} of one clock slew at the given loads."""
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    few = replace(setup, slews=[setup.slews[slew_index]], loads=loads)
    options = dict(step=REFERENCE_STEP, options=REFERENCE_OPTIONS) if reference else {}
    result = clock_to_output_job(cell, subckt, corner(corner_name), few, 0, folder, **options)
    return {(output, edge, loads[j], state): (delay, transition)
            for (output, edge), by_load in result["tables"].items()
            for j, states in by_load.items() for state, delay, transition in states}


def constraint_run(cell_name, corner_name, setup, point, seeds, folder, reference):
    """{"setup rise": value, ...} at one point, both runs seeded alike."""
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    precision = (REFERENCE_STEP, REFERENCE_OPTIONS) if reference else None
    values, _, _, _ = constraint_point(cell, subckt, corner(corner_name), setup, point[0], point[1], seeds, folder,
                                       near=True, precision=precision)
    return values


def compare(ours, reference, kind_of):
    """Rows of (key, quantity, ours, reference, error, bound, verdict) for every key of ours; a key
    the reference run lacks, or the other way round, is a failed row."""
    rows = []
    for key in sorted(set(ours) | set(reference), key=str):
        for quantity, index in kind_of(key):
            if key not in ours or key not in reference:
                rows.append((key, quantity, None, None, None, BOUNDS[quantity], "missing run"))
                continue
            mine, theirs = ours[key], reference[key]
            if index is not None:
                mine, theirs = mine[index], theirs[index]
            error = abs(mine - theirs)
            rows.append((key, quantity, mine, theirs, error, BOUNDS[quantity],
                         "pass" if error <= BOUNDS[quantity] else "MISS"))
    return rows


def delay_quantities(key):
    return [("delay", 0), ("transition", 1)]


def constraint_quantities(key):
    return [(key.split()[0], None)]


def passed(rows):
    """Every figure within its bound, and at least one figure."""
    return bool(rows) and all(row[-1] == "pass" for row in rows)


def run(cell_name, corner_names, workers):
    """Every reference point at every corner, ours and the reference side by side."""
    setup = setup_from_header(cell=cell_name)
    slews, loads = delay_points(setup)
    jobs = []
    for corner_name in corner_names:
        place = BUILD / "runs" / cell_name / corner_name / "step_error"
        seeds = library_seeds(cell_name, corner_name)
        for reference in (False, True):
            side = "reference" if reference else "ours"
            for i in slews:
                jobs.append(("delay", corner_name, i, reference, (delay_run, cell_name, corner_name, setup, i, loads,
                                                                     place / f"slew{i}_{side}", reference)))
            for n, point in enumerate(constraint_points(setup)):
                work = (constraint_run, cell_name, corner_name, setup, point, seeds[n], place / f"point{n}_{side}",
                        reference)
                jobs.append(("constraint", corner_name, point, reference, work))
    found, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(*job[4])) for job in jobs]
        for (kind, corner_name, where, reference, _), future in futures:
            try:
                found[(kind, corner_name, where, reference)] = future.result()
            except (CharacteriseError, constraint.SearchError, NotWorking, spice.SpiceError, waveform.WaveformError,
                    OSError) as error:
                failures.append(f"{kind} {corner_name} {where}{' reference' if reference else ''}: {error}")
    rows = []
    for corner_name in corner_names:
        for i in slews:
            ours = found.get(("delay", corner_name, i, False), {})
            reference = found.get(("delay", corner_name, i, True), {})
            where = f"clock slew {setup.slews[i] * 1e12:.4g} ps"
            rows += [(corner_name, where, *row) for row in compare(ours, reference, delay_quantities)]
        for point in constraint_points(setup):
            ours = found.get(("constraint", corner_name, point, False), {})
            reference = found.get(("constraint", corner_name, point, True), {})
            where = f"D {point[0] * 1e12:.4g} ps, clock {point[1] * 1e12:.4g} ps"
            rows += [(corner_name, where, *row) for row in compare(ours, reference, constraint_quantities)]
    return rows, failures


def library_seeds(cell_name, corner_name):
    """Seeds at the constraint reference points from the corner's record, so that both runs start alike."""
    path = BUILD / "char" / corner_name / f"{cell_name}.json"
    try:
        record = json.loads(path.read_text())
    except (FileNotFoundError, ValueError):
        raise StepError(f"{path}: no characterisation record to seed the constraint reference points") from None
    if not record.get("constraints"):
        raise StepError(f"{path}: the record holds no setup and hold")
    seeds = [{}, {}]
    for group in record["constraints"]:
        kind = group["timing_type"].split("_")[0]
        for edge in constraint.EDGES:
            rows = group["tables"][f"{edge}_constraint"]
            seeds[0][f"{kind} {edge}"], seeds[1][f"{kind} {edge}"] = rows[0][0], rows[-1][-1]
    return seeds


# inputs of the figures

def inputs(cell_name, corner_names):
    """{input: sha256} of everything the figures of one run depend on. Files are named by their
    place in the checkout or under PDK_ROOT, so that a clone elsewhere gives the same hashes."""
    digests = {}

    # deck templates and the kit's models
    templates = {name: read(corners.DECKS / name, "deck template") for name in STEP_DECKS}
    digests.update({f"decks/{name}": sha256(data) for name, data in templates.items()})
    digests.update({name: sha256(data) for name, data in model_files(templates).items()})

    # measurement code of the cell's jobs, and this check's own
    digests.update(code_digests(job_kinds(cells.get(cell_name)), ("job",), PACKAGE))
    digests["twilight/step_error.py"] = sha256(read(PACKAGE / "step_error.py", "step check code"))

    # netlists, fresh and aged
    netlist.read_subckt(kit.stdcell_spice(), cell_name)
    for corner_name in ["tt"] + [name for name in corner_names if corner(name).years]:
        digests[f"netlist {corner_name} {cell_name}"] = sha256(netlist_text(cell_name, corner_name))

    # the cell, the run's points and seeds, and the simulator
    digests[f"cells/cells.toml {cell_name}"] = sha256(cell_entry(cell_name))
    digests["indexes and thresholds"] = sha256(json.dumps(asdict(setup_from_header(cell=cell_name)), sort_keys=True))
    seeds = {corner_name: library_seeds(cell_name, corner_name) for corner_name in corner_names}
    digests["constraint seeds from build/char"] = sha256(json.dumps(seeds, sort_keys=True))
    digests["cell and corners of the run"] = sha256(json.dumps({"cell": cell_name, "corners": list(corner_names)}))
    digests["ngspice version"] = sha256(ngspice_version())
    return digests


def old_sections(path, lines):
    """The one cell of a report written before sections, named by --cell in its opening line: its
    inputs line and its tables, the inputs under a heading of the section."""
    match = re.search(r"--cell (\S+) ", lines[0])
    start = next((k for k, line in enumerate(lines) if line.startswith("| quantity |")), None)
    if not match or start is None:
        raise sections.SectionError(f"{path}:1: cannot read the report before sections: no cell or no table")
    body = [line for line in lines[1:start] if "inputs sha256" in line] + [""]
    body += [f"#{line}" if line.startswith("## ") else line for line in lines[start:]
             if not line.startswith("The sha256 at the top")]
    return {match.group(1): [f"## {match.group(1)}", "", sections.kept_line(lines[0], whole=True), "", *body]}


def cell_lines(path, cell_name):
    """The lines of a cell's section, or None when the report or the section is missing. A report
    that cannot be read or split into sections fails."""
    return sections.read(path, NAME, old_sections).get(cell_name)


def recorded(path, cell_name):
    """(sha256, verdict) of the inputs line of a cell's section, or (None, why there is none to trust)."""
    if not Path(path).exists():
        return None, f"no report at {path}"
    lines = cell_lines(path, cell_name)
    if lines is None:
        return None, f"{path} has no section of {cell_name}"
    found = [line.strip() for line in lines if "inputs sha256" in line]
    if not found:
        return None, f"{path} has no inputs sha256 line for {cell_name}"
    if len(found) > 1:
        return None, f"{path} has {len(found)} inputs sha256 lines for {cell_name}"
    match = INPUTS_LINE.fullmatch(found[0])
    if not match:
        return None, f"{path}: cannot read {found[0]!r}"
    return match.group(1), match.group(2)


def recorded_inputs(path, cell_name):
    """{input: sha256} of the input table of a cell's section, empty when there is none."""
    lines = cell_lines(path, cell_name) if Path(path).exists() else None
    return {match.group(1): match.group(2) for match in map(INPUT_ROW.fullmatch, lines or []) if match}


def git(path, *words):
    """stdout of a git command about one file, or None when git cannot run there."""
    try:
        done = subprocess.run(["git", *words, "--", path.name], cwd=path.parent, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def commit_of(path):
    """Where a report stands in git, in words for the skip line."""
    path = Path(path).resolve()
    commit, changes = git(path, "log", "-1", "--format=%h"), git(path, "status", "--porcelain")
    if commit is None or changes is None:
        return "whose commit git cannot tell"
    if not commit:
        return "which has never been committed"
    if changes:
        return f"which has changes since its last commit {commit}"
    return f"at commit {commit}"


def why_run(path, cell_name, before, verdict, digest, digests):
    if before is None:
        return verdict
    if before != digest:
        old = recorded_inputs(path, cell_name)
        changed = sorted(name for name in set(old) | set(digests) if old.get(name) != digests.get(name))
        return f"inputs sha256 {digest} differ from {before} of {path} ({', '.join(changed) or 'no table of inputs'})"
    return f"{path} records a failed check at these inputs"


def describe(key):
    if isinstance(key, tuple):
        output, edge, load, state = key
        return f"{output} {edge}, {load * 1e15:g} fF, other output {state}"
    return key


NAME = "step-error"
HEAD = sections.head(NAME, "Time-step error", [
    "Each row holds a figure of our decks against the same deck at a 1 ps maximum step with reltol 1e-4. The bounds "
    "are a tenth of the specification's: 0.2 ps for delay and transition, 0.3 ps for setup and hold.",
    "Each cell has its own section from the ngspice runs in build/runs/CELL/CORNER/step_error of the run it names. "
    "The section's inputs sha256 is taken over the hashes in its table of inputs, and with `--if-changed` the "
    "check runs no ngspice for the cell while it stays the same and the verdict was a pass. Netlists are hashed "
    "without their comment lines, and the fresh netlist is the cell's own subcircuit in the kit's file."])


def report(cell_name, rows, failures, command, digests, run="", kept=None):
    """The report with the cell's section, and the sections of kept for every other cell."""
    verdict = "PASS" if passed(rows) and not failures else "FAIL"
    lines = [f"<!-- inputs sha256: {combined(digests)}, verdict: {verdict} -->", ""]
    worst = {}
    for _, _, _, quantity, _, _, error, _, _ in rows:
        if error is not None:
            worst[quantity] = max(worst.get(quantity, 0.0), error)
    lines += ["| quantity | worst error (ps) | bound (ps) |", "|---|---|---|"]
    lines += [f"| {q} | {e * 1e12:.3f} | {BOUNDS[q] * 1e12:g} |" for q, e in sorted(worst.items())]
    lines += ["", "| corner | point | figure | quantity | ours (ps) | 1 ps step (ps) | error (ps) | verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for corner_name, where, key, quantity, mine, theirs, error, bound, verdict in rows:
        text = [f"{v * 1e12:.3f}" if v is not None else "none" for v in (mine, theirs, error)]
        lines.append(f"| {corner_name} | {where} | {describe(key)} | {quantity} | {text[0]} | {text[1]} | {text[2]} | "
                     f"{verdict} |")
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {text}" for text in failures]
    lines += ["", "### Inputs", "", "| input | sha256 |", "|---|---|"]
    lines += [f"| {name} | {digest} |" for name, digest in sorted(digests.items())]
    found = dict(kept or {})
    found[cell_name] = sections.section(cell_name, command, run, lines,
                                        ", from ngspice runs in build/runs/CELL/CORNER/step_error")
    return sections.join(HEAD, found)


def command(args):
    out = Path(args.out)
    kept = sections.read(out, NAME, old_sections)
    digests = inputs(args.cell, args.corners)
    digest = combined(digests)
    if args.if_changed:
        before, verdict = recorded(out, args.cell)
        if before == digest and verdict == "PASS":
            print(f"step error: skipped, no ngspice run, inputs sha256 {digest} equal those of {out} {commit_of(out)}")
            return 0
        print(f"step error: running, {why_run(out, args.cell, before, verdict, digest, digests)}")

    rows, failures = run(args.cell, args.corners, args.jobs or os.cpu_count() or 1)
    text = f"twilight checks step-error --cell {args.cell} --corners {' '.join(args.corners)}"
    sections.write(out, report(args.cell, rows, failures, text, digests, args.made_by, kept))
    ok = passed(rows) and not failures
    misses = [row for row in rows if row[8] != "pass"]
    for row in misses:
        print(f"step error {row[0]} {row[1]} {describe(row[2])} {row[3]}: {row[8]}")
    for text_line in failures:
        print(f"step error run failed: {text_line}")
    print(f"step error: {'PASS' if ok else 'FAIL'}, {len(rows)} figures, {len(misses)} misses, wrote {out}")
    return 0 if ok else 1


def register(actions):
    check = actions.add_parser("step-error", help="our decks against a 1 ps step with reltol 1e-4",
                               description="Runs the delay deck at the fastest and slowest clock slew (lightest, "
                               "middle and largest load) and the setup and hold searches at each end of the "
                               "constraint index, once as characterise runs them and once at a 1 ps maximum step "
                               "with reltol 1e-4, in build/runs/CELL/CORNER/step_error, and holds delay and "
                               "transition to 0.2 ps and setup and hold to 0.3 ps. Setup and hold are seeded from "
                               "the corner's record in build/char. The cell's section of the report carries the sha256 "
                               "of every input of its figures, and the sections of other cells are kept.")
    check.add_argument("--cell", required=True)
    check.add_argument("--corners", nargs="+", required=True, help="tt or aged_Ny, each with its record in build/char")
    check.add_argument("--out", default=str(REPORT), help=f"report to write (default {REPORT})")
    check.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    check.add_argument("--if-changed", action="store_true",
                       help="run no ngspice when the inputs sha256 of the cell's section equals that of the inputs "
                       "now and its verdict was a pass")
    sections.add_made_by(check)
    check.set_defaults(run=command)
