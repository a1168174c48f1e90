"""Writes one Liberty library per corner from the characterisation results in build/char."""

import json
from pathlib import Path

from . import LABEL, cells, kit, liberty
from .characterise import BUILD, corner as parse_corner

LIBRARY_BASE = "twilight_sg13g2_typ_1p20V_25C"

# header attributes taken over from the shipped typical library, as written there
HEADER_SIMPLE = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    "default_max_transition", "default_fanout_load", "default_max_fanout", "in_place_swap_mode",
]
HEADER_COMPLEX = ["capacitive_load_unit"]


class LibraryError(Exception):
    pass


def library_name(corner, fastest=False):
    name = f"{LIBRARY_BASE}_fresh" if corner == "tt" else f"{LIBRARY_BASE}_{corner}"
    return f"{name}_fastest" if fastest else name


def lef_areas(path=None):
    """Cell area in square microns from each MACRO's SIZE in the kit LEF."""
    path = Path(path or kit.stdcell_lef())
    areas, macro = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            if len(words) != 5 or words[2] != "BY":
                raise LibraryError(f"{path}:{number}: cannot read {line.strip()!r}")
            areas[macro] = float(words[1]) * float(words[3])
            macro = None
    return areas


def number(value):
    return f"{value:.6g}"


def table_rows(values, scale):
    return [liberty.quote(", ".join(number(v / scale) for v in row)) for row in values]


def template_name(record):
    return f"delay_{len(record['index_1'])}x{len(record['index_2'])}"


def indices(record, header):
    index_1 = liberty.quote(", ".join(number(s / header.time_unit) for s in record["index_1"]))
    index_2 = liberty.quote(", ".join(number(c / header.capacitive_load_unit) for c in record["index_2"]))
    return index_1, index_2


def add_header(library, header, records):
    for name in HEADER_SIMPLE:
        library.add_simple(name, header.group.simple(name))
    for name in HEADER_COMPLEX:
        library.add_complex(name, header.group.complex(name))
    conditions = header.operating_conditions
    copy = library.add_group("operating_conditions", conditions.names)
    for attribute in conditions.attributes:
        copy.add_simple(attribute.name, attribute.values[0])
    library.add_simple("default_operating_conditions", conditions.names[0])
    written = set()
    for record in records:
        name = template_name(record)
        if name in written:
            continue
        written.add(name)
        template = library.add_group("lu_table_template", [name])
        template.add_simple("variable_1", "input_net_transition")
        template.add_simple("variable_2", "total_output_net_capacitance")
        index_1, index_2 = indices(record, header)
        template.add_complex("index_1", [index_1])
        template.add_complex("index_2", [index_2])


def add_cell(library, record, header, area, years, arcs_key="arcs"):
    if arcs_key not in record:
        raise LibraryError(f"{record['cell']} {record['corner']}: no {arcs_key} in the characterisation result")
    cell = cells.get(record["cell"])
    group = library.add_group("cell", [cell.name])
    if years:
        group.add_simple("comment", liberty.quote(f"{LABEL}, {years:g} years of mission-mode stress"))
    group.add_simple("area", number(area))

    state = group.add_group("ff" if cell.kind == "ff" else "latch", ["IQ", "IQN"])
    for key, value in (cell.ff or cell.latch).items():
        state.add_simple(key, liberty.quote(value))

    time_unit, cap_unit = header.time_unit, header.capacitive_load_unit
    pins = record["pins"]
    for name in cell.inputs:
        pin = group.add_group("pin", [name])
        pin.add_simple("direction", "input")
        if name == cell.clock:
            pin.add_simple("clock", "true")
        if name not in pins:
            raise LibraryError(f"{record['cell']} {record['corner']}: no capacitance for pin {name}")
        rise, fall = pins[name]["rise_capacitance"], pins[name]["fall_capacitance"]
        pin.add_simple("capacitance", number(max(rise, fall) / cap_unit))
        pin.add_simple("rise_capacitance", number(rise / cap_unit))
        pin.add_simple("fall_capacitance", number(fall / cap_unit))

    index_1, index_2 = indices(record, header)
    for output in cell.outputs:
        pin = group.add_group("pin", [output])
        pin.add_simple("direction", "output")
        pin.add_simple("function", liberty.quote(cell.function[output]))
        for arc in (a for a in record[arcs_key] if a["pin"] == output):
            timing = pin.add_group("timing")
            timing.add_simple("related_pin", liberty.quote(arc["related_pin"]))
            timing.add_simple("timing_sense", arc["timing_sense"])
            timing.add_simple("timing_type", arc["timing_type"])
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table = timing.add_group(kind, [template_name(record)])
                table.add_complex("index_1", [index_1])
                table.add_complex("index_2", [index_2])
                table.add_complex("values", table_rows(arc["tables"][kind], time_unit))


