"""Corners, the operating conditions of the kit's header, the constraint index and the CI window."""

import math
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import kit, liberty

ROOT = Path(__file__).resolve().parent.parent.parent
DECKS = ROOT / "decks"
BUILD = ROOT / "build"
VDD = 1.2
CORNER = re.compile(r"^(tt|aged_(\d+(\.\d+)?)y)$")
INDEX_FILE = ROOT / "cells" / "constraint_index.toml"

# table variables of a window, in Liberty's names, and the unit its file gives them in
WINDOW_AXES = {"input_net_transition": 1e-12, "total_output_net_capacitance": 1e-15,
               "constrained_pin_transition": 1e-12, "related_pin_transition": 1e-12}


# Load points added to the kit's delay index (pF). Q_N fall transition of sg13g2_dfrbp_1
# bends between 1 and 23.4 fF, where a straight line between the kit's points misses the
# midpoint by 7 percent (ci-fresh sign-off run, slew 1.885 ns, 12.2 fF).
ADDED_LOADS = [0.006, 0.012]


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    years: float
    path: Path | None = None      # a netlist other than the corner's own, for tests

    def netlist(self, cell):
        if self.path is not None:
            return self.path
        if self.years == 0:
            return kit.stdcell_spice()
        path = BUILD / "netlist" / self.name / f"{cell}.sp"
        if not path.is_file():
            raise CharacteriseError(f"aged netlist missing: {path} (run `twilight age {cell} --years {self.years:g}`)")
        return path


def corner(name):
    match = CORNER.match(name)
    if not match:
        raise CharacteriseError(f"unknown corner {name!r}: expected tt or aged_Ny")
    return Corner(name, float(match.group(2)) if match.group(2) else 0.0)


# the four constraint tables of a flip-flop's data pin, each on its own index
TABLES = ("setup rise", "setup fall", "hold rise", "hold fall")
AXES = ("constrained_pin_transition", "related_pin_transition")


@dataclass
class Setup:
    """What every deck of one run needs: thresholds, the kit's delay index and the index of
    each constraint table. d_slews and clock_slews hold every slew of any table's index."""
    thresholds: dict
    slews: list            # seconds, 20 to 80 percent
    loads: list            # farads
    d_slews: list = field(default_factory=list)       # constraint index_1, constrained pin transition
    clock_slews: list = field(default_factory=list)   # constraint index_2, related pin transition
    window: str = ""       # name of the window the indexes were cut to, empty for the release
    tables: dict = field(default_factory=dict)        # "setup rise" and the like: [D slews, clock slews]
    owner: str = ""        # the cell whose own constraint index this is, empty for the shared one

    def ramp(self, slew):
        return slew / (self.thresholds["slew_upper"] - self.thresholds["slew_lower"])

    def grid(self, name):
        """(D slews, clock slews) of one constraint table; every table shares d_slews and
        clock_slews when no table has its own."""
        if not self.tables:
            return self.d_slews, self.clock_slews
        return tuple(self.tables[name])

    def names_at(self, d_slew, clock_slew):
        """The constraint tables that hold a point, in TABLES order."""
        return [name for name in TABLES if d_slew in self.grid(name)[0] and clock_slew in self.grid(name)[1]]


def with_tables(setup, tables):
    """The setup with each table on its own index, and every slew of them on each axis."""
    tables = {name: [list(tables[name][0]), list(tables[name][1])] for name in TABLES}
    d_slews = sorted({d for d, _ in tables.values() for d in d})
    clock_slews = sorted({c for _, c in tables.values() for c in c})
    return replace(setup, d_slews=d_slews, clock_slews=clock_slews, tables=tables)


def section(name):
    return name.replace(" ", "_")


def read_tables(path, group, where):
    """The four tables of one group of the index file, in seconds."""
    expected = [section(name) for name in TABLES]
    if not isinstance(group, dict) or sorted(group) != sorted(expected):
        found = ", ".join(group) if isinstance(group, dict) else repr(group)
        raise CharacteriseError(f"{path}: {where}expected the tables {', '.join(expected)}, got {found or 'none'}")
    found = {}
    for name in TABLES:
        axes = group[section(name)]
        label = f"{where}[{section(name)}]"
        if not isinstance(axes, dict) or sorted(axes) != sorted(AXES):
            raise CharacteriseError(f"{path}: {label} must hold {' and '.join(AXES)}")
        found[name] = []
        for key in AXES:
            values = axes[key]
            if (not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) for v in values)
                    or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0):
                raise CharacteriseError(f"{path}: {label} {key} must be two or more rising slews in ps, "
                                        f"got {values!r}")
            found[name].append([v * 1e-12 for v in values])
    return found


