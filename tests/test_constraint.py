"""Setup and hold searches on stubs, the probe reading, the table lookup, the index choice,
and the real searches against independent sweeps and a hand deck."""

import ast
import subprocess
from pathlib import Path

import numpy as np
import pytest

from twilight import cells, characterise, constraint, gate, index, kit, lookup, netlist, waveform
from twilight.constraint import PS, Probe, Request, SearchError
from twilight.waveform import Waveform

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_1"
VDD = 1.2
FAST = 31e-12


# a stub flip-flop: probes as waveforms read by the real probe reader

class Stub:
    """Setup: captures above FAIL, with T_CQ = 100 ps + 400 ps^2 / (skew - FAIL), so T_DQ is
    least at FAIL + 20 ps. Hold: meets above HOLD_FAIL with T_CQ = 100 ps + 50 ps^2 / (skew -
    HOLD_FAIL), so it grows 5 percent at HOLD_FAIL + 10 ps. Below a threshold Q never moves, so
    its measure goes missing; at GLITCH Q crosses once and comes back before its real edge."""
    FAIL, HOLD_FAIL = 90 * PS, -30 * PS

    def __init__(self, glitch=None, lose_clock_at=None):
        self.glitch, self.lose_clock_at = glitch, lose_clock_at
        self.asked = []

    def tcq(self, request):
        if request.skew is None:
            return 100 * PS
        if request.kind == "setup":
            gap = request.skew - self.FAIL
            return 100 * PS + 400 * PS * PS / gap if gap > 0 else None
        gap = request.skew - self.HOLD_FAIL
        return 100 * PS + 50 * PS * PS / gap if gap > 0 else None

    def wave(self, request, part):
        stored = constraint.captured_level(request.kind, request.edge)
        start = (1 - stored) * VDD
        end = stored * VDD
        time = np.linspace(part.start, part.stop, 4001)
        clock = np.interp(time, [part.edge - FAST / 2, part.edge + FAST / 2], [0, VDD])
        if self.lose_clock_at is not None and request.skew is not None and abs(request.skew - self.lose_clock_at) < 1e-15:
            clock = np.zeros_like(time)
        delay = self.tcq(request)
        q = np.full_like(time, start)
        if delay is not None:
            q = np.interp(time, [part.edge + delay - 10 * PS, part.edge + delay + 10 * PS], [start, end])
        if self.glitch is not None and request.skew is not None and abs(request.skew - self.glitch) < 1e-15:
            bump = (time > part.edge + 20 * PS) & (time < part.edge + 40 * PS)
            q = np.where(bump, end, q)
        return Waveform(time, {"v(clk)": clock, "v(q)": q}, "stub")

    def run_round(self, requests):
        plan = constraint.segments(requests, FAST, FAST, FAST)
        probes = []
        for request, part in zip(requests, plan):
            self.asked.append(request)
            probes.append(constraint.read_probe(self.wave(request, part), "CLK", "Q", request, part, VDD, 0.5))
        return probes


def run_search(stub, kind, edge, seed, **options):
    search = (constraint.setup_search if kind == "setup" else constraint.hold_search)(seed, **options)

    def run_round(asked):
        return stub.run_round([constraint.request(f"{kind} {edge}", item) for _, item in asked])

    (value, log), = constraint.lockstep([search], run_round)
    return value, log


@pytest.mark.parametrize("seed", [None, 104 * PS, 160 * PS])
def test_setup_search_on_a_stub_with_a_missing_measure_and_a_glitch(seed):
    stub = Stub(glitch=112 * PS)
    value, log = run_search(stub, "setup", "rise", seed)
    # the least T_DQ lies at 110 ps; a parabola through five samples 2 ps apart reads this
    # lopsided curve 0.3 ps late
    assert value == pytest.approx(110 * PS, abs=0.5 * PS)
    # the stub was probed on both sides of its failure, and the glitching skew read its real edge
    assert any(not p.captured for p in log) or seed is not None
    glitched = [p for p in log if p.skew == pytest.approx(112 * PS, abs=1e-15)]
    assert glitched and glitched[0].tcq == pytest.approx(stub.tcq(Request("setup", "rise", 112 * PS)), abs=0.01 * PS)


@pytest.mark.parametrize("seed", [None, -25 * PS, 40 * PS])
def test_hold_search_on_a_stub_with_a_missing_measure_and_a_glitch(seed):
    stub = Stub(glitch=-21 * PS)
    value, log = run_search(stub, "hold", "fall", seed)
    assert -20 * PS - 1e-6 * PS <= value <= -20 * PS + constraint.RESOLUTION
    bisections = [p for p in log if p.skew is not None]
    assert len(bisections) <= 2 + constraint.MOVES + 2 * constraint.ROOT_STEPS + 17


def test_search_fails_on_a_missing_measure_at_a_captured_skew():
    stub = Stub(lose_clock_at=112 * PS)
    with pytest.raises(SearchError, match="crosses 0.6 V 0 times"):
        run_search(stub, "setup", "rise", 112 * PS)


def test_unseeded_setup_moves_above_a_grid_that_never_captures():
    stub = Stub()
    stub.FAIL = 500 * PS
    value, _ = run_search(stub, "setup", "rise", None)
    assert value == pytest.approx(520 * PS, abs=0.5 * PS)


def test_search_fails_without_a_capture():
    stub = Stub()
    stub.FAIL = 1
    with pytest.raises(SearchError, match="no capture between"):
        run_search(stub, "setup", "rise", None)


# probe reading

def segment_and_wave(q_points, request=Request("setup", "rise", 100 * PS)):
    part, = constraint.segments([request], FAST, FAST, FAST)
    time = np.linspace(part.start, part.stop, 2001)
    clock = np.interp(time, [part.edge - FAST / 2, part.edge + FAST / 2], [0, VDD])
    q = np.interp(time, [part.edge + t for t, _ in q_points], [v for _, v in q_points])
    return part, Waveform(time, {"v(clk)": clock, "v(q)": q}, "case")


def test_probe_reads_the_last_crossing_and_the_final_level():
    part, wave = segment_and_wave([(0, 0), (50e-12, 0), (60e-12, 1.2), (70e-12, 0), (150e-12, 0), (170e-12, 1.2)])
    probe = constraint.read_probe(wave, "CLK", "Q", Request("setup", "rise", 100 * PS), part, VDD, 0.5)
    assert probe.captured and probe.tcq == pytest.approx(160e-12, abs=0.2e-12)


@pytest.mark.parametrize("final, captured", [(1.081, True), (1.079, False), (0.6, False), (0.0, False)])
def test_probe_captures_only_within_ten_percent_of_the_stored_rail(final, captured):
    part, wave = segment_and_wave([(0, 0), (100e-12, 0), (120e-12, final)])
    probe = constraint.read_probe(wave, "CLK", "Q", Request("setup", "rise", 100 * PS), part, VDD, 0.5)
    assert probe.captured is captured
    assert (probe.tcq is None) is (not captured)


def test_probe_fails_when_q_does_not_start_at_the_other_rail():
    part, wave = segment_and_wave([(-1e-9, 1.2), (0, 1.2), (200e-12, 1.2)])
    with pytest.raises(SearchError, match="before the probed edge"):
        constraint.read_probe(wave, "CLK", "Q", Request("setup", "rise", 100 * PS), part, VDD, 0.5)


@pytest.mark.parametrize("start, fails", [(0.119, False), (0.121, True), (-0.121, True)])
def test_probe_fails_just_past_a_tenth_of_the_supply_from_its_start_rail(start, fails):
    # Q before the probed edge of a setup rise probe must sit within 0.12 V of 0 V
    part, wave = segment_and_wave([(-1e-9, start), (0, start), (100e-12, start), (120e-12, 1.2)])
    if fails:
        with pytest.raises(SearchError, match=f"sits at {start:.3f} V before the probed edge"):
            constraint.read_probe(wave, "CLK", "Q", Request("setup", "rise", 100 * PS), part, VDD, 0.5)
    else:
        assert constraint.read_probe(wave, "CLK", "Q", Request("setup", "rise", 100 * PS), part, VDD, 0.5).captured


def test_probe_fails_on_a_missing_vector():
    part, wave = segment_and_wave([(0, 0), (100e-12, 1.2)])
    with pytest.raises(waveform.WaveformError, match="no vector Q_N"):
        constraint.read_probe(wave, "CLK", "Q_N", Request("setup", "rise", 100 * PS), part, VDD, 0.5)


