"""Deck plans, the function check on aged cells (R2), the PMOS-sign point (R1) and aged capacitance (R9)."""

import re
import tomllib
from contextlib import nullcontext
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import ageing, cells, characterise, cli, constraint, kit, liberty, netlist, spice
from twilight.characterise import Corner, clock_to_output_job, capacitance_job
from twilight.waveform import NotWorking

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def setup():
    return characterise.setup_from_header()


@pytest.fixture(scope="module")
def subckt():
    return netlist.read_subckt(kit.stdcell_spice(), CELL)


def point(setup, slew, loads):
    return replace(setup, slews=[slew], loads=loads)


# plans

def test_clear_pins():
    assert characterise.clear_pins(cells.get(CELL)) == {"RESET_B": 0}
    bad = replace(cells.get(CELL), ff={"clocked_on": "CLK", "next_state": "D", "clear": "!(RESET_B)"})
    with pytest.raises(characterise.CharacteriseError, match="cannot read clear"):
        characterise.clear_pins(bad)


def test_side_states_cover_the_other_switching_pins():
    cell = cells.get(CELL)
    assert characterise.side_states(cell, "D") == [{"CLK": 0}, {"CLK": 1}]
    assert len(characterise.side_states(cell, "RESET_B")) == 4


def test_delay_plan_edges(setup):
    cell = cells.get(CELL)
    sources, edges, stop, settle_from = characterise.delay_plan(cell, setup, setup.slews[0], setup.loads[0])
    q = [(e.direction, e.start) for e in edges if e.output == "Q"]
    q_n = [(e.direction, e.start) for e in edges if e.output == "Q_N"]
    assert [d for d, _ in q] == [1, -1, 1]
    assert [d for d, _ in q_n] == [-1, 1, -1]
    assert [t for _, t in q] == [t for _, t in q_n]
    assert all(e.end > e.start for e in edges) and stop > max(e.end for e in edges)
    assert set(sources) == {"CLK", "D", "RESET_B"}
    assert sources["RESET_B"][0] == (0, 0)


# other-output states

def test_output_loads_of_a_two_output_cell():
    cell = cells.get(CELL)
    runs = characterise.output_loads(cell, 39e-15, 300e-15)
    assert runs == [
        ({"Q": 39e-15, "Q_N": 0.0}, {"Q": ("open",)}),
        ({"Q": 0.0, "Q_N": 39e-15}, {"Q_N": ("open",)}),
        ({"Q": 39e-15, "Q_N": 39e-15}, {"Q": ("equal",), "Q_N": ("equal",)}),
        ({"Q": 39e-15, "Q_N": 300e-15}, {"Q": ("largest",)}),
        ({"Q": 300e-15, "Q_N": 39e-15}, {"Q_N": ("largest",)}),
    ]
    # at the largest load the equal run is the largest-load run too
    last = characterise.output_loads(cell, 300e-15, 300e-15)
    assert len(last) == 3 and last[2][1] == {"Q": ("equal", "largest"), "Q_N": ("equal", "largest")}


def test_output_loads_of_a_one_output_cell():
    cell = replace(cells.get(CELL), outputs=["Q"])
    assert characterise.output_loads(cell, 39e-15, 300e-15) == [({"Q": 39e-15}, {"Q": ("open",)})]


def labelled_outcome(states):
    """One slew, one load, the given (state, delay, slew) edges in every entry."""
    outcome = characterise.Outcome(CELL, "tt")
    outcome.delay[0] = {(out, kind): {0: list(states)} for out in ("Q", "Q_N") for kind in ("rise", "fall")}
    return outcome


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_main_table_takes_the_slowest_open_edge_and_the_twin_the_fastest_of_all(setup, order):
    # equal is slower than open here, and largest faster, so neither table can hold the other's pick
    states = [("open", 3.0e-10, 4.0e-11), ("open", 3.1e-10, 4.2e-11),
              ("equal", 3.3e-10, 3.9e-11), ("largest", 2.5e-10, 5.0e-11)]
    if order == "reversed":
        states.reverse()
    one = replace(setup, slews=setup.slews[:1], loads=setup.loads[:1])
    main = characterise.tables_of(labelled_outcome(states), one)
    twin = characterise.tables_of(labelled_outcome(states), one, fastest=True)
    assert main[0]["tables"]["cell_rise"] == [[3.1e-10]]
    assert main[0]["tables"]["rise_transition"] == [[4.2e-11]]
    assert twin[0]["tables"]["cell_fall"] == [[2.5e-10]]
    assert twin[0]["tables"]["fall_transition"] == [[3.9e-11]]


