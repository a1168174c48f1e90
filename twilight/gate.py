"""Setup and hold against direct runs: the library's interpolated value at fixed points
between its index points and at the middle of each table's worst cell, against a fresh ngspice
search on the same corner's netlist, within 3 ps. Two listed cases run beside it, whose misses
are reported and do not fail the check: the first row of an aged library against unseeded
searches (the seeds must not move an answer), and the long-hold reference T_CQ placed at the
fastest and at the slowest D slew (the clock-low time before the edge must not move it)."""

import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, constraint, kit, liberty, lookup, netlist, sections, spice, waveform
from .characterise import (CharacteriseError, constraint_point, constraint_round, corner, read_window,
                           setup_from_header, tree)
from .waveform import NotWorking

BOUND = 3e-12                 # the specification's, absolute
SEED_BOUND = 0.1e-12          # listed case: a seeded search against an unseeded one at the same point
REFERENCE_BOUND = 0.02e-12    # listed case: long-hold reference T_CQ at the fastest against the slowest D
FIRST_ROW = "first row, unseeded"
LISTED = "listed miss"
RUN_ERRORS = (CharacteriseError, constraint.SearchError, NotWorking, spice.SpiceError, waveform.WaveformError, OSError)


class GateError(Exception):
    pass


def middle(index, interval):
    return (index[interval] + index[interval + 1]) / 2


def points(index_1, index_2):
    """Fixed points between index points in both axes: the first, a middle and the last interval
    on the diagonal, and fast D with slow clock and slow D with fast clock."""
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    inner_1, inner_2 = last_1 // 2, last_2 // 2
    pairs = [(0, 0), (inner_1, inner_2), (last_1, last_2), (0, last_2), (last_1, 0)]
    return [(middle(index_1, a), middle(index_2, b)) for a, b in dict.fromkeys(pairs)]


def gate_points(tables):
    """Each table's own fixed points and the middle of its own worst cell, as (point,
    {table: why}); a point that two tables share is searched once for both."""
    found = {}
    for name, (first, second, values) in tables.items():
        for point in points(first, second):
            found.setdefault(point, {}).setdefault(name, "fixed")
        estimate, i, j = lookup.worst_cell(first, second, values)
        point = (middle(first, i), middle(second, j))
        found.setdefault(point, {}).setdefault(name, f"worst cell, {estimate * 1e12:.2f} ps by second differences")
    return list(found.items())


def direct(cell_name, corner_name, point, seeds, folder, names=None):
    """A fresh search of the tables named at one point (default all four), seeded with the
    given values, or unseeded when there are none."""
    setup = setup_from_header(constraints=False)
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    if folder.exists():
        shutil.rmtree(folder)
    values, rounds, _, _ = constraint_point(cell, subckt, corner(corner_name), setup, point[0], point[1], seeds,
                                            folder, near=bool(seeds), names=names)
    return values, rounds


def jobs_of(library, corner_name, cell_names, time_unit, window=""):
    """(cell, point, {table: why}, library values, seeds, bound, folder) of every direct search:
    each table's gate points seeded with the library's values, and at an age each table's first
    row unseeded."""
    jobs = []
    runs = tree(window) / "runs"
    for cell_name in cell_names:
        cell = cells.get(cell_name)
        tables = lookup.constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)
        for number, (point, why) in enumerate(gate_points(tables)):
            expected = {name: lookup.bilinear(*tables[name], *point) for name in why}
            folder = runs / cell_name / corner_name / "constraint_gate" / f"point{number}"
            jobs.append((cell_name, point, why, expected, expected, BOUND, folder))
        if corner(corner_name).years == 0:
            continue
        first_row = {}
        for name, (index_1, index_2, values) in tables.items():
            for j, clock_slew in enumerate(index_2):
                first_row.setdefault((index_1[0], clock_slew), {})[name] = values[0][j]
        for number, (point, expected) in enumerate(sorted(first_row.items(), key=lambda item: item[0][1])):
            folder = runs / cell_name / corner_name / "constraint_gate" / f"first{number}"
            jobs.append((cell_name, point, {name: FIRST_ROW for name in expected}, expected, {}, SEED_BOUND, folder))
    return jobs