def test_captured_levels_of_the_four_constraints():
    assert constraint.captured_level("setup", "rise") == 1
    assert constraint.captured_level("setup", "fall") == 0
    assert constraint.captured_level("hold", "rise") == 0
    assert constraint.captured_level("hold", "fall") == 1
    with pytest.raises(ValueError):
        constraint.captured_level("removal", "rise")


def test_hold_probe_changes_d_back_after_the_edge():
    request = Request("hold", "rise", -20 * PS)
    part, = constraint.segments([request], FAST, FAST, FAST)
    clock, clear, data = constraint.sources([request], [part], 0, 1, FAST, FAST, VDD)
    levels = [v for _, v in data]
    # D starts high for the first edge, falls to the stored 0, rises 20 ps before the probed edge
    assert levels[0] == VDD and 0.0 in levels and levels[-1] == VDD
    rising = [t for (t, v), (_, w) in zip(data, data[1:]) if v == 0 and w == VDD]
    assert rising[-1] + FAST / 2 == pytest.approx(part.edge - 20 * PS)


# parabola and limits

def probes_on(values, centre=100, step=2):
    return [Probe((centre + step * (k - len(values) // 2)) * PS, True, (v - (centre + step * (k - len(values) // 2))) * PS,
                  VDD) for k, v in enumerate(values)]


def test_fit_vertex_of_an_exact_parabola():
    values = [300 + 0.05 * (x - 1.3) ** 2 for x in (-4, -2, 0, 2, 4)]
    vertex, residual, curvature = constraint.fit_vertex(probes_on(values, centre=0))
    assert vertex == pytest.approx(1.3 * PS, abs=1e-6 * PS)
    assert residual < 1e-6 * PS and curvature > 0


@pytest.mark.parametrize("residual, fails", [(0.199, False), (0.201, True)])
def test_setup_fails_just_past_the_residual_limit(residual, fails):
    # a bump on the middle of the five lowest samples; the residual grows in proportion to it
    base = {100 + x: 300 + 0.1 * x * x for x in (-24, -16, -8, -4, -2, 0, 2, 4, 8, 16, 24)}
    bumped = {**base, 100: base[100] + 1.0}
    _, unit, _ = constraint.fit_vertex([Probe(s * PS, True, (bumped[s] - s) * PS, VDD) for s in (96, 98, 100, 102, 104)])
    table = {**base, 100: base[100] + residual / (unit / PS)}

    def run_round(asked):
        return [Probe(s, True, table[round(s / PS)] * PS - s, VDD) for _, s in asked]

    search = constraint.setup_search(100 * PS)
    if fails:
        with pytest.raises(SearchError, match="residual"):
            constraint.lockstep([search], run_round)
    else:
        (value, _), = constraint.lockstep([search], run_round)
        assert value == pytest.approx(100 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("growth, meets", [(0.0499, True), (0.05, True), (0.0501, False)])
def test_hold_limit_is_five_percent(growth, meets):
    # T_CQ grows 50 percent below 0 ps, by the given share from 0 to 10 ps, 1 percent above
    def run_round(asked):
        found = []
        for _, skew in asked:
            if isinstance(skew, constraint.Long):
                found.append(Probe(None, True, 100 * PS, VDD))
                continue
            share = 0.5 if skew < 0 else growth if skew < 10 * PS else 0.01
            found.append(Probe(skew, True, 100 * PS * (1 + share), VDD))
        return found

    (value, _), = constraint.lockstep([constraint.hold_search(5 * PS)], run_round)
    edge = 0.0 if meets else 10 * PS
    assert edge - 1e-6 * PS <= value <= edge + constraint.RESOLUTION


def test_hold_search_takes_its_own_reference_placed_at_its_seed():
    stub = Stub()
    search = constraint.hold_search(-25 * PS)

    def run_round(asked):
        return stub.run_round([constraint.request("hold fall", item) for _, item in asked])

    (value, log), = constraint.lockstep([search], run_round)
    assert -20 * PS - 1e-6 * PS <= value <= -20 * PS + constraint.RESOLUTION
    references = [request for request in stub.asked if request.skew is None]
    assert len(references) == 1 and references[0].place == -25 * PS
    assert stub.asked[0] is references[0]


@pytest.mark.parametrize("wider, rounds", [(1.0, [3]), (1.001, [3, 1])])
def test_hold_bracket_one_resolution_wide_is_done(wider, rounds):
    # the first two skews lie one resolution apart (or just over) about zero, and only the
    # lower one violates, so the bracket needs no root finding (or one Illinois probe, which
    # moves the violating end)
    asked_counts = []

    def run_round(asked):
        asked_counts.append(len(asked))
        return [Probe(None, True, 100 * PS, VDD) if isinstance(s, constraint.Long)
                else Probe(s, True, (200 if s < 0 else 100) * PS, VDD) for _, s in asked]

    side = wider * constraint.RESOLUTION / 2
    (value, log), = constraint.lockstep([constraint.hold_search(0.0, side)], run_round)
    assert asked_counts == rounds and len(log) == sum(rounds)
    assert value == side


def test_hold_bracket_that_never_forms_fails():
    def run_round(asked):
        return [Probe(None, True, 100 * PS, VDD) if isinstance(s, constraint.Long) else Probe(s, False, None, VDD)
                for _, s in asked]

    with pytest.raises(SearchError, match="no violating and meeting"):
        constraint.lockstep([constraint.hold_search(0.0)], run_round)


def test_lockstep_keeps_each_search_to_its_own_probes():
    def counting(start):
        first = yield [start, start + 1]
        second = yield [start + 2]
        return [p.skew for p in first + second]

    def run_round(asked):
        return [Probe(skew, True, 0.0, VDD) for _, skew in asked]

    assert constraint.lockstep([counting(10), counting(20)], run_round) == [[10, 11, 12], [20, 21, 22]]
    with pytest.raises(SearchError, match="round returned"):
        constraint.lockstep([counting(10)], lambda asked: [])


# table lookup of the gate

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 23.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.0, 10.0, 1.0),                                            # grid point
    (1.5, 15.0, 0.25 * (1 + 2 + 3 + 7)),                         # off the grid in both axes, first interval
    (3.0, 30.0, 0.25 * (7 + 11 + 17 + 23)),                      # last interval in both axes
    (3.5, 12.0, 0.25 * 0.8 * 3 + 0.75 * 0.8 * 13 + 0.25 * 0.2 * 7 + 0.75 * 0.2 * 17),   # 11.3
    (4.0, 40.0, 23.0),                                           # last corner
])
def test_bilinear_off_the_grid_and_in_the_last_interval(x, y, expected):
    assert lookup.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_weights_each_axis_by_its_own_index():
    # the same point read from the transposed table gives the same value, and a lookup that
    # mixed the axes up would not (every corner differs)
    transposed = [list(row) for row in zip(*VALUES)]
    assert lookup.bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 30.0) == pytest.approx(0.25 * (2 + 5 + 7 + 11))
    assert lookup.bilinear(INDEX_2, INDEX_1, transposed, 30.0, 1.5) == pytest.approx(0.25 * (2 + 5 + 7 + 11))
    assert lookup.bilinear(INDEX_1, INDEX_2, transposed, 1.5, 30.0) != pytest.approx(0.25 * (2 + 5 + 7 + 11))


@pytest.mark.parametrize("index_1, values, x, message", [
    (INDEX_1, VALUES, 4.01, "outside index_1"),
    (INDEX_1, VALUES, 0.99, "outside index_1"),
    ([1.0, 1.0, 4.0], VALUES, 2.0, "not a rising list"),
    (INDEX_1, VALUES[:2], 2.0, "does not fit"),
])
def test_bilinear_refuses_points_outside_and_garbled_tables(index_1, values, x, message):
    with pytest.raises(lookup.TableError, match=message):
        lookup.bilinear(index_1, INDEX_2, values, x, 15.0)


def test_gate_and_index_take_the_lookup_from_neither_other():
    for module, other in ((gate, "index"), (index, "gate")):
        tree = ast.parse(Path(module.__file__).read_text())
        imported = {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
                    for alias in node.names}
        assert other not in imported and "lookup" in imported


