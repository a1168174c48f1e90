"""Clear arcs: the plan of a run and the tables taken from its edges, without ngspice."""

from dataclasses import replace

import numpy as np
import pytest

from twilight import cells, characterise

CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def setup():
    full = characterise.setup_from_header(constraints=False)
    return replace(full, slews=full.slews[:1], loads=full.loads[:1])


def level(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


@pytest.mark.parametrize("slew", [18.6e-12, 2507.4e-12])
def test_plan_lets_reset_fall_at_each_side_state_with_a_stored_one(setup, slew):
    cell = cells.get(CELL)
    sources, edges, stop, _ = characterise.clear_plan(cell, setup, slew, 1e-15)
    clears = characterise.clear_edges(edges)
    assert [(e.output, e.direction) for e in clears] == [("Q", -1), ("Q_N", 1)] * len(characterise.SIDES)
    for edge, (clock_level, data_level) in zip(clears[::2], characterise.SIDES):
        assert level(sources["RESET_B"], edge.start) == pytest.approx(0.6)
        # the ramp spans the slew over 60 percent of the swing
        ramp = setup.ramp(slew)
        assert level(sources["RESET_B"], edge.start - ramp / 2) == pytest.approx(1.2)
        assert level(sources["RESET_B"], edge.start + ramp / 2) == pytest.approx(0.0)
        assert level(sources["CLK"], edge.start) == pytest.approx(1.2 * clock_level)
        assert level(sources["D"], edge.start) == pytest.approx(1.2 * data_level)
    # each clear follows a capture of 1 on Q
    captures = [e for e in edges if e.trigger > 0 and e.output == "Q"]
    assert len(captures) == len(characterise.SIDES) and all(e.direction == 1 for e in captures)
    assert all(level(sources["RESET_B"], e.start) == pytest.approx(1.2) for e in captures)
    assert stop > clears[-1].end


def test_plan_refuses_a_cell_without_an_active_low_clear(setup):
    cell = replace(cells.get(CELL), ff={"clocked_on": "CLK", "next_state": "D", "clear": "RESET"})
    with pytest.raises(characterise.CharacteriseError, match="active-low clear"):
        characterise.clear_plan(cell, setup, 18.6e-12, 1e-15)


def edges_of(delays):
    """(state, side, delay, transition) with the transition a tenth of the delay."""
    return [(state, side, d, d / 10) for (state, side), d in delays.items()]


def outcome_with(delays, cell_name=CELL):
    cell = cells.get(cell_name)
    made = characterise.Outcome(cell_name, "tt")
    made.clear[0] = {(out, "rise" if cell.function[out] == "IQN" else "fall"): {0: edges_of(delays)}
                     for out in cell.outputs}
    return made


# the open edge with the clock high is the slowest, the largest-load edge with the clock low the fastest
DELAYS = {("open", "CLK=1 D=1"): 7.4e-10, ("open", "CLK=0 D=1"): 6.0e-10,
          ("equal", "CLK=1 D=1"): 7.5e-10, ("equal", "CLK=0 D=1"): 5.9e-10,
          ("largest", "CLK=1 D=1"): 7.3e-10, ("largest", "CLK=0 D=1"): 5.8e-10}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_main_takes_the_slowest_open_side_and_the_twin_the_fastest_of_all(setup, order):
    delays = dict(reversed(list(DELAYS.items()))) if order == "reversed" else DELAYS
    main = characterise.clear_arcs_of(outcome_with(delays), setup)
    twin = characterise.clear_arcs_of(outcome_with(delays), setup, fastest=True)
    assert [(a["pin"], a["related_pin"], a["timing_type"], a["timing_sense"]) for a in main] == [
        ("Q", "RESET_B", "clear", "positive_unate"), ("Q_N", "RESET_B", "preset", "negative_unate")]
    assert main[0]["tables"] == {"cell_fall": [[7.4e-10]], "fall_transition": [[7.4e-11]]}
    assert main[1]["tables"] == {"cell_rise": [[7.4e-10]], "rise_transition": [[7.4e-11]]}
    assert twin[0]["tables"]["cell_fall"] == [[5.8e-10]]
    assert twin[1]["tables"]["rise_transition"][0][0] == pytest.approx(5.8e-11)


def test_one_output_cell_has_only_open_runs(setup):
    delays = {key: value for key, value in DELAYS.items() if key[0] == "open"}
    [main] = characterise.clear_arcs_of(outcome_with(delays, "sg13g2_dfrbpq_1"), setup)
    [twin] = characterise.clear_arcs_of(outcome_with(delays, "sg13g2_dfrbpq_1"), setup, fastest=True)
    assert main["tables"]["cell_fall"] == [[7.4e-10]] and twin["tables"]["cell_fall"] == [[6.0e-10]]


@pytest.mark.parametrize("missing, message", [
    (("largest", "CLK=0 D=1"), "no run with the other output largest at CLK=0 D=1"),
    (("open", "CLK=1 D=1"), "no run with the other output open at CLK=1 D=1"),
])
def test_entry_without_a_side_or_state_fails(setup, missing, message):
    delays = {key: value for key, value in DELAYS.items() if key != missing}
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.clear_arcs_of(outcome_with(delays), setup)


def test_outcome_without_a_slew_fails(setup):
    made = outcome_with(DELAYS)
    made.clear = {}
    with pytest.raises(characterise.CharacteriseError, match="no clear arcs at slew 0"):
        characterise.clear_arcs_of(made, setup)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_main_takes_the_transition_of_its_slowest_side_state(setup, order):
    # the clock-high edge is slower but sharper, as on sg13g2_dfrbp_1 at 2.507 ns
    edges = [("open", "CLK=1 D=1", 7.4e-10, 1.5e-11), ("open", "CLK=0 D=1", 6.0e-10, 1.8e-11)]
    if order == "reversed":
        edges.reverse()
    made = characterise.Outcome("sg13g2_dfrbpq_1", "tt")
    made.clear[0] = {("Q", "fall"): {0: edges}}
    [main] = characterise.clear_arcs_of(made, setup)
    [twin] = characterise.clear_arcs_of(made, setup, fastest=True)
    assert main["tables"] == {"cell_fall": [[7.4e-10]], "fall_transition": [[1.5e-11]]}
    assert twin["tables"] == {"cell_fall": [[6.0e-10]], "fall_transition": [[1.5e-11]]}