def verdict(why, error, bound):
    """pass, or a miss: a listed miss for the first-row case, which does not fail the check."""
    if error <= bound:
        return "pass"
    return LISTED if why == FIRST_ROW else "MISS"


def judge(library_path, corner_name, cell_names, workers=1, window=""):
    """Rows of (cell, point, why, name, library, direct or None, bound, note) and whether the
    check passes: every gate row within its bound and every search finished. A first-row row
    past its bound is a listed miss and leaves the check passing."""
    library = liberty.read(library_path)
    time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
    jobs = jobs_of(library, corner_name, cell_names, time_unit, window)

    rows, passed = [], True
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(direct, job[0], corner_name, job[1], job[4], job[6], list(job[3])))
                   for job in jobs]
        for (cell_name, point, why, expected, _, bound, _), future in futures:
            try:
                found, _ = future.result()
            except RUN_ERRORS as error:
                passed = False
                for name, value in expected.items():
                    rows.append((cell_name, point, why[name], name, value, None, bound, f"search failed: {error}"))
                continue
            for name, value in expected.items():
                note = verdict(why[name], abs(found[name] - value), bound)
                passed = passed and note != "MISS"
                rows.append((cell_name, point, why[name], name, value, found[name], bound, note))
    return rows, passed


# listed case: the long-hold reference against D's slew

def reference_tcq(cell_name, corner_name, d_slew, clock_slew, place, folder):
    """T_CQ of the hold rise long-hold reference at one D slew, placed as a probe at skew place."""
    setup = setup_from_header(constraints=False)
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    if folder.exists():
        shutil.rmtree(folder)
    probe, = constraint_round(cell, subckt, corner(corner_name), setup, d_slew, clock_slew,
                              [constraint.request("hold rise", constraint.Long(place))], folder)
    if probe.tcq is None:
        raise constraint.SearchError(f"{folder}: the long-hold reference does not capture")
    return probe.tcq


def references(library_path, corner_name, cell_names, window=""):
    """Rows of (cell, clock slew, place, (fastest D, T_CQ), (slowest D, T_CQ or None), note): the
    reference of hold rise at the fastest clock slew, placed at the library's hold there, at the
    fastest and at the slowest D slew of the library's index. A difference past 0.02 ps is a
    listed miss; a run that fails fails the check."""
    library = liberty.read(library_path)
    time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
    rows, passed = [], True
    for cell_name in cell_names:
        cell = cells.get(cell_name)
        index_1, index_2, values = lookup.constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)["hold rise"]
        place, clock_slew = values[0][0], index_2[0]
        folder = tree(window) / "runs" / cell_name / corner_name / "constraint_gate" / "reference"
        found = []
        try:
            for number, d_slew in enumerate((index_1[0], index_1[-1])):
                found.append((d_slew, reference_tcq(cell_name, corner_name, d_slew, clock_slew, place,
                                                    folder / f"d{number}")))
        except RUN_ERRORS as error:
            passed = False
            rows.append((cell_name, clock_slew, place, (index_1[0], None), (index_1[-1], None), f"run failed: {error}"))
            continue
        error = abs(found[0][1] - found[1][1])
        rows.append((cell_name, clock_slew, place, found[0], found[1],
                     "pass" if error <= REFERENCE_BOUND else LISTED))
    return rows, passed


