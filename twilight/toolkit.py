"""Liberty toolkit: subset, merge, scale and the round-trip proof.

Each operation takes parsed trees (twilight.liberty) and returns a new tree, so its inputs
are only read. The `twilight liberty` command runs each of them on files, and writes its
result with a first-line comment that names the command.
"""

import copy
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from twilight import kit, liberty
from twilight.liberty import Group, LibertyError, unquote

# Tables and attributes by the unit their numbers are in

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
# internal power, in voltage_unit squared times capacitive_load_unit
ENERGY_TABLES = ("rise_power", "fall_power", "power")

TIME_VARIABLES = ("input_net_transition", "input_transition_time",
                  "constrained_pin_transition", "related_pin_transition")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",)

TIME_ATTRIBUTES = ("default_max_transition", "max_transition")
CAPACITANCE_ATTRIBUTES = (
    "capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
    "fall_capacitance_range", "max_capacitance", "min_capacitance", "default_max_capacitance",
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
    "default_wire_load_capacitance",
)
# numbers in neither unit
OTHER_ATTRIBUTES = (
    "area", "value", "cell_leakage_power", "default_cell_leakage_power",
    "default_leakage_power_density", "default_fanout_load", "default_max_fanout", "nom_process",
    "nom_voltage", "nom_temperature", "process", "voltage", "temperature",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "resistance", "slope", "fanout_length", "wire_load_from_area", "default_wire_load_area",
    "default_wire_load_resistance", "revision", "variable_1", "variable_2", "variable_3",
)
# text that can read as a number, such as function : "1" of a tie cell
TEXT_ATTRIBUTES = (
    "function", "when", "sdf_cond", "next_state", "clocked_on", "clear", "preset", "data_in",
    "enable", "state_function", "related_pin", "comment", "date",
)
INDICES = ("index_1", "index_2", "index_3")


def _is_template(group):
    return group.type.endswith("_template")


def _cell_name(cell):
    return unquote(cell.names[0]) if cell.names else ""


def _fail(message, group):
    raise LibertyError(message, group.source, group.line)


# Subset

def subset(library, keep=None, drop=None, name=None):
    """The library with only the cells named in keep, or without those in drop.

    The header and every group outside the cells are kept as written, except templates
    that no kept cell names."""
    if (keep is None) == (drop is None):
        raise LibertyError("subset takes cells to keep or cells to drop, not both or neither")
    cells = library.findall("cell")
    present = {_cell_name(cell) for cell in cells}
    wanted = list(keep if keep is not None else drop)
    missing = [cell for cell in wanted if cell not in present]
    if missing:
        _fail(f"no cell {', '.join(missing)} in {library.label()}", library)

    def kept(cell):
        return (_cell_name(cell) in wanted) == (keep is not None)

    # templates named by the tables of the kept cells
    used = {unquote(g.names[0]) for cell in cells if kept(cell) for g in cell.walk()
            if g.names and any(a.name == "values" for a in g.attributes)}
    groups = []
    for group in library.groups:
        if group.type == "cell" and not kept(group):
            continue
        if _is_template(group) and not (group.names and unquote(group.names[0]) in used):
            continue
        groups.append(copy.deepcopy(group))
    if not any(group.type == "cell" for group in groups):
        _fail("the subset keeps no cell", library)
    return Group(library.type, [name] if name else list(library.names),
                 copy.deepcopy(library.attributes), groups, library.line, library.source)


# Merge

def merge(parts, name=None):
    """One library of the cells of several, under their common header.

    Every part must carry the same library attributes. Groups outside the cells (operating
    conditions, templates) are taken once and must be equal where two parts hold them. A cell
    may come from one part only. The merged library holds those groups first, then the cells
    in the order of the parts."""
    if not parts:
        raise LibertyError("merge needs at least one library")
    first = parts[0]
    for part in parts:
        if part.type != "library":
            _fail(f"{part.label()} is not a library group", part)
        if name is None and part.names != first.names:
            _fail(f"library {part.label()} is not {first.label()}; give the merged library a name", part)

    for part in parts[1:]:
        for ours, theirs in zip(first.attributes, part.attributes):
            if ours != theirs:
                raise LibertyError(f"header attribute {theirs.name} differs from {ours.name} at "
                                   f"{first.source}:{ours.line}", part.source, theirs.line)
        if len(part.attributes) != len(first.attributes):
            _fail(f"header has {len(part.attributes)} attributes, {first.source} has "
                  f"{len(first.attributes)}", part)

    shared, cells, origin = {}, [], {}
    for part in parts:
        for group in part.groups:
            if group.type == "cell":
                cell = _cell_name(group)
                if cell in origin:
                    _fail(f"cell {cell} is in {origin[cell]} too", group)
                origin[cell] = f"{group.source}:{group.line}"
                cells.append(copy.deepcopy(group))
                continue
            key = (group.type, tuple(group.names))
            if key in shared:
                held, where = shared[key]
                found = liberty.difference(held, group)
                if found:
                    _fail(f"{group.label()} differs from the one at {where}: {found}", group)
                continue
            shared[key] = (copy.deepcopy(group), f"{group.source}:{group.line}")

    groups = [group for group, _ in shared.values()] + cells
    return Group("library", [name] if name else list(first.names), copy.deepcopy(first.attributes),
                 groups, first.line, first.source)


