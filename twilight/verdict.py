"""The verdict on aged clear arcs against fresh, taken once from the records for both libraries of an age."""

from dataclasses import dataclass

from . import cells
from .record import CLEAR_PIN_TYPES, LibraryError, check_outcome, check_working, read_record, record_path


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
    fresh = {(a["related_pin"], a["pin"]): a for a in fresh_arcs if a["timing_type"] in CLEAR_PIN_TYPES}
    found = {}
    for arc in (a for a in aged_arcs if a["timing_type"] in CLEAR_PIN_TYPES):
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
