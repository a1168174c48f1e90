import csv
import io
import re
from fractions import Fraction
from pathlib import Path

import pytest

from twilight import cells, cli, kit, netlist, spice, stress
from twilight.stress import StressError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LATCH = CASES / "latch_tg.sp"
HALF = Fraction(1, 2)


def latch(probability=None, path=LATCH):
    subckt = netlist.read_subckt(path, "latch_tg")
    return stress.analyse(subckt, "GATE", ["D"], {}, probability or {"D": HALF, "GATE": HALF})


def by_device(analysis):
    return {row.device: (row.tsp, row.tswp) for row in analysis.rows}


@pytest.fixture(scope="module")
def dfrbp():
    return stress.analyse_cell("sg13g2_dfrbp_1")


# hand-analysed latch

def test_latch_states():
    analysis = latch()
    assert analysis.memory == ["m"]
    # GATE = 1 forces m = D (one state per D), GATE = 0 holds either m
    weights = sorted((state.pins["GATE"], state.weight) for state in analysis.states)
    assert weights == [(0, Fraction(1, 8))] * 4 + [(1, Fraction(1, 4))] * 2
    assert len(analysis.transitions) == 12


def test_latch_stress():
    # States (GATE, D, m) and weights: S1 (1,0,0) and S2 (1,1,1) at 1/4 each,
    # S3 (0,0,0), S4 (0,0,1), S5 (0,1,0), S6 (0,1,1) at 1/8 each. mb = !m, fb = m.
    # Transitions weigh half their state: 1/8 from S1, S2 and 1/16 from S3 to S6.
    # Those that count for HCI (NMOS gate up, drain 1 -> 0, source at VSS):
    #   S1 D up: m rises, XN2 pulls mb down                      XN2 1/8
    #   S2 D down: mb rises, XN3 pulls fb and XN5 pulls Q down    XN3, XN5 1/8
    #   S3..S6 GATE up: XN0 pulls GATE_B down                    XN0 4 x 1/16
    #   S4 GATE up: XN1 discharges m into D = 0, then mb rises    XN1, XN3, XN5 1/16
    #   S5 GATE up: m rises                                       XN2 1/16
    # Clock closing (GATE down) and D toggles with the latch shut move no NMOS drain down.
    expected = {
        "XP0": (HALF, 0),                       # GATE = 0 in S3..S6
        "XN0": (HALF, Fraction(1, 4)),          # GATE = 1 in S1, S2
        "XN1": (Fraction(1, 4), Fraction(1, 16)),   # on in S1, S2, channel at 0 only in S1
        "XP1": (Fraction(1, 4), 0),             # on in S1, S2, channel at 1 only in S2
        "XP2": (HALF, 0),                       # m = 0 in S1, S3, S5
        "XN2": (HALF, Fraction(3, 16)),         # m = 1 in S2, S4, S6
        "XP3": (HALF, 0),                       # mb = 0 where m = 1
        "XN3": (HALF, Fraction(3, 16)),
        "XN4": (Fraction(1, 4), 0),             # on with GATE = 0, channel at 0 in S3, S5
        "XP4": (Fraction(1, 4), 0),             # on with GATE = 0, channel at 1 in S4, S6
        "XP5": (HALF, 0),
        "XN5": (HALF, Fraction(3, 16)),
    }
    assert by_device(latch()) == expected


def test_discharge_from_a_level_passed_by_an_nmos_alone_is_not_counted():
    # With the feedback passed by XN4 alone, m held at 1 sits a threshold below VDD (S4), so
    # XN1 discharging it into D = 0 as GATE rises no longer counts; mb then rises from its
    # PMOS to the full level, so XN3 and XN5 still count. Every other row is unchanged.
    subckt = netlist.read_subckt(CASES / "latch_nmos_keeper.sp", "latch_nmos_keeper")
    keeper = by_device(stress.analyse(subckt, "GATE", ["D"], {}, {"D": HALF, "GATE": HALF}))
    full = by_device(latch())
    assert full["XN1"] == (Fraction(1, 4), Fraction(1, 16)) and keeper["XN1"] == (Fraction(1, 4), 0)
    assert keeper["XN3"] == keeper["XN5"] == (HALF, Fraction(3, 16))
    assert {device: keeper[device] for device in keeper if device != "XN1"} == \
        {device: full[device] for device in full if device not in ("XN1", "XP4")}


