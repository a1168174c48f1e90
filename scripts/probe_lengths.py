#!/usr/bin/env python3
"""What each fixed length of a setup and hold probe costs, and how far it can shrink.

Each length of twilight.constraint (the clear, the storing edge, its high time, the quiet
time, the long setup of a hold probe, the clock tail and the settling time) is set in turn to
a share of today's, and setup and hold are searched at the corners of the constraint index
(D and clock slew each at its fastest and slowest; the fastest of both is the reference
point), fresh and at five years. Every search of a point takes the same seeds: the values of
an unseeded search at today's lengths, so that a change of a value comes from the probe and
not from another search path. A value moves when it differs from today's, searched with the
same seeds, by more than --bound. Writes a Markdown report to --out.
"""

import argparse
import json
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from twilight import cells, constraint, kit, netlist
from twilight.gate import RUN_ERRORS
from twilight.characterise import BUILD, constraint_point, corner, setup_from_header

PS, NS = 1e-12, 1e-9
NAMES = [f"{kind} {edge}" for kind in constraint.KINDS for edge in constraint.EDGES]
LENGTHS = ("CLEAR", "FIRST_EDGE", "FIRST_HIGH", "QUIET", "LONG_SETUP", "TAIL", "SETTLE")
FOLDER = BUILD / "runs" / "probe_lengths"


def today():
    return {name: getattr(constraint, name) for name in LENGTHS}


def search(task):
    """One point in a worker process: the lengths set, one search of four constraints."""
    lengths, cell_name, corner_name, point, seeds, folder = task
    for name, value in lengths.items():
        setattr(constraint, name, value)
    setup = setup_from_header(constraints=False)
    cell = cells.get(cell_name)
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    try:
        values, rounds, _, cost = constraint_point(cell, subckt, corner(corner_name), setup, *point, seeds or {},
                                                   Path(folder), near=bool(seeds))
    except RUN_ERRORS as error:
        return None, {"probes": 0, "simulated_ns": 0.0, "cpu": 0.0, "failed": str(error)}
    probes = sum(c["probes"] for c in cost.values())
    return values, {"probes": probes, "simulated_ns": sum(c["simulated_ns"] for c in cost.values()),
                    "cpu": sum(c["cpu_seconds"] for c in cost.values())}


