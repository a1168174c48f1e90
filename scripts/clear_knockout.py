#!/usr/bin/env python3
"""The clear arc RESET_B -> Q of sg13g2_dfrbp_1 at five years against fresh, on the aged netlist
as written and with its TDDB resistors removed and threshold shifts zeroed, in groups and one
device at a time. Writes reports/clear_knockout.md.

The deck is written here, apart from decks/ and twilight.characterise, and tests/test_clear_arc.py
uses it as its second simulation. One transient holds every side state (CLK, D) and measured
output as an instance of its own, with its own clock and data sources and a shared RESET_B ramp
per slew. Each knock-out is one run over both slews; fresh and aged are also run at every slew
of the kit's index.
"""

import argparse
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from twilight import ageing, kit
from twilight.characterise import setup_from_header
from twilight.end_of_life import knock_out, parts_of

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_1"
YEARS = 5
VDD = 1.2
SLEWS = (2.5074e-9, 18.6e-12)      # last and first point of the kit's transition index
LOAD = 1e-15
SIDES = ((1, 1), (1, 0), (0, 1), (0, 0))
SLEW_SPAN = 0.6                    # slews are 20 to 80 percent
DATA = "clear.txt"

# A 1 ps step, with every stimulus time below doubled, moved no delay by more than 0.46 ps
# and no transition by more than 0.06 ps at the 2.5074 ns slew, in both netlists.
STEP = 2e-12
RETRIES = 2

# stimulus times: capture a 1, set the side state, then clear
EDGE_SLEW = 18.6e-12
CAPTURE = 0.5e-9
CLOCK_LOW = 1e-9
DATA_CHANGE = 1.5e-9
CLEAR_START = 2e-9
TAIL = 1e-9

INPUTS = [Path(__file__).resolve(), ROOT / "twilight" / "ageing.py", ROOT / "twilight" / "end_of_life.py",
          ROOT / "reports" / "stress" / f"{CELL}.md"]


class ClearError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    slew: float           # RESET_B slew, 20 to 80 percent
    output: str           # Q or Q_N, loaded with LOAD; the other output is left open
    side: tuple           # (CLK, D) after the capturing edge


def side_name(side):
    return f"CLK={side[0]} D={side[1]}"