@pytest.mark.parametrize("name, counted", [("pulldown_nmos", Fraction(1, 4)), ("pulldown_pmos", 0)])
def test_pull_down_into_a_source_a_threshold_above_vss_is_not_counted(name, counted):
    # XN0 switches d from VDD as A rises in the two states with A = 0 (a quarter, half of it
    # for A's toggle); its source s reaches VSS through XN1 in full, through XP1 a threshold short
    subckt = netlist.read_subckt(CASES / "pulldown_source.sp", name)
    stress_of = by_device(stress.analyse(subckt, "A", ["D"], {}, {"D": HALF, "A": HALF}))
    assert stress_of["XN0"] == (HALF, counted)
    assert stress_of["XN2"] == (HALF, Fraction(1, 4))


def test_latch_weights_follow_pin_probability():
    # GATE high a quarter of the time and D high a quarter of the time
    analysis = latch({"D": Fraction(1, 4), "GATE": Fraction(1, 4)})
    stress_of = by_device(analysis)
    assert stress_of["XN0"] == (Fraction(1, 4), Fraction(3, 8))     # GATE up from GATE = 0, half of 3/4
    assert stress_of["XP0"] == (Fraction(3, 4), 0)
    assert stress_of["XN1"][0] == Fraction(1, 4) * Fraction(3, 4)   # open with D = 0
    assert stress_of["XP1"][0] == Fraction(1, 4) * Fraction(1, 4)   # open with D = 1


@pytest.mark.parametrize("rename, memory", [(None, ["m"]), ("z", ["mb"])])
def test_memory_node_is_first_alphabetically(tmp_path, rename, memory):
    path = LATCH
    if rename:
        path = tmp_path / "latch.sp"
        path.write_text(re.sub(r"\bm\b", rename, LATCH.read_text()))
    analysis = latch(path=path)
    assert analysis.memory == memory
    assert len(analysis.states) == 6


