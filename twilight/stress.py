"""Transistor stress of a cell in mission mode: TSP and TSwP of every device, after the ageing paper, Sections II.B and III.

We evaluate the subcircuit at switch level, enumerate the switching pins and the memory nodes, keep the
self-consistent static states and toggle the switching pins from each of them. The memory nodes are a minimum
feedback vertex set of the net dependency graph (a net depends on every net that gates a device of its
channel-connected group), and among the sets of that size we take the first in alphabetical order of the sorted
net names. From each kept state every switching data pin and then the clock is toggled once, each toggle on its
own, so a state has one transition per switching pin (sixteen in all for a master-slave flip-flop). Each
transition weighs its state's weight divided by the number of switching pins (one half with one data pin, one
third for sg13g2_sdfbbp_1), so the transitions of a state add up to its weight.
"""

import argparse
import csv
import itertools
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import cells, kit, netlist

RAILS = {"VDD": 1, "VSS": 0}
ON = {"nmos": 1, "pmos": 0}
FULL = {1: "pmos", 0: "nmos"}       # the channel that passes each level without a threshold drop
MEMORY_SEARCH_LIMIT = 100_000       # candidate sets tried before giving up
ROUND_FACTOR = 4                    # fixed-point rounds per net


class StressError(Exception):
    pass


@dataclass
class State:
    pins: dict          # every driven pin, switching and held
    values: dict        # net -> 0, 1 or None (undecided)
    rails: dict         # net -> rail its group reaches, None when floating
    full: dict          # net -> True when at the full rail level, not a threshold short of it
    memory: tuple
    weight: Fraction = Fraction(0)

    def label(self):
        return ", ".join(f"{pin}={value}" for pin, value in sorted(self.pins.items())) + f" memory {self.memory}"


@dataclass
class Transition:
    start: State
    pin: str
    end: State
    weight: Fraction


@dataclass
class Row:
    device: str
    kind: str
    w: float            # metres
    l: float
    gate: str
    tsp: float
    tswp: float


@dataclass
class Analysis:
    cell: str
    memory: list
    levels: dict
    probability: dict
    states: list
    transitions: list
    rows: list


# switch-level evaluation

def _nets(devices):
    return sorted({net for device in devices for net in (device.drain, device.gate, device.source)})


def settle(devices, nets, sources, stored, rounds, stored_full=None):
    """Fixed point of the net values, or None when there is none within the rounds.

    sources maps the rails and driven pins to their values, stored the values held before and
    stored_full which of them were at the full rail level. Returns (values, rails, full,
    conflict). A gate that is undecided is taken as off.
    """
    values = {net: stored.get(net) for net in nets}
    values.update(sources)
    stored_full = stored_full or {}
    for _ in range(rounds):
        # groups of nets joined by conducting channels, cut at the rails and driven pins
        parent = {net: net for net in nets if net not in sources}

        def root(net):
            while parent[net] != net:
                net = parent[net]
            return net

        touched, channels, conflict = [], [], False
        for device in devices:
            if values[device.gate] != ON[device.kind]:
                continue
            ends = [device.drain, device.source]
            held = [net for net in ends if net in sources]
            if len(held) == 2:
                conflict |= sources[held[0]] != sources[held[1]]
            elif held:
                touched.append((ends[1] if ends[0] in sources else ends[0], sources[held[0]], device.kind))
            else:
                parent[root(device.drain)] = root(device.source)
                channels.append((device.drain, device.source, device.kind))
        reached = {}
        for net, value, _ in touched:
            reached.setdefault(root(net), set()).add(value)
        groups = {}
        for net in parent:
            groups.setdefault(root(net), []).append(net)

        new, rails = dict(sources), dict(sources)
        for head, members in groups.items():
            rail = reached.get(head, set())
            if len(rail) == 2:
                value, rail, conflict = None, None, True
            elif rail:
                value = rail = rail.pop()
            else:
                # Floating: keeps the value stored before this evaluation, never one of an
                # earlier round, so that a transient overlap of the clock phases (both
                # passes on for a round) is not remembered as a state.
                known = {stored.get(net) for net in members} - {None}
                value, rail = (known.pop() if len(known) == 1 else None), None
            for net in members:
                new[net], rails[net] = value, rail
        if new == values:
            return values, rails, full_level(values, rails, sources, stored_full, touched, channels), conflict
        values = new
    return None


