"""Liberty reader and writer.

The lark LALR grammar in liberty.lark turns a Liberty file into a tree of
groups, each with its names, its attributes in file order and its sub-groups
in file order. Every name and value is kept exactly as written, quotes and any
backslash-newline inside a string included, so writing a tree and parsing the
text again gives an equal tree. A backslash-newline between values is layout
and is dropped. The writer prints one canonical layout with a group's
attributes before its sub-groups.
"""

import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, Transformer, UnexpectedCharacters, UnexpectedEOF, UnexpectedInput

from twilight import kit

GRAMMAR = Path(__file__).with_name("liberty.lark")


class LibertyError(Exception):
    def __init__(self, message, filename=None, line=None):
        self.message = message
        self.filename = filename
        self.line = line
        where = str(filename) if filename is not None else ""
        if line is not None:
            where = f"{where}:{line}" if where else f"line {line}"
        super().__init__(f"{where}: {message}" if where else message)


@dataclass(slots=True)
class Attribute:
    name: str
    values: list
    complex: bool
    line: int | None = field(default=None, compare=False, repr=False)


@dataclass(slots=True, repr=False)
class Group:
    type: str
    names: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int | None = field(default=None, compare=False)
    source: str | None = field(default=None, compare=False)

    def __repr__(self):
        return f"<Group {self.label()}>"

    def label(self):
        return f"{self.type} ({', '.join(self.names)})"

    def _fail(self, message):
        raise LibertyError(f"{self.label()}: {message}", self.source, self.line)

    def _attribute(self, name, complex):
        kind = "complex" if complex else "simple"
        found = [a for a in self.attributes if a.name == name and a.complex == complex]
        if not found:
            self._fail(f"no {kind} attribute {name}")
        if len(found) > 1:
            self._fail(f"{kind} attribute {name} is given {len(found)} times")
        return found[0]

    def simple(self, name):
        """Value of a simple attribute as written."""
        return self._attribute(name, False).values[0]

    def complex(self, name):
        """Values of a complex attribute as written."""
        return list(self._attribute(name, True).values)

    def findall(self, type, name=None):
        return [
            group for group in self.groups
            if group.type == type and (name is None or [unquote(n) for n in group.names] == [name])
        ]

    def find(self, type, name=None):
        """The one sub-group of this type (and name); none or several is an error."""
        found = self.findall(type, name)
        wanted = type if name is None else f"{type} ({name})"
        if not found:
            self._fail(f"no group {wanted}")
        if len(found) > 1:
            self._fail(f"{len(found)} groups {wanted}")
        return found[0]

    def add_simple(self, name, value):
        self.attributes.append(Attribute(_word(name), [_value(value)], False))

    def add_complex(self, name, values):
        self.attributes.append(Attribute(_word(name), [_value(v) for v in values], True))

    def add_group(self, type, names=()):
        group = Group(_word(type), [_value(n) for n in names], source=self.source)
        self.groups.append(group)
        return group

    def walk(self):
        yield self
        for group in self.groups:
            yield from group.walk()


# Values

def quote(text):
    text = str(text)
    if '"' in text or "\n" in text:
        raise LibertyError(f"cannot quote {text!r}")
    return f'"{text}"'


def unquote(value):
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


def floats(value):
    """Numbers of a quoted list such as index_1 ("0.1, 0.2")."""
    text = re.sub(r"\\[ \t]*\r?\n", "", unquote(value))
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {value}") from None


def _value(value):
    if isinstance(value, bool):
        raise LibertyError(f"write true or false as text, not {value!r}")
    if isinstance(value, numbers.Integral):
        value = str(int(value))
    elif isinstance(value, numbers.Real):
        value = repr(float(value))
    if not isinstance(value, str) or not _compiled()["value"].fullmatch(value):
        raise LibertyError(f"not a Liberty value: {value!r}")
    return value


def _word(name):
    if not isinstance(name, str) or not _compiled()["word"].fullmatch(name):
        raise LibertyError(f"not a Liberty name: {name!r}")
    return name


# Parsing

class _Build(Transformer):
    def start(self, children):
        return children[0]

    def values(self, children):
        return [str(child) for child in children]

    def group(self, children):
        word, names, *items = children
        group = Group(str(word), names or [], line=word.line)
        for item in items:
            if isinstance(item, Group):
                group.groups.append(item)
            else:
                group.attributes.append(item)
        return group

    def simple(self, children):
        word, value = children
        return Attribute(str(word), [str(value)], False, word.line)

    def complex(self, children):
        word, values = children
        return Attribute(str(word), values or [], True, word.line)


