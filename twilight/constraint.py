"""Setup and hold of D on a flip-flop by the ageing paper's definitions (Section II.A).

Setup is the setup skew that minimises T_DQ = T_CQ + skew, with D held to the end of the run.
Hold is the hold skew at which T_CQ grows 5 percent over its value when D never changes after
the edge, with D set up long before. A search is a generator that asks for skews and is sent
back one probe a skew; the searches of one point run in lockstep, and each round is one
ngspice run whose probes follow one another in a single transient. A probe reads the final
level of Q first, and a probe that does not capture is the violating side of its search.
"""

from dataclasses import dataclass

import numpy as np

from . import waveform

PS = 1e-12
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")          # direction of the change of D that the constraint is for

# setup search
COARSE_STEP = 8 * PS              # about a seed carried over from the point before
COARSE_SIDE = 3
NEAR_STEP = 4 * PS                # about a seed extrapolated from two points before, or from another age
NEAR_SIDE = 1
FINE_STEP = 2 * PS
FIT_POINTS = 5
RESIDUAL = 0.2 * PS
WIDE_SETUP = (-120 * PS, 280 * PS, 40 * PS)
MOVES = 8                         # rounds that may move a bracket

# hold search
GROWTH = 0.05
RESOLUTION = 0.1 * PS
BISECTIONS = 24
HOLD_SIDE = 6 * PS                # bracket half width about a seed carried over from the point before
NEAR_HOLD = 1.6 * PS              # about an extrapolated seed: five halvings reach 0.1 ps
WIDE_HOLD = (-200 * PS, 200 * PS, 40 * PS)

# deck timing
CLEAR = 0.1e-9                    # clear pulse at the start of each probe
QUIET = 0.35e-9                   # after the release or the first clock fall, before D or the clock moves
FIRST_EDGE = 0.25e-9              # fast clock edge after the release that stores the level Q starts from
FIRST_HIGH = 0.25e-9
LONG_SETUP = 0.5e-9               # hold probes: D at its stored level this long before the edge
SETTLE = 0.35e-9                  # after the probed clock ramp, for Q to settle
MAX_STEP = 5 * PS                 # fixed: a third of Q's own 15 ps transition at the probe load
LONG = None                       # the skew of a hold search's reference: D never changes after the edge


class SearchError(Exception):
    """A search that found no answer: the point fails."""


@dataclass
class Probe:
    skew: float | None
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


def lattice(value, step):
    return round(value / step) * step


