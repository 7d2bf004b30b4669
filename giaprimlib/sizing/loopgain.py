# Loop-gain window and integrator scaling

from dataclasses import dataclass

import numpy as np

from giaprimlib import DesignError
from giaprimlib.behavioural.loop import CLOCK_HZ, Loop
from giaprimlib.behavioural.study import peaks, sqnr_over_starts, starting_states

GRID = np.round(np.arange(0.6, 1.6001, 0.025), 3)
SETS = 16
SMOOTHING = 5


def unit_loop(zero_hz, dac2_over_c=1.5, k1=1.0, c=1.0, **options):
    """The loop at k1 = c = 1, which gives the same decisions as any other k1 and c."""
    k2 = c / k1
    g = (2 * np.pi * zero_hz / CLOCK_HZ) ** 2 / k2
    return Loop(k1=k1, k2=k2, dac2=dac2_over_c * c, g=g, **options)


@dataclass
class Window:
    grid: np.ndarray
    worst: np.ndarray
    expected_worst: np.ndarray
    smoothed: np.ndarray
    median: np.ndarray
    low: float
    high: float
    nominal_db: float


def window(loop, starts_per_set=10, seed=1, margin_db=0.5, grid=GRID):
    """Range of loop gain around 1 where the expected worst start stays within margin_db of its value at 1.

    The worst of ten starts scatters by about 1 dB from one loop gain to the next, so it is taken as
    the mean over sixteen independent sets of ten, smoothed over five grid points.
    """
    if 1.0 not in grid:
        raise DesignError("the loop-gain grid must hold 1.0")
    starts = starting_states(loop, count=SETS * starts_per_set, seed=seed)
    values = sqnr_over_starts(loop, grid, starts)
    sets = values.reshape(len(grid), SETS, starts_per_set)
    expected = sets.min(axis=2).mean(axis=1)
    smoothed = moving_average(expected, SMOOTHING)
    centre = int(np.flatnonzero(grid == 1.0)[0])
    inside = smoothed >= smoothed[centre] - margin_db
    low = high = centre
    edge = SMOOTHING // 2
    while low - 1 >= edge and inside[low - 1]:
        low -= 1
    while high + 1 < len(grid) - edge and inside[high + 1]:
        high += 1
    return Window(grid=grid, worst=sets[:, 0, :].min(axis=1), expected_worst=expected, smoothed=smoothed,
                  median=np.median(values, axis=1), low=float(grid[low]), high=float(grid[high]),
                  nominal_db=float(smoothed[centre]))


def moving_average(values, width):
    if width % 2 != 1 or width < 1:
        raise DesignError("the smoothing width must be an odd whole number")
    half = width // 2
    padded = np.concatenate([np.full(half, values[0]), values, np.full(half, values[-1])])
    return np.convolve(padded, np.ones(width) / width, mode="valid")


def normalised_peaks(loop, factors, starts, cycles=65536):
    """Peaks of integrator 1 per unit k1 and of integrator 2 per unit c, at -3 dBFS."""
    peak1, peak2 = peaks(loop, factors, starts, cycles=cycles)
    return peak1 / loop.k1, peak2 / loop.c


def largest_scaling(limit, peak1_per_k1, peak2_per_c):
    """The largest k1 and c that keep both integrators at or under the limit (FS units)."""
    if limit <= 0:
        raise DesignError(f"the allowed integrator excursion must be positive, got {limit}")
    return limit / peak1_per_k1, limit / peak2_per_c
