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


@dataclass
class Setup:
    """What every deck of one run needs: thresholds and the kit's delay index."""
    thresholds: dict
    slews: list            # seconds, 20 to 80 percent
    loads: list            # farads
    d_slews: list = field(default_factory=list)       # constraint index_1, constrained pin transition
    clock_slews: list = field(default_factory=list)   # constraint index_2, related pin transition
    window: str = ""       # name of the window the indexes were cut to, empty for the release

    def ramp(self, slew):
        return slew / (self.thresholds["slew_upper"] - self.thresholds["slew_lower"])


def constraint_index(path=None):
    """The constraint index of the flip-flops (seconds), from the file `twilight constraint-index` writes."""
    path = Path(path or INDEX_FILE)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"constraint index missing: {path} (run `twilight constraint-index`)") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for key in ("constrained_pin_transition", "related_pin_transition"):
        values = table.get("paper", {}).get(key)
        if (not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) for v in values)
                or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0):
            raise CharacteriseError(f"{path}: [paper] {key} must be two or more rising slews in ps, got {values!r}")
        found.append([v * 1e-12 for v in values])
    return found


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
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"window missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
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
    indexes = {"input_net_transition": setup.slews, "total_output_net_capacitance": setup.loads,
               "constrained_pin_transition": setup.d_slews, "related_pin_transition": setup.clock_slews}
    kept = {variable: cut(indexes[variable], *ranges[variable], variable, where) if indexes[variable] else []
            for variable in WINDOW_AXES}
    return replace(setup, slews=kept["input_net_transition"], loads=kept["total_output_net_capacitance"],
                   d_slews=kept["constrained_pin_transition"], clock_slews=kept["related_pin_transition"],
                   window=name)


def setup_from_header(path=None, index=None, constraints=True, window=None):
    """constraints=False leaves the constraint index out, for the runs that choose it; window
    names a window (read_window) whose ranges cut every index, as for the CI sample."""
    header = liberty.read_header(path or kit.stdcell_liberty())
    d_slews, clock_slews = constraint_index(index) if constraints else ([], [])
    setup = Setup(
        thresholds={
            "input": header.input_threshold_pct_rise / 100,
            "output": header.output_threshold_pct_rise / 100,
            "slew_lower": header.slew_lower_threshold_pct_rise / 100,
            "slew_upper": header.slew_upper_threshold_pct_rise / 100,
        },
        slews=[s * header.time_unit for s in header.transition_index],
        loads=[c * header.capacitive_load_unit for c in sorted(header.load_index + ADDED_LOADS)],
        d_slews=d_slews,
        clock_slews=clock_slews,
    )
    return windowed(setup, window) if window else setup


