"""Corners, the operating conditions of the kit's header and the constraint index."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, liberty

ROOT = Path(__file__).resolve().parent.parent.parent
DECKS = ROOT / "decks"
BUILD = ROOT / "build"
VDD = 1.2
CORNER = re.compile(r"^(tt|aged_(\d+(\.\d+)?)y)$")
INDEX_FILE = ROOT / "cells" / "constraint_index.toml"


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


def setup_from_header(path=None, index=None, constraints=True):
    """constraints=False leaves the constraint index out, for the runs that choose it."""
    header = liberty.read_header(path or kit.stdcell_liberty())
    d_slews, clock_slews = constraint_index(index) if constraints else ([], [])
    return Setup(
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