def test_other_output_states_keep_both_edges(setup):
    states = [("open", 3.0e-10, 4e-11), ("open", 3.1e-10, 4e-11), ("equal", 2.9e-10, 4e-11),
              ("largest", 2.5e-10, 3.5e-11), ("largest", 2.4e-10, 4.5e-11)]
    one = replace(setup, slews=setup.slews[:1], loads=setup.loads[:1])
    found = {(e["pin"], e["kind"], e["state"]): e for e in characterise.other_output_of(labelled_outcome(states), one)}
    assert len(found) == 12
    assert found[("Q", "rise", "open")]["delay_max"] == [[3.1e-10]]
    assert found[("Q", "rise", "largest")]["delay_min"] == [[2.4e-10]]
    assert found[("Q_N", "fall", "largest")]["transition_max"] == [[4.5e-11]]
    assert found[("Q_N", "fall", "largest")]["transition_min"] == [[3.5e-11]]


@pytest.mark.parametrize("missing", ["open", "largest"])
def test_entry_without_a_state_fails(setup, missing):
    states = [(state, 3.0e-10, 4e-11) for state in ("open", "equal", "largest") if state != missing]
    one = replace(setup, slews=setup.slews[:1], loads=setup.loads[:1])
    with pytest.raises(characterise.CharacteriseError, match=f"no run with the other output {missing}"):
        characterise.tables_of(labelled_outcome(states), one, fastest=True)


def test_wrong_corner_name_fails():
    with pytest.raises(characterise.CharacteriseError, match="unknown corner"):
        characterise.corner("aged_five_years")


# R2: a dead cell is a result

def test_ten_year_cell_does_not_work(setup, subckt, tmp_path):
    aged = Corner("aged_10y", 10, CASES / "sg13g2_dfrbp_1_aged_10y.sp")
    with pytest.raises(NotWorking):
        clock_to_output_job(cells.get(CELL), subckt, aged, point(setup, setup.slews[0], setup.loads[:1]), 0, tmp_path)


def test_five_year_cell_characterises(setup, subckt, tmp_path):
    aged = Corner("aged_5y", 5, CASES / "sg13g2_dfrbp_1_aged_5y.sp")
    result = clock_to_output_job(cells.get(CELL), subckt, aged,
                                 point(setup, setup.slews[0], [setup.loads[0], setup.loads[-1]]), 0, tmp_path)
    assert set(result["tables"]) == {("Q", "rise"), ("Q", "fall"), ("Q_N", "rise"), ("Q_N", "fall")}


# R1: the point that sees a PMOS shift of the wrong sign

def test_pmos_sign_point(setup, subckt, tmp_path):
    case = tomllib.loads((CASES / "r1_point.toml").read_text())
    here = point(setup, case["slew_ps"] * 1e-12, [case["load_ff"] * 1e-15])
    netlist_path = ageing.write_aged(CELL, case["years"], out=tmp_path / "aged.sp")
    delays = {}
    for name, corner in (("fresh", Corner("tt", 0)), ("aged", Corner(f"aged_{case['years']}y", case["years"], netlist_path))):
        result = clock_to_output_job(cells.get(CELL), subckt, corner, here, 0, tmp_path / name)
        delays[name] = max(d for state, d, _ in result["tables"][(case["output"], case["edge"])][0] if state == "open")
    assert delays["aged"] > delays["fresh"], \
        f"aged PMOS is not weaker: CLK to Q rise at 300 fF is {delays['aged']:.4g} s aged, {delays['fresh']:.4g} s fresh"


# R9: aged capacitance with the resistor current taken out, against a second simulation

