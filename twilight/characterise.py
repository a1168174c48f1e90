"""Characterises clock-to-output arcs, setup and hold of D, and input pin capacitance of flip-flops in ngspice.

A delay job is one ngspice process: one clock slew of one cell at one corner, looping
over the loads, or one input pin with its side states. A constraint job is one clock
slew of the constraint index over every D slew, one ngspice run a search round. Each
renders a template from decks/ into its own folder build/runs/CELL/CORNER/ARC/POINT,
and its waveforms are measured here after the function check. A cell that fails the
function check at a corner is a result (it does not work there); any other
failure stops that cell's library for that corner. A finished job leaves its
result in its folder under a key of everything it read, so a rerun after a kill
takes it from there.
"""

import argparse
import hashlib
import itertools
import json
import os
import re
import shutil
import sys
import tempfile
import tomllib
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import ageing, cells, constraint, kit, liberty, netlist, spice, waveform
from .waveform import Edge, NotWorking

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
BUILD = ROOT / "build"
VDD = 1.2
STEP_LIMITS = (2e-12, 20e-12)   # fixed maximum time step of a transient, by load
RETRIES = 2
SETTLE = 1e-9             # capacitance window after a ramp
CORNER = re.compile(r"^(tt|aged_(\d+(\.\d+)?)y)$")
DECK_FILES = ("delay.sp", "pin_cap.sp", "constraint.sp")
INDEX_FILE = ROOT / "cells" / "constraint_index.toml"
RESULT_FILE = "result.json"
ROW = "constraint_row"


# Load points added to the kit's delay index (pF). Q_N fall transition of sg13g2_dfrbp_1
# bends between 1 and 23.4 fF, where a straight line between the kit's points misses the
# midpoint by 7 percent (ci-fresh sign-off run, slew 1.885 ns, 12.2 fF).
ADDED_LOADS = [0.006, 0.012]


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    years: float
    path: Path | None = None      # a netlist other than the corner's own, for tests

    def netlist(self, cell):
        if self.path is not None:
            return self.path
        if self.years == 0:
            return kit.stdcell_spice()
        path = BUILD / "netlist" / self.name / f"{cell}.sp"
        if not path.is_file():
            raise CharacteriseError(f"aged netlist missing: {path} (run `twilight age {cell} --years {self.years:g}`)")
        return path


def corner(name):
    match = CORNER.match(name)
    if not match:
        raise CharacteriseError(f"unknown corner {name!r}: expected tt or aged_Ny")
    return Corner(name, float(match.group(2)) if match.group(2) else 0.0)


@dataclass
class Setup:
    """What every deck of one run needs: thresholds and the kit's delay index."""
    thresholds: dict
    slews: list            # seconds, 20 to 80 percent
    loads: list            # farads
    d_slews: list = field(default_factory=list)       # constraint index_1, constrained pin transition
    clock_slews: list = field(default_factory=list)   # constraint index_2, related pin transition

    def ramp(self, slew):
        return slew / (self.thresholds["slew_upper"] - self.thresholds["slew_lower"])


def constraint_index(path=None):
    """The constraint index of the flip-flops (seconds), from the file `twilight constraint-index` writes."""
    path = Path(path or INDEX_FILE)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"constraint index missing: {path} (run `twilight constraint-index`)") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for key in ("constrained_pin_transition", "related_pin_transition"):
        values = table.get("paper", {}).get(key)
        if (not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) for v in values)
                or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0):
            raise CharacteriseError(f"{path}: [paper] {key} must be two or more rising slews in ps, got {values!r}")
        found.append([v * 1e-12 for v in values])
    return found


def setup_from_header(path=None, index=None, constraints=True):
    """constraints=False leaves the constraint index out, for the runs that choose it."""
    header = liberty.read_header(path or kit.stdcell_liberty())
    d_slews, clock_slews = constraint_index(index) if constraints else ([], [])
    return Setup(
        thresholds={
            "input": header.input_threshold_pct_rise / 100,
            "output": header.output_threshold_pct_rise / 100,
            "slew_lower": header.slew_lower_threshold_pct_rise / 100,
            "slew_upper": header.slew_upper_threshold_pct_rise / 100,
        },
        slews=[s * header.time_unit for s in header.transition_index],
        loads=[c * header.capacitive_load_unit for c in sorted(header.load_index + ADDED_LOADS)],
        d_slews=d_slews,
        clock_slews=clock_slews,
    )


