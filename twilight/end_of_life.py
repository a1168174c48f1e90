"""End of life: the age at which a cell stops holding what it captured, and the device that fails first.

Each cell runs the clock-to-output deck at its fastest clock slew, lightest and heaviest load,
with the clock phase fixed: a stopped clock (100 ns in each level) and the longest phase of
the library's own decks. Ages are scanned on a half-year grid and bisected, under the kept
K anchor and under the other one. At the stopped-clock end of life every TDDB resistor and
every shift source is taken out in turn, and the removals that restore function are reported.
"""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import LABEL, ageing, cells, kit, netlist, sections, stress
from .characterise import BUILD, ROOT, Corner, clock_to_output_job, corner, half_period, setup_from_header
from .waveform import NotWorking

# A register file gates its clock for long stretches, so a stored level must hold for
# 100 ns in each clock level. Nothing switches for most of that time, so the maximum step
# grows to 500 ps; sg13g2_dfrbp_1 passes and fails at the same ages from 6.55 to 6.59
# years with a 100 ps step, at a third of the run time.
STOPPED_PHASE = 100e-9
STOPPED_STEP = 500e-12

# The longest library phase runs 58.7 ns a transient. At the library's own steps (2 ps at
# 1 fF) a check took about 60 s; at 20 ps it makes the same decisions at both anchors'
# boundaries of both cells (reports/end_of_life.md, from the scan at this step).
LONGEST_STEP = 20e-12

GRID_STEP = 0.5           # years
LAST_AGE = 10.0
RESOLUTION = 0.05
MAX_BISECTIONS = 20


class EndOfLifeError(Exception):
    pass


@dataclass
class Clock:
    name: str
    half: float           # seconds in each clock level
    step: float | None    # maximum time step, None for the library's own

    def describe(self):
        return f"{self.name} ({self.half * 1e9:.3g} ns a level)"


@dataclass
class Anchor:
    name: str
    model: ageing.Model


def clocks(setup):
    longest = max(half_period(setup.ramp(slew), load) for slew in setup.slews for load in setup.loads)
    return [Clock("stopped clock", STOPPED_PHASE, STOPPED_STEP), Clock("longest library phase", longest, LONGEST_STEP)]


def anchors():
    fitted = ageing.fit(ageing.read_tables())
    kept = ageing.calibrate(fitted)
    other = ageing.calibrate(fitted, anchor_years=ageing.table_age(fitted, kept))
    return [Anchor("five-year K anchor (kept)", kept),
            Anchor(f"K anchor at {other.anchor_years:.1f} years", other)]


# knock-outs on an aged netlist

def knock_out(text, part, device):
    """The aged netlist text with one device's TDDB resistor (part R) removed, or its
    shift source (part V) set to zero."""
    if part == "R":
        pattern = re.compile(rf"^R{re.escape(device)}_tddb .*\n", re.MULTILINE)
        replacement = ""
    elif part == "V":
        pattern = re.compile(rf"^(V{re.escape(device)}_dvth \S+ \S+ DC) \S+$", re.MULTILINE)
        replacement = r"\1 0.0000"
    else:
        raise EndOfLifeError(f"unknown part {part!r}: expected R or V")
    changed, count = pattern.subn(replacement, text)
    if count != 1:
        raise EndOfLifeError(f"aged netlist has {count} lines for {part} of {device}, expected one")
    return changed


def parts_of(text):
    """Every (part, device) that a knock-out can take out of an aged netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if re.fullmatch(r"R\S+_tddb", words[0] if words else ""):
            found.append(("R", words[0][1:-len("_tddb")]))
        elif re.fullmatch(r"V\S+_dvth", words[0] if words else "") and float(words[-1]) != 0.0:
            found.append(("V", words[0][1:-len("_dvth")]))
    return found


# function check at one age

def works_at(cell_name, years, setup, folder, clock, model=None, remove=None):
    """Function check of the clock-to-output deck with the clock phase fixed; age 0 is the
    kit's own netlist. remove = (part, device) takes that part out of the aged netlist."""
    run = Path(folder) / f"{years:g}y" / (f"{remove[0]}{remove[1]}" if remove else "all")
    if years:
        aged = ageing.write_aged(cell_name, years, out=run / "aged.sp", model=model)
        if remove:
            aged.write_text(knock_out(aged.read_text(), *remove))
        place = Corner(ageing.corner(years), years, aged)
    elif remove:
        raise EndOfLifeError("a knock-out needs an aged netlist")
    else:
        place = corner("tt")
    reference = replace(setup, slews=setup.slews[:1], loads=[setup.loads[0], setup.loads[-1]])
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell_name)
    try:
        clock_to_output_job(cells.get(cell_name), subckt, place, reference, 0, run / "deck",
                            half=clock.half, step=clock.step)
    except NotWorking as error:
        return False, str(error)
    return True, ""