def test_aged_capacitance_against_netlist_without_resistors(setup, subckt, tmp_path):
    aged = CASES / "sg13g2_dfrbp_1_aged_5y.sp"
    lines = aged.read_text().splitlines()
    assert any(line.startswith("R") for line in lines)
    stripped = tmp_path / "no_resistors.sp"
    stripped.write_text("\n".join(line for line in lines if not line.startswith("R")) + "\n")

    cell = cells.get(CELL)
    with_resistors = capacitance_job(cell, subckt, Corner("aged_5y", 5, aged), setup, "RESET_B", tmp_path / "r")
    without = capacitance_job(cell, subckt, Corner("aged_5y", 5, stripped), setup, "RESET_B", tmp_path / "plain")
    for a, b in zip(with_resistors["states"], without["states"]):
        assert a["dc_current"] > 50e-6 > 1e-6 > b["dc_current"]
        # the resistors also move the internal nodes a little, so the two agree to 10 percent, not exactly;
        # a factor of two or a swapped edge would be far outside
        assert a["rise"] == pytest.approx(b["rise"], rel=0.10)
        assert a["fall"] == pytest.approx(b["fall"], rel=0.10)


# other-output states against a hand-written deck

TWO = "sg13g2_dfrbp_2"


def hand_run(folder, loads):
    """The deck of tests/cases/other_output.sp with a capacitor per loaded output; others open."""
    lines = "\n".join(f"C{pin} {pin} 0 {value * 1e15:g}f" for pin, value in loads.items())
    deck = (CASES / "other_output.sp").read_text().format(cell=TWO, netlist=kit.stdcell_spice(), loads=lines)
    result = spice.run(deck, folder)
    assert result.one("q_one") > 1.08 and result.one("q_zero") < 0.12
    return result


def main_entry(result, output, kind, state="open"):
    return max(d for s, d, _ in result["tables"][(output, kind)][0] if s == state)


def test_open_and_equal_states_against_a_second_simulation(setup, tmp_path):
    """sg13g2_dfrbp_2 at 18.6 ps and 64.8 fF, every output edge with the other output open,
    and Q with Q_N equally loaded (the loading of sign-off's direct runs)."""
    load = 64.8e-15
    here = point(setup, setup.slews[0], [load])
    subckt = netlist.read_subckt(kit.stdcell_spice(), TWO)
    result = clock_to_output_job(cells.get(TWO), subckt, Corner("tt", 0), here, 0, tmp_path / "job")

    q_alone = hand_run(tmp_path / "q", {"Q": load})
    q_n_alone = hand_run(tmp_path / "q_n", {"Q_N": load})
    both = hand_run(tmp_path / "both", {"Q": load, "Q_N": load})
    expected = {
        ("Q", "rise", "open"): max(q_alone.one("q_rise_1"), q_alone.one("q_rise_2")),
        ("Q", "fall", "open"): q_alone.one("q_fall"),
        ("Q_N", "rise", "open"): q_n_alone.one("q_n_rise"),
        ("Q_N", "fall", "open"): max(q_n_alone.one("q_n_fall_1"), q_n_alone.one("q_n_fall_2")),
        ("Q", "fall", "equal"): both.one("q_fall"),
    }
    for (output, kind, state), direct in expected.items():
        assert main_entry(result, output, kind, state) == pytest.approx(direct, rel=0.005), (output, kind, state)

    # Q_N equally loaded speeds Q fall by about 11 ps here, so the states are told apart
    assert expected[("Q", "fall", "open")] - expected[("Q", "fall", "equal")] > 5e-12


