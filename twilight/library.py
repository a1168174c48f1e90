"""Writes one Liberty library per corner from the characterisation results in build/char."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import LABEL, ageing, cells, characterise, kit, liberty, toolkit
from .characterise import corner as parse_corner, read_window, tree

LIBRARY_BASE = "twilight_sg13g2_typ_1p20V_25C"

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
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
PIN_FIGURES = ("rise_capacitance", "fall_capacitance", "dc_current")


class LibraryError(Exception):
    pass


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


def table_name(timing_type, kind):
    """"setup rise" and the like, of a timing_type and a constraint table kind."""
    return f"{timing_type.split('_')[0]} {kind.split('_')[0]}"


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


def record_path(corner, cell, window=""):
    return tree(window) / "char" / corner / f"{cell}.json"


def read_record(corner, cell, window=""):
    path = record_path(corner, cell, window)
    if not path.is_file():
        raise LibraryError(f"characterisation result missing: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibraryError(f"{path}:{error.lineno}: {error.msg}") from None
    if not isinstance(record, dict) or record.get("cell") != cell or record.get("corner") != corner:
        found = record if not isinstance(record, dict) else f"{record.get('cell')} at {record.get('corner')}"
        raise LibraryError(f"{path}: holds {found}, not {cell} at {corner}")
    if not isinstance(record.get("window"), str):
        raise LibraryError(f"{path}: the record names no window; rerun `twilight characterise`")
    if record["window"] != window:
        found = f"the window {record['window']}" if record["window"] else "the release index"
        wanted = f"the window {window}" if window else "the release index"
        raise LibraryError(f"{path}: characterised on {found}, not on {wanted}")
    return record


# record checks

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_index(path, record, name):
    values = record.get(name)
    if (not isinstance(values, list) or not values or not all(is_number(v) and v > 0 for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise LibraryError(f"{path}: cell {record['cell']}: {name} is not a rising list of positive numbers: {values!r}")


def check_outcome(path, record):
    if not isinstance(record.get("works"), bool):
        raise LibraryError(f"{path}: cell {record['cell']}: works is {record.get('works')!r}, not true or false")
    if not isinstance(record.get("errors"), list):
        raise LibraryError(f"{path}: cell {record['cell']}: errors is {record.get('errors')!r}, not a list")
    if not record["works"] and not record.get("reason"):
        raise LibraryError(f"{path}: cell {record['cell']}: does not work, and gives no reason")
    if not record["works"] or record["errors"]:
        held = [key for key in ("arcs", "arcs_fastest", "pins", "constraints") if key in record]
        if held:
            raise LibraryError(f"{path}: cell {record['cell']}: does not work or failed, yet holds {', '.join(held)}")
    check_index(path, record, "index_1")
    check_index(path, record, "index_2")


def check_table(where, values, rows, columns, positive=True):
    """Rows are the slews of index_1, columns the loads or slews of index_2. A constraint may
    be negative."""
    if not isinstance(values, list) or len(values) != rows:
        count = len(values) if isinstance(values, list) else values
        raise LibraryError(f"{where}: {count} rows, index_1 has {rows} slews")
    for i, row in enumerate(values, 1):
        if not isinstance(row, list) or len(row) != columns:
            count = len(row) if isinstance(row, list) else row
            raise LibraryError(f"{where}: row {i} has {count} values, index_2 has {columns} loads")
        for value in row:
            if not is_number(value) or (positive and value <= 0):
                raise LibraryError(f"{where}: row {i} holds {value!r}, not a {'positive ' if positive else ''}number")


def check_arcs(path, record, cell, key):
    arcs = record.get(key)
    if not isinstance(arcs, list):
        raise LibraryError(f"{path}: cell {cell.name}: no {key} in the characterisation result")
    rows, columns = len(record["index_1"]), len(record["index_2"])
    for number, arc in enumerate(arcs, 1):
        if not isinstance(arc, dict):
            raise LibraryError(f"{path}: cell {cell.name}: {key} entry {number} is {arc!r}")
        pin = arc.get("pin")
        where = f"{path}: cell {cell.name}, pin {pin}, arc {arc.get('related_pin')} {arc.get('timing_type')} ({key})"
        if pin not in cell.outputs:
            raise LibraryError(f"{where}: {pin} is not an output of the cell")
        clear = arc.get("timing_type") == "clear"
        if clear:
            expected = clear_tables(cell, pin)
            if not characterise.has_clear(cell) or arc.get("related_pin") != characterise.clear_pin(cell):
                raise LibraryError(f"{where}: related pin is not the clear pin of the cell")
        else:
            expected = TABLES
            if arc.get("related_pin") != cell.clock:
                raise LibraryError(f"{where}: related pin is not the clock {cell.clock}")
        for name in ("timing_type", "timing_sense"):
            if not isinstance(arc.get(name), str) or not arc[name]:
                raise LibraryError(f"{where}: no {name}")
        tables = arc.get("tables")
        if not isinstance(tables, dict):
            raise LibraryError(f"{where}: no tables")
        for kind in expected:
            if kind not in tables:
                raise LibraryError(f"{where}, table {kind}: missing")
            check_table(f"{where}, table {kind}", tables[kind], rows, columns)
        extra = sorted(set(tables) - set(expected))
        if extra:
            raise LibraryError(f"{where}: unknown table {', '.join(extra)}")
    related = [cell.clock] + ([characterise.clear_pin(cell)] if characterise.has_clear(cell) else [])
    for output in cell.outputs:
        for pin in related:
            count = sum(1 for arc in arcs if arc["pin"] == output and arc["related_pin"] == pin)
            if count != 1:
                raise LibraryError(f"{path}: cell {cell.name}, pin {output}: {count} arcs from {pin} in {key}, "
                                   "expected 1")


def clear_tables(cell, output):
    """The two tables of a clear arc: Q falls as the clear pin is asserted, Q_N rises."""
    kind = "rise" if cell.function[output] == "IQN" else "fall"
    return (f"cell_{kind}", f"{kind}_transition")


def check_pins(path, record, cell):
    pins = record.get("pins")
    if not isinstance(pins, dict):
        raise LibraryError(f"{path}: cell {cell.name}: no pins in the characterisation result")
    for name in cell.inputs:
        if name not in pins:
            raise LibraryError(f"{path}: cell {cell.name}, pin {name}: no capacitance")
        figures = pins[name]
        for figure in PIN_FIGURES:
            value = figures.get(figure) if isinstance(figures, dict) else None
            # a capacitance must be positive; dc_current may be zero
            if not is_number(value) or value < 0 or (value == 0 and figure != "dc_current"):
                raise LibraryError(f"{path}: cell {cell.name}, pin {name}: {figure} is {value!r}")
    extra = sorted(set(pins) - set(cell.inputs))
    if extra:
        raise LibraryError(f"{path}: cell {cell.name}: pin {', '.join(extra)} is not an input of the cell")


def check_constraints(path, record, cell):
    """setup_rising and hold_rising of each data pin to the clock, on the record's constraint
    index, for a flip-flop of the paper's rule; none for any other cell."""
    groups = record.get("constraints")
    if not characterise.has_constraints(cell) or record.get("constraints_run") is False:
        if groups:
            raise LibraryError(f"{path}: cell {cell.name}: constraints for a cell without the paper's rule "
                               "or from a run without setup and hold")
        return
    if not isinstance(groups, list) or not groups:
        raise LibraryError(f"{path}: cell {cell.name}: no setup and hold in the characterisation result")
    check_index(path, record, "constraint_index_1")
    check_index(path, record, "constraint_index_2")
    tables = record.get("constraint_tables")
    if not isinstance(tables, dict) or sorted(tables) != sorted(characterise.TABLES):
        raise LibraryError(f"{path}: cell {cell.name}: constraint_tables must give the index of "
                           f"{', '.join(characterise.TABLES)}; rerun `twilight characterise`")
    for name in characterise.TABLES:
        index = tables[name]
        if not isinstance(index, list) or len(index) != 2:
            raise LibraryError(f"{path}: cell {cell.name}: the index of {name} is not a D and a clock axis: {index!r}")
        for axis, whole in zip(index, ("constraint_index_1", "constraint_index_2")):
            check_index(path, {"cell": record["cell"], f"{name} {whole}": axis}, f"{name} {whole}")
            if any(value not in record[whole] for value in axis):
                raise LibraryError(f"{path}: cell {cell.name}: the {name} index holds a slew that {whole} lacks")
    found = set()
    for number, group in enumerate(groups, 1):
        if not isinstance(group, dict):
            raise LibraryError(f"{path}: cell {cell.name}: constraints entry {number} is {group!r}")
        where = f"{path}: cell {cell.name}, pin {group.get('pin')}, {group.get('timing_type')}"
        if group.get("pin") not in cell.data or group.get("related_pin") != cell.clock:
            raise LibraryError(f"{where}: not a data pin against the clock {cell.clock}")
        if group.get("timing_type") not in CONSTRAINT_TYPES:
            raise LibraryError(f"{where}: timing_type is not one of {', '.join(CONSTRAINT_TYPES)}")
        if not isinstance(group.get("tables"), dict) or sorted(group["tables"]) != sorted(CONSTRAINT_TABLES):
            raise LibraryError(f"{where}: tables must be {' and '.join(CONSTRAINT_TABLES)}")
        for kind in CONSTRAINT_TABLES:
            rows, columns = (len(axis) for axis in record["constraint_tables"][table_name(group["timing_type"], kind)])
            check_table(f"{where}, table {kind}", group["tables"][kind], rows, columns, positive=False)
        found.add((group["pin"], group["timing_type"]))
    expected = {(pin, kind) for pin in cell.data for kind in CONSTRAINT_TYPES}
    if found != expected or len(groups) != len(expected):
        missing = sorted(expected - found)
        raise LibraryError(f"{path}: cell {cell.name}: constraints {'miss ' + str(missing) if missing else 'repeat a group'}")