# search over age

def bisect(check, low, high, reason, resolution=RESOLUTION, limit=MAX_BISECTIONS):
    """Narrow [low works, high fails] to the resolution; returns (high, reason of high)."""
    steps = 0
    while high - low > resolution:
        if steps == limit:
            raise EndOfLifeError(f"bisection did not reach {resolution:g} years in {limit} steps "
                                 f"(still {low:g} to {high:g})")
        steps += 1
        middle = round((low + high) / 2, 4)
        if not low < middle < high:
            raise EndOfLifeError(f"bisection between {low:g} and {high:g} years does not narrow")
        works, why = check(middle)
        if works:
            low = middle
        else:
            high, reason = middle, why
    return high, reason


def gallop(check, works_at_age, resolution=RESOLUTION, last=LAST_AGE):
    """First failing age above an age that works, to the resolution, or None if the check
    holds up to the last age: steps of the resolution doubling each time, then bisection
    of the last step."""
    low, step = works_at_age, resolution
    while low < last:
        high = round(min(low + step, last), 4)
        works, why = check(high)
        if not works:
            return bisect(check, low, high, why, resolution)[0]
        low, step = high, 2 * step
    return None


def age_of(cell_name, check, pool, step=GRID_STEP, last=LAST_AGE):
    """First age (to the resolution) at which the check fails, or None if it holds to the last.

    A cell that fails fresh, or works again after its first failure, is an error: the
    model or the deck is wrong, not the cell."""
    grid = [round(step * k, 4) for k in range(int(round(last / step)) + 1)]
    results = dict(zip(grid, pool.map(check, grid)))
    if not results[0.0][0]:
        raise EndOfLifeError(f"{cell_name} does not work fresh: {results[0.0][1]}")
    failing = [age for age in grid if not results[age][0]]
    if not failing:
        return None, ""
    first = failing[0]
    revived = [age for age in grid if age > first and results[age][0]]
    if revived:
        raise EndOfLifeError(f"{cell_name} stops working at {first:g} years and works again at {revived[0]:g} years")
    return bisect(lambda years: pool.submit(check, years).result(), first - step, first, results[first][1])


@dataclass
class Life:
    cell: str
    clock: Clock
    anchor: Anchor
    age: float | None
    reason: str


@dataclass
class Removal:
    part: str
    device: str
    restores: bool
    tsp: float
    r_gd: float | None
    dvth: float
    later: float | None = None      # end of life without this part, None if it works at the last age


def removals(cell_name, years, setup, clock, model, pool, folder):
    """Every TDDB resistor and shift source taken out in turn at one age, and for each
    removal that restores function, the end of life without that part."""
    probe = ageing.write_aged(cell_name, years, out=Path(folder) / "parts.sp", model=model)
    parts = parts_of(probe.read_text())
    if not parts:
        raise EndOfLifeError(f"{probe}: no TDDB resistor or shift source to take out")
    rows = {row.device: row for row in stress.read_report(ROOT / "reports" / "stress" / f"{cell_name}.md")}

    def check(part):
        return lambda age: works_at(cell_name, age, setup, folder, clock, model, part)

    results = pool.map(lambda part: check(part)(years), parts)
    found = []
    for (part, device), (works, _) in zip(parts, results):
        row = rows[device]
        found.append(Removal(part, device, works, row.tsp, model.r_gd(row.tsp, years),
                             model.dvth(row.tsp, row.tswp, years)))

    # how far each restoring removal moves the end of life: steps that double from the
    # resolution up to the first failure, then bisection
    def later(removal):
        one = check((removal.part, removal.device))
        return gallop(lambda age: pool.submit(one, age).result(), years)

    restoring = [removal for removal in found if removal.restores]
    with ThreadPoolExecutor(max(1, len(restoring))) as searches:
        for removal, age in zip(restoring, searches.map(later, restoring)):
            removal.later = age
    return found


