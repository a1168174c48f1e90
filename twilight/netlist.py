"""Reads one subcircuit of a SPICE netlist: its pins and its MOS devices."""

from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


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
        return float(self.params[key].rstrip("umnp")) * {
            "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12,
        }.get(self.params[key][-1], 1.0)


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


def _logical_lines(path):
    """Lines with '+' continuations joined, each with its first line number."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.rstrip("\n")
            stripped = text.strip()
            if stripped.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}:{number}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
                continue
            lines.append((number, text))
    return lines


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")

    inside = None
    for number, text in _logical_lines(path):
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
        inside.devices.append(_device(path, number, words))

    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends (file truncated?)")
    raise NetlistError(f"{path}: no subcircuit {name}")


def _device(path, number, words):
    if not words[0].upper().startswith(("X", "M")):
        raise NetlistError(f"{path}:{number}: {words[0]} is not a MOS instance")
    nodes = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}:{number}: cannot read parameter {word!r}")
            params[key.lower()] = value
    if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
        raise NetlistError(f"{path}:{number}: expected 'NAME d g s b sg13_lv_nmos|pmos ...', got {' '.join(words[:6])!r}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}:{number}: {words[0]} has no {key}=")
    drain, gate, source, bulk, model = nodes
    return Device(words[0], MOS_MODELS[model], drain, gate, source, bulk, model, params)
