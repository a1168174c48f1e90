"""Setup and hold at the reference point (the fastest D and clock slew) against age, and what
moves them: each library's value side by side, and direct searches on each aged netlist with
its TDDB resistors taken out, all of them or the group on one gate net, or with its threshold
shifts set to zero, as the end-of-life knock-out does one part at a time."""

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, constraint, end_of_life, gate, kit, liberty, lookup, netlist, sections
from .characterise import BUILD, Corner, constraint_point, corner, setup_from_header

NAMES = [f"{kind} {edge}" for kind in constraint.KINDS for edge in constraint.EDGES]
AS_WRITTEN = "as written"
NO_RESISTORS = "every TDDB resistor removed"
NO_SHIFTS = "every threshold shift set to zero"


class ReferencePointError(Exception):
    pass


def library_values(corner_name, cell_name):
    """(D slew, clock slew, {constraint: value}) at the first entry of each table, in seconds."""
    try:
        library = liberty.read_folder(BUILD / "lib" / corner_name)
        time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
        cell = cells.get(cell_name)
        tables = lookup.constraint_tables(library, cell_name, cell.data[0], cell.clock, time_unit)
    except (liberty.LibertyError, lookup.TableError) as error:
        raise ReferencePointError(f"{corner_name}: {error}") from None
    index_1, index_2, _ = tables["setup rise"]
    return index_1[0], index_2[0], {name: values[0][0] for name, (_, _, values) in tables.items()}


def resistor_groups(text):
    """{gate net: [device, ...]} of the TDDB resistors of an aged netlist, which run from a
    device's gate net to its drain."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        match = re.fullmatch(r"R(\S+)_tddb", words[0]) if words else None
        if match:
            groups.setdefault(words[1], []).append(match.group(1))
    return groups


def variants(text):
    """(label, parts to take out) of every knock-out of an aged netlist, the netlist as written first."""
    parts = end_of_life.parts_of(text)
    found = [(AS_WRITTEN, []), (NO_RESISTORS, [p for p in parts if p[0] == "R"]),
             (NO_SHIFTS, [p for p in parts if p[0] == "V"])]
    for net, devices in sorted(resistor_groups(text).items()):
        found.append((f"resistors on {net} removed ({', '.join(devices)})", [("R", device) for device in devices]))
    return found


def knocked_out(text, parts):
    for part, device in parts:
        text = end_of_life.knock_out(text, part, device)
    return text


def search(cell_name, corner_name, years, text, point, seeds, folder):
    """Setup and hold at one point on a netlist text, seeded from the library."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / "aged.sp"
    path.write_text(text)
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    values, _, _, _ = constraint_point(cell, subckt, Corner(corner_name, years, path),
                                       setup_from_header(constraints=False), point[0], point[1], seeds,
                                       folder / "search")
    return values


def run(cell_names, corner_names, workers):
    """Library values per (cell, corner), and per (cell, corner, label) the knock-out's values
    or the error that stopped its search."""
    values, jobs = {}, []
    for cell_name in cell_names:
        for corner_name in corner_names:
            d_slew, clock_slew, found = library_values(corner_name, cell_name)
            values[(cell_name, corner_name)] = (d_slew, clock_slew, found)
            years = corner(corner_name).years
            if not years:
                continue
            path = BUILD / "netlist" / corner_name / f"{cell_name}.sp"
            if not path.is_file():
                raise ReferencePointError(f"aged netlist missing: {path}")
            text = path.read_text()
            for number, (label, parts) in enumerate(variants(text)):
                folder = BUILD / "runs" / cell_name / corner_name / "reference_point" / f"case{number}"
                jobs.append(((cell_name, corner_name, label),
                             (cell_name, corner_name, years, knocked_out(text, parts), (d_slew, clock_slew), found,
                              folder)))
    knocked = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(key, pool.submit(search, *work)) for key, work in jobs]
        for key, future in futures:
            try:
                knocked[key] = future.result()
            except (*gate.RUN_ERRORS, end_of_life.EndOfLifeError) as error:
                knocked[key] = error
    return values, knocked


def ps(value):
    return f"{value * 1e12:.2f}"