_grammar = {}


def _compiled():
    if not _grammar:
        lark = Lark(GRAMMAR.read_text(), parser="lalr", lexer="basic", transformer=_Build())
        patterns = {t.name: t.pattern.to_regexp() for t in lark.terminals}
        shown = {t.name: repr(t.pattern.value) for t in lark.terminals if t.pattern.type == "str"}
        shown.update({"WORD": "a name or value", "STRING": "a string", "$END": "end of file"})
        _grammar.update(
            lark=lark,
            word=re.compile(patterns["WORD"]),
            value=re.compile(f"{patterns['STRING']}|{patterns['WORD']}"),
            shown=shown,
        )
    return _grammar


def parse(text, filename="<text>"):
    try:
        tree = _compiled()["lark"].parse(text)
    except UnexpectedInput as error:
        raise _error(error, text, filename) from None
    for group in tree.walk():
        group.source = str(filename)
    return tree


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"cannot read: {error.strerror}", path) from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError("bytes that are not UTF-8 text", path, line) from None
    return parse(text, path)


def read_folder(folder):
    """The one library of a folder, such as build/lib/tt."""
    found = sorted(Path(folder).glob("*.lib"))
    if len(found) != 1:
        raise LibertyError(f"{folder}: expected one library, found {len(found)}")
    return read(found[0])


def _error(error, text, filename):
    if isinstance(error, UnexpectedCharacters):
        if text[error.pos_in_stream] == '"':
            return LibertyError("unterminated string", filename, error.line)
        if text.startswith("/*", error.pos_in_stream):
            return LibertyError("unterminated comment", filename, error.line)
        return LibertyError(f"unexpected character {error.char!r}", filename, error.line)

    token = getattr(error, "token", None)
    if isinstance(error, UnexpectedEOF) or token is None or token.type == "$END":
        end = text.count("\n") + (0 if text.endswith("\n") else 1)
        return LibertyError("unexpected end of file" + _brace_hint(text), filename, max(end, 1))

    expected = " or ".join(sorted(_compiled()["shown"].get(name, name) for name in error.expected))
    message = f"unexpected {token.value!r}, expected {expected}"
    if error.expected == {"$END"}:
        message += _brace_hint(text)
    return LibertyError(message, filename, error.line)


_BRACES = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)


def _brace_hint(text):
    """Name the group whose braces are out of step with the indentation."""
    def line_of(position):
        return text.count("\n", 0, position) + 1

    def indent(position):
        start = text.rfind("\n", 0, position) + 1
        return len(text[start:position]) - len(text[start:position].lstrip())

    def opener(position):
        start = text.rfind("\n", 0, position) + 1
        return f"'{text[start:position].strip()}' at line {line_of(position)}"

    stack = []
    for match in _BRACES.finditer(text):
        if match.group() == "{":
            stack.append(match.start())
        elif match.group() == "}":
            if not stack:
                return f" (the '}}' at line {line_of(match.start())} closes no group)"
            start = stack.pop()
            if indent(start) != indent(match.start()):
                return (f" (group {opener(start)} is closed by the '}}' at line "
                        f"{line_of(match.start())}, which is indented differently)")
    if stack:
        return f" (group {opener(stack[-1])} is not closed)"
    return ""


# Writing

def write(group, comment=None):
    """Canonical text of a tree, with an optional first-line comment."""
    lines = []
    if comment is not None:
        if "*/" in comment or "\n" in comment:
            raise LibertyError(f"comment cannot be written: {comment!r}")
        lines.append(f"/* {comment} */")

    def emit(group, pad):
        lines.append(f"{pad}{group.type} ({', '.join(group.names)}) {{")
        for a in group.attributes:
            if a.complex:
                lines.append(f"{pad}  {a.name} ({', '.join(a.values)}) ;")
            else:
                lines.append(f"{pad}  {a.name} : {a.values[0]} ;")
        for sub in group.groups:
            emit(sub, pad + "  ")
        lines.append(f"{pad}}}")

    emit(group, "")
    return "\n".join(lines) + "\n"


