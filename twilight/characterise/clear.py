"""Clear arcs: the asynchronous clear pin to each output, one clear-pin slew over the loads.

Each run stores a 1 with a clock edge, sets the clock and data pins to one side state and
lets the clear pin fall as the ramp of the slew, once for each side state. The
main table takes the slowest side state with the other output unloaded, as sign-off does for
an arc without a when condition; the fastest twin the fastest of every side and other-output
state.
"""

import re
import time

from .. import waveform
from ..waveform import Edge, NotWorking
from .corners import VDD, CharacteriseError
from .decks import alter_block, level_lines, load_lines, ports, ramp_points, render, run_with_retry, source_name
from .delay import half_period, output_loads

# (clock, data) while the clear pin falls. The data level moved no delay by more than 0.3 ps
# in a run of all four states (sg13g2_dfrbp_1, 2.507 ns, 1 fF, fresh and at five years), while
# the clock level moved it by 137 ps, so each run takes the two clock levels with data at 1.
SIDES = ((1, 1), (0, 1))
SETTLE_SIDE = 0.3e-9      # after the side pins move, before the clear ramp starts
RECOVER = 0.5e-9          # clear released to the next capturing edge


def side_name(cell, side):
    return f"{cell.clock}={side[0]} {cell.data[0]}={side[1]}"


def clear_pin(cell):
    """The clear pin of a flip-flop, which must be asserted low."""
    text = (cell.ff or {}).get("clear", "") if cell.kind == "ff" else ""
    match = re.fullmatch(r"!(\w+)", text)
    if not match:
        raise CharacteriseError(f"cell {cell.name}: clear arcs are built for flip-flops with an active-low clear, "
                                f"not {text!r}")
    return match.group(1)


def clear_plan(cell, setup, slew, load):
    """Sources, expected edges, stop time and settle start of one run: for each side state a
    capturing edge of 1, the side pins, the clear ramp, and the clear released again."""
    pin = clear_pin(cell)
    data = cell.data[0]
    if len(cell.data) > 1:
        raise CharacteriseError(f"cell {cell.name}: second data pin {cell.data[1]} is not driven by the clear deck yet")
    ramp = setup.ramp(slew)
    fast = setup.ramp(setup.slews[0])
    settle = half_period(fast, load)
    release = 0.1e-9

    clock, level, clear = [(0, 0)], [(0, VDD)], [(0, 0)] + ramp_points(0, VDD, release, fast)
    edges = []
    inverted = {out: cell.function[out] == "IQN" for out in cell.outputs}
    t = release + fast + RECOVER
    for clock_level, data_level in SIDES:
        # capture a 1
        capture = t
        clock += ramp_points(0, VDD, capture, fast)
        t = capture + settle
        for out in cell.outputs:
            edges.append(Edge(out, -1 if inverted[out] else 1, capture, t))

        # side pins, then the clear ramp
        if clock_level == 0:
            clock += ramp_points(VDD, 0, t, fast)
        if data_level == 0:
            level += ramp_points(VDD, 0, t, fast)
        fall = t + fast / 2 + SETTLE_SIDE + ramp / 2
        clear += ramp_points(VDD, 0, fall, ramp)
        released = fall + ramp / 2 + settle
        for out in cell.outputs:
            edges.append(Edge(out, 1 if inverted[out] else -1, fall, released, trigger=-1))

        # release, clock low and data high for the next capture
        clear += ramp_points(0, VDD, released, fast)
        if clock_level == 1:
            clock += ramp_points(VDD, 0, released, fast)
        if data_level == 0:
            level += ramp_points(0, VDD, released, fast)
        t = released + fast + RECOVER
    stop = t
    for points in (clock, level, clear):
        points.append((stop + 1e-9, points[-1][1]))
    sources = {cell.clock: clock, data: level, pin: clear}
    return sources, edges, stop, release + fast


def clear_edges(edges):
    """The clear edges of a plan, in side-state order per output."""
    return [edge for edge in edges if edge.trigger < 0]


def clear_job(cell, subckt, corner, setup, slew_index, folder, step=None):
    """Delay and transition of the clear arcs at one clear-pin slew over the loads, each edge
    as (other-output state, side state, delay, transition)."""
    pin = clear_pin(cell)
    slew = setup.slews[slew_index]
    largest = max(setup.loads)
    plans = []
    for j, load in enumerate(setup.loads):
        for k, (loads, measured) in enumerate(output_loads(cell, load, largest)):
            sources, edges, stop, settle_from = clear_plan(cell, setup, slew, max(loads.values()))
            plans.append((j, f"load{j}_{k}.txt", sources, loads, measured, stop, edges, settle_from))
    vectors = [f"v({pin})"] + [f"v({out})" for out in cell.outputs]
    driven = plans[0][2]
    stimulus = "\n".join(f"{source_name(name)} {name} 0 PWL(0 0 1 0)" for name in driven)

    def deck(attempt):
        runs = [alter_block(sources, loads, stop, name, vectors, attempt, setup.loads[j], step)
                for j, name, sources, loads, _, stop, _, _ in plans]
        return render("clear.sp", cell=cell.name, corner=corner.name, pin=pin, slew_ps=f"{slew * 1e12:.4g}",
                      netlist=corner.netlist(cell.name), vdd=VDD, levels=level_lines(cell, skip=driven),
                      stimulus=stimulus, ports=ports(subckt), loads=load_lines(cell), runs="\n\n".join(runs),
                      count=len(runs))

    started = time.time()
    result, folder, attempt = run_with_retry(deck, folder)
    if result.one("runs") != len(plans):
        raise CharacteriseError(f"{folder}: deck reported {result.one('runs')} runs, expected {len(plans)}")

    tables = {}
    for j, name, _, loads, measured, _, edges, settle_from in plans:
        wave = waveform.read(folder / name)
        try:
            waveform.check_function(wave, edges, VDD, settle_from)
        except NotWorking as error:
            raise NotWorking(f"{folder}/{name}: {error}") from None
        for output in measured:
            mine = [edge for edge in clear_edges(edges) if edge.output == output]
            if len(mine) != len(SIDES):
                raise CharacteriseError(f"{folder}/{name}: {len(mine)} clear edges of {output}, expected {len(SIDES)}")
            for edge, side in zip(mine, SIDES):
                delay, transition = waveform.delay_and_slew(wave, pin, edge, VDD, setup.thresholds)
                kind = "rise" if edge.direction > 0 else "fall"
                for state in measured[output]:
                    tables.setdefault((output, kind), {}).setdefault(j, []).append(
                        (state, side_name(cell, side), delay, transition))
    return {"tables": tables, "seconds": time.time() - started, "cpu": result.cpu_seconds, "transients": len(plans),
            "retries": attempt}
