"""The cell list, cells/cells.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "cells" / "cells.toml"

REQUIRED = ("kind", "pins", "clock", "data", "outputs", "levels", "probability", "rule", "function")
GROUPS = ("ff", "latch")        # the kinds, each with its Liberty group of the same name
RULES = ("paper", "latch")
SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str            # ff or latch
    pins: list
    clock: str
    data: list
    outputs: list
    levels: dict
    probability: dict
    rule: str
    function: dict
    ff: dict | None = None
    latch: dict | None = None
    source: str = str(CELLS_FILE)

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin not in self.outputs]


def load(path=None):
    path = Path(path or CELLS_FILE)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CellError(f"cell list missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    cells = {}
    for name, entry in table.items():
        _check_entry(f"{path}: cell {name}", entry)
        cells[name] = Cell(name=name, source=str(path), **entry)
    return cells


def get(name, path=None):
    path = Path(path or CELLS_FILE)
    cells = load(path)
    if name not in cells:
        raise CellError(f"{path}: unknown cell {name}")
    return cells[name]


# entry checks

def _names(where, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise CellError(f"{where}: {key} must be a list of pin names, got {value!r}")
    doubled = sorted({item for item in value if value.count(item) > 1})
    if doubled:
        raise CellError(f"{where}: {key} lists {', '.join(doubled)} twice")


def _table(where, key, value):
    if not isinstance(value, dict):
        raise CellError(f"{where}: {key} must be a table, got {value!r}")


def _check_entry(where, entry):
    if not isinstance(entry, dict):
        raise CellError(f"{where}: expected a table of keys, got {entry!r}")
    missing = [key for key in REQUIRED if key not in entry]
    if missing:
        raise CellError(f"{where}: no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(REQUIRED) - set(GROUPS))
    if unknown:
        raise CellError(f"{where}: unknown key {', '.join(unknown)}")

    # kind, its group and the setup rule
    kind = entry["kind"]
    if kind not in GROUPS:
        raise CellError(f"{where}: kind must be ff or latch, got {kind!r}")
    other = GROUPS[1 - GROUPS.index(kind)]
    if kind not in entry:
        raise CellError(f"{where}: kind {kind} needs the {kind} group")
    if other in entry:
        raise CellError(f"{where}: kind {kind} must not have the {other} group")
    _table(where, kind, entry[kind])
    if entry["rule"] not in RULES:
        raise CellError(f"{where}: rule must be paper or latch, got {entry['rule']!r}")

    # every role names a pin of the entry
    for key in ("pins", "data", "outputs"):
        _names(where, key, entry[key])
    pins = entry["pins"]
    supplies = [pin for pin in pins if pin in SUPPLIES]
    if supplies:
        raise CellError(f"{where}: pins lists the supply {', '.join(supplies)}")
    if not isinstance(entry["clock"], str):
        raise CellError(f"{where}: clock must be a pin name, got {entry['clock']!r}")
    for key in ("levels", "probability", "function"):
        _table(where, key, entry[key])
    roles = [("clock", [entry["clock"]]), ("data", entry["data"]), ("outputs", entry["outputs"]),
             ("levels", list(entry["levels"])), ("probability", list(entry["probability"]))]
    for key, named in roles:
        for pin in named:
            if pin not in pins:
                raise CellError(f"{where}: {key} names {pin}, which is not one of its pins {', '.join(pins)}")
    driven = [entry["clock"], *entry["data"], *entry["levels"]]
    for pin in entry["outputs"]:
        if pin in driven:
            raise CellError(f"{where}: output {pin} is also the clock, a data pin or a level")

    # one function per output
    function = entry["function"]
    for pin in entry["outputs"]:
        if pin not in function:
            raise CellError(f"{where}: function has no entry for output {pin}")
    for pin, value in function.items():
        if pin not in entry["outputs"]:
            raise CellError(f"{where}: function has an entry for {pin}, which is not an output")
        if not isinstance(value, str) or not value:
            raise CellError(f"{where}: function of {pin} must be a string, got {value!r}")


def check_pins(cell, subckt):
    """The signal pins of the cell list entry and of its subcircuit are the same."""
    where = f"{cell.source}: cell {cell.name}"
    if subckt.name != cell.name:
        raise CellError(f"{where}: checked against subcircuit {subckt.name} of {subckt.source}")
    signals = [pin for pin in subckt.pins if pin not in SUPPLIES]
    extra = [pin for pin in cell.pins if pin not in signals]
    if extra:
        raise CellError(f"{where}: pin {', '.join(extra)} is not a signal pin of subcircuit {subckt.name} "
                        f"in {subckt.source}")
    missing = [pin for pin in signals if pin not in cell.pins]
    if missing:
        raise CellError(f"{where}: subcircuit {subckt.name} in {subckt.source} has pin {', '.join(missing)}, "
                        "which the cell list does not")
