# Comparator figures on written records

import math
import re
from pathlib import Path

import numpy as np
import pytest

from giaprimlib import DesignError
from giaprimlib.measure import comparator

CASES = Path(__file__).parent / "cases"
VDD = 1.8
OFFSET = 7e-3
RAMP_STEP = 0.4e-3
EDGE_WIDTH = 50e-12


def ramp_case(direction):
    """The written ramp of one direction, with the comparator deciding 1 above +7 mV."""
    if direction == "rising":
        _, columns = comparator.read_wave(CASES / "comparator_ramp_rising.data", ["vin", "decision"])
        return columns["vin"], columns["decision"]
    _, columns = comparator.read_wave(CASES / "comparator_ramp_falling.data", ["vin", "vout"])
    return columns["vin"], columns["vout"]


def fails(message, function, *args, **options):
    with pytest.raises(DesignError, match=re.escape(message)):
        function(*args, **options)


def toggles(time, instants, vdd=VDD):
    """A waveform that starts low and changes level at each instant, through a tanh edge."""
    wave = np.zeros_like(time)
    for index, instant in enumerate(instants):
        wave += (-1) ** index * 0.5 * (1 + np.tanh((time - instant) / EDGE_WIDTH))
    return vdd * wave


def grid(stop=20e-9):
    # Use a 7 ps step, so that no edge falls on a sample
    return np.arange(0, stop, 7e-12)


# Reading a record

def test_read_wave_of_the_written_edges():
    print("reading the written edge record: 10 time points of v(clk), v(outp) and v(inp)")
    time, columns = comparator.read_wave(CASES / "comparator_edges.data", ["v(clk)", "v(outp)", "v(inp)"])
    assert len(time) == 10 and time[3] == pytest.approx(10.1e-9)
    assert columns["v(clk)"][3] == pytest.approx(1.8) and columns["v(inp)"][4] == pytest.approx(0.8877)


def garble(tmp_path, old, new):
    text = (CASES / "comparator_edges.data").read_text()
    assert old in text
    path = tmp_path / "edges.data"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("damage, message", [
    (lambda tmp_path: tmp_path / "absent.data", "is missing"),
    (lambda tmp_path: garble(tmp_path, "v(outp)", "v(outn)"), "expected 'time v(clk) v(outp) v(inp)'"),
    (lambda tmp_path: garble(tmp_path, "  9.30000000e-01", ""), "line 3 holds 3 values, expected 4"),
    (lambda tmp_path: garble(tmp_path, "9.30000000e-01", "9.3OOOOOOOe-01"),
     "line 3 holds a value that is not a number"),
    (lambda tmp_path: garble(tmp_path, "9.30000000e-01", "nan"), "line 3 holds a value that is not finite"),
    (lambda tmp_path: garble(tmp_path, "1.01000000e-08", "9.90000000e-09"), "does not run forward in time"),
])
def test_read_wave_refuses(tmp_path, damage, message):
    print(f"reading a damaged record that should fail with '{message}'")
    fails(message, comparator.read_wave, damage(tmp_path), ["v(clk)", "v(outp)", "v(inp)"])


def test_read_wave_of_a_single_time_point_fails(tmp_path):
    print("reading a record that holds a single time point")
    path = tmp_path / "short.data"
    path.write_text(" time v(clk)\n 0.0 0.0\n")
    fails("holds 1 time points, expected a record", comparator.read_wave, path, ["v(clk)"])


# Decision threshold

@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_threshold_of_the_written_ramp(direction):
    ramp, decisions = ramp_case(direction)
    print(f"reading the threshold of a {direction} ramp in {RAMP_STEP * 1e3:g} mV steps against +7 mV")
    found = comparator.threshold(ramp, decisions, direction)
    assert abs(found - OFFSET) <= RAMP_STEP / 2 + 1e-12

    # Halfway between 6.7 and 7.1 mV, the inputs on either side of the change
    assert found == pytest.approx(6.9e-3, abs=1e-9)