# deck pieces

def pwl(points, digits=6):
    return " ".join(f"{t:.{digits}g} {v:.6g}" for t, v in points)


def ramp_points(level_from, level_to, middle, ramp):
    return [(middle - ramp / 2, level_from), (middle + ramp / 2, level_to)]


def source_name(pin):
    return f"V{pin}"


def clear_pins(cell):
    """Asynchronous pins and the level that asserts them, from the ff or latch group."""
    group = cell.ff or cell.latch or {}
    found = {}
    for key in ("clear", "preset"):
        if key in group:
            text = group[key]
            match = re.fullmatch(r"(!?)(\w+)", text)
            if not match:
                raise CharacteriseError(f"cell {cell.name}: cannot read {key} {text!r}")
            found[match.group(2)] = 0 if match.group(1) else 1
    return found


def render(template, **fields):
    text = (DECKS / template).read_text()
    return text.format(**fields)


def ports(subckt):
    return " ".join(subckt.pins)


def level_lines(cell, skip=()):
    return "\n".join(f"{source_name(pin)} {pin} 0 {VDD * level:g}"
                     for pin, level in cell.levels.items() if pin not in skip)


def load_lines(cell):
    return "\n".join(f"C{out} {out} 0 1f" for out in cell.outputs)


def max_step(load):
    """A tenth of the output slew we expect at this load, so that 20 and 80 percent
    crossings are read between close points (a 10 ps step reads a 15 ps slew as 17 ps).
    A retry shrinks the step by 7 percent a time (alter_block)."""
    expected_slew = 15e-12 + load * 4e-12 / 1e-15
    return min(max(0.1 * expected_slew, STEP_LIMITS[0]), STEP_LIMITS[1])


def run_with_retry(make_deck, folder):
    """ngspice can land a time point within rounding of a PWL corner and stop with
    'Timestep too small' (seen with a 2 ps step at a 2.5 ns ramp's end). Such a run is
    repeated with a smaller fixed step, at most RETRIES times; every other error stands."""
    for attempt in range(RETRIES + 1):
        place = folder if attempt == 0 else folder / f"retry{attempt}"
        try:
            return spice.run(make_deck(attempt), place), place, attempt
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                raise


def alter_block(sources, loads, stop, name, vectors, attempt=0, measured_load=None, step=None):
    step = (step or max_step(max(loads.values()) if measured_load is None else measured_load)) * 0.93 ** attempt
    lines = [f"alter @{source_name(pin).lower()}[pwl] = [ {pwl(points)} ]" for pin, points in sources.items()]
    lines += [f"alter C{out} = {load:.6g}" for out, load in loads.items()]
    lines += [f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
              f"wrdata {name} {' '.join(vectors)}",
              "destroy all"]
    return "\n".join(lines)


# clock to output

def half_period(ramp, load):
    """Half clock period long enough for the slowest output to settle at this load."""
    return 1e-9 + ramp + load * 15e-9 / 1e-12


def delay_plan(cell, setup, slew, load, half=None):
    """Sources and expected edges for one load: a clear, then edges capturing 1, 0, 1.

    Each captured level must still stand at the end of the high phase that follows its
    edge and at the next edge. half sets the clock phase (the end-of-life scan stops
    the clock this way); by default it follows the slew and load."""
    clears = clear_pins(cell)
    if cell.kind != "ff" or len(cell.data) < 1:
        raise CharacteriseError(f"cell {cell.name}: clock-to-output runs are built for flip-flops only")
    data = cell.data[0]
    ramp = setup.ramp(slew)
    fast = setup.ramp(setup.slews[0])
    half = half or half_period(ramp, load)
    release = 0.1e-9

    first = release + 0.5e-9 + ramp
    edges_at = [first + 2 * half * k for k in range(3)]
    ends = edges_at[1:] + [edges_at[-1] + 2 * half]
    stop = ends[-1] + 0.05e-9

    clock = [(0, 0)]
    for t in edges_at:
        clock += ramp_points(0, VDD, t, ramp) + ramp_points(VDD, 0, t + half, ramp)
    clock.append((stop + 1e-9, 0))

    captured = [1, 0, 1]
    level = [(0, VDD)]
    for t, now, after in zip(edges_at, captured, captured[1:]):
        level += ramp_points(now * VDD, after * VDD, t + half / 2, fast)
    level.append((stop + 1e-9, VDD))

    sources = {cell.clock: clock, data: level}
    for pin, asserted in clears.items():
        rest = cell.levels[pin] * VDD
        sources[pin] = [(0, asserted * VDD)] + ramp_points(asserted * VDD, rest, release, fast) + [(stop + 1e-9, rest)]
    for pin in cell.data[1:]:
        raise CharacteriseError(f"cell {cell.name}: second data pin {pin} is not driven by the delay deck yet")

    edges = []
    for output in cell.outputs:
        inverted = cell.function[output] == "IQN"
        for k, t in enumerate(edges_at):
            rises = (captured[k] == 1) != inverted
            edges.append(Edge(output, 1 if rises else -1, t, ends[k], holds=(t + half,)))
    return sources, edges, stop, release + fast


