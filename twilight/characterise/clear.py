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
from ..waveform import Edge
from .corners import VDD, CharacteriseError
from .decks import ramp_points
from .delay import half_period, run_loads

# (clock, data) while the clear pin falls. In the four-state runs of reports/clear_knockout.md
# (sg13g2_dfrbp_1, 18.6 ps and 2.507 ns, 1 fF, fresh and at five years) the data level moved no
# delay by more than 0.4 ps and the clock level moved it by up to 136 ps, so each run takes the
# two clock levels with data at 1.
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
    started = time.time()
    checked, cpu, retries = run_loads(cell, subckt, corner, setup, lambda load: clear_plan(cell, setup, slew, load),
                                      "clear.sp", pin, folder, step, pin=pin, slew_ps=f"{slew * 1e12:.4g}")
    tables = {}
    for j, measured, edges, wave in checked:
        for output in measured:
            mine = [edge for edge in clear_edges(edges) if edge.output == output]
            if len(mine) != len(SIDES):
                raise CharacteriseError(f"{folder}: {len(mine)} clear edges of {output}, expected {len(SIDES)}")
            for edge, side in zip(mine, SIDES):
                delay, transition = waveform.delay_and_slew(wave, pin, edge, VDD, setup.thresholds)
                kind = "rise" if edge.direction > 0 else "fall"
                for state in measured[output]:
                    tables.setdefault((output, kind), {}).setdefault(j, []).append(
                        (state, side_name(cell, side), delay, transition))
    return {"tables": tables, "seconds": time.time() - started, "cpu": cpu, "transients": len(checked),
            "retries": retries}