def check_working(path, record, cell):
    for key in ("arcs", "arcs_fastest"):
        check_arcs(path, record, cell, key)
    check_pins(path, record, cell)
    check_constraints(path, record, cell)


def check_sources(path, record):
    """The record's netlist, ageing constants and deck templates hash as they do now."""
    stored = record.get("sources")
    if not isinstance(stored, dict) or not isinstance(stored.get("sha256"), dict):
        raise LibraryError(f"{path}: no source hashes; rerun `twilight characterise` for it")
    try:
        current = characterise.sources(record["cell"], record["corner"])
    except (characterise.CharacteriseError, ageing.AgeingError, OSError) as error:
        raise LibraryError(f"{path}: cannot hash what the record was computed from: {error}") from None
    for name, digest in current["sha256"].items():
        if stored["sha256"].get(name) != digest:
            what = f"netlist {current['netlist']}" if name == "netlist" else name
            raise LibraryError(f"{path}: stale, the sha256 of the {what} differs from the one it was "
                               f"characterised with; rerun `twilight characterise`")
    extra = sorted(set(stored["sha256"]) - set(current["sha256"]))
    if extra:
        raise LibraryError(f"{path}: stale, it carries hashes of {', '.join(extra)}, which characterise no longer reads")


def build(corner, cell_names, out=None, fastest=False, window=""):
    """The library of one corner. Returns (path or None, cells left out with their reason).

    The default holds each output's delay and slew with every other output unloaded, which
    sign-off judges. fastest=True writes the twin library whose entries hold the fastest of
    that, every other output at the table load and at the largest table load, for minimum
    delays (OpenSTA read_liberty -min) in hold checks. Every record is checked in full before
    anything is written, and a build that stops takes the library and the parts of its cells
    with it, so that no older file stands in for the one that failed. window names the window
    the records were characterised on, whose library goes under its own name and folder."""
    name = library_name(corner, fastest, window)
    path = Path(out or library_folder(corner, fastest, window) / f"{name}.lib")
    parts_folder = path.parent / "cells"
    try:
        return _build(corner, cell_names, name, path, fastest, window)
    except Exception:
        path.unlink(missing_ok=True)
        for cell in cell_names:
            (parts_folder / f"{cell}.lib").unlink(missing_ok=True)
        raise


