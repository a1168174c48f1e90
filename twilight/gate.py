"""Aged setup and hold against direct runs: the library's interpolated value at fixed points
between its index points and at the middle of each table's worst cell, against a fresh ngspice
search on the same corner's netlist. Also the first row of an aged library against unseeded
searches, which shows that the seeds a search starts from do not move its answer."""

import bisect
import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, constraint, index, kit, liberty, netlist, spice, waveform
from .characterise import BUILD, CharacteriseError, constraint_point, corner, setup_from_header
from .waveform import NotWorking

BOUND = 3e-12            # the specification's, absolute
SEED_BOUND = 0.1e-12     # a seeded search against an unseeded one at the same point
KINDS = {"setup_rising": "setup", "hold_rising": "hold"}


class GateError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    """Linear in each axis between the neighbouring index points, as STA reads a table; a point
    outside the index is refused."""
    for axis, index, value in (("index_1", index_1, x), ("index_2", index_2, y)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise GateError(f"{axis} is not a rising list of two or more points: {index}")
        if not index[0] <= value <= index[-1]:
            raise GateError(f"{value:g} lies outside {axis} ({index[0]:g} to {index[-1]:g})")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GateError(f"table of {len(values)} rows does not fit an index of {len(index_1)} by {len(index_2)}")
    i = min(bisect.bisect_right(index_1, x), len(index_1) - 1) - 1
    j = min(bisect.bisect_right(index_2, y), len(index_2) - 1) - 1
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def middle(index, interval):
    return (index[interval] + index[interval + 1]) / 2


def points(index_1, index_2):
    """Fixed points between index points in both axes: the first, a middle and the last interval
    on the diagonal, and fast D with slow clock and slow D with fast clock."""
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    inner_1, inner_2 = last_1 // 2, last_2 // 2
    pairs = [(0, 0), (inner_1, inner_2), (last_1, last_2), (0, last_2), (last_1, 0)]
    return [(middle(index_1, a), middle(index_2, b)) for a, b in dict.fromkeys(pairs)]


def worst_cell(index_1, index_2, values):
    """The cell of a table whose bilinear reading its own second differences put furthest off,
    as (estimate, i, j): the chord error along each axis, the larger of the cell's two edges
    in that axis, summed over both axes."""
    columns = [list(column) for column in zip(*values)]

    def along_1(i, j):
        return index.curvature_error(index_1, columns[j], i, i + 1)[0]

    def along_2(i, j):
        return index.curvature_error(index_2, values[i], j, j + 1)[0]

    return max((max(along_1(i, j), along_1(i, j + 1)) + max(along_2(i, j), along_2(i + 1, j)), i, j)
               for i in range(len(index_1) - 1) for j in range(len(index_2) - 1))


def gate_points(tables):
    """The fixed points, then the middle of each table's worst cell, as (point, why)."""
    index_1, index_2, _ = tables["setup rise"]
    found = {point: "fixed" for point in points(index_1, index_2)}
    for name, (first, second, values) in tables.items():
        estimate, i, j = worst_cell(first, second, values)
        point = (middle(first, i), middle(second, j))
        found.setdefault(point, f"worst cell of {name}, {estimate * 1e12:.2f} ps by second differences")
    return list(found.items())


def constraint_tables(library, cell_name, pin, clock, time_unit):
    """{"setup rise": (index_1, index_2, values), ...} of one cell's pin, in seconds."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise GateError(f"cell {cell_name} is not in the library")
    group = cell.find("pin", pin)
    if group is None:
        raise GateError(f"cell {cell_name} has no pin {pin}")
    found = {}
    for timing in group.findall("timing"):
        kind = KINDS.get(timing.simple("timing_type"))
        if kind is None or liberty.unquote(timing.simple("related_pin")) != clock:
            continue
        for edge in constraint.EDGES:
            table = timing.find(f"{edge}_constraint")
            if table is None:
                raise GateError(f"cell {cell_name} pin {pin} {kind}: no {edge}_constraint")
            index_1 = [t * time_unit for t in liberty.floats(table.complex("index_1")[0])]
            index_2 = [t * time_unit for t in liberty.floats(table.complex("index_2")[0])]
            values = [[t * time_unit for t in liberty.floats(row)] for row in table.complex("values")]
            found[f"{kind} {edge}"] = (index_1, index_2, values)
    missing = [f"{k} {e}" for k in KINDS.values() for e in constraint.EDGES if f"{k} {e}" not in found]
    if missing:
        raise GateError(f"cell {cell_name} pin {pin}: no {', '.join(missing)} in the library")
    return found


def direct(cell_name, corner_name, point, seeds, folder):
    """A fresh search at one point, seeded with the given values, or unseeded when there are none."""
    setup = setup_from_header()
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    if folder.exists():
        shutil.rmtree(folder)
    values, rounds, _, _ = constraint_point(cell, subckt, corner(corner_name), setup, point[0], point[1], seeds,
                                            folder, near=bool(seeds))
    return values, rounds


def jobs_of(library, corner_name, cell_names, time_unit):
    """(cell, point, why, library values, seeds, bound, folder) of every direct search: the gate
    points seeded with the library's values, and at an age the first row unseeded."""
    jobs = []
    for cell_name in cell_names:
        cell = cells.get(cell_name)
        tables = constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)
        for number, (point, why) in enumerate(gate_points(tables)):
            expected = {name: bilinear(*tables[name], *point) for name in tables}
            folder = BUILD / "runs" / cell_name / corner_name / "constraint_gate" / f"point{number}"
            jobs.append((cell_name, point, why, expected, expected, BOUND, folder))
        if corner(corner_name).years == 0:
            continue
        index_1, index_2, _ = tables["setup rise"]
        for j, clock_slew in enumerate(index_2):
            expected = {name: values[0][j] for name, (_, _, values) in tables.items()}
            folder = BUILD / "runs" / cell_name / corner_name / "constraint_gate" / f"first{j}"
            jobs.append((cell_name, (index_1[0], clock_slew), "first row, unseeded", expected, {}, SEED_BOUND, folder))
    return jobs