def package_imports():
    """{module: the package's modules it imports}, from the source of every module."""
    root = Path(gate.__file__).parent
    names = {".".join(path.relative_to(root.parent).with_suffix("").parts).removesuffix(".__init__"): path
             for path in root.rglob("*.py")}
    found = {}
    for name, path in names.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found[name] = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
                target = ".".join(base + ([node.module] if node.module else []))
                for alias in node.names:
                    whole = f"{target}.{alias.name}"
                    found[name] |= {whole} if whole in names else {target} & set(names)
            elif isinstance(node, ast.Import):
                found[name] |= {alias.name for alias in node.names} & set(names)
        found[name].discard(name)
    return found


def test_no_import_circle_in_the_package():
    imports = package_imports()
    assert "twilight.lookup" in imports["twilight.gate"] and "twilight.lookup" in imports["twilight.index"]

    def reaches(start, goal, seen):
        return any(step == goal or (step not in seen and not seen.add(step) and reaches(step, goal, seen))
                   for step in imports[start])
    assert [name for name in sorted(imports) if reaches(name, name, set())] == []


def test_gate_points_take_the_middle_interval_of_each_axis():
    # eight D slews (intervals 0 to 6) and six clock slews (0 to 4): the inner point is the
    # middle of interval 3 and interval 2, distinct from every other fixed point
    index_1 = [1.0, 2.0, 3.0, 5.0, 8.0, 13.0, 21.0, 34.0]
    index_2 = [10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert gate.points(index_1, index_2) == [(1.5, 15.0), (6.5, 60.0), (27.5, 240.0), (1.5, 240.0), (27.5, 15.0)]


def test_gate_points_lie_between_index_points_in_both_axes():
    found = gate.points([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])
    assert (1.5, 15.0) in found and (6.0, 30.0) in found and (1.5, 30.0) in found and (6.0, 15.0) in found
    for x, y in found:
        assert x not in (1.0, 2.0, 4.0, 8.0) and y not in (10.0, 20.0, 40.0)


def bent_table(bend_at):
    """A 4 by 4 table on uneven indices, flat but for a kink at one index point of each axis,
    every corner different."""
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 30.0, 50.0]
    values = [[0.1 * i + 0.01 * j + (0.5 if (i, j) == bend_at else 0.0) for j in range(4)] for i in range(4)]
    return index_1, index_2, values


@pytest.mark.parametrize("bend_at, cells", [((1, 1), {(0, 0), (0, 1), (1, 0), (1, 1)}),
                                            ((2, 2), {(1, 1), (1, 2), (2, 1), (2, 2)})])
def test_worst_cell_lies_next_to_the_kink_in_either_place(bend_at, cells):
    index_1, index_2, values = bent_table(bend_at)
    estimate, i, j = lookup.worst_cell(index_1, index_2, values)
    assert (i, j) in cells and estimate > 0
    # the same table flipped in both axes puts the worst cell at the mirrored place
    flipped = [row[::-1] for row in values[::-1]]
    mirror_1 = [index_1[-1] + index_1[0] - x for x in index_1[::-1]]
    mirror_2 = [index_2[-1] + index_2[0] - y for y in index_2[::-1]]
    _, k, m = lookup.worst_cell(mirror_1, mirror_2, flipped)
    assert (2 - k, 2 - m) in cells


def test_gate_adds_the_middle_of_each_tables_worst_cell():
    index_1, index_2, flat = bent_table(None)
    _, _, bent = bent_table((2, 1))
    tables = {"setup rise": (index_1, index_2, flat), "setup fall": (index_1, index_2, flat),
              "hold rise": (index_1, index_2, bent), "hold fall": (index_1, index_2, flat)}
    found = dict(gate.gate_points(tables))
    fixed = gate.points(index_1, index_2)
    assert all(found[point] == {name: "fixed" for name in tables} for point in fixed)
    _, i, j = lookup.worst_cell(index_1, index_2, bent)
    point = (gate.middle(index_1, i), gate.middle(index_2, j))
    assert point not in fixed and found[point]["hold rise"].startswith("worst cell")
    assert point in {(3.0, 15.0), (3.0, 25.0), (6.0, 15.0), (6.0, 25.0)}


def test_gate_points_follow_each_tables_own_index():
    index_1, index_2, flat = bent_table(None)
    short_1 = [index_1[0], index_1[-1]]
    short = [[row[j] for j in range(len(index_2))] for row in (flat[0], flat[-1])]
    tables = {"setup rise": (index_1, index_2, flat), "setup fall": (short_1, index_2, short),
              "hold rise": (index_1, index_2, flat), "hold fall": (index_1, index_2, flat)}
    found = dict(gate.gate_points(tables))
    own = set(gate.points(short_1, index_2))
    # setup fall is searched at its own points only, and nothing else is searched there
    assert {point for point, why in found.items() if "setup fall" in why} == own | {
        point for point, why in found.items() if why.get("setup fall", "").startswith("worst cell")}
    for point in own - set(gate.points(index_1, index_2)):
        assert list(found[point]) == ["setup fall"]


class StubGate:
    """A library of two D slews by two clock slews, every value different, and direct searches
    that return the library's value moved by the offsets given: gate at the gate points, first
    on the unseeded first row (hold fall), reference between the two long-hold references."""

    def __init__(self, monkeypatch, tmp_path, gate_offset=0.0, first=0.0, reference=0.0, failing=None):
        self.index_1, self.index_2 = [18.6e-12, 50e-12], [18.6e-12, 40e-12]
        self.tables = {f"{kind} {edge}": (self.index_1, self.index_2,
                                          [[100e-12 + k * 1e-12, 110e-12 + k * 1e-12],
                                           [120e-12 + k * 1e-12, 130e-12 + k * 1e-12]])
                       for k, (kind, edge) in enumerate((k, e) for k in constraint.KINDS for e in constraint.EDGES)}
        self.out = tmp_path / "constraint_gate.md"

        class Library:
            def simple(self, name):
                return "1ns"
        monkeypatch.setattr(lookup, "constraint_tables", lambda *args: self.tables)
        monkeypatch.setattr(gate.liberty, "read", lambda path: Library())
        monkeypatch.setattr(gate, "corner_library", lambda corner_name, cell_names, window="": tmp_path / "x.lib")
        monkeypatch.setattr(characterise.corners, "BUILD", tmp_path)

        def direct(cell_name, corner_name, point, seeds, folder, names=None):
            names = names or list(self.tables)
            if failing == "search":
                raise SearchError("no bracket of least T_DQ after 8 widening rounds")
            if seeds:
                return {name: value + gate_offset for name, value in seeds.items() if name in names}, [4]
            values = {name: table[2][0][self.index_2.index(point[1])] for name, table in self.tables.items()
                      if name in names}
            if "hold fall" in values:
                values["hold fall"] += first
            return values, [40]

        def reference_tcq(cell_name, corner_name, d_slew, clock_slew, place, folder):
            if failing == "reference":
                raise SearchError("the long-hold reference does not capture")
            return 180e-12 + (reference if d_slew == self.index_1[-1] else 0.0)
        monkeypatch.setattr(gate, "direct", direct)
        monkeypatch.setattr(gate, "reference_tcq", reference_tcq)

    def run(self, corners=("aged_5y",)):
        args = type("Args", (), {"corners": list(corners), "cells": [CELL], "out": str(self.out), "jobs": 1,
                                 "window": None, "made_by": ""})
        return gate.command(args), self.out.read_text()


@pytest.mark.parametrize("offset, verdict", [(0.099e-12, "pass"), (-0.099e-12, "pass"), (0.101e-12, "listed miss"),
                                             (-0.101e-12, "listed miss")])
def test_first_row_miss_is_listed_and_leaves_the_check_passing(monkeypatch, tmp_path, offset, verdict):
    stub = StubGate(monkeypatch, tmp_path, first=offset)
    rows, passed = gate.judge("aged.lib", "aged_5y", [CELL])
    first = [row for row in rows if row[2] == gate.FIRST_ROW]
    assert len(first) == 2 * 4
    assert {row[7] for row in first if row[3] == "hold fall"} == {verdict} and passed
    status, text = stub.run()
    assert status == 0
    listed = f"- {CELL} aged_5y hold fall at D 18.6 ps and clock 40 ps: 113.000 ps seeded against " \
             f"{113 + offset * 1e12:.3f} ps unseeded, 0.101 ps against 0.1 ps"
    assert (listed in text) is (verdict != "pass")
    assert ("No listed miss." in text) is (verdict == "pass")
    fresh_rows, _ = gate.judge("fresh.lib", "tt", [CELL])
    assert not [row for row in fresh_rows if row[2] == gate.FIRST_ROW]


