# Starts, SQNR and peaks over batches

import numpy as np

from giaprimlib.behavioural.loop import simulate
from giaprimlib.measure.spectrum import measure

SETTLE = 64
RECORD = 4096
TONE_BIN = 7


def starting_states(loop, count=10, seed=1, amplitude=0.5):
    """The zero state first, then states drawn uniformly within half of each integrator's peak."""
    run = simulate(loop, SETTLE + RECORD, amplitude=amplitude, peaks_from=SETTLE)
    scale = 0.5 * np.array([run.peak1[0], run.peak2[0]])
    rng = np.random.default_rng(seed)
    draws = rng.uniform(-1.0, 1.0, size=(count - 1, 2)) * scale
    return np.vstack([np.zeros((1, 2)), draws])


def sqnr(run, settle=SETTLE, record=RECORD, tone_bin=TONE_BIN):
    return np.array([measure(run.decisions[settle:settle + record, column], tone_bin).sndr_db
                     for column in range(run.decisions.shape[1])])


def sqnr_over_starts(loop, factors, starts, record=RECORD, amplitude=0.5, tone_bin=TONE_BIN):
    """SQNR per loop-gain factor (rows) and start (columns) at the bench's tone and record."""
    factors = np.atleast_1d(np.asarray(factors, dtype=float))
    gains = np.repeat(factors, len(starts))
    tiled = np.tile(starts, (len(factors), 1))
    run = simulate(loop, SETTLE + record, amplitude=amplitude, tone_bin=tone_bin * record // RECORD,
                   record=record, start=tiled, gain=gains)
    values = sqnr(run, record=record, tone_bin=tone_bin * record // RECORD)
    return values.reshape(len(factors), len(starts))


def peaks(loop, factors, starts, cycles=65536, amplitude=10 ** (-3 / 20), tone_bin=2, record=1024):
    """Largest excursion of each integrator per loop-gain factor, over every start."""
    factors = np.atleast_1d(np.asarray(factors, dtype=float))
    gains = np.repeat(factors, len(starts))
    tiled = np.tile(starts, (len(factors), 1))
    run = simulate(loop, SETTLE + cycles, amplitude=amplitude, tone_bin=tone_bin, record=record, start=tiled,
                   gain=gains, peaks_from=SETTLE)
    return (run.peak1.reshape(len(factors), -1).max(axis=1),
            run.peak2.reshape(len(factors), -1).max(axis=1))
