"""Result records of a cell and corner, and the characterise command."""

import argparse
import json
import os
from pathlib import Path

from .. import cells, constraint
from . import corners
from .corners import TABLES, CharacteriseError
from .delay import OPEN, OTHER_STATES
from .clear import SIDES, clear_pin, side_name
from .jobs import characterise, check_netlists, has_clear, has_constraints, setup_of
from .setup_hold import column_points

def entry_states(outcome, output, kind, i, j):
    """(state, delay, slew) of every edge of one entry, with a missing state named."""
    states = outcome.delay[i][(output, kind)][j]
    cell = cells.get(outcome.cell)
    expected = OTHER_STATES if len(cell.outputs) > 1 else (OPEN,)
    missing = [state for state in expected if state not in {s for s, _, _ in states}]
    if missing:
        raise CharacteriseError(f"{outcome.cell} {outcome.corner} {output} {kind} [{i},{j}]: "
                                f"no run with the other output {', '.join(missing)}")
    return states


def tables_of(outcome, setup, fastest=False):
    """Liberty tables per output. The main library takes the slowest edge with every other
    output unloaded; the fastest twin (minimum delays for hold) the fastest edge of every
    other-output state."""
    cell = cells.get(outcome.cell)
    arcs = []
    for output in cell.outputs:
        tables = {}
        for kind in ("rise", "fall"):
            delays = [[None] * len(setup.loads) for _ in setup.slews]
            slews = [[None] * len(setup.loads) for _ in setup.slews]
            for i in range(len(setup.slews)):
                for j in range(len(setup.loads)):
                    states = entry_states(outcome, output, kind, i, j)
                    if fastest:
                        delays[i][j] = min(d for _, d, _ in states)
                        slews[i][j] = min(s for _, _, s in states)
                    else:
                        delays[i][j] = max(d for state, d, _ in states if state == OPEN)
                        slews[i][j] = max(s for state, _, s in states if state == OPEN)
            tables[f"cell_{kind}"] = delays
            tables[f"{kind}_transition"] = slews
        arcs.append({"pin": output, "related_pin": cell.clock, "timing_type": "rising_edge",
                     "timing_sense": "non_unate", "tables": tables})
    return arcs


def clear_arcs_of(outcome, setup, fastest=False):
    """The clear arc of each output: the main library takes the delay and transition of the
    slowest side state with the other output unloaded, the fastest twin the least delay and
    the least transition of every side and other-output state.
    Q falls as the clear pin falls, a clear arc (positive_unate). Q_N rises, which Liberty
    types as a preset arc (negative_unate), since a clear arc acts on the fall of its pin."""
    cell = cells.get(outcome.cell)
    if not has_clear(cell):
        return []
    pin = clear_pin(cell)
    expected = {(state, side_name(cell, side)) for state in (OTHER_STATES if len(cell.outputs) > 1 else (OPEN,))
                for side in SIDES}
    arcs = []
    for output in cell.outputs:
        inverted = cell.function[output] == "IQN"
        kind = "rise" if inverted else "fall"
        delays = [[None] * len(setup.loads) for _ in setup.slews]
        slews = [[None] * len(setup.loads) for _ in setup.slews]
        for i in range(len(setup.slews)):
            if i not in outcome.clear:
                raise CharacteriseError(f"{outcome.cell} {outcome.corner}: no clear arcs at slew {i}")
            for j in range(len(setup.loads)):
                edges = outcome.clear[i].get((output, kind), {}).get(j, [])
                missing = expected - {(state, side) for state, side, _, _ in edges}
                if missing:
                    state, side = sorted(missing)[0]
                    raise CharacteriseError(f"{outcome.cell} {outcome.corner} {pin} to {output} {kind} [{i},{j}]: "
                                            f"no run with the other output {state} at {side}")
                if fastest:
                    delays[i][j] = min(d for _, _, d, _ in edges)
                    slews[i][j] = min(t for _, _, _, t in edges)
                else:
                    # the transition of the slowest side state, which sign-off runs, not the largest
                    _, _, delays[i][j], slews[i][j] = max((e for e in edges if e[0] == OPEN), key=lambda e: e[2])
        arcs.append({"pin": output, "related_pin": pin, "timing_type": "preset" if inverted else "clear",
                     "timing_sense": "negative_unate" if inverted else "positive_unate",
                     "tables": {f"cell_{kind}": delays, f"{kind}_transition": slews}})
    return arcs