def load_toml(path, missing):
    """A TOML file as a dict; missing says what to run when the file is not there."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(missing) from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def index_groups(path=None):
    """{"": the shared indexes, cell: that cell's own, ...} of the file `twilight
    constraint-index` writes, each {"setup rise": [D slews, clock slews], ...} in seconds.
    Every index of the file must start at the same fastest and end at the same slowest slew on
    each axis, so that the first row and the pins' max_transition are shared."""
    path = Path(path or INDEX_FILE)
    table = load_toml(path, f"constraint index missing: {path} (run `twilight constraint-index`)")
    shared = {key: value for key, value in table.items() if key in [section(name) for name in TABLES]}
    own = {key: value for key, value in table.items() if key not in shared}
    groups = {"": read_tables(path, shared, "")}
    for name, group in own.items():
        if not re.fullmatch(r"sg13g2_\w+", name):
            raise CharacteriseError(f"{path}: [{name}] is neither a table nor a cell's own index")
        groups[name] = read_tables(path, group, f"{name}: ")
    for number, key in enumerate(AXES):
        ends = {(found[name][number][0], found[name][number][-1]) for found in groups.values() for name in TABLES}
        if len(ends) != 1:
            raise CharacteriseError(f"{path}: {key} must start and end at the same slews in every table, got "
                                    + ", ".join(f"{a * 1e12:g} to {b * 1e12:g} ps" for a, b in sorted(ends)))
    return groups


def constraint_index(path=None, cell=None):
    """The indexes a cell takes: its own where the file has a group under its name, else the
    shared ones."""
    groups = index_groups(path)
    return groups.get(cell or "", groups[""])


def tree(window=""):
    """Folder of a run's jobs, records and libraries: build, or build/WINDOW for a window."""
    return BUILD / window if window else BUILD


def read_window(window):
    """(name, {table variable: (first, last)} in seconds and farads) of a window: a name of
    cells/, such as ci_window for cells/ci_window.toml, or the path of a .toml file."""
    path = Path(window) if str(window).endswith(".toml") else ROOT / "cells" / f"{window}.toml"
    name = path.stem
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise CharacteriseError(f"{path}: a window's name must be a lower-case word such as ci_window")
    table = load_toml(path, f"window missing: {path}")
    if sorted(table) != sorted(WINDOW_AXES):
        raise CharacteriseError(f"{path}: expected the ranges {', '.join(WINDOW_AXES)}, got {', '.join(table)}")
    ranges = {}
    for variable, unit in WINDOW_AXES.items():
        ends = table[variable]
        if (not isinstance(ends, list) or len(ends) != 2 or not all(isinstance(v, (int, float)) for v in ends)
                or not 0 < ends[0] < ends[1]):
            raise CharacteriseError(f"{path}: {variable} must be [first, last] with 0 < first < last, got {ends!r}")
        ranges[variable] = (ends[0] * unit, ends[1] * unit)
    return name, ranges


def cut(index, first, last, variable, where):
    """The points of an index from first to last, both of which must be points of it."""
    for end in (first, last):
        if not any(math.isclose(end, point, rel_tol=1e-6) for point in index):
            raise CharacteriseError(f"{where}: {variable} end {end:g} is not a point of the index "
                                    f"({', '.join(f'{point:g}' for point in index)})")
    return [point for point in index if first * (1 - 1e-6) <= point <= last * (1 + 1e-6)]


def windowed(setup, window):
    """The setup with every index cut to a window's ranges."""
    name, ranges = read_window(window)
    where = f"window {window}"
    indexes = {"input_net_transition": setup.slews, "total_output_net_capacitance": setup.loads}
    kept = {variable: cut(indexes[variable], *ranges[variable], variable, where) if indexes[variable] else []
            for variable in indexes}
    cut_setup = replace(setup, slews=kept["input_net_transition"], loads=kept["total_output_net_capacitance"],
                        window=name)
    if not setup.tables:
        return cut_setup
    tables = {table: [cut(index, *ranges[variable], variable, f"{where}, {table}")
                      for index, variable in zip(setup.tables[table], AXES)] for table in TABLES}
    return with_tables(cut_setup, tables)


def setup_from_header(path=None, index=None, constraints=True, window=None, cell=None):
    """constraints=False leaves the constraint index out, for the runs that choose it; window
    names a window (read_window) whose ranges cut every index, as for the CI sample; cell takes
    that cell's own constraint index where the file has one."""
    header = liberty.read_header(path or kit.stdcell_liberty())
    setup = Setup(
        thresholds={
            "input": header.input_threshold_pct_rise / 100,
            "output": header.output_threshold_pct_rise / 100,
            "slew_lower": header.slew_lower_threshold_pct_rise / 100,
            "slew_upper": header.slew_upper_threshold_pct_rise / 100,
        },
        slews=[s * header.time_unit for s in header.transition_index],
        loads=[c * header.capacitive_load_unit for c in sorted(header.load_index + ADDED_LOADS)],
    )
    if constraints:
        groups = index_groups(index)
        setup = with_tables(setup, groups.get(cell or "", groups[""]))
        if cell in groups:
            setup = replace(setup, owner=cell)
    return windowed(setup, window) if window else setup