# Other-output states of a delay entry: every other output unloaded (the main library, and
# the common use), at the table load, and at the largest table load. Loading Q_N speeds
# both Q edges of sg13g2_dfrbp_2 (reports/output_loading.md), so the fastest twin takes
# the fastest of the three.
OPEN, EQUAL, LARGEST = "open", "equal", "largest"
OTHER_STATES = (OPEN, EQUAL, LARGEST)


def output_loads(cell, load, largest):
    """Runs of one table load, as (load per output, states per measured output).

    A one-output cell has its one run. A cell with more outputs has, per measured
    output, a run with every other output unloaded and a run with them at the largest
    table load, and one run with every output at the table load. At the largest load
    that equal run is the largest-load run as well."""
    if len(cell.outputs) == 1:
        return [({cell.outputs[0]: load}, {cell.outputs[0]: (OPEN,)})]
    runs = [({out: load if out == measured else 0.0 for out in cell.outputs}, {measured: (OPEN,)})
            for measured in cell.outputs]
    equal_states = (EQUAL, LARGEST) if load == largest else (EQUAL,)
    runs.append(({out: load for out in cell.outputs}, {out: equal_states for out in cell.outputs}))
    if load != largest:
        runs += [({out: load if out == measured else largest for out in cell.outputs}, {measured: (LARGEST,)})
                 for measured in cell.outputs]
    return runs


def clock_to_output_job(cell, subckt, corner, setup, slew_index, folder, half=None, step=None):
    """Delay and slew tables of one clock slew over the loads, each edge as (other-output
    state, delay, slew). half and step fix the clock phase and the maximum time step, for
    the end-of-life scan; otherwise the clock phase follows the largest load of the run, so
    that an output at the largest load settles too."""
    slew = setup.slews[slew_index]
    largest = max(setup.loads)
    plans = []
    for j, load in enumerate(setup.loads):
        for k, (loads, measured) in enumerate(output_loads(cell, load, largest)):
            sources, edges, stop, settle_from = delay_plan(cell, setup, slew, max(loads.values()), half)
            plans.append((j, f"load{j}_{k}.txt", sources, loads, measured, stop, edges, settle_from))
    vectors = [f"v({cell.clock})"] + [f"v({out})" for out in cell.outputs]
    driven = plans[0][2]
    stimulus = "\n".join(f"{source_name(pin)} {pin} 0 PWL(0 0 1 0)" for pin in driven)

    def deck(attempt):
        runs = [alter_block(sources, loads, stop, name, vectors, attempt, setup.loads[j], step)
                for j, name, sources, loads, _, stop, _, _ in plans]
        return render("delay.sp", cell=cell.name, corner=corner.name, slew_ps=f"{slew * 1e12:.4g}",
                      netlist=corner.netlist(cell.name), vdd=VDD,
                      levels=level_lines(cell, skip=driven), stimulus=stimulus,
                      ports=ports(subckt), loads=load_lines(cell), runs="\n\n".join(runs), count=len(runs))

    started = time.time()
    result, folder, attempt = run_with_retry(deck, folder)
    if result.one("runs") != len(plans):
        raise CharacteriseError(f"{folder}: deck reported {result.one('runs')} runs, expected {len(plans)}")

    tables = {}
    for j, name, _, loads, measured, _, edges, settle_from in plans:
        wave = waveform.read(folder / name)
        try:
            waveform.check_function(wave, edges, VDD, settle_from)
        except NotWorking as error:
            raise NotWorking(f"{folder}/{name}: {error}") from None
        for edge in edges:
            if edge.output not in measured:
                continue
            delay, transition = waveform.delay_and_slew(wave, cell.clock, edge, VDD, setup.thresholds)
            kind = "rise" if edge.direction > 0 else "fall"
            for state in measured[edge.output]:
                tables.setdefault((edge.output, kind), {}).setdefault(j, []).append((state, delay, transition))
    return {"tables": tables, "seconds": time.time() - started, "cpu": result.cpu_seconds, "transients": len(plans),
            "retries": attempt}