def setup_search(seed=None, side=COARSE_SIDE, wide=WIDE_SETUP, step=COARSE_STEP):
    """Coarse sweep for the bracket, T_DQ every 2 ps near its lowest point, and the vertex
    of a parabola through the lowest five. Returns (setup, log of probes)."""
    seen = {}

    def ask(skews):
        return [s for s in dict.fromkeys(round(s / PS, 3) * PS for s in skews) if s not in seen]

    def take(probes):
        for probe in probes:
            seen[probe.skew] = probe

    def captured(skews):
        return [seen[s] for s in skews if s in seen and seen[s].captured]

    if seed is None:
        # a grid that captures nowhere lies on the violating side: the next one goes above it
        low, high, spacing = wide
        for _ in range(MOVES):
            take((yield ask(np.arange(low, high + spacing / 2, spacing))))
            found = [p for p in seen.values() if p.captured]
            if found:
                break
            low, high = high + spacing, 2 * high - low + spacing
        else:
            raise SearchError(f"no capture between {wide[0] / PS:g} and {high / PS:g} ps setup skew")
        seed = min(found, key=t_dq).skew

    # coarse bracket: the lowest coarse T_DQ with a higher or failing sample each side
    centre = lattice(seed, FINE_STEP)
    coarse = [round(centre / PS + k * step / PS, 3) * PS for k in range(-side, side + 1)]
    for _ in range(MOVES):
        take((yield ask(coarse)))
        found = captured(coarse)
        if not found:
            coarse = [coarse[-1] + k * step for k in range(1, 2 * side + 2)]
            continue
        best = min(found, key=t_dq).skew
        above = round((best + step) / PS, 3) * PS
        below = round((best - step) / PS, 3) * PS
        if above not in seen:
            coarse = [best + k * step for k in range(1, 2 * side + 1)]
        elif below not in seen:
            coarse = [best - k * step for k in range(1, 2 * side + 1)]
        else:
            break
        coarse = [round(s / PS, 3) * PS for s in coarse]
    else:
        raise SearchError(f"no T_DQ minimum found after {MOVES} coarse rounds")

    # fine samples: two each side of the lowest, then the parabola through the lowest five
    def on_fine(probe):
        return abs(probe.skew / FINE_STEP - round(probe.skew / FINE_STEP)) < 1e-3

    for _ in range(MOVES):
        fine = [p for p in seen.values() if p.captured and on_fine(p)]
        lowest = min(fine, key=t_dq).skew
        missing = ask(lowest + k * FINE_STEP for k in (-2, -1, 1, 2))
        if not missing:
            break
        take((yield missing))
    else:
        raise SearchError(f"lowest T_DQ still moving after {MOVES} fine rounds, near {lowest / PS:g} ps")
    fine = [p for p in seen.values() if p.captured and on_fine(p) and abs(p.skew - lowest) <= 2 * FINE_STEP + PS / 2]
    if len(fine) < FIT_POINTS:
        raise SearchError(f"{len(fine)} capturing samples within 4 ps of {lowest / PS:g} ps, {FIT_POINTS} needed")
    chosen = sorted(sorted(fine, key=t_dq)[:FIT_POINTS], key=lambda p: p.skew)
    vertex, residual, curvature = fit_vertex(chosen)
    first, last = chosen[0].skew, chosen[-1].skew
    if curvature <= 0:
        raise SearchError(f"T_DQ has no minimum near {lowest / PS:g} ps (the parabola opens downward)")
    if not first <= vertex <= last:
        raise SearchError(f"parabola vertex {vertex / PS:.2f} ps outside its samples, {first / PS:g} to {last / PS:g} ps")
    if residual > RESIDUAL:
        raise SearchError(f"parabola residual {residual / PS:.3f} ps over {RESIDUAL / PS:g} ps near {vertex / PS:.2f} ps")
    failing = [p.skew for p in seen.values() if not p.captured and first <= p.skew <= last]
    if failing:
        raise SearchError(f"no capture at {failing[0] / PS:g} ps, inside the fitted samples")
    return vertex, sorted(seen.values(), key=lambda p: p.skew)


# hold: the skew at which T_CQ grows 5 percent

def hold_search(seed=None, side=HOLD_SIDE, reference=None):
    """Bisection on the hold skew to 0.1 ps between a violating and a meeting skew. Returns
    (hold, log of probes), the hold being the meeting end of the last bracket. reference is
    the long-hold probe when one was taken at the same clock slew: D's slew plays no part in
    it, since D does not move after the edge."""
    log = []
    if seed is None:
        low, high, step = WIDE_HOLD
        first = [float(s) for s in np.arange(low, high + step / 2, step)]
    else:
        first = [seed - side, seed + side]
    if reference is None:
        probes = yield [LONG] + first
        reference, probes = probes[0], probes[1:]
        log.append(reference)
    else:
        probes = yield first
    log += probes
    if not reference.captured or reference.tcq is None:
        raise SearchError(f"no capture with D held long before and after the edge (Q ends at {reference.level:.3f} V)")
    limit = reference.tcq * (1 + GROWTH)

    def meets(probe):
        return probe.captured and probe.tcq <= limit

    # bracket, widened by doubling steps
    found = sorted(probes, key=lambda p: p.skew)
    for move in range(MOVES):
        meeting = [p.skew for p in found if meets(p)]
        violating = [p.skew for p in found if not meets(p)]
        width = 2 * side * 2 ** move
        if not meeting:
            more = [found[-1].skew + width]
        elif not violating or min(violating) > min(meeting):
            more = [found[0].skew - width]
        else:
            low = max(s for s in violating if s < min(meeting))
            high = min(s for s in meeting if s > low)
            break
        probes = yield more
        log += probes
        found = sorted(found + probes, key=lambda p: p.skew)
    else:
        raise SearchError(f"no violating and meeting hold skew found after {MOVES} rounds")

    # bisection
    steps = 0
    while high - low > RESOLUTION:
        if steps == BISECTIONS:
            raise SearchError(f"hold bracket still {(high - low) / PS:.3f} ps wide after {BISECTIONS} steps")
        middle = (low + high) / 2
        probe, = yield [middle]
        log.append(probe)
        if meets(probe):
            high = middle
        else:
            low = middle
        steps += 1
    return high, sorted(log, key=lambda p: (p.skew is not None, p.skew or 0))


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
    """One probe's stretch of the run, its times at 50 percent: a clear, a fast first edge
    when Q must start high, then the probed edge."""
    start: float
    release: float
    first_edge: float | None
    pre_change: float    # hold probes: D moves to the stored level here
    edge: float
    stop: float
    clock_ramp: float


