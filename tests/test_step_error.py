"""Verdicts of the time-step check: a case just past each bound, a missing run, and the report."""

import pytest

from twilight import step_error

PS = 1e-12


def delay_pair(error):
    key = ("Q", "rise", 1e-15, "open")
    return {key: (200 * PS, 20 * PS)}, {key: (200 * PS + error, 20 * PS - error / 2)}


@pytest.mark.parametrize("error, verdict", [(0.199 * PS, "pass"), (0.201 * PS, "MISS"), (-0.201 * PS, "MISS")])
def test_delay_just_past_its_bound_misses(error, verdict):
    ours, reference = delay_pair(error)
    rows = step_error.compare(ours, reference, step_error.delay_quantities)
    assert [row[1] for row in rows] == ["delay", "transition"]
    assert rows[0][6] == verdict and rows[1][6] == "pass"
    assert step_error.passed(rows) is (verdict == "pass")


@pytest.mark.parametrize("error, verdict", [(0.299 * PS, "pass"), (0.301 * PS, "MISS")])
def test_setup_and_hold_just_past_their_bound_miss(error, verdict):
    ours = {"setup rise": 160 * PS, "hold fall": -5 * PS}
    reference = {"setup rise": 160 * PS, "hold fall": -5 * PS - error}
    rows = step_error.compare(ours, reference, step_error.constraint_quantities)
    assert {row[0]: row[6] for row in rows} == {"setup rise": "pass", "hold fall": verdict}
    assert {row[0]: row[1] for row in rows} == {"setup rise": "setup", "hold fall": "hold"}


def test_transition_misses_on_its_own():
    key = ("Q_N", "fall", 3e-13, "largest")
    rows = step_error.compare({key: (300 * PS, 80 * PS)}, {key: (300 * PS, 80.25 * PS)}, step_error.delay_quantities)
    assert [row[6] for row in rows] == ["pass", "MISS"] and not step_error.passed(rows)


def test_missing_reference_run_fails():
    ours, _ = delay_pair(0.0)
    rows = step_error.compare(ours, {}, step_error.delay_quantities)
    assert rows and all(row[6] == "missing run" for row in rows) and not step_error.passed(rows)
    rows = step_error.compare({}, ours, step_error.delay_quantities)
    assert all(row[6] == "missing run" for row in rows)


def test_no_figures_is_no_pass():
    assert not step_error.passed([])


def test_report_names_the_worst_of_each_quantity():
    ours, reference = delay_pair(0.15 * PS)
    rows = [("tt", "clock slew 18.6 ps", *row) for row in step_error.compare(ours, reference, step_error.delay_quantities)]
    text = step_error.report(rows, ["delay tt 6: ngspice exited 1"], "twilight checks step-error --cell X --corners tt")
    assert "| delay | 0.150 | 0.2 |" in text and "| transition | 0.075 | 0.2 |" in text
    assert "Runs that failed" in text and "ngspice exited 1" in text


def test_missing_record_stops_the_check(tmp_path, monkeypatch):
    monkeypatch.setattr(step_error, "BUILD", tmp_path)
    with pytest.raises(step_error.StepError, match="no characterisation record"):
        step_error.library_seeds("sg13g2_dfrbp_1", "tt")