def _build(corner, cell_names, name, path, fastest, window):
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
                 f"{' --fastest' if fastest else ''}{f' --window {window}' if window else ''}` "
                 f"from ngspice runs in {'build/' + window if window else 'build'}/char/{corner}")

    # one file a cell, then their merge, read back from the files
    parts = []
    for record in working:
        part = parts_folder / f"{record['cell']}.lib"
        tree = cell_library(record, header, areas[record["cell"]], name, years, fastest)
        _write(part, tree, f"{generator}, the part of {record['cell']}, merged into {path.name}")
        parts.append(part)
    merged = toolkit.merge([liberty.read(part) for part in parts])
    _write(path, merged, generator)
    return path, left_out


# aged clear arcs against fresh

@dataclass
class Faster:
    """An aged clear arc with entries faster than fresh, and the worst of them."""
    count: int
    table: str              # the table of the worst entry, with "fastest" for the twin's
    index: tuple
    fresh: float            # seconds
    aged: float


def faster_entries(fresh_arcs, aged_arcs, label):
    """(fresh minus aged, table, index, fresh, aged) of every aged entry below its fresh twin,
    by (related pin, pin) of the clear arcs."""
    fresh = {(a["related_pin"], a["pin"]): a for a in fresh_arcs if a["timing_type"] == "clear"}
    found = {}
    for arc in (a for a in aged_arcs if a["timing_type"] == "clear"):
        key = (arc["related_pin"], arc["pin"])
        if key not in fresh:
            raise LibraryError(f"the fresh record has no clear arc {key[0]} to {key[1]}")
        found.setdefault(key, [])
        for kind, values in arc["tables"].items():
            before = fresh[key]["tables"].get(kind)
            if before is None or len(before) != len(values) or any(len(a) != len(b) for a, b in zip(before, values)):
                raise LibraryError(f"clear arc {key[0]} to {key[1]}: the fresh and aged {kind} differ in size")
            for i, (row_before, row_after) in enumerate(zip(before, values)):
                for j, (b, a) in enumerate(zip(row_before, row_after)):
                    if a < b:
                        found[key].append((b - a, f"{kind}{label}", (i, j), b, a))
    return found