# setup and hold of D

def constraint_output(cell):
    found = [out for out in cell.outputs if cell.function[out] == "IQ"]
    if len(found) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold are read on the one output with function IQ")
    return found[0]


def constraint_round(cell, subckt, corner, setup, d_slew, clock_slew, requests, folder):
    """One ngspice run that takes the probes one after another in one transient, the cell's
    outputs at the smallest table load. Returns one Probe a request."""
    if cell.kind != "ff" or len(cell.data) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold probes are built for one-data-pin flip-flops")
    clears = clear_pins(cell)
    if len(clears) != 1:
        raise CharacteriseError(f"cell {cell.name}: setup and hold probes clear the cell through one pin")
    (clear, asserted), = clears.items()
    data, output = cell.data[0], constraint_output(cell)
    d_ramp, clock_ramp, fast = setup.ramp(d_slew), setup.ramp(clock_slew), setup.ramp(setup.slews[0])
    plan = constraint.segments(requests, d_ramp, clock_ramp, fast)
    step = constraint.MAX_STEP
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
                      ports=ports(subckt), loads=loads, half_step=f"{shrunk / 2:.6g}", step=f"{shrunk:.6g}",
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


def constraint_point(cell, subckt, corner, setup, d_slew, clock_slew, seeds, folder, near=False):
    """Setup and hold of D rising and falling at one point, four searches in lockstep with one
    ngspice run a round. seeds maps "setup rise" and the like to a first guess; near says a
    hold seed is close (extrapolated from two points, or moved by the shift of the point
    before at another age) and takes the narrow bracket. Each hold search takes its own
    long-hold reference. Returns ({name: value}, probes a round, {name: log}, {name: cost})."""
    names = [f"{kind} {edge}" for kind in constraint.KINDS for edge in constraint.EDGES]
    searches = []
    for name in names:
        seed = seeds.get(name)
        if name.startswith("setup"):
            searches.append(constraint.setup_search(seed))
        else:
            searches.append(constraint.hold_search(seed, constraint.NEAR_HOLD if near else constraint.HOLD_SIDE))
    rounds = []

    def run_round(asked):
        requests = [constraint.request(names[number], item) for number, item in asked]
        probes = constraint_round(cell, subckt, corner, setup, d_slew, clock_slew, requests,
                                  folder / f"round{len(rounds)}")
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


def constraint_line(cell, subckt, corner, setup, points, folder, seeds=None, first=None, head=None):
    """Setup and hold along a line of (D slew, clock slew) points, each point seeded by
    line_seeds. head holds the values of the first point when another line has searched it
    already. Returns {name: [value a point]} with the cost."""
    started = time.time()
    names = [f"{kind} {edge}" for kind in constraint.KINDS for edge in constraint.EDGES]
    values = {name: [] for name in names}
    runs = probes = 0
    logs, points_cost = [], []
    for k, (d_slew, clock_slew) in enumerate(points):
        if k == 0 and head:
            for name in names:
                values[name].append(head[name])
            continue
        along = [d for d, _ in points] if len({c for _, c in points}) == 1 else [c for _, c in points]
        point_seeds, near = line_seeds(k, along, values, seeds, first)
        found, rounds, log, cost = constraint_point(cell, subckt, corner, setup, d_slew, clock_slew, point_seeds,
                                                    folder / f"point{k}", near=near)
        for name in names:
            values[name].append(found[name])
        runs += len(rounds)
        probes += sum(rounds)
        logs.append({"d_slew": d_slew, "clock_slew": clock_slew, "seeds": point_seeds, "rounds": rounds, "probes": log})
        points_cost.append(point_cost(d_slew, clock_slew, rounds, cost))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probes.json").write_text(json.dumps(logs, indent=1) + "\n")
    return {"values": values, "seconds": time.time() - started, "transients": runs, "probes": probes,
            "cpu": sum(p["cpu_seconds"] for p in points_cost), "points": points_cost}


