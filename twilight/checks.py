"""Our own checks on what sign-off does not judge: aged against fresh, the fastest twin, mapping, error histograms, the pending list."""

import json
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import (cells, end_of_life, gate, kit, liberty, library, loading, margin, reference_point, release_index, sections,
               step_error)
from .characterise import ROOT
from .record import CLEAR_PIN_TYPES

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# accuracy gates never stand in the pending list: sign-off's checks and our own
GATE_CHECKS = {"reference", "arcs"}
GATE_KEYS = {"direct-runs", "timed-paths", "solver-unseen"}
PENDING_KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_.-]+(:\S+)?$")


class CheckError(Exception):
    pass


# pending list

@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending list missing: {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) != 2 or not PENDING_KEY.match(words[0]):
            raise CheckError(f"{path}:{number}: expected 'NAME:CHECK[:ITEM]  reason', got {stripped!r}")
        rows.append(Row(words[0], words[1], number))
    return rows


def gate_rows(rows):
    """Rows that hold an accuracy gate, which must never be pending."""
    found = []
    for row in rows:
        parts = row.key.split(":")
        if parts[0] == "twilight" and parts[1] in GATE_KEYS:
            found.append(row)
        elif parts[0] != "twilight" and parts[1] in GATE_CHECKS:
            found.append(row)
    return found


def run_pending(args):
    rows = read_pending(args.file)
    gates = gate_rows(rows)
    for row in gates:
        print(f"{args.file}:{row.line}: accuracy gate {row.key} stands in the pending list")
    print(f"{len(rows)} pending rows, {len(gates)} of them accuracy gates")
    return 1 if gates else 0


# aged against fresh

@dataclass
class Faster:
    cell: str
    pin: str
    related: str
    table: str
    index: tuple
    fresh: float
    aged: float

    def key(self, corner_name):
        return f"twilight:aged-vs-fresh:{self.cell}/{corner_name}/{self.related}-{self.pin}/{self.table}"


def arc_key(cell, corner_name, related, pin):
    """The pending key of an arc left out of an age's libraries because it got faster."""
    return f"twilight:aged-vs-fresh:{cell}/{corner_name}/{related}-{pin}"


def timing_tables(cell_group):
    tables = {}
    for pin in cell_group.findall("pin"):
        for timing in pin.findall("timing"):
            related = liberty.unquote(timing.simple("related_pin"))
            kind = timing.simple("timing_type")
            for table in timing.groups:
                if table.type in TABLES:
                    values = [liberty.floats(v) for v in table.complex("values")]
                    index = (liberty.floats(table.complex("index_1")[0]), liberty.floats(table.complex("index_2")[0]))
                    tables[(liberty.unquote(pin.names[0]), related, kind, table.type)] = (index, values)
    return tables


def aged_against_fresh(fresh_lib, aged_lib, cell_names, absent=None):
    """Every aged entry against its fresh twin; returns the entries that got faster. Where
    absent is given, a clear or preset arc of the fresh library may be missing from the aged one, and
    each such arc is added to it as (cell, related pin, pin); any other difference fails."""
    faster = []
    for name in cell_names:
        fresh = timing_tables(fresh_lib.find("cell", name))
        aged = timing_tables(aged_lib.find("cell", name))
        missing = {(pin, related, kind) for pin, related, kind, _ in set(fresh) - set(aged)}
        if absent is not None and not set(aged) - set(fresh) and all(kind in CLEAR_PIN_TYPES for _, _, kind in missing):
            for pin, related, kind in sorted(missing):
                if any((pin, related, kind, table) in aged for table in TABLES):
                    raise CheckError(f"{name}: the aged library holds part of the {kind} arc {related} to {pin}")
                absent.append((name, related, pin))
            fresh = {key: value for key, value in fresh.items() if key[:3] not in missing}
        if set(fresh) != set(aged):
            raise CheckError(f"{name}: fresh and aged libraries hold different tables: "
                             f"{sorted(set(fresh) ^ set(aged))}")
        if not fresh:
            raise CheckError(f"{name}: no timing table to compare")
        for key in sorted(fresh):
            (index, before), (aged_index, after) = fresh[key], aged[key]
            if index != aged_index or [len(r) for r in before] != [len(r) for r in after]:
                raise CheckError(f"{name} {key}: fresh and aged tables differ in index or size")
            for i, (row_before, row_after) in enumerate(zip(before, after)):
                for j, (b, a) in enumerate(zip(row_before, row_after)):
                    if a < b:
                        faster.append(Faster(name, key[0], key[1], key[3], (i, j), b, a))
    return faster