def read_record(corner, cell):
    path = BUILD / "char" / corner / f"{cell}.json"
    if not path.is_file():
        raise LibraryError(f"characterisation result missing: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibraryError(f"{path}:{error.lineno}: {error.msg}") from None
    if record.get("cell") != cell or record.get("corner") != corner:
        raise LibraryError(f"{path}: holds {record.get('cell')} at {record.get('corner')}")
    return record


def build(corner, cell_names, out=None, fastest=False):
    """The library of one corner. Returns (path or None, cells left out with their reason).

    fastest=True writes the twin library whose delay and slew entries hold the fastest side
    state, for minimum delays (OpenSTA read_liberty -min) in hold checks; the default holds
    the slowest side state, which sign-off judges."""
    years = parse_corner(corner).years
    header = liberty.read_header()
    areas = lef_areas()
    records = [read_record(corner, name) for name in cell_names]

    failed = [r for r in records if r["errors"]]
    if failed:
        raise LibraryError("characterisation failed, no library written: "
                           + "; ".join(f"{r['cell']} {r['corner']}: {r['errors'][0]}" for r in failed))
    working = [r for r in records if r["works"]]
    left_out = {r["cell"]: r["reason"] for r in records if not r["works"]}
    if not working:
        return None, left_out

    name = library_name(corner, fastest)
    library = liberty.Group("library", [name])
    text = (f"{LABEL}: SG13G2 sequential cells after {years:g} years" if years
            else "SG13G2 sequential cells, fresh")
    if fastest:
        text += "; fastest side state per entry, for minimum delays only"
    library.add_simple("comment", liberty.quote(text))
    add_header(library, header, working)
    for record in working:
        if record["cell"] not in areas:
            raise LibraryError(f"{record['cell']}: no MACRO SIZE in {kit.stdcell_lef()}")
        add_cell(library, record, header, areas[record["cell"]], years,
                 arcs_key="arcs_fastest" if fastest else "arcs")

    folder = BUILD / "lib" / corner / ("fastest" if fastest else "")
    path = Path(out or folder / f"{name}.lib")
    path.parent.mkdir(parents=True, exist_ok=True)
    generator = (f"Generated by `twilight library --corner {corner} --cells {' '.join(cell_names)}"
                 f"{' --fastest' if fastest else ''}` from ngspice runs in build/char/{corner}")
    path.write_text(liberty.write(library, comment=generator))
    return path, left_out


def command(args):
    path, left_out = build(args.corner, args.cells, args.out, fastest=args.fastest)
    for cell, reason in left_out.items():
        print(f"{cell} left out of {args.corner}: does not work ({reason})")
    if path is None:
        print(f"{args.corner}: no cell works, no library written")
    else:
        print(f"wrote {path}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("library", help="write the Liberty library of one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--fastest", action="store_true",
                        help="the fastest side state per entry, into build/lib/CORNER/fastest (minimum delays)")
    parser.set_defaults(run=command)