def scan(cell_name, setup, jobs=1):
    """End of life of one cell under every clock and anchor, and the removals at the
    stopped-clock age under the kept anchor."""
    folder = BUILD / "runs" / cell_name / "end_of_life"
    if folder.exists():
        shutil.rmtree(folder)
    cases = [(clock, anchor) for anchor in anchors() for clock in clocks(setup)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool, ThreadPoolExecutor(len(cases)) as searches:
        # the cases search side by side, and every ngspice run goes through the one pool
        def search(index):
            clock, anchor = cases[index]
            place = folder / f"case{index}"
            age, reason = age_of(cell_name, lambda years: works_at(cell_name, years, setup, place, clock, anchor.model),
                                 pool)
            return Life(cell_name, clock, anchor, age, reason)

        lives = list(searches.map(search, range(len(cases))))

        first = lives[0]
        knocked = []
        if first.age is not None:
            knocked = removals(cell_name, first.age, setup, first.clock, first.anchor.model, pool,
                               folder / "removals")
    return lives, knocked


# report

def ohms(value):
    return "none" if value is None else f"{ageing.format_ohms(value)}Ohm"


NAME = "end-of-life"
HEAD = sections.head(NAME, "End of life", [
    f"Under the {LABEL}, each age is the first at which the clock-to-output deck (fastest clock slew, 1 fF and "
    "300 fF, data changing half way through each high phase) fails its function check, found on a half-year grid "
    "and bisected to 0.05 years. The check asks every captured level to stand at the end of the high phase after "
    "its edge and at the next rising edge, with no extra output crossing. The library decks keep their own phases, "
    "of which the longest is given here.",
    "At the stopped-clock end of life under the kept anchor, each TDDB resistor and each threshold shift source of "
    "the aged netlist is taken out in turn, one at a time, and the function check is run again. Under \"Device "
    "that fails first\", the first table names the removals that move the end of life furthest, where several "
    "within the 0.05-year resolution of the best share the place. The second lists every removal that restores "
    "function, with the device's stress, R_GD and shift at the end of life and the end of life without that part "
    "(bisected between the end of life and ten years).",
    "Each cell has its own section, from the runs in build/runs/CELL/end_of_life of the run it names."])


def cell_section(name, lives, knocked, command, run=""):
    lines = ["| cell | clock | K anchor | works at 10 years | end of life (years) | first failure seen |",
             "|---|---|---|---|---|---|"]
    for life in lives:
        age = "beyond 10" if life.age is None else f"{life.age:.2f}"
        seen = life.reason.split(": ", 1)[-1] if life.reason else ""
        lines.append(f"| {name} | {life.clock.describe()} | {life.anchor.name} | "
                     f"{'yes' if life.age is None else 'no'} | {age} | {seen} |")
    lines += ["", "### Device that fails first", "",
              "| cell | end of life (years) | fails first: removals that move it furthest | to (years) |",
              "|---|---|---|---|"]
    restoring = sorted((removal for removal in knocked if removal.restores),
                       key=lambda removal: (-(removal.later or math.inf), removal.device, removal.part))
    if lives[0].age is None:
        lines.append(f"| {name} | beyond 10 | | |")
    elif not restoring:
        lines.append(f"| {name} | {lives[0].age:.2f} | no single removal of {len(knocked)} restores function | |")
    else:
        best = restoring[0].later or math.inf
        first = [removal for removal in restoring if (removal.later or math.inf) >= best - RESOLUTION]
        named = ", ".join(f"{'resistor' if removal.part == 'R' else 'shift'} of {removal.device}"
                          for removal in first)
        lines.append(f"| {name} | {lives[0].age:.2f} | {named} | "
                     f"{'beyond 10' if best == math.inf else f'{best:.2f}'} |")
    if lives[0].age is not None:
        lines += ["", "| cell | age (years) | removed | device | TSP | R_GD | dVth (mV) | end of life without it "
                  "(years) |", "|---|---|---|---|---|---|---|---|"]
        for removal in restoring:
            kind = "TDDB resistor" if removal.part == "R" else "shift source"
            later = "beyond 10" if removal.later is None else f"{removal.later:.2f}"
            lines.append(f"| {name} | {lives[0].age:.2f} | {kind} | {removal.device} | {removal.tsp:g} | "
                         f"{ohms(removal.r_gd)} | {removal.dvth * 1e3:.1f} | {later} |")
        lines.append(f"| {name} | {lives[0].age:.2f} | {len(knocked) - len(restoring)} other removals "
                     f"of {len(knocked)} | | | | | still fails |")
    return sections.section(name, command, run, lines)


def report(results, cell_names, run="", kept=None):
    """The report with a section of each cell given, and the sections of kept for every other cell."""
    command = f"twilight checks end-of-life --cells {' '.join(cell_names)}"
    found = dict(kept or {})
    for name in cell_names:
        found[name] = cell_section(name, *results[name], command, run)
    return sections.join(HEAD, found)


def command(args):
    setup = setup_from_header()
    kept = sections.read(args.report, NAME)
    results = {}
    for name in args.cells:
        cells.get(name)
        results[name] = scan(name, setup, jobs=args.jobs)
        for life in results[name][0]:
            print(f"{name}, {life.clock.describe()}, {life.anchor.name}: "
                  f"{'works at 10 years' if life.age is None else f'end of life {life.age:.2f} years'}")
    sections.write(args.report, report(results, args.cells, args.made_by, kept))
    print(f"wrote {args.report}, keeping the sections of "
          f"{', '.join(sorted(set(kept) - set(args.cells))) or 'no other cell'}")
    return 0
