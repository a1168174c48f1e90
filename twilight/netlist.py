"""Reads one subcircuit of a SPICE netlist: its pins and its MOS devices."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
POSITIVE = ("w", "l")

# scale suffixes, meg and mil before m
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str          # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)   # as written, in file order

    def size(self, key):
        return spice_number(self.params[key])


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list
    source: str        # file it came from

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def spice_number(text):
    """Value of a SPICE number such as 0.42u, 1.5Meg or 1.4e-13, with the scale suffix read
    as SPICE reads it (case-insensitive) and any letters after the suffix ignored (0.42um).

    Letters that do not begin with a scale suffix raise ValueError, because a device
    parameter has no unit of its own to carry.
    """
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, letters = float(match.group(1)), match.group(2).lower()
    if letters:
        for suffix, scale in SCALES:
            if letters.startswith(suffix):
                value *= scale
                break
        else:
            raise ValueError(f"no scale suffix in {text!r}")
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def _logical_lines(path):
    """Lines with '+' continuations joined, each with its first line number and its
    physical lines as (number, text) pieces."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.rstrip("\n")
            stripped = text.strip()
            if stripped.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation with no line before it")
                first, joined, pieces = lines[-1]
                lines[-1] = (first, joined + " " + stripped[1:], pieces + [(number, stripped[1:])])
                continue
            lines.append((number, text, [(number, text)]))
    return lines


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")

    inside = None
    for number, text, pieces in _logical_lines(path):
        words = text.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {inside.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            if words[1] == name:
                inside = Subckt(name, [w for w in words[2:] if "=" not in w], [], str(path))
            continue
        if inside is None:
            continue
        if keyword == ".ends":
            if not inside.devices:
                raise NetlistError(f"{path}:{number}: subcircuit {name} has no MOS device")
            return inside
        if keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: unexpected {words[0]} inside {name}")
        inside.devices.append(_device(path, number, words, pieces))

    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends (file truncated?)")
    raise NetlistError(f"{path}: no subcircuit {name}")


def _device(path, number, words, pieces):
    name = words[0]
    if not name.upper().startswith(("X", "M")) or "=" in name:
        raise NetlistError(f"{path}:{number}: {name} is not a MOS instance")
    nodes = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        line = next((line for line, piece in pieces if word in piece.split()), number)
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{path}:{line}: cannot read parameter {word!r} of {name}")
        key = key.lower()
        if key in params:
            raise NetlistError(f"{path}:{line}: {name} has {key}= twice")
        try:
            size = spice_number(value)
        except ValueError:
            raise NetlistError(f"{path}:{line}: {name} has {key}={value}, which is not a number") from None
        if key in POSITIVE and not size > 0:
            raise NetlistError(f"{path}:{line}: {name} has {key}={value}, which is not positive")
        params[key] = value
    if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
        raise NetlistError(f"{path}:{number}: expected 'NAME d g s b sg13_lv_nmos|pmos ...', got {' '.join(words[:6])!r}")
    for key in POSITIVE:
        if key not in params:
            raise NetlistError(f"{path}:{number}: {name} has no {key}=")
    drain, gate, source, bulk, model = nodes
    return Device(name, MOS_MODELS[model], drain, gate, source, bulk, model, params)