def point_cost(d_slew, clock_slew, rounds, searches):
    """Cost of one point and of each of its searches, for the records."""
    total = {key: round(sum(c[key] for c in searches.values()), 3) for key in ("probes", "simulated_ns", "cpu_seconds")}
    return {"d_slew": d_slew, "clock_slew": clock_slew, "rounds": len(rounds), **total, "searches": searches}


def row_job(cell, subckt, corner, setup, folder, seeds=None):
    """Setup and hold of the fastest D slew over every clock slew: the first point of each
    column, searched at the corner's own age so that an aged column starts from it."""
    points = [(setup.d_slews[0], clock_slew) for clock_slew in setup.clock_slews]
    return constraint_line(cell, subckt, corner, setup, points, folder, seeds)


def constraint_job(cell, subckt, corner, setup, column, folder, head, seeds=None):
    """Setup and hold of one clock slew over every D slew of the constraint index, from the
    first row's value at the fastest."""
    points = [(d_slew, setup.clock_slews[column]) for d_slew in setup.d_slews]
    return constraint_line(cell, subckt, corner, setup, points, folder, seeds, head=head)


# input pin capacitance

def side_states(cell, pin):
    switching = [p for p in [cell.clock] + cell.data if p != pin]
    return [dict(zip(switching, values)) for values in itertools.product((0, 1), repeat=len(switching))]


def resistors_on(path, cell, pin):
    """TDDB resistors with a terminal on the pin, as (other node, ohms), from an aged netlist."""
    found = []
    subckt_lines = Path(path).read_text().splitlines()
    for number, line in enumerate(subckt_lines, 1):
        words = line.split()
        if not words or not words[0].upper().startswith("R"):
            continue
        if len(words) != 4:
            raise CharacteriseError(f"{path}:{number}: cannot read resistor {line.strip()!r}")
        a, b, value = words[1], words[2], words[3]
        if pin not in (a, b):
            continue
        try:
            ohms = netlist.spice_number(value)
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read resistor {line.strip()!r}") from None
        found.append((b if a == pin else a, ohms))
    return found


def capacitance_job(cell, subckt, corner, setup, pin, folder):
    slew = setup.slews[0]
    ramp = setup.ramp(slew)
    rest = cell.levels.get(pin, 0)
    t_first = 0.5e-9
    t_second = t_first + ramp + SETTLE + 0.5e-9
    stop = t_second + ramp + SETTLE + 0.1e-9

    resistors = [] if corner.years == 0 else resistors_on(corner.netlist(cell.name), cell, pin)
    vectors = [f"v({pin})", f"i({source_name(pin)})"] + [f"v(xdut.{node})" for node, _ in resistors]

    runs, states = [], side_states(cell, pin)
    for k, state in enumerate(states):
        sources = {pin: [(0, rest * VDD)] + ramp_points(rest * VDD, (1 - rest) * VDD, t_first, ramp)
                   + ramp_points((1 - rest) * VDD, rest * VDD, t_second, ramp) + [(stop + 1e-9, rest * VDD)]}
        for other, value in state.items():
            sources[other] = [(0, value * VDD), (stop + 1e-9, value * VDD)]
        runs.append(alter_block(sources, {out: 1e-15 for out in cell.outputs}, stop, f"state{k}.txt", vectors))

    switching = [pin] + list(states[0])
    stimulus = "\n".join(f"{source_name(p)} {p} 0 PWL(0 0 1 0)" for p in switching)
    deck = render("pin_cap.sp", cell=cell.name, corner=corner.name, pin=pin,
                  netlist=corner.netlist(cell.name), vdd=VDD,
                  levels=level_lines(cell, skip=switching), stimulus=stimulus,
                  ports=ports(subckt), loads=load_lines(cell), runs="\n\n".join(runs), count=len(runs))
    started = time.time()
    result = spice.run(deck, folder)
    if result.one("runs") != len(runs):
        raise CharacteriseError(f"{folder}: deck reported {result.one('runs')} runs, expected {len(runs)}")

    measured = []
    for k, state in enumerate(states):
        wave = waveform.read(folder / f"state{k}.txt")
        # the source's current is positive into its + terminal, so the pin draws -i
        drawn = -wave[f"i({source_name(pin)})"]
        leak = sum((wave[f"v({pin})"] - wave[f"v(xdut.{node})"]) / ohms for node, ohms in resistors)
        capacitive = drawn - leak if resistors else drawn
        first = waveform.charge(wave.time, capacitive, t_first - ramp, t_first + ramp + SETTLE) / VDD
        second = waveform.charge(wave.time, capacitive, t_second - ramp, t_second + ramp + SETTLE) / VDD
        rise, fall = (first, -second) if rest == 0 else (second, -first)
        dc = max(abs(waveform.value_at(wave.time, drawn, t_first - ramp)),
                 abs(waveform.value_at(wave.time, drawn, t_second - ramp)))
        measured.append({"state": state, "rise": rise, "fall": fall, "dc_current": dc})
    return {"pin": pin, "states": measured, "seconds": time.time() - started, "cpu": result.cpu_seconds,
            "transients": len(runs)}