@pytest.mark.parametrize("offset, status", [(2.999e-12, 0), (-2.999e-12, 0), (3.001e-12, 1), (-3.001e-12, 1)])
def test_gate_error_just_past_three_ps_fails(monkeypatch, tmp_path, offset, status):
    stub = StubGate(monkeypatch, tmp_path, gate_offset=offset)
    found, text = stub.run(corners=("tt", "aged_5y"))
    assert found == status
    assert ("| MISS |" in text) is bool(status)


@pytest.mark.parametrize("difference, listed", [(0.019e-12, False), (-0.019e-12, False), (0.021e-12, True),
                                                (-0.021e-12, True)])
def test_reference_across_d_slews_is_a_listed_case(monkeypatch, tmp_path, difference, listed):
    stub = StubGate(monkeypatch, tmp_path, reference=difference)
    status, text = stub.run()
    assert status == 0
    line = (f"- {CELL} aged_5y hold rise long-hold reference at clock 18.6 ps: T_CQ 180.000 ps at D 18.6 ps "
            f"against {180 + difference * 1e12:.3f} ps at D 50 ps, 0.021 ps against 0.02 ps")
    assert (line in text) is listed


@pytest.mark.parametrize("failing", ["search", "reference"])
def test_gate_fails_a_search_or_reference_run_that_fails(monkeypatch, tmp_path, failing):
    stub = StubGate(monkeypatch, tmp_path, failing=failing)
    status, text = stub.run()
    assert status == 1
    if failing == "search":
        rows, passed = gate.judge("fresh.lib", "tt", [CELL])
        assert not passed and rows and all(row[5] is None and row[7].startswith("search failed") for row in rows)
    else:
        assert "run failed: the long-hold reference does not capture" in text


# index choice

def test_largest_error_of_a_parabola_is_its_midpoint_error():
    xs = [0.0, 1.0, 3.0, 4.0]
    ys = [x * x for x in xs]
    error, sample = index.largest_error(xs, ys, 0, 3)
    assert error == pytest.approx(4.0)      # x^2 against the chord from 0 to 4, at x = 2
    assert sample in (1, 2)


@pytest.mark.parametrize("order", [("bent", "straight"), ("straight", "bent")])
def test_choose_takes_the_worst_curve_in_either_order(order):
    xs = [float(x) for x in range(9)]
    curves = {"straight": [2.0 * x for x in xs], "bent": [0.1e-12 * x * x for x in xs]}
    picks, reasons = index.choose(xs, {name: curves[name] for name in order}, bound=1.0e-12)
    # 0.1 x^2 misses a chord of width w by 0.1 w^2 / 4: 4 wide is 0.4, 6 wide is 0.9, 8 wide is 1.6
    assert picks == [0, 6, 8]
    assert reasons[0][1] == "bent" and reasons[0][0] == pytest.approx(0.9e-12)


@pytest.mark.parametrize("bound, picks", [(0.9e-12 * 1.001, [0, 6, 8]), (0.9e-12 * 0.999, [0, 5, 8])])
def test_choose_splits_just_past_the_bound(bound, picks):
    xs = [float(x) for x in range(9)]
    assert index.choose(xs, {"bent": [0.1e-12 * x * x for x in xs]}, bound=bound)[0] == picks


def test_choose_refuses_a_curve_with_a_missing_value():
    with pytest.raises(index.IndexChoiceError):
        index.choose([1.0, 2.0, 3.0], {"short": [1.0, 2.0]})


