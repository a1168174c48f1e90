"""Measurements on synthetic waveforms, where every figure is known in closed form."""

import numpy as np
import pytest

from twilight import waveform
from twilight.waveform import Edge, NotWorking, Waveform, WaveformError

VDD = 1.2
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
PS = 1e-12


def ramp(time, start, length, low, high):
    return np.interp(time, [start, start + length], [low, high])


def flop_wave(q_level_after=VDD, glitch=False):
    """Clock edges at 100 ps and 500 ps, Q rising then falling, linear ramps."""
    time = np.arange(0, 900 * PS, 1 * PS)
    clock = ramp(time, 90 * PS, 20 * PS, 0, VDD) - ramp(time, 290 * PS, 20 * PS, 0, VDD) \
        + ramp(time, 490 * PS, 20 * PS, 0, VDD)
    q = ramp(time, 150 * PS, 100 * PS, 0, q_level_after) - ramp(time, 560 * PS, 50 * PS, 0, q_level_after)
    if glitch:
        q = q - ramp(time, 350 * PS, 5 * PS, 0, VDD) + ramp(time, 360 * PS, 5 * PS, 0, VDD)
    return Waveform(time, {"v(clk)": clock, "v(q)": q}, "synthetic")


EDGES = [Edge("Q", 1, 100 * PS, 500 * PS), Edge("Q", -1, 500 * PS, 890 * PS)]


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(time, values, 0.25) == [(0.25, 1), (2.75, -1)]


def test_delay_and_slew_against_closed_form():
    wave = flop_wave()
    delay, slew = waveform.delay_and_slew(wave, "CLK", EDGES[0], VDD, THRESHOLDS)
    # Q crosses 50 % at 150 + 50 ps, the clock at 90 + 10 ps; 20 to 80 % of a 100 ps ramp is 60 ps
    assert delay == pytest.approx(100 * PS, abs=0.01 * PS)
    assert slew == pytest.approx(60 * PS, abs=0.01 * PS)
    delay, slew = waveform.delay_and_slew(wave, "CLK", EDGES[1], VDD, THRESHOLDS)
    assert delay == pytest.approx(85 * PS, abs=0.01 * PS)
    assert slew == pytest.approx(30 * PS, abs=0.01 * PS)


def test_rise_and_fall_are_not_swapped():
    wave = flop_wave()
    rise = waveform.delay_and_slew(wave, "CLK", EDGES[0], VDD, THRESHOLDS)
    fall = waveform.delay_and_slew(wave, "CLK", EDGES[1], VDD, THRESHOLDS)
    assert rise[1] > fall[1]
    with pytest.raises(NotWorking):
        waveform.delay_and_slew(wave, "CLK", Edge("Q", -1, 100 * PS, 500 * PS), VDD, THRESHOLDS)


def test_function_check_passes_clean_run():
    waveform.check_function(flop_wave(), EDGES, VDD, settle_from=0)


def test_function_check_catches_a_glitch():
    with pytest.raises(NotWorking, match="crosses"):
        waveform.check_function(flop_wave(glitch=True), EDGES, VDD, settle_from=0)


def test_function_check_settling_limit():
    # 10 percent of 1.2 V is 0.12 V below the upper rail: 1.09 V settles, 1.07 V does not
    waveform.check_function(flop_wave(q_level_after=1.09), EDGES, VDD, settle_from=0)
    with pytest.raises(NotWorking, match="10 percent"):
        waveform.check_function(flop_wave(q_level_after=1.07), EDGES, VDD, settle_from=0)


def test_function_check_wrong_edge_order():
    swapped = [Edge("Q", -1, 100 * PS, 500 * PS), Edge("Q", 1, 500 * PS, 890 * PS)]
    with pytest.raises(NotWorking):
        waveform.check_function(flop_wave(), swapped, VDD, settle_from=0)


def sagging_wave(rises, level):
    """Q rises (or falls) at 150 ps, sags towards mid-rail to level at 500 ps and is back on
    its rail by 800 ps, without crossing 0.6 V."""
    time = np.arange(0, 900 * PS, 1 * PS)
    clock = ramp(time, 90 * PS, 20 * PS, 0, VDD) - ramp(time, 290 * PS, 20 * PS, 0, VDD)
    rail = VDD if rises else 0.0
    edge = ramp(time, 150 * PS, 100 * PS, VDD - rail, rail)
    sag = np.interp(time, [300 * PS, 500 * PS, 800 * PS], [0, level - rail, 0])
    return Waveform(time, {"v(clk)": clock, "v(q)": edge + sag}, "synthetic")


@pytest.mark.parametrize("rises, level, holds, message", [
    (True, 1.09, True, ""), (True, 1.07, False, "holds 1.070 V"),
    (False, 0.11, True, ""), (False, 0.13, False, "holds 0.130 V"),
])
def test_retention_just_inside_and_past_the_limit(rises, level, holds, message):
    # the rails' 10 percent bands end at 1.08 V and 0.12 V; only the hold time at 500 ps sees the sag
    wave = sagging_wave(rises, level)
    edges = [Edge("Q", 1 if rises else -1, 100 * PS, 890 * PS, holds=(500 * PS,))]
    if holds:
        waveform.check_function(wave, edges, VDD, settle_from=0)
    else:
        with pytest.raises(NotWorking, match=message):
            waveform.check_function(wave, edges, VDD, settle_from=0)


def test_charge_of_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, 2e-6)
    assert waveform.charge(time, current, 0.25e-9, 0.75e-9) == pytest.approx(1e-15)
    with pytest.raises(WaveformError):
        waveform.charge(time, current, 0.5e-9, 2e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(q)\n 0 0\n 1e-12 0.6\n 2e-12 1.2\n")
    wave = waveform.read(good)
    assert list(wave["Q"]) == [0, 0.6, 1.2]


@pytest.mark.parametrize("text, where", [
    (" time v(q)\n 0 0\n 1e-12 0.6 7\n", "good.txt:3"),
    (" time v(q)\n 0 0\n 1e-12 nan?\n", "good.txt:3"),
    (" v(q)\n 0\n", "good.txt:1"),
    (" time v(q)\n 1e-12 0\n 0 0.6\n", "does not increase"),
])
def test_read_garbled(tmp_path, text, where):
    path = tmp_path / "good.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=where):
        waveform.read(path)


def test_read_missing(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        waveform.read(tmp_path / "none.txt")


def test_read_keeps_the_last_sample_of_a_repeated_time(tmp_path):
    # the shape ngspice wrote at the end of a 2.1 ns clear ramp, its step cut below 1e-18 s
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(q)\n 0 1.2\n 2.2596e-08 0.3\n 2.2596e-08 0.2\n 2.2596e-08 0.1\n 2.2598e-08 0.0\n")
    wave = waveform.read(path)
    assert list(wave.time) == [0, 2.2596e-08, 2.2598e-08]
    assert list(wave["Q"]) == [1.2, 0.1, 0.0]


def test_read_refuses_a_file_of_one_repeated_time(tmp_path):
    path = tmp_path / "stuck.txt"
    path.write_text(" time v(q)\n 1e-12 0\n 1e-12 0.6\n")
    with pytest.raises(waveform.WaveformError, match="fewer than two time points"):
        waveform.read(path)