# job list

@dataclass
class Outcome:
    cell: str
    corner: str
    works: bool = True
    reason: str = ""
    errors: list = field(default_factory=list)
    delay: dict = field(default_factory=dict)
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


def has_constraints(cell):
    return cell.kind == "ff" and cell.rule == "paper"


def jobs_for(cell_names, corner_names, setup, constraints=True):
    """The fastest clock slew of each cell and corner first, whose function check ends the
    runs of a cell that does not work there; then the first constraint row, whose values
    start the constraint columns; then the columns and the other clock slews, the slowest
    first, so that no long job is left to run alone at the end; then the pins. A column runs
    once the row of its cell and corner has finished."""
    jobs = [("clock_to_output", name, corner_name, 0) for name in cell_names for corner_name in corner_names]
    constrained = [(name, corner_name) for name in cell_names for corner_name in corner_names
                   if constraints and has_constraints(cells.get(name))]
    jobs += [(ROW, name, corner_name, 0) for name, corner_name in constrained]
    for name, corner_name in constrained:
        jobs += [("constraint", name, corner_name, j) for j in reversed(range(len(setup.clock_slews)))]
    for name in cell_names:
        for corner_name in corner_names:
            jobs += [("clock_to_output", name, corner_name, i) for i in reversed(range(1, len(setup.slews)))]
    for name in cell_names:
        for corner_name in corner_names:
            jobs += [("pin_capacitance", name, corner_name, pin) for pin in cells.get(name).inputs]
    return jobs


def head_of(row, column):
    """The first row's values at one clock slew, the first point of that column."""
    return {name: values[column] for name, values in row["values"].items()}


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
        delay_plan(cell, setup, setup.slews[0], setup.loads[0])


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

def sha256(data):
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


def sources(cell_name, corner_name):
    """The netlist the decks of a cell and corner include, with the sha256 of it, of the
    ageing constants and of every deck template. A record carries these, and the library
    writer refuses a record whose hashes no longer match."""
    path = Path(corner(corner_name).netlist(cell_name))
    digests = {"netlist": sha256(path.read_bytes()), "ageing constants": sha256(ageing.load().constants())}
    for name in DECK_FILES:
        digests[f"decks/{name}"] = sha256((DECKS / name).read_bytes())
    return {"netlist": str(path), "sha256": digests}


def job_key(job, cell, subckt, setup, found, seeds=None):
    """sha256 of everything a job's result depends on. The code that writes the decks and
    measures the waveforms is in it too, so that a changed measurement is never resumed,
    and so are the seeds a constraint column takes from the fresh table."""
    code = {name: sha256((Path(__file__).parent / name).read_bytes())
            for name in ("characterise.py", "constraint.py", "waveform.py", "spice.py")}
    text = json.dumps({"job": list(job), "cell": asdict(cell), "ports": subckt.pins, "setup": asdict(setup),
                       "sources": found["sha256"], "code": code, "seeds": seeds}, sort_keys=True)
    return sha256(text)


# finished jobs

def job_folder(job):
    kind, name, corner_name, point = job
    place = {"clock_to_output": f"slew{point}", "constraint": f"clock{point}", ROW: "row"}.get(kind, point)
    return BUILD / "runs" / name / corner_name / ("constraint" if kind == ROW else kind) / str(place)