def index_text(**changes):
    """An index file of four tables, each section replaced by changes[section] where given."""
    sections = {name: "constrained_pin_transition = [18.6, 50, 2507.4]\nrelated_pin_transition = [18.6, 2507.4]\n"
                for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    sections["hold_fall"] = "constrained_pin_transition = [18.6, 2507.4]\nrelated_pin_transition = [18.6, 99, 2507.4]\n"
    sections.update(changes)
    return "".join(f"[{name}]\n{body}" for name, body in sections.items() if body is not None)


def test_constraint_index_file_is_read_and_checked(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text(index_text())
    found = characterise.constraint_index(good)
    assert list(found) == list(characterise.TABLES)
    assert found["setup rise"][0] == pytest.approx([18.6e-12, 50e-12, 2507.4e-12]) and len(found["setup rise"][1]) == 2
    assert found["hold fall"][1] == pytest.approx([18.6e-12, 99e-12, 2507.4e-12])
    for text, message in (
            (index_text(setup_fall="constrained_pin_transition = [50, 18.6]\nrelated_pin_transition = [1, 2]\n"),
             r"\[setup_fall\] constrained_pin_transition must be two or more rising"),
            (index_text(hold_rise="related_pin_transition = [1, 2]\n"), r"\[hold_rise\] must hold"),
            (index_text(hold_rise=None), "expected the tables setup_rise, setup_fall, hold_rise, hold_fall"),
            (index_text(hold_rise="constrained_pin_transition = [18.6, 2000]\nrelated_pin_transition = [18.6, 2507.4]\n"),
             "constrained_pin_transition must start and end at the same slews in every table"),
            (index_text(setup_rise="constrained_pin_transition = [20, 2507.4]\nrelated_pin_transition = [18.6, 2507.4]\n"),
             "constrained_pin_transition must start and end at the same slews"),
            ("[paper]\nconstrained_pin_transition = [18.6, 2507.4]\nrelated_pin_transition = [18.6, 2507.4]\n",
             "expected the tables"),
            ("[setup_rise\n", "constraint_index|Expected|expected")):
        bad = tmp_path / "bad.toml"
        bad.write_text(text)
        with pytest.raises(characterise.CharacteriseError, match=message):
            characterise.constraint_index(bad)
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.constraint_index(tmp_path / "none.toml")


def own_text(cell, **changes):
    """The sections of a cell's own index, after the shared ones."""
    sections = {name: "constrained_pin_transition = [18.6, 70, 2507.4]\nrelated_pin_transition = [18.6, 300, 2507.4]\n"
                for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    sections.update(changes)
    return "".join(f"[{cell}.{name}]\n{body}" for name, body in sections.items() if body is not None)


def test_own_index_of_one_cell_beside_the_shared_one(tmp_path):
    path = tmp_path / "index.toml"
    path.write_text(index_text() + own_text("sg13g2_dfrbpq_1"))
    own = characterise.setup_from_header(index=path, cell="sg13g2_dfrbpq_1")
    shared = characterise.setup_from_header(index=path, cell="sg13g2_dfrbp_1")
    assert own.owner == "sg13g2_dfrbpq_1" and shared.owner == ""
    assert own.grid("setup rise")[0] == pytest.approx([18.6e-12, 70e-12, 2507.4e-12])
    assert own.grid("hold fall")[1] == pytest.approx([18.6e-12, 300e-12, 2507.4e-12])
    assert shared.grid("setup rise")[0] == pytest.approx([18.6e-12, 50e-12, 2507.4e-12])
    assert characterise.setup_from_header(index=path).tables == shared.tables
    for text, message in (
            (own_text("sg13g2_dfrbpq_1", hold_rise=None), r"sg13g2_dfrbpq_1: expected the tables"),
            (own_text("sg13g2_dfrbpq_1", setup_fall="constrained_pin_transition = [18.6, 2000]\n"
                      "related_pin_transition = [18.6, 2507.4]\n"), "must start and end at the same slews"),
            (own_text("nokit_cell"), r"\[nokit_cell\] is neither a table nor a cell's own index")):
        bad = tmp_path / "bad.toml"
        bad.write_text(index_text() + text)
        with pytest.raises(characterise.CharacteriseError, match=message):
            characterise.constraint_index(bad, "sg13g2_dfrbpq_1")


def test_own_index_is_written_beside_the_shared_one_and_replaced_in_place(tmp_path):
    path = tmp_path / "index.toml"
    path.write_text("# shared header\n" + index_text())
    grid = {name: {axis: [18.6e-12, 80e-12, 2507.4e-12] for axis in index.DENSE} for name in characterise.TABLES}
    index.write_index(grid, path, "first", own="sg13g2_dfrbpq_1")
    grid["setup rise"]["constrained_pin_transition"] = [18.6e-12, 90e-12, 2507.4e-12]
    index.write_index(grid, path, "second", own="sg13g2_dfrbpq_1")
    text = path.read_text()
    assert text.startswith("# shared header\n") and "first" not in text and text.count("its own index") == 1
    found = characterise.constraint_index(path, "sg13g2_dfrbpq_1")
    assert found["setup rise"][0] == pytest.approx([18.6e-12, 90e-12, 2507.4e-12])
    assert characterise.constraint_index(path)["setup rise"][0] == pytest.approx([18.6e-12, 50e-12, 2507.4e-12])


def test_setup_takes_every_slew_of_any_table_and_each_tables_own_points(tmp_path):
    path = tmp_path / "index.toml"
    path.write_text(index_text())
    setup = characterise.setup_from_header(index=path)
    assert setup.d_slews == pytest.approx([18.6e-12, 50e-12, 2507.4e-12])
    assert setup.clock_slews == pytest.approx([18.6e-12, 99e-12, 2507.4e-12])
    d, c = setup.d_slews, setup.clock_slews
    assert setup.names_at(d[1], c[0]) == ["setup rise", "setup fall", "hold rise"]
    assert setup.names_at(d[0], c[1]) == ["hold fall"]
    assert setup.names_at(d[1], c[1]) == []
    # the first row holds every clock slew; the 99 ps column only hold fall's D slews
    points, names_at = characterise.row_points(setup)
    assert points == [(d[0], x) for x in c] and names_at[1] == ["hold fall"]
    points, names_at = characterise.column_points(setup, 1)
    assert points == [(d[0], c[1]), (d[2], c[1])] and names_at == [["hold fall"], ["hold fall"]]


# real searches on fresh sg13g2_dfrbp_1 at 18.6 ps slews, against decks written apart

def real_search(searches, folder):
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get(CELL)
    subckt = netlist.read_subckt(kit.stdcell_spice(), CELL)
    names = list(searches)
    rounds = []

    def run_round(asked):
        requests = [constraint.request(names[number], item) for number, item in asked]
        rounds.append(len(requests))
        return characterise.constraint_round(cell, subckt, characterise.corner("tt"), setup, 18.6e-12, 18.6e-12,
                                             requests, folder / f"round{len(rounds)}")

    found = constraint.lockstep(list(searches.values()), run_round)
    return {name: value for name, (value, _) in zip(names, found)}


def hand_deck(template, folder, **fields):
    text = (CASES / template).read_text().replace("{netlist}", str(kit.stdcell_spice()))
    for name, value in fields.items():
        text = text.replace("{" + name + "}", value)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def test_setup_search_against_a_half_picosecond_sweep(tmp_path):
    wide = (60 * PS, 200 * PS, 10 * PS)
    found = real_search({"setup rise": constraint.setup_search(None, wide=wide),
                         "setup fall": constraint.setup_search(None, wide=wide)}, tmp_path / "search")
    offsets = [k * 0.5 for k in range(-10, 11)]
    text = hand_deck("setup_sweep.sp", tmp_path / "sweep", rise=f"{found['setup rise'] / PS:.3f}p",
                     fall=f"{found['setup fall'] / PS:.3f}p", offsets=" ".join(f"{o:g}p" for o in offsets))
    rows = [line.split() for line in text.splitlines() if line.startswith("SWEEP")]
    assert len(rows) == len(offsets)
    for column, name in ((2, "setup rise"), (3, "setup fall")):
        skews = np.array([found[name] / PS + o for o in offsets])
        t_dq = np.array([float(row[column]) / PS for row in rows]) + skews
        assert all(abs(float(row[column + 2]) - (1.2 if name.endswith("rise") else 0.0)) < 0.12 for row in rows)
        a, b, _ = np.polyfit(skews, t_dq, 2)
        vertex = -b / (2 * a)
        assert skews[0] < vertex < skews[-1], f"{name}: the sweep's least T_DQ lies outside its skews"
        assert vertex == pytest.approx(found[name] / PS, abs=1.0), name


def test_hold_against_a_hand_deck(tmp_path):
    found = real_search({"hold rise": constraint.hold_search(-15 * PS), "hold fall": constraint.hold_search(-15 * PS)},
                        tmp_path / "search")
    rise, fall = found["hold rise"] / PS, found["hold fall"] / PS
    text = hand_deck("hold_check.sp", tmp_path / "hand", rise_late=f"{rise + 1:.3f}p", rise_early=f"{rise - 1:.3f}p",
                     fall_late=f"{fall + 1:.3f}p", fall_early=f"{fall - 1:.3f}p")
    rows = {line.split()[1]: [float(v) for v in line.split()[2:]] for line in text.splitlines() if line.startswith("HOLD")}
    for edge in ("rise", "fall"):
        reference, late, early = rows[edge]
        # 1 ps after our hold T_CQ has grown less than 5 percent, 1 ps before it more
        assert late / reference - 1 <= constraint.GROWTH, f"hold {edge}: {late / reference - 1:.4f} 1 ps late"
        assert early / reference - 1 > constraint.GROWTH, f"hold {edge}: {early / reference - 1:.4f} 1 ps early"


def test_probe_does_not_depend_on_the_probe_before(tmp_path):
    # every probe stores its starting level on its own first edge, so the same probe after a
    # capture of 1, of 0, or a failed capture reads the same T_CQ
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get(CELL)
    subckt = netlist.read_subckt(kit.stdcell_spice(), CELL)
    same = Request("setup", "rise", 120 * PS)
    requests = [same, Request("setup", "fall", 122 * PS), same, Request("hold", "fall", None), same,
                Request("setup", "fall", 80 * PS), same]
    probes = characterise.constraint_round(cell, subckt, characterise.corner("tt"), setup, 18.6e-12, 18.6e-12,
                                           requests, tmp_path)
    repeated = [p.tcq for r, p in zip(requests, probes) if r is same]
    assert not probes[5].captured
    assert max(repeated) - min(repeated) < 0.1 * PS, [t / PS for t in repeated]


def test_probe_does_not_remember_the_last_q_of_the_probe_before_at_one_year(tmp_path):
    # at a 0.1 ns clear this probe read T_DQ 0.19 ps higher after a probe that ended with Q at 1
    # (a failed setup fall) than after one that ended at 0 (a captured setup fall)
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get("sg13g2_dfrbp_2")
    subckt = netlist.read_subckt(kit.stdcell_spice(), "sg13g2_dfrbp_2")
    aged = characterise.Corner("aged_1y", 1.0, CASES / "sg13g2_dfrbp_2_aged_1y.sp")
    same = Request("setup", "fall", 0.0)
    requests = [same, Request("setup", "fall", -40 * PS), same, Request("setup", "fall", 40 * PS), same]
    probes = characterise.constraint_round(cell, subckt, aged, setup, 18.6e-12, 470.1e-12, requests, tmp_path)
    assert not probes[1].captured and probes[3].captured
    repeated = [p.tcq for r, p in zip(requests, probes) if r is same]
    assert max(repeated) - min(repeated) < 0.01 * PS, [t / PS for t in repeated]


def test_probe_cpu_shares_add_up_to_the_runs_ledger_line(tmp_path, monkeypatch):
    ledger = tmp_path / "stage.ledger"
    monkeypatch.setenv("TWILIGHT_LEDGER", str(ledger))
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get(CELL)
    subckt = netlist.read_subckt(kit.stdcell_spice(), CELL)
    requests = [Request("setup", "rise", 400 * PS), Request("hold", "fall", 40 * PS)]
    probes = characterise.constraint_round(cell, subckt, characterise.corner("tt"), setup, 18.6e-12, 18.6e-12,
                                           requests, tmp_path / "round")
    (line,) = ledger.read_text().splitlines()
    cpu = float(line.split("\t")[0])
    assert cpu > 0 and sum(p.cpu for p in probes) == pytest.approx(cpu, abs=1e-3)
    # shared by simulated time, and the long setup skew makes the two probes unequal
    assert probes[0].simulated != pytest.approx(probes[1].simulated)
    assert probes[0].cpu / probes[1].cpu == pytest.approx(probes[0].simulated / probes[1].simulated)


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending twilight:case:probe-history: the stack nodes "
                   "net9 and net3 reach the probed edge at levels that depend on the probe before")
def test_setup_rise_probe_at_one_year_does_not_remember_the_probe_before(tmp_path):
    # the point of the one-year first-row miss of sg13g2_dfrbp_2 (setup rise, D 18.6 ps, clock
    # 46.6 ps): the same probe first in its run, after one that leaves Q at 1, and after one
    # that leaves Q at 0
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get("sg13g2_dfrbp_2")
    subckt = netlist.read_subckt(kit.stdcell_spice(), "sg13g2_dfrbp_2")
    aged = characterise.Corner("aged_1y", 1.0, CASES / "sg13g2_dfrbp_2_aged_1y.sp")
    same = Request("setup", "rise", 120 * PS)
    requests = [same, Request("setup", "rise", 116 * PS), same, Request("setup", "fall", 130 * PS), same]
    probes = characterise.constraint_round(cell, subckt, aged, setup, 18.6e-12, 46.6e-12, requests, tmp_path)
    assert probes[1].level > 1.0 and probes[3].level < 0.2
    repeated = [p.tcq for r, p in zip(requests, probes) if r is same]
    assert max(repeated) - min(repeated) < 0.01 * PS, [t / PS for t in repeated]


def test_probe_times_keep_their_digits_late_in_a_run(tmp_path):
    # a hundred probes in one run reach past 100 ns; the deck must still place D to the femtosecond
    setup = characterise.setup_from_header(constraints=False)
    requests = [Request("setup", "rise", (100 + k % 7) * PS) for k in range(100)]
    fast = setup.ramp(setup.slews[0])
    plan = constraint.segments(requests, fast, fast, fast)
    assert plan[-1].stop > 100e-9
    _, _, data = constraint.sources(requests, plan, 0, 1, fast, fast, VDD)
    text = characterise.pwl(data, 12)
    written = [float(word) for word in text.split()[0::2]]
    assert max(abs(a - b) for a, b in zip(written, (t for t, _ in data))) < 1e-15


# seeds, step limits and the long-hold reference's place

def parabola_round(least, curvature=0.05, fail_below=None):
    """A run_round whose T_DQ is a parabola of least value at `least` (ps), and that does not
    capture below fail_below."""
    def run_round(asked):
        found = []
        for _, skew in asked:
            if fail_below is not None and skew < fail_below * PS:
                found.append(Probe(skew, False, None, 0.0))
                continue
            t_dq = 300 + curvature * (skew / PS - least) ** 2
            found.append(Probe(skew, True, t_dq * PS - skew, VDD))
        return found
    return run_round


def test_good_setup_seed_takes_five_probes_in_two_rounds():
    rounds = []
    run_round = parabola_round(100.3)

    def counted(asked):
        rounds.append(len(asked))
        return run_round(asked)

    (value, log), = constraint.lockstep([constraint.setup_search(100.9 * PS)], counted)
    assert value == pytest.approx(100.3 * PS, abs=0.01 * PS)
    assert rounds == [3, 2] and len(log) == 5


@pytest.mark.parametrize("seed", [40.0, 180.0, 95.0])
def test_poor_setup_seed_falls_back_to_the_bracketed_minimiser(seed):
    # the seed's three samples fail to capture, or the least lies far to one side
    (value, log), = constraint.lockstep([constraint.setup_search(seed * PS)], parabola_round(126.5, fail_below=96))
    assert value == pytest.approx(126.5 * PS, abs=0.01 * PS)
    assert len(log) <= 22


def widening_round(asked):
    # T_DQ falls without end as the skew grows: no bracket ever forms
    return [Probe(skew, True, -2 * skew, VDD) for _, skew in asked]


@pytest.mark.parametrize("moves, fails", [(constraint.MOVES, True), (constraint.MOVES + 1, False)])
def test_setup_widening_stops_at_its_round_limit(monkeypatch, moves, fails):
    # doubling from 4 ps reaches a least T_DQ at 1000 ps after nine widening rounds
    monkeypatch.setattr(constraint, "MOVES", moves)
    run_round = parabola_round(1000.0, curvature=1e-4)
    if fails:
        with pytest.raises(SearchError, match=f"after {moves} widening rounds"):
            constraint.lockstep([constraint.setup_search(0.0)], run_round)
    else:
        (value, _), = constraint.lockstep([constraint.setup_search(0.0)], run_round)
        assert value == pytest.approx(1000 * PS, abs=0.5 * PS)


def test_setup_minimiser_stops_at_its_step_limit():
    # the bracket from -4 to 1024 ps needs more golden-section steps than three
    run_round = parabola_round(700.0, curvature=1e-4)
    (value, log), = constraint.lockstep([constraint.setup_search(0.0)], run_round)
    steps = len(log) - 3 - 8
    with pytest.raises(SearchError, match=f"after {steps - 1} steps"):
        constraint.lockstep([constraint.setup_search(0.0, steps=steps - 1)], run_round)
    assert value == pytest.approx(700 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("rounds, fails", [(1, True), (2, False)])
def test_setup_fine_walk_stops_at_its_round_limit(monkeypatch, rounds, fails):
    # a good seed needs one fine round; a lowest sample at the edge of the seed's span needs two
    monkeypatch.setattr(constraint, "FINE_ROUNDS", rounds)
    search = constraint.setup_search(96 * PS)
    if fails:
        with pytest.raises(SearchError, match=f"after {rounds} fine rounds"):
            constraint.lockstep([search], parabola_round(101.0, curvature=0.3))
    else:
        (value, _), = constraint.lockstep([search], parabola_round(101.0, curvature=0.3))
        assert value == pytest.approx(101 * PS, abs=0.01 * PS)


def growth_round(root, slope=0.22, fail_below=None):
    """A run_round whose T_CQ of 200 ps grows linearly as the skew falls, through 5 percent at
    root (ps); the reference is 200 ps."""
    def run_round(asked):
        found = []
        for _, skew in asked:
            if isinstance(skew, constraint.Long):
                found.append(Probe(None, True, 200 * PS, VDD))
            elif fail_below is not None and skew < fail_below * PS:
                found.append(Probe(skew, False, None, 0.0))
            else:
                found.append(Probe(skew, True, (210 + slope * (root - skew / PS)) * PS, VDD))
        return found
    return run_round


def test_hold_bracket_widens_down_from_its_lowest_skew():
    # both first skews meet, so the next probe lies twice the first width below the lower one
    asked_rounds = []
    run_round = growth_round(-40.0)

    def counted(asked):
        asked_rounds.append([skew for _, skew in asked if not isinstance(skew, constraint.Long)])
        return run_round(asked)

    (value, _), = constraint.lockstep([constraint.hold_search(0.0, 6 * PS)], counted)
    assert asked_rounds[0] == [-6 * PS, 6 * PS]
    assert asked_rounds[1] == [pytest.approx(-18 * PS)]
    assert value == pytest.approx(-40 * PS, abs=0.1 * PS)


def test_near_hold_seed_closes_in_five_probes():
    rounds = []
    run_round = growth_round(-18.87)

    def counted(asked):
        rounds.append(len(asked))
        return run_round(asked)

    (value, log), = constraint.lockstep([constraint.hold_search(-18.3 * PS, constraint.NEAR_HOLD)], counted)
    assert -18.87 * PS <= value <= -18.77 * PS
    assert len(log) == 5 and rounds == [3, 2]


def test_hold_bisects_where_the_violating_end_does_not_capture():
    (value, log), = constraint.lockstep([constraint.hold_search(-10 * PS, constraint.NEAR_HOLD)],
                                        growth_round(-9.0, fail_below=-9.0))
    assert -9.0 * PS <= value <= -8.9 * PS


@pytest.mark.parametrize("steps, fails", [(3, True), (4, False)])
def test_hold_root_finder_stops_at_its_step_limit(steps, fails):
    # bisection only, since the violating side never captures: 3.2 ps to 0.1 ps is five halvings
    # at 0.1 ps, four at 0.2 ps
    search = constraint.hold_search(-9 * PS, constraint.NEAR_HOLD, resolution=0.2 * PS, steps=steps)
    run_round = growth_round(-8.3, fail_below=-8.3)
    if fails:
        with pytest.raises(SearchError, match=f"after {steps} steps"):
            constraint.lockstep([search], run_round)
    else:
        (value, _), = constraint.lockstep([search], run_round)
        assert -8.3 * PS <= value <= -8.1 * PS


@pytest.mark.parametrize("moves, fails", [(5, True), (6, False)])
def test_hold_bracket_widening_stops_at_its_round_limit(monkeypatch, moves, fails):
    # from 1.6 ps each side of -100 ps, doubling steps first meet at 0.8 ps in the fifth widening
    # round, and the sixth finds the bracket
    monkeypatch.setattr(constraint, "MOVES", moves)
    search = constraint.hold_search(-100 * PS, constraint.NEAR_HOLD)
    if fails:
        with pytest.raises(SearchError, match=f"after {moves} rounds"):
            constraint.lockstep([search], growth_round(-30.0))
    else:
        (value, _), = constraint.lockstep([search], growth_round(-30.0))
        assert -30 * PS <= value <= -29.9 * PS


def test_long_hold_reference_is_placed_as_a_probe_at_its_skew():
    slow = 2507.4e-12 / 0.6
    for skew in (-150 * PS, -19 * PS, 40 * PS):
        probe, = constraint.segments([Request("hold", "rise", skew)], slow, FAST, FAST)
        reference, = constraint.segments([constraint.request("hold rise", constraint.Long(skew))], slow, FAST, FAST)
        assert reference.edge == probe.edge
    # placed at a fast D slew, the same reference has its edge about 1.9 ns sooner
    slow_reference, = constraint.segments([constraint.request("hold rise", constraint.Long(-19 * PS))], slow, FAST, FAST)
    fast_reference, = constraint.segments([constraint.request("hold rise", constraint.Long(-19 * PS))], FAST, FAST, FAST)
    # the slow probe's D ramp starts 0.35 ns after the clock fall; the fast one waits 0.5 ns
    expected = FAST / 2 + 0.35e-9 + slow / 2 + 19 * PS - 0.5e-9
    assert slow_reference.edge - fast_reference.edge == pytest.approx(expected, abs=1e-15)


# the long-hold reference at five years against D's slew

@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending twilight:case:reference-across-d-slews: at five "
                   "years T_CQ falls with the clock-low time before the edge, which grows with D's slew")
def test_five_year_reference_holds_between_fast_and_slow_d(tmp_path):
    # each reference placed as a hold probe at -19 ps of its own D slew
    setup = characterise.setup_from_header(constraints=False)
    cell = cells.get(CELL)
    subckt = netlist.read_subckt(kit.stdcell_spice(), CELL)
    aged = characterise.Corner("aged_5y", 5.0, CASES / "sg13g2_dfrbp_1_aged_5y.sp")
    found = {}
    for d_slew in (18.6e-12, 2507.4e-12):
        probe, = characterise.constraint_round(cell, subckt, aged, setup, d_slew, 18.6e-12,
                                               [constraint.request("hold rise", constraint.Long(-19 * PS))],
                                               tmp_path / f"d{d_slew * 1e12:.0f}")
        found[d_slew] = probe.tcq
    assert abs(found[18.6e-12] - found[2507.4e-12]) <= 0.02 * PS, {k * 1e12: v / PS for k, v in found.items()}


def test_index_file_reads_back_as_written(tmp_path):
    chosen = {name: {"constrained_pin_transition": [x * 1e-12 for x in (18.6, 86.1, 216, 2507)],
                     "related_pin_transition": [x * 1e-12 for x in (18.6, 46.6, 216, 541.6, 2507)]}
              for name in characterise.TABLES}
    chosen["hold fall"]["constrained_pin_transition"] = [x * 1e-12 for x in (18.6, 216, 867.8, 2507)]
    path = tmp_path / "constraint_index.toml"
    index.write_index(chosen, path, command="twilight constraint-index --cells sg13g2_dfrbp_1")
    found = characterise.constraint_index(path)
    for name in characterise.TABLES:
        # exactly the floats written, so that the points are the candidates' own
        assert found[name] == [chosen[name]["constrained_pin_transition"], chosen[name]["related_pin_transition"]]


# seeds along a line, and probes cut where their segment stops

def test_extrapolation_is_exact_on_a_parabola_with_uneven_steps():
    def curve(x):
        return 3.0 + 2.0 * x + 0.5 * x * x
    xs = [1.0, 2.5, 4.0]
    assert characterise.extrapolate(xs, [curve(x) for x in xs], 6.0) == pytest.approx(curve(6.0))
    assert characterise.extrapolate(xs[:2], [curve(x) for x in xs[:2]], 4.0) == pytest.approx(16.75)
    assert characterise.extrapolate(xs[:1], [curve(1.0)], 4.0) == curve(1.0)
    assert characterise.extrapolate([], [], 4.0) is None


def test_line_seeds_extrapolate_the_shift_from_the_other_age():
    fresh = {"setup rise": [100.0, 110.0, 125.0, 150.0], "hold rise": [-20.0, -25.0, -33.0, -45.0]}
    aged = {"setup rise": [140.0], "hold rise": [-21.0]}
    seeds, near = characterise.line_seeds(1, [1.0, 2.0, 3.0, 5.0], aged, fresh)
    assert seeds == {"setup rise": 150.0, "hold rise": -26.0} and near
    # shifts of 40, 44 and 50 ps at 1, 2 and 3 lie on a parabola that gives 68 ps at 5
    aged = {"setup rise": [140.0, 154.0, 175.0], "hold rise": [-21.0, -26.0, -34.0]}
    seeds, near = characterise.line_seeds(3, [1.0, 2.0, 3.0, 5.0], aged, fresh)
    assert seeds["setup rise"] == pytest.approx(150.0 + 68.0) and seeds["hold rise"] == pytest.approx(-46.0) and near
    seeds, near = characterise.line_seeds(0, [1.0, 2.0, 3.0], {"setup rise": [], "hold rise": []}, fresh)
    assert seeds == {"setup rise": 100.0, "hold rise": -20.0} and not near


def test_line_seeds_of_one_age_carry_then_extrapolate():
    values = {"setup rise": [100.0, 110.0]}
    assert characterise.line_seeds(0, [1.0, 2.0, 4.0], {"setup rise": []}) == ({"setup rise": None}, False)
    assert characterise.line_seeds(1, [1.0, 2.0, 4.0], {"setup rise": [100.0]}) == ({"setup rise": 100.0}, False)
    assert characterise.line_seeds(2, [1.0, 2.0, 4.0], values) == ({"setup rise": 130.0}, True)
    assert characterise.line_seeds(0, [1.0], {"setup rise": []}, first={"setup rise": 99.0}) == ({"setup rise": 99.0}, True)


@pytest.mark.parametrize("d_slew, clock_slew", [(18.6e-12, 18.6e-12), (2507.4e-12, 18.6e-12), (18.6e-12, 2507.4e-12),
                                                (2507.4e-12, 2507.4e-12)])
def test_slow_ramps_are_cut_where_their_probe_stops(d_slew, clock_slew):
    d_ramp, clock_ramp = d_slew / 0.6, clock_slew / 0.6
    requests = [Request("setup", "rise", 800 * PS), Request("hold", "fall", -300 * PS), Request("hold", "rise", None, 40 * PS),
                Request("setup", "fall", -50 * PS), Request("hold", "rise", 200 * PS)]
    plan = constraint.segments(requests, d_ramp, clock_ramp, FAST)
    clock, clear, data = constraint.sources(requests, plan, 0, 1, d_ramp, FAST, VDD)
    for points in (clock, clear, data):
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))
    for part in plan:
        assert part.stop - part.edge == pytest.approx(constraint.clock_tail(clock_ramp) + constraint.SETTLE)
        # each signal is where its own line puts it at the stop, the next segment starting from there
        level = np.interp(part.stop, *zip(*clock))
        assert 0.5 * VDD < level <= VDD
        assert np.interp(part.edge, *zip(*clock)) == pytest.approx(0.5 * VDD)
    # a 2.507 ns clock ramp runs on 0.61 ns after its middle, not 2.09 ns
    if clock_slew > 1e-9:
        assert constraint.clock_tail(clock_ramp) == pytest.approx(0.09e-9 + clock_ramp / 8)
    else:
        assert constraint.clock_tail(clock_ramp) == pytest.approx(clock_ramp / 2)


