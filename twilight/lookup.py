"""Constraint tables of a library read as STA reads them: the tables of one pin, bilinear
lookup between index points, and the chord error that second differences put on an interval."""

import bisect

from . import constraint, liberty

KINDS = {"setup_rising": "setup", "hold_rising": "hold"}


class TableError(Exception):
    pass


def constraint_tables(library, cell_name, pin, clock, time_unit):
    """{"setup rise": (index_1, index_2, values), ...} of one cell's pin, in seconds."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise TableError(f"cell {cell_name} is not in the library")
    group = cell.find("pin", pin)
    if group is None:
        raise TableError(f"cell {cell_name} has no pin {pin}")
    found = {}
    for timing in group.findall("timing"):
        kind = KINDS.get(timing.simple("timing_type"))
        if kind is None or liberty.unquote(timing.simple("related_pin")) != clock:
            continue
        for edge in constraint.EDGES:
            table = timing.find(f"{edge}_constraint")
            if table is None:
                raise TableError(f"cell {cell_name} pin {pin} {kind}: no {edge}_constraint")
            index_1 = [t * time_unit for t in liberty.floats(table.complex("index_1")[0])]
            index_2 = [t * time_unit for t in liberty.floats(table.complex("index_2")[0])]
            values = [[t * time_unit for t in liberty.floats(row)] for row in table.complex("values")]
            found[f"{kind} {edge}"] = (index_1, index_2, values)
    missing = [f"{k} {e}" for k in KINDS.values() for e in constraint.EDGES if f"{k} {e}" not in found]
    if missing:
        raise TableError(f"cell {cell_name} pin {pin}: no {', '.join(missing)} in the library")
    return found


def bilinear(index_1, index_2, values, x, y):
    """Linear in each axis between the neighbouring index points, as STA reads a table; a point
    outside the index is refused."""
    for axis, index, value in (("index_1", index_1, x), ("index_2", index_2, y)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise TableError(f"{axis} is not a rising list of two or more points: {index}")
        if not index[0] <= value <= index[-1]:
            raise TableError(f"{value:g} lies outside {axis} ({index[0]:g} to {index[-1]:g})")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table of {len(values)} rows does not fit an index of {len(index_1)} by {len(index_2)}")
    i = min(bisect.bisect_right(index_1, x), len(index_1) - 1) - 1
    j = min(bisect.bisect_right(index_2, y), len(index_2) - 1) - 1
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def curvature_error(xs, ys, a, b):
    """Largest error of a straight line from a to b estimated from the second differences of
    the neighbouring sample triples, for an interval with no sample inside."""
    worst, where = 0.0, None
    for first in (a - 1, a):
        if first < 0 or first + 2 >= len(xs):
            continue
        x0, x1, x2 = xs[first:first + 3]
        y0, y1, y2 = ys[first:first + 3]
        second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        error = abs(second) * (xs[b] - xs[a]) ** 2 / 8
        if error > worst:
            worst, where = error, first + 1
    return worst, where


def worst_cell(index_1, index_2, values):
    """The cell of a table whose bilinear reading its own second differences put furthest off,
    as (estimate, i, j): the chord error along each axis, the larger of the cell's two edges
    in that axis, summed over both axes."""
    columns = [list(column) for column in zip(*values)]

    def along_1(i, j):
        return curvature_error(index_1, columns[j], i, i + 1)[0]

    def along_2(i, j):
        return curvature_error(index_2, values[i], j, j + 1)[0]

    return max((max(along_1(i, j), along_1(i, j + 1)) + max(along_2(i, j), along_2(i + 1, j)), i, j)
               for i in range(len(index_1) - 1) for j in range(len(index_2) - 1))
