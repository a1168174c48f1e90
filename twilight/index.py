"""Chooses the index of each constraint table of the flip-flops from setup and hold measured on
the fresh and the five-year cells.

Setup and hold are searched along lines of candidate slews, each axis at five slews of the
other, fresh and at five years. For each table (setup and hold, D rising and falling) and each
axis, the index is grown from the fastest slew, each interval as wide as it can be while every
one of that table's curves puts the largest error of a straight line between its ends within
the bound, and it keeps the forced slews. A dense replay then reads each table of a
characterisation on the candidate grid between the chosen points as STA does. The indexes go to
cells/constraint_index.toml and the reasons to reports/constraint_index.md.
"""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import cells, constraint, kit, liberty, lookup, netlist
from .characterise import (BUILD, INDEX_FILE, ROOT, TABLES, CharacteriseError, check_netlists, constraint_line, corner,
                           has_constraints, job_key, section, setup_from_header, sources)

PS = 1e-12
# candidate slews: the grid every constraint table shared before each took its own (ps); the
# D axis lacks 46.6 ps, where no D curve needed a point
DENSE = {"constrained_pin_transition": [18.6, 86.1, 117, 159, 216, 293.4, 398.6, 470.1, 541.6, 638.8, 735.9, 867.8,
                                        999.8, 1179, 1358, 1602, 1846, 2176, 2507],
         "related_pin_transition": [18.6, 46.6, 86.1, 117, 159, 216, 293.4, 398.6, 470.1, 541.6, 638.8, 735.9, 867.8,
                                    999.8, 1179, 1358, 1602, 1846, 2176, 2507]}
FORCED = [18.6, 216, 2507]        # the kit's ends and the CI window's end stay points of every index (ps)
FIXED = [18.6, 216, 638.8, 1358, 2507]   # slews of the other axis each line is searched at (ps)
BOUND = 1.25e-12         # largest interpolation error an axis may add: 2.5 of the 3 ps for both
CORNERS = ("tt", "aged_5y")
REPORT = ROOT / "reports" / "constraint_index.md"


class IndexChoiceError(Exception):
    pass


def candidates(axis):
    """The candidate slews of one axis, in seconds."""
    return [x * PS for x in DENSE[axis]]


def lines():
    """(axis, fixed slew, points) of every line, D slew first in each point."""
    d_slews, clock_slews = candidates("constrained_pin_transition"), candidates("related_pin_transition")
    found = []
    for fixed in (x * PS for x in FIXED):
        found.append(("constrained_pin_transition", fixed, [(d, fixed) for d in d_slews]))
        found.append(("related_pin_transition", fixed, [(fixed, c) for c in clock_slews]))
    return found


def largest_error(xs, ys, a, b):
    """Largest error of the straight line from a to b, from the second difference at each
    sample between them scaled to the middle of the interval, as (error, sample index); for
    neighbouring samples from the second differences around them."""
    if b == a + 1:
        return lookup.curvature_error(xs, ys, a, b)
    worst, where = 0.0, None
    for c in range(a + 1, b):
        line = ys[a] + (ys[b] - ys[a]) * (xs[c] - xs[a]) / (xs[b] - xs[a])
        deviation = ys[c] - line
        scale = (xs[b] - xs[a]) ** 2 / 4 / ((xs[c] - xs[a]) * (xs[b] - xs[c]))
        if abs(deviation) * scale > worst:
            worst, where = abs(deviation) * scale, c
    return worst, where


def choose(xs, curves, bound=BOUND):
    """The index, and per interval (error, curve name, sample). Each interval is the widest
    from its start whose estimated error stays within the bound on every curve. Neighbouring
    candidates still over the bound are split evenly, the error going as the square of the
    width."""
    if len(xs) < 2 or any(len(ys) != len(xs) for ys in curves.values()):
        raise IndexChoiceError("every curve needs a value at every candidate slew, and two or more candidates")
    chosen, reasons = [xs[0]], []
    a = 0
    while a < len(xs) - 1:
        b = a + 1
        for end in range(a + 2, len(xs)):
            if max(largest_error(xs, ys, a, end)[0] for ys in curves.values()) > bound:
                break
            b = end
        errors = [(largest_error(xs, ys, a, b), name) for name, ys in curves.items()]
        (worst, sample), name = max(errors, key=lambda e: e[0][0])
        parts = max(1, math.ceil(math.sqrt(worst / bound))) if b == a + 1 else 1
        for k in range(1, parts):
            chosen.append(round((xs[a] + (xs[b] - xs[a]) * k / parts) * 1e13) / 1e13)
            reasons.append((worst / parts ** 2, name, sample))
        chosen.append(xs[b])
        reasons.append((worst / parts ** 2, name, sample))
        a = b
    return chosen, reasons


