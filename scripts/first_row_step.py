#!/usr/bin/env python3
"""First-row points of an aged library searched seeded and unseeded, at the decks' maximum step
and at 1 ps with reltol 1e-4, and one probe of the point after probes that leave Q at 1 and at 0.

The seeded search repeats the one of the first-row job of `twilight characterise`: the fresh
first row is searched along the clock slews, and the aged first row takes its seeds from it,
moved by the shift extrapolated along the points before. Both rows are searched again here up
to the point asked for, in build/runs/CELL/CORNER/first_row_step, so the seeds are that job's
own. Appends a Markdown section to --out.
"""

import argparse
import shlex
import subprocess
import sys
from pathlib import Path

from twilight import cells, constraint, kit, netlist, waveform
from twilight.characterise import (BUILD, constraint_line, constraint_point, constraint_round, corner,
                                   setup_from_header)
from twilight.characterise import setup_hold
from twilight.step_error import REFERENCE_OPTIONS, REFERENCE_STEP

NAMES = [f"{kind} {edge}" for kind in constraint.KINDS for edge in constraint.EDGES]
PS = 1e-12


def row(cell, subckt, place, setup, count, folder, seeds=None):
    """The first row up to its count-th clock slew, each table at its own points."""
    points, names_at = setup_hold.row_points(setup)
    return constraint_line(cell, subckt, place, setup, points[:count], folder, seeds, names_at=names_at[:count])["values"]


def searches(cell, subckt, place, setup, point, seeds, near, folder):
    """{(step, seeded): {constraint: value}} of the tables seeded, at the decks' step and at 1 ps,
    and the probe logs."""
    found, logs = {}, {}
    for step_name, precision in (("decks", None), ("1 ps", (REFERENCE_STEP, REFERENCE_OPTIONS))):
        for seeded in (True, False):
            side = f"{'seeded' if seeded else 'unseeded'}_{step_name.replace(' ', '')}"
            values, _, log, _ = constraint_point(cell, subckt, place, setup, *point, seeds if seeded else {},
                                                 folder / side, near=near if seeded else False, precision=precision,
                                                 names=list(seeds))
            found[(step_name, seeded)], logs[(step_name, seeded)] = values, log
    return found, logs


def samples(logs, name, value):
    """Rows of (skew, seeded, unseeded) of the captured probes within 6 ps of value, at the
    decks' step: T_DQ for setup, T_CQ for hold, None where one search did not probe there."""
    kind = name.split()[0]
    by_side = {}
    for seeded in (True, False):
        by_side[seeded] = {round(skew / PS, 3): (tcq + (skew if kind == "setup" else 0.0)) / PS
                           for skew, captured, tcq, _ in logs[("decks", seeded)][name]
                           if skew is not None and captured and abs(skew - value) <= 6 * PS}
    skews = sorted(set(by_side[True]) | set(by_side[False]))
    return [(skew, by_side[True].get(skew), by_side[False].get(skew)) for skew in skews]