def faster_clear_arcs(corner, cell_names, window=""):
    """The verdict on the clear arcs of an age, taken once from the records: {cell: {(related
    pin, pin): Faster}} for every arc with any entry of the main or the fastest-twin tables
    faster than fresh. Both library builds of the age read this, so main and twin lose the
    same groups."""
    verdict = {}
    for cell_name in cell_names:
        records = {}
        for place in ("tt", corner):
            record = read_record(place, cell_name, window)
            where = record_path(place, cell_name, window)
            check_outcome(where, record)
            if not record["works"] or record["errors"]:
                raise LibraryError(f"{where}: no working record of {cell_name} to hold the aged clear arcs against")
            check_working(where, record, cells.get(cell_name))
            records[place] = record
        found = {}
        for key, label in (("arcs", ""), ("arcs_fastest", " (fastest)")):
            for arc, entries in faster_entries(records["tt"][key], records[corner][key], label).items():
                found.setdefault(arc, []).extend(entries)
        misses = {arc: Faster(len(entries), *max(entries)[1:]) for arc, entries in found.items() if entries}
        if misses:
            verdict[cell_name] = misses
    return verdict


def without_arcs(record, arcs):
    """A copy of the record without the given (related pin, pin) arcs in either table set."""
    if not arcs:
        return record
    return dict(record, **{key: [a for a in record[key] if (a["related_pin"], a["pin"]) not in arcs]
                           for key in ("arcs", "arcs_fastest")})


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


# the release index