def run_aged_vs_fresh(args):
    """Entries faster when aged must each stand in the pending list, and so must every clear
    arc the aged library lacks. On the release libraries a listed arc must be absent as
    well; a window holds only some entries of an arc, so there a listed arc may be present."""
    fresh_lib, aged_lib = liberty.read_folder(args.fresh), liberty.read_folder(args.aged)
    corner_name = Path(args.aged).name
    absent = []
    faster = aged_against_fresh(fresh_lib, aged_lib, args.cells, absent)
    listed = {row.key for row in read_pending(args.pending)}
    wrong = 0
    for entry in faster:
        key = entry.key(corner_name)
        mark = "listed" if key in listed else "NOT LISTED"
        wrong += key not in listed
        print(f"faster when aged ({mark}): {key} [{entry.index[0]},{entry.index[1]}] "
              f"fresh {entry.fresh:g}, aged {entry.aged:g}")
    gone = {arc_key(cell, corner_name, related, pin) for cell, related, pin in absent}
    for key in sorted(gone):
        mark = "listed" if key in listed else "NOT LISTED"
        wrong += key not in listed
        print(f"left out when aged ({mark}): {key}")
    # arc rows of these cells and this age: CELL/CORNER/RELATED-PIN, without a table
    prefixes = tuple(f"twilight:aged-vs-fresh:{cell}/{corner_name}/" for cell in args.cells)
    for key in sorted(k for k in listed if k.startswith(prefixes) and k.count("/") == 2 and k not in gone):
        if args.window:
            print(f"listed, present in this window: {key}")
        else:
            wrong += 1
            print(f"listed but present: {key}; the row must go")
    print(f"aged against fresh, {corner_name}: {len(faster)} entries faster than fresh, {len(gone)} clear and preset arcs left "
          f"out, {wrong} not as {args.pending} lists them")
    return 1 if wrong else 0


# OpenSTA runs