# Scale

def _numbers(value):
    return liberty.floats(value) if value.startswith('"') else [float(value)]


def _is_number(value):
    try:
        _numbers(value)
    except (LibertyError, ValueError):
        return False
    return True


def _scaled(value, factor):
    text = ", ".join(f"{number * factor:.10g}" for number in _numbers(value))
    return f'"{text}"' if value.startswith('"') else text


def _scale_attribute(attribute, factor):
    attribute.values = [_scaled(value, factor) for value in attribute.values]


def _unit_text(old, new):
    return liberty.quote(new) if old.startswith('"') else new


def scale(library, time_unit=None, capacitance_unit=None, factor=None, tables=(), timing_types=None,
          name=None):
    """A copy of the library with its numbers in new units, or tables scaled by a flat factor.

    time_unit and capacitance_unit (such as "1ps" and "1ff") change the unit attributes and
    every number given in that unit, so every value keeps its meaning. An attribute or table
    whose unit the toolkit does not know stops the change. factor multiplies the values of the
    named table kinds, in every timing group or only those of the given timing types, and
    leaves the units as they are."""
    result = copy.deepcopy(library)
    if name:
        result.names = [name]
    if factor is not None:
        _scale_tables(result, factor, tables, timing_types)
    elif tables or timing_types:
        raise LibertyError("table kinds and timing types go with a factor")
    if time_unit is None and capacitance_unit is None:
        if factor is None:
            raise LibertyError("scale needs a time unit, a capacitance unit or a factor")
        return result

    time_factor = capacitance_factor = 1.0
    if time_unit is not None:
        old = result.simple("time_unit")
        new = liberty.unit_factor(time_unit, "s")
        time_factor = liberty.unit_factor(old, "s") / new
        result._attribute("time_unit", False).values = [_unit_text(old, time_unit)]
    if capacitance_unit is not None:
        old = liberty.capacitance_unit(result)
        capacitance_factor = old / liberty.unit_factor(capacitance_unit, "f")
        number, unit = _split_unit(capacitance_unit)
        result._attribute("capacitive_load_unit", True).values = [number, unit]
    _scale_units(result, time_factor, capacitance_factor)
    return result


def _split_unit(text):
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
    return digits, text[len(digits):].lower()


def templates(library):
    """Templates of a library by name."""
    return {unquote(g.names[0]): g for g in library.groups if _is_template(g) and g.names}


def _variable_factor(template, index, group, time_factor, capacitance_factor):
    variable = f"variable_{index[-1]}"
    found = [a for a in template.attributes if a.name == variable and not a.complex] if template else []
    if not found:
        _fail(f"{group.label()}: {index} has no {variable} in a template", group)
    kind = unquote(found[0].values[0])
    if kind in TIME_VARIABLES:
        return time_factor
    if kind in CAPACITANCE_VARIABLES:
        return capacitance_factor
    _fail(f"{group.label()}: cannot tell the unit of variable {kind}", group)