def choose_keeping(xs, curves, forced, bound=BOUND):
    """choose between each pair of neighbouring forced slews, so that every forced slew is a
    point of the index; the samples index into xs."""
    marks = [k for k, x in enumerate(xs) if any(math.isclose(x, f, rel_tol=1e-9) for f in forced)]
    if len(marks) != len(forced) or marks[0] != 0 or marks[-1] != len(xs) - 1:
        raise IndexChoiceError(f"the forced slews {', '.join(f'{f * 1e12:g}' for f in forced)} ps must be candidates, "
                               "the first and the last among them")
    chosen, reasons = [xs[0]], []
    for a, b in zip(marks, marks[1:]):
        part, why = choose(xs[a:b + 1], {name: ys[a:b + 1] for name, ys in curves.items()}, bound)
        chosen += part[1:]
        reasons += [(error, name, None if sample is None else sample + a) for error, name, sample in why]
    return chosen, reasons


def line_job(cell_name, corner_name, setup, number, line, folder, first=None, seeds=None):
    """One line at one corner: its first point seeded from another line's value there, or
    every point from the same line fresh."""
    axis, fixed, points = line
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    place = corner(corner_name)
    given = {"points": points, **({"first": first} if first else {}), **({"fresh": seeds} if seeds else {})}
    key = job_key(("constraint_index", cell_name, corner_name, number), cell, subckt, setup,
                  sources(cell_name, corner_name), given)
    result_file = folder / "result.json"
    try:
        stored = json.loads(result_file.read_text())
        if stored.get("key") == key:
            return stored["result"]
    except (FileNotFoundError, ValueError):
        pass
    result = constraint_line(cell, subckt, place, setup, points, folder, seeds=seeds, first=first)
    result_file.write_text(json.dumps({"key": key, "result": result}) + "\n")
    return result


def first_seeds(point, results, name, corner_name):
    """Values another finished line of the cell holds at this point and corner, or None."""
    for (other, place, _), ((_, _, points), result) in results.items():
        if other == name and place == corner_name and point in points:
            k = points.index(point)
            return {kind: values[k] for kind, values in result["values"].items()}
    return None


def measure(cell_names, workers):
    """Fresh lines through the fastest point first, then the other fresh lines, each starting on
    one of those where its first point takes their values as seeds; then the five-year lines,
    seeded from the same fresh line."""
    setup = setup_from_header(constraints=False)
    every = list(enumerate(lines()))
    fastest = (every[0][1][2][0][0],) * 2
    waves = [[(n, line, "tt") for n, line in every if line[2][0] == fastest],
             [(n, line, "tt") for n, line in every if line[2][0] != fastest],
             [(n, line, corner_name) for corner_name in CORNERS[1:] for n, line in every]]
    results, failed = {}, []
    for wave in waves:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {}
            for name in cell_names:
                for number, line, corner_name in wave:
                    first = seeds = None
                    if corner_name != "tt":
                        fresh = results.get((name, "tt", number))
                        seeds = fresh[1]["values"] if fresh else None
                    elif line[2][0] != fastest:
                        first = first_seeds(line[2][0], results, name, "tt")
                    folder = BUILD / "runs" / name / corner_name / "constraint_index" / f"line{number}"
                    future = pool.submit(line_job, name, corner_name, setup, number, line, folder, first, seeds)
                    futures[future] = (name, corner_name, number, line)
            for future in as_completed(futures):
                name, corner_name, number, line = futures[future]
                try:
                    results[(name, corner_name, number)] = (line, future.result())
                except (CharacteriseError, constraint.SearchError, OSError, ValueError) as error:
                    failed.append(f"{name} {corner_name} line {number}: {error}")
                print(f"constraint-index: {len(results)} lines done, {len(failed)} failed", flush=True)
    if failed:
        raise IndexChoiceError("; ".join(failed))
    return results


