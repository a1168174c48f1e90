"""What a characterised number depends on, as sha256 digests: the netlist ngspice read, the deck
templates with the kit files they pull in, the code of the cell's own job kinds, the cell's entry,
its indexes, the header and the ngspice release. The job key takes the part of it that a job runs,
and each per-cell part of a full library carries the whole of it for its cell and age, so that a
part whose inputs moved reads as stale in any clone."""

import functools
import hashlib
import json
import os
import subprocess
from dataclasses import asdict
from pathlib import Path

from .. import cells, kit, liberty, spice
from .corners import DECKS, corner, index_groups, setup_from_header

PACKAGE = Path(__file__).resolve().parent.parent
MODELS = Path("libs.tech") / "ngspice" / "models"


class InputError(Exception):
    pass


def sha256(data):
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


def combined(digests):
    return sha256("".join(f"{name}\t{digest}\n" for name, digest in sorted(digests.items())))


# job kinds of a cell

def has_constraints(cell):
    return cell.kind == "ff" and cell.rule == "paper"


def has_clear(cell):
    return cell.kind == "ff" and "clear" in (cell.ff or {})


def job_kinds(cell):
    kinds = ["clock_to_output", "pin_capacitance"]
    if has_clear(cell):
        kinds.append("clear")
    if has_constraints(cell):
        kinds.append("constraint")
    return kinds


# Every file of the package, with what it does for a cell's numbers: "job" runs the cell's ngspice
# jobs (for the job kinds named, or every kind), "reduce" gathers job results into a record,
# "write" writes a part's Liberty and "netlist" writes the aged netlists. The job key takes the
# job rows of a cell's kinds, a part's hash every row of its cell's kinds. A file that no number of
# a part depends on is "none". A file of the package missing here stops every hash.
CODE = {
    "__init__.py": ("write", None),
    "characterise/__init__.py": ("none", None),
    "characterise/capacitance.py": ("job", ("pin_capacitance",)),
    "characterise/clear.py": ("job", ("clear",)),
    "characterise/corners.py": ("job", None),
    "characterise/decks.py": ("job", None),
    "characterise/delay.py": ("job", ("clock_to_output", "clear")),
    "characterise/inputs.py": ("job", None),
    "characterise/jobs.py": ("job", None),
    "characterise/records.py": ("reduce", None),
    "characterise/setup_hold.py": ("job", ("constraint",)),
    "constraint.py": ("job", ("constraint",)),
    "netlist.py": ("job", None),
    "spice.py": ("job", None),
    "waveform.py": ("job", None),
    "ageing.py": ("netlist", None),
    "record.py": ("write", None),
    "verdict.py": ("write", None),
    "library.py": ("write", None),
    "liberty.py": ("write", None),
    "liberty.lark": ("write", None),
    "toolkit.py": ("write", None),
    "cells.py": ("job", None),
    "checks.py": ("none", None),
    "cli.py": ("none", None),
    "end_of_life.py": ("none", None),
    "gate.py": ("none", None),
    "index.py": ("none", None),
    "kit.py": ("job", None),
    "loading.py": ("none", None),
    "lookup.py": ("none", None),
    "margin.py": ("none", None),
    "parts.py": ("none", None),
    "reference_point.py": ("none", None),
    "release_index.py": ("none", None),
    "sections.py": ("none", None),
    "step_error.py": ("none", None),
    "stress.py": ("none", None),
}

# deck templates by job kind
DECKS_OF = {"clock_to_output": "delay.sp", "clear": "clear.sp", "pin_capacitance": "pin_cap.sp",
            "constraint": "constraint.sp"}


def package_files(package):
    return sorted(path.relative_to(package).as_posix() for pattern in ("*.py", "*.lark", "*/*.py", "*/*.lark")
                  for path in package.glob(pattern))


def code_files(kinds, roles, package=None):
    """The files of the given roles that the job kinds run, relative to the package, sorted."""
    package = package or PACKAGE
    unknown = sorted(set(package_files(package)) - set(CODE))
    if unknown:
        raise InputError(f"{', '.join(unknown)} in {package} is not in the code list of "
                         "twilight/characterise/inputs.py; say what it does for a cell's numbers")
    return sorted(name for name, (role, used_by) in CODE.items()
                  if role in roles and (used_by is None or set(used_by) & set(kinds)))


