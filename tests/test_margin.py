"""The flat-margin comparison, by hand on a two-by-two flip-flop."""

import argparse
from pathlib import Path

import pytest

from twilight import checks, liberty, margin
from twilight.margin import Entry, MarginError

CASES = Path(__file__).parent / "cases"
FRESH = CASES / "liberty_ff_fresh.lib"
AGED = CASES / "liberty_ff_aged.lib"


def entries(factor=1.1):
    return margin.compare(liberty.read(FRESH), liberty.read(AGED), ["case_ff"], factor)


def entry(fresh, aged, factor=1.1, point="p"):
    # the margin as the scaled library writes it, to ten digits
    return Entry("c", "Q", "CLK", "setup", "setup_rising", "rise_constraint", point, fresh,
                 float(f"{fresh * factor:.10g}"), aged)


def test_entries_by_hand():
    found = {(e.kind, e.table, e.point): e for e in entries()}
    assert len(found) == 24
    # cell_rise at slew 200 ps and 1 fF: 250 ps fresh, 275 ps under 10 percent, 300 ps aged
    rise = found[("clock to output", "cell_rise", "slew 200 ps, load 1 fF")]
    assert (rise.fresh, rise.margin, rise.aged) == pytest.approx((250, 275, 300))
    assert rise.short == pytest.approx(25)
    # setup fall at D slew 500 ps and clock slew 400 ps: 190 ps fresh, 209 ps, 200 ps aged
    setup = found[("setup", "fall_constraint", "D slew 500 ps, CLK slew 400 ps")]
    assert (setup.pin, setup.related) == ("D", "CLK")
    assert setup.short == pytest.approx(-9)
    # hold rise at D slew 20 ps and clock slew 30 ps: -20 ps fresh, -22 ps under the margin, -10 ps aged
    hold = found[("hold", "rise_constraint", "D slew 20 ps, CLK slew 30 ps")]
    assert (hold.fresh, hold.margin, hold.aged) == pytest.approx((-20, -22, -10))
    # transitions are not compared
    assert {e.table for e in found.values()} == {"cell_rise", "cell_fall", "rise_constraint", "fall_constraint"}


def test_summaries_by_hand():
    clock = margin.summarise([e for e in entries() if e.kind == "clock to output"])
    assert (clock.entries, clock.optimistic, clock.pessimistic) == (8, 4, 4)
    assert clock.worst_short.short == pytest.approx(25) and clock.worst_short.table == "cell_rise"
    assert clock.worst_over.short == pytest.approx(-20)
    assert clock.worst_over.point == "slew 20 ps, load 100 fF"
    assert clock.least_ratio == pytest.approx(1.05) and clock.greatest_ratio == pytest.approx(1.2)

    setup = [e for e in entries() if e.kind == "setup"]
    total = margin.summarise(setup)
    assert (total.optimistic, total.pessimistic) == (3, 5)
    assert total.worst_short.short == pytest.approx(11)
    assert total.worst_short.point == "D slew 20 ps, CLK slew 30 ps"
    factor, over = margin.covering(setup)
    assert factor == pytest.approx(1.21) and over == pytest.approx(29.9)
    assert margin.adder(setup) == pytest.approx((21, 11))

    hold = [e for e in entries() if e.kind == "hold"]
    total = margin.summarise(hold)
    assert (total.optimistic, total.pessimistic, total.not_positive) == (7, 1, 6)
    assert total.worst_short.short == pytest.approx(13)
    assert total.worst_short.point == "D slew 500 ps, CLK slew 30 ps"
    assert margin.covering(hold) == (None, None)
    assert margin.adder(hold) == pytest.approx((10, 10))
    assert margin.adder([e for e in entries() if e.kind == "clock to output"]) == pytest.approx((50, 40))


def test_a_value_just_past_the_margin_is_optimistic():
    assert margin.summarise([entry(100, 110)]).optimistic == 0
    assert margin.summarise([entry(100, 110)]).pessimistic == 0
    assert margin.summarise([entry(100, 110.001)]).optimistic == 1
    assert margin.summarise([entry(100, 109.999)]).pessimistic == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entries_in_either_order(order):
    made = [entry(100, 120, point="a"), entry(100, 115, point="b"), entry(100, 100, point="c"),
            entry(100, 105, point="d")][::order]
    total = margin.summarise(made)
    assert total.worst_short.point == "a" and total.worst_over.point == "c"
    assert total.least_ratio == pytest.approx(1.0) and total.greatest_ratio == pytest.approx(1.2)
    factor, over = margin.covering(made)
    assert factor == pytest.approx(1.2) and over == pytest.approx(20)
    assert margin.adder(made) == pytest.approx((20, 20))
    assert (total.least_shift, total.greatest_shift) == pytest.approx((0, 20))


