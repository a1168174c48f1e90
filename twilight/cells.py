"""The cell list, cells/cells.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "cells" / "cells.toml"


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

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin not in self.outputs]


def load(path=CELLS_FILE):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CellError(f"cell list missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    cells = {}
    for name, entry in table.items():
        try:
            cells[name] = Cell(name=name, **entry)
        except TypeError as error:
            raise CellError(f"{path}: cell {name}: {error}") from None
        if cells[name].kind not in ("ff", "latch"):
            raise CellError(f"{path}: cell {name}: kind must be ff or latch")
    return cells


def get(name, path=CELLS_FILE):
    cells = load(path)
    if name not in cells:
        raise CellError(f"{path}: no cell {name}")
    return cells[name]