def release_axes():
    """The whole index of every table variable that the release characterises, in seconds and
    farads; the constraint variables by cell ("" for the shared index) and constraint table
    ("setup rise" and the like)."""
    setup = characterise.setup_from_header()
    axes = {"input_net_transition": setup.slews, "total_output_net_capacitance": setup.loads}
    groups = characterise.index_groups()
    for number, variable in enumerate(characterise.AXES):
        axes[variable] = {owner: {name: tables[name][number] for name in characterise.TABLES}
                          for owner, tables in groups.items()}
    return axes


def tables_with_timing(group, timing=None, cell=""):
    """(table, its timing group or None, its cell's name) of every group that holds values."""
    for child in group.groups:
        if child.type.endswith("_template"):
            continue
        if any(a.name == "values" for a in child.attributes):
            yield child, timing, cell
        inner = liberty.unquote(child.names[0]) if child.type == "cell" and child.names else cell
        yield from tables_with_timing(child, child if child.type == "timing" else timing, inner)


def partial_tables(path, axes=None):
    """(table, variable, index) of every table axis of a library that is not the whole release
    index of its variable (for a constraint table, its own table's), the index in seconds or
    farads, and the number of tables read. A window library fails here, and so does a table of a
    variable the release does not characterise."""
    axes = axes or release_axes()
    try:
        library = liberty.read(path)
        time_unit = liberty.unit_factor(library.simple("time_unit"), "s")
        capacitance_unit = liberty.capacitance_unit(library)
        named = toolkit.templates(library)
        partial, count = [], 0
        for group, timing, cell in tables_with_timing(library):
            count += 1
            for variable, index in toolkit.table_axes(group, named):
                if variable not in axes:
                    raise LibraryError(f"{path}:{group.line}: {group.label()} has an axis {variable}, "
                                       "which the release does not characterise")
                whole = axes[variable]
                if isinstance(whole, dict):
                    timing_type = liberty.unquote(timing.simple("timing_type")) if timing is not None else ""
                    if timing_type not in CONSTRAINT_TYPES or group.type not in CONSTRAINT_TABLES:
                        raise LibraryError(f"{path}:{group.line}: {group.label()} has an axis {variable} outside "
                                           "a setup_rising or hold_rising rise_constraint or fall_constraint")
                    whole = whole.get(cell, whole[""])[table_name(timing_type, group.type)]
                unit = capacitance_unit if variable == "total_output_net_capacitance" else time_unit
                found = [value * unit for value in index]
                if len(found) != len(whole) or not all(math.isclose(a, b, rel_tol=1e-5) for a, b in zip(found, whole)):
                    partial.append((f"{path}:{group.line}: {group.label()}", variable, found, whole))
    except liberty.LibertyError as error:
        raise LibraryError(str(error)) from None
    if not count:
        raise LibraryError(f"{path}: no table to check")
    return partial, count


def run_release_index(args):
    axes = release_axes()
    status = 0
    for path in args.libs:
        partial, count = partial_tables(path, axes)
        for where, variable, found, whole in partial:
            unit, scale = ("fF", 1e15) if variable == "total_output_net_capacitance" else ("ps", 1e12)
            print(f"{where}: {variable} runs {len(found)} points from {found[0] * scale:g} to {found[-1] * scale:g} "
                  f"{unit}, not the release index of {len(whole)} points from {whole[0] * scale:g} "
                  f"to {whole[-1] * scale:g} {unit}")
        print(f"release index {path}: {count - len(partial)} of {count} tables whole: {'FAIL' if partial else 'pass'}")
        status |= bool(partial)
    return status


def command(args):
    window = read_window(args.window)[0] if args.window else ""
    path, left_out = build(args.corner, args.cells, args.out, fastest=args.fastest, window=window)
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
    parser.add_argument("--window", default=None,
                        help="a window of cells/, such as ci_window: the records of `twilight characterise "
                        "--window` from build/WINDOW/char, into build/WINDOW/lib/CORNER under the library name "
                        "with _WINDOW at its end")
    parser.set_defaults(run=command)