def test_cut_moves_the_last_point_onto_its_line():
    points = [(0.0, 0.0), (1.0, 0.0), (3.0, 1.2)]
    assert constraint.cut(points, 2.0) == [(0.0, 0.0), (1.0, 0.0), (2.0, pytest.approx(0.6))]
    assert constraint.cut(points, 3.0) == points
    grown = [(0.0, 0.0), (2.0, 0.6)]
    constraint.extend(grown, [(2.0, 0.6), (2.1, 0.0)])
    assert grown == [(0.0, 0.0), (2.0, 0.6), (2.1, 0.0)]
    constraint.extend(grown, [(2.5, 0.0), (2.6, 1.2)])
    assert grown[-2:] == [(2.5, 0.0), (2.6, 1.2)]


# index candidates, splits and the line job's stored result

def test_candidates_are_the_dense_grid_with_the_forced_slews():
    for axis in ("constrained_pin_transition", "related_pin_transition"):
        found = index.candidates(axis)
        assert found[0] == pytest.approx(18.6e-12) and found[-1] == pytest.approx(2507e-12)
        assert all(b > a for a, b in zip(found, found[1:]))
        for forced in index.FORCED + index.FIXED:
            assert forced * 1e-12 in found
    assert len(index.lines()) == 2 * len(index.FIXED) >= 6


