"""Writes one Liberty library per corner from the characterisation results in build/char."""

import re
import subprocess
from pathlib import Path

from . import LABEL, cells, characterise, kit, liberty, toolkit
from .characterise import corner as parse_corner, part_hash, read_window, tree
from .record import (CONSTRAINT_TABLES, LibraryError, check_outcome, check_sources, check_working, read_record,
                     record_path, table_name)
from .verdict import faster_clear_arcs, without_arcs

LIBRARY_BASE = "twilight_sg13g2_typ_1p20V_25C"
BUILD_ID = re.compile(r"[A-Za-z0-9][A-Za-z0-9._-]*")

# header attributes taken over from the shipped typical library, as written there
HEADER_SIMPLE = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    "default_max_transition", "default_fanout_load", "default_max_fanout", "in_place_swap_mode",
]
HEADER_COMPLEX = ["capacitive_load_unit"]
def library_name(corner, fastest=False, window=""):
    """The kit's style of name with the age; a window's name comes last, so that a window
    library never reads as a release one."""
    name = f"{LIBRARY_BASE}_fresh" if corner == "tt" else f"{LIBRARY_BASE}_{corner}"
    return name + ("_fastest" if fastest else "") + (f"_{window}" if window else "")


def library_folder(corner, fastest=False, window=""):
    return tree(window) / "lib" / corner / ("fastest" if fastest else "")


def lef_areas(path=None):
    """Cell area in square microns from each MACRO's SIZE in the kit LEF."""
    path = Path(path or kit.stdcell_lef())
    if not path.is_file():
        raise LibraryError(f"LEF missing: {path}")
    areas, macro = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            if len(words) != 5 or words[2] != "BY":
                raise LibraryError(f"{path}:{number}: cannot read {line.strip()!r}")
            areas[macro] = float(words[1]) * float(words[3])
            macro = None
    return areas


def number(value):
    return f"{value:.6g}"


def table_rows(values, scale):
    return [liberty.quote(", ".join(number(v / scale) for v in row)) for row in values]


def template_name(record):
    return f"delay_{len(record['index_1'])}x{len(record['index_2'])}"


def constraint_index(record, name):
    """(D slews, clock slews) of one constraint table of a record."""
    return tuple(record["constraint_tables"][name])


def constraint_template_name(record, name):
    """The shared indexes go by table and size; a cell's own index carries its name too, so
    that two cells of one library never give one template name two indexes."""
    d_slews, clock_slews = constraint_index(record, name)
    owner = record.get("constraint_owner") or ""
    return f"{owner + '_' if owner else ''}{name.replace(' ', '_')}_{len(d_slews)}x{len(clock_slews)}"


def constraint_indices(record, header, name):
    return tuple(liberty.quote(", ".join(number(s / header.time_unit) for s in axis))
                 for axis in constraint_index(record, name))


def indices(record, header):
    index_1 = liberty.quote(", ".join(number(s / header.time_unit) for s in record["index_1"]))
    index_2 = liberty.quote(", ".join(number(c / header.capacitive_load_unit) for c in record["index_2"]))
    return index_1, index_2


def add_header(library, header, records):
    for name in HEADER_SIMPLE:
        library.add_simple(name, header.group.simple(name))
    for name in HEADER_COMPLEX:
        library.add_complex(name, header.group.complex(name))
    conditions = header.operating_conditions
    copy = library.add_group("operating_conditions", conditions.names)
    for attribute in conditions.attributes:
        copy.add_simple(attribute.name, attribute.values[0])
    library.add_simple("default_operating_conditions", conditions.names[0])
    # one template a delay table size, then one a constraint table of the cells with them
    written = set()
    for record in records:
        name = template_name(record)
        if name not in written:
            written.add(name)
            add_template(library, name, ("input_net_transition", "total_output_net_capacitance"),
                         indices(record, header))
    for record in records:
        if not record.get("constraints"):
            continue
        for table in characterise.TABLES:
            name = constraint_template_name(record, table)
            if name not in written:
                written.add(name)
                add_template(library, name, ("constrained_pin_transition", "related_pin_transition"),
                             constraint_indices(record, header, table))


