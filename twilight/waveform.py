"""Measurements on ngspice waveforms: crossings, delays, slews, charge, and the function check."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class NotWorking(Exception):
    """The cell does not do what its function says in this run. A result, not an error."""


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict
    source: str

    def __getitem__(self, name):
        for key in (name.lower(), f"v({name.lower()})"):
            if key in self.signals:
                return self.signals[key]
        raise WaveformError(f"{self.source}: no vector {name}")


def read(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform missing: {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveformError(f"{path}:1: expected a header line starting with 'time'")
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(header):
                raise WaveformError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveformError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time does not increase")

    # At the corner of a slow PWL ramp ngspice can cut its step below the printed resolution
    # and write the same time many times over; the last sample at a time stands for it.
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    signals = {name.lower(): data[:, i] for i, name in enumerate(header[1:], 1)}
    return Waveform(data[:, 0], signals, str(path))


def crossings(time, values, level):
    """Every crossing of level, as (time, +1 rising or -1 falling), linearly interpolated."""
    above = values > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, values))


@dataclass
class Edge:
    """One output transition we expect: direction, and the window it must happen in."""
    output: str
    direction: int          # +1 rise, -1 fall
    start: float            # trigger's 50 percent time
    end: float              # next trigger, by when the output must have settled
    trigger: int = 1        # direction of the trigger's edge
    holds: tuple = ()       # later times at which the reached level must still stand


def check_function(wave, edges, vdd, settle_from):
    """The output crosses 50 percent once per expected edge, in its window, and settles.

    Before each edge the output must sit within 10 percent of the rail it leaves,
    and at the end of its window and at each of its hold times within 10 percent of
    the rail it reaches. Any crossing of 50 percent after settle_from that is not an
    expected edge means the cell does not work.
    """
    for output in sorted({edge.output for edge in edges}):
        mine = sorted((edge for edge in edges if edge.output == output), key=lambda e: e.start)
        values = wave[output]
        seen = [c for c in crossings(wave.time, values, vdd / 2) if c[0] >= settle_from]
        if len(seen) != len(mine):
            raise NotWorking(f"{output} crosses {vdd / 2:g} V {len(seen)} times, expected {len(mine)}")
        for edge, (when, direction) in zip(mine, seen):
            if not edge.start <= when < edge.end or direction != edge.direction:
                raise NotWorking(f"{output} crosses at {when * 1e9:.4f} ns, expected a "
                                 f"{'rise' if edge.direction > 0 else 'fall'} between "
                                 f"{edge.start * 1e9:.4f} and {edge.end * 1e9:.4f} ns")
            before = value_at(wave.time, values, edge.start)
            after = value_at(wave.time, values, edge.end)
            low, high = (before, after) if edge.direction > 0 else (after, before)
            if low > 0.1 * vdd or high < 0.9 * vdd:
                raise NotWorking(f"{output} goes from {before:.3f} V to {after:.3f} V around "
                                 f"{edge.start * 1e9:.4f} ns, not within 10 percent of the rails")

            # retention of the captured level
            for when in edge.holds:
                level = value_at(wave.time, values, when)
                if (level < 0.9 * vdd) if edge.direction > 0 else (level > 0.1 * vdd):
                    raise NotWorking(f"{output} holds {level:.3f} V at {when * 1e9:.4f} ns after its "
                                     f"{'rise' if edge.direction > 0 else 'fall'}, not within 10 percent of the rail")


def delay_and_slew(wave, trigger, edge, vdd, thresholds):
    """Delay from the trigger's input threshold to the output's, and the output's slew.

    thresholds holds fractions of the supply: input, output, slew_lower, slew_upper.
    """
    values = wave[edge.output]
    inputs = [c for c in crossings(wave.time, wave[trigger], thresholds["input"] * vdd)
              if abs(c[0] - edge.start) < 0.25 * (edge.end - edge.start) and c[1] == edge.trigger]
    if len(inputs) != 1:
        raise WaveformError(f"{wave.source}: {trigger} crosses its threshold {len(inputs)} times near {edge.start:.4g} s")
    in_window = lambda level: [c[0] for c in crossings(wave.time, values, level * vdd)
                               if edge.start <= c[0] < edge.end and c[1] == edge.direction]
    outputs = in_window(thresholds["output"])
    if len(outputs) != 1:
        raise NotWorking(f"{edge.output} crosses its delay threshold {len(outputs)} times in its window")
    lower, upper = in_window(thresholds["slew_lower"]), in_window(thresholds["slew_upper"])
    if len(lower) != 1 or len(upper) != 1:
        raise NotWorking(f"{edge.output} crosses its slew thresholds {len(lower)} and {len(upper)} times in its window")
    slew = upper[0] - lower[0] if edge.direction > 0 else lower[0] - upper[0]
    if slew <= 0:
        raise WaveformError(f"{wave.source}: {edge.output} slew of {slew:.3g} s")
    return outputs[0] - inputs[0][0], slew


def charge(time, current, start, end):
    """Trapezoidal integral of current over [start, end]."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"integration window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