@pytest.mark.parametrize("cell", ["latch", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"])
def test_transitions_carry_their_state_weight(cell):
    analysis = latch() if cell == "latch" else stress.analyse_cell(cell)
    assert sum(state.weight for state in analysis.states) == 1
    for state in analysis.states:
        outgoing = [t.weight for t in analysis.transitions if t.start is state]
        assert len(outgoing) == len(analysis.probability)
        assert sum(outgoing) == state.weight


# kit cells

def test_dfrbp_1(dfrbp):
    assert len(dfrbp.states) == 8
    assert len(dfrbp.transitions) == 16
    assert all(state.weight == Fraction(1, 8) for state in dfrbp.states)
    stress_of = by_device(dfrbp)
    for device in ("XN1", "XN7", "XN13"):
        assert stress_of[device][0] == 1
    for device in ("XP0", "XP7", "XP13"):
        assert stress_of[device][0] == 0
    assert {row.tsp for row in dfrbp.rows} <= {0, Fraction(1, 4), HALF, 1}
    assert all(row.tswp <= Fraction(1, 4) for row in dfrbp.rows)
    assert all(row.tswp == 0 for row in dfrbp.rows if row.kind == "pmos")


def test_drains_charged_through_an_nmos_pass_device_are_not_counted_in_tswp(dfrbp, tmp_path):
    """net12 (drain of XN11) is charged only through XN10 from net5, net9 (drain of XN6) only
    through XN5 from net6. ngspice on the kit netlist holds each a threshold below VDD while
    its source net is at VDD, so neither NMOS switches its drain from the full level."""
    deck = (CASES / "pass_levels.sp").read_text().replace("{netlist}", str(kit.stdcell_spice()))
    found = spice.run(deck, tmp_path)
    assert found.one("q_stored") > 1.19 and found.one("q_captured") < 0.01
    for source, drain in (("net5_low_clock", "net12_low_clock"), ("net6_high_clock", "net9_high_clock")):
        assert found.one(source) > 1.19
        assert found.one(drain) < 0.95
    stress_of = by_device(dfrbp)
    assert stress_of["XN11"][1] == 0 and stress_of["XN6"][1] == 0


def test_dfrbp_1_captures_on_rising_clock(dfrbp):
    rising = [t for t in dfrbp.transitions if t.pin == "CLK" and t.end.pins["CLK"] == 1]
    assert len(rising) == 4
    for transition in rising:
        assert transition.end.values["Q"] == transition.end.pins["D"]
        assert transition.end.values["Q_N"] == 1 - transition.end.pins["D"]


def test_dlhq_1_clock_inverter():
    analysis = stress.analyse_cell("sg13g2_dlhq_1")
    assert sorted(state.pins["GATE"] for state in analysis.states) == [0, 0, 0, 0, 1, 1]
    stress_of = by_device(analysis)
    assert stress_of["XN0"][0] == HALF
    assert stress_of["XP0"][0] == HALF


def test_sdfbbp_1_toggles_both_data_pins():
    analysis = stress.analyse_cell("sg13g2_sdfbbp_1")
    assert len(analysis.states) == 16
    assert sorted({t.pin for t in analysis.transitions}) == ["CLK", "D", "SCD"]
    assert {t.weight for t in analysis.transitions} == {Fraction(1, 48)}


# command and report

def run(args, capsys):
    code = cli.main(["stress", *args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_cli_on_subcircuit(capsys):
    code, out, _ = run(["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "D"], capsys)
    assert code == 0
    table = list(csv.DictReader(io.StringIO(out)))
    assert list(table[0]) == ["device", "type", "W", "L", "gate", "TSP", "TSwP"]
    assert [(row["device"], Fraction(row["TSP"]), Fraction(row["TSwP"])) for row in table] == \
        [(row.device, row.tsp, row.tswp) for row in latch().rows]
    assert (table[0]["W"], table[0]["L"]) == ("0.84", "0.13")


def test_report_reads_back(tmp_path, capsys):
    out = tmp_path / "latch.md"
    args = ["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "D",
            "--probability", "GATE=0.25", "--report", str(out)]
    assert run(args, capsys)[0] == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("Generated by `twilight stress --netlist")
    assert lines[2] == "6 static states, 12 transitions. Mission levels: none. Signal probabilities: D 0.5, GATE 0.25."
    expected = latch({"D": HALF, "GATE": Fraction(1, 4)}).rows
    rows = stress.read_report(out)
    assert [(row.device, row.kind, row.gate, row.tsp, row.tswp) for row in rows] == \
        [(row.device, row.kind, row.gate, float(row.tsp), float(row.tswp)) for row in expected]
    assert rows[0].w == pytest.approx(0.84e-6) and rows[0].l == pytest.approx(0.13e-6)


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"])
def test_committed_report_is_current(tmp_path, capsys, cell):
    committed = ROOT / "reports" / "stress" / f"{cell}.md"
    out = tmp_path / f"{cell}.md"
    assert run([cell, "--report", str(out)], capsys)[0] == 0
    fresh, kept = out.read_text().splitlines(), committed.read_text().splitlines()
    assert kept[0] == f"Generated by `twilight stress {cell} --report reports/stress/{cell}.md` from the kit's SPICE netlist."
    assert fresh[1:] == kept[1:]


# garbled input

def test_role_naming_no_pin_fails(capsys):
    with pytest.raises(StressError, match="has no pin CK"):
        stress.analyse(netlist.read_subckt(LATCH, "latch_tg"), "CK", ["D"], {}, {"D": HALF, "CK": HALF})
    code, _, err = run(["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "DIN"], capsys)
    assert code == 1 and "has no pin DIN" in err


def test_pin_without_role_fails():
    cell = cells.get("sg13g2_sdfbbp_1")
    subckt = netlist.read_subckt(kit.stdcell_spice(), cell.name)
    levels = {pin: value for pin, value in cell.levels.items() if pin != "SCE"}
    with pytest.raises(StressError, match="pin SCE drives gates but has no role"):
        stress.analyse(subckt, cell.clock, cell.data, levels, cell.probability)


@pytest.mark.parametrize("value, fails", [("1", False), ("1.0001", True), ("0", False), ("-0.0001", True)])
def test_probability_limits(capsys, value, fails):
    args = ["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "D", "--probability", f"D={value}"]
    code, _, err = run(args, capsys)
    assert code == (1 if fails else 0)
    if fails:
        assert "outside [0, 1]" in err


@pytest.mark.parametrize("option", ["--level=RESET_B=2", "--level=RESET_B", "--level==1", "--probability=D=half"])
def test_malformed_option_fails(capsys, option):
    with pytest.raises(SystemExit) as stop:
        cli.main(["stress", "--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "D", option])
    assert stop.value.code == 2


@pytest.mark.parametrize("args, message", [
    (["nocell"], "unknown cell nocell"),
    (["sg13g2_dfrbp_1", "--clock", "CLK"], "go with --netlist only"),
    (["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE"], "--netlist needs --data"),
    (["--netlist", str(LATCH), "--cell", "latch_tg", "--clock", "GATE", "--data", "D", "--level", "D=1"],
     "more than one role"),
])
def test_bad_command_fails(capsys, args, message):
    code, _, err = run(args, capsys)
    assert code == 1
    assert message in err


CLOCK_AND_DATA = """\
XP0 CKB CK VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XN0 CKB CK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP1 AB A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XN1 AB A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
"""

INVERTER = "XP{0} {2} {1} VDD VDD sg13_lv_pmos w=420.00n l=130.00n\nXN{0} {2} {1} VSS VSS sg13_lv_nmos w=420.00n l=130.00n\n"


def broken_cell(tmp_path, body):
    path = tmp_path / "broken.sp"
    path.write_text(f"* test cell\n.subckt broken A CK VDD VSS\n{CLOCK_AND_DATA}{body}.ends broken\n")
    return stress.analyse(netlist.read_subckt(path, "broken"), "CK", ["A"], {}, {"A": HALF, "CK": HALF})


def test_conflict_in_every_state_fails(tmp_path):
    with pytest.raises(StressError, match="every state has a conflict"):
        broken_cell(tmp_path, "XN9 VDD VDD VSS VSS sg13_lv_nmos w=420.00n l=130.00n\n")


def test_no_kept_state_fails(tmp_path):
    # a ring of three inverters has no static state
    ring = INVERTER.format(5, "r1", "r2") + INVERTER.format(6, "r2", "r3") + INVERTER.format(7, "r3", "r1")
    with pytest.raises(StressError, match="no state reproduces"):
        broken_cell(tmp_path, ring)


REPORT_HEAD = """\
Generated by a test.

| device | type | W (um) | L (um) | gate net | TSP | TSwP |
|---|---|---|---|---|---|---|
| XN0 | nmos | 0.42 | 0.13 | A | 0.5 | 0.25 |
"""


@pytest.mark.parametrize("row, message", [
    ("| XP0 | pmos | 0.42 | 0.13 | A | 0.5 |", "cannot read row"),
    ("| XP0 | pmos | 0.42u | 0.13 | A | 0.5 | 0 |", "cannot read row"),
    ("| XP0 | pfet | 0.42 | 0.13 | A | 0.5 | 0 |", "cannot read row"),
    ("| XP0 | pmos | 0.42 | 0.13 | A | 1.5 | 0 |", "TSP 1.5 of XP0 is outside"),
    ("| XP0 | pmos | 0.42 | 0.13 | A | 0.5 | -0.1 |", "TSwP -0.1 of XP0 is outside"),
    ("| XN0 | nmos | 0.42 | 0.13 | A | 0.5 | 0 |", "XN0 listed twice"),
])
def test_garbled_report_fails(tmp_path, row, message):
    path = tmp_path / "garbled.md"
    path.write_text(REPORT_HEAD + row + "\n")
    with pytest.raises(StressError, match=re.escape(f"{path}:6: {message}")):
        stress.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(StressError, match="stress report missing"):
        stress.read_report(tmp_path / "none.md")


def test_report_without_table_fails(tmp_path):
    path = tmp_path / "empty.md"
    path.write_text("Generated by a test.\n\nNo table here.\n")
    with pytest.raises(StressError, match="no stress table"):
        stress.read_report(path)
    path.write_text(REPORT_HEAD.rsplit("| XN0", 1)[0])
    with pytest.raises(StressError, match="stress table has no rows"):
        stress.read_report(path)


# bad inputs

def test_width_not_a_number_through_stress(tmp_path, capsys):
    path = CASES / "latch_tg_bad_width.sp"
    out = tmp_path / "latch.md"
    code, _, err = run(["--netlist", str(path), "--cell", "latch_tg", "--clock", "GATE", "--data", "D",
                        "--report", str(out)], capsys)
    assert code == 1
    assert f"{path}:8: XN2 has w=abc, which is not a number" in err
    assert not out.exists()


def test_cell_list_pin_missing_from_subcircuit_fails(monkeypatch):
    monkeypatch.setattr(cells, "CELLS_FILE", CASES / "cells_pins_mismatch.toml")
    with pytest.raises(cells.CellError, match="cell sg13g2_dfrbp_1: pin SET_B is not a signal pin"):
        stress.analyse_cell("sg13g2_dfrbp_1")


@pytest.mark.parametrize("limit, fails", [(2, False), (1, True)])
def test_memory_search_limit(monkeypatch, limit, fails):
    # the latch search tries the empty set and then {m}, two sets in all
    monkeypatch.setattr(stress, "MEMORY_SEARCH_LIMIT", limit)
    if fails:
        with pytest.raises(StressError, match="passed 1 sets"):
            latch()
    else:
        assert latch().memory == ["m"]


SHORT_HEAD = """\
Generated by a test.

| device | type | W | L | gate | TSP | TSwP |
|---|---|---|---|---|---|---|
"""


@pytest.mark.parametrize("width, metres", [("0.42um", 0.42e-6), ("420n", 420e-9), ("4.2e-7", 4.2e-7), ("0.42x", None)])
def test_short_heading_reads_spice_lengths(tmp_path, width, metres):
    path = tmp_path / "short.md"
    path.write_text(SHORT_HEAD + f"| XN0 | nmos | {width} | 130n | A | 0.5 | 0 |\n")
    if metres is None:
        with pytest.raises(StressError, match=re.escape(f"{path}:5: cannot read row")):
            stress.read_report(path)
        return
    (row,) = stress.read_report(path)
    assert (row.w, row.l) == (pytest.approx(metres), pytest.approx(130e-9))


def test_settling_takes_at_most_four_rounds_a_net(monkeypatch):
    asked = []
    real = stress.settle

    def counting(devices, nets, sources, stored, rounds, stored_full=None):
        asked.append((len(nets), rounds))
        return real(devices, nets, sources, stored, rounds, stored_full)
    monkeypatch.setattr(stress, "settle", counting)
    latch()
    assert asked and all(rounds == 4 * nets for nets, rounds in asked)