def test_twin_holds_the_other_output_at_the_largest_load(setup, tmp_path):
    """sg13g2_dfrbp_2, Q rise, 18.6 ps, Q at 1 fF: Q_N at the largest table load is the fastest."""
    here = point(setup, setup.slews[0], [1e-15, 300e-15])
    subckt = netlist.read_subckt(kit.stdcell_spice(), TWO)
    outcome = characterise.Outcome(TWO, "tt")
    outcome.delay[0] = clock_to_output_job(cells.get(TWO), subckt, Corner("tt", 0), here, 0, tmp_path / "job")["tables"]
    main = characterise.tables_of(outcome, here)
    twin = characterise.tables_of(outcome, here, fastest=True)
    for main_arc, twin_arc in zip(main, twin):
        for name, rows in main_arc["tables"].items():
            for main_row, twin_row in zip(rows, twin_arc["tables"][name]):
                assert all(t <= m for t, m in zip(twin_row, main_row)), (main_arc["pin"], name)

    # Q_N swept over the review's loads: Q rise falls steadily, and the twin holds the far end
    sweep = {}
    for load in (0.0, 1e-15, 20e-15, 300e-15):
        loads = {"Q": 1e-15} if load == 0 else {"Q": 1e-15, "Q_N": load}
        run = hand_run(tmp_path / f"q_n_{load * 1e15:g}f", loads)
        sweep[load] = min(run.one("q_rise_1"), run.one("q_rise_2"))
    delays = list(sweep.values())
    assert all(later < earlier for earlier, later in zip(delays, delays[1:])), delays
    assert twin[0]["tables"]["cell_rise"][0][0] == pytest.approx(sweep[300e-15], rel=0.005)
    assert main[0]["tables"]["cell_rise"][0][0] - twin[0]["tables"]["cell_rise"][0][0] > 15e-12


# a failed function check: an error fresh, a result when aged

def test_fresh_cell_that_fails_its_function_is_an_error(setup, monkeypatch):
    def run_job(job, setup, head=None):
        raise NotWorking("Q does not settle")
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    outcomes, _ = characterise.characterise([CELL], ["tt", "aged_5y"], workers=1, setup=setup)
    fresh, aged = sorted(outcomes, key=lambda o: o.corner != "tt")
    assert fresh.errors and fresh.errors[0].startswith("fails its function fresh")
    assert fresh.works
    assert not aged.errors and not aged.works and aged.reason == "Q does not settle"


# clock phase against the settle time of the five-year library

def settle_times(path):
    """Delay plus twice the transition, slowest output and edge, per (slew, load) entry."""
    aged = liberty.read(path)
    time_unit = liberty.unit_factor(aged.simple("time_unit"), "s")
    [cell] = aged.findall("cell")
    settle = None
    for pin in cell.findall("pin"):
        if pin.simple("direction") != "output":
            continue
        for timing in pin.findall("timing"):
            for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                rows = [[d + 2 * s for d, s in zip(liberty.floats(a), liberty.floats(b))]
                        for a, b in zip(timing.find(delay).complex("values"), timing.find(transition).complex("values"))]
                settle = rows if settle is None else [[max(x, y) for x, y in zip(r, q)] for r, q in zip(settle, rows)]
    return [[value * time_unit for value in row] for row in settle]


def test_delay_plan_clock_rises_in_order_and_windows_hold_the_settle_time(setup):
    cell = cells.get(CELL)
    settle = settle_times(CASES / "sg13g2_dfrbp_1_aged_5y_tables.lib")
    assert len(settle) == len(setup.slews) and len(settle[0]) == len(setup.loads)
    for i, slew in enumerate(setup.slews):
        for j in (0, len(setup.loads) - 1):
            sources, edges, stop, _ = characterise.delay_plan(cell, setup, slew, setup.loads[j])
            for pin, points in sources.items():
                times = [t for t, _ in points]
                assert all(b > a for a, b in zip(times, times[1:])), f"{pin} PWL times do not rise at slew {i}, load {j}"
            for edge in edges:
                for until in (edge.end, *edge.holds):
                    assert until - edge.start > settle[i][j], \
                        f"{edge.output} has {until - edge.start:.4g} s to settle at slew {i}, load {j}"


# progress line

