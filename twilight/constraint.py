"""Setup and hold of D on a flip-flop by the ageing paper's definitions (Section II.A).

Setup is the setup skew that minimises T_DQ = T_CQ + skew, with D held to the end of the run.
Hold is the hold skew at which T_CQ grows 5 percent over its value when D never changes after
the edge, with D set up long before. A search is a generator that asks for skews and is sent
back one probe a skew; the searches of one point run in lockstep, and each round is one
ngspice run whose probes follow one another in a single transient. A probe reads the final
level of Q first, and a probe that does not capture is the violating side of its search.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import waveform

PS = 1e-12
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")          # direction of the change of D that the constraint is for

# setup search
SEED_STEP = 4 * PS                # a seed and this far each side, then the 2 ps lattice between
FINE_STEP = 2 * PS
FIT_POINTS = 5
RESIDUAL = 0.2 * PS
WIDE_SETUP = (-120 * PS, 280 * PS, 40 * PS)
MOVES = 8                         # rounds that may move a grid or widen a bracket
MINIMISER_STEPS = 16              # golden-section steps on the 2 ps lattice
FINE_ROUNDS = 8
GOLDEN = (3 - math.sqrt(5)) / 2   # 0.382

# hold search
GROWTH = 0.05
RESOLUTION = 0.1 * PS
ROOT_STEPS = 24
HOLD_SIDE = 6 * PS                # bracket half width about a seed carried over from the point before
NEAR_HOLD = 1.6 * PS              # about an extrapolated seed or a first row at the same age
WIDE_HOLD = (-200 * PS, 200 * PS, 40 * PS)

# deck timing
CLEAR = 0.25e-9                   # clear pulse at the start of each probe: at 0.1 ns a probe of the one-year
                                  # sg13g2_dfrbp_2 read T_DQ 0.19 ps higher after a probe that ended with Q at 1
QUIET = 0.35e-9                   # after the release or the first clock fall, before D or the clock moves
FIRST_EDGE = 0.25e-9              # fast clock edge after the release that stores the level Q starts from
FIRST_HIGH = 0.25e-9
LONG_SETUP = 0.5e-9               # hold probes: D at its stored level this long before the edge
SETTLE = 0.35e-9                  # after the probed clock ramp, for Q to settle
TAIL = 0.09e-9                    # least clock tail of a slow probed ramp, beside an eighth of it; the
                                  # other lengths move a value at the index corners past 0.05 ps when shrunk
                                  # (the probe-length runs of the characterisation note)
MAX_STEP = 5 * PS                 # fixed: a third of Q's own 15 ps transition at the probe load


class SearchError(Exception):
    """A search that found no answer: the point fails."""


@dataclass(frozen=True)
class Long:
    """The long-hold reference of a hold search, its edge placed as a probe at this skew."""
    place: float


@dataclass
class Probe:
    skew: float | None            # None for the long-hold reference
    captured: bool
    tcq: float | None             # seconds, clock 50 percent to Q 50 percent; None when not captured
    level: float                  # final Q, volts
    simulated: float = 0.0        # seconds of the transient this probe took
    cpu: float = 0.0              # its share of the run's ngspice CPU seconds, by simulated time


@dataclass
class Request:
    kind: str
    edge: str
    skew: float | None
    place: float = 0.0            # the long-hold reference's edge is placed as a probe at this skew


def request(name, asked):
    """A Request of search name ("hold rise" and the like) for one skew or Long."""
    kind, edge = name.split()
    if isinstance(asked, Long):
        return Request(kind, edge, None, asked.place)
    return Request(kind, edge, asked)


def captured_level(kind, edge):
    """The level the probed edge stores: D's new level for setup, its old one for hold."""
    if kind not in KINDS or edge not in EDGES:
        raise ValueError(f"unknown constraint {kind} {edge}")
    rises = edge == "rise"
    return int(rises) if kind == "setup" else int(not rises)


def t_dq(probe):
    return probe.tcq + probe.skew


# setup: the skew of least T_DQ