def run_sta(script, files, what):
    """Runs a Tcl script in OpenSTA in a scratch folder that holds files ({name: text})."""
    with tempfile.TemporaryDirectory() as work:
        for name, text in files.items():
            Path(work, name).write_text(text)
        Path(work, "run.tcl").write_text("\n".join(script + ["exit", ""]))
        try:
            return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], capture_output=True,
                                  text=True, timeout=300, cwd=work)
        except FileNotFoundError:
            raise CheckError("OpenSTA (sta) not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise CheckError(f"OpenSTA did not finish {what} in 300 s") from None


# main library and fastest twin read together

def sta_pair(folder):
    """OpenSTA reads the main library of a folder, then its fastest twin with -min, as a
    design timed for hold reads them; returns every line it prints."""
    mains, twins = sorted(Path(folder).glob("*.lib")), sorted((Path(folder) / "fastest").glob("*.lib"))
    if len(mains) != 1 or len(twins) != 1:
        raise CheckError(f"{folder}: expected one library and one fastest twin, found {len(mains)} and {len(twins)}")
    done = run_sta([f"read_liberty {mains[0].resolve()}", f"read_liberty -min {twins[0].resolve()}",
                    "puts \"pair read\""], {}, f"reading {folder}")
    lines = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0 or "pair read" not in lines:
        raise CheckError(f"OpenSTA failed reading {folder} (exit {done.returncode}): {' '.join(lines[-3:])}")
    return [line for line in lines if line != "pair read"]


def run_sta_pair(args):
    status = 0
    for folder in args.libs:
        said = sta_pair(folder)
        for line in said:
            print(f"{folder}: {line}")
        print(f"OpenSTA main and fastest twin, {folder}: {len(said)} warnings or messages: {'FAIL' if said else 'pass'}")
        status |= bool(said)
    return status


# every written delay arc an OpenSTA timing edge

DELAY_TABLES = {"cell_rise": "^", "cell_fall": "v"}
CLOCK_EDGES = {"rising_edge": "^", "falling_edge": "v"}
EDGE_HEADER = re.compile(r"^(\S+) -> (\S+) (.+)$")
EDGE_LINE = re.compile(r"^  ([v^]) -> ([v^]) \S+$")


def written_arcs(library):
    """{(cell, related pin, pin): (timing type, {output edge})} of every delay arc of a library,
    an output edge for each of its cell_rise and cell_fall tables."""
    arcs = {}
    for cell in library.findall("cell"):
        for pin in cell.findall("pin"):
            for timing in pin.findall("timing"):
                edges = {DELAY_TABLES[t.type] for t in timing.groups if t.type in DELAY_TABLES}
                if not edges:
                    continue
                key = (liberty.unquote(cell.names[0]), liberty.unquote(timing.simple("related_pin")),
                       liberty.unquote(pin.names[0]))
                if key in arcs:
                    raise CheckError(f"{key[0]}: two delay arcs from {key[1]} to {key[2]}")
                arcs[key] = (liberty.unquote(timing.simple("timing_type") or "combinational"), edges)
    return arcs


def edge_netlist(library):
    """A Verilog top with one instance of every cell, each pin on a wire of its own, and the
    instance names by cell."""
    lines, names = ["module edges;"], {}
    for number, cell in enumerate(library.findall("cell"), 1):
        name, instance = liberty.unquote(cell.names[0]), f"u{number}"
        pins = [liberty.unquote(p.names[0]) for p in cell.findall("pin")]
        lines.append("  wire " + ", ".join(f"{instance}_{p}" for p in pins) + ";")
        lines.append(f"  {name} {instance} (" + ", ".join(f".{p}({instance}_{p})" for p in pins) + ");")
        names[name] = instance
    return "\n".join(lines + ["endmodule", ""]), names


def read_edges(text, where):
    """{(from pin, to pin): {(input edge, output edge)}} of report_edges output; any other
    line fails."""
    found, current = {}, None
    for line in text.splitlines():
        header, edge = EDGE_HEADER.match(line), EDGE_LINE.match(line)
        if edge and current is not None:
            found[current].add(edge.groups())
        elif header and not line.startswith(" "):
            current = (header.group(1), header.group(2))
            found.setdefault(current, set())
        else:
            raise CheckError(f"{where}: unparsed OpenSTA line {line!r}")
    return found


def sta_edges(lib_path):
    """Reads one library in OpenSTA with preset and clear arcs enabled, on a netlist of every
    cell, and returns each written delay arc that has no timing edge to its output edge."""
    library = liberty.read(lib_path)
    arcs = written_arcs(library)
    if not arcs:
        raise CheckError(f"{lib_path}: no delay arc")
    netlist, instances = edge_netlist(library)
    related = sorted({(cell, pin) for cell, pin, _ in arcs})
    script = [f"read_liberty {Path(lib_path).resolve()}", "read_verilog edges.v", "link_design edges",
              "set sta_preset_clear_arcs_enabled 1"]
    script += [f"report_edges -from {instances[cell]}/{pin}" for cell, pin in related]
    done = run_sta(script, {"edges.v": netlist}, f"the edges of {lib_path}")
    if done.returncode != 0 or done.stderr.strip():
        raise CheckError(f"OpenSTA failed on the edges of {lib_path} (exit {done.returncode}): "
                         f"{' '.join((done.stdout + done.stderr).splitlines()[-3:])}")
    edges = read_edges(done.stdout, lib_path)
    missing = []
    for (cell, pin, output), (timing_type, outputs) in sorted(arcs.items()):
        found = edges.get((pin, output), set())
        for out in sorted(outputs):
            inputs = {CLOCK_EDGES[timing_type]} if timing_type in CLOCK_EDGES else {"^", "v"}
            if not any((i, out) in found for i in inputs):
                missing.append(f"{cell} {pin} -> {output} ({timing_type}, output {out})")
    return len(arcs), missing


def run_sta_edges(args):
    status = 0
    for lib_path in args.libs:
        count, missing = sta_edges(lib_path)
        for arc in missing:
            print(f"{lib_path}: no OpenSTA edge for {arc}")
        print(f"OpenSTA edges of {lib_path}: {count} delay arcs, {len(missing)} output edges without an edge: "
              f"{'FAIL' if missing else 'pass'}")
        status |= bool(missing)
    return status


# fastest twin against the main library

def run_fastest_twin(args):
    """The twin in FOLDER/fastest holds the same tables as the main library in FOLDER,
    and no entry of it is slower."""
    status = 0
    for folder in args.libs:
        main, twin = liberty.read_folder(folder), liberty.read_folder(Path(folder) / "fastest")
        slower = aged_against_fresh(twin, main, args.cells)
        for entry in slower:
            print(f"fastest twin slower than main: {entry.cell} {entry.related}-{entry.pin} {entry.table} "
                  f"[{entry.index[0]},{entry.index[1]}] twin {entry.fresh:g}, main {entry.aged:g}")
        print(f"fastest twin, {folder}: {len(slower)} entries slower than the main library: "
              f"{'FAIL' if slower else 'pass'}")
        status |= bool(slower)
    return status


# Yosys mapping

def yosys_map(lib_path, design=ROOT / "designs" / "reg4.v", top="reg4"):
    """Maps the register with reset onto the library; returns the cells it used, one entry
    an instance, generic cells ($_NOT_ and the like) included."""
    with tempfile.TemporaryDirectory() as folder:
        script = (f"read_verilog {design}; synth -top {top}; dfflibmap -liberty {lib_path}; "
                  f"opt_clean; tee -q -o {folder}/stat.json stat -json")
        done = subprocess.run(["yosys", "-q", "-p", script],
                              capture_output=True, text=True, env={**kit.environment(), "TMPDIR": "/tmp"})
        if done.returncode != 0:
            raise CheckError(f"yosys failed on {lib_path}: {done.stderr.strip() or done.stdout.strip()}")
        try:
            stat = json.loads(Path(folder, "stat.json").read_text())
            counts = stat["design"]["num_cells_by_type"]
        except (OSError, ValueError, KeyError) as error:
            raise CheckError(f"yosys statistics of {lib_path} unreadable: {error}") from None
    return [name for name, count in sorted(counts.items()) for _ in range(count)]


def clear_flip_flops(lib_path):
    """Cells of the library that cells/cells.toml declares as flip-flops with clear. Each
    must carry its clear in the written ff group, so a writer that drops it fails here."""
    try:
        library = liberty.read(lib_path)
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    declared = cells.load()
    found = []
    for cell in library.findall("cell"):
        name = liberty.unquote(cell.names[0])
        entry = declared.get(name)
        if not (entry and entry.kind == "ff" and "clear" in (entry.ff or {})):
            continue
        if not any(a.name == "clear" for ff in cell.findall("ff") for a in ff.attributes):
            raise CheckError(f"{lib_path}: {name} is a flip-flop with clear in cells/cells.toml, "
                             "but its ff group has no clear")
        found.append(name)
    return found


def run_yosys_map(args):
    status = 0
    for folder in args.libs:
        libs = sorted(Path(folder).glob("*.lib"))
        if not libs:
            raise CheckError(f"{folder}: no library to map onto")
        for lib in libs:
            # an aged library may hold only latches once the flip-flops reach end of life
            if not clear_flip_flops(lib):
                print(f"yosys map {lib}: N/A, the library holds none of our flip-flops with clear")
                continue
            used = yosys_map(lib)
            ours = [u for u in used if u in cells.load()]
            generic = [u for u in used if u.startswith(("$", "\\$"))]
            ok = len(ours) == 4 and not generic
            status |= not ok
            print(f"yosys map {lib}: {len(ours)} of 4 registers on our cells ({', '.join(sorted(set(ours))) or 'none'}), "
                  f"{len(generic)} generic cells left: {'pass' if ok else 'FAIL'}")
    return status


# error histograms against the kit

BINS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]