def history(cell, subckt, place, setup, point, name, skew, nodes, folder):
    """One probe of search name at skew: first in its run, after a probe that leaves Q at 1 and
    after one that leaves Q at 0; T_CQ and the given inner nodes at the probed edge."""
    kind, edge = name.split()
    other = "fall" if edge == "rise" else "rise"
    before = {"first in its run": [], f"after {kind} {edge}, Q left at {constraint.captured_level(kind, edge)}":
              [constraint.request(name, skew - 4 * PS)],
              f"after {kind} {other}, Q left at {constraint.captured_level(kind, other)}":
              [constraint.request(f"{kind} {other}", skew + 10 * PS)]}
    render = setup_hold.render

    def with_nodes(template, **fields):
        fields["vectors"] += " " + " ".join(f"v(xdut.{node})" for node in nodes)
        return render(template, **fields)

    setup_hold.render = with_nodes
    rows = []
    try:
        for number, (label, requests) in enumerate(before.items()):
            requests = requests + [constraint.request(name, skew)]
            run = folder / f"history{number}"
            probes = constraint_round(cell, subckt, place, setup, *point, requests, run)
            plan = constraint.segments(requests, setup.ramp(point[0]), setup.ramp(point[1]), setup.ramp(setup.slews[0]))
            wave = waveform.read(run / "probes.txt")
            at = plan[-1].edge - plan[-1].clock_ramp / 2
            levels = [waveform.value_at(wave.time, wave[f"xdut.{node}"], at) for node in nodes]
            rows.append((label, probes[-1].tcq, levels))
    finally:
        setup_hold.render = render
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True, help="aged_Ny, with its netlist from `twilight age`")
    parser.add_argument("--clock-slew", type=float, required=True, help="ps, a point of the constraint index")
    parser.add_argument("--constraint", required=True, choices=NAMES, help="the constraint of the listed miss")
    parser.add_argument("--nodes", nargs="*", default=[], help="inner nodes to read at the probed edge")
    parser.add_argument("--out", required=True, help="Markdown file the section is appended to")
    args = parser.parse_args(argv)

    setup = setup_from_header()
    cell = cells.get(args.cell)
    subckt = netlist.read_subckt(kit.stdcell_spice(), args.cell)
    place = corner(args.corner)
    column = min(range(len(setup.clock_slews)), key=lambda j: abs(setup.clock_slews[j] - args.clock_slew * PS))
    folder = BUILD / "runs" / args.cell / args.corner / "first_row_step" / f"clock{column}"

    # the rows as characterise searches them, up to this point
    fresh = row(cell, subckt, corner("tt"), setup, column + 1, folder / "fresh_row")
    aged = row(cell, subckt, place, setup, column + 1, folder / "aged_row", seeds=fresh)
    point = (setup.d_slews[0], setup.clock_slews[column])
    asked = setup.names_at(*point)
    if args.constraint not in asked:
        parser.error(f"{args.constraint} has no point at clock {args.clock_slew:g} ps")
    before = {name: values[:column] + [None] for name, values in aged.items()}
    seeds, near = setup_hold.point_seeds(column, setup.clock_slews[:column + 1], before, asked, fresh)
    found, logs = searches(cell, subckt, place, setup, point, seeds, near, folder)

    command = shlex.join(["scripts/first_row_step.py"] + list(argv if argv is not None else sys.argv[1:]))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"## {args.cell}, {args.corner}, D {point[0] / PS:.4g} ps, clock {point[1] / PS:.4g} ps", "",
             f"From `{command}` at {commit or 'a tree outside git'}. The first row of `twilight characterise` gives {aged[args.constraint][column] / PS:.3f} ps for "
             f"{args.constraint} here.", "",
             "| constraint | seed (ps) | seeded, decks (ps) | unseeded, decks (ps) | difference (ps) | "
             "seeded, 1 ps (ps) | unseeded, 1 ps (ps) | difference (ps) |", "|---|---|---|---|---|---|---|---|"]
    for name in asked:
        a, b = found[("decks", True)][name], found[("decks", False)][name]
        c, d = found[("1 ps", True)][name], found[("1 ps", False)][name]
        lines.append(f"| {name} | {seeds[name] / PS:.3f} | {a / PS:.3f} | {b / PS:.3f} | {abs(a - b) / PS:.3f} | "
                     f"{c / PS:.3f} | {d / PS:.3f} | {abs(c - d) / PS:.3f} |")

    value = found[("decks", True)][args.constraint]
    quantity = "T_DQ" if args.constraint.startswith("setup") else "T_CQ"
    lines += ["", f"The {args.constraint} probes of both searches at the decks' step within 6 ps of the seeded "
              f"value, as {quantity} (ps):", "", "| skew (ps) | seeded | unseeded |", "|---|---|---|"]
    for skew, seeded, unseeded in samples(logs, args.constraint, value):
        text = [f"{v:.3f}" if v is not None else "not probed" for v in (seeded, unseeded)]
        lines.append(f"| {skew:g} | {text[0]} | {text[1]} |")
    skew = round(value / (2 * PS)) * 2 * PS
    rows = history(cell, subckt, place, setup, point, args.constraint, skew, args.nodes, folder)
    lines += ["", f"One {args.constraint} probe at {skew / PS:g} ps skew, at the decks' step, and what the probe "
              "before it in the same run left behind:", "",
              "| probe before | T_CQ (ps) | " + " | ".join(f"{node} at the probed edge (V)" for node in args.nodes) + " |",
              "|---|---|" + "---|" * len(args.nodes)]
    for label, tcq, levels in rows:
        lines.append(f"| {label} | {tcq / PS:.3f} | " + " | ".join(f"{v:.3f}" for v in levels) + " |")

    out = Path(args.out)
    if not out.exists():
        out.write_text("<!-- Generated by scripts/first_row_step.py, a section a run, each naming its command. -->\n\n"
                       "# First-row points seeded and unseeded, at two time steps\n\n")
    with open(out, "a") as handle:
        handle.write("\n".join(lines) + "\n\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