def fit_vertex(probes):
    """Parabola through the probes (skew, T_DQ), as (vertex, largest residual, curvature)."""
    skews = np.array([p.skew for p in probes]) / PS
    delays = np.array([t_dq(p) for p in probes]) / PS
    a, b, c = np.polyfit(skews, delays, 2)
    residual = float(np.max(np.abs(np.polyval((a, b, c), skews) - delays)))
    vertex = -b / (2 * a) if a != 0 else float("nan")
    return vertex * PS, residual * PS, a


def lattice(value, step=FINE_STEP):
    return round(value / step) * step


def on_lattice(skew):
    return round(round(skew / FINE_STEP) * FINE_STEP / PS, 3) * PS


def setup_search(seed=None, wide=WIDE_SETUP, steps=MINIMISER_STEPS):
    """T_DQ at the seed and 4 ps each side; a seed that is not lowest there is poor, and a
    bracket is widened downhill by doubling steps and closed by golden section on the 2 ps
    lattice. Then T_DQ every 2 ps, two each side of the lowest, and the vertex of a parabola
    through those five. Without a seed a wide grid finds the first bracket. Returns (setup,
    log of probes)."""
    seen = {}

    def ask(skews):
        return [s for s in dict.fromkeys(on_lattice(s) for s in skews) if s not in seen]

    def take(probes):
        for probe in probes:
            seen[probe.skew] = probe

    def value(skew):
        probe = seen[skew]
        return t_dq(probe) if probe.captured else math.inf

    # first samples: the seed path, or a grid that moves up while it captures nowhere
    if seed is None:
        low, high, spacing = wide
        for _ in range(MOVES):
            take((yield ask(np.arange(low, high + spacing / 2, spacing))))
            if any(p.captured for p in seen.values()):
                break
            low, high = high + spacing, 2 * high - low + spacing
        else:
            raise SearchError(f"no capture between {wide[0] / PS:g} and {high / PS:g} ps setup skew")
    else:
        centre = on_lattice(seed)
        take((yield ask([centre - SEED_STEP, centre, centre + SEED_STEP])))

    def bracket():
        """The lowest sample with its nearest sampled neighbours, None where one is missing."""
        skews = sorted(seen)
        best = min(skews, key=lambda s: (value(s), s))
        below = [s for s in skews if s < best]
        above = [s for s in skews if s > best]
        return (below[-1] if below else None), best, (above[0] if above else None)

    # widen downhill: a failing sample counts as higher, since it lies below the capture edge,
    # so samples that all fail move up
    for move in range(MOVES):
        left, best, right = bracket()
        if math.isinf(value(best)):
            take((yield ask([max(seen) + 2 * SEED_STEP * 2 ** move])))
            continue
        if left is not None and right is not None:
            break
        gap = 2 * ((best - left) if left is not None else (right - best))
        take((yield ask([best + gap if right is None else best - gap])))
    else:
        raise SearchError(f"no bracket of least T_DQ after {MOVES} widening rounds")

    # golden section on the lattice until the bracket is the fine samples' own span
    for _ in range(steps):
        left, best, right = bracket()
        if right - left <= 2 * SEED_STEP:
            break
        if right - best >= best - left:
            inner = best + max(FINE_STEP, lattice(GOLDEN * (right - best)))
        else:
            inner = best - max(FINE_STEP, lattice(GOLDEN * (best - left)))
        take((yield ask([inner])))
    else:
        raise SearchError(f"bracket of least T_DQ still {(right - left) / PS:g} ps wide after {steps} steps")

    # fine samples: two each side of the lowest, then the parabola through the lowest five
    for _ in range(FINE_ROUNDS):
        _, lowest, _ = bracket()
        missing = ask(lowest + k * FINE_STEP for k in (-2, -1, 1, 2))
        if not missing:
            break
        take((yield missing))
    else:
        raise SearchError(f"lowest T_DQ still moving after {FINE_ROUNDS} fine rounds, near {lowest / PS:g} ps")
    fine = [seen[s] for s in seen if seen[s].captured and abs(s - lowest) <= 2 * FINE_STEP + PS / 2]
    if len(fine) < FIT_POINTS:
        raise SearchError(f"{len(fine)} capturing samples within 4 ps of {lowest / PS:g} ps, {FIT_POINTS} needed")
    chosen = sorted(fine, key=lambda p: p.skew)
    vertex, residual, curvature = fit_vertex(chosen)
    first, last = chosen[0].skew, chosen[-1].skew
    if curvature <= 0:
        raise SearchError(f"T_DQ has no minimum near {lowest / PS:g} ps (the parabola opens downward)")
    if not first <= vertex <= last:
        raise SearchError(f"parabola vertex {vertex / PS:.2f} ps outside its samples, {first / PS:g} to {last / PS:g} ps")
    if residual > RESIDUAL:
        raise SearchError(f"parabola residual {residual / PS:.3f} ps over {RESIDUAL / PS:g} ps near {vertex / PS:.2f} ps")
    return vertex, sorted(seen.values(), key=lambda p: p.skew)


