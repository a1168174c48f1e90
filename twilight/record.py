"""Reading and checking the characterisation record of a cell and corner before any Liberty is written."""

import json
import math

from . import ageing, characterise
from .characterise import tree

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
CLEAR_PIN_TYPES = ("clear", "preset")
PIN_FIGURES = ("rise_capacitance", "fall_capacitance", "dc_current")


class LibraryError(Exception):
    pass


def table_name(timing_type, kind):
    """"setup rise" and the like, of a timing_type and a constraint table kind."""
    return f"{timing_type.split('_')[0]} {kind.split('_')[0]}"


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
        if arc.get("timing_type") in CLEAR_PIN_TYPES:
            expected = clear_tables(cell, pin)
            if not characterise.has_clear(cell) or arc.get("related_pin") != characterise.clear_pin(cell):
                raise LibraryError(f"{where}: related pin is not the clear pin of the cell")
            if arc["timing_type"] != clear_pin_type(cell, pin):
                raise LibraryError(f"{where}: the arc drives {pin} {expected[0][5:]}, so its type is "
                                   f"{clear_pin_type(cell, pin)}")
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
    """The two tables of a clear-pin arc: Q falls as the clear pin is asserted, Q_N rises."""
    kind = "rise" if cell.function[output] == "IQN" else "fall"
    return (f"cell_{kind}", f"{kind}_transition")


def clear_pin_type(cell, output):
    """Liberty's timing_type of a clear-pin arc: clear where the output falls, preset where it rises."""
    return "preset" if cell.function[output] == "IQN" else "clear"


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