def sweep(variants, places, seeds, workers):
    """{variant: {place: (values, cost)}} of every variant at every place."""
    tasks, keys = [], []
    for label, lengths in variants.items():
        for place in places:
            cell_name, corner_name, point = place
            folder = FOLDER / label.replace(" ", "_") / cell_name / corner_name / f"d{point[0] / PS:.4g}_c{point[1] / PS:.4g}"
            tasks.append((lengths, cell_name, corner_name, point, seeds.get(place) if seeds else None, str(folder)))
            keys.append((label, place))
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (label, place), result in zip(keys, pool.map(search, tasks)):
            found.setdefault(label, {})[place] = result
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "aged_5y"])
    parser.add_argument("--shares", nargs="+", type=float, default=[0.6, 0.4, 0.2],
                        help="shares of today's length to try, one length at a time")
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=NS",
                        help="a combination of lengths in ns, tried after the single ones")
    parser.add_argument("--only", nargs="*", default=list(LENGTHS), help="lengths to try one at a time")
    parser.add_argument("--bound", type=float, default=0.05, help="ps a value may move")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    setup = setup_from_header()
    ends = [(setup.d_slews[0], setup.clock_slews[0]), (setup.d_slews[0], setup.clock_slews[-1]),
            (setup.d_slews[-1], setup.clock_slews[0]), (setup.d_slews[-1], setup.clock_slews[-1])]
    places = [(c, k, p) for c in args.cells for k in args.corners for p in ends]
    base = today()
    started = time.time()

    # seeds: one unseeded search at today's lengths
    first = sweep({"unseeded": base}, places, None, args.jobs)["unseeded"]
    failed = [f"{place}: {cost['failed']}" for place, (values, cost) in first.items() if values is None]
    if failed:
        raise SystemExit("unseeded search failed at today's lengths: " + "; ".join(failed))
    seeds = {place: values for place, (values, _) in first.items()}

    variants = {"today": base}
    for name in args.only:
        for share in args.shares:
            variants[f"{name} x{share:g}"] = dict(base, **{name: base[name] * share})
    if args.set:
        combined = dict(base)
        for item in args.set:
            name, value = item.split("=")
            if name not in LENGTHS:
                raise SystemExit(f"unknown length {name}; one of {', '.join(LENGTHS)}")
            combined[name] = float(value) * NS
        variants["combined"] = combined
    found = sweep(variants, places, seeds, args.jobs)

    reference = found["today"]
    if any(values is None for values, _ in reference.values()):
        raise SystemExit("a seeded search failed at today's lengths")
    command = shlex.join(["scripts/probe_lengths.py"] + list(argv if argv is not None else sys.argv[1:]))
    lines = [f"<!-- Generated by `{command}`, runs in build/runs/probe_lengths. -->", "",
             "# Probe lengths against the values at the index corners", "",
             "Today's lengths (ns): " + ", ".join(f"{n} {v / NS:g}" for n, v in base.items()) + ".", "",
             f"Points: {', '.join(f'D {d / PS:.4g} ps and clock {c / PS:.4g} ps' for d, c in ends)}; "
             f"cells {', '.join(args.cells)}; corners {', '.join(args.corners)}. Each search seeded with an unseeded "
             f"search's values at today's lengths. Wall time {time.time() - started:.0f} s.", "",
             "| lengths | probes | simulated ns a probe | ngspice CPU (s) | CPU against today | largest move (ps) | "
             "where | values past the bound |", "|---|---|---|---|---|---|---|---|"]
    total = {label: [sum(cost[k] for _, cost in by_place.values()) for k in ("probes", "simulated_ns", "cpu")]
             for label, by_place in found.items()}
    summary = {}
    for label, by_place in found.items():
        worst, where, past = 0.0, "", 0
        failures = [(place, cost["failed"]) for place, (values, cost) in by_place.items() if values is None]
        if failures:
            (cell_name, corner_name, (d, c)), error = failures[0]
            summary[label] = {"failed": len(failures)}
            lines.append(f"| {label} | - | - | - | - | - | {cell_name} {corner_name}, D {d / PS:.4g} ps, clock "
                         f"{c / PS:.4g} ps: search failed ({error}) | {len(failures)} points failed |")
            continue
        for place, (values, _) in by_place.items():
            for name in NAMES:
                move = abs(values[name] - reference[place][0][name]) / PS
                past += move > args.bound
                if move > worst:
                    cell_name, corner_name, (d, c) = place
                    worst, where = move, f"{cell_name} {corner_name} {name}, D {d / PS:.4g} ps, clock {c / PS:.4g} ps"
        probes, simulated, cpu = total[label]
        share = cpu / total["today"][2]
        summary[label] = {"worst_ps": worst, "past": past, "cpu": cpu, "ns_a_probe": simulated / probes}
        lines.append(f"| {label} | {probes} | {simulated / probes:.3f} | {cpu:.0f} | {share:.2f} | {worst:.3f} | "
                     f"{where or '-'} | {past} |")
    lines += ["", "Values at today's lengths (ps):", "", "| cell | corner | D (ps) | clock (ps) | "
              + " | ".join(NAMES) + " |", "|---|---|---|---|" + "---|" * len(NAMES)]
    for place, (values, _) in reference.items():
        cell_name, corner_name, (d, c) = place
        lines.append(f"| {cell_name} | {corner_name} | {d / PS:.4g} | {c / PS:.4g} | "
                     + " | ".join(f"{values[n] / PS:.3f}" for n in NAMES) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    Path(args.out).with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
