"""Deck plans, the function check on aged cells (R2), the PMOS-sign point (R1) and aged capacitance (R9)."""

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from twilight import ageing, cells, characterise, kit, netlist, spice
from twilight.characterise import Corner, clock_to_output_job, capacitance_job
from twilight.waveform import NotWorking

CASES = Path(__file__).parent / "cases"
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


def side_state_outcome(first, second):
    """One slew, one load, two side states per entry with the given (delay, slew) pairs."""
    outcome = characterise.Outcome(CELL, "tt")
    outcome.delay[0] = {(out, kind): {0: [first, second]}
                        for out in ("Q", "Q_N") for kind in ("rise", "fall")}
    return outcome


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_tables_pick_slowest_and_fastest_side_state(setup, order):
    slow, fast = (3.0e-10, 4.0e-11), (2.5e-10, 5.0e-11)
    states = (slow, fast) if order == "slow first" else (fast, slow)
    outcome = side_state_outcome(*states)
    one = replace(setup, slews=setup.slews[:1], loads=setup.loads[:1])
    slowest = characterise.tables_of(outcome, one)
    fastest = characterise.tables_of(outcome, one, pick=min)
    assert slowest[0]["tables"]["cell_rise"] == [[3.0e-10]]
    assert slowest[0]["tables"]["rise_transition"] == [[5.0e-11]]
    assert fastest[0]["tables"]["cell_fall"] == [[2.5e-10]]
    assert fastest[0]["tables"]["fall_transition"] == [[4.0e-11]]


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
        delays[name] = max(d for d, _ in result["tables"][(case["output"], case["edge"])][0])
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


# fastest side state (minimum-delay twin library), against a hand-written deck

def test_fastest_side_state_against_a_second_simulation(setup, subckt, tmp_path):
    here = point(setup, setup.slews[0], [39e-15])
    result = clock_to_output_job(cells.get(CELL), subckt, Corner("tt", 0), here, 0, tmp_path / "job")
    states = [d for d, _ in result["tables"][("Q", "rise")][0]]

    deck = (CASES / "fastest_point.sp").read_text().replace("{netlist}", str(kit.stdcell_spice()))
    direct = spice.run(deck, tmp_path / "direct")
    assert direct.one("q_low") < 0.12 and direct.one("q_high") > 1.08

    # both outputs loaded is the fastest state of Q rising; Q alone is about 10 ps slower
    assert min(states) == pytest.approx(direct.one("clk_to_q"), abs=1e-12)
    assert max(states) - min(states) > 5e-12


# a failed function check: an error fresh, a result when aged

def test_fresh_cell_that_fails_its_function_is_an_error(setup, monkeypatch):
    def run_job(job, setup):
        raise NotWorking("Q does not settle")
    monkeypatch.setattr(characterise, "run_job", run_job)
    outcomes, _ = characterise.characterise([CELL], ["tt", "aged_5y"], workers=1, setup=setup)
    fresh, aged = sorted(outcomes, key=lambda o: o.corner != "tt")
    assert fresh.errors and fresh.errors[0].startswith("fails its function fresh")
    assert fresh.works
    assert not aged.errors and not aged.works and aged.reason == "Q does not settle"
