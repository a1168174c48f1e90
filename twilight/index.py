"""Chooses the constraint index of the flip-flops from setup and hold measured on the fresh and
the five-year cells.

Setup and hold are searched along lines of candidate slews, each axis at the fastest, a middle
and the slowest slew of the other, fresh and at five years. On each axis the index is grown
from the fastest slew, each interval as wide as it can be while every curve's second difference
inside it puts the largest error of a straight line between its ends within the bound. The
index goes to cells/constraint_index.toml and the reasons to reports/constraint_index.md.
"""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import cells, constraint, kit, netlist
from .characterise import (BUILD, INDEX_FILE, ROOT, CharacteriseError, check_netlists, constraint_line, corner,
                           has_constraints, job_key, setup_from_header, sources)

FASTEST, SLOWEST = 18.6e-12, 2507.4e-12      # the kit's delay index ends
CANDIDATES = 17                              # a step of 1.359 between them
BOUND = 1.25e-12         # largest interpolation error an axis may add: 2.5 of the 3 ps for both
CORNERS = ("tt", "aged_5y")
REPORT = ROOT / "reports" / "constraint_index.md"


class IndexChoiceError(Exception):
    pass


def candidates(count=CANDIDATES):
    """Slews spread evenly on a log scale over the kit's delay index, both ends included."""
    ratio = (SLOWEST / FASTEST) ** (1 / (count - 1))
    return [round(FASTEST * ratio ** k * 1e13) / 1e13 for k in range(count)]


def lines(slews):
    """(axis, fixed slew, points) of every line, D slew first in each point."""
    middle = slews[len(slews) // 2]
    found = []
    for fixed in (slews[0], middle, slews[-1]):
        found.append(("constrained_pin_transition", fixed, [(d, fixed) for d in slews]))
        found.append(("related_pin_transition", fixed, [(fixed, c) for c in slews]))
    return found


def curvature_error(xs, ys, a, b):
    """Largest error of a straight line from a to b estimated from the second differences of
    the neighbouring sample triples, for an interval with no sample inside."""
    worst, where = 0.0, None
    for first in (a - 1, a):
        if first < 0 or first + 2 >= len(xs):
            continue
        x0, x1, x2 = xs[first:first + 3]
        y0, y1, y2 = ys[first:first + 3]
        second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        error = abs(second) * (xs[b] - xs[a]) ** 2 / 8
        if error > worst:
            worst, where = error, first + 1
    return worst, where


def largest_error(xs, ys, a, b):
    """Largest error of the straight line from a to b, from the second difference at each
    sample between them scaled to the middle of the interval, as (error, sample index); for
    neighbouring samples from the second differences around them."""
    if b == a + 1:
        return curvature_error(xs, ys, a, b)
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
        for k in range(1, parts + 1):
            chosen.append(round((xs[a] + (xs[b] - xs[a]) * k / parts) * 1e13) / 1e13)
            reasons.append((worst / parts ** 2, name, sample))
        a = b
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
    slews = candidates()
    every = list(enumerate(lines(slews)))
    fastest = (slews[0], slews[0])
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
    return slews, results


def curves_of(slews, results):
    """Per axis, every measured curve by name."""
    by_axis = {"constrained_pin_transition": {}, "related_pin_transition": {}}
    for (name, corner_name, number), ((axis, fixed, points), result) in sorted(results.items()):
        for kind, values in result["values"].items():
            other = "clock" if axis == "constrained_pin_transition" else "D"
            by_axis[axis][f"{name} {corner_name} {kind}, {other} {fixed * 1e12:.4g} ps"] = values
    return by_axis


def write_index(chosen, path=INDEX_FILE, command=""):
    lines_out = [f"# Generated by `{command}` from ngspice runs on the fresh and five-year cells;",
                 "# reports/constraint_index.md gives the reasons. Slews in ps, 20 to 80 percent.", "", "[paper]"]
    for axis in ("constrained_pin_transition", "related_pin_transition"):
        lines_out.append(f"{axis} = [{', '.join(f'{x * 1e12:.4g}' for x in chosen[axis])}]")
    Path(path).write_text("\n".join(lines_out) + "\n")


def report(slews, chosen, reasons, curves, cost, command):
    out = [f"<!-- Generated by `{command}` from ngspice runs in build/runs/CELL/CORNER/constraint_index. -->",
           "", "# Constraint index", "",
           "Setup and hold of D (the ageing paper's definitions, Section II.A) were searched on the fresh and "
           f"the five-year cells at {len(slews)} candidate slews from {slews[0] * 1e12:.4g} to "
           f"{slews[-1] * 1e12:.4g} ps, the kit's whole range, along each axis at the fastest, a middle and the "
           "slowest slew of the other axis. On each axis the index grows from the fastest slew, each interval "
           "as wide as it can be while no curve's second difference puts the error of a straight line between "
           f"its ends over {BOUND * 1e12:g} ps. The two axes together then take 2.5 ps of the 3 ps bound on "
           "aged setup and hold, which leaves 0.5 ps for search noise and for curvature between the measured "
           "lines. The error of a sample between the ends is its distance from the straight line, scaled to the "
           "middle of the interval as for a parabola. Between neighbouring candidates the second differences "
           "around them give the curvature, and an interval still over the bound is split evenly. Every age "
           "reuses the index.", ""]
    for axis in ("constrained_pin_transition", "related_pin_transition"):
        name = "D slew" if axis == "constrained_pin_transition" else "clock slew"
        out += [f"## {axis} ({name})", "",
                f"Index: {', '.join(f'{x * 1e12:.4g}' for x in chosen[axis])} ps.", "",
                "| interval (ps) | largest error (ps) | set by | at (ps) |", "|---|---|---|---|"]
        points = chosen[axis]
        for (a, b), (error, curve, sample) in zip(zip(points, points[1:]), reasons[axis]):
            at = f"{slews[sample] * 1e12:.4g}" if sample is not None else "no sample between"
            out.append(f"| {a * 1e12:.4g} to {b * 1e12:.4g} | {error * 1e12:.2f} | {curve or 'neighbouring candidates'} | {at} |")
        out.append("")
    out += ["## Cost", "", "| corner | points | ngspice runs | probes | probes a point | ngspice CPU (s) | "
            "CPU a point (s) |", "|---|---|---|---|---|---|---|"]
    for corner_name, (points, runs, probes, cpu) in cost.items():
        out.append(f"| {corner_name} | {points} | {runs} | {probes} | {probes / points:.1f} | {cpu:.0f} | "
                   f"{cpu / points:.1f} |")
    out.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(out))