def add_template(library, name, variables, index):
    template = library.add_group("lu_table_template", [name])
    template.add_simple("variable_1", variables[0])
    template.add_simple("variable_2", variables[1])
    template.add_complex("index_1", [index[0]])
    template.add_complex("index_2", [index[1]])


def add_cell(library, record, header, area, years, arcs_key="arcs"):
    if arcs_key not in record:
        raise LibraryError(f"{record['cell']} {record['corner']}: no {arcs_key} in the characterisation result")
    cell = cells.get(record["cell"])
    group = library.add_group("cell", [cell.name])
    if years:
        group.add_simple("comment", liberty.quote(f"{LABEL}, {years:g} years of mission-mode stress"))
    group.add_simple("area", number(area))

    state = group.add_group("ff" if cell.kind == "ff" else "latch", ["IQ", "IQN"])
    for key, value in (cell.ff or cell.latch).items():
        state.add_simple(key, liberty.quote(value))

    time_unit, cap_unit = header.time_unit, header.capacitive_load_unit
    pins = record["pins"]
    for name in cell.inputs:
        pin = group.add_group("pin", [name])
        pin.add_simple("direction", "input")
        if name == cell.clock:
            pin.add_simple("clock", "true")
        if name not in pins:
            raise LibraryError(f"{record['cell']} {record['corner']}: no capacitance for pin {name}")
        rise, fall = pins[name]["rise_capacitance"], pins[name]["fall_capacitance"]
        pin.add_simple("capacitance", number(max(rise, fall) / cap_unit))
        pin.add_simple("rise_capacitance", number(rise / cap_unit))
        pin.add_simple("fall_capacitance", number(fall / cap_unit))
        # setup and hold end at the constraint index, so STA flags a slower slew on their pins
        if record.get("constraints") and name in (cell.clock, *cell.data):
            axis = "constraint_index_2" if name == cell.clock else "constraint_index_1"
            pin.add_simple("max_transition", number(record[axis][-1] / time_unit))
        for arc in (a for a in record.get("constraints", []) if a["pin"] == name):
            timing = pin.add_group("timing")
            timing.add_simple("related_pin", liberty.quote(arc["related_pin"]))
            timing.add_simple("timing_type", arc["timing_type"])
            for kind in CONSTRAINT_TABLES:
                constrained = table_name(arc["timing_type"], kind)
                index_1, index_2 = constraint_indices(record, header, constrained)
                table = timing.add_group(kind, [constraint_template_name(record, constrained)])
                table.add_complex("index_1", [index_1])
                table.add_complex("index_2", [index_2])
                table.add_complex("values", table_rows(arc["tables"][kind], time_unit))

    index_1, index_2 = indices(record, header)
    for output in cell.outputs:
        pin = group.add_group("pin", [output])
        pin.add_simple("direction", "output")
        pin.add_simple("function", liberty.quote(cell.function[output]))
        for arc in (a for a in record[arcs_key] if a["pin"] == output):
            timing = pin.add_group("timing")
            timing.add_simple("related_pin", liberty.quote(arc["related_pin"]))
            timing.add_simple("timing_sense", arc["timing_sense"])
            timing.add_simple("timing_type", arc["timing_type"])
            for kind in (k for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if k in arc["tables"]):
                table = timing.add_group(kind, [template_name(record)])
                table.add_complex("index_1", [index_1])
                table.add_complex("index_2", [index_2])
                table.add_complex("values", table_rows(arc["tables"][kind], time_unit))


def build(corner, cell_names, out=None, fastest=False, window="", build_id=""):
    """The library of one corner. Returns (path or None, cells left out with their reason).

    The default holds each output's delay and slew with every other output unloaded, which
    sign-off judges. fastest=True writes the twin library whose entries hold the fastest of
    that, every other output at the table load and at the largest table load, for minimum
    delays (OpenSTA read_liberty -min) in hold checks. Every record is checked in full before
    anything is written, and a build that stops takes the library and the parts of its cells
    with it, so that no older file stands in for the one that failed. window names the window
    the records were characterised on, whose library goes under its own name and folder.
    build_id names the build, and with it each part's first comment carries the checkout's
    commit and the part's inputs sha256 (part_comment)."""
    if window and build_id:
        raise LibraryError(f"a library of the window {window} is no part of a full library, so it takes no build")
    name = library_name(corner, fastest, window)
    path = Path(out or library_folder(corner, fastest, window) / f"{name}.lib")
    parts_folder = path.parent / "cells"
    try:
        return _build(corner, cell_names, name, path, fastest, window, build_id)
    except Exception:
        path.unlink(missing_ok=True)
        for cell in cell_names:
            (parts_folder / f"{cell}.lib").unlink(missing_ok=True)
        raise


