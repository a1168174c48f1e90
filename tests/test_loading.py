"""The output-loading report: largest speed-up and slow-down per table from the other-output states."""

import copy

import pytest

from twilight import characterise, cli, library, loading

CELL = "sg13g2_dfrbp_1"


def record(open_delays, equal_delays, largest_delays):
    """Two slews, two loads; every edge of every state the given tables (seconds), its
    transitions a fifth of them."""
    entries = []
    for pin in ("Q", "Q_N"):
        for kind in ("rise", "fall"):
            for state, delays in (("open", open_delays), ("equal", equal_delays), ("largest", largest_delays)):
                transitions = [[value / 5 for value in row] for row in delays]
                entries.append({"pin": pin, "kind": kind, "state": state,
                                "delay_max": copy.deepcopy(delays), "delay_min": copy.deepcopy(delays),
                                "transition_max": copy.deepcopy(transitions),
                                "transition_min": copy.deepcopy(transitions)})
    return {"cell": CELL, "corner": "tt", "works": True, "errors": [],
            "index_1": [18.6e-12, 96.6e-12], "index_2": [1e-15, 300e-15], "other_output": entries}


OPEN = [[200e-12, 300e-12], [250e-12, 400e-12]]


def test_speed_up_and_slow_down_against_a_hand_calculation():
    # largest-load Q 20 ps faster at [0,0] (10 %); equal 6 ps slower at [1,1] (1.5 %)
    equal = [[199e-12, 300e-12], [250e-12, 406e-12]]
    largest = [[180e-12, 297e-12], [249e-12, 401e-12]]
    found = loading.record_figures(record(OPEN, equal, largest))
    q_rise, q_rise_transition = found[0], found[1]
    assert (q_rise.pin, q_rise.table, q_rise_transition.table) == ("Q", "cell_rise", "rise_transition")
    assert q_rise_transition.speeds.ps == pytest.approx(4.0) and q_rise_transition.speeds.percent == pytest.approx(10.0)
    assert (q_rise.speeds.slew, q_rise.speeds.load, q_rise.speeds.state) == (0, 0, "largest")
    assert q_rise.speeds.ps == pytest.approx(20.0) and q_rise.speeds.percent == pytest.approx(10.0)
    assert (q_rise.slows.slew, q_rise.slows.load, q_rise.slows.state) == (1, 1, "equal")
    assert q_rise.slows.percent == pytest.approx(1.5)
    # equal 1 ps under open at [0,0] (0.5 %), the only entry below it
    assert (q_rise.above_equal.slew, q_rise.above_equal.load) == (0, 0)
    assert q_rise.above_equal.percent == pytest.approx(0.5)
    # equal at [1,1] lies 5 ps beyond the open and largest-load ends
    assert q_rise.outside == pytest.approx(5.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_largest_change_is_picked_in_either_order(order):
    changes = [loading.Change(2.0, 1.0, 0, 0, "equal"), loading.Change(3.0, 0.9, 1, 1, "largest"),
               loading.Change(-5.0, -2.0, 0, 1, "equal")]
    if order == "reversed":
        changes.reverse()
    best = loading.largest_change(changes)
    assert (best.percent, best.state) == (1.0, "equal")


def test_no_slower_entry_reports_none():
    faster = [[value - 1e-12 for value in row] for row in OPEN]
    q_rise = loading.record_figures(record(OPEN, faster, faster))[0]
    assert q_rise.slows is None and q_rise.speeds is not None
    assert loading.describe(q_rise.slows, record(OPEN, faster, faster)) == ("none", "")


def test_just_past_none_is_a_slow_down():
    slower = [[OPEN[0][0] + 1e-15, OPEN[0][1]], OPEN[1]]
    q_rise = loading.record_figures(record(OPEN, slower, OPEN))[0]
    assert q_rise.slows is not None and q_rise.slows.ps == pytest.approx(1e-3)


@pytest.mark.parametrize("spoil, message", [
    (lambda r: r.pop("other_output"), "no other-output states"),
    (lambda r: r["other_output"].pop(2), "no largest state"),
    (lambda r: r["other_output"].append(dict(r["other_output"][0])), "given twice"),
    (lambda r: r["other_output"][0].update(state="loaded"), "cannot read other-output entry"),
    (lambda r: r["other_output"][1]["delay_max"][1].pop(), "delay_max: row 2 has 1 values, index_2 has 2 loads"),
    (lambda r: r["other_output"][1].pop("transition_min"), "transition_min: None rows, index_1 has 2 slews"),
    (lambda r: r["other_output"][1]["delay_min"][0].__setitem__(0, "fast"), "row 1 holds 'fast', not a positive number"),
    (lambda r: r["other_output"][1]["delay_min"][0].__setitem__(0, float("nan")), "row 1 holds nan, not a positive number"),
    (lambda r: r["other_output"][1]["transition_max"][0].__setitem__(0, 0.0), "row 1 holds 0.0, not a positive number"),
    (lambda r: [r["other_output"].pop() for _ in range(3)], "expected"),
])
def test_missing_or_garbled_states_fail(spoil, message):
    bad = record(OPEN, OPEN, OPEN)
    spoil(bad)
    with pytest.raises(loading.LoadingError, match=message):
        loading.record_figures(bad)


def test_missing_record_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)
    out = tmp_path / "report.md"
    status = cli.main(["checks", "output-loading", "--cells", CELL, "--corners", "tt", "--out", str(out)])
    assert status == 1 and not out.exists()
    assert "characterisation result missing" in capsys.readouterr().out


@pytest.fixture
def records(monkeypatch):
    """report() on records given here, with their hashes taken as current."""
    given = {}
    monkeypatch.setattr(loading, "read_record", lambda corner, name, window="": given[(corner, name)])
    monkeypatch.setattr(loading, "check_sources", lambda path, record: None)
    return given


def test_report_lists_a_dead_cell_with_a_project_path(records):
    records[("aged_10y", CELL)] = {"cell": CELL, "corner": "aged_10y", "works": False, "errors": [],
                                   "reason": f"{loading.ROOT}/build/runs/x.txt: Q crosses 0.6 V 13 times"}
    records[("tt", CELL)] = record(OPEN, OPEN, OPEN)
    text = loading.report([CELL], ["tt", "aged_10y"], "command")
    assert f"{CELL} at aged_10y does not work: build/runs/x.txt: Q crosses 0.6 V 13 times" in text
    assert str(loading.ROOT) not in text
    assert text.count(f"| {CELL} | tt |") == 8


def test_report_fails_on_a_failed_record(records):
    records[("tt", CELL)] = dict(record(OPEN, OPEN, OPEN), errors=["ngspice stopped"])
    with pytest.raises(loading.LoadingError, match="characterisation failed: ngspice stopped"):
        loading.report([CELL], ["tt"], "command")


def test_equal_load_below_both_ends_lies_outside_in_picoseconds():
    # the equal-load delay 3 ps under the open and largest-load ones at [0,1]
    equal = [[200e-12, 297e-12], [250e-12, 400e-12]]
    largest = [[200e-12, 300e-12], [250e-12, 400e-12]]
    q_rise = loading.record_figures(record(OPEN, equal, largest))[0]
    assert q_rise.outside == pytest.approx(3.0)


def test_first_of_two_equal_changes_is_kept():
    first, second = loading.Change(2.0, 1.0, 0, 0, "equal"), loading.Change(3.0, 1.0, 1, 1, "largest")
    assert loading.largest_change([first, second]) is first
    assert loading.largest_change([second, first]) is second
