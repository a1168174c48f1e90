"""Pieces of the deck templates in decks/, and ngspice runs with their retries.

ngspice can land a time point within rounding of a PWL corner and stop a transient with
"Timestep too small" (seen with a 2 to 4 ps step at clock slews 2, 4, 5 and 6 of the flip-flop
index). A deck of one transient is then run again whole with a smaller step. A deck of many
transients goes on past the one that stopped, so only the transients that stopped are run
again, in a retry folder of their own, and the others are read from the first run.
"""

import re

from .. import spice
from . import corners
from .corners import VDD, CharacteriseError

STEP_LIMITS = (2e-12, 4e-12)    # fixed maximum time step of a transient, by load
RETRIES = 2


def pwl(points, digits=6):
    return " ".join(f"{t:.{digits}g} {v:.6g}" for t, v in points)


def ramp_points(level_from, level_to, middle, ramp):
    return [(middle - ramp / 2, level_from), (middle + ramp / 2, level_to)]


def source_name(pin):
    return f"V{pin}"


def clear_pins(cell):
    """Asynchronous pins and the level that asserts them, from the ff or latch group."""
    group = cell.ff or cell.latch or {}
    found = {}
    for key in ("clear", "preset"):
        if key in group:
            text = group[key]
            match = re.fullmatch(r"(!?)(\w+)", text)
            if not match:
                raise CharacteriseError(f"cell {cell.name}: cannot read {key} {text!r}")
            found[match.group(2)] = 0 if match.group(1) else 1
    return found


def render(template, **fields):
    text = (corners.DECKS / template).read_text()
    return text.format(**fields)


def ports(subckt):
    return " ".join(subckt.pins)


def level_lines(cell, skip=()):
    return "\n".join(f"{source_name(pin)} {pin} 0 {VDD * level:g}"
                     for pin, level in cell.levels.items() if pin not in skip)


def load_lines(cell):
    return "\n".join(f"C{out} {out} 0 1f" for out in cell.outputs)


def max_step(load):
    """A tenth of the output slew we expect at this load, so that 20 and 80 percent
    crossings are read between close points (a 10 ps step reads a 15 ps slew as 17 ps),
    and at most 4 ps. Against a 1 ps step with reltol 1e-4 at 18.6 ps of clock slew, fresh
    sg13g2_dfrbp_1 was off by up to 1.0 ps of delay and 0.64 ps of transition from 12 fF up
    with the old 20 ps ceiling, and by 0.12 and 0.14 ps with 5 ps. A retry shrinks the step
    by 7 percent a time (alter_block)."""
    expected_slew = 15e-12 + load * 4e-12 / 1e-15
    return min(max(0.1 * expected_slew, STEP_LIMITS[0]), STEP_LIMITS[1])


def run_with_retry(make_deck, folder):
    """A deck of one transient, run again whole with a smaller step when it stops on its time
    step, at most RETRIES times; every other error stands."""
    for attempt in range(RETRIES + 1):
        place = folder if attempt == 0 else folder / f"retry{attempt}"
        try:
            return spice.run(make_deck(attempt), place), place, attempt
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                raise


def run_transients(make_deck, names, folder):
    """A deck of the named transients, then decks of those that stopped on their time step,
    with a smaller step, at most RETRIES times; every other error stands. make_deck(attempt,
    names) renders the transients given. Returns the folder to read each transient from, the
    results of the runs, and the attempts of each transient that was run again."""
    places, results, retries = {}, [], {}
    left = list(names)
    for attempt in range(RETRIES + 1):
        place = folder if attempt == 0 else folder / f"retry{attempt}"
        result = spice.run(make_deck(attempt, left), place, stops=True)
        results.append(result)
        if result.one("runs") != len(left):
            raise CharacteriseError(f"{place}: deck reported {result.one('runs')} runs, expected {len(left)}")
        foreign = set(result.stopped) - set(left)
        if foreign:
            raise spice.SpiceError(f"{place}: stopped transients {sorted(foreign)} are not in the deck")

        # a stopped transient's file holds the waveform up to the stop
        for name in left:
            if name in result.stopped:
                (place / name).unlink(missing_ok=True)
                retries[name] = attempt + 1
            else:
                places[name] = place
        left = [name for name in left if name in result.stopped]
        if not left:
            return places, results, retries
    raise spice.SpiceError(f"{place}: Timestep too small in {', '.join(left)} after {RETRIES} retries")


def alter_block(sources, loads, stop, name, vectors, attempt=0, measured_load=None, step=None):
    step = (step or max_step(max(loads.values()) if measured_load is None else measured_load)) * 0.93 ** attempt
    lines = [f'echo "TRANSIENT {name}"']
    lines += [f"alter @{source_name(pin).lower()}[pwl] = [ {pwl(points)} ]" for pin, points in sources.items()]
    lines += [f"alter C{out} = {load:.6g}" for out, load in loads.items()]
    lines += [f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
              f"wrdata {name} {' '.join(vectors)}",
              "destroy all"]
    return "\n".join(lines)


