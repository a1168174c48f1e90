"""How much loading the other output moves each output of a two-output cell.

Reads the other-output states that `twilight characterise` keeps in each record (every
other output unloaded, at the table load and at the largest table load) and reports, per
cell, table and corner, the largest speed-up (what the fastest twin covers) and the largest
slow-down (how optimistic the main table, taken unloaded, can be for setup).
"""

from dataclasses import dataclass
from pathlib import Path

from . import cells, sections
from .characterise import EQUAL, LARGEST, OPEN, OTHER_STATES, ROOT, read_window
from .record import LibraryError, check_sources, check_table, read_record, record_path


TABLES = ("delay_max", "delay_min", "transition_max", "transition_min")


class LoadingError(Exception):
    pass


@dataclass
class Change:
    """The largest change of one arc, in ps and percent of the unloaded delay."""
    ps: float
    percent: float
    slew: int           # entry, index_1 and index_2 positions
    load: int
    state: str


@dataclass
class TableFigures:
    pin: str
    table: str              # cell_rise, rise_transition, ...
    speeds: Change | None     # None: no entry got faster
    slows: Change | None      # None: no entry got slower
    above_equal: Change | None    # open over equal, largest over the edges: the main table over sign-off's loading
    outside: float            # ps the equal-load value lies beyond the two ends, worst entry


def matrix(where, values, rows, columns):
    """One table of rows by columns positive times, checked as the library writer checks its tables."""
    try:
        check_table(where, values, rows, columns)
    except LibraryError as error:
        raise LoadingError(str(error)) from None
    return values


def states_of(record):
    """{(pin, kind): {state: {"delay_max": table, ...}}}, every state present."""
    rows, columns = len(record.get("index_1", [])), len(record.get("index_2", []))
    entries = record.get("other_output")
    if not isinstance(entries, list) or not entries:
        raise LoadingError(f"{record.get('cell')} {record.get('corner')}: no other-output states in the record; "
                           "rerun `twilight characterise`")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict) or entry.get("state") not in OTHER_STATES:
            raise LoadingError(f"{record['cell']} {record['corner']}: cannot read other-output entry {entry!r}")
        where = f"{record['cell']} {record['corner']} {entry.get('pin')} {entry.get('kind')} {entry['state']}"
        by_state = found.setdefault((entry.get("pin"), entry.get("kind")), {})
        if entry["state"] in by_state:
            raise LoadingError(f"{where}: given twice")
        by_state[entry["state"]] = {name: matrix(f"{where} {name}", entry.get(name), rows, columns)
                                    for name in TABLES}
    for key, by_state in found.items():
        missing = [state for state in OTHER_STATES if state not in by_state]
        if missing:
            raise LoadingError(f"{record['cell']} {record['corner']} {key[0]} {key[1]}: no {', '.join(missing)} state")
    return found


def largest_change(candidates):
    """The candidate of largest positive percent, or None."""
    best = None
    for change in candidates:
        if change.ps > 0 and (best is None or change.percent > best.percent):
            best = change
    return best


def table_figures(pin, table, quantity, by_state):
    """quantity is delay or transition; the main table takes the largest over the edges,
    the twin the least."""
    largest, least = f"{quantity}_max", f"{quantity}_min"
    speeds, slows, above_equal, outside = [], [], [], 0.0
    open_slow, open_fast = by_state[OPEN][largest], by_state[OPEN][least]
    for i, row in enumerate(open_slow):
        for j, unloaded in enumerate(row):
            for state in (EQUAL, LARGEST):
                slower = by_state[state][largest][i][j] - unloaded
                faster = open_fast[i][j] - by_state[state][least][i][j]
                slows.append(Change(slower * 1e12, 100 * slower / unloaded, i, j, state))
                speeds.append(Change(faster * 1e12, 100 * faster / open_fast[i][j], i, j, state))
            gap = unloaded - by_state[EQUAL][largest][i][j]
            above_equal.append(Change(gap * 1e12, 100 * gap / unloaded, i, j, EQUAL))
            ends = (unloaded, by_state[LARGEST][largest][i][j])
            middle = by_state[EQUAL][largest][i][j]
            outside = max(outside, (min(ends) - middle) * 1e12, (middle - max(ends)) * 1e12)
    return TableFigures(pin, table, largest_change(speeds), largest_change(slows), largest_change(above_equal), outside)