# hold: the skew at which T_CQ grows 5 percent

def hold_search(seed=None, side=HOLD_SIDE, wide=WIDE_HOLD, resolution=RESOLUTION, steps=ROOT_STEPS):
    """A bracket of a violating and a meeting skew about the seed, widened by doubling steps,
    then a root finder on the growth of T_CQ over the long-hold reference: Illinois with two
    probes 0.1 ps apart about each estimate, and bisection where the violating end did not
    capture. Returns (hold, log of probes), the hold being the meeting end of the last
    bracket."""
    if seed is None:
        low, high, spacing = wide
        first = [float(s) for s in np.arange(low, high + spacing / 2, spacing)]
        place = 0.0
    else:
        first = [seed - side, seed + side]
        place = seed
    probes = yield [Long(place)] + first
    reference, probes = probes[0], probes[1:]
    log = [reference] + probes
    if not reference.captured or reference.tcq is None:
        raise SearchError(f"no capture with D held long before and after the edge (Q ends at {reference.level:.3f} V)")
    limit = reference.tcq * (1 + GROWTH)

    def meets(probe):
        return probe.captured and probe.tcq <= limit

    # bracket, widened by doubling steps
    found = sorted(probes, key=lambda p: p.skew)
    for move in range(MOVES):
        meeting = [p for p in found if meets(p)]
        violating = [p for p in found if not meets(p)]
        width = 2 * side * 2 ** move
        if not meeting:
            more = [found[-1].skew + width]
        elif not violating or min(p.skew for p in violating) > meeting[0].skew:
            more = [found[0].skew - width]
        else:
            high = meeting[0]
            low = max((p for p in violating if p.skew < high.skew), key=lambda p: p.skew)
            break
        probes = yield more
        log += probes
        found = sorted(found + probes, key=lambda p: p.skew)
    else:
        raise SearchError(f"no violating and meeting hold skew found after {MOVES} rounds")

    # root finder between the ends, each end's growth scaled down when it is kept twice (Illinois),
    # and a bisection after any step that did not halve the bracket
    scale = {"low": 1.0, "high": 1.0}
    kept = None
    halved = True
    for _ in range(steps):
        if high.skew - low.skew <= resolution:
            break
        width = high.skew - low.skew
        if low.captured and halved:
            over = (low.tcq - limit) * scale["low"]
            under = (high.tcq - limit) * scale["high"]
            estimate = low.skew + width * over / (over - under)
            asked = [estimate - resolution / 2, estimate + resolution / 2]
            asked = [s for s in asked if low.skew < s < high.skew] or [(low.skew + high.skew) / 2]
        else:
            asked = [(low.skew + high.skew) / 2]
        probes = yield asked
        log += probes
        moved = set()
        for probe in sorted(probes, key=lambda p: p.skew):
            if not low.skew < probe.skew < high.skew:
                continue
            end = "high" if meets(probe) else "low"
            if end == "high":
                high = probe
            else:
                low = probe
            scale[end] = 1.0
            moved.add(end)
        halved = high.skew - low.skew <= width / 2
        if len(moved) == 1:
            end = moved.pop()
            stale = "high" if end == "low" else "low"
            if kept == stale:
                scale[stale] /= 2
            kept = stale
        else:
            kept = None
    else:
        if high.skew - low.skew > resolution:
            raise SearchError(f"hold bracket still {(high.skew - low.skew) / PS:.3f} ps wide after {steps} steps")
    return high.skew, sorted(log, key=lambda p: (p.skew is not None, p.skew or 0))