def other_output_of(outcome, setup):
    """Delay and transition per other-output state, largest and least over the edges, for
    the output-loading report; empty for a one-output cell."""
    cell = cells.get(outcome.cell)
    if len(cell.outputs) == 1:
        return []
    found = []
    for output in cell.outputs:
        for kind in ("rise", "fall"):
            for state in OTHER_STATES:
                entry = {"pin": output, "kind": kind, "state": state}
                for name in ("delay_max", "delay_min", "transition_max", "transition_min"):
                    entry[name] = [[None] * len(setup.loads) for _ in setup.slews]
                for i in range(len(setup.slews)):
                    for j in range(len(setup.loads)):
                        edges = [(d, t) for s, d, t in entry_states(outcome, output, kind, i, j) if s == state]
                        entry["delay_max"][i][j] = max(d for d, _ in edges)
                        entry["delay_min"][i][j] = min(d for d, _ in edges)
                        entry["transition_max"][i][j] = max(t for _, t in edges)
                        entry["transition_min"][i][j] = min(t for _, t in edges)
                found.append(entry)
    return found


def constraints_of(outcome, setup):
    """setup_rising and hold_rising of the data pin, each table on its own index, rows by D
    slew and columns by clock slew, or none for a cell without the paper's rule."""
    cell = cells.get(outcome.cell)
    if not has_constraints(cell) or not outcome.constraints_run:
        return []
    missing = [j for j in range(len(setup.clock_slews)) if j not in outcome.constraint]
    if missing:
        raise CharacteriseError(f"{outcome.cell} {outcome.corner}: no setup and hold for clock slew {missing[0]}")
    groups = []
    for kind in constraint.KINDS:
        tables = {}
        for edge in constraint.EDGES:
            name = f"{kind} {edge}"
            d_slews, clock_slews = setup.grid(name)
            rows = []
            for d_slew in d_slews:
                row = []
                for clock_slew in clock_slews:
                    j = setup.clock_slews.index(clock_slew)
                    points, _ = column_points(setup, j)
                    value = outcome.constraint[j][name][[d for d, _ in points].index(d_slew)]
                    if value is None:
                        raise CharacteriseError(f"{outcome.cell} {outcome.corner}: no {name} at D {d_slew * 1e12:g} ps "
                                                f"and clock {clock_slew * 1e12:g} ps")
                    row.append(value)
                rows.append(row)
            tables[f"{edge}_constraint"] = rows
        groups.append({"pin": cell.data[0], "related_pin": cell.clock, "timing_type": f"{kind}_rising", "tables": tables})
    return groups


def table_points(setup):
    """Points searched: every point that any constraint table holds."""
    return sum(len(column_points(setup, j)[0]) for j in range(len(setup.clock_slews)))


def searches(setup):
    """Searches run: each table's points, as (D slews, clock slews) of its own index."""
    return sum(len(d) * len(c) for d, c in (setup.grid(name) for name in TABLES))


def capacitance_of(outcome):
    pins = {}
    for result in outcome.capacitance:
        states = result["states"]
        pins[result["pin"]] = {
            "rise_capacitance": max(s["rise"] for s in states),
            "fall_capacitance": max(s["fall"] for s in states),
            "dc_current": max(s["dc_current"] for s in states),
        }
    return pins