def _build(corner, cell_names, name, path, fastest, window, build_id):
    parts_folder = path.parent / "cells"
    years = parse_corner(corner).years
    header = liberty.read_header()
    areas = lef_areas()
    records = []
    for cell_name in cell_names:
        record = read_record(corner, cell_name, window)
        record_file = record_path(corner, cell_name, window)
        check_outcome(record_file, record)
        if record["works"] and not record["errors"]:
            check_working(record_file, record, cells.get(cell_name))
        records.append(record)

    failed = [r for r in records if r["errors"]]
    if failed:
        raise LibraryError("characterisation failed, no library written: "
                           + "; ".join(f"{r['cell']} {r['corner']}: {r['errors'][0]}" for r in failed))
    for record in records:
        check_sources(record_path(corner, record["cell"], window), record)
    working = [r for r in records if r["works"]]
    left_out = {r["cell"]: r["reason"] for r in records if not r["works"]}

    for cell in left_out:
        (parts_folder / f"{cell}.lib").unlink(missing_ok=True)
    if not working:
        path.unlink(missing_ok=True)
        return None, left_out

    # one delay index for all, so one template a table and one largest load in the comment; the
    # shared constraint index for every cell without one of its own
    shared = [record for record in working if not record.get("constraint_owner")]
    for group, axes in ((working, ("index_1", "index_2")),
                        (shared, ("constraint_index_1", "constraint_index_2", "constraint_tables"))):
        for record in group[1:]:
            for axis in axes:
                if record.get(axis) != group[0].get(axis):
                    raise LibraryError(f"{record['cell']} {corner}: {axis} differs from that of {group[0]['cell']}; "
                                       "characterise the cells of one library together")

    # an aged clear arc faster than fresh leaves both libraries of the age, main and twin
    if years:
        dropped = faster_clear_arcs(corner, [r["cell"] for r in working], window)
        working = [without_arcs(record, dropped.get(record["cell"], {})) for record in working]
    for record in working:
        if record["cell"] not in areas:
            raise LibraryError(f"{record['cell']}: no MACRO SIZE in {kit.stdcell_lef()}")

    generator = (f"Generated by `twilight library --corner {corner} --cells {' '.join(cell_names)}"
                 f"{' --fastest' if fastest else ''}{f' --window {window}' if window else ''}"
                 f"{f' --build {build_id}' if build_id else ''}`{f' at commit {checkout_commit()}' if build_id else ''} "
                 f"from ngspice runs in {'build/' + window if window else 'build'}/char/{corner}")

    # one file a cell, then their merge, read back from the files
    parts = []
    for record in working:
        part = parts_folder / f"{record['cell']}.lib"
        tree = cell_library(record, header, areas[record["cell"]], name, years, fastest)
        comment = f"{generator}, the part of {record['cell']}, merged into {path.name}"
        if build_id:
            comment = part_comment(comment, build_id, part_hash(record["cell"], corner))
        _write(part, tree, comment)
        parts.append(part)
    merged = toolkit.merge([liberty.read(part) for part in parts])
    _write(path, merged, generator)
    return path, left_out


