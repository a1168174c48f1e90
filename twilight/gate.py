"""Aged setup and hold against direct runs: the library's interpolated value at fixed points
between its index points, against a fresh ngspice search on the same corner's netlist."""

import bisect
import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, constraint, kit, liberty, netlist, spice, waveform
from .characterise import BUILD, CharacteriseError, constraint_point, corner, setup_from_header
from .waveform import NotWorking

BOUND = 3e-12            # the specification's, absolute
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
    """A fresh search at one point, seeded with the library's values."""
    setup = setup_from_header()
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    if folder.exists():
        shutil.rmtree(folder)
    values, rounds, _, _, _ = constraint_point(cell, subckt, corner(corner_name), setup, point[0], point[1], seeds,
                                            folder, near=True)
    return values, rounds


def judge(library_path, corner_name, cell_names, workers=1):
    """Rows of (cell, D slew, clock slew, name, library, direct or None, note) and whether all pass."""
    library = liberty.read(library_path)
    time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
    jobs = []
    for cell_name in cell_names:
        cell = cells.get(cell_name)
        tables = constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)
        index_1, index_2, _ = tables["setup rise"]
        for number, point in enumerate(points(index_1, index_2)):
            expected = {name: bilinear(*tables[name], *point) for name in tables}
            folder = BUILD / "runs" / cell_name / corner_name / "constraint_gate" / f"point{number}"
            jobs.append((cell_name, point, expected, folder))

    rows, passed = [], True
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(direct, job[0], corner_name, job[1], job[2], job[3])) for job in jobs]
        for (cell_name, point, expected, folder), future in futures:
            try:
                found, _ = future.result()
            except (CharacteriseError, constraint.SearchError, NotWorking, spice.SpiceError, waveform.WaveformError,
                    OSError) as error:
                passed = False
                for name, value in expected.items():
                    rows.append((cell_name, point, name, value, None, f"search failed: {error}"))
                continue
            for name, value in expected.items():
                error = abs(found[name] - value)
                if error > BOUND:
                    passed = False
                rows.append((cell_name, point, name, value, found[name], "pass" if error <= BOUND else "MISS"))
    return rows, passed


def table(rows):
    lines = ["| cell | D slew (ps) | clock slew (ps) | constraint | library (ps) | direct (ps) | error (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for cell_name, (d_slew, clock_slew), name, value, found, note in rows:
        direct_text = f"{found * 1e12:.2f}" if found is not None else "none"
        error = f"{abs(found - value) * 1e12:.2f}" if found is not None else "none"
        lines.append(f"| {cell_name} | {d_slew * 1e12:.4g} | {clock_slew * 1e12:.4g} | {name} | {value * 1e12:.2f} | "
                     f"{direct_text} | {error} | {note} |")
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


def command(args):
    text = [f"<!-- Generated by `twilight checks constraint-gate --corners {' '.join(args.corners)} --cells "
            f"{' '.join(args.cells)}` from build/lib/CORNER and fresh ngspice searches in "
            "build/runs/CELL/CORNER/constraint_gate. -->", "", "# Setup and hold against direct runs", "",
            f"Each row holds the library's value, read between index points as STA reads it, against a fresh "
            f"search on the corner's netlist at that point. The bound is {BOUND * 1e12:g} ps absolute.", ""]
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
        worst = max((abs(r[4] - r[3]) for r in rows if r[4] is not None), default=None)
        text += [f"Worst error {worst * 1e12:.2f} ps." if worst is not None else "No search finished.", ""]
        text += table(rows) + [""]
        print("\n".join(table(rows)))
        print(f"constraint gate {corner_name}: {'PASS' if ok else 'FAIL'}"
              + (f", worst {worst * 1e12:.2f} ps" if worst is not None else ""))
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(text))
    return 0 if passed else 1


def register(actions):
    gate = actions.add_parser("constraint-gate", help="setup and hold of a library against direct ngspice searches",
                              description="At fixed points between the constraint index points (first, middle and "
                              "last interval), searches setup and hold afresh on the corner's netlist and holds "
                              "the library's interpolated value to 3 ps.")
    gate.add_argument("--corners", nargs="+", required=True, help="tt or aged_Ny; libraries from build/lib/CORNER")
    gate.add_argument("--cells", nargs="+", required=True)
    gate.add_argument("--out", default=None, help="report to write")
    gate.add_argument("--jobs", type=int, default=None, help="ngspice processes at once")
    gate.set_defaults(run=command)
