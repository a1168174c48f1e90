"""Input pin capacitance as charge over swing, less the current of an aged cell's TDDB resistors."""

import itertools
import time
from pathlib import Path

from .. import netlist, spice, waveform
from .corners import VDD, CharacteriseError
from .decks import alter_block, level_lines, load_lines, ports, ramp_points, render, source_name

SETTLE = 1e-9             # capacitance window after a ramp


def side_states(cell, pin):
    switching = [p for p in [cell.clock] + cell.data if p != pin]
    return [dict(zip(switching, values)) for values in itertools.product((0, 1), repeat=len(switching))]


def resistors_on(path, cell, pin):
    """TDDB resistors with a terminal on the pin, as (other node, ohms), from an aged netlist."""
    found = []
    subckt_lines = Path(path).read_text().splitlines()
    for number, line in enumerate(subckt_lines, 1):
        words = line.split()
        if not words or not words[0].upper().startswith("R"):
            continue
        if len(words) != 4:
            raise CharacteriseError(f"{path}:{number}: cannot read resistor {line.strip()!r}")
        a, b, value = words[1], words[2], words[3]
        if pin not in (a, b):
            continue
        try:
            ohms = netlist.spice_number(value)
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read resistor {line.strip()!r}") from None
        found.append((b if a == pin else a, ohms))
    return found


def capacitance_job(cell, subckt, corner, setup, pin, folder):
    slew = setup.slews[0]
    ramp = setup.ramp(slew)
    rest = cell.levels.get(pin, 0)
    t_first = 0.5e-9
    t_second = t_first + ramp + SETTLE + 0.5e-9
    stop = t_second + ramp + SETTLE + 0.1e-9

    resistors = [] if corner.years == 0 else resistors_on(corner.netlist(cell.name), cell, pin)
    vectors = [f"v({pin})", f"i({source_name(pin)})"] + [f"v(xdut.{node})" for node, _ in resistors]

    runs, states = [], side_states(cell, pin)
    for k, state in enumerate(states):
        sources = {pin: [(0, rest * VDD)] + ramp_points(rest * VDD, (1 - rest) * VDD, t_first, ramp)
                   + ramp_points((1 - rest) * VDD, rest * VDD, t_second, ramp) + [(stop + 1e-9, rest * VDD)]}
        for other, value in state.items():
            sources[other] = [(0, value * VDD), (stop + 1e-9, value * VDD)]
        runs.append(alter_block(sources, {out: 1e-15 for out in cell.outputs}, stop, f"state{k}.txt", vectors))

    switching = [pin] + list(states[0])
    stimulus = "\n".join(f"{source_name(p)} {p} 0 PWL(0 0 1 0)" for p in switching)
    deck = render("pin_cap.sp", cell=cell.name, corner=corner.name, pin=pin,
                  netlist=corner.netlist(cell.name), vdd=VDD,
                  levels=level_lines(cell, skip=switching), stimulus=stimulus,
                  ports=ports(subckt), loads=load_lines(cell), runs="\n\n".join(runs), count=len(runs))
    started = time.time()
    result = spice.run(deck, folder)
    if result.one("runs") != len(runs):
        raise CharacteriseError(f"{folder}: deck reported {result.one('runs')} runs, expected {len(runs)}")

    measured = []
    for k, state in enumerate(states):
        wave = waveform.read(folder / f"state{k}.txt")
        # the source's current is positive into its + terminal, so the pin draws -i
        drawn = -wave[f"i({source_name(pin)})"]
        leak = sum((wave[f"v({pin})"] - wave[f"v(xdut.{node})"]) / ohms for node, ohms in resistors)
        capacitive = drawn - leak if resistors else drawn
        first = waveform.charge(wave.time, capacitive, t_first - ramp, t_first + ramp + SETTLE) / VDD
        second = waveform.charge(wave.time, capacitive, t_second - ramp, t_second + ramp + SETTLE) / VDD
        rise, fall = (first, -second) if rest == 0 else (second, -first)
        dc = max(abs(waveform.value_at(wave.time, drawn, t_first - ramp)),
                 abs(waveform.value_at(wave.time, drawn, t_second - ramp)))
        measured.append({"state": state, "rise": rise, "fall": fall, "dc_current": dc})
    return {"pin": pin, "states": measured, "seconds": time.time() - started, "cpu": result.cpu_seconds,
            "transients": len(runs)}


