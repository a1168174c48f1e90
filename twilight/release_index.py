"""The release index: every table of a library on the whole index that the release characterises."""

import math

from . import characterise, liberty, toolkit
from .record import CONSTRAINT_TABLES, CONSTRAINT_TYPES, LibraryError, table_name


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