@pytest.mark.parametrize("direction, movement", [("rising", "fall from 1 to 0"), ("falling", "rise from 0 to 1")])
def test_swapped_sense_is_caught(direction, movement):
    ramp, decisions = ramp_case(direction)
    swapped = 1 - decisions if direction == "rising" else -decisions
    print(f"reading a {direction} ramp whose decisions are inverted, which must not give a threshold")
    assert comparator.threshold(ramp, decisions, direction) > 0
    fails(f"the decisions {movement} on a {direction} ramp, so the comparator's sense is swapped",
          comparator.threshold, ramp, swapped, direction)


def test_threshold_keeps_its_sign():
    ramp = np.arange(-30, 31) * 1e-3
    print("reading the threshold of a rising ramp in 1 mV steps with the comparator deciding 1 above -7.5 mV")
    assert comparator.threshold(ramp, ramp > -7.5e-3, "rising") == pytest.approx(-7.5e-3, abs=1e-12)
    assert comparator.threshold(ramp[::-1], ramp[::-1] > -7.5e-3, "falling") == pytest.approx(-7.5e-3, abs=1e-12)


@pytest.mark.parametrize("level", [0, 1])
def test_decisions_that_never_change_fail(level):
    ramp, _ = ramp_case("rising")
    print(f"reading a ramp whose every decision is {level}")
    fails(f"every decision is {level} from -20.1 to 20.3 mV, so the decisions never change",
          comparator.threshold, ramp, np.full(len(ramp), level), "rising")


def chatter(changes):
    """A rising ramp in 0.5 mV steps from -10 mV whose decisions change the given number of times from 0.5 mV."""
    ramp = np.linspace(-10e-3, 10e-3, 41)
    decisions = np.zeros(len(ramp), dtype=int)
    for index in range(changes):
        decisions[21 + index:] = (index + 1) % 2
    return ramp, decisions


def test_chatter_within_the_limit_takes_the_last_change():
    ramp, decisions = chatter(3)
    print(f"reading a ramp whose decisions go {''.join(map(str, decisions[18:26]))} around 0 mV, within 3 changes")
    assert int(np.count_nonzero(np.diff(decisions))) == 3
    assert comparator.threshold(ramp, decisions, "rising") == pytest.approx(1.25e-3, abs=1e-12)


@pytest.mark.parametrize("changes", [4, 9])
def test_chatter_past_the_limit_fails(changes):
    ramp, decisions = chatter(changes)
    print(f"reading a ramp whose decisions change {changes} times, more than the 3 allowed")
    assert int(np.count_nonzero(np.diff(decisions))) == changes
    fails(f"the decisions change {changes} times along the ramp, more than the 3 allowed",
          comparator.threshold, ramp, decisions, "rising")


def test_decisions_that_end_where_they_began_fail():
    ramp = np.linspace(-10e-3, 10e-3, 41)
    decisions = ((ramp > 0) & (ramp < 5e-3)).astype(int)
    print("reading a rising ramp whose decisions go from 0 to 1 and back to 0")
    fails("the decisions begin at 0 and end at 0 on a rising ramp, expected 0 then 1",
          comparator.threshold, ramp, decisions, "rising")