def test_progress_counts_failed_and_resumed_jobs(setup, monkeypatch, capsys):
    def run_job(job, setup, head=None):
        kind, _, _, point = job
        if point in (1, "D"):
            raise spice.SpiceError(f"{kind} {point}: ngspice exited 1")
        if point == 2:
            raise NotWorking("Q does not settle")
        if kind in ("clock_to_output", "clear"):
            return {"tables": {}, "seconds": 1.0, "cpu": 0.9, "transients": 3, "resumed": point in (0, 4)}
        if kind in ("constraint", characterise.ROW):
            return {"values": {}, "seconds": 1.0, "cpu": 0.9, "transients": 2, "probes": 4, "points": [], "resumed": False}
        return {"pin": point, "states": [], "seconds": 1.0, "cpu": 0.9, "transients": 2, "resumed": False}
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    # seven clock slews, seven clear-pin slews, three pins, the first constraint row and two
    # constraint columns, of which column 1 fails
    two = replace(setup, clock_slews=[18.6e-12, 2507.4e-12])
    outcomes, _ = characterise.characterise([CELL], ["tt"], workers=1, setup=two)
    assert len(outcomes[0].errors) == 6 and outcomes[0].resumed == 4 and outcomes[0].jobs == 20
    last = capsys.readouterr().err.strip().splitlines()[-1]
    assert last == ("characterise: 20/20 runs done, 4 resumed, 6 not working or failed, "
                    "0 skipped on cells that do not work or after a failed first row")


ROW_VALUES = {"values": {"setup rise": [1.0, 2.0], "setup fall": [3.0, 4.0], "hold rise": [5.0, 6.0],
                         "hold fall": [7.0, 8.0]}, "seconds": 1.0, "cpu": 1.0, "transients": 1, "probes": 2,
              "points": []}


@pytest.mark.parametrize("workers", [1, 4])
def test_constraint_columns_start_from_the_first_row(setup, monkeypatch, workers):
    started = []

    def run_job(job, setup, head=None):
        started.append((job, head))
        if job[0] == characterise.ROW:
            return dict(ROW_VALUES)
        if job[0] == "constraint":
            return dict(ROW_VALUES, values={name: [v[job[3]]] for name, v in ROW_VALUES["values"].items()})
        return {"tables": {}, "states": [], "seconds": 1.0, "cpu": 0.9, "transients": 1}
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    two = replace(setup, clock_slews=[18.6e-12, 2507.4e-12])
    characterise.characterise([CELL], ["tt"], workers=workers, setup=two)
    order = [job for job, _ in started]
    row = order.index((characterise.ROW, CELL, "tt", 0))
    for column in (0, 1):
        job, head = next((job, head) for job, head in started if job == ("constraint", CELL, "tt", column))
        assert order.index(job) > row
        assert head == {"setup rise": [1.0, 2.0][column], "setup fall": [3.0, 4.0][column],
                        "hold rise": [5.0, 6.0][column], "hold fall": [7.0, 8.0][column]}
    assert all(head is None for job, head in started if job[0] != "constraint")


def test_failed_first_row_skips_its_columns_only(setup, monkeypatch, capsys):
    started = []

    def run_job(job, setup, head=None):
        started.append(job)
        if job[0] == characterise.ROW:
            raise constraint.SearchError("row point 3: no bracket")
        return {"tables": {}, "states": [], "seconds": 1.0, "cpu": 0.9, "transients": 1}
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    two = replace(setup, clock_slews=[18.6e-12, 2507.4e-12])
    outcomes, _ = characterise.characterise([CELL], ["tt"], workers=2, setup=two)
    assert not [job for job in started if job[0] == "constraint"]
    assert outcomes[0].errors == ["row point 3: no bracket"]
    assert len(started) == 7 + 7 + 3 + 1
    assert "2 skipped" in capsys.readouterr().err.strip().splitlines()[-1]


# capacitance of a pin resting high

def test_fresh_reset_fall_capacitance_is_positive_and_near_its_rise(setup, subckt, tmp_path):
    result = capacitance_job(cells.get(CELL), subckt, Corner("tt", 0), setup, "RESET_B", tmp_path)
    assert len(result["states"]) == 4
    for state in result["states"]:
        assert state["rise"] > 0 and state["fall"] > 0
        assert state["fall"] == pytest.approx(state["rise"], rel=0.10)


# bad requests stop before any job

@pytest.fixture
def no_jobs(tmp_path, monkeypatch):
    """A build folder of its own and a run_job that only counts its calls."""
    started = []
    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)
    monkeypatch.setattr(characterise.jobs, "run_job", lambda job, setup, head=None: started.append(job))
    return started