def _scale_units(library, time_factor, capacitance_factor):
    named = templates(library)
    for group in library.walk():
        table = any(a.name == "values" for a in group.attributes)
        template = None
        if _is_template(group):
            template = group
        elif table and group.names:
            template = named.get(unquote(group.names[0]))
        for attribute in group.attributes:
            if attribute.name in INDICES and (table or _is_template(group)):
                _scale_attribute(attribute, _variable_factor(
                    template, attribute.name, group, time_factor, capacitance_factor))
            elif attribute.name == "values" and table:
                if group.type in TIME_TABLES:
                    _scale_attribute(attribute, time_factor)
                elif group.type in ENERGY_TABLES:
                    _scale_attribute(attribute, capacitance_factor)
                else:
                    _fail(f"cannot tell the unit of {group.type} values", group)
            elif attribute.name in TIME_ATTRIBUTES:
                _scale_attribute(attribute, time_factor)
            elif attribute.name in CAPACITANCE_ATTRIBUTES:
                _scale_attribute(attribute, capacitance_factor)
            elif (attribute.name not in OTHER_ATTRIBUTES + TEXT_ATTRIBUTES
                  and attribute.name != "capacitive_load_unit"
                  and any(_is_number(v) for v in attribute.values)):
                raise LibertyError(f"{group.label()}: cannot tell the unit of {attribute.name}",
                                   group.source, attribute.line or group.line)


def _scale_tables(library, factor, tables, timing_types):
    if not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise LibertyError(f"the factor must be a positive number, not {factor!r}")
    if not tables:
        raise LibertyError("name the table kinds to scale")
    unknown = [kind for kind in tables if kind not in TIME_TABLES + ENERGY_TABLES]
    if unknown:
        raise LibertyError(f"not a table kind the toolkit scales: {', '.join(unknown)}")
    scaled = 0
    for timing in (g for g in library.walk() if g.type in ("timing", "internal_power")):
        if timing_types is not None:
            types = [unquote(a.values[0]) for a in timing.attributes if a.name == "timing_type"]
            if not set(types) & set(timing_types):
                continue
        for table in timing.groups:
            if table.type in tables:
                for attribute in table.attributes:
                    if attribute.name == "values":
                        _scale_attribute(attribute, factor)
                        scaled += 1
    if not scaled:
        kinds = ", ".join(tables) + (f" of timing type {', '.join(timing_types)}" if timing_types else "")
        _fail(f"no table {kinds} to scale", library)


# Tables

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _table_numbers(value, group, attribute):
    text = re.sub(r"\\[ \t]*\r?\n", "", unquote(value))
    items = [item.strip() for item in text.split(",")]
    bad = [item for item in items if not NUMBER.fullmatch(item)]
    if bad:
        raise LibertyError(f"{group.label()}: {attribute.name} holds {bad[0]!r}, not a number",
                           group.source, attribute.line or group.line)
    return [float(item) for item in items]


def table_axes(group, named):
    """Template variable and index values of each axis of a table, from the table or its template.

    The table must name a defined template (or scalar), and each index must rise."""
    name = unquote(group.names[0]) if group.names else ""
    template = named.get(name)
    if template is None and name != "scalar":
        _fail(f"{group.label()}: template {name or '(none)'} is not defined", group)
    dimensions = sum(1 for a in template.attributes if a.name.startswith("variable_")) if template else 0
    axes = []
    for number in range(1, dimensions + 1):
        index = f"index_{number}"
        held = [(g, a) for g in (group, template) for a in g.attributes if a.name == index]
        if not held:
            _fail(f"{group.label()}: no {index} in the table or its template", group)
        variable = [a for a in template.attributes if a.name == f"variable_{number}"]
        axes.append((unquote(variable[0].values[0]) if variable else None, _rising(*held[0])))
    return axes


def check_tables(library):
    """Every table names a defined template (or scalar), holds numbers only, and has as many
    rows and columns as its indices; every index rises. Returns the number of tables."""
    named = templates(library)
    for template in named.values():
        for attribute in template.attributes:
            if attribute.name in INDICES:
                _rising(template, attribute)

    count = 0
    for group in library.walk():
        values = [a for a in group.attributes if a.name == "values" and a.complex]
        if not values or _is_template(group):
            continue
        count += 1
        sizes = [len(index) for _, index in table_axes(group, named)]

        rows = [_table_numbers(value, group, values[0]) for value in values[0].values]
        shape = [len(row) for row in rows]
        if not sizes:
            wanted = [1]
        elif len(sizes) == 1:
            wanted = [sizes[0]]
        else:
            wanted = [sizes[-1]] * math.prod(sizes[:-1])
        if shape != wanted:
            raise LibertyError(f"{group.label()}: values hold rows of {', '.join(map(str, shape))} numbers, "
                               f"the indices ask for {', '.join(map(str, wanted))}",
                               group.source, values[0].line or group.line)
    return count


