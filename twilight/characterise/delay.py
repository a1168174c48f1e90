"""Clock-to-output delay and transition: one clock slew over the loads, each load with its
other-output states."""

import time

from .. import waveform
from ..waveform import Edge, NotWorking
from .corners import VDD, CharacteriseError
from .decks import (alter_block, clear_pins, level_lines, load_lines, ports, ramp_points, render, run_transients,
                    source_name)

def half_period(ramp, load):
    """Half clock period long enough for the slowest output to settle at this load."""
    return 1e-9 + ramp + load * 15e-9 / 1e-12


def delay_plan(cell, setup, slew, load, half=None):
    """Sources and expected edges for one load: a clear, then edges capturing 1, 0, 1.

    Each captured level must still stand at the end of the high phase that follows its
    edge and at the next edge. half sets the clock phase (the end-of-life scan stops
    the clock this way); by default it follows the slew and load."""
    clears = clear_pins(cell)
    if cell.kind != "ff" or len(cell.data) < 1:
        raise CharacteriseError(f"cell {cell.name}: clock-to-output runs are built for flip-flops only")
    data = cell.data[0]
    ramp = setup.ramp(slew)
    fast = setup.ramp(setup.slews[0])
    half = half or half_period(ramp, load)
    release = 0.1e-9

    first = release + 0.5e-9 + ramp
    edges_at = [first + 2 * half * k for k in range(3)]
    ends = edges_at[1:] + [edges_at[-1] + 2 * half]
    stop = ends[-1] + 0.05e-9

    clock = [(0, 0)]
    for t in edges_at:
        clock += ramp_points(0, VDD, t, ramp) + ramp_points(VDD, 0, t + half, ramp)
    clock.append((stop + 1e-9, 0))

    captured = [1, 0, 1]
    level = [(0, VDD)]
    for t, now, after in zip(edges_at, captured, captured[1:]):
        level += ramp_points(now * VDD, after * VDD, t + half / 2, fast)
    level.append((stop + 1e-9, VDD))

    sources = {cell.clock: clock, data: level}
    for pin, asserted in clears.items():
        rest = cell.levels[pin] * VDD
        sources[pin] = [(0, asserted * VDD)] + ramp_points(asserted * VDD, rest, release, fast) + [(stop + 1e-9, rest)]
    for pin in cell.data[1:]:
        raise CharacteriseError(f"cell {cell.name}: second data pin {pin} is not driven by the delay deck yet")

    edges = []
    for output in cell.outputs:
        inverted = cell.function[output] == "IQN"
        for k, t in enumerate(edges_at):
            rises = (captured[k] == 1) != inverted
            edges.append(Edge(output, 1 if rises else -1, t, ends[k], holds=(t + half,)))
    return sources, edges, stop, release + fast


# Other-output states of a delay entry: every other output unloaded (the main library, and
# the common use), at the table load, and at the largest table load. Loading Q_N speeds
# both Q edges of sg13g2_dfrbp_2 (reports/output_loading.md), so the fastest twin takes
# the fastest of the three.
OPEN, EQUAL, LARGEST = "open", "equal", "largest"
OTHER_STATES = (OPEN, EQUAL, LARGEST)


def output_loads(cell, load, largest):
    """Runs of one table load, as (load per output, states per measured output).

    A one-output cell has its one run. A cell with more outputs has, per measured
    output, a run with every other output unloaded and a run with them at the largest
    table load, and one run with every output at the table load. At the largest load
    that equal run is the largest-load run as well."""
    if len(cell.outputs) == 1:
        return [({cell.outputs[0]: load}, {cell.outputs[0]: (OPEN,)})]
    runs = [({out: load if out == measured else 0.0 for out in cell.outputs}, {measured: (OPEN,)})
            for measured in cell.outputs]
    equal_states = (EQUAL, LARGEST) if load == largest else (EQUAL,)
    runs.append(({out: load for out in cell.outputs}, {out: equal_states for out in cell.outputs}))
    if load != largest:
        runs += [({out: load if out == measured else largest for out in cell.outputs}, {measured: (LARGEST,)})
                 for measured in cell.outputs]
    return runs


def run_loads(cell, subckt, corner, setup, plan, template, trigger, folder, step=None, options="", **fields):
    """One deck of a slew over the loads, each load with its other-output runs, as the clock
    arcs and the clear arcs run it: plan(load) gives the sources, edges, stop and settle start
    of a run. Returns the (load index, measured states, edges, waveform) of every run after
    its function check, the ngspice CPU seconds of the deck and its retries, and the attempts
    of each transient that was run again."""
    largest = max(setup.loads)
    plans = []
    for j, load in enumerate(setup.loads):
        for k, (loads, measured) in enumerate(output_loads(cell, load, largest)):
            sources, edges, stop, settle_from = plan(max(loads.values()))
            plans.append((j, f"load{j}_{k}.txt", sources, loads, measured, stop, edges, settle_from))
    vectors = [f"v({trigger})"] + [f"v({out})" for out in cell.outputs]
    driven = plans[0][2]
    stimulus = "\n".join(f"{source_name(pin)} {pin} 0 PWL(0 0 1 0)" for pin in driven)

    def deck(attempt, names):
        runs = [alter_block(sources, loads, stop, name, vectors, attempt, setup.loads[j], step)
                for j, name, sources, loads, _, stop, _, _ in plans if name in names]
        return render(template, cell=cell.name, corner=corner.name, netlist=corner.netlist(cell.name), vdd=VDD,
                      levels=level_lines(cell, skip=driven), stimulus=stimulus,
                      ports=ports(subckt), loads=load_lines(cell), runs="\n\n".join([options] * bool(options) + runs),
                      count=len(runs), **fields)

    places, results, retries = run_transients(deck, [plan[1] for plan in plans], folder)
    checked = []
    for j, name, _, _, measured, _, edges, settle_from in plans:
        wave = waveform.read(places[name] / name)
        try:
            waveform.check_function(wave, edges, VDD, settle_from)
        except NotWorking as error:
            raise NotWorking(f"{places[name]}/{name}: {error}") from None
        checked.append((j, measured, edges, wave))
    return checked, sum(result.cpu_seconds for result in results), retries


def clock_to_output_job(cell, subckt, corner, setup, slew_index, folder, half=None, step=None, options=""):
    """Delay and slew tables of one clock slew over the loads, each edge as (other-output
    state, delay, slew). half and step fix the clock phase and the maximum time step, for
    the end-of-life scan and the step check, which also gives ngspice options; otherwise the
    clock phase follows the largest load of the run, so that an output at the largest load
    settles too."""
    slew = setup.slews[slew_index]
    started = time.time()
    checked, cpu, retries = run_loads(cell, subckt, corner, setup,
                                      lambda load: delay_plan(cell, setup, slew, load, half), "delay.sp",
                                      cell.clock, folder, step, options, slew_ps=f"{slew * 1e12:.4g}")
    tables = {}
    for j, measured, edges, wave in checked:
        for edge in edges:
            if edge.output not in measured:
                continue
            delay, transition = waveform.delay_and_slew(wave, cell.clock, edge, VDD, setup.thresholds)
            kind = "rise" if edge.direction > 0 else "fall"
            for state in measured[edge.output]:
                tables.setdefault((edge.output, kind), {}).setdefault(j, []).append((state, delay, transition))
    return {"tables": tables, "seconds": time.time() - started, "cpu": cpu, "transients": len(checked),
            "retries": retries}
