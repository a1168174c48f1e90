"""Aged tables against fresh ones derated by one flat factor.

A flat margin is the usual stand-in for ageing: the fresh library with every clock-to-output
delay and setup and hold time multiplied by one factor. We scale the fresh library with the
toolkit's scale operation and hold each entry against the aged library's, so the report shows
where the margin falls short of the aged cell (optimistic) and where it gives away time
(pessimistic). A factor moves a negative hold time the optimistic way, so the report also gives
the flat adder in ps that would cover each kind.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import liberty, sections, toolkit
from .liberty import unquote

# arc kind: timing types and the tables compared
KINDS = {
    "clock to output": (("rising_edge", "falling_edge"), ("cell_rise", "cell_fall")),
    "setup": (("setup_rising", "setup_falling"), ("rise_constraint", "fall_constraint")),
    "hold": (("hold_rising", "hold_falling"), ("rise_constraint", "fall_constraint")),
}

# short axis names by template variable
AXES = {
    "input_net_transition": "slew",
    "total_output_net_capacitance": "load",
    "constrained_pin_transition": "constrained pin slew",
    "related_pin_transition": "related pin slew",
}


class MarginError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    pin: str
    related: str
    kind: str
    timing_type: str
    table: str
    point: str
    fresh: float  # ps
    margin: float  # ps, fresh times the factor
    aged: float  # ps

    @property
    def short(self):
        """How far the aged value lies past the margin (optimistic where positive)."""
        return self.aged - self.margin


def _units(library):
    return liberty.unit_factor(library.simple("time_unit"), "s"), liberty.capacitance_unit(library)


def _tables(cell, kind):
    """(pin, related pin, timing type, table with its when) to the table group, of one arc kind."""
    types, names = KINDS[kind]
    found = {}
    for pin in cell.findall("pin"):
        for timing in pin.findall("timing"):
            timing_type = unquote(timing.simple("timing_type"))
            if timing_type not in types:
                continue
            related = unquote(timing.simple("related_pin"))
            when = [unquote(a.values[0]) for a in timing.attributes if a.name == "when"]
            for table in timing.groups:
                if table.type in names:
                    label = table.type + (f" when {when[0]}" if when else "")
                    key = (unquote(pin.names[0]), related, timing_type, label)
                    if key in found:
                        raise MarginError(f"{table.source}:{table.line}: {key} is given twice")
                    found[key] = table
    return found


def _grid(table, templates):
    """Index values of a two-axis table with their axis names."""
    axes = toolkit.table_axes(table, templates)
    if len(axes) != 2:
        raise MarginError(f"{table.source}:{table.line}: {table.label()} has {len(axes)} axes, not 2")
    for variable, _ in axes:
        if variable not in AXES:
            raise MarginError(f"{table.source}:{table.line}: {table.label()}: unknown variable {variable}")
    return [(AXES[variable], variable, index) for variable, index in axes]


def _values(table):
    return [liberty.floats(row) for row in table.complex("values")]


def compare(fresh, aged, cells, factor):
    """Every clock-to-output, setup and hold entry of the named cells, fresh, under the margin, and aged."""
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise MarginError(f"the factor must be a positive number, not {factor!r}")
    if _units(fresh) != _units(aged):
        raise MarginError(f"{fresh.source} and {aged.source} are in different units")
    time_unit, capacitance_unit = _units(fresh)
    scaled = toolkit.scale(fresh, factor=factor, tables=[t for _, names in KINDS.values() for t in names],
                           timing_types=[t for types, _ in KINDS.values() for t in types])
    templates = {name: toolkit.templates(library) for name, library in
                 (("fresh", fresh), ("aged", aged))}

    entries = []
    for name in cells:
        groups = {}
        for side, library in (("fresh", fresh), ("margin", scaled), ("aged", aged)):
            found = library.findall("cell", name)
            if len(found) != 1:
                raise MarginError(f"{library.source}: {len(found)} cells {name}")
            groups[side] = found[0]
        for kind in KINDS:
            tables = {side: _tables(group, kind) for side, group in groups.items()}
            if not tables["fresh"]:
                raise MarginError(f"{fresh.source}: cell {name} has no {kind} table")
            if set(tables["fresh"]) != set(tables["aged"]):
                raise MarginError(f"{name}: fresh and aged {kind} tables differ: "
                                  f"{sorted(set(tables['fresh']) ^ set(tables['aged']))}")
            for key in sorted(tables["fresh"]):
                entries += _entries(name, kind, key, tables, templates, time_unit, capacitance_unit)
    return entries


def _entries(name, kind, key, tables, templates, time_unit, capacitance_unit):
    fresh, margin, aged = (tables[side][key] for side in ("fresh", "margin", "aged"))
    grid = _grid(fresh, templates["fresh"])
    if grid != _grid(aged, templates["aged"]):
        raise MarginError(f"{name} {key}: fresh and aged tables have different indices")
    values = {side: _values(table) for side, table in (("fresh", fresh), ("margin", margin), ("aged", aged))}
    rows, columns = len(grid[0][2]), len(grid[1][2])
    for side, table in values.items():
        if len(table) != rows or any(len(row) != columns for row in table):
            raise MarginError(f"{name} {key}: the {side} table is not {rows} by {columns}")

    # constraint axes by their pins, such as D slew and CLK slew
    names = {"constrained_pin_transition": f"{key[0]} slew", "related_pin_transition": f"{key[1]} slew"}

    def label(axis, value):
        short, variable, _ = axis
        if variable == "total_output_net_capacitance":
            return f"{short} {value * capacitance_unit * 1e15:g} fF"
        return f"{names.get(variable, short)} {value * time_unit * 1e12:g} ps"

    ps = time_unit * 1e12
    made = []
    for i in range(rows):
        for j in range(columns):
            point = f"{label(grid[0], grid[0][2][i])}, {label(grid[1], grid[1][2][j])}"
            made.append(Entry(name, key[0], key[1], kind, key[2], key[3], point, values["fresh"][i][j] * ps,
                              values["margin"][i][j] * ps, values["aged"][i][j] * ps))
    return made


@dataclass
class Summary:
    entries: int
    optimistic: int
    pessimistic: int
    worst_short: Entry | None
    worst_over: Entry | None
    # aged over fresh, where the fresh value is above zero
    least_ratio: float | None
    greatest_ratio: float | None
    not_positive: int
    # aged minus fresh, ps
    least_shift: float
    greatest_shift: float


def summarise(entries):
    if not entries:
        raise MarginError("no entry to summarise")
    short = [e for e in entries if e.short > 0]
    over = [e for e in entries if e.short < 0]
    ratios = [e.aged / e.fresh for e in entries if e.fresh > 0]
    return Summary(
        entries=len(entries), optimistic=len(short), pessimistic=len(over),
        worst_short=max(short, key=lambda e: e.short) if short else None,
        worst_over=min(over, key=lambda e: e.short) if over else None,
        least_ratio=min(ratios) if ratios else None, greatest_ratio=max(ratios) if ratios else None,
        not_positive=len(entries) - len(ratios),
        least_shift=min(e.aged - e.fresh for e in entries), greatest_shift=max(e.aged - e.fresh for e in entries))


def adder(entries):
    """The least flat adder in ps that leaves no entry optimistic, and how far it then lies over the
    aged value at its worst entry."""
    if not entries:
        raise MarginError("no entry to cover")
    added = max(e.aged - e.fresh for e in entries)
    return added, max(e.fresh + added - e.aged for e in entries)


def covering(entries):
    """The least flat factor that leaves no entry optimistic, and how far it then lies over the aged
    value at its worst entry; None where a fresh value at or below zero cannot be covered by a factor."""
    if not entries:
        raise MarginError("no entry to cover")
    if any(e.fresh <= 0 and e.aged > e.fresh for e in entries):
        return None, None
    factor = max(e.aged / e.fresh for e in entries if e.fresh > 0)
    worst = max(entries, key=lambda e: e.fresh * factor - e.aged)
    return factor, worst.fresh * factor - worst.aged


# Report

def _where(entry):
    return f"{entry.cell} {entry.pin} {entry.table} at {entry.point}"


NAME = "margin"
HEAD = sections.head(NAME, "Aged tables against a flat margin", [
    "The clock-to-output delays (cell_rise, cell_fall) and the setup and hold times (rise_constraint, "
    "fall_constraint) of the fresh library are scaled by one factor with `twilight liberty scale` and held entry "
    "by entry against the aged library. Optimistic: the aged value lies above the margin, so a design timed with "
    "the margin would pass where the aged cell fails. Pessimistic: the margin lies above the aged value. Under the "
    "assumed ageing model, not foundry data.",
    "Each cell has its own section, which names the libraries and the run that made them. Per table, "
    "clock-to-output entries are given as aged over fresh, setup and hold as aged minus fresh, since a constraint "
    "that crosses zero has no meaningful ratio."])


def cell_section(entries, factor, command, run, fresh_name, aged_name):
    """One cell's section, its entries the cell's only."""
    percent = f"{(factor - 1) * 100:g} percent"
    lines = [f"{sections.MADE_BY}`{command}` from {run}. The clock-to-output, setup and hold tables of "
             f"{fresh_name} are scaled by {factor:g} with `twilight liberty scale` and held entry by entry "
             f"against {aged_name}.", ""]

    for kind in KINDS:
        chosen = [e for e in entries if e.kind == kind]
        if not chosen:
            continue
        total = summarise(chosen)
        factor_needed, over = covering(chosen)
        sentence = (f"**{kind.capitalize()}.** A flat {percent} is optimistic in {total.optimistic} of "
                    f"{total.entries} entries")
        if total.worst_short:
            sentence += f" (worst {total.worst_short.short:.2f} ps short, {_where(total.worst_short)})"
        sentence += f" and pessimistic in {total.pessimistic}"
        if total.worst_over:
            sentence += f" (worst {-total.worst_over.short:.2f} ps over, {_where(total.worst_over)})"
        sentence += "."
        if factor_needed is None:
            sentence += " No flat factor covers every entry, because a fresh value at or below zero grows."
        else:
            sentence += (f" The least flat factor that covers every entry is {factor_needed:.3f}, which then "
                         f"lies up to {over:.2f} ps over the aged value.")
        added, added_over = adder(chosen)
        sentence += (f" The least flat adder is {added:.2f} ps, which lies up to {added_over:.2f} ps over the "
                     "aged value.")
        lines += [sentence, ""]

    lines += [
        "| cell | pin | related | timing type | table | entries | optimistic | worst short (ps) | at | "
        "pessimistic | worst over (ps) | at | aged against fresh |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    keys = []
    for e in entries:
        key = (e.cell, e.pin, e.related, e.kind, e.timing_type, e.table)
        if key not in keys:
            keys.append(key)
    for key in keys:
        chosen = [e for e in entries if (e.cell, e.pin, e.related, e.kind, e.timing_type, e.table) == key]
        total = summarise(chosen)
        short = (f"{total.worst_short.short:.2f} | {total.worst_short.point}" if total.worst_short else "none | ")
        over = (f"{-total.worst_over.short:.2f} | {total.worst_over.point}" if total.worst_over else "none | ")
        if key[3] == "clock to output":
            against = f"{total.least_ratio:.3f} to {total.greatest_ratio:.3f} times"
        else:
            against = f"{total.least_shift:+.2f} to {total.greatest_shift:+.2f} ps"
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[4]} | {key[5]} | {total.entries} | "
                     f"{total.optimistic} | {short} | {total.pessimistic} | {over} | {against} |")
    return [f"## {entries[0].cell}", ""] + lines


def report(entries, factor, command, run, fresh_name, aged_name, kept=None):
    """The report with a section of each cell among the entries, and the sections of kept for every other cell."""
    found = dict(kept or {})
    for name in dict.fromkeys(e.cell for e in entries):
        found[name] = cell_section([e for e in entries if e.cell == name], factor, command, run, fresh_name,
                                   aged_name)
    return sections.join(HEAD, found)


def command(args):
    out = Path(args.out)
    kept = sections.read(out, NAME)
    fresh, aged = liberty.read_folder(args.fresh), liberty.read_folder(args.aged)
    entries = compare(fresh, aged, args.cells, args.factor)
    text = report(entries, args.factor,
                  f"twilight checks margin --fresh {args.fresh} --aged {args.aged} --cells {' '.join(args.cells)} "
                  f"--factor {args.factor:g}", args.source, fresh.names[0], aged.names[0], kept)
    sections.write(out, text)
    for paragraph in text.split("\n\n"):
        if paragraph.startswith("**"):
            print(paragraph)
    print(f"wrote {out}, keeping the sections of {', '.join(sorted(set(kept) - set(args.cells))) or 'no other cell'}")
    return 0


def register(actions):
    margin = actions.add_parser("margin", help="aged clock-to-output, setup and hold against fresh under a flat margin")
    margin.add_argument("--fresh", required=True, help="folder of the fresh library")
    margin.add_argument("--aged", required=True, help="folder of the aged library")
    margin.add_argument("--cells", nargs="+", required=True)
    margin.add_argument("--factor", type=float, required=True, help="flat margin as a factor, such as 1.1")
    margin.add_argument("--source", default="the libraries of `make lib`",
                        help="the run that wrote the libraries, named in each section written; the sections of other "
                        "cells are kept")
    margin.add_argument("--out", default="reports/margin.md")
    margin.set_defaults(run=command)