def test_clock_candidates_are_the_d_candidates_and_46_6_ps():
    # both axes are the grid every table shared before, less 46.6 ps on the D axis
    d_slews, clock_slews = index.DENSE["constrained_pin_transition"], index.DENSE["related_pin_transition"]
    assert clock_slews == sorted(d_slews + [46.6])


def test_forced_slews_stay_points_of_a_straight_table():
    # a straight line needs no point between its ends, yet keeps the forced slews
    xs = [1e-12 * x for x in (1, 2, 3, 4, 5, 6)]
    picks, reasons = index.choose_keeping(xs, {"line": [2 * x for x in xs]}, [xs[0], xs[2], xs[-1]])
    assert picks == [xs[0], xs[2], xs[-1]] and len(reasons) == 2
    with pytest.raises(index.IndexChoiceError, match="must be candidates"):
        index.choose_keeping(xs, {"line": xs}, [xs[0], 2.5e-12, xs[-1]])
    with pytest.raises(index.IndexChoiceError, match="the first and the last among them"):
        index.choose_keeping(xs, {"line": xs}, [xs[0], xs[2]])


def test_each_table_keeps_the_points_its_own_curves_need():
    # along D, setup rise is straight on every line and hold fall bends; the other two are straight too
    xs = index.candidates("constrained_pin_transition")
    results = {}
    for number, fixed in enumerate((18.6e-12, 2507e-12)):
        values = {name: [3 * x + fixed for x in xs] for name in characterise.TABLES}
        values["hold fall"] = [1e9 * x * x for x in xs]
        results[(CELL, "tt", number)] = (("constrained_pin_transition", fixed, [(x, fixed) for x in xs]),
                                         {"values": values})
    curves = index.curves_of(results)
    assert sorted(curves["hold fall"]["constrained_pin_transition"]) == [f"{CELL} tt, clock 18.6 ps",
                                                                        f"{CELL} tt, clock 2507 ps"]
    forced = [x * 1e-12 for x in index.FORCED]
    rise, _ = index.choose_keeping(xs, curves["setup rise"]["constrained_pin_transition"], forced)
    fall, _ = index.choose_keeping(xs, curves["hold fall"]["constrained_pin_transition"], forced)
    assert rise == forced
    assert len(fall) > len(forced) + 2 and set(forced) <= set(fall)