def starts_high(request):
    return captured_level(request.kind, request.edge) == 0


def segment(request, start, d_ramp, clock_ramp, fast):
    """A probe's times: its edge late enough for D's change and the clock ramp to follow the
    settled stored state, its stop late enough for Q to settle."""
    release = start + fast / 2 + CLEAR
    first_edge = release + FIRST_EDGE
    settled = first_edge + FIRST_HIGH
    ready = settled + fast / 2 + QUIET
    edge = ready + clock_ramp / 2
    after = clock_ramp / 2
    if request.kind == "setup":
        edge = max(edge, ready + request.skew + d_ramp / 2)
        after = max(after, d_ramp / 2 - request.skew)
    else:
        edge = max(edge, settled + LONG_SETUP)
        if request.skew is not None:
            edge = max(edge, ready + d_ramp / 2 - request.skew)
            after = max(after, request.skew + d_ramp / 2)
    return Segment(start, release, first_edge, settled, edge, edge + after + SETTLE, clock_ramp)


def segments(requests, d_ramp, clock_ramp, fast):
    """The probes of one run one after another in a single transient."""
    found, start = [], 0.0
    for request in requests:
        found.append(segment(request, start, d_ramp, clock_ramp, fast))
        start = found[-1].stop
    return found


def ramp_points(level_from, level_to, middle, ramp, vdd):
    return [(middle - ramp / 2, level_from * vdd), (middle + ramp / 2, level_to * vdd)]


def sources(requests, plan, asserted, rest, d_ramp, fast, vdd):
    """PWL points of the clock, the clear and D over every segment. Each segment clears the
    cell with the clock low and D at the level Q starts from, which the fast first edge
    stores when Q must start high. A setup probe's D then changes at the skew before the
    probed edge; a hold probe's D moves to the stored level once the state is set and
    changes back at the skew after the edge."""
    clock, clear, data = [(0, 0)], [(0, asserted * vdd)], []
    for number, (request, part) in enumerate(zip(requests, plan)):
        stored = captured_level(request.kind, request.edge)
        start = 1 - stored
        if number:
            clock += ramp_points(1, 0, part.start + fast / 2, fast, vdd)
            clear += ramp_points(rest, asserted, part.start + fast / 2, fast, vdd)
            data += ramp_points(data[-1][1] / vdd, start, part.start + fast / 2, fast, vdd)
        else:
            data.append((0, start * vdd))
        clear += ramp_points(asserted, rest, part.release, fast, vdd)
        clock += ramp_points(0, 1, part.first_edge, fast, vdd) + ramp_points(1, 0, part.first_edge + FIRST_HIGH, fast, vdd)
        clock += ramp_points(0, 1, part.edge, part.clock_ramp, vdd)
        if request.kind == "setup":
            data += ramp_points(start, stored, part.edge - request.skew, d_ramp, vdd)
        else:
            data += ramp_points(start, stored, part.pre_change, fast, vdd)
            if request.skew is not None:
                data += ramp_points(stored, start, part.edge + request.skew, d_ramp, vdd)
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