def curves_of(results):
    """Per table and axis, every measured curve by name."""
    by_table = {name: {axis: {} for axis in DENSE} for name in TABLES}
    for (cell_name, corner_name, number), ((axis, fixed, points), result) in sorted(results.items()):
        other = "clock" if axis == "constrained_pin_transition" else "D"
        for name, values in result["values"].items():
            by_table[name][axis][f"{cell_name} {corner_name}, {other} {fixed / PS:.4g} ps"] = values
    return by_table


# dense replay

def replay(chosen, folders, cell_names):
    """Each table of the libraries in folders (a characterisation on the candidate grid), read
    between the chosen points as STA reads it, against its own value at every candidate point;
    and the gate's chord estimate of the table on the chosen points. Returns {table: rows of
    (library, cell, worst error, D, clock, estimate)}."""
    found = {name: [] for name in TABLES}
    for folder in folders:
        libraries = sorted(Path(folder).glob("*.lib"))
        if len(libraries) != 1:
            raise IndexChoiceError(f"{folder}: expected one library, found {len(libraries)}")
        library = liberty.read(libraries[0])
        time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
        for cell_name in cell_names:
            cell = cells.get(cell_name)
            try:
                tables = lookup.constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)
            except lookup.TableError as error:
                raise IndexChoiceError(f"{libraries[0]}: {error}") from None
            for name, (index_1, index_2, values) in tables.items():
                d_slews, clock_slews = chosen[name]["constrained_pin_transition"], chosen[name]["related_pin_transition"]
                rows = [place(index_1, d) for d in d_slews]
                columns = [place(index_2, c) for c in clock_slews]
                if None in rows or None in columns:
                    raise IndexChoiceError(f"{libraries[0]}: the {name} index of {cell_name} has a point off the "
                                           "replayed grid")
                sub = [[values[i][j] for j in columns] for i in rows]
                sub_1, sub_2 = [index_1[i] for i in rows], [index_2[j] for j in columns]
                worst = max((abs(lookup.bilinear(sub_1, sub_2, sub, d, c) - values[i][j]), d, c)
                            for i, d in enumerate(index_1) for j, c in enumerate(index_2))
                estimate = lookup.worst_cell(sub_1, sub_2, sub)[0]
                found[name].append((libraries[0].parent.name, cell_name, *worst, estimate))
    return found


def place(index, value):
    """The position of value in index, or None."""
    return next((k for k, x in enumerate(index) if math.isclose(x, value, rel_tol=1e-6)), None)


OWN = "its own index"      # the comment that opens a cell's own index in the file


def own_blocks(text):
    """{cell: its lines} of the own indexes in the file's text, each block from its opening
    comment to the next one or the end."""
    blocks, name = {}, None
    for line in text.splitlines():
        if line.startswith("# ") and OWN in line:
            name = line[2:].split(",")[0]
            blocks[name] = []
        if name:
            blocks[name].append(line)
    return blocks


def index_lines(chosen, prefix=""):
    out = []
    for name in TABLES:
        out += ["", f"[{prefix}{section(name)}]"]
        for axis in DENSE:
            out.append(f"{axis} = [{', '.join(f'{x / PS:.6g}' for x in chosen[name][axis])}]")
    return out


def write_index(chosen, path=INDEX_FILE, command="", own=None):
    """The shared index, or with own the index of that one cell; the other part of the file is
    kept as it stands."""
    path = Path(path)
    old = path.read_text() if path.is_file() else ""
    blocks = own_blocks(old)
    if own is None:
        head = [f"# Generated by `{command}` from ngspice runs on the fresh and five-year cells;",
                "# reports/constraint_index.md gives the reasons. Slews in ps, 20 to 80 percent.",
                "# A cell with its own index has it below the shared one, under its name."]
        head += index_lines(chosen)
    else:
        cut = next((k for k, line in enumerate(old.splitlines()) if line.startswith("# ") and OWN in line), None)
        head = old.splitlines()[:cut]
        while head and not head[-1].strip():
            head.pop()
        blocks[own] = [f"# {own}, {OWN}: generated by `{command}` from ngspice runs on its fresh and five-year cell;",
                       f"# {report_path(own).relative_to(ROOT)} gives the reasons."] + index_lines(chosen, f"{own}.")
    out = head
    for name in sorted(blocks):
        lines = blocks[name]
        while lines and not lines[-1].strip():
            lines = lines[:-1]
        out += [""] + lines
    path.write_text("\n".join(out) + "\n")