def lockstep(searches, run_round):
    """Runs generators together. Each round, run_round gets a list of (search index, skew) and
    returns one Probe each; returns each search's return value, in order."""
    results = [None] * len(searches)
    asks = {}
    for number, search in enumerate(searches):
        asks[number] = next(search)
    while asks:
        requests = [(number, skew) for number, skews in asks.items() for skew in skews]
        probes = run_round(requests) if requests else []
        if len(probes) != len(requests):
            raise SearchError(f"round returned {len(probes)} probes for {len(requests)} skews")
        answers = {number: [] for number in asks}
        for (number, _), probe in zip(requests, probes):
            answers[number].append(probe)
        following = {}
        for number, probes_of in answers.items():
            try:
                following[number] = searches[number].send(probes_of)
            except StopIteration as stop:
                results[number] = stop.value
        asks = following
    return results


# probe decks

@dataclass
class Segment:
    """One probe's stretch of the run, its times at 50 percent: a clear, a fast first edge that
    stores the level Q starts from, then the probed edge."""
    start: float
    release: float
    first_edge: float
    pre_change: float    # hold probes: D moves to the stored level here
    edge: float
    stop: float
    clock_ramp: float


def segment(request, start, d_ramp, clock_ramp, fast):
    """A probe's times: its edge late enough for D's change and the clock ramp to follow the
    settled stored state, its stop late enough for Q to settle. A long-hold reference is
    placed as a probe of its search at the skew it names, since at five years the node
    between XN5 and XN6 of sg13g2_dfrbp_1 floats while the clock is low and leaks through a
    TDDB resistor, so that T_CQ falls by 0.59 ps between 0.5 ns and 10 ns of clock-low time
    before the edge."""
    release = start + fast / 2 + CLEAR
    first_edge = release + FIRST_EDGE
    settled = first_edge + FIRST_HIGH
    ready = settled + fast / 2 + QUIET
    edge = ready + clock_ramp / 2
    if request.kind == "setup":
        edge = max(edge, ready + request.skew + d_ramp / 2)
    else:
        skew = request.place if request.skew is None else request.skew
        edge = max(edge, settled + LONG_SETUP, ready + d_ramp / 2 - skew)
    return Segment(start, release, first_edge, settled, edge, edge + clock_tail(clock_ramp) + SETTLE, clock_ramp)


def clock_tail(clock_ramp):
    """How long the probed clock ramp runs on after its 50 percent point. Once the clock is
    past its threshold the cell has captured, so a slow ramp and a slow change of D are cut
    off a fixed share of the ramp later: at 2.507 ns of clock slew T_CQ is 0.47 ns fresh and
    0.67 ns at five years, against 0.61 ns of tail and SETTLE after it."""
    return min(clock_ramp / 2, TAIL + clock_ramp / 8)


def segments(requests, d_ramp, clock_ramp, fast):
    """The probes of one run one after another in a single transient."""
    found, start = [], 0.0
    for request in requests:
        found.append(segment(request, start, d_ramp, clock_ramp, fast))
        start = found[-1].stop
    return found


def ramp_points(level_from, level_to, middle, ramp, vdd):
    return [(middle - ramp / 2, level_from * vdd), (middle + ramp / 2, level_to * vdd)]


def cut(points, stop):
    """PWL points that end at stop, the last one moved there on its line."""
    if points[-1][0] <= stop:
        return points
    kept = [point for point in points if point[0] < stop]
    (t0, v0), (t1, v1) = kept[-1], next(point for point in points if point[0] >= stop)
    return kept + [(stop, v0 + (v1 - v0) * (stop - t0) / (t1 - t0))]