def library_comment(record, years, fastest):
    text = (f"{LABEL}: SG13G2 sequential cells after {years:g} years" if years
            else "SG13G2 sequential cells, fresh")
    if fastest:
        text += ("; each delay and transition the fastest of every other output unloaded, at the table "
                 f"load and at the largest table load ({max(record['index_2']) * 1e15:g} fF), for minimum delays only")
    else:
        text += "; each delay and transition with every other output unloaded"
    if record.get("constraints"):
        text += ("; setup and hold of D by the ageing paper's definitions (Section II.A), every output at "
                 f"{min(record['index_2']) * 1e15:g} fF")
    if record.get("constraints_run") is False:
        text += "; setup and hold not characterised in this run (twilight characterise --no-constraints)"
    if record.get("window"):
        text += (f"; CI window {record['window']}, not a release library: every table holds only the release "
                 f"index points from {record['index_1'][0] * 1e12:g} to {record['index_1'][-1] * 1e12:g} ps of "
                 f"input transition, {record['index_2'][0] * 1e15:g} to {record['index_2'][-1] * 1e15:g} fF of "
                 "load")
        if record.get("constraints"):
            text += (f", {record['constraint_index_1'][0] * 1e12:g} to {record['constraint_index_1'][-1] * 1e12:g} ps "
                     f"of D transition and {record['constraint_index_2'][0] * 1e12:g} to "
                     f"{record['constraint_index_2'][-1] * 1e12:g} ps of clock transition")
    return text


def checkout_commit():
    """The short commit of the checkout, with a note where files differ from it."""
    try:
        done = subprocess.run(["git", "-C", str(characterise.ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    words = done.stdout.strip()
    if done.returncode != 0 or not words:
        return "unknown"
    return words[:-len("-dirty")] + " with uncommitted changes" if words.endswith("-dirty") else words


def part_comment(text, build_id, digest):
    """A part's first comment: what wrote it, its build and the sha256 of its inputs."""
    if not BUILD_ID.fullmatch(build_id):
        raise LibraryError(f"build {build_id!r} is not a name of letters, digits, dots, dashes and underscores")
    return f"{text}; build {build_id}; inputs sha256 {digest}"


def cell_library(record, header, area, name, years, fastest):
    """The library of one cell: the header, the templates the cell uses, and the cell."""
    library = liberty.Group("library", [name])
    library.add_simple("comment", liberty.quote(library_comment(record, years, fastest)))
    add_header(library, header, [record])
    add_cell(library, record, header, area, years, arcs_key="arcs_fastest" if fastest else "arcs")
    return library


def _write(path, tree, comment):
    try:
        toolkit.save(tree, path, comment)
    except liberty.LibertyError as error:
        raise LibraryError(str(error)) from None


def command(args):
    window = read_window(args.window)[0] if args.window else ""
    path, left_out = build(args.corner, args.cells, args.out, fastest=args.fastest, window=window,
                           build_id=args.build or "")
    if parse_corner(args.corner).years:
        working = [cell for cell in args.cells if cell not in left_out]
        for cell, arcs in faster_clear_arcs(args.corner, working, window).items():
            for (related, pin), miss in sorted(arcs.items()):
                print(f"{cell} {related} to {pin} left out of {args.corner}: {miss.count} entries faster than fresh, "
                      f"worst {miss.table} [{miss.index[0]},{miss.index[1]}] fresh {miss.fresh * 1e12:.1f} ps, "
                      f"aged {miss.aged * 1e12:.1f} ps")
    for cell, reason in left_out.items():
        print(f"{cell} left out of {args.corner}: does not work ({reason})")
    if path is None:
        print(f"{args.corner}: no cell works, no library written")
    else:
        print(f"wrote {path}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("library", help="write the Liberty library of one corner")
    parser.add_argument("--corner", required=True, help="tt or aged_Ny, read from build/char/CORNER")
    parser.add_argument("--cells", nargs="+", required=True, help="cells of cells/cells.toml")
    parser.add_argument("--out", default=None, help="library to write (default build/lib/CORNER/NAME.lib)")
    parser.add_argument("--fastest", action="store_true",
                        help="per entry the fastest of the other output unloaded, at the table load and at the "
                        "largest table load, into build/lib/CORNER/fastest (minimum delays)")
    parser.add_argument("--build", default=None,
                        help="name of the build, such as the time and commit `make lib` started at; with it each part "
                        "in build/lib/CORNER/cells names the build, the commit and the sha256 of its inputs, as "
                        "`make parts` wants")
    parser.add_argument("--window", default=None,
                        help="a window of cells/, such as ci_window: the records of `twilight characterise "
                        "--window` from build/WINDOW/char, into build/WINDOW/lib/CORNER under the library name "
                        "with _WINDOW at its end")
    parser.set_defaults(run=command)