def report_path(own=None):
    return REPORT if own is None else REPORT.parent / f"constraint_index_{own}.md"


def report(chosen, reasons, replayed, replay_source, cell_names, cost, command, own=None):
    dense = {axis: len(DENSE[axis]) for axis in DENSE}
    before = dense["constrained_pin_transition"] * dense["related_pin_transition"]
    union = {(d, c) for name in TABLES for d in chosen[name]["constrained_pin_transition"]
             for c in chosen[name]["related_pin_transition"]}
    out = [f"<!-- Generated by `{command}` from ngspice runs in build/runs/CELL/CORNER/constraint_index"
           f"{' and the libraries of ' + replay_source if replayed else ''}. -->",
           "", "# Constraint index", "",
           "Each constraint table of D (setup and hold, D rising and falling, by the ageing paper's definitions, "
           "Section II.A) has its own index. Setup and hold were searched on the fresh and the five-year cells at "
           f"every candidate slew of each axis ({dense['constrained_pin_transition']} of D and "
           f"{dense['related_pin_transition']} of the clock, the grid that every table shared before, from "
           f"{DENSE['constrained_pin_transition'][0]:g} to {DENSE['constrained_pin_transition'][-1]:g} ps), along "
           f"lines at {len(FIXED)} slews of the other axis ({', '.join(f'{x:g}' for x in FIXED)} ps). For each table "
           "and axis the index grows from the fastest slew, each interval as wide as it can be while none of that "
           "table's curves puts the error of a straight line between its ends over "
           f"{BOUND / PS:g} ps. The error of a sample between the ends is its distance from the straight line, "
           "scaled to the middle of the interval as for a parabola, and between neighbouring candidates the second "
           "differences around them give the curvature. The two axes together then take 2.5 ps of the 3 ps bound "
           f"on aged setup and hold. The slews {', '.join(f'{x:g}' for x in FORCED)} ps stay points of every index, "
           "so that the CI window and the kit's ends are defined on each. Every age reuses the indexes, "
           + ("and the cells of one library share them, but for a cell with its own." if own is None else
              f"and these are {own}'s own; the other flip-flops share the indexes of reports/constraint_index.md."),
           "",
           "## Points", "",
           "| table | D slews | clock slews | points | before |", "|---|---|---|---|---|"]
    for name in TABLES:
        d_slews, clock_slews = chosen[name]["constrained_pin_transition"], chosen[name]["related_pin_transition"]
        out.append(f"| {name} | {len(d_slews)} | {len(clock_slews)} | {len(d_slews) * len(clock_slews)} | {before} |")
    searches = sum(len(chosen[n]['constrained_pin_transition']) * len(chosen[n]['related_pin_transition']) for n in TABLES)
    out += ["", f"Each cell ({', '.join(cell_names)}) takes {searches} searches an age against {4 * before} before, "
            f"at {len(union)} points against {before}.", ""]
    for name in TABLES:
        out += [f"## {name}", ""]
        for axis in DENSE:
            points = chosen[name][axis]
            label = "D slew" if axis == "constrained_pin_transition" else "clock slew"
            out += [f"{axis} ({label}): {', '.join(f'{x / PS:.4g}' for x in points)} ps.", "",
                    "| interval (ps) | largest error (ps) | set by | at (ps) |", "|---|---|---|---|"]
            xs = candidates(axis)
            for (a, b), (error, curve, sample) in zip(zip(points, points[1:]), reasons[name][axis]):
                at = f"{xs[sample] / PS:.4g}" if sample is not None else "no sample between"
                out.append(f"| {a / PS:.4g} to {b / PS:.4g} | {error / PS:.2f} | {curve or 'neighbouring candidates'} "
                           f"| {at} |")
            out.append("")
        if replayed:
            out += [f"Dense replay on the libraries of {replay_source}: the table read between this index's points "
                    "against its own value at every candidate point, and the gate's chord estimate on this index "
                    "(the larger edge of the worst cell along each axis, summed).", "",
                    "| library | cell | worst error (ps) | at D (ps) | at clock (ps) | chord estimate (ps) |",
                    "|---|---|---|---|---|---|"]
            for library, cell_name, error, d, c, estimate in replayed[name]:
                out.append(f"| {library} | {cell_name} | {error / PS:.2f} | {d / PS:.4g} | {c / PS:.4g} | "
                           f"{estimate / PS:.2f} |")
            out.append("")
    out += ["## Cost of the lines", "", "| corner | points | ngspice runs | probes | probes a point | ngspice CPU (s) | "
            "CPU a point (s) |", "|---|---|---|---|---|---|---|"]
    for corner_name, (points, runs, probes, cpu) in cost.items():
        out.append(f"| {corner_name} | {points} | {runs} | {probes} | {probes / points:.1f} | {cpu:.0f} | "
                   f"{cpu / points:.1f} |")
    out.append("")
    report_path(own).parent.mkdir(parents=True, exist_ok=True)
    report_path(own).write_text("\n".join(out))


