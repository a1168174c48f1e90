"""The clear arc of sg13g2_dfrbp_1 at RESET_B slew 2.5074 ns and 1 fF from the deck of
scripts/clear_knockout.py, fresh and at five years, against clear_job."""

import importlib.util
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import ageing, cells, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_1"
SLEW = 2.5074e-9          # last point of index_1
LOAD = 1e-15
PS = 1e-12
ARCS = {"Q": "fall", "Q_N": "rise"}
CORNERS = ("tt", "aged_5y")


def load_script():
    spec = importlib.util.spec_from_file_location("clear_knockout", ROOT / "scripts" / "clear_knockout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


clear = load_script()


def side_of(text):
    pins = dict(re.findall(r"(\w+)=([01])", text))
    if sorted(pins) != ["CLK", "D"]:
        raise AssertionError(f"cannot read the side state {text!r}")
    return int(pins["CLK"]), int(pins["D"])


def close(ours, theirs):
    return abs(ours - theirs) <= max(0.01 * abs(theirs), 1 * PS)


@pytest.fixture(scope="module")
def own(tmp_path_factory):
    """The aged netlist and {corner: {(output, side): (delay, transition)}} of our own deck."""
    folder = tmp_path_factory.mktemp("clear_arc")
    aged = ageing.write_aged(CELL, 5, out=folder / "aged_5y" / f"{CELL}.sp")
    probes = [clear.Probe(SLEW, output, side) for output in ARCS for side in clear.SIDES]
    netlists = {"tt": kit.stdcell_spice(), "aged_5y": aged}

    def one(name):
        return clear.measure_netlist(netlists[name], probes, folder / name, f"{name}, second simulation")[0]

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(CORNERS, pool.map(one, CORNERS)))
    return aged, {name: {(probe.output, probe.side): value for probe, value in values.items()}
                  for name, values in found.items()}


def test_clock_high_is_slowest_and_five_years_is_faster(own):
    _, found = own
    for name in CORNERS:
        for output in ARCS:
            entries = {side: found[name][(output, side)] for side in clear.SIDES}
            for side, (delay, transition) in entries.items():
                print(f"{name} RESET_B->{output} {clear.side_name(side)}: delay {delay / PS:.2f} ps, "
                      f"transition {transition / PS:.2f} ps")

            # With CLK high the clear must flip the master node net6 and pass the open slave;
            # with CLK low it flips the slave alone. D moves either by well under 1 ps.
            slowest = max(entries, key=lambda side: entries[side][0])
            assert slowest[0] == 1, f"{name} {output}: slowest side state {clear.side_name(slowest)}"
            assert abs(entries[(1, 1)][0] - entries[(1, 0)][0]) < 0.1 * PS
            assert min(entries[(1, d)][0] for d in (0, 1)) > max(entries[(0, d)][0] for d in (0, 1)) + 100 * PS

    for output in ARCS:
        fresh, aged = (max(found[name][(output, side)][0] for side in clear.SIDES) for name in CORNERS)
        print(f"RESET_B->{output} at {SLEW / 1e-9:g} ns and 1 fF, slowest side state: fresh {fresh / PS:.2f} ps, "
              f"five years {aged / PS:.2f} ps")
        assert aged < fresh, output


def test_clear_job_against_a_second_simulation(own, tmp_path):
    from twilight.characterise import Corner, clear_job, corner, setup_from_header

    aged, found = own
    setup = replace(setup_from_header(constraints=False), slews=[SLEW], loads=[LOAD])
    subckt = netlist.read_subckt(kit.stdcell_spice(), CELL)
    places = {"tt": corner("tt"), "aged_5y": Corner("aged_5y", 5.0, aged)}

    def one(name):
        return clear_job(cells.get(CELL), subckt, places[name], setup, 0, tmp_path / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CORNERS, pool.map(one, CORNERS)))

    misses = []
    for name in CORNERS:
        for output, edge in ARCS.items():
            entries = results[name]["tables"][(output, edge)][0]
            theirs = {side_of(side): (delay, transition) for state, side, delay, transition in entries if state == "open"}
            assert set(theirs) <= set(clear.SIDES) and {side[0] for side in theirs} == {0, 1}, \
                f"{name} {output}: open side states {sorted(theirs)}"
            ours = {side: found[name][(output, side)] for side in clear.SIDES}

            # every side state clear_job ran, and the main entry: its slowest against our slowest of four
            pairs = [(clear.side_name(side), theirs[side], ours[side]) for side in sorted(theirs)]
            pairs.append(("slowest", max(theirs.values()), max(ours.values())))
            for label, other, mine in pairs:
                print(f"{name} RESET_B->{output} {label}: delay {other[0] / PS:.2f} against {mine[0] / PS:.2f} ps "
                      f"({(other[0] - mine[0]) / PS:+.2f}), transition {other[1] / PS:.2f} against "
                      f"{mine[1] / PS:.2f} ps ({(other[1] - mine[1]) / PS:+.2f})")
                for what, a, b in (("delay", mine[0], other[0]), ("transition", mine[1], other[1])):
                    if not close(a, b):
                        misses.append(f"{name} {output} {label} {what}: {b / PS:.2f} ps against {a / PS:.2f} ps")

            slowest = max(theirs, key=lambda side: theirs[side][0])
            assert slowest[0] == 1, f"{name} {output}: clear_job's slowest side state {clear.side_name(slowest)}"
    assert not misses, "\n".join(misses)