def bin_label(k):
    if k == 0:
        return f"below {BINS[0]}"
    if k == len(BINS):
        return f"{BINS[-1]} and above"
    return f"{BINS[k - 1]} to {BINS[k]}"


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def read_reference(path):
    """Rows of sign-off's reference table: (table kind, own ps, kit ps). A delay or transition
    table's kind is its name; a constraint table's is its timing type and name, and its kit
    value may be zero or negative."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"reference table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]:
        raise CheckError(f"{path}:1: unexpected header {lines[:1]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            own, kit_value = float(words[5]), float(words[6])
        except (IndexError, ValueError):
            raise CheckError(f"{path}:{number}: cannot read {line!r}") from None
        constraint = words[3] in CONSTRAINT_TABLES
        if len(words) != 7 or (kit_value <= 0 and not constraint):
            raise CheckError(f"{path}:{number}: cannot read {line!r}")
        rows.append((f"{words[2]} {words[3]}" if constraint else words[3], own, kit_value))
    if not rows:
        raise CheckError(f"{path}: no rows")
    return rows


def is_constraint(kind):
    return kind.split()[-1] in CONSTRAINT_TABLES


def histograms(rows):
    """Per delay or transition table kind: entry count, median and worst error in percent, and
    counts per bin."""
    result = {}
    for kind in sorted({r[0] for r in rows if not is_constraint(r[0])}):
        errors = sorted(100 * (own - kit_value) / kit_value for k, own, kit_value in rows if k == kind)
        counts = [0] * (len(BINS) + 1)
        for error in errors:
            counts[sum(error >= edge for edge in BINS)] += 1
        middle = len(errors) // 2
        median = errors[middle] if len(errors) % 2 else (errors[middle - 1] + errors[middle]) / 2
        worst = max(errors, key=abs)
        result[kind] = {"count": len(errors), "median": median, "worst": worst, "bins": counts}
    return result


def differences(rows):
    """Per constraint table kind: entry count, median and worst of ours minus the kit's in ps,
    since a setup or hold near zero has no percent error."""
    result = {}
    for kind in sorted({r[0] for r in rows if is_constraint(r[0])}):
        found = sorted(own - kit_value for k, own, kit_value in rows if k == kind)
        middle = len(found) // 2
        median = found[middle] if len(found) % 2 else (found[middle - 1] + found[middle]) / 2
        result[kind] = {"count": len(found), "median": median, "worst": max(found, key=abs)}
    return result


def run_reference_report(args):
    rows = read_reference(args.csv)
    found = histograms(rows)
    lines = [f"Generated by `twilight checks reference-report` from sign-off's reference table of the run "
             f"`{args.signoff_run}` ({args.csv}): error of our fresh tables against the kit's own at the same points, "
             "in percent of the kit's value.", "",
             "| table | entries | median (%) | worst (%) | " + " | ".join(bin_label(k) for k in range(len(BINS) + 1)) + " |",
             "|---|---|---|---|" + "---|" * (len(BINS) + 1)]
    for kind, figures in found.items():
        lines.append(f"| {kind} | {figures['count']} | {figures['median']:.1f} | {figures['worst']:.1f} | "
                     + " | ".join(str(c) for c in figures["bins"]) + " |")
    apart = differences(rows)
    if apart:
        lines += ["", "Setup and hold, ours minus the kit's in ps (the kit's own definitions are not the ageing "
                  "paper's, so this is a comparison, not a bound):", "",
                  "| timing type and table | entries | median (ps) | worst (ps) |", "|---|---|---|---|"]
        lines += [f"| {kind} | {f['count']} | {f['median']:.1f} | {f['worst']:.1f} |" for kind, f in apart.items()]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def register(subparsers):
    parser = subparsers.add_parser("checks", help="our own checks")
    actions = parser.add_subparsers(dest="action", required=True)

    pending = actions.add_parser("pending", help="read the pending list; fail on an accuracy gate in it")
    pending.add_argument("file")
    pending.set_defaults(run=run_pending)

    aged = actions.add_parser("aged-vs-fresh", help="every aged delay and slew at least its fresh twin")
    aged.add_argument("--fresh", required=True, help="folder of the fresh library")
    aged.add_argument("--aged", required=True, help="folder of one aged library, named after its corner")
    aged.add_argument("--cells", nargs="+", required=True)
    aged.add_argument("--pending", default="signoff/pending")
    aged.add_argument("--window", action="store_true",
                      help="the libraries are a window, so a listed clear or preset arc may be present")
    aged.set_defaults(run=run_aged_vs_fresh)

    pair = actions.add_parser("sta-pair", help="OpenSTA reads each main library and its fastest twin with no message",
                              description="Reads FOLDER/*.lib and then FOLDER/fastest/*.lib with read_liberty -min, "
                              "and fails on any line OpenSTA prints, such as Warning 1111 for a group that only one "
                              "of the two holds.")
    pair.add_argument("--libs", nargs="+", required=True, help="folders of main libraries, each with fastest/")
    pair.set_defaults(run=run_sta_pair)

    edges = actions.add_parser("sta-edges", help="every written delay arc an OpenSTA timing edge",
                               description="Reads each library alone in OpenSTA on a netlist of every cell, with "
                               "sta_preset_clear_arcs_enabled set, and fails unless each delay arc (clock, clear, "
                               "preset) has an edge from its related pin to each output edge its tables give.")
    edges.add_argument("libs", nargs="+", help="Liberty files")
    edges.set_defaults(run=run_sta_edges)

    mapping = actions.add_parser("yosys-map", help="map a register with reset onto each library")
    mapping.add_argument("--libs", nargs="+", required=True, help="folders of libraries")
    mapping.set_defaults(run=run_yosys_map)

    fastest = actions.add_parser("fastest-twin", help="the fastest-side-state twin against the main library")
    fastest.add_argument("--libs", nargs="+", required=True, help="folders of main libraries, each with fastest/")
    fastest.add_argument("--cells", nargs="+", required=True)
    fastest.set_defaults(run=run_fastest_twin)

    reference = actions.add_parser("reference-report", help="error histograms per table kind against the kit")
    reference.add_argument("--csv", default="build/signoff/fresh/models/reference.tt.csv")
    reference.add_argument("--signoff-run", default="signoff run signoff/fresh.toml", help="the run that wrote the table")
    reference.add_argument("--out", default="reports/reference_tt.md")
    reference.set_defaults(run=run_reference_report)

    release = actions.add_parser("release-index", help="every table of each library on the whole release index",
                                 description="Fails on any table whose index is not the whole index the release "
                                 "characterises (the kit's delay index with the added loads, and "
                                 "cells/constraint_index.toml), such as a table of a window library.")
    release.add_argument("libs", nargs="+", help="Liberty files")
    release.set_defaults(run=release_index.run_release_index)

    loading.register(actions)
    gate.register(actions)
    reference_point.register(actions)
    margin.register(actions)
    step_error.register(actions)

    life = actions.add_parser("end-of-life", help="age at which each cell stops working, and the device that fails first",
                              description="Scans each cell's function over age with a stopped clock and with the "
                              "library's longest clock phase, under both K anchors, and takes each TDDB resistor "
                              "and shift source out in turn at the stopped-clock age. Runs go to "
                              "build/runs/CELL/end_of_life, the report to --report.")
    life.add_argument("--cells", nargs="+", required=True)
    life.add_argument("--report", default="reports/end_of_life.md", help="report to write")
    life.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    sections.add_made_by(life)
    life.set_defaults(run=end_of_life.command)