def stopped(no_jobs, tmp_path, capsys, argv, pattern, status=1):
    with pytest.raises(SystemExit) if status == 2 else nullcontext():
        assert cli.main(["characterise", *argv]) == status
    assert re.search(pattern, capsys.readouterr().err)
    assert not no_jobs and not list(tmp_path.iterdir())


@pytest.mark.parametrize("argv, pattern", [
    (["--cells", CELL, "--corners", "tt", "ff"], r"unknown corner 'ff'"),
    (["--cells", CELL, "sg13g2_nosuch_1", "--corners", "tt"], r"cells\.toml: unknown cell sg13g2_nosuch_1"),
    (["--cells", CELL, "sg13g2_dlhq_1", "--corners", "tt"], r"cell sg13g2_dlhq_1: clock-to-output runs are built for flip-flops"),
    (["--cells", CELL, CELL, "--corners", "tt"], rf"cell {CELL} given twice"),
    (["--cells", CELL, "--corners", "tt", "aged_5y"], rf"aged netlist missing: .*netlist/aged_5y/{CELL}\.sp"),
])
def test_bad_request_runs_and_writes_nothing(no_jobs, tmp_path, capsys, argv, pattern):
    stopped(no_jobs, tmp_path, capsys, argv, pattern)


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_job_count_must_be_positive(no_jobs, tmp_path, capsys, count):
    stopped(no_jobs, tmp_path, capsys, ["--cells", CELL, "--corners", "tt", "--jobs", count],
            rf"argument --jobs: '?{count}'?", status=2)


def test_job_count_checked_outside_the_command_line(no_jobs, setup):
    with pytest.raises(characterise.CharacteriseError, match="at least 1, got 0"):
        characterise.characterise([CELL], ["tt"], workers=0, setup=setup)
    assert not no_jobs


def test_cell_list_pin_missing_from_the_subcircuit(no_jobs, tmp_path, capsys, monkeypatch):
    case = CASES / "cells_extra_pin.toml"
    monkeypatch.setattr(cells, "CELLS_FILE", case)
    stopped(no_jobs, tmp_path, capsys, ["--cells", CELL, "--corners", "tt"],
            rf"{case}: cell {CELL}: pin SET_B is not a signal pin of subcircuit {CELL}")


def test_request_with_one_slew_and_one_load_passes(setup):
    one = replace(setup, slews=setup.slews[-1:], loads=setup.loads[-1:], clock_slews=setup.clock_slews[:2])
    characterise.check_request([CELL], ["tt"], 1, one)
    jobs = characterise.jobs_for([CELL], ["tt"], one)
    assert len(jobs) == 1 + 2 + 1 + 1 + len(cells.get(CELL).inputs)
    # the fastest clock slew first, then the first constraint row and the columns, the longest jobs
    assert [job[0] for job in jobs[:4]] == ["clock_to_output", characterise.ROW, "constraint", "constraint"]


@pytest.mark.parametrize("value, ohms", [("49.9k", 49.9e3), ("1.6Meg", 1.6e6), ("4.99G", 4.99e9), ("1.2T", 1.2e12),
                                         ("abc", None)])
def test_resistors_on_a_pin_read_spice_numbers(tmp_path, value, ohms):
    path = tmp_path / "aged.sp"
    path.write_text(f"* aged\nRXN1_tddb RESET_B net10 {value}\nRXP1_tddb D net3 1k\n")
    cell = cells.get(CELL)
    if ohms is None:
        with pytest.raises(characterise.CharacteriseError, match=f"{path}:2: cannot read resistor"):
            characterise.resistors_on(path, cell, "RESET_B")
        return
    assert characterise.resistors_on(path, cell, "RESET_B") == [("net10", pytest.approx(ohms))]


def test_run_without_constraints_has_no_constraint_jobs_and_says_so(setup, monkeypatch, tmp_path):
    def run_job(job, setup, head=None):
        assert job[0] not in ("constraint", characterise.ROW)
        return {"tables": {}, "states": [], "seconds": 1.0, "cpu": 0.9, "transients": 1}
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    jobs = characterise.jobs_for([CELL], ["tt"], setup, constraints=False)
    assert jobs and not [job for job in jobs if job[0] in ("constraint", characterise.ROW)]
    outcomes, _ = characterise.characterise([CELL], ["tt"], workers=1, setup=setup, constraints=False)
    assert outcomes[0].constraints_run is False and not outcomes[0].errors
    assert characterise.constraints_of(outcomes[0], setup) == []