def test_a_fresh_value_at_or_below_zero():
    total = margin.summarise([entry(-10, -5), entry(100, 105)])
    assert total.not_positive == 1 and total.least_ratio == total.greatest_ratio == pytest.approx(1.05)
    assert (total.least_shift, total.greatest_shift) == pytest.approx((5, 5))
    assert margin.covering([entry(-10, -5), entry(100, 105)]) == (None, None)
    assert margin.covering([entry(-10, -12), entry(100, 105)])[0] == pytest.approx(1.05)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("timing_type : setup_rising", "timing_type : setup_falling"),
     "fresh and aged setup tables differ"),
    (lambda text: text.replace('values ("0.23, 0.42", "0.3, 0.5")', 'values ("0.23, 0.42", "0.3")'),
     "the aged table is not 2 by 2"),
    (lambda text: text.replace('index_2 ("0.001, 0.1") ;\n          values ("0.23',
                               'index_2 ("0.001, 0.2") ;\n          values ("0.23'), "different indices"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "different units"),
    (lambda text: text.replace("cell (case_ff)", "cell (other_ff)"), "0 cells case_ff"),
    (lambda text: text.replace("timing_sense : non_unate ;", 'timing_sense : non_unate ;\n        when : "D" ;'),
     "fresh and aged clock to output tables differ: .*cell_rise when D"),
    (lambda text: text.replace('values ("0.23, 0.42", "0.3, 0.5")', 'values ("0.23, 0.42", "0.3, x")'),
     "not a list of numbers"),
])
def test_mismatched_or_garbled_aged_library(tmp_path, edit, words):
    aged = tmp_path / "aged.lib"
    changed = edit(AGED.read_text())
    assert changed != AGED.read_text()
    aged.write_text(changed)
    with pytest.raises((MarginError, liberty.LibertyError), match=words):
        margin.compare(liberty.read(FRESH), liberty.read(aged), ["case_ff"], 1.1)


def test_refuses_a_fresh_library_without_setup_and_a_bad_factor(tmp_path):
    fresh = tmp_path / "fresh.lib"
    fresh.write_text(FRESH.read_text().replace("timing_type : setup_rising", "timing_type : hold_falling"))
    with pytest.raises(MarginError, match="cell case_ff has no setup table"):
        margin.compare(liberty.read(fresh), liberty.read(AGED), ["case_ff"], 1.1)
    for factor in (0, -1.1, float("inf")):
        with pytest.raises(MarginError, match="positive number"):
            entries(factor)
    with pytest.raises(MarginError):
        margin.summarise([])
    with pytest.raises(MarginError):
        margin.adder([])


def test_report_headline_and_command(tmp_path, capsys):
    for side, case in (("fresh", FRESH), ("aged", AGED)):
        (tmp_path / side).mkdir()
        (tmp_path / side / case.name).write_text(case.read_text())
    out = tmp_path / "margin.md"
    parser = argparse.ArgumentParser()
    checks.register(parser.add_subparsers(dest="command"))
    args = parser.parse_args(["checks", "margin", "--fresh", str(tmp_path / "fresh"), "--aged", str(tmp_path / "aged"),
                              "--cells", "case_ff", "--factor", "1.1", "--source", "a test", "--out", str(out)])
    assert args.run(args) == 0
    text = out.read_text()
    assert f"Made by `twilight checks margin --fresh {tmp_path / 'fresh'} " in text
    assert "from a test." in text
    assert ("**Clock to output.** A flat 10 percent is optimistic in 4 of 8 entries (worst 25.00 ps short, "
            "case_ff Q cell_rise at slew 200 ps, load 1 fF) and pessimistic in 4") in text
    assert "The least flat factor that covers every entry is 1.210, which then lies up to 29.90 ps over" in text
    assert "The least flat adder is 21.00 ps, which lies up to 11.00 ps over the aged value." in text
    assert ("**Hold.** A flat 10 percent is optimistic in 7 of 8 entries (worst 13.00 ps short, case_ff D "
            "rise_constraint at D slew 500 ps, CLK slew 30 ps)") in text
    assert "No flat factor covers every entry, because a fresh value at or below zero grows." in text
    assert "of twilight_ff_case are scaled by 1.1 with `twilight liberty scale` and held entry by entry against twilight_ff_case_aged." in text
    assert ("| case_ff | Q | CLK | rising_edge | cell_rise | 4 | 2 | 25.00 | slew 200 ps, load 1 fF | 2 | "
            "20.00 | slew 20 ps, load 100 fF | 1.050 to 1.200 times |") in text
    assert ("| case_ff | D | CLK | setup_rising | rise_constraint | 4 | 2 | 11.00 | D slew 20 ps, CLK slew 30 ps | 2 | "
            "5.00 | D slew 500 ps, CLK slew 30 ps | +10.00 to +21.00 ps |") in text
    assert ("| case_ff | D | CLK | hold_rising | fall_constraint | 4 | 3 | 2.50 | D slew 500 ps, CLK slew 30 ps | 1 | "
            "1.00 | D slew 500 ps, CLK slew 400 ps | +0.00 to +0.00 ps |") in text
    assert "**Clock to output.**" in capsys.readouterr().out