def difference(first, second, path=None):
    """Path to the first place where two trees differ, or None if they are equal."""
    def short(values):
        text = ", ".join(values)
        return text if len(text) <= 60 else text[:57] + "..."

    path = path or first.label()
    if first.type != second.type or first.names != second.names:
        return f"{path}: group {second.label()} in its place"

    for a, b in zip(first.attributes, second.attributes):
        if a != b:
            return f"{path} / {a.name}: {short(a.values)} against {b.name}: {short(b.values)}"
    if len(first.attributes) != len(second.attributes):
        return f"{path}: {len(first.attributes)} attributes against {len(second.attributes)}"

    labels = [group.label() for group in first.groups]
    for index, (a, b) in enumerate(zip(first.groups, second.groups)):
        step = labels[index]
        if labels.count(step) > 1:
            step += f"[{labels[:index].count(step)}]"
        found = difference(a, b, f"{path} / {step}")
        if found:
            return found
    if len(first.groups) != len(second.groups):
        return f"{path}: {len(first.groups)} groups against {len(second.groups)}"
    return None


# Header of the shipped typical library

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

# unit attribute and the SI unit it is written in
UNITS = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "leakage_power_unit": "w",
    "pulling_resistance_unit": "ohm",
}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


@dataclass
class Header:
    path: Path
    group: Group
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    # units as factors to s, V, A, W, ohm and F
    time_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    pulling_resistance_unit: float
    capacitive_load_unit: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    delay_model: str
    operating_conditions: Group
    delay_template: Group
    # delay template indices in library units
    transition_index: list
    load_index: list


def unit_factor(text, base):
    """Factor to the SI unit of a Liberty unit such as "1ns" or 1pf."""
    match = re.fullmatch(rf"([0-9]*\.?[0-9]+)\s*([a-z]?){base}", unquote(text).strip().lower())
    if not match or match.group(2) not in PREFIXES:
        raise LibertyError(f"unit {text} is not a known {base} unit")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_unit(library):
    """Factor to F of a library's capacitive_load_unit (1, pf)."""
    load = library.complex("capacitive_load_unit")
    if len(load) != 2:
        library._fail(f"capacitive_load_unit has {len(load)} values, not 2")
    return _checked(library, unit_factor, unquote(load[0]) + unquote(load[1]), "f")


def _checked(group, convert, *args):
    try:
        return convert(*args)
    except LibertyError as error:
        group._fail(error.message)


def _number(group, name):
    value = group.simple(name)
    try:
        return float(unquote(value))
    except ValueError:
        group._fail(f"{name} is not a number: {value}")


def _index(template, name):
    values = template.complex(name)
    if len(values) != 1:
        template._fail(f"{name} has {len(values)} values, not one quoted list")
    index = _checked(template, floats, values[0])
    if any(b <= a for a, b in zip(index, index[1:])):
        template._fail(f"{name} does not rise: {values[0]}")
    return index


def header_of(library, path, template=DELAY_TEMPLATE):
    """Typed header of a parsed library."""
    fields = {name: _number(library, name) for name in THRESHOLDS}
    fields["slew_derate_from_library"] = _number(library, "slew_derate_from_library")

    for name, base in UNITS.items():
        fields[name] = _checked(library, unit_factor, library.simple(name), base)
    fields["capacitive_load_unit"] = capacitance_unit(library)

    for name in ("nom_process", "nom_voltage", "nom_temperature"):
        fields[name] = _number(library, name)
    fields["delay_model"] = unquote(library.simple("delay_model"))
    fields["operating_conditions"] = library.find("operating_conditions")

    delay = library.find("lu_table_template", template)
    for variable, wanted in (("variable_1", "input_net_transition"),
                             ("variable_2", "total_output_net_capacitance")):
        if unquote(delay.simple(variable)) != wanted:
            delay._fail(f"{variable} is {delay.simple(variable)}, not {wanted}")
    fields["delay_template"] = delay
    fields["transition_index"] = _index(delay, "index_1")
    fields["load_index"] = _index(delay, "index_2")

    # a copy of the library without cells, sharing its attributes as written
    kept = [g for g in library.groups if g.type in ("operating_conditions", "lu_table_template")]
    group = Group(library.type, list(library.names), list(library.attributes), kept,
                  library.line, library.source)
    return Header(path=Path(path), group=group, **fields)


def read_header(path=None, template=DELAY_TEMPLATE):
    """Header of a library file, by default the shipped typical one."""
    path = Path(path) if path is not None else kit.stdcell_liberty()
    library = read(path)
    if library.type != "library":
        library._fail("the file does not hold a library group")
    return header_of(library, path, template)