def full_level(values, rails, sources, stored_full, touched, channels):
    """Nets at the full rail level. A net driven to a rail reaches its full level only along
    channels that pass that level without a threshold drop (PMOS for 1, NMOS for 0), so a net
    charged through NMOS alone sits a threshold below VDD. A floating net keeps what it held."""
    full = {net: True for net in sources}
    for net, value in values.items():
        if net not in sources and rails[net] is None:
            full[net] = bool(stored_full.get(net)) and value is not None
    passing = {}
    for drain, source, kind in channels:
        passing.setdefault((drain, kind), []).append(source)
        passing.setdefault((source, kind), []).append(drain)
    front = [net for net, value, kind in touched if rails[net] == value and kind == FULL[value]]
    while front:
        net = front.pop()
        if not full.get(net):
            full[net] = True
            front += passing.get((net, FULL[values[net]]), [])
    return {net: full.get(net, False) for net in values}


# memory nodes

def memory_nodes(devices, sources):
    nets = [net for net in _nets(devices) if net not in sources]
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for device in devices:
        if device.drain in parent and device.source in parent:
            parent[root(device.drain)] = root(device.source)
    component = {}
    for net in nets:
        component.setdefault(root(net), set()).add(net)

    graph = {net: set() for net in nets}
    for device in devices:
        if device.gate in sources:
            continue
        for terminal in (device.drain, device.source):
            if terminal in parent:
                graph[device.gate] |= component[root(terminal)]

    def acyclic(removed):
        left = {net: graph[net] - removed for net in nets if net not in removed}
        incoming = {net: 0 for net in left}
        for targets in left.values():
            for target in targets:
                incoming[target] += 1
        ready = [net for net, count in incoming.items() if count == 0]
        seen = 0
        while ready:
            net = ready.pop()
            seen += 1
            for target in left[net]:
                incoming[target] -= 1
                if incoming[target] == 0:
                    ready.append(target)
        return seen == len(left)

    def on_cycle(start):
        stack, seen = list(graph[start]), set()
        while stack:
            net = stack.pop()
            if net == start:
                return True
            if net not in seen:
                seen.add(net)
                stack.extend(graph[net])
        return False

    candidates = [net for net in nets if on_cycle(net)]
    tried = 0
    for size in range(len(candidates) + 1):
        for chosen in itertools.combinations(candidates, size):
            tried += 1
            if tried > MEMORY_SEARCH_LIMIT:
                raise StressError(f"memory-node search over {len(candidates)} nets passed {MEMORY_SEARCH_LIMIT} sets")
            if acyclic(set(chosen)):
                return list(chosen)
    raise StressError("no memory-node set breaks every feedback loop")


# analysis

def _probability(pin, value):
    try:
        probability = Fraction(str(value)) if isinstance(value, float) else Fraction(value)
    except (TypeError, ValueError):
        raise StressError(f"probability of {pin} is not a number: {value!r}") from None
    if not 0 <= probability <= 1:
        raise StressError(f"probability of {pin} is {value}, outside [0, 1]")
    return probability