@pytest.mark.parametrize("ramp, decisions, direction, message", [
    ([], [], "rising", "the ramp is empty"),
    ([0.0, 1e-3], [], "rising", "the decision record is empty"),
    ([0.0, math.nan, 2e-3], [0, 1, 1], "rising", "the ramp holds nan at sample 1"),
    ([0.0, 1e-3, 2e-3], [-1.8, math.nan, 1.8], "rising", "the decision record holds nan at sample 1"),
    ([0.0, 1e-3, 2e-3], [-1.8, 0.0, 1.8], "rising", "the differential output at decision 1 is 0 V"),
    ([0.0, 1e-3, 2e-3], [0, 1], "rising", "the ramp holds 3 inputs and the decision record 2 decisions"),
    ([0.0], [1], "rising", "the ramp holds a single decision"),
    ([0.0, 1e-3, 2e-3], [0, 1, 1], "falling", "the ramp is not falling: it goes from 0 mV at decision 0 to 1 mV"),
    ([2e-3, 1e-3, 0.0], [0, 0, 1], "rising", "the ramp is not rising: it goes from 2 mV at decision 0 to 1 mV"),
    ([0.0, 1e-3, 1e-3], [0, 1, 1], "rising", "the ramp is not rising: it goes from 1 mV at decision 1 to 1 mV"),
    ([0.0, 1e-3, 2e-3], [0, 1, 1], "up", "the ramp direction is 'up', expected 'rising' or 'falling'"),
    ([0.0, 1e-3, 2e-3], ["0", "x", "1"], "rising", "the decision record holds a value that is not a number"),
])
def test_threshold_refuses(ramp, decisions, direction, message):
    print(f"reading a threshold that should fail with '{message}'")
    fails(message, comparator.threshold, ramp, decisions, direction)


# Offset statistics

@pytest.mark.parametrize("order", [[1, 3, 4, 6, 11], [11, 4, 1, 6, 3]])
def test_offset_stats_against_hand_calculation(order):
    thresholds = np.array(order) * 1e-3
    print(f"offset statistics of {order} mV: mean 5 mV, sigma sqrt(58 / 4) mV")
    mean, sigma, three_sigma = comparator.offset_stats(thresholds)

    # Deviations -4, -2, -1, 1 and 6 mV square to 58, over n - 1 = 4
    assert mean == pytest.approx(5e-3, rel=1e-12)
    assert sigma == pytest.approx(3.807886553e-3, rel=1e-9)
    assert three_sigma == pytest.approx(11.42365966e-3, rel=1e-9)


def test_offset_stats_of_a_negative_mean():
    print("offset statistics of -2 and -4 mV: mean -3 mV, sigma sqrt(2) mV")
    mean, sigma, three_sigma = comparator.offset_stats([-2e-3, -4e-3])
    assert mean == pytest.approx(-3e-3) and sigma == pytest.approx(math.sqrt(2) * 1e-3)
    assert three_sigma == pytest.approx(3 * math.sqrt(2) * 1e-3)


@pytest.mark.parametrize("thresholds, message", [
    ([4e-3], "at least two Monte Carlo samples, got 1"),
    ([], "the Monte Carlo threshold record is empty"),
    ([1e-3, 2e-3, math.nan, 4e-3], "the Monte Carlo threshold record holds nan at sample 2"),
    ([1e-3, math.inf], "the Monte Carlo threshold record holds inf at sample 1"),
])
def test_offset_stats_refuses(thresholds, message):
    print(f"offset statistics that should fail with '{message}'")
    fails(message, comparator.offset_stats, thresholds)


# Decision delay

@pytest.mark.parametrize("output_edge", [None, "rising", "falling"])
@pytest.mark.parametrize("output_rises", [True, False])
def test_delay_of_known_edges(output_rises, output_edge):
    time = grid()
    clock = toggles(time, [10e-9])
    output = toggles(time, [12.5e-9])
    if not output_rises:
        output = VDD - output
    sense = "rising" if output_rises else "falling"
    print(f"delay from a clock edge at 10.0 ns to a {sense} output at 12.5 ns, "
          f"asking for {output_edge or 'either'} edge")
    if output_edge not in (None, sense):
        fails(f"the output never crosses 0.9 V {output_edge} after the clock edge at 10 ns",
              comparator.delay, time, clock, output, VDD, output_edge=output_edge)
        return
    assert comparator.delay(time, clock, output, VDD, output_edge=output_edge) == pytest.approx(2.5e-9, abs=1e-12)