def record_figures(record):
    cell = cells.get(record["cell"])
    found = states_of(record)
    expected = {(pin, kind) for pin in cell.outputs for kind in ("rise", "fall")}
    if set(found) != expected:
        raise LoadingError(f"{record['cell']} {record['corner']}: other-output states for "
                           f"{sorted(found)}, expected {sorted(expected)}")
    return [table_figures(pin, table, quantity, found[(pin, kind)])
            for pin in cell.outputs for kind in ("rise", "fall")
            for table, quantity in ((f"cell_{kind}", "delay"), (f"{kind}_transition", "transition"))]


def describe(change, record):
    if change is None:
        return "none", ""
    slew = record["index_1"][change.slew] * 1e12
    load = record["index_2"][change.load] * 1e15
    return f"{change.percent:.2f} % ({change.ps:.1f} ps)", f"{slew:g} ps, {load:g} fF, {change.state}"


NAME = "output-loading"
HEAD = sections.head(NAME, "Loading the other output", [
    "Each output of a two-output cell was run at the table load with every other output unloaded (open, the main "
    "library), at the table load (equal) and at the largest table load (largest). Per table: speeds is the largest "
    "drop of the least value over the edges from open, which the fastest twin takes; slows is the largest rise of "
    "the largest value over open, which the main library leaves out; over equal is the largest drop of the largest "
    "value from open to equal, which is how far the main table lies above a run that loads every output equally, "
    "as sign-off's direct runs do. Percent is of the open value. Outside is how far the equal-load value lies "
    "beyond the open and largest-load values, worst entry.",
    "Each cell has its own section, which names the characterisation records it was read from and the run."])


def cell_section(name, corner_names, command_line, run="", window=""):
    source = (f"build/{window}/char, written by `twilight characterise --window {window}` (the CI sample)" if window
              else "build/char, written by `twilight characterise`, the characterise stage of `make lib`")
    after = f", from the characterisation records in {source}"
    cell = cells.get(name)
    if len(cell.outputs) == 1:
        return sections.section(name, command_line, run, [
            f"{name} has one output, so there is no other output to load and no other-output state to report. Its "
            "fastest twin comes from the same runs as its main table: the fastest of the captured edges of a clock "
            "arc, and of the two clock levels of a clear arc, where the main table takes the slowest."], after)
    lines = ["| cell | corner | pin | table | speeds | at | slows | at | over equal | at | outside (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    left = []
    for corner_name in corner_names:
        try:
            record = read_record(corner_name, name, window)
            check_sources(record_path(corner_name, name, window), record)
        except LibraryError as error:
            raise LoadingError(str(error)) from None
        if record.get("errors"):
            raise LoadingError(f"{name} at {corner_name}: characterisation failed: {record['errors'][0]}")
        if not record.get("works"):
            reason = str(record.get("reason", "")).replace(f"{ROOT}/", "")
            left.append(f"{name} at {corner_name} does not work: {reason}")
            continue
        for figures in record_figures(record):
            speeds, speeds_at = describe(figures.speeds, record)
            slows, slows_at = describe(figures.slows, record)
            above, above_at = describe(figures.above_equal, record)
            lines.append(f"| {name} | {corner_name} | {figures.pin} | {figures.table} | "
                         f"{speeds} | {speeds_at} | {slows} | {slows_at} | {above} | {above_at} | {figures.outside:.2f} |")
    for text in left:
        lines += ["", text]
    return sections.section(name, command_line, run, lines, after)


def report(cell_names, corner_names, command_line, window="", run="", kept=None):
    """The report with a section of each cell given, and the sections of kept for every other cell."""
    found = dict(kept or {})
    for name in cell_names:
        found[name] = cell_section(name, corner_names, command_line, run, window)
    return sections.join(HEAD, found)


def command(args):
    window = read_window(args.window)[0] if args.window else ""
    command_line = ("twilight checks output-loading --cells " + " ".join(args.cells)
                    + " --corners " + " ".join(args.corners) + (f" --window {window}" if window else ""))
    try:
        kept = sections.read(args.out, NAME)
        text = report(args.cells, args.corners, command_line, window, args.made_by, kept)
    except (LoadingError, cells.CellError, sections.SectionError) as error:
        print(f"output loading: {error}")
        return 1
    sections.write(args.out, text)
    print(text, end="")
    return 0


def register(actions):
    parser = actions.add_parser("output-loading", help="what loading the other output does to each output",
                                description="Reads build/char/CORNER/CELL.json (build/WINDOW/char with --window) and "
                                "writes the largest speed-up and slow-down of each arc when the other output is "
                                "loaded, to --out.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", default="reports/output_loading.md", help="report to write")
    parser.add_argument("--window", default=None, help="a window of cells/, such as ci_window, for the CI sample")
    sections.add_made_by(parser)
    parser.set_defaults(run=command)