def _check_roles(subckt, clock, data, levels, probability):
    pins = set(subckt.pins)
    where = f"{subckt.source}: {subckt.name}"
    for supply in RAILS:
        if supply not in pins:
            raise StressError(f"{where} has no supply pin {supply}")
    if not data:
        raise StressError(f"{where}: no data pin given")
    roles = [clock, *data, *levels]
    for pin in roles:
        if pin not in pins:
            raise StressError(f"{where} has no pin {pin}")
        if pin in RAILS:
            raise StressError(f"{where}: {pin} is a supply, not a pin role")
    if len(set(roles)) != len(roles):
        raise StressError(f"{where}: a pin is given more than one role in {roles}")
    for pin, value in levels.items():
        if value not in (0, 1) or isinstance(value, float):
            raise StressError(f"{where}: level of {pin} must be 0 or 1, got {value!r}")
    switching = [*data, clock]
    unknown = sorted(set(probability) - set(switching))
    if unknown:
        raise StressError(f"{where}: probability given for {', '.join(unknown)}, which is not a switching pin")
    missing = [pin for pin in switching if pin not in probability]
    if missing:
        raise StressError(f"{where}: no probability for {', '.join(missing)}")
    gated = {device.gate for device in subckt.devices}
    for pin in subckt.pins:
        if pin in gated and pin not in roles and pin not in RAILS:
            raise StressError(f"{where}: pin {pin} drives gates but has no role (clock, data or level)")
    return switching, {pin: _probability(pin, probability[pin]) for pin in switching}


def _undecided(devices, values, what):
    for device in devices:
        if values[device.gate] is None:
            raise StressError(f"gate {device.gate} of {device.name} is undecided in {what}")


def analyse(subckt, clock, data, levels, probability):
    switching, probability = _check_roles(subckt, clock, data, dict(levels), probability)
    devices = subckt.devices
    nets = sorted(set(_nets(devices)) | set(subckt.pins))
    rounds = ROUND_FACTOR * len(nets)
    held = {**RAILS, **levels}
    memory = memory_nodes(devices, {**held, **{pin: 0 for pin in switching}})
    name = f"{subckt.source}: {subckt.name}"

    # static states
    states, tried, conflicts = [], 0, 0
    for pin_values in itertools.product((0, 1), repeat=len(switching)):
        pins = {**levels, **dict(zip(switching, pin_values))}
        kept = []
        for assumed in itertools.product((0, 1), repeat=len(memory)):
            tried += 1
            result = settle(devices, nets, {**RAILS, **pins}, dict(zip(memory, assumed)), rounds)
            if result is None:
                continue
            values, rails, full, conflict = result
            if conflict:
                conflicts += 1
                continue
            if tuple(values[net] for net in memory) != assumed:
                continue
            kept.append(State(pins, values, rails, full, assumed))
        states.append((pin_values, kept))

    if conflicts == tried:
        raise StressError(f"{name}: every state has a conflict")
    if not any(kept for _, kept in states):
        raise StressError(f"{name}: no state reproduces its memory values {memory}")

    # pin probability shared among the memory values kept for those pins
    flat = []
    for pin_values, kept in states:
        if not kept:
            pins = ", ".join(f"{pin}={value}" for pin, value in zip(switching, pin_values))
            raise StressError(f"{name}: no state kept for {pins}")
        chance = math.prod(probability[pin] if value else 1 - probability[pin]
                           for pin, value in zip(switching, pin_values))
        for state in kept:
            state.weight = chance / len(kept)
            _undecided(devices, state.values, f"state {state.label()}")
            flat.append(state)

    # transitions, one per switching pin
    by_key = {(tuple(sorted(state.pins.items())), state.memory): state for state in flat}
    transitions = []
    for state in flat:
        for pin in switching:
            pins = {**state.pins, pin: 1 - state.pins[pin]}
            result = settle(devices, nets, {**RAILS, **pins}, state.values, rounds, state.full)
            what = f"toggling {pin} from state {state.label()}"
            if result is None:
                raise StressError(f"{name}: {what} reaches no fixed point")
            values, rails, full, conflict = result
            if conflict:
                raise StressError(f"{name}: {what} ends in a conflict")
            reached = tuple(values[net] for net in memory)
            if (tuple(sorted(pins.items())), reached) not in by_key:
                raise StressError(f"{name}: {what} ends outside the kept states")
            _undecided(devices, values, what)
            end = State(pins, values, rails, full, reached)
            transitions.append(Transition(state, pin, end, state.weight / len(switching)))

    rows = []
    for device in devices:
        on = ON[device.kind]
        tsp = sum((state.weight for state in flat
                   if state.values[device.gate] == on
                   and 1 - on in (state.rails[device.drain], state.rails[device.source])), Fraction(0))
        tswp = sum((transition.weight for transition in transitions if _switches(device, transition)), Fraction(0))
        rows.append(Row(device.name, device.kind, device.size("w"), device.size("l"), device.gate, tsp, tswp))
    return Analysis(subckt.name, memory, dict(levels), probability, flat, transitions, rows)