def subckt_pins(netlist, cell=CELL):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ClearError(f"{netlist}: no subcircuit {cell}")
    return found.group(1).split()


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(netlist, probes, title, load=LOAD, step=STEP):
    """Deck text and stop time. Instance k drives its own CLK and D and is measured on q{k} or
    qn{k}; the RESET_B node of each slew is r{n} in the order of first appearance."""
    pins = subckt_pins(netlist)
    if sorted(pins) != sorted(["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]):
        raise ClearError(f"{netlist}: {CELL} has pins {' '.join(pins)}")
    slews = list(dict.fromkeys(probe.slew for probe in probes))
    edge = EDGE_SLEW / SLEW_SPAN
    stop = CLEAR_START + max(slews) / SLEW_SPAN + TAIL

    lines = [f"* clear arc RESET_B to Q and Q_N of {CELL}, {title}",
             ".lib cornerMOSlv.lib mos_tt",
             f".include {Path(netlist).resolve()}",
             ".temp 25",
             "",
             f"Vdd vdd 0 {VDD:g}",
             "Vss vss 0 0",
             ""]

    # one falling RESET_B ramp per slew
    for n, slew in enumerate(slews):
        ramp = slew / SLEW_SPAN
        lines.append(f"Vr{n} r{n} 0 PWL({pwl([(0, VDD), (CLEAR_START, VDD), (CLEAR_START + ramp, 0)])})")
    lines.append("")

    for k, probe in enumerate(probes):
        clock, data = probe.side
        clock_points = [(0, 0), (CAPTURE - edge / 2, 0), (CAPTURE + edge / 2, VDD)]
        if not clock:
            clock_points += [(CLOCK_LOW - edge / 2, VDD), (CLOCK_LOW + edge / 2, 0)]
        data_points = [(0, VDD)]
        if not data:
            data_points += [(DATA_CHANGE - edge / 2, VDD), (DATA_CHANGE + edge / 2, 0)]
        nodes = {"Q": f"q{k}", "Q_N": f"qn{k}", "CLK": f"clk{k}", "D": f"d{k}",
                 "RESET_B": f"r{slews.index(probe.slew)}", "VDD": "vdd", "VSS": "vss"}
        lines += [f"* {probe.output}, RESET_B slew {probe.slew * 1e12:g} ps, {side_name(probe.side)}",
                  f"Vclk{k} clk{k} 0 PWL({pwl(clock_points)})",
                  f"Vd{k} d{k} 0 PWL({pwl(data_points)})",
                  f"X{k} {' '.join(nodes[pin] for pin in pins)} {CELL}",
                  f"Cload{k} {nodes[probe.output]} 0 {load:g}",
                  ""]

    vectors = [f"v(r{n})" for n in range(len(slews))]
    vectors += [f"v({'q' if probe.output == 'Q' else 'qn'}{k})" for k, probe in enumerate(probes)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"tran {step / 2:g} {stop:g} 0 {step:g}",
              f"wrdata {DATA} {' '.join(vectors)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), stop


def run(text, folder):
    """Runs a deck in its folder beside the kit's .spiceinit; returns the path of its data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    (folder / DATA).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or re.search(r"timestep too small|aborted", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        cause = next((line for line in errors if "timestep too small" in line.lower()), errors[0] if errors else "see run.log")
        raise ClearError(f"{folder}: ngspice exited {done.returncode}: {cause}")
    if not (folder / DATA).is_file():
        raise ClearError(f"{folder}: ngspice wrote no {DATA}")
    return folder / DATA


def read(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not header or header[0] != "time" or data.shape[1] != len(header) or len(data) < 2:
        raise ClearError(f"{path}: cannot read the wrdata table")
    return data[:, 0], {name.lower(): data[:, i] for i, name in enumerate(header[1:], 1)}


def crossing(time, values, level, direction, after, where):
    """The one crossing of level in the given direction after a time."""
    above = values > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        when = time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])
        if when > after:
            found.append((when, 1 if above[i + 1] else -1))
    if len(found) != 1 or found[0][1] != direction:
        raise ClearError(f"{where}: {len(found)} crossings of {level:.3g} V after {after * 1e9:g} ns "
                         f"({', '.join(f'{t * 1e9:.4f} ns' for t, _ in found) or 'none'}), expected one "
                         f"{'rise' if direction > 0 else 'fall'}")
    return found[0][0]


def measure(path, probes):
    """{probe: (delay, transition)} in seconds, from RESET_B at 50 percent to the output at 50
    percent, and the output's 20 to 80 percent transition. The output must sit at its stored
    level when the clear starts and reach the other rail by the end."""
    time, signals = read(path)
    slews = list(dict.fromkeys(probe.slew for probe in probes))
    found = {}
    for k, probe in enumerate(probes):
        name = f"v({'q' if probe.output == 'Q' else 'qn'}{k})"
        reset = signals.get(f"v(r{slews.index(probe.slew)})")
        values = signals.get(name)
        where = f"{path}: {probe.output}, {probe.slew * 1e12:g} ps, {side_name(probe.side)}"
        if reset is None or values is None:
            raise ClearError(f"{where}: vector missing")
        direction = -1 if probe.output == "Q" else 1
        before = float(np.interp(CLEAR_START, time, values))
        final = values[-1]
        start, end = (before, final) if direction > 0 else (final, before)
        if start > 0.1 * VDD or end < 0.9 * VDD:
            raise ClearError(f"{where}: goes from {before:.3f} V to {final:.3f} V, not rail to rail")
        middle = crossing(time, reset, 0.5 * VDD, -1, 0, where + ", RESET_B")
        delay = crossing(time, values, 0.5 * VDD, direction, CLEAR_START, where) - middle
        low = crossing(time, values, 0.2 * VDD, direction, CLEAR_START, where)
        high = crossing(time, values, 0.8 * VDD, direction, CLEAR_START, where)
        found[probe] = (delay, (high - low) * direction)
    return found


def measure_netlist(netlist, probes, folder, title):
    """({probe: (delay, transition)}, maximum step of the run).

    ngspice can stop a run with 'Timestep too small' at its last time point, as it did with
    the fresh and aged runs of the 2.5074 ns slew alone at a 2 ps step, and finishes them at
    1.86 ps. Such a run is repeated with a step 7 percent smaller, at most twice. Any other
    error stands."""
    for attempt in range(RETRIES + 1):
        step = STEP * 0.93 ** attempt
        text, _ = deck(netlist, probes, title, step=step)
        try:
            return measure(run(text, Path(folder) / f"retry{attempt}" if attempt else folder), probes), step
        except ClearError as error:
            if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                raise


def slowest(found, slew, output):
    """(side, delay, transition) of the side state with the longest delay."""
    entries = [(probe.side, *value) for probe, value in found.items() if probe.slew == slew and probe.output == output]
    if len(entries) != len(SIDES):
        raise ClearError(f"{output} at {slew * 1e12:g} ps: {len(entries)} side states, expected {len(SIDES)}")
    return max(entries, key=lambda entry: entry[1])


# knock-outs

def gates(text):
    """{device: gate net} from the shift sources of an aged netlist."""
    return {match.group(1): match.group(2)
            for match in re.finditer(r"^V(\S+)_dvth \S+ (\S+) DC", text, re.MULTILINE)}


def without(text, removals):
    for part, device in removals:
        text = knock_out(text, part, device)
    return text


def variants(aged_text):
    """(name, removals, device, part) of every run on the aged netlist, groups first."""
    parts = parts_of(aged_text)
    gate_of = gates(aged_text)
    reset = [(part, device) for part, device in parts if gate_of[device] == "RESET_B"]
    others = [(part, device) for part, device in parts if gate_of[device] != "RESET_B"]
    named = lambda group: ", ".join(sorted({device for _, device in group}))
    runs = [("aged, every part", [], "", ""),
            ("aged, every TDDB resistor removed", [p for p in parts if p[0] == "R"], "", ""),
            ("aged, every threshold shift zeroed", [p for p in parts if p[0] == "V"], "", ""),
            (f"aged, only the RESET_B devices keep their parts ({named(reset)})", others, "", ""),
            (f"aged, the RESET_B devices' parts removed ({named(reset)})", reset, "", ""),
            ("aged, the RESET_B resistors removed", [p for p in reset if p[0] == "R"], "", ""),
            ("aged, the RESET_B shifts zeroed", [p for p in reset if p[0] == "V"], "", "")]
    for part, device in parts:
        what = "resistor removed" if part == "R" else "shift zeroed"
        runs.append((f"{device} {what}", [(part, device)], device, part))
    return runs


def folder_name(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")[:60]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def head():
    return git("rev-parse", "--short", "HEAD") or "an unknown commit"


def source_note(started):
    """The commit the runs started at, any later one they finished at, and any input of these
    runs that differs from it."""
    finished = head()
    where = f"at commit {started}" if finished == started else f"started at commit {started} and finished at {finished}"
    status = git("status", "--porcelain", "--", *map(str, INPUTS)).splitlines()
    new = sorted(line[3:] for line in status if line.startswith("??"))
    changed = sorted(line[3:] for line in status if not line.startswith("??"))
    notes = [f"{', '.join(new)} not yet committed"] * bool(new) + [f"{', '.join(changed)} changed since"] * bool(changed)
    return where + "".join(f", with {note}" for note in notes)


def ps(value):
    return f"{value * 1e12:.1f}".replace("-0.0", "0.0")


def percent(value):
    return f"{value:.0%}".replace("-0%", "0%")


def clock_level(found, slew, level):
    """Delay of the slower D state at one clock level, Q falling."""
    return max(value[0] for probe, value in found.items()
               if probe.slew == slew and probe.output == "Q" and probe.side[0] == level)


def index_table(index, slews):
    """Fresh against aged-all at every slew of the index, both outputs, slowest side state."""
    lines = ["| RESET_B slew (ps) | output | fresh delay (ps) | fresh side state | aged delay (ps) | aged side state "
             "| aged - fresh (ps) |",
             "|---|---|---|---|---|---|---|"]
    for slew in slews:
        for output in ("Q", "Q_N"):
            fresh = slowest(index[("fresh", slew)][0], slew, output)
            aged = slowest(index[("aged", slew)][0], slew, output)
            lines.append(f"| {slew * 1e12:g} | {output} | {ps(fresh[1])} | {side_name(fresh[0])} | {ps(aged[1])} "
                         f"| {side_name(aged[0])} | {ps(aged[1] - fresh[1])} |")
    return lines


def report(command, note, constants, runs, measured, gate_of, index, index_slews):
    """measured: {run name: ({probe: (delay, transition)}, step)}, with the fresh run under "fresh";
    index: {("fresh" or "aged", slew): ({probe: (delay, transition)}, step)}."""
    retried = [f"{name} ({step * 1e12:.3g} ps)" for name, (_, step) in measured.items() if step != STEP]
    retried += [f"{name} at {slew * 1e12:g} ps ({step * 1e12:.3g} ps)"
                for (name, slew), (_, step) in index.items() if step != STEP]
    lines = [f"Generated by `{command}` from ngspice runs {note}, under the assumed ageing model, not foundry data.",
             "",
             f"Each run is one transient of {CELL} on the kit's netlist (fresh) or on the aged netlist that "
             f"`twilight.ageing.write_aged` writes for {YEARS} years ({constants}), with `mos_tt` of cornerMOSlv, "
             f"25 C, {VDD:g} V, one thread and a {STEP * 1e12:g} ps maximum step. A stored 1 is captured by a rising "
             f"clock edge with D at 1, the side state (CLK, D) is set after that edge, and RESET_B then falls as a "
             f"straight ramp of slew/{SLEW_SPAN:g}. The delay runs from RESET_B at 50 percent to the output at 50 "
             f"percent, with {LOAD * 1e15:g} fF on the measured output and the other output open. Every run holds the "
             f"four side states side by side, and a delay given without a side state is the slowest of them, as the "
             f"main library entry takes it.",
             ""]
    if retried:
        lines += [f"ngspice stopped with 'Timestep too small' at the {STEP * 1e12:g} ps step in these runs, which were "
                  f"repeated at the smaller step given: {', '.join(retried)}.", ""]

    lines += ["## Fresh against five years at every slew", "",
              "One run per netlist and slew, Q and Q_N each on an instance of its own.", ""]
    lines += index_table(index, index_slews) + [""]

    lines += ["## Knock-outs", "",
              "Q only. A part is taken out as the end-of-life scan does it (`twilight.end_of_life.knock_out`): a TDDB "
              "resistor is removed, a shift source is set to 0 V. The share is the part of the gap from aged-all to "
              "fresh that the run closes, negative where it widens the gap. The last two columns give the slower D "
              "state at each clock level, since the two clock levels clear Q along different paths. The single "
              "parts are ranked by their share.", ""]
    single = [run for run in runs if run[2]]
    for slew in SLEWS:
        slow = {name: slowest(found, slew, "Q") for name, (found, _) in measured.items()}
        aged, fresh = slow["aged, every part"][1], slow["fresh"][1]
        gap = fresh - aged
        share = {name: (value[1] - aged) / gap if gap else 0.0 for name, value in slow.items()}
        lines += [f"### RESET_B slew {slew * 1e12:g} ps", "",
                  "| side state | fresh delay (ps) | aged delay (ps) | fresh transition (ps) | aged transition (ps) |",
                  "|---|---|---|---|---|"]
        sides = {name: {probe.side: value for probe, value in measured[name][0].items()
                        if probe.slew == slew and probe.output == "Q"} for name in ("fresh", "aged, every part")}
        for side in SIDES:
            f, a = sides["fresh"][side], sides["aged, every part"][side]
            lines.append(f"| {side_name(side)} | {ps(f[0])} | {ps(a[0])} | {ps(f[1])} | {ps(a[1])} |")
        lines += ["",
                  "| run | gate of the device | slowest side state | RESET_B->Q delay (ps) | change against aged-all (ps) "
                  "| share of the gap to fresh | CLK=1 (ps) | CLK=0 (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        ordered = [("fresh", [], "", "")] + [run for run in runs if not run[2]]
        ordered += sorted(single, key=lambda run: -share[run[0]])
        for name, _, device, _ in ordered:
            side, delay, _ = slow[name]
            found = measured[name][0]
            lines.append(f"| {name} | {gate_of.get(device, '')} | {side_name(side)} | {ps(delay)} | {ps(delay - aged)} "
                         f"| {percent(share[name])} | {ps(clock_level(found, slew, 1))} | {ps(clock_level(found, slew, 0))} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each on one thread")
    parser.add_argument("--build", default=str(ROOT / "build" / "clear_knockout"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "clear_knockout.md"))
    args = parser.parse_args(argv)
    started = head()
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    aged_path = ageing.write_aged(CELL, YEARS, out=build / f"{CELL}_aged_{YEARS}y.sp")
    aged_text = aged_path.read_text()
    constants = next((line[2:] for line in aged_text.splitlines() if line.startswith("* a = ")), None)
    if constants is None:
        raise ClearError(f"{aged_path}: no line of constants in the header")
    netlists = {"fresh": kit.stdcell_spice(), "aged": aged_path}
    index_slews = setup_from_header(constraints=False).slews
    if not all(any(abs(slew - point) < 1e-15 for point in index_slews) for slew in SLEWS):
        raise ClearError(f"slews {SLEWS} are not points of the kit's index {index_slews}")

    def knocked(name, netlist_text):
        folder = build / folder_name(name)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = netlists["fresh"]
        if netlist_text is not None:
            netlist = folder / f"{CELL}.sp"
            netlist.write_text(netlist_text)
        probes = [Probe(slew, "Q", side) for slew in SLEWS for side in SIDES]
        found, step = measure_netlist(netlist, probes, folder, name)
        print(f"{name}: " + ", ".join(f"{ps(slowest(found, slew, 'Q')[1])} ps" for slew in SLEWS), flush=True)
        return name, (found, step)

    def along(name, slew):
        probes = [Probe(slew, output, side) for output in ("Q", "Q_N") for side in SIDES]
        found, step = measure_netlist(netlists[name], probes, build / "index" / f"{name}_{slew * 1e12:g}ps",
                                      f"{name}, RESET_B slew {slew * 1e12:g} ps")
        print(f"{name} at {slew * 1e12:g} ps: {ps(slowest(found, slew, 'Q')[1])} ps", flush=True)
        return (name, slew), (found, step)

    runs = variants(aged_text)
    jobs = [(knocked, ("fresh", None))] + [(knocked, (name, without(aged_text, removals))) for name, removals, _, _ in runs]
    jobs += [(along, (name, slew)) for slew in index_slews for name in netlists]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        try:
            done = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    measured = {key: value for key, value in done if isinstance(key, str)}
    index = {key: value for key, value in done if isinstance(key, tuple)}

    command = shlex.join(["scripts/clear_knockout.py", *(argv if argv is not None else sys.argv[1:])])
    Path(args.out).write_text(report(command, source_note(started), constants, runs, measured, gates(aged_text), index,
                                     index_slews))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