def write_results(outcomes, setups, folder=None):
    """One record a cell and corner; setups is one setup for every cell or a mapping by cell."""
    records = []
    for outcome in outcomes:
        setup = setup_of(setups, outcome.cell)
        where = Path(folder or corners.tree(setup.window) / "char")
        record = {"cell": outcome.cell, "corner": outcome.corner, "works": outcome.works,
                  "reason": outcome.reason, "errors": outcome.errors,
                  "seconds": round(outcome.seconds, 2), "cpu_seconds": round(outcome.cpu, 2),
                  "transients": outcome.transients,
                  "index_1": setup.slews, "index_2": setup.loads, "sources": outcome.sources,
                  "constraint_index_1": setup.d_slews, "constraint_index_2": setup.clock_slews,
                  "constraint_tables": setup.tables, "constraint_owner": setup.owner,
                  "window": setup.window, "constraints_run": outcome.constraints_run,
                  "constraint_cost": {"points": table_points(setup), "searches": searches(setup),
                                      "runs": outcome.constraint_runs, "probes": outcome.probes,
                                      "seconds": round(outcome.constraint_seconds, 2),
                                      "cpu_seconds": round(outcome.constraint_cpu, 2),
                                      "simulated_ns": round(sum(p["simulated_ns"] for p in outcome.constraint_points), 1),
                                      "by_point": sorted(outcome.constraint_points,
                                                         key=lambda p: (p["clock_slew"], p["d_slew"]))}}
        if not outcome.errors and not outcome.sources:
            raise CharacteriseError(f"{outcome.cell} {outcome.corner}: no job reported the files it read, "
                                    "no result written")
        if outcome.works and not outcome.errors:
            record["arcs"] = tables_of(outcome, setup) + clear_arcs_of(outcome, setup)
            record["arcs_fastest"] = tables_of(outcome, setup, fastest=True) + clear_arcs_of(outcome, setup, fastest=True)
            record["other_output"] = other_output_of(outcome, setup)
            record["pins"] = capacitance_of(outcome)
            record["constraints"] = constraints_of(outcome, setup)
        records.append((where / outcome.corner / f"{outcome.cell}.json", record))

    for path, record in records:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        os.replace(partial, path)
    return [path for path, _ in records]


def command(args):
    check_netlists(args.cells, args.corners)
    setups = {name: corners.setup_from_header(window=args.window, cell=name) for name in args.cells}
    outcomes, _ = characterise(args.cells, args.corners, workers=args.jobs, constraints=not args.no_constraints,
                               setup=setups)
    write_results(outcomes, setups)
    status = 0
    for outcome in outcomes:
        resumed = f"{outcome.resumed} of {outcome.jobs} jobs resumed"
        if outcome.errors:
            status = 1
            print(f"{outcome.cell} {outcome.corner}: FAILED, {len(outcome.errors)} runs failed, {resumed}; "
                  f"first: {outcome.errors[0]}")
        elif not outcome.works:
            print(f"{outcome.cell} {outcome.corner}: does not work, {resumed}: {outcome.reason}")
        else:
            setup = setups[outcome.cell]
            points = table_points(setup)
            simulated = sum(p["simulated_ns"] for p in outcome.constraint_points)
            print(f"{outcome.cell} {outcome.corner}: characterised, {outcome.transients} transients, "
                  f"{outcome.seconds:.0f} s wall summed over jobs, ngspice {outcome.cpu:.0f} s CPU, {resumed}; "
                  f"setup and hold {outcome.probes} probes in {outcome.constraint_runs} runs, "
                  f"{outcome.probes / points:.1f} probes, {simulated / points:.1f} ns simulated and "
                  f"{outcome.constraint_cpu / points:.1f} s ngspice CPU a point")
    return status


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} ngspice processes; at least 1 is needed")
    return value


def register(subparsers):
    parser = subparsers.add_parser("characterise", help="run the clock-to-output and capacitance decks",
                                   description="Runs every job of the cells and corners in ngspice, each in its own "
                                   "folder build/runs/CELL/CORNER/ARC/POINT, and writes one result record a cell and "
                                   "corner to build/char/CORNER/CELL.json; with --window, every table is cut to the "
                                   "window and the runs and records go to build/WINDOW/runs and build/WINDOW/char. "
                                   "A rerun takes finished jobs from their folders.")
    parser.add_argument("--cells", nargs="+", required=True, help="cells of cells/cells.toml")
    parser.add_argument("--corners", nargs="+", required=True,
                        help="tt, or aged_Ny with its netlist from `twilight age` (aged_1y, aged_5y, ...)")
    parser.add_argument("--jobs", type=job_count, default=None,
                        help="ngspice processes at once (default: one a core)")
    parser.add_argument("--no-constraints", action="store_true",
                        help="leave setup and hold out, so the records and libraries hold none")
    parser.add_argument("--window", default=None,
                        help="a window of cells/, such as ci_window (cells/ci_window.toml): every index cut to its "
                        "ranges, as for the CI sample, into build/WINDOW")
    parser.set_defaults(run=command)