def test_delay_from_a_falling_clock():
    time = grid()
    clock = toggles(time, [4e-9, 10e-9])
    output = toggles(time, [6e-9, 12.5e-9])
    print("delay from the falling clock edge at 10.0 ns, after a rising edge at 4 ns, to the output at 12.5 ns")
    assert comparator.delay(time, clock, output, VDD, clock_edge="falling") == pytest.approx(2.5e-9, abs=1e-12)
    assert comparator.delay(time, clock, output, VDD) == pytest.approx(2e-9, abs=1e-12)


def test_delay_of_the_written_edges():
    time, columns = comparator.read_wave(CASES / "comparator_edges.data", ["v(clk)", "v(outp)", "v(inp)"])
    print("delay of the written record: clock through 0.9 V at 10.0 ns, output at 12.5 ns")
    found = comparator.delay(time, columns["v(clk)"], columns["v(outp)"], VDD)
    assert found == pytest.approx(2.5e-9, abs=1e-12)


def test_output_before_the_clock_is_not_taken():
    time = grid()
    clock = toggles(time, [10e-9])
    print("delay of an output that rises at 8.0 ns, ahead of the clock at 10.0 ns, and falls at 12.5 ns")
    output = toggles(time, [8e-9, 12.5e-9])
    assert comparator.delay(time, clock, output, VDD) == pytest.approx(2.5e-9, abs=1e-12)

    # The output crossing only ahead of the clock must fail, not give a negative delay
    fails("the output never crosses 0.9 V after the clock edge at 10 ns",
          comparator.delay, time, clock, toggles(time, [8e-9]), VDD)


@pytest.mark.parametrize("shift, fails_here", [(-1e-12, True), (1e-12, False)])
def test_output_a_picosecond_from_the_clock(shift, fails_here):
    time = np.linspace(0, 20e-9, 2001)
    clock = np.clip((time - 9.95e-9) / 0.1e-9, 0, 1) * VDD
    output = np.clip((time - 9.95e-9 - shift) / 0.1e-9, 0, 1) * VDD
    print(f"delay of an output crossing {shift * 1e12:+g} ps from the clock")
    if fails_here:
        fails("the output never crosses 0.9 V after the clock edge at 10 ns",
              comparator.delay, time, clock, output, VDD)
    else:
        assert comparator.delay(time, clock, output, VDD) == pytest.approx(1e-12, abs=1e-15)


@pytest.mark.parametrize("build, message", [
    (lambda time: (time, toggles(time, [10e-9]), np.zeros_like(time)), "the output never crosses 0.9 V after"),
    (lambda time: (time, np.zeros_like(time), toggles(time, [12.5e-9])), "the clock never crosses 0.9 V rising"),
    (lambda time: (time, VDD - toggles(time, [10e-9]), toggles(time, [12.5e-9])),
     "the clock never crosses 0.9 V rising"),
    (lambda time: (time, toggles(time, [10e-9]), toggles(time, [12.5e-9])[:-1]),
     f"the output holds {len(grid()) - 1} samples and the time axis {len(grid())}"),
    (lambda time: (time[::-1], toggles(time, [10e-9]), toggles(time, [12.5e-9])), "the time axis does not increase"),
    (lambda time: (np.where(time > 5e-9, time, 0.0), toggles(time, [10e-9]), toggles(time, [12.5e-9])),
     "the time axis does not increase: sample 0 is at 0 s and sample 1 at 0 s"),
    (lambda time: (time, np.where(time > 5e-9, toggles(time, [10e-9]), math.nan), toggles(time, [12.5e-9])),
     "the clock holds nan at sample 0"),
    (lambda time: ([], [], []), "the time axis is empty"),
])
def test_delay_refuses(build, message):
    print(f"delay that should fail with '{message}'")
    fails(message, comparator.delay, *build(grid()), VDD)