def _rising(group, attribute):
    if len(attribute.values) != 1:
        raise LibertyError(f"{group.label()}: {attribute.name} has {len(attribute.values)} values, not one list",
                           group.source, attribute.line or group.line)
    index = _table_numbers(attribute.values[0], group, attribute)
    if any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{group.label()}: {attribute.name} does not rise: {attribute.values[0]}",
                           group.source, attribute.line or group.line)
    return index


# Round-trip proof

@dataclass
class RoundTrip:
    path: Path
    groups: int
    cells: int
    parse_seconds: float
    write_seconds: float
    again_seconds: float
    compare_seconds: float
    difference: str | None


# A second reading of the text, by a plain tokenizer and a brace stack, so that the proof does
# not rest on the lark grammar alone: a value the grammar split or joined shows up here.
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n|[{}();:,]|[^\s{}();:,"/]+|/', re.S)


def statements(text):
    """Each group by its path, with its attributes and its sub-groups, each as tokens in order."""
    tokens = [t for t in TOKEN.findall(text) if not t.startswith(("/*", "//", "\\"))]
    groups = {(): ([], [])}
    path, run, seen = [()], [], [{}]
    for token in tokens:
        if token == ";":
            groups[path[-1]][0].append(tuple(run))
            run = []
        elif token == "{":
            label = tuple(run)
            count = seen[-1].get(label, 0)
            seen[-1][label] = count + 1
            key = path[-1] + ((label, count),)
            groups[path[-1]][1].append(label)
            groups[key] = ([], [])
            path.append(key)
            seen.append({})
            run = []
        elif token == "}":
            if run or len(path) == 1:
                raise LibertyError(f"unbalanced text near {' '.join(run[:6]) or token!r}")
            path.pop()
            seen.pop()
        else:
            run.append(token)
    if run or len(path) != 1:
        raise LibertyError("unbalanced text at its end")
    return groups


def round_trip(path):
    """Parse, write, parse the text again and compare the two trees.

    A second write of the new tree must give the same text, so the layout is a fixed point, and
    a plain tokenizer must read the same statements in the input and in the written text."""
    start = time.perf_counter()
    first = liberty.read(path)
    source = Path(path).read_text()
    check_tables(first)
    parsed = time.perf_counter()
    text = liberty.write(first)
    written = time.perf_counter()
    second = liberty.parse(text, f"{path} (written)")
    again = time.perf_counter()
    found = liberty.difference(first, second)
    if found is None and liberty.write(second) != text:
        found = "a second write gives other text"
    if found is None:
        before, after = statements(source), statements(text)
        for key in before.keys() | after.keys():
            if before.get(key) != after.get(key):
                found = f"the statements of {' / '.join(' '.join(label) for label, _ in key) or 'the top'} differ"
                break
    return RoundTrip(Path(path), sum(1 for _ in first.walk()), len(first.findall("cell")),
                     parsed - start, written - parsed, again - written, time.perf_counter() - again, found)


def shipped_files():
    """Every shipped sg13g2_stdcell Liberty file."""
    folder = kit.stdcell_liberty().parent
    return sorted(folder.glob("sg13g2_stdcell_*.lib"))


# Command line

def save(tree, path, comment):
    """Write a tree after checking its tables and that its text parses back to the same tree;
    the file is replaced only when both hold."""
    check_tables(tree)
    text = liberty.write(tree, comment=comment)
    found = liberty.difference(tree, liberty.parse(text, path))
    if found:
        raise LibertyError(f"the written text does not parse back to the same tree, at {found}", path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def write_file(tree, out, inputs, command):
    out = Path(out)
    resolved = out.resolve()
    for path in inputs:
        if Path(path).resolve() == resolved:
            raise LibertyError(f"{out} is an input; write the result elsewhere")
    if resolved.is_relative_to(kit.root().resolve()):
        raise LibertyError(f"{out} lies in the installed kit, which is only read")
    save(tree, out, f"Generated by `{command}`")
    print(f"wrote {out}")


def _command(action, args, *words):
    """The command line that wrote a file, for its first-line comment."""
    options = []
    for option in ("cells", "without", "time_unit", "capacitance_unit", "factor", "tables",
                   "timing_types", "name", "out"):
        value = getattr(args, option, None)
        if value is not None:
            values = value if isinstance(value, list) else [value]
            options.append(f"--{option.replace('_', '-')} " + " ".join(f"{v:g}" if isinstance(v, float) else str(v)
                                                                 for v in values))
    return " ".join(["twilight liberty", action, *map(str, words), *options])


def run_check(args):
    failed = 0
    for path in args.files:
        start = time.perf_counter()
        try:
            tree = liberty.read(path)
            tables = check_tables(tree)
        except LibertyError as error:
            print(error, file=sys.stderr)
            failed += 1
            continue
        groups = sum(1 for _ in tree.walk())
        print(f"{path}: {tree.label()}, {groups} groups, {len(tree.findall('cell'))} cells, {tables} tables, "
              f"{time.perf_counter() - start:.2f} s")
    return 1 if failed else 0


def run_roundtrip(args):
    files = list(args.files)
    if args.kit:
        shipped = shipped_files()
        if not shipped:
            print(f"no shipped sg13g2_stdcell Liberty in {kit.stdcell_liberty().parent}", file=sys.stderr)
            return 1
        files += shipped
    if not files:
        print("no file to round-trip", file=sys.stderr)
        return 1

    failed = 0
    for path in files:
        try:
            result = round_trip(path)
        except LibertyError as error:
            print(error, file=sys.stderr)
            failed += 1
            continue
        if result.difference:
            print(f"{path}: round trip differs at {result.difference}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: identical after round trip, {result.groups} groups, {result.cells} cells, "
              f"parse {result.parse_seconds:.2f} s, write {result.write_seconds:.2f} s, "
              f"parse again {result.again_seconds:.2f} s, compare {result.compare_seconds:.2f} s")
    print(f"round trip: {len(files) - failed} of {len(files)} files identical")
    return 1 if failed else 0


def _read(path):
    tree = liberty.read(path)
    check_tables(tree)
    return tree


def run_subset(args):
    tree = subset(_read(args.file), keep=args.cells, drop=args.without, name=args.name)
    write_file(tree, args.out, [args.file], _command("subset", args, args.file))
    return 0


def run_merge(args):
    tree = merge([_read(path) for path in args.files], name=args.name)
    write_file(tree, args.out, args.files, _command("merge", args, *args.files))
    return 0


def run_scale(args):
    tree = scale(_read(args.file), time_unit=args.time_unit, capacitance_unit=args.capacitance_unit,
                 factor=args.factor, tables=args.tables or (), timing_types=args.timing_types, name=args.name)
    write_file(tree, args.out, [args.file], _command("scale", args, args.file))
    return 0


def register(subparsers):
    parser = subparsers.add_parser("liberty", help="parse, round-trip, subset, merge and scale Liberty files")
    actions = parser.add_subparsers(dest="action", required=True)

    check = actions.add_parser("check", help="parse, count groups and cells")
    check.add_argument("files", nargs="+", type=Path)
    check.set_defaults(run=run_check)

    roundtrip = actions.add_parser("roundtrip", help="parse, write, parse again, compare the trees")
    roundtrip.add_argument("files", nargs="*", type=Path)
    roundtrip.add_argument("--kit", action="store_true", help="every shipped sg13g2_stdcell Liberty file too")
    roundtrip.set_defaults(run=run_roundtrip)

    cut = actions.add_parser("subset", help="keep or drop named cells, with the templates they use")
    cut.add_argument("file", type=Path)
    which = cut.add_mutually_exclusive_group(required=True)
    which.add_argument("--cells", nargs="+", help="cells to keep")
    which.add_argument("--without", nargs="+", help="cells to drop")
    cut.add_argument("--name", help="name of the written library (default: the input's)")
    cut.add_argument("--out", required=True, type=Path)
    cut.set_defaults(run=run_subset)

    join = actions.add_parser("merge", help="per-cell files under their common header")
    join.add_argument("files", nargs="+", type=Path)
    join.add_argument("--name", help="name of the merged library (default: the parts' common name)")
    join.add_argument("--out", required=True, type=Path)
    join.set_defaults(run=run_merge)

    factor = actions.add_parser("scale", help="new time or capacitance units, or a flat factor on table kinds")
    factor.add_argument("file", type=Path)
    factor.add_argument("--time-unit", help='such as 1ps; every time value follows')
    factor.add_argument("--capacitance-unit", help="such as 1ff; every capacitance and internal energy follows")
    factor.add_argument("--factor", type=float, help="flat factor on the values of --tables")
    factor.add_argument("--tables", nargs="+", help=f"table kinds, of {', '.join(TIME_TABLES + ENERGY_TABLES)}")
    factor.add_argument("--timing-types", nargs="+", help="only timing groups of these timing types")
    factor.add_argument("--name", help="name of the written library (default: the input's)")
    factor.add_argument("--out", required=True, type=Path)
    factor.set_defaults(run=run_scale)