def command(args):
    for name in args.cells:
        if not has_constraints(cells.get(name)):
            raise CharacteriseError(f"cell {name}: the paper's setup and hold rule is for flip-flops")
    check_netlists(args.cells, CORNERS)
    results = measure(args.cells, args.jobs or os.cpu_count() or 1)
    curves = curves_of(results)
    chosen, reasons = {}, {}
    for name in TABLES:
        chosen[name], reasons[name] = {}, {}
        for axis in DENSE:
            chosen[name][axis], reasons[name][axis] = choose_keeping(candidates(axis), curves[name][axis],
                                                                     [x * PS for x in FORCED])
    replayed = replay(chosen, args.replay, args.cells) if args.replay else {}
    if args.own and len(args.cells) != 1:
        raise IndexChoiceError("--own chooses the index of one cell")
    own = args.cells[0] if args.own else None
    text = f"twilight constraint-index --cells {' '.join(args.cells)}{' --own' if own else ''}"
    if args.replay:
        text += f" --replay {' '.join(args.replay)} --replay-source {json.dumps(args.replay_source)}"
    cost = {}
    for corner_name in CORNERS:
        found = [r for (_, place_name, _), (_, r) in results.items() if place_name == corner_name]
        cost[corner_name] = (sum(len(r["points"]) for r in found), sum(r["transients"] for r in found),
                             sum(r["probes"] for r in found), sum(r["cpu"] for r in found))
    write_index(chosen, command=text, own=own)
    report(chosen, reasons, replayed, args.replay_source, args.cells, cost, text, own)
    for name in TABLES:
        for axis in DENSE:
            print(f"{name} {axis}: {', '.join(f'{x / PS:.4g}' for x in chosen[name][axis])} ps")
    print(f"wrote {INDEX_FILE} and {report_path(own)}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("constraint-index", help="choose each constraint table's index from the fresh and "
                                   "five-year cells",
                                   description="Searches setup and hold along lines of candidate slews on the fresh and "
                                   "the five-year cells (netlists from `twilight age CELL --years 5`), in "
                                   "build/runs/CELL/CORNER/constraint_index, chooses each table's own index, and writes "
                                   "cells/constraint_index.toml and reports/constraint_index.md. With --replay, each "
                                   "table of libraries characterised on the candidate grid is read between the chosen "
                                   "points against its own values.")
    parser.add_argument("--cells", nargs="+", required=True, help="flip-flops of cells/cells.toml")
    parser.add_argument("--jobs", type=int, default=None, help="lines at once (default: one a core)")
    parser.add_argument("--own", action="store_true",
                        help="the index of one cell of its own, written under its name beside the shared one, with "
                        "its reasons in reports/constraint_index_CELL.md")
    parser.add_argument("--replay", nargs="*", default=[],
                        help="library folders (one .lib each) characterised on the candidate grid, for the dense replay")
    parser.add_argument("--replay-source", default="",
                        help="what made the replayed libraries, for the report (for example a make lib run)")
    parser.set_defaults(run=command)