def code_digests(kinds, roles, package=None):
    package = package or PACKAGE
    return {f"twilight/{name}": sha256(read(package / name, "code")) for name in code_files(kinds, roles, package)}


def deck_files(kinds):
    return sorted(DECKS_OF[kind] for kind in kinds)


# files

def read(path, what):
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise InputError(f"{what} missing: {path}") from None
    except OSError as error:
        raise InputError(f"{what} {path}: {error.strerror}") from None


def text_of(data):
    return data.decode(errors="replace")


def circuit_lines(path, what, name=None):
    """The lines of a netlist that ngspice reads, or of one subcircuit of it. Comments are left
    out because the aged netlist names the kit's absolute path in one."""
    lines, inside = [], name is None
    for line in text_of(read(path, what)).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not inside and words[0].lower() == ".subckt" and words[1:2] == [name]:
            inside = True
        if inside:
            lines.append(line.strip())
            if name is not None and words[0].lower() == ".ends":
                break
    if not lines:
        raise InputError(f"{what} {path} holds no circuit{f' {name}' if name else ''}")
    return "\n".join(lines)


def references(text, section, where):
    """(file, section) of every .include and .lib that reads a file, in the whole text or in one
    .lib section of it. A .lib section that is only defined in the text pulls in nothing."""
    found, active, seen = [], section is None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            active = section is not None and words[1].lower() == section.lower()
            seen = seen or active
        elif keyword == ".endl":
            active = section is None
        elif active and keyword == ".lib" and len(words) == 3:
            found.append((words[1].strip("'\""), words[2]))
        elif active and keyword in (".include", ".inc") and len(words) == 2:
            found.append((words[1].strip("'\""), None))
    if section is not None and not seen:
        raise InputError(f"{where}: no .lib section {section}")
    return found


def kit_name(path):
    """A kit file's name under PDK_ROOT, such as ihp-sg13g2/libs.tech/ngspice/.spiceinit."""
    root = kit.root()
    try:
        relative = Path(os.path.normpath(path)).relative_to(root)
    except ValueError:
        raise InputError(f"{path} is outside the kit {root}") from None
    return f"{kit.KIT}/{relative.as_posix()}"


def model_files(templates):
    """{kit name: contents} of the model files the decks pull in and of the kit's .spiceinit with
    the OSDI models it loads. A deck's .lib is found in the kit's models folder, which is where the
    .spiceinit's sourcepath points, and a file a model file names is found beside it."""
    files = {}
    pending = []
    for name, data in templates.items():
        pending += [(kit.root() / MODELS / file, section, f"decks/{name}")
                    for file, section in references(text_of(data), None, f"decks/{name}") if "{" not in file]
    done = set()
    while pending:
        path, section, named_by = pending.pop()
        if (path, section) in done:
            continue
        done.add((path, section))
        data = read(path, f"model file named by {named_by}")
        where = kit_name(path)
        files[where] = data
        pending += [(path.parent / file, inner, where) for file, inner in references(text_of(data), section, where)]

    spiceinit = kit.spiceinit()
    data = read(spiceinit, "kit .spiceinit")
    files[kit_name(spiceinit)] = data
    for line in text_of(data).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == "osdi":
            text = words[1].strip("'\"").replace("$PDK_ROOT", str(kit.root().parent)).replace("$PDK", kit.KIT)
            files[kit_name(text)] = read(text, f"OSDI model named by {kit_name(spiceinit)}")
    return files


# the simulator

def version_line(text):
    """The first line of ngspice's version banner that holds more than asterisks."""
    for line in text.splitlines():
        words = line.strip("* \t")
        if words:
            return words if words.startswith("ngspice") else None
    return None


def ngspice_version():
    try:
        done = subprocess.run([spice.NGSPICE, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=60)
    except FileNotFoundError:
        raise InputError(f"{spice.NGSPICE} not found, so its version cannot go into the inputs") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"`{spice.NGSPICE} --version` did not end within 60 s") from None
    line = version_line(done.stdout)
    if done.returncode != 0 or line is None:
        raise InputError(f"`{spice.NGSPICE} --version` exited {done.returncode} without a line naming its version")
    return line