def table(rows):
    lines = ["| cell | D slew (ps) | clock slew (ps) | point | constraint | library (ps) | direct (ps) | error (ps) | "
             "bound (ps) | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell_name, (d_slew, clock_slew), why, name, value, found, bound, note in rows:
        direct_text = f"{found * 1e12:.2f}" if found is not None else "none"
        error = f"{abs(found - value) * 1e12:.3f}" if found is not None else "none"
        lines.append(f"| {cell_name} | {d_slew * 1e12:.4g} | {clock_slew * 1e12:.4g} | {why} | {name} | "
                     f"{value * 1e12:.2f} | {direct_text} | {error} | {bound * 1e12:g} | {note} |")
    return lines


def corner_library(corner_name, cell_names, window=""):
    """The corner's one library, or None when every cell's record says it does not work there."""
    folder = tree(window) / "lib" / corner_name
    found = sorted(folder.glob("*.lib"))
    if len(found) == 1:
        return found[0]
    if found:
        raise GateError(f"{folder}: expected one library, found {len(found)}")
    dead = []
    for name in cell_names:
        try:
            record = json.loads((tree(window) / "char" / corner_name / f"{name}.json").read_text())
        except (FileNotFoundError, ValueError):
            record = {}
        dead.append(record.get("works") is False)
    if all(dead):
        return None
    raise GateError(f"{folder}: no library, yet not every cell's record says it does not work at {corner_name}")


def worst_of(rows, first_row):
    found = [abs(r[5] - r[4]) for r in rows if r[5] is not None and (r[2] == FIRST_ROW) == first_row]
    return max(found) if found else None


def reference_table(rows):
    lines = ["| cell | clock slew (ps) | placed at (ps) | D slew (ps) | T_CQ (ps) | D slew (ps) | T_CQ (ps) | "
             "difference (ps) | bound (ps) | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell_name, clock_slew, place, (fast, fast_tcq), (slow, slow_tcq), note in rows:
        values = [f"{v * 1e12:.3f}" if v is not None else "none" for v in (fast_tcq, slow_tcq)]
        difference = f"{abs(fast_tcq - slow_tcq) * 1e12:.3f}" if None not in (fast_tcq, slow_tcq) else "none"
        lines.append(f"| {cell_name} | {clock_slew * 1e12:.4g} | {place * 1e12:.2f} | {fast * 1e12:.4g} | {values[0]} | "
                     f"{slow * 1e12:.4g} | {values[1]} | {difference} | {REFERENCE_BOUND * 1e12:g} | {note} |")
    return lines


def listed_misses(rows, reference_rows, corner_name):
    """One line a listed miss, with its point and values, for the report and the pending list."""
    found = []
    for cell_name, (d_slew, clock_slew), why, name, value, direct_value, _, note in rows:
        if note == LISTED:
            found.append(f"{cell_name} {corner_name} {name} at D {d_slew * 1e12:.4g} ps and clock "
                         f"{clock_slew * 1e12:.4g} ps: {value * 1e12:.3f} ps seeded against {direct_value * 1e12:.3f} "
                         f"ps unseeded, {abs(value - direct_value) * 1e12:.3f} ps against {SEED_BOUND * 1e12:g} ps")
    for cell_name, clock_slew, _, (fast, fast_tcq), (slow, slow_tcq), note in reference_rows:
        if note == LISTED:
            found.append(f"{cell_name} {corner_name} hold rise long-hold reference at clock {clock_slew * 1e12:.4g} ps: "
                         f"T_CQ {fast_tcq * 1e12:.3f} ps at D {fast * 1e12:.4g} ps against {slow_tcq * 1e12:.3f} ps "
                         f"at D {slow * 1e12:.4g} ps, {abs(fast_tcq - slow_tcq) * 1e12:.3f} ps against "
                         f"{REFERENCE_BOUND * 1e12:g} ps")
    return found


NAME = "constraint-gate"
HEAD = sections.head(NAME, "Setup and hold against direct runs", [
    "Each gate row holds the library's value, read between index points as STA reads it, against a fresh search on "
    "the corner's netlist at that point, seeded with the library's value. Each table is checked at five fixed "
    "points spread over its own index and at the middle of its worst cell by its own second differences, and a "
    f"search runs only the tables whose point it is. The bound is {BOUND * 1e12:g} ps absolute, and a miss fails "
    "the check.",
    "Two listed cases run beside the gate, and a miss of either is reported here and in signoff/pending without "
    "failing the check. At an age, each point of each table's first row (the fastest D slew), from which every "
    "column of the library starts, is searched again unseeded, and the library's value should equal it within "
    f"{SEED_BOUND * 1e12:g} ps. At every corner, the long-hold reference T_CQ of hold rise at the fastest clock "
    "slew, placed as a probe at the library's hold there, should be the same within "
    f"{REFERENCE_BOUND * 1e12:g} ps at the fastest and at the slowest D slew of the index.",
    "Each cell has its own section, with the libraries and the runs of the run it names."])


def summary_of(rows, corner_name):
    worst, seeded = worst_of(rows, False), worst_of(rows, True)
    summary = f"Worst gate error {worst * 1e12:.2f} ps." if worst is not None else "No gate search finished."
    if corner(corner_name).years:
        summary += (f" Worst first-row difference {seeded * 1e12:.3f} ps." if seeded is not None
                    else " No unseeded first-row search finished.")
    return summary


def corner_lines(cell_name, corner_name, found):
    """One corner of a cell's section; found is None where no cell of the run works at that age."""
    lines = [f"### {corner_name}", ""]
    if found is None:
        return lines + ["No library: no cell of the run works at this age (build/char records).", ""]
    rows = [row for row in found[0] if row[0] == cell_name]
    reference_rows = [row for row in found[1] if row[0] == cell_name]
    misses = listed_misses(rows, reference_rows, corner_name)
    lines += [summary_of(rows, corner_name), ""]
    lines += ["Listed misses:", ""] + [f"- {line}" for line in misses] + [""] if misses else ["No listed miss.", ""]
    lines += table(rows) + ["", "Long-hold reference of hold rise against D's slew:", ""]
    return lines + reference_table(reference_rows) + [""]


def command(args):
    window = read_window(args.window)[0] if args.window else ""
    runs = f"build/{window}/runs" if window else "build/runs"
    kept = sections.read(args.out, NAME) if args.out else {}
    line = (f"twilight checks constraint-gate --corners {' '.join(args.corners)} --cells {' '.join(args.cells)}"
            f"{f' --window {window}' if window else ''}")
    after = (f", from {'build/' + window if window else 'build'}/lib/CORNER and fresh ngspice searches in "
             f"{runs}/CELL/CORNER/constraint_gate")
    note = ([f"The libraries are the {window} window's, so every point lies inside the window's index and the "
             "last interval of each axis is the window's.", ""] if window else [])
    passed, found = True, {}
    for corner_name in args.corners:
        library = corner_library(corner_name, args.cells, window)
        if library is None:
            found[corner_name] = None
            print(f"constraint gate {corner_name}: no library, no cell works")
            continue
        rows, ok = judge(library, corner_name, args.cells, args.jobs or os.cpu_count() or 1, window)
        reference_rows, reference_ok = references(library, corner_name, args.cells, window)
        passed = passed and ok and reference_ok
        found[corner_name] = (rows, reference_rows)
        misses = listed_misses(rows, reference_rows, corner_name)
        print("\n".join(table(rows) + reference_table(reference_rows)))
        for text in misses:
            print(f"listed miss: {text}")
        print(f"constraint gate {corner_name}: {'PASS' if ok and reference_ok else 'FAIL'}; "
              f"{summary_of(rows, corner_name)} {len(misses)} listed misses")
    if args.out:
        for cell_name in args.cells:
            body = note + [text for corner_name in args.corners for text in corner_lines(cell_name, corner_name,
                                                                                         found[corner_name])]
            kept[cell_name] = sections.section(cell_name, line, args.made_by, body, after)
        sections.write(args.out, sections.join(HEAD, kept))
    return 0 if passed else 1


def register(actions):
    gate = actions.add_parser("constraint-gate", help="setup and hold of a library against direct ngspice searches",
                              description="For each table, at five fixed points between its own index points and at the "
                              "middle of its worst cell, searches setup and hold afresh on the corner's netlist and "
                              "holds the library's interpolated value to 3 ps. Two listed cases, reported without "
                              "failing the check: at an age, each point of the first row searched unseeded against "
                              "the library within 0.1 ps, and at every corner the long-hold reference T_CQ at the "
                              "fastest against the slowest D slew within 0.02 ps. Runs in "
                              "build/runs/CELL/CORNER/constraint_gate, or build/WINDOW/runs with --window.")
    gate.add_argument("--corners", nargs="+", required=True, help="tt or aged_Ny; libraries from build/lib/CORNER")
    gate.add_argument("--cells", nargs="+", required=True)
    gate.add_argument("--out", default=None, help="report to write (default: none, the table goes to standard output)")
    gate.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    gate.add_argument("--window", default=None,
                      help="a window of cells/, such as ci_window: its libraries in build/WINDOW/lib/CORNER")
    sections.add_made_by(gate)
    gate.set_defaults(run=command)
