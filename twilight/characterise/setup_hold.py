"""Setup and hold of D: one ngspice run a round of probes, four searches a point, and lines
of points, each seeded from the points before it."""

import json
import time

from .. import constraint, waveform
from .corners import TABLES as NAMES, VDD, CharacteriseError
from .decks import clear_pins, level_lines, ports, pwl, render, run_with_retry, source_name

def constraint_output(cell):
    found = [out for out in cell.outputs if cell.function[out] == "IQ"]
    if len(found) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold are read on the one output with function IQ")
    return found[0]


def constraint_round(cell, subckt, corner, setup, d_slew, clock_slew, requests, folder, precision=None):
    """One ngspice run that takes the probes one after another in one transient, the cell's
    outputs at the smallest table load. precision gives the maximum time step and ngspice
    options in place of the fixed step, for the step check. Returns one Probe a request."""
    if cell.kind != "ff" or len(cell.data) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold probes are built for one-data-pin flip-flops")
    clears = clear_pins(cell)
    if len(clears) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold probes clear the cell through one pin")
    (clear, asserted), = clears.items()
    data, output = cell.data[0], constraint_output(cell)
    d_ramp, clock_ramp, fast = setup.ramp(d_slew), setup.ramp(clock_slew), setup.ramp(setup.slews[0])
    plan = constraint.segments(requests, d_ramp, clock_ramp, fast)
    step, options = precision or (constraint.MAX_STEP, "")
    clock_points, clear_points, data_points = constraint.sources(requests, plan, asserted, cell.levels[clear],
                                                                 d_ramp, fast, VDD)
    # probes follow one another for hundreds of nanoseconds, so times keep 12 digits (0.1 fs there)
    stimulus = "\n".join(f"{source_name(pin)} {pin} 0 PWL({pwl(points, 12)})"
                          for pin, points in ((cell.clock, clock_points), (clear, clear_points), (data, data_points)))
    loads = "\n".join(f"C{out} {out} 0 {min(setup.loads):.6g}" for out in cell.outputs)

    def deck(attempt):
        shrunk = step * 0.93 ** attempt
        return render("constraint.sp", cell=cell.name, corner=corner.name, d_slew_ps=f"{d_slew * 1e12:.4g}",
                      clock_slew_ps=f"{clock_slew * 1e12:.4g}", count=len(requests), netlist=corner.netlist(cell.name),
                      vdd=VDD, levels=level_lines(cell, skip={clear, cell.clock, data}), stimulus=stimulus,
                      ports=ports(subckt), loads=loads, half_step=f"{shrunk / 2:.6g}", step=f"{shrunk:.6g}", options=options,
                      stop=f"{plan[-1].stop + 0.02e-9:.6g}", vectors=f"v({cell.clock}) v({output})")

    result, folder, _ = run_with_retry(deck, folder)
    if result.one("runs") != 1:
        raise CharacteriseError(f"{folder}: deck reported {result.one('runs')} runs, expected 1")
    wave = waveform.read(folder / "probes.txt")
    probes = []
    for number, (request, part) in enumerate(zip(requests, plan)):
        try:
            probe = constraint.read_probe(wave, cell.clock, output, request, part, VDD, setup.thresholds["input"])
        except constraint.SearchError as error:
            raise constraint.SearchError(f"{folder}, probe {number}: {error}") from None
        probe.simulated = part.stop - part.start
        probe.cpu = result.cpu_seconds * probe.simulated / (plan[-1].stop - plan[0].start)
        probes.append(probe)
    return probes


def cost_of(probes):
    """Probes, simulated nanoseconds and ngspice CPU seconds of a list of probes."""
    return {"probes": len(probes), "simulated_ns": round(sum(p.simulated for p in probes) * 1e9, 3),
            "cpu_seconds": round(sum(p.cpu for p in probes), 3)}


def constraint_point(cell, subckt, corner, setup, d_slew, clock_slew, seeds, folder, near=False, precision=None,
                     names=None):
    """Setup and hold of D rising and falling at one point, the searches of names (default all
    four) in lockstep with one ngspice run a round. seeds maps "setup rise" and the like to a
    first guess; near says a hold seed is close (extrapolated from two points, or moved by the
    shift of the point before at another age) and takes the narrow bracket, for every search
    or, as a dict, by name. Each hold search takes its own long-hold reference. Returns
    ({name: value}, probes a round, {name: log}, {name: cost})."""
    names = list(names or NAMES)
    searches = []
    for name in names:
        seed = seeds.get(name)
        close = near.get(name, False) if isinstance(near, dict) else near
        if name.startswith("setup"):
            searches.append(constraint.setup_search(seed))
        else:
            searches.append(constraint.hold_search(seed, constraint.NEAR_HOLD if close else constraint.HOLD_SIDE))
    rounds = []

    def run_round(asked):
        requests = [constraint.request(names[number], item) for number, item in asked]
        probes = constraint_round(cell, subckt, corner, setup, d_slew, clock_slew, requests,
                                  folder / f"round{len(rounds)}", precision)
        rounds.append(len(requests))
        return probes

    found = constraint.lockstep(searches, run_round)
    values = {name: float(value) for name, (value, _) in zip(names, found)}
    logs = {name: [[p.skew, p.captured, p.tcq, p.level] for p in log] for name, (_, log) in zip(names, found)}
    cost = {name: cost_of(log) for name, (_, log) in zip(names, found)}
    return values, rounds, logs, cost