def ngspice_release(line=None):
    """The release number of a version line such as 'ngspice-45 : Circuit level simulation program'."""
    line = line if line is not None else ngspice_version()
    words = line.split()
    if not words or not words[0].startswith("ngspice-") or len(words[0]) == len("ngspice-"):
        raise InputError(f"cannot read an ngspice release number from {line!r}")
    return words[0][len("ngspice-"):]


# a cell and age

def cell_entry(cell_name):
    entry = asdict(cells.get(cell_name))
    entry.pop("source")
    return json.dumps(entry, sort_keys=True)


def netlist_text(cell_name, corner_name):
    """What ngspice reads of the cell at a corner: the aged netlist, or the kit's subcircuit fresh."""
    place = corner(corner_name)
    if place.years:
        return circuit_lines(place.netlist(cell_name), "aged netlist")
    return circuit_lines(kit.stdcell_spice(), "kit netlist", cell_name)


@functools.lru_cache(maxsize=4)
def header_digest(path, size, modified):
    """sha256 of the header figures of a kit Liberty file, by its path and stat, because parsing
    the file takes over a second."""
    return sha256(header_text(liberty.read_header(path)))


def header_text(header):
    """The header figures a part's numbers are taken and written in."""
    figures = {name: getattr(header, name) for name in liberty.THRESHOLDS}
    figures.update({name: getattr(header, name) for name in (*liberty.UNITS, "capacitive_load_unit",
                                                            "slew_derate_from_library", "nom_process",
                                                            "nom_voltage", "nom_temperature", "delay_model")})
    figures["operating_conditions"] = liberty.write(header.operating_conditions)
    return json.dumps(figures, sort_keys=True)


@functools.lru_cache(maxsize=4)
def delay_index(path, size, modified):
    """The delay index of the kit's header, by its path and stat, as header_digest."""
    setup = setup_from_header(path=path, constraints=False)
    return setup.slews, setup.loads


def index_text(cell_name):
    """The delay index and, for a cell with setup and hold, the index of each constraint table."""
    path = kit.stdcell_liberty()
    stat = Path(path).stat()
    slews, loads = delay_index(str(path), stat.st_size, stat.st_mtime_ns)
    tables = {}
    if has_constraints(cells.get(cell_name)):
        groups = index_groups()
        tables = groups.get(cell_name, groups[""])
    return json.dumps({"slews": slews, "loads": loads, "constraint tables": tables}, sort_keys=True)


def part_inputs(cell_name, corner_name, version=None):
    """{input: sha256} of everything the numbers of one cell's part at one corner depend on.
    Names are places in the checkout or under PDK_ROOT, so that every clone gives the same."""
    cell = cells.get(cell_name)
    place = corner(corner_name)
    kinds = job_kinds(cell)
    digests = {f"netlist {corner_name} {cell_name}": sha256(netlist_text(cell_name, corner_name))}

    # decks and the kit files they pull in
    templates = {name: read(DECKS / name, "deck template") for name in deck_files(kinds)}
    digests.update({f"decks/{name}": sha256(data) for name, data in templates.items()})
    digests.update({name: sha256(data) for name, data in model_files(templates).items()})

    # code: jobs, records and writer, and the netlist writer for an aged part
    roles = ("job", "reduce", "write") + (("netlist",) if place.years else ())
    digests.update(code_digests(kinds, roles))

    # the cell, its indexes, the header and the simulator
    digests[f"cells/cells.toml {cell_name}"] = sha256(cell_entry(cell_name))
    digests[f"indexes {cell_name}"] = sha256(index_text(cell_name))
    path = kit.stdcell_liberty()
    stat = Path(path).stat()
    digests["header"] = header_digest(str(path), stat.st_size, stat.st_mtime_ns)
    digests["ngspice release"] = sha256(ngspice_release(version))
    return digests


def part_hash(cell_name, corner_name, version=None):
    return combined(part_inputs(cell_name, corner_name, version))
