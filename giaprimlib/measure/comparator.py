# Comparator benches and their figures

import math

import numpy as np

from giaprimlib import DesignError
from giaprimlib.measure import read_table

DIRECTIONS = ("rising", "falling")

# Decision changes allowed along one ramp, which admits one clean change and one step of chatter back and forth
CHANGES = 3


# Reading the runs

def read_wave(path, names):
    """Time and the named columns of a transient wrdata file written with one scale and vector names."""
    expected = ["time"] + [name.lower() for name in names]
    table = read_table(path, expected, "waveform", "time points, expected a record")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise DesignError(f"{path} does not run forward in time: {time[index]:g} s is followed by "
                          f"{time[index + 1]:g} s")
    return time, {name: table[:, 1 + position] for position, name in enumerate(names)}


# Checking the records

def values(array, what):
    """A non-empty, one-dimensional and finite record as floats."""
    try:
        array = np.asarray(array, dtype=float)
    except (TypeError, ValueError):
        raise DesignError(f"{what} holds a value that is not a number") from None
    if array.ndim != 1:
        raise DesignError(f"{what} has {array.ndim} dimensions, expected a single record")
    if not array.size:
        raise DesignError(f"{what} is empty")
    bad = ~np.isfinite(array)
    if np.any(bad):
        index = int(np.argmax(bad))
        raise DesignError(f"{what} holds {array[index]} at sample {index}")
    return array


def record(time, signals):
    """Time and the named signals, all of one length and with time increasing."""
    time = values(time, "the time axis")
    found = []
    for what, signal in signals.items():
        signal = values(signal, what)
        if len(signal) != len(time):
            raise DesignError(f"{what} holds {len(signal)} samples and the time axis {len(time)}")
        found.append(signal)
    if len(time) < 2:
        raise DesignError("the time axis holds a single sample, expected a record")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise DesignError(f"the time axis does not increase: sample {index} is at {time[index]:g} s and "
                          f"sample {index + 1} at {time[index + 1]:g} s")
    return time, found


def edge_name(edge, what, either=False):
    allowed = DIRECTIONS + ((None,) if either else ())
    if edge not in allowed:
        names = " or ".join(repr(name) for name in allowed)
        raise DesignError(f"{what} is {edge!r}, expected {names}")
    return edge


def half_supply(vdd):
    number = isinstance(vdd, (int, float, np.integer, np.floating)) and not isinstance(vdd, bool)
    if not number or not math.isfinite(vdd) or vdd <= 0:
        raise DesignError(f"the supply is {vdd!r}, expected a positive voltage")
    return vdd / 2


# Decision threshold

def decided(decisions):
    """Decisions as 0 or 1, from the decisions themselves or from the sign of the latch's differential output."""
    levels = values(decisions, "the decision record")
    if np.all((levels == 0) | (levels == 1)):
        return levels.astype(int)
    if np.any(levels == 0):
        index = int(np.argmax(levels == 0))
        raise DesignError(f"the differential output at decision {index} is 0 V, so its sign cannot be read")
    return (levels > 0).astype(int)


def threshold(ramp_v, decisions, direction, changes=CHANGES):
    """Differential input (V) at which a ramp's decisions leave the side the ramp started on.

    On a rising ramp this is halfway between the last decision of 0 and the 1 after it, and on a
    falling ramp halfway between the last 1 and the 0 after it.
    """
    edge_name(direction, "the ramp direction")
    if isinstance(changes, bool) or not isinstance(changes, int) or changes < 1:
        raise DesignError(f"the allowed number of decision changes is {changes!r}, expected a whole count of at "
                          f"least 1")
    ramp = values(ramp_v, "the ramp")
    sides = decided(decisions)
    if len(sides) != len(ramp):
        raise DesignError(f"the ramp holds {len(ramp)} inputs and the decision record {len(sides)} decisions")
    if len(ramp) < 2:
        raise DesignError("the ramp holds a single decision, expected a sweep")

    # Check the ramp's sense
    steps = np.diff(ramp)
    wrong = steps <= 0 if direction == "rising" else steps >= 0
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise DesignError(f"the ramp is not {direction}: it goes from {ramp[index] * 1e3:.6g} mV at decision {index} "
                          f"to {ramp[index + 1] * 1e3:.6g} mV at decision {index + 1}")

    # Count the changes of decision
    flips = np.flatnonzero(sides[1:] != sides[:-1])
    if not flips.size:
        raise DesignError(f"every decision is {sides[0]} from {ramp[0] * 1e3:.6g} to {ramp[-1] * 1e3:.6g} mV, so the "
                          f"decisions never change and the threshold lies outside the ramp")
    if flips.size > changes:
        raise DesignError(f"the decisions change {flips.size} times along the ramp, more than the {changes} allowed, "
                          f"so noise or a swapped sense hides the threshold")

    # Check both ends against the sense of the ramp
    start = 0 if direction == "rising" else 1
    if sides[0] != start or sides[-1] != 1 - start:
        if sides[0] == 1 - start and sides[-1] == start:
            movement = "fall from 1 to 0" if direction == "rising" else "rise from 0 to 1"
            raise DesignError(f"the decisions {movement} on a {direction} ramp, so the comparator's sense is swapped")
        raise DesignError(f"the decisions begin at {sides[0]} and end at {sides[-1]} on a {direction} ramp, "
                          f"expected {start} then {1 - start}")

    last = int(np.flatnonzero(sides == start)[-1])
    return float((ramp[last] + ramp[last + 1]) / 2)