@pytest.mark.parametrize("load, step", [(1e-15, 2e-12), (6e-15, 3.9e-12), (12e-15, 4e-12), (300e-15, 4e-12)])
def test_delay_step_follows_the_load_up_to_four_picoseconds(load, step):
    assert characterise.max_step(load) == pytest.approx(step)


def test_aged_constraint_jobs_take_fresh_seeds_and_others_none(setup, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)
    aged = tmp_path / "netlist" / "aged_5y" / f"{CELL}.sp"
    aged.parent.mkdir(parents=True)
    aged.write_text((CASES / "sg13g2_dfrbp_1_aged_5y.sp").read_text())
    asked, taken = [], []
    monkeypatch.setattr(characterise.jobs, "fresh_seeds", lambda name, setup, job: asked.append(job) or {"fresh": 1})
    result = {"values": {}, "seconds": 1.0, "cpu": 1.0, "transients": 1, "probes": 1, "points": []}
    monkeypatch.setattr(characterise.jobs, "row_job",
                        lambda cell, subckt, place, setup, folder, seeds=None: taken.append(seeds) or result)
    monkeypatch.setattr(characterise.jobs, "clock_to_output_job",
                        lambda *args, **options: taken.append("delay") or {"tables": {}, "seconds": 1.0, "cpu": 1.0,
                                                                           "transients": 1})
    characterise.run_job((characterise.ROW, CELL, "aged_5y", 0), setup)
    characterise.run_job((characterise.ROW, CELL, "tt", 0), setup)
    characterise.run_job(("clock_to_output", CELL, "aged_5y", 0), setup)
    assert taken == [{"fresh": 1}, None, "delay"]
    assert asked == [(characterise.ROW, CELL, "aged_5y", 0)]


def test_outcome_sums_the_seconds_cpu_and_transients_of_its_jobs(setup, monkeypatch):
    # every job reports other figures, so a sum that drops or subtracts one is seen
    def figures(job):
        kind, _, _, point = job
        if kind == "clock_to_output":
            number = point
        elif kind == "clear":
            number = 20 + point
        else:
            number = 10 + cells.get(CELL).inputs.index(point)
        return {"seconds": 1.5 * (number + 1), "cpu": 0.25 * (number + 1), "transients": number + 2}

    def run_job(job, setup, head=None):
        if job[0] in ("clock_to_output", "clear"):
            return {"tables": {}, **figures(job)}
        return {"pin": job[3], "states": [], **figures(job)}
    monkeypatch.setattr(characterise.jobs, "run_job", run_job)
    outcomes, _ = characterise.characterise([CELL], ["tt"], workers=2, setup=setup, constraints=False)
    jobs = characterise.jobs_for([CELL], ["tt"], setup, constraints=False)
    for name in ("seconds", "cpu", "transients"):
        assert getattr(outcomes[0], name) == pytest.approx(sum(figures(job)[name] for job in jobs))


def test_a_run_that_keeps_stopping_on_its_step_is_tried_three_times(tmp_path, monkeypatch):
    from twilight.characterise import decks
    places = []

    def run(deck, place):
        places.append(place)
        raise spice.SpiceError(f"{place}: Timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        decks.run_with_retry(lambda attempt: f"deck {attempt}", tmp_path)
    assert decks.RETRIES == 2 and places == [tmp_path, tmp_path / "retry1", tmp_path / "retry2"]


def test_first_run_goes_to_its_folder_and_a_retry_below_it(tmp_path, monkeypatch):
    from twilight.characterise import decks
    places = []

    def run(deck, place):
        places.append(place)
        if len(places) == 1:
            raise spice.SpiceError(f"{place}: Timestep too small")
        return "result"

    monkeypatch.setattr(spice, "run", run)
    result, place, attempt = decks.run_with_retry(lambda attempt: f"deck {attempt}", tmp_path)
    assert places == [tmp_path, tmp_path / "retry1"] and place == tmp_path / "retry1" and attempt == 1