NAME = "reference-point"
HEAD = sections.head(NAME, "Setup and hold at the reference point", [
    "The reference point is the first entry of every constraint table, the fastest D and clock slew. The first "
    "table of each cell gives each library's value there and its shift from fresh. The second searches the same "
    "point afresh on each aged netlist, as written and with parts taken out: every TDDB resistor, every threshold "
    "shift source (set to zero), or the resistors that hang on one gate net. Each search is seeded with the "
    "library's value at that age. Under the assumed ageing model, not foundry data.",
    "Each cell has its own section, read from build/lib/CORNER and searched in "
    "build/runs/CELL/CORNER/reference_point by the run it names."])


def cell_section(values, knocked, cell_name, corner_names, command, run=""):
    lines = ["| cell | constraint | " + " | ".join(f"{c} (ps)" for c in corner_names) + " | "
             + " | ".join(f"{c} minus {corner_names[0]} (ps)" for c in corner_names[1:]) + " |",
             "|---|---|" + "---|" * (2 * len(corner_names) - 1)]
    for name in NAMES:
        found = [values[(cell_name, c)][2][name] for c in corner_names]
        lines.append(f"| {cell_name} | {name} | " + " | ".join(ps(v) for v in found) + " | "
                     + " | ".join(f"{(v - found[0]) * 1e12:+.2f}" for v in found[1:]) + " |")
    d_slew, clock_slew, _ = values[(cell_name, corner_names[0])]
    lines += ["", f"Reference point: D {d_slew * 1e12:.4g} ps, clock {clock_slew * 1e12:.4g} ps.", "",
              "| cell | corner | netlist | " + " | ".join(f"{n} (ps)" for n in NAMES) + " | hold rise minus "
              "the library (ps) |", "|---|---|---|" + "---|" * (len(NAMES) + 1)]
    for (other, corner_name, label), found in knocked.items():
        if other != cell_name:
            continue
        if isinstance(found, Exception):
            lines.append(f"| {cell_name} | {corner_name} | {label} | search failed: {found} |" + " |" * len(NAMES))
            continue
        library = values[(cell_name, corner_name)][2]
        lines.append(f"| {cell_name} | {corner_name} | {label} | " + " | ".join(ps(found[n]) for n in NAMES)
                     + f" | {(found['hold rise'] - library['hold rise']) * 1e12:+.2f} |")
    return sections.section(cell_name, command, run, lines)


def report(values, knocked, cell_names, corner_names, command, run="", kept=None):
    """The report with a section of each cell given, and the sections of kept for every other cell."""
    found = dict(kept or {})
    for cell_name in cell_names:
        found[cell_name] = cell_section(values, knocked, cell_name, corner_names, command, run)
    return sections.join(HEAD, found)


def command(args):
    if len(args.corners) < 2 or corner(args.corners[0]).years:
        raise ReferencePointError("give the fresh corner tt first, then one or more aged corners")
    out = Path(args.out)
    kept = sections.read(out, NAME)
    values, knocked = run(args.cells, args.corners, args.jobs or os.cpu_count() or 1)
    text = (f"twilight checks reference-point --cells {' '.join(args.cells)} --corners {' '.join(args.corners)}")
    sections.write(out, report(values, knocked, args.cells, args.corners, text, args.made_by, kept))
    failed = [key for key, found in knocked.items() if isinstance(found, Exception)]
    for cell_name, corner_name, label in failed:
        print(f"reference point {cell_name} {corner_name} {label}: search failed: {knocked[(cell_name, corner_name, label)]}")
    print(f"reference point: {len(knocked) - len(failed)} of {len(knocked)} searches finished, wrote {out}, "
          f"keeping the sections of {', '.join(sorted(set(kept) - set(args.cells))) or 'no other cell'}")
    return 1 if failed else 0


def register(actions):
    parser = actions.add_parser("reference-point", help="setup and hold at the fastest slews against age, with knock-outs",
                                description="Reads setup and hold at the first entry of each table from "
                                "build/lib/CORNER, and searches that point afresh on each aged netlist as written, "
                                "without its TDDB resistors, without its threshold shifts and without the resistors "
                                "of each gate net in turn, in build/runs/CELL/CORNER/reference_point.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True, help="tt first, then aged_Ny corners with libraries")
    parser.add_argument("--out", default="reports/reference_point.md", help="report to write")
    sections.add_made_by(parser)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    parser.set_defaults(run=command)