def _switches(device, transition):
    """NMOS whose gate rises while its drain falls from the full VDD level to VSS through it,
    source already at the full VSS level. A drain a threshold below VDD, or a source a threshold
    above VSS, does not see the full drain-source voltage (the ageing paper, Section II.B)."""
    if device.kind != "nmos":
        return False
    start, end = transition.start, transition.end
    if not (start.values[device.gate] == 0 and end.values[device.gate] == 1):
        return False
    for drain, source in ((device.drain, device.source), (device.source, device.drain)):
        if start.values[drain] == 1 and start.full[drain] and start.rails[source] == 0 and start.full[source] \
                and end.rails[drain] == 0:
            return True
    return False


def analyse_cell(name, spice=None):
    cell = cells.get(name)
    subckt = netlist.read_subckt(spice or kit.stdcell_spice(), name)
    cells.check_pins(cell, subckt)
    return analyse(subckt, cell.clock, cell.data, cell.levels, cell.probability)


# report

HEADING = "| device | type | W (um) | L (um) | gate net | TSP | TSwP |"
SHORT_HEADING = "| device | type | W | L | gate | TSP | TSwP |"


def _number(value):
    return format(float(value), ".6g")


def _micrometres(metres):
    return format(metres * 1e6, ".6g")


def summary(analysis):
    levels = ", ".join(f"{pin} = {value}" for pin, value in sorted(analysis.levels.items())) or "none"
    chances = ", ".join(f"{pin} {_number(value)}" for pin, value in sorted(analysis.probability.items()))
    return (f"{len(analysis.states)} static states, {len(analysis.transitions)} transitions. "
            f"Mission levels: {levels}. Signal probabilities: {chances}.")


def report_text(analysis, command, origin):
    lines = [f"Generated by `{command}` from {origin}.", "", summary(analysis), "", HEADING,
             "|---|---|---|---|---|---|---|"]
    for row in analysis.rows:
        lines.append(f"| {row.device} | {row.kind} | {_micrometres(row.w)} | {_micrometres(row.l)} | {row.gate} "
                     f"| {_number(row.tsp)} | {_number(row.tswp)} |")
    return "\n".join(lines) + "\n"


def write_csv(analysis, handle):
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(["device", "type", "W", "L", "gate", "TSP", "TSwP"])
    for row in analysis.rows:
        writer.writerow([row.device, row.kind, _micrometres(row.w), _micrometres(row.l), row.gate,
                         _number(row.tsp), _number(row.tswp)])


def _length_um(text):
    return float(text) * 1e-6


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"stress report missing: {path}")
    lines = path.read_text().splitlines()
    lengths = None
    for start, line in enumerate(lines):
        if line.strip() in (HEADING, SHORT_HEADING):
            # the short heading writes lengths as in SPICE (420.00n, 1.12u)
            lengths = _length_um if line.strip() == HEADING else netlist.spice_number
            break
    if lengths is None:
        raise StressError(f"{path}: no stress table (expected the heading {HEADING})")
    if start + 1 >= len(lines) or lines[start + 1].replace(" ", "") != "|---|---|---|---|---|---|---|":
        raise StressError(f"{path}:{start + 2}: expected the table's separator line")

    rows, names = [], set()
    for number, line in enumerate(lines[start + 2:], start + 3):
        text = line.strip()
        if not text.startswith("|"):
            break
        cells_ = [cell.strip() for cell in text.strip("|").split("|")]
        try:
            if not text.endswith("|") or len(cells_) != 7:
                raise ValueError
            device, kind, w, l, gate, tsp, tswp = cells_
            row = Row(device, kind, lengths(w), lengths(l), gate, float(tsp), float(tswp))
            if not device or not gate or kind not in ON or not (row.w > 0 and row.l > 0):
                raise ValueError
            if not (math.isfinite(row.w) and math.isfinite(row.l)):
                raise ValueError
        except ValueError:
            raise StressError(f"{path}:{number}: cannot read row {text!r}") from None
        for label, value in (("TSP", row.tsp), ("TSwP", row.tswp)):
            if not 0 <= value <= 1:
                raise StressError(f"{path}:{number}: {label} {value:g} of {device} is outside [0, 1]")
        if device in names:
            raise StressError(f"{path}:{number}: {device} listed twice")
        names.add(device)
        rows.append(row)
    if not rows:
        raise StressError(f"{path}:{start + 1}: stress table has no rows")
    return rows