def test_dense_replay_reads_a_table_between_its_points(tmp_path, monkeypatch):
    """A table whose corners all differ, replayed on two of its three D slews: the worst error is
    at the D slew the index leaves out, where the table bends most."""
    d_slews, clock_slews = [18.6e-12, 100e-12, 2507e-12], [18.6e-12, 200e-12, 2507e-12]
    values = [[10e-12, 12e-12, 30e-12], [11e-12, 19e-12, 33e-12], [14e-12, 17e-12, 50e-12]]
    tables = {name: (d_slews, clock_slews, values) for name in characterise.TABLES}
    monkeypatch.setattr(index.lookup, "constraint_tables", lambda *args: tables)
    monkeypatch.setattr(index.liberty, "read", lambda path: index.liberty.parse('library (x) { time_unit : "1ns" ; }'))
    (tmp_path / "x.lib").write_text("")
    chosen = {name: {"constrained_pin_transition": [18.6e-12, 2507e-12], "related_pin_transition": clock_slews}
              for name in characterise.TABLES}
    [(_, _, error, d, c, _)] = index.replay(chosen, [tmp_path], [CELL])["setup rise"]
    # at D 100 ps and clock 200 ps, a share u = 81.4 / 2488.4 of the way along D between 12 and 17 ps
    u = (100 - 18.6) / (2507 - 18.6)
    assert (d, c) == (100e-12, 200e-12) and error == pytest.approx(abs(12 + u * 5 - 19) * 1e-12, rel=1e-9)
    chosen["hold fall"]["related_pin_transition"] = [18.6e-12, 150e-12, 2507e-12]
    with pytest.raises(index.IndexChoiceError, match="off the replayed grid"):
        index.replay(chosen, [tmp_path], [CELL])


def test_split_of_neighbouring_candidates_falls_inside_them():
    # 10 x^2 misses the chord between neighbours 1 apart by 2.5 against a bound of 1: two parts
    xs = [0.0, 1.0, 2.0, 3.0]
    picks, reasons = index.choose(xs, {"bent": [10e-12 * x * x for x in xs]}, bound=1e-12)
    assert picks == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    assert all(error <= 1e-12 for error, _, _ in reasons)


def test_index_line_job_reuses_a_result_of_its_own_key_only(tmp_path, monkeypatch):
    calls = []

    def line(cell, subckt, place, setup, points, folder, seeds=None, first=None):
        calls.append(first)
        return {"values": {}, "seconds": 1.0, "transients": 1, "probes": 2, "cpu": 1.0, "points": []}
    monkeypatch.setattr(index, "constraint_line", line)
    setup = characterise.setup_from_header(constraints=False)
    points = [(18.6e-12, 18.6e-12), (46.6e-12, 18.6e-12)]
    job = (CELL, "tt", setup, 0, ("constrained_pin_transition", 18.6e-12, points), tmp_path)
    index.line_job(*job)
    index.line_job(*job)
    assert calls == [None]
    index.line_job(*job, first={"setup rise": 1e-10})
    assert calls == [None, {"setup rise": 1e-10}]


def test_line_counts_the_runs_and_probes_of_its_points(tmp_path, monkeypatch):
    # rounds of 4, 2 and 1 probes at the first point and two of 3 at the second, and a first
    # point taken from the row costs none
    given = []

    def point(cell, subckt, place, setup, d_slew, clock_slew, seeds, folder, near=False, precision=None, names=None):
        rounds = given.pop(0)
        cost = {name: {"probes": 1, "simulated_ns": 1.0, "cpu_seconds": 0.5} for name in names}
        return {name: -10 * PS for name in names}, rounds, {name: [] for name in names}, cost
    monkeypatch.setattr(characterise.setup_hold, "constraint_point", point)
    points = [(18.6e-12, 18.6e-12), (86.1e-12, 18.6e-12)]

    given[:] = [[4, 2, 1], [3, 3]]
    result = characterise.constraint_line(None, None, None, None, points, tmp_path / "row")
    assert (result["transients"], result["probes"]) == (5, 13)
    assert [p["rounds"] for p in result["points"]] == [3, 2]

    given[:] = [[3, 3]]
    head = {name: -10 * PS for name in characterise.TABLES}
    result = characterise.constraint_line(None, None, None, None, points, tmp_path / "column", head=head)
    assert (result["transients"], result["probes"]) == (2, 6)
    assert [p["rounds"] for p in result["points"]] == [2]


def test_clear_of_each_probe_is_asserted_with_the_clock_fall():
    requests = [Request("setup", "rise", 100 * PS), Request("hold", "fall", -10 * PS)]
    plan = constraint.segments(requests, FAST, FAST, FAST)
    clock, clear, data = constraint.sources(requests, plan, 0, 1, FAST, FAST, VDD)
    second = plan[1].start
    # at the second segment the clear falls to its asserted level over the fast ramp that
    # starts where the segment does, as the clock falls and D moves
    assert (second, VDD) in clear and (second + FAST, 0) in clear
    assert any(t == pytest.approx(second) for t, _ in clock) and any(t == pytest.approx(second + FAST) for t, _ in clock)