def extrapolate(xs, ys, x):
    """The value at x from the points before: none, carried over, a line through two, or a
    parabola through the last three."""
    if not ys:
        return None
    if len(ys) == 1:
        return ys[-1]
    slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    if len(ys) == 2:
        return ys[-1] + slope * (x - xs[-1])
    before = (ys[-2] - ys[-3]) / (xs[-2] - xs[-3])
    bend = (slope - before) / (xs[-1] - xs[-3])
    return ys[-1] + slope * (x - xs[-1]) + bend * (x - xs[-1]) * (x - xs[-2])


def line_seeds(k, along, values, seeds=None, first=None):
    """Seeds of point k of a line and whether they are near. From another age's values of the
    same points, moved by the shift from that age extrapolated along the points before (the
    first point takes none); else first for the first point; else extrapolated from the
    points before, or carried over from the one before."""
    names = list(values)
    if seeds:
        shift = {name: extrapolate(along[:k], [v - seeds[name][i] for i, v in enumerate(values[name])], along[k])
                 if k else 0.0 for name in names}
        return {name: seeds[name][k] + shift[name] for name in names}, k >= 1
    if k == 0 and first:
        return dict(first), True
    return {name: extrapolate(along[:k], values[name], along[k]) for name in names}, k >= 2


def point_seeds(k, along, values, names, seeds=None, first=None):
    """Seeds of point k of a line for the searches of names, and whether each is near, from
    each search's own points before it (values hold None where a table has no point)."""
    found, near = {}, {}
    for name in names:
        mine = [m for m in range(k) if values[name][m] is not None]
        xs = [along[m] for m in mine] + [along[k]]
        other = {name: [seeds[name][m] for m in mine] + [seeds[name][k]]} if seeds else None
        given = {name: first[name]} if first and first.get(name) is not None else None
        seed, close = line_seeds(len(mine), xs, {name: [values[name][m] for m in mine]}, other, given)
        found[name], near[name] = seed[name], close
    return found, near


def constraint_line(cell, subckt, corner, setup, points, folder, seeds=None, first=None, head=None, names_at=None):
    """Setup and hold along a line of (D slew, clock slew) points, each search seeded by
    line_seeds from its own points before. names_at gives the tables searched at each point
    (default all four); head holds the values of the first point when another line has
    searched it already. Returns {name: [value a point, None where not searched]} with the
    cost."""
    started = time.time()
    names_at = names_at or [NAMES] * len(points)
    values = {name: [] for name in NAMES}
    runs = probes = 0
    logs, points_cost = [], []
    along = [d for d, _ in points] if len({c for _, c in points}) == 1 else [c for _, c in points]
    for k, (d_slew, clock_slew) in enumerate(points):
        asked = [name for name in NAMES if name in names_at[k]]
        if k == 0 and head:
            for name in NAMES:
                values[name].append(head.get(name) if name in asked else None)
            if any(values[name][0] is None for name in asked):
                raise CharacteriseError(f"{folder}: the first row holds no value of "
                                        f"{', '.join(n for n in asked if values[n][0] is None)} at this clock slew")
            continue
        found_seeds, near = point_seeds(k, along, values, asked, seeds, first)
        found, rounds, log, cost = constraint_point(cell, subckt, corner, setup, d_slew, clock_slew, found_seeds,
                                                    folder / f"point{k}", near=near, names=asked)
        for name in NAMES:
            values[name].append(found.get(name))
        runs += len(rounds)
        probes += sum(rounds)
        logs.append({"d_slew": d_slew, "clock_slew": clock_slew, "seeds": found_seeds, "rounds": rounds, "probes": log})
        points_cost.append(point_cost(d_slew, clock_slew, rounds, cost))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probes.json").write_text(json.dumps(logs, indent=1) + "\n")
    return {"values": values, "seconds": time.time() - started, "transients": runs, "probes": probes,
            "cpu": sum(p["cpu_seconds"] for p in points_cost), "points": points_cost}


def point_cost(d_slew, clock_slew, rounds, searches):
    """Cost of one point and of each of its searches, for the records."""
    total = {key: round(sum(c[key] for c in searches.values()), 3) for key in ("probes", "simulated_ns", "cpu_seconds")}
    return {"d_slew": d_slew, "clock_slew": clock_slew, "rounds": len(rounds), **total, "searches": searches}


def row_points(setup):
    """The first row: the fastest D slew at every clock slew, and the tables searched at each."""
    points = [(setup.d_slews[0], clock_slew) for clock_slew in setup.clock_slews]
    return points, [setup.names_at(*point) for point in points]


def column_points(setup, column):
    """One clock slew's column: every D slew of a table that holds this clock slew."""
    clock_slew = setup.clock_slews[column]
    points = [(d_slew, clock_slew) for d_slew in setup.d_slews]
    names_at = [setup.names_at(*point) for point in points]
    kept = [k for k, names in enumerate(names_at) if names]
    return [points[k] for k in kept], [names_at[k] for k in kept]


def row_job(cell, subckt, corner, setup, folder, seeds=None):
    """Setup and hold of the fastest D slew over every clock slew: the first point of each
    column, searched at the corner's own age so that an aged column starts from it."""
    points, names_at = row_points(setup)
    return constraint_line(cell, subckt, corner, setup, points, folder, seeds, names_at=names_at)


def constraint_job(cell, subckt, corner, setup, column, folder, head, seeds=None):
    """Setup and hold of one clock slew over the D slews of the tables that hold it, from the
    first row's value at the fastest."""
    points, names_at = column_points(setup, column)
    return constraint_line(cell, subckt, corner, setup, points, folder, seeds, head=head, names_at=names_at)