# command

def _pin_value(text, what, parse):
    pin, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
        raise argparse.ArgumentTypeError(f"{what} must be PIN=VALUE, got {text!r}")
    try:
        return pin, parse(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read {what} {text!r}") from None


def _level(text):
    def parse(value):
        if value not in ("0", "1"):
            raise ValueError(value)
        return int(value)
    return _pin_value(text, "level", parse)


def _chance(text):
    return _pin_value(text, "probability", Fraction)


def register(subparsers):
    parser = subparsers.add_parser("stress", help="TSP and TSwP of every device of a cell")
    parser.add_argument("cell", nargs="?", help="a cell of cells/cells.toml, read from the kit SPICE")
    parser.add_argument("--netlist", type=Path, help="any SPICE file, with --cell, --clock and --data")
    parser.add_argument("--cell", dest="subckt", help="subcircuit name in --netlist")
    parser.add_argument("--clock", help="clock pin of the subcircuit in --netlist")
    parser.add_argument("--data", action="append", default=[], help="a switching data pin, once per pin")
    parser.add_argument("--level", action="append", type=_level, default=[],
                        help="PIN=0 or PIN=1, a pin held in mission mode, once per pin")
    parser.add_argument("--probability", action="append", type=_chance, default=[],
                        help="PIN=P, signal probability of a switching pin, once per pin")
    parser.add_argument("--report", type=Path,
                        help="write the markdown report here (reports/stress/CELL.md) instead of CSV to standard output")
    parser.set_defaults(run=_run)


def _pairs(pairs, what):
    table = {}
    for pin, value in pairs:
        if pin in table:
            raise StressError(f"--{what} {pin} given twice")
        table[pin] = value
    return table


def _run(args):
    words = ["twilight", "stress"]
    if args.netlist is None:
        if args.cell is None:
            raise StressError("give a cell of cells/cells.toml, or --netlist with --cell, --clock and --data")
        if args.subckt or args.clock or args.data or args.level or args.probability:
            raise StressError("--cell, --clock, --data, --level and --probability go with --netlist only")
        analysis = analyse_cell(args.cell)
        words.append(args.cell)
        origin = "the kit's SPICE netlist"
    else:
        if args.cell is not None:
            raise StressError(f"give either the cell {args.cell} or --netlist, not both")
        for option, value in (("--cell", args.subckt), ("--clock", args.clock), ("--data", args.data)):
            if not value:
                raise StressError(f"--netlist needs {option}")
        levels = _pairs(args.level, "level")
        probability = {pin: Fraction(1, 2) for pin in [*args.data, args.clock]}
        probability.update(_pairs(args.probability, "probability"))
        analysis = analyse(netlist.read_subckt(args.netlist, args.subckt), args.clock, args.data, levels, probability)
        words += ["--netlist", str(args.netlist), "--cell", args.subckt, "--clock", args.clock]
        words += [f"--data {pin}" for pin in args.data]
        words += [f"--level {pin}={value}" for pin, value in args.level]
        words += [f"--probability {pin}={value}" for pin, value in args.probability]
        origin = str(args.netlist)

    if args.report is None:
        write_csv(analysis, sys.stdout)
        return 0
    words += ["--report", str(args.report)]
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report_text(analysis, " ".join(words), origin))
    print(f"wrote {args.report}")
    return 0