def command(args):
    for name in args.cells:
        if not has_constraints(cells.get(name)):
            raise CharacteriseError(f"cell {name}: the paper's setup and hold rule is for flip-flops")
    check_netlists(args.cells, CORNERS)
    slews, results = measure(args.cells, args.jobs or os.cpu_count() or 1)
    curves = curves_of(slews, results)
    chosen, reasons = {}, {}
    for axis, found in curves.items():
        chosen[axis], reasons[axis] = choose(slews, found)
    text = f"twilight constraint-index --cells {' '.join(args.cells)}"
    cost = {}
    for corner_name in CORNERS:
        found = [r for (_, place, _), (_, r) in results.items() if place == corner_name]
        cost[corner_name] = (sum(len(r["points"]) for r in found), sum(r["transients"] for r in found),
                             sum(r["probes"] for r in found), sum(r["cpu"] for r in found))
    write_index(chosen, command=text)
    report(slews, chosen, reasons, curves, cost, text)
    for axis in chosen:
        print(f"{axis}: {', '.join(f'{x * 1e12:.4g}' for x in chosen[axis])} ps")
    print(f"wrote {INDEX_FILE} and {REPORT}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("constraint-index", help="choose the constraint index from the fresh and five-year cells",
                                   description="Searches setup and hold along lines of candidate slews on the fresh and "
                                   "the five-year cells (netlists from `twilight age CELL --years 5`), in "
                                   "build/runs/CELL/CORNER/constraint_index, and writes cells/constraint_index.toml "
                                   "and reports/constraint_index.md.")
    parser.add_argument("--cells", nargs="+", required=True, help="flip-flops of cells/cells.toml")
    parser.add_argument("--jobs", type=int, default=None, help="lines at once (default: one a core)")
    parser.set_defaults(run=command)