@pytest.mark.parametrize("vdd, clock_edge, output_edge, message", [
    (0.0, "rising", None, "the supply is 0.0, expected a positive voltage"),
    (math.nan, "rising", None, "the supply is nan"),
    (VDD, "high", None, "the clock edge is 'high', expected 'rising' or 'falling'"),
    (VDD, "rising", "either", "the output edge is 'either', expected 'rising' or 'falling' or None"),
])
def test_delay_refuses_its_options(vdd, clock_edge, output_edge, message):
    time = grid()
    print(f"delay with options that should fail with '{message}'")
    fails(message, comparator.delay, time, toggles(time, [10e-9]), toggles(time, [12.5e-9]), vdd,
          clock_edge=clock_edge, output_edge=output_edge)


@pytest.mark.parametrize("lags", [(3.0, 2.0, 2.5), (2.5, 2.0, 3.0)])
def test_delays_take_the_longest_in_either_order(lags):
    time = grid(40e-9)
    clock = toggles(time, [10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 35e-9])
    output = toggles(time, [10e-9 + lags[0] * 1e-9, 20e-9 + lags[1] * 1e-9, 30e-9 + lags[2] * 1e-9])
    print(f"longest delay over clock edges at 10, 20 and 30 ns with delays of {lags} ns")
    assert comparator.delays(time, clock, output, VDD) == pytest.approx(3e-9, abs=1e-12)


def test_delays_with_a_missed_decision_fail():
    time = grid(40e-9)
    clock = toggles(time, [10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 35e-9])
    output = toggles(time, [12.5e-9, 32.5e-9])
    print("delays over three clock edges where the output does not change after the one at 20 ns")
    fails("the output does not cross 0.9 V between the clock edge at 20 ns and the next at 30 ns",
          comparator.delays, time, clock, output, VDD)
    fails("the output does not cross 0.9 V between the clock edge at 30 ns and the end of the record",
          comparator.delays, time, clock, toggles(time, [12.5e-9, 22.5e-9]), VDD)


# Kickback

def test_kickback_of_the_written_bump():
    time, columns = comparator.read_wave(CASES / "comparator_edges.data", ["v(clk)", "v(outp)", "v(inp)"])
    print("kickback of the written record: 12.3 mV dip after the clock edge at 10 ns, 30 mV bump at 5 ns outside")
    assert comparator.kickback(time, columns["v(inp)"], (10e-9, 11e-9)) == pytest.approx(12.3e-3, abs=1e-9)

    # From 4 ns the reference is 0.924 V on the way up to the bump, so the dip reads 36.3 mV
    assert comparator.kickback(time, columns["v(inp)"], (4e-9, 11e-9)) == pytest.approx(36.3e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(5e-3, -12e-3), (-12e-3, 5e-3)])
def test_kickback_takes_the_larger_excursion_in_either_order(first, second):
    time = grid()
    node = 0.6 + first * np.exp(-((time - 10.5e-9) / 0.1e-9) ** 2) + second * np.exp(-((time - 11.5e-9) / 0.1e-9) ** 2)
    node += 0.05 * np.exp(-((time - 17e-9) / 0.1e-9) ** 2)
    print(f"kickback of a node at 0.6 V with bumps of {first * 1e3:+g} and {second * 1e3:+g} mV, "
          f"and 50 mV past the window")
    assert comparator.kickback(time, node, (10e-9, 13e-9)) == pytest.approx(12e-3, rel=1e-3)


@pytest.mark.parametrize("window, message", [
    ((0.0, 13e-9), "lies outside the record from 0 to"),
    ((10e-9, 25e-9), "lies outside the record"),
    ((12e-9, 10e-9), "expected a later end than start"),
    ((10e-9, math.nan), "the kickback window runs from 1e-08 to nan s"),
    ((10e-9, 10.005e-9), "the record holds 1 samples within the kickback window"),
    (10e-9, "the kickback window is 1e-08, expected the clock edge and the end in seconds"),
])
def test_kickback_refuses(window, message):
    time = grid()
    print(f"kickback that should fail with '{message}'")
    fails(message, comparator.kickback, time, np.full(len(time), 0.6), window)
