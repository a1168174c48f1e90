"""End of life: the search over age, knock-outs, the report, and sg13g2_dfrbp_1 in ngspice."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from twilight import ageing, characterise, end_of_life, spice
from twilight.end_of_life import Anchor, EndOfLifeError, Life, Removal

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CELL = "sg13g2_dfrbp_1"
POOL = ThreadPoolExecutor(max_workers=2)


def stub(works):
    """works(age) -> bool stands in for the ngspice function check."""
    asked = []

    def check(years):
        asked.append(years)
        return (True, "") if works(years) else (False, f"Q stuck at {years:g} years")

    return check, asked


# search over age

def test_age_bisects_to_the_resolution():
    check, asked = stub(lambda age: age < 6.53)
    age, reason = end_of_life.age_of(CELL, check, POOL)
    assert 6.53 <= age < 6.53 + 0.05
    assert reason == f"Q stuck at {age:g} years"
    assert 6.5 in asked and 7.0 in asked


def test_age_just_past_the_last_age():
    check, _ = stub(lambda age: age < 9.97)
    assert end_of_life.age_of(CELL, check, POOL)[0] == pytest.approx(10.0)
    check, _ = stub(lambda age: True)
    assert end_of_life.age_of(CELL, check, POOL) == (None, "")


@pytest.mark.parametrize("edge", [6.58, 6.70, 7.43, 9.99])
def test_gallop_from_the_end_of_life_finds_the_first_failure(edge):
    check, asked = stub(lambda age: age < edge)
    age = end_of_life.gallop(check, 6.56)
    assert edge <= age < edge + 0.05
    # steps of 0.05, 0.1, 0.2 ... years, so a removal that moves the end of life by 0.14 years
    # takes three checks and a bisection of the last step, not eight from 6.56 to 10
    assert asked[0] == pytest.approx(6.61)
    if edge > 6.61:
        assert asked[1] == pytest.approx(6.71)
    if edge == 6.70:
        assert len(asked) == 3


def test_gallop_past_the_last_age_gives_none():
    check, asked = stub(lambda age: True)
    assert end_of_life.gallop(check, 6.56) is None
    assert asked == pytest.approx([6.61, 6.71, 6.91, 7.31, 8.11, 9.71, 10.0])


def test_age_fails_on_a_cell_dead_fresh():
    check, _ = stub(lambda age: False)
    with pytest.raises(EndOfLifeError, match="does not work fresh"):
        end_of_life.age_of(CELL, check, POOL)


def test_age_fails_on_a_cell_that_works_again():
    check, _ = stub(lambda age: not 4.0 <= age <= 5.0)
    with pytest.raises(EndOfLifeError, match="stops working at 4 years and works again at 5.5 years"):
        end_of_life.age_of(CELL, check, POOL)


def test_bisection_stops_at_its_step_limit():
    check, asked = stub(lambda age: age < 6.53)
    with pytest.raises(EndOfLifeError, match="in 3 steps"):
        end_of_life.bisect(check, 6.5, 7.0, "", resolution=0.001, limit=3)
    assert len(asked) == 3
    assert end_of_life.bisect(check, 6.5, 7.0, "", resolution=0.05, limit=4)[0] == pytest.approx(6.5312)


def test_bisection_that_does_not_narrow_fails():
    check, _ = stub(lambda age: age < 6.53)
    with pytest.raises(EndOfLifeError, match="does not narrow"):
        end_of_life.bisect(check, 6.5, 6.50001, "", resolution=1e-9)


# knock-outs

def test_knock_out_removes_one_resistor_and_zeroes_one_source():
    text = (CASES / "sg13g2_dfrbp_1_aged_5y.sp").read_text()
    without = end_of_life.knock_out(text, "R", "XN13")
    assert "RXN13_tddb" not in without and "RXN1_tddb" in without
    assert len(without.splitlines()) == len(text.splitlines()) - 1
    zeroed = end_of_life.knock_out(text, "V", "XN13")
    assert re.search(r"^VXN13_dvth RESET_B__XN13 RESET_B DC 0.0000$", zeroed, re.MULTILINE)
    assert re.search(r"^VXN1_dvth RESET_B__XN1 RESET_B DC -0\.0\d+$", zeroed, re.MULTILINE)


@pytest.mark.parametrize("part, device, message", [
    ("R", "XP13", "0 lines"),      # TSP 0 has no resistor
    ("R", "XN99", "0 lines"),
    ("C", "XN13", "unknown part"),
])
def test_knock_out_of_a_missing_part_fails(part, device, message):
    text = (CASES / "sg13g2_dfrbp_1_aged_5y.sp").read_text()
    with pytest.raises(EndOfLifeError, match=message):
        end_of_life.knock_out(text, part, device)


def test_parts_skip_unshifted_sources():
    parts = end_of_life.parts_of((CASES / "sg13g2_dfrbp_1_aged_5y.sp").read_text())
    assert ("R", "XN13") in parts and ("V", "XN13") in parts
    assert ("R", "XP13") not in parts and ("V", "XP13") not in parts   # TSP 0, no shift
    assert len(parts) == len(set(parts))


# report

def test_report_rows():
    setup = characterise.setup_from_header()
    stopped, longest = end_of_life.clocks(setup)
    kept = Anchor("kept", ageing.load())
    lives = [Life(CELL, stopped, kept, 6.56, "deck/load0_0.txt: Q crosses 0.6 V 4 times, expected 3"),
             Life(CELL, longest, kept, None, "")]
    knocked = [Removal("R", "XN13", True, 1.0, 12.5e3, 0.0555, later=6.81),
               Removal("R", "XN12", True, 0.5, 410e3, 0.0609, later=6.6),
               Removal("R", "XP12", True, 0.5, 410e3, 0.0466, later=None),
               Removal("R", "XN1", False, 1.0, 12.5e3, 0.0555)]
    text = end_of_life.report({CELL: (lives, knocked)}, [CELL])
    assert f"| {CELL} | stopped clock (100 ns a level) | kept | no | 6.56 | Q crosses 0.6 V 4 times, expected 3 |" in text
    assert f"| {CELL} | longest library phase (9.68 ns a level) | kept | yes | beyond 10 |  |" in text

    # the removals within the resolution of the best share the first place
    assert f"| {CELL} | 6.56 | resistor of XP12 | beyond 10 |" in text
    knocked[2].later = 6.84
    text = end_of_life.report({CELL: (lives, knocked)}, [CELL])
    assert f"| {CELL} | 6.56 | resistor of XP12, resistor of XN13 | 6.84 |" in text
    knocked[1].later = 6.79
    text = end_of_life.report({CELL: (lives, knocked)}, [CELL])
    assert f"| {CELL} | 6.56 | resistor of XP12, resistor of XN13, resistor of XN12 | 6.84 |" in text
    knocked[1].later = 6.789
    assert f"| {CELL} | 6.56 | resistor of XP12, resistor of XN13 | 6.84 |" in end_of_life.report({CELL: (lives, knocked)}, [CELL])
    knocked[1].later = 6.79

    # every restoring removal, furthest first
    rows = [line for line in text.splitlines() if line.startswith(f"| {CELL} | 6.56 | ") and "of 4" in line
            or line.startswith(f"| {CELL} | 6.56 | TDDB")]
    assert rows == [
        f"| {CELL} | 6.56 | TDDB resistor | XP12 | 0.5 | 410kOhm | 46.6 | 6.84 |",
        f"| {CELL} | 6.56 | TDDB resistor | XN13 | 1 | 12.5kOhm | 55.5 | 6.81 |",
        f"| {CELL} | 6.56 | TDDB resistor | XN12 | 0.5 | 410kOhm | 60.9 | 6.79 |",
        f"| {CELL} | 6.56 | 1 other removals of 4 | | | | | still fails |",
    ]


def test_command_prints_the_age_of_every_clock_and_anchor(tmp_path, monkeypatch, capsys):
    setup = characterise.setup_from_header()
    stopped, longest = end_of_life.clocks(setup)
    kept, other = Anchor("kept", ageing.load()), Anchor("late", ageing.load())
    lives = [Life(CELL, stopped, kept, 6.56, "lost"), Life(CELL, longest, other, None, "")]
    knocked = [Removal("R", "XN13", True, 1.0, 12.5e3, 0.0555, later=6.81)]
    monkeypatch.setattr(end_of_life, "scan", lambda name, setup, jobs: (lives, knocked))
    out = tmp_path / "end_of_life.md"
    args = type("Args", (), {"cells": [CELL], "jobs": 1, "report": str(out), "made_by": ""})
    assert end_of_life.command(args) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:2] == [f"{CELL}, {stopped.describe()}, kept: end of life 6.56 years",
                           f"{CELL}, {longest.describe()}, late: works at 10 years"]
    assert out.is_file()


def test_longest_phase_is_the_slowest_slew_at_the_heaviest_load():
    setup = characterise.setup_from_header()
    longest = end_of_life.clocks(setup)[1].half
    assert longest == pytest.approx(characterise.half_period(setup.ramp(setup.slews[-1]), setup.loads[-1]))
    assert longest > characterise.half_period(setup.ramp(setup.slews[0]), setup.loads[-1])


def test_other_anchor_is_the_late_one():
    kept, other = (anchor.model for anchor in end_of_life.anchors())
    assert kept.r_gd(1, 5) == pytest.approx(49.9e3, rel=2e-3)
    assert other.r_gd(1, 5) == pytest.approx(116e3, rel=5e-3)


# sg13g2_dfrbp_1 in ngspice

@pytest.fixture(scope="module")
def setup():
    return characterise.setup_from_header()


def test_retention_against_a_second_simulation(tmp_path):
    """A hand-written deck holds a stored 1 through 100 ns of clock high and 100 ns of clock
    low: it holds at 6.55 years and is lost in the low phase at 6.6, where net11 sits
    lifted by RESET_B through XN13's resistor."""
    found = {}
    for years in ("6.55", "6.6"):
        netlist = CASES / f"sg13g2_dfrbp_1_aged_{years}y.sp"
        deck = (CASES / "retention_point.sp").read_text().replace("{netlist}", str(netlist))
        found[years] = spice.run(deck, tmp_path / years)
    assert found["6.55"].one("q_high") > 1.08 and found["6.55"].one("q_low") > 1.08
    assert found["6.6"].one("q_high") > 1.08 and found["6.6"].one("q_low") < 0.12
    assert 0.15 < found["6.6"].one("net11_low") < 0.3 and found["6.6"].one("net5_low") < 0.12

    # the committed report's stopped-clock age lies between the two
    report = (ROOT / "reports" / "end_of_life.md").read_text()
    row = re.search(rf"^\| {CELL} \| stopped clock \(100 ns a level\) \| five-year K anchor \(kept\) \| no \| ([\d.]+) \|",
                    report, re.MULTILINE)
    assert row, "no stopped-clock row for sg13g2_dfrbp_1 in reports/end_of_life.md"
    assert 6.55 < float(row.group(1)) <= 6.6


def test_xn13_resistor_fails_first(setup, tmp_path):
    """At 6.6 years with a stopped clock the cell loses its stored 1; taking out XN13's
    resistor alone restores it, taking out XN1's alone does not."""
    clock = end_of_life.clocks(setup)[0]
    model = ageing.load()
    run = lambda remove: end_of_life.works_at(CELL, 6.6, setup, tmp_path, clock, model, remove)[0]
    assert not run(None)
    assert run(("R", "XN13"))
    assert not run(("R", "XN1"))


def test_fresh_knock_out_fails(setup, tmp_path):
    with pytest.raises(EndOfLifeError, match="needs an aged netlist"):
        end_of_life.works_at(CELL, 0, setup, tmp_path, end_of_life.clocks(setup)[0], ageing.load(), ("R", "XN13"))