# Offset over Monte Carlo samples

def offset_stats(thresholds):
    """Mean, sample standard deviation and three sigma of the thresholds, in volts."""
    samples = values(thresholds, "the Monte Carlo threshold record")
    if samples.size < 2:
        raise DesignError(f"the offset needs at least two Monte Carlo samples, got {samples.size}")
    sigma = float(np.std(samples, ddof=1))
    return float(np.mean(samples)), sigma, 3 * sigma


# Decision delay

def crossings(time, signal, level, edge=None):
    """Times at which a signal crosses level in the stated direction, or either, interpolated linearly."""
    below = signal < level
    if edge == "rising":
        steps = below[:-1] & ~below[1:]
    elif edge == "falling":
        steps = ~below[:-1] & below[1:]
    else:
        steps = below[:-1] != below[1:]
    index = np.flatnonzero(steps)
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clock, level, clock_edge):
    edges = crossings(time, clock, level, clock_edge)
    if not edges.size:
        raise DesignError(f"the clock never crosses {level:g} V {clock_edge} between {time[0] * 1e9:.6g} and "
                          f"{time[-1] * 1e9:.6g} ns")
    return edges


def delay(time, clock, output, vdd, clock_edge="rising", output_edge=None):
    """Time (s) from the clock's first crossing of vdd/2 to the output's first crossing of vdd/2 after it."""
    edge_name(clock_edge, "the clock edge")
    edge_name(output_edge, "the output edge", either=True)
    level = half_supply(vdd)
    time, (clock, output) = record(time, {"the clock": clock, "the output": output})
    start = clock_edges(time, clock, level, clock_edge)[0]
    after = crossings(time, output, level, output_edge)
    after = after[after > start]
    if not after.size:
        sense = f" {output_edge}" if output_edge else ""
        raise DesignError(f"the output never crosses {level:g} V{sense} after the clock edge at {start * 1e9:.6g} ns")
    return float(after[0] - start)


def delays(time, clock, output, vdd, clock_edge="rising", output_edge=None):
    """The longest delay (s) over every clock edge of a record.

    Each edge must be followed by an output crossing before the next edge, so the bench must drive
    a decision that differs from the one before on every cycle.
    """
    edge_name(clock_edge, "the clock edge")
    edge_name(output_edge, "the output edge", either=True)
    level = half_supply(vdd)
    time, (clock, output) = record(time, {"the clock": clock, "the output": output})
    edges = clock_edges(time, clock, level, clock_edge)
    turns = crossings(time, output, level, output_edge)
    longest = 0.0
    for index, start in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else math.inf
        inside = turns[(turns > start) & (turns <= stop)]
        if not inside.size:
            until = f"the next at {stop * 1e9:.6g} ns" if math.isfinite(stop) else "the end of the record"
            raise DesignError(f"the output does not cross {level:g} V between the clock edge at {start * 1e9:.6g} ns "
                              f"and {until}")
        longest = max(longest, float(inside[0] - start))
    return longest


# Kickback

def kickback(time, node, window):
    """Largest excursion (V) of an input node within window (edge, end) from its value at the clock edge."""
    time, (node,) = record(time, {"the input node": node})
    try:
        start, stop = (float(value) for value in window)
    except (TypeError, ValueError):
        raise DesignError(f"the kickback window is {window!r}, expected the clock edge and the end in "
                          f"seconds") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise DesignError(f"the kickback window runs from {start:g} to {stop:g} s, expected a later end than start")
    if start <= time[0] or stop > time[-1]:
        raise DesignError(f"the kickback window from {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside the record "
                          f"from {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise DesignError(f"the record holds {np.count_nonzero(inside)} samples within the kickback window, so the "
                          f"excursion cannot be resolved")

    # Take the reference at the edge itself, because the node only moves after it
    reference = np.interp(start, time, node)
    return float(np.max(np.abs(node[inside] - reference)))