def extend(points, more):
    """Adds PWL points, leaving out a first one at the time of the last, where a cut ramp ended."""
    if points and more and more[0][0] == points[-1][0]:
        more = more[1:]
    points += more


def sources(requests, plan, asserted, rest, d_ramp, fast, vdd):
    """PWL points of the clock, the clear and D over every segment. Each segment clears the
    cell with the clock low and D at the level Q starts from, which the fast first edge
    stores. A setup probe's D then changes at the skew before the probed edge; a hold
    probe's D moves to the stored level once the state is set and changes back at the skew
    after the edge. The clock and D stop where the segment stops, on their ramps if these
    run longer."""
    clock, clear, data = [(0, 0)], [(0, asserted * vdd)], []
    for number, (request, part) in enumerate(zip(requests, plan)):
        stored = captured_level(request.kind, request.edge)
        start = 1 - stored
        if number:
            extend(clock, ramp_points(clock[-1][1] / vdd, 0, part.start + fast / 2, fast, vdd))
            clear += ramp_points(rest, asserted, part.start + fast / 2, fast, vdd)
            extend(data, ramp_points(data[-1][1] / vdd, start, part.start + fast / 2, fast, vdd))
        else:
            data.append((0, start * vdd))
        clear += ramp_points(asserted, rest, part.release, fast, vdd)
        clock += ramp_points(0, 1, part.first_edge, fast, vdd) + ramp_points(1, 0, part.first_edge + FIRST_HIGH, fast, vdd)
        clock[:] = cut(clock + ramp_points(0, 1, part.edge, part.clock_ramp, vdd), part.stop)
        if request.kind == "setup":
            data += ramp_points(start, stored, part.edge - request.skew, d_ramp, vdd)
        else:
            data += ramp_points(start, stored, part.pre_change, fast, vdd)
            if request.skew is not None:
                data += ramp_points(stored, start, part.edge + request.skew, d_ramp, vdd)
        data[:] = cut(data, part.stop)
    end = plan[-1].stop + 1e-9
    for points in (clock, clear, data):
        points.append((end, points[-1][1]))
    return clock, clear, data


def read_probe(wave, clock, output, request, plan, vdd, threshold):
    """Captured or not from Q's final level (within 10 percent of the stored rail), then T_CQ
    from the clock's probed edge to Q's last crossing toward the stored level. A level short
    of that, metastable or not, is the violating side. Q must start at the other rail, and a
    capture without a crossing fails the point."""
    stored = captured_level(request.kind, request.edge)
    values = wave[output]
    before = waveform.value_at(wave.time, values, plan.edge - plan.clock_ramp / 2)
    level = waveform.value_at(wave.time, values, plan.stop)
    if abs(before - (1 - stored) * vdd) > 0.1 * vdd:
        raise SearchError(f"{output} sits at {before:.3f} V before the probed edge, expected {(1 - stored) * vdd:g} V")
    if abs(level - stored * vdd) > 0.1 * vdd:
        return Probe(request.skew, False, None, level)

    direction = 1 if stored else -1
    edges = [t for t, sense in waveform.crossings(wave.time, wave[clock], threshold * vdd)
             if sense > 0 and plan.edge - plan.clock_ramp / 2 <= t <= plan.stop]
    if len(edges) != 1:
        raise SearchError(f"{clock} crosses {threshold * vdd:g} V {len(edges)} times at the probed edge")
    crossings = [t for t, sense in waveform.crossings(wave.time, values, threshold * vdd)
                 if sense == direction and plan.edge - plan.clock_ramp / 2 < t <= plan.stop]
    if not crossings:
        raise SearchError(f"{output} ends at the stored level but never crosses {threshold * vdd:g} V "
                          f"after the probed edge (skew {request.skew / PS if request.skew is not None else 'long'} ps)")
    return Probe(request.skew, True, crossings[-1] - edges[0], level)