def fresh_seeds(cell_name, setup, job):
    """Setup and hold from the fresh record along a job's line (the first row, or one clock
    slew's column), as seeds for the same line at an age, or None when there is no fresh
    record of this index."""
    path = BUILD / "char" / "tt" / f"{cell_name}.json"
    try:
        record = json.loads(path.read_text())
    except (FileNotFoundError, ValueError):
        return None
    if (record.get("constraint_index_1") != setup.d_slews or record.get("constraint_index_2") != setup.clock_slews
            or not record.get("constraints")):
        return None
    kind, _, _, column = job
    seeds = {}
    for group in record["constraints"]:
        name = group["timing_type"].split("_")[0]
        for edge in constraint.EDGES:
            rows = group["tables"][f"{edge}_constraint"]
            seeds[f"{name} {edge}"] = list(rows[0]) if kind == ROW else [row[column] for row in rows]
    return seeds


def encode(kind, result):
    if kind != "clock_to_output":
        return result
    tables = [{"output": output, "kind": edge, "load": j, "states": states}
              for (output, edge), by_load in result["tables"].items() for j, states in by_load.items()]
    return dict(result, tables=tables)


def decode(kind, stored):
    if kind != "clock_to_output":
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
    folder = job_folder(job)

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
    """Every job of the cells and corners; constraints=False leaves setup and hold out."""
    setup = setup or setup_from_header()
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
                running[pool.submit(run_job, job, setup, head)] = job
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


# results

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
    """setup_rising and hold_rising of the data pin, rows by D slew and columns by clock slew,
    or none for a cell without the paper's rule."""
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
            tables[f"{edge}_constraint"] = [[outcome.constraint[j][f"{kind} {edge}"][i] for j in range(len(setup.clock_slews))]
                                            for i in range(len(setup.d_slews))]
        groups.append({"pin": cell.data[0], "related_pin": cell.clock, "timing_type": f"{kind}_rising", "tables": tables})
    return groups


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


def write_results(outcomes, setup, folder=None):
    folder = folder or BUILD / "char"
    records = []
    for outcome in outcomes:
        record = {"cell": outcome.cell, "corner": outcome.corner, "works": outcome.works,
                  "reason": outcome.reason, "errors": outcome.errors,
                  "seconds": round(outcome.seconds, 2), "cpu_seconds": round(outcome.cpu, 2),
                  "transients": outcome.transients,
                  "index_1": setup.slews, "index_2": setup.loads, "sources": outcome.sources,
                  "constraint_index_1": setup.d_slews, "constraint_index_2": setup.clock_slews,
                  "constraints_run": outcome.constraints_run,
                  "constraint_cost": {"points": len(setup.d_slews) * len(setup.clock_slews),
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
            record["arcs"] = tables_of(outcome, setup)
            record["arcs_fastest"] = tables_of(outcome, setup, fastest=True)
            record["other_output"] = other_output_of(outcome, setup)
            record["pins"] = capacitance_of(outcome)
            record["constraints"] = constraints_of(outcome, setup)
        records.append((Path(folder) / outcome.corner / f"{outcome.cell}.json", record))

    for path, record in records:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        os.replace(partial, path)
    return [path for path, _ in records]


def command(args):
    check_netlists(args.cells, args.corners)
    outcomes, setup = characterise(args.cells, args.corners, workers=args.jobs, constraints=not args.no_constraints)
    write_results(outcomes, setup)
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
            points = len(setup.d_slews) * len(setup.clock_slews)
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
                                   "corner to build/char/CORNER/CELL.json. A rerun takes finished jobs from their "
                                   "folders.")
    parser.add_argument("--cells", nargs="+", required=True, help="cells of cells/cells.toml")
    parser.add_argument("--corners", nargs="+", required=True,
                        help="tt, or aged_Ny with its netlist from `twilight age` (aged_1y, aged_5y, ...)")
    parser.add_argument("--jobs", type=job_count, default=None,
                        help="ngspice processes at once (default: one a core)")
    parser.add_argument("--no-constraints", action="store_true",
                        help="leave setup and hold out, so the records and libraries hold none (the CI sample's "
                        "fresh corner)")
    parser.set_defaults(run=command)