def judge(library_path, corner_name, cell_names, workers=1):
    """Rows of (cell, point, why, name, library, direct or None, bound, note) and whether all pass."""
    library = liberty.read(library_path)
    time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
    jobs = jobs_of(library, corner_name, cell_names, time_unit)

    rows, passed = [], True
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(direct, job[0], corner_name, job[1], job[4], job[6])) for job in jobs]
        for (cell_name, point, why, expected, _, bound, _), future in futures:
            try:
                found, _ = future.result()
            except (CharacteriseError, constraint.SearchError, NotWorking, spice.SpiceError, waveform.WaveformError,
                    OSError) as error:
                passed = False
                for name, value in expected.items():
                    rows.append((cell_name, point, why, name, value, None, bound, f"search failed: {error}"))
                continue
            for name, value in expected.items():
                error = abs(found[name] - value)
                if error > bound:
                    passed = False
                rows.append((cell_name, point, why, name, value, found[name], bound,
                             "pass" if error <= bound else "MISS"))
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


def corner_library(corner_name, cell_names):
    """The corner's one library, or None when every cell's record says it does not work there."""
    folder = BUILD / "lib" / corner_name
    found = sorted(folder.glob("*.lib"))
    if len(found) == 1:
        return found[0]
    if found:
        raise GateError(f"{folder}: expected one library, found {len(found)}")
    dead = []
    for name in cell_names:
        try:
            record = json.loads((BUILD / "char" / corner_name / f"{name}.json").read_text())
        except (FileNotFoundError, ValueError):
            record = {}
        dead.append(record.get("works") is False)
    if all(dead):
        return None
    raise GateError(f"{folder}: no library, yet not every cell's record says it does not work at {corner_name}")


def worst_of(rows, first_row):
    found = [abs(r[5] - r[4]) for r in rows if r[5] is not None and (r[2] == "first row, unseeded") == first_row]
    return max(found) if found else None


def command(args):
    text = [f"<!-- Generated by `twilight checks constraint-gate --corners {' '.join(args.corners)} --cells "
            f"{' '.join(args.cells)}` from build/lib/CORNER and fresh ngspice searches in "
            "build/runs/CELL/CORNER/constraint_gate. -->", "", "# Setup and hold against direct runs", "",
            "Each gate row holds the library's value, read between index points as STA reads it, against a "
            "fresh search on the corner's netlist at that point, seeded with the library's value. The points are "
            "five fixed ones spread over the index and the middle of each table's worst cell by its own second "
            f"differences. The bound is {BOUND * 1e12:g} ps absolute. At an age, each point of the first row "
            "(the fastest D slew), from which every column of the library starts, is searched again unseeded, "
            f"and the library's value must equal it within {SEED_BOUND * 1e12:g} ps.", ""]
    passed = True
    for corner_name in args.corners:
        library = corner_library(corner_name, args.cells)
        text += [f"## {corner_name}", ""]
        if library is None:
            text += ["No library: no cell works at this age (build/char records).", ""]
            print(f"constraint gate {corner_name}: no library, no cell works")
            continue
        rows, ok = judge(library, corner_name, args.cells, args.jobs or os.cpu_count() or 1)
        passed = passed and ok
        worst, seeded = worst_of(rows, False), worst_of(rows, True)
        summary = f"Worst gate error {worst * 1e12:.2f} ps." if worst is not None else "No gate search finished."
        if corner(corner_name).years:
            summary += (f" Worst first-row difference {seeded * 1e12:.3f} ps." if seeded is not None
                        else " No unseeded first-row search finished.")
        text += [summary, ""] + table(rows) + [""]
        print("\n".join(table(rows)))
        print(f"constraint gate {corner_name}: {'PASS' if ok else 'FAIL'}; {summary}")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(text))
    return 0 if passed else 1


def register(actions):
    gate = actions.add_parser("constraint-gate", help="setup and hold of a library against direct ngspice searches",
                              description="At five fixed points between the constraint index points and at the middle "
                              "of each table's worst cell, searches setup and hold afresh on the corner's netlist and "
                              "holds the library's interpolated value to 3 ps; at an age, also searches each point of "
                              "the first row unseeded and holds the library to it within 0.1 ps. Runs in "
                              "build/runs/CELL/CORNER/constraint_gate.")
    gate.add_argument("--corners", nargs="+", required=True, help="tt or aged_Ny; libraries from build/lib/CORNER")
    gate.add_argument("--cells", nargs="+", required=True)
    gate.add_argument("--out", default=None, help="report to write (default: none, the table goes to standard output)")
    gate.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    gate.set_defaults(run=command)
