# Capacitor trim, residual and re-trim interval

from dataclasses import dataclass

import numpy as np

from giaprimlib import DesignError
from giaprimlib.behavioural.trim import replica_flag, search

TEMPERATURES = np.arange(-40, 86, 5)
CORNER_PASSIVES = {"tt": "typ", "ss_hot_rcmin": "rcmin", "ff_cold_rcmax": "rcmax"}


@dataclass
class Array:
    """An integrator capacitor of a fixed part and equal trim units, in units of its nominal value."""

    bits: int
    fixed_units: int
    unit: float

    @property
    def codes(self):
        return 2 ** self.bits

    def capacitance(self, code):
        code = np.asarray(code)
        if np.any(code < 0) or np.any(code >= self.codes):
            raise DesignError(f"trim code {code} lies outside 0 to {self.codes - 1}")
        return (self.fixed_units + code) * self.unit

    def target(self, rc):
        """Continuous code at which the array brings a relative RC back to 1."""
        return 1.0 / (rc * self.unit) - self.fixed_units

    @property
    def low(self):
        return self.fixed_units * self.unit

    @property
    def high(self):
        return (self.fixed_units + self.codes - 1) * self.unit

    @property
    def largest_step(self):
        """Relative step at the low end of the array, the coarsest one."""
        return 1.0 / self.fixed_units


def rc_spread(passives):
    """RC relative to typical at 27 C for each passive corner (rows) and temperature (columns)."""
    return {corner: np.array([passives.rc(corner, temp) for temp in TEMPERATURES]) for corner in passives.corners}


def design_array(passives, bits, margin):
    """Choose the fixed part and the unit so that the codes span every RC of the kit with a margin."""
    spread = rc_spread(passives)
    needed_low = 1.0 / max(values.max() for values in spread.values())
    needed_high = 1.0 / min(values.min() for values in spread.values())
    low, high = needed_low * (1 - margin), needed_high * (1 + margin)
    steps = 2 ** bits - 1
    unit = (high - low) / steps
    fixed = int(np.floor(low / unit))
    array = Array(bits=bits, fixed_units=fixed, unit=unit)
    while array.high < high:
        unit *= 1.001
        array = Array(bits=bits, fixed_units=int(np.floor(low / unit)), unit=unit)
    return array, needed_low, needed_high


def residual(array, offset_fraction, mismatch):
    """Half a step at the array's low end, the trim comparator's offset and the replica's mismatch, added."""
    rounding = 0.5 * array.largest_step
    return {"rounding": rounding, "offset": offset_fraction, "mismatch": mismatch,
            "total": rounding + offset_fraction + mismatch}


def drift(passives, interval):
    """Largest RC ratio between two temperatures an interval apart, over every corner."""
    if interval < 0:
        raise DesignError(f"a re-trim interval cannot be negative, got {interval}")
    worst = 1.0
    for corner in passives.corners:
        for temp in TEMPERATURES:
            if temp + interval <= TEMPERATURES[-1]:
                worst = max(worst, passives.rc(corner, temp) / passives.rc(corner, temp + interval))
    return worst


def gain_bounds(array, total_residual, drift_ratio):
    """Loop-gain bounds after trim, drift and the benches' adverse step, all taken at their worst."""
    step = array.largest_step
    high = (1 + step) * drift_ratio / (1 - total_residual)
    low = 1 / ((1 + step) * drift_ratio * (1 + total_residual))
    return low, high


def retrim_interval(passives, array, total_residual, low_limit, high_limit, step_k, longest=125):
    """The longest interval, in whole steps, whose loop-gain bounds stay inside the window."""
    chosen = None
    for interval in range(step_k, longest + 1, step_k):
        low, high = gain_bounds(array, total_residual, drift(passives, interval))
        if low >= low_limit and high <= high_limit:
            chosen = interval
        else:
            break
    return chosen


def bench_condition(passives, array, corner, temp, interval, adverse):
    """The code that the search finds at the trim temperature, the code run, and the loop gain at temp.

    The trim temperature is temp moved by the interval toward 27 C. adverse is -1 (less capacitance),
    +1 (more) or 0.
    """
    passive = CORNER_PASSIVES[corner]
    if temp > 27:
        trim_temp = max(27, temp - interval)
    else:
        trim_temp = min(27, temp + interval)
    target = array.target(passives.rc(passive, trim_temp))
    found = search(lambda code: replica_flag(code, target), bits=array.bits)
    run = int(np.clip(found + adverse, 0, array.codes - 1))
    gain = 1.0 / (passives.rc(passive, temp) * array.capacitance(run))
    return {"trim_temp": trim_temp, "target": float(target), "found": found, "run_code": run, "gain": float(gain)}
