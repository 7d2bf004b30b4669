# Continuous-time loop model

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

from giaprimlib import DesignError
from giaprimlib.behavioural.ota import TwoPole


@dataclass(frozen=True)
class Loop:
    """Loop coefficients in units of the clock period T, voltages differential in units of FS.

    Integrator 1 takes the input through k1, DAC1 through dac1 and integrator 2 through the
    resonator weight g; integrator 2 takes integrator 1 through k2 and DAC2 through dac2. The load
    terms are the conductance at each summing node times T/C, which sets the OTA's noise gain and
    its finite-gain error. An OTA given neither a gain nor a two-pole model is ideal. gain and unity
    (rad per T) make it single-pole, and ota1 or ota2 a two-pole OTA instead, its frequencies in Hz
    at the 2.56 MHz clock.
    """

    k1: float
    k2: float
    dac2: float
    g: float = 0.0
    dac1: float | None = None
    load1: float | None = None
    load2: float | None = None
    gain1: float | None = None
    unity1: float | None = None
    gain2: float | None = None
    unity2: float | None = None
    ota1: TwoPole | None = None
    ota2: TwoPole | None = None
    delay: float = 0.0
    levels: tuple = (-1.0, 1.0)
    quantizer_gain: float = 1.0

    def __post_init__(self):
        for name in ("k1", "k2", "dac2"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise DesignError(f"loop coefficient {name} must be positive and finite, got {value!r}")
        if not np.isfinite(self.g) or self.g < 0:
            raise DesignError(f"resonator weight g must be zero or positive, got {self.g!r}")
        if not 0 <= self.delay < 1:
            raise DesignError(f"decision delay must lie in [0, 1) of T, got {self.delay!r}")
        for gain, unity, label in ((self.gain1, self.unity1, "OTA1"), (self.gain2, self.unity2, "OTA2")):
            if (gain is None) != (unity is None):
                raise DesignError(f"{label} needs both its DC gain and unity-gain frequency, or neither")
            if gain is not None and (gain <= 1 or unity <= 0):
                raise DesignError(f"{label} gain must exceed 1 and its unity-gain frequency be positive")
        for gain, ota, label in ((self.gain1, self.ota1, "OTA1"), (self.gain2, self.ota2, "OTA2")):
            if ota is not None and not isinstance(ota, TwoPole):
                raise DesignError(f"{label} must be a TwoPole model, got {type(ota).__name__}")
            if ota is not None and gain is not None:
                raise DesignError(f"{label} takes either a single-pole gain and unity-gain frequency or a "
                                  "two-pole model, not both")
        if len(self.levels) < 2 or list(self.levels) != sorted(set(self.levels)):
            raise DesignError("quantizer levels must be at least two, distinct and ascending")

    @property
    def c(self):
        return self.k1 * self.k2

    @property
    def zero_hz(self):
        """Noise zero set by the resonator, at a 2.56 MHz clock."""
        return np.sqrt(self.g * self.k2) / (2 * np.pi) * CLOCK_HZ

    def scaled(self, factor):
        """The same loop with every RC-set coefficient scaled by a loop-gain factor."""
        if not np.isfinite(factor) or factor <= 0:
            raise DesignError(f"loop-gain factor must be positive and finite, got {factor!r}")
        return replace(self, k1=self.k1 * factor, k2=self.k2 * factor, dac2=self.dac2 * factor,
                       g=self.g * factor, dac1=self.weight_dac1 * factor, load1=self.weight_load1 * factor,
                       load2=self.weight_load2 * factor)

    @property
    def weight_dac1(self):
        return self.k1 if self.dac1 is None else self.dac1

    @property
    def weight_load1(self):
        return self.k1 if self.load1 is None else self.load1

    @property
    def weight_load2(self):
        return self.k2 if self.load2 is None else self.load2


CLOCK_HZ = 2.56e6


@dataclass
class Run:
    """Decisions and integrator extremes of a batch of runs, one column each."""

    decisions: np.ndarray
    x1: np.ndarray | None = None
    x2: np.ndarray | None = None
    peak1: np.ndarray = field(default_factory=lambda: np.zeros(0))
    peak2: np.ndarray = field(default_factory=lambda: np.zeros(0))
    peak_cycles: int = 0


def state_matrices(loop, frequency):
    """A and B of the loop, states [x1, y1, p1, x2, y2, p2, sine, cosine].

    p is the capacitor voltage, present for a real OTA, and y the first stage of a two-pole OTA.
    """
    names = []
    for out, gain, ota in (("1", loop.gain1, loop.ota1), ("2", loop.gain2, loop.ota2)):
        names += ["x" + out] + (["y" + out] if ota else []) + (["p" + out] if gain or ota else [])
    names += ["s", "q"]
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    a = np.zeros((size, size))
    b = np.zeros((size, 2))
    omega = 2 * np.pi * frequency

    # Input tone as an oscillator, u = sine
    a[index["s"], index["q"]] = omega
    a[index["q"], index["s"]] = -omega

    def integrator(label, gain, unity, ota, inputs, load, dac_column, dac_weight):
        out, stage, charge = "x" + label, "y" + label, "p" + label
        real = charge in index

        # Capacitor charge rate from the resistive inputs and the DAC, less the summing-node load
        row = index[charge] if real else index[out]
        for source, weight in inputs:
            a[row, index[source]] += weight
        b[row, dac_column] = -dac_weight
        if not real:
            return
        a[row, index[charge]] -= load
        a[row, index[out]] += load

        # Single pole, summing node vx = p - x and x' = wu (vx - x / A0)
        if ota is None:
            a[index[out], index[charge]] = unity
            a[index[out], index[out]] = -unity * (1 + 1 / gain)
            return

        # Two poles as a cascade, y' = wp1 (A0 vx - y) and x' = wp2 (y - x) + (wp2 / wz) y'
        pole1, pole2, inverse_zero = ota.rates(CLOCK_HZ)
        first = np.zeros(size)
        first[index[charge]] = pole1 * ota.gain
        first[index[out]] = -pole1 * ota.gain
        first[index[stage]] = -pole1
        a[index[stage]] = first
        a[index[out]] = pole2 * inverse_zero * first
        a[index[out], index[stage]] += pole2
        a[index[out], index[out]] -= pole2

    integrator("1", loop.gain1, loop.unity1, loop.ota1, [("s", loop.k1), ("x2", -loop.g)], loop.weight_load1, 0,
               loop.weight_dac1)
    integrator("2", loop.gain2, loop.unity2, loop.ota2, [("x1", loop.k2)], loop.weight_load2, 1, loop.dac2)
    return a, b, index


def propagators(a, b, span):
    """Exact state and input matrices over a span with a constant DAC level."""
    size, inputs = b.shape
    block = np.zeros((size + inputs, size + inputs))
    block[:size, :size] = a * span
    block[:size, size:] = b * span
    result = expm(block)
    return result[:size, :size], result[:size, size:]


def quantize(values, levels):
    levels = np.asarray(levels, dtype=float)
    thresholds = (levels[1:] + levels[:-1]) / 2
    return levels[np.searchsorted(thresholds, values)]


def simulate(loop, cycles, amplitude=0.5, tone_bin=7, record=4096, phase=0.0, start=None, gain=1.0,
             dac_error=None, edge_error=None, keep_states=False, peaks_from=0, substeps=4):
    """Run the loop over a number of clock periods for a batch of starts and loop-gain factors.

    The tone sits at tone_bin/record of the clock and starts at t = 0 with the given phase. start is
    None or an array (batch, 2) of integrator starting states [x1, x2]. gain is a scalar, a vector
    (batch,) of fixed loop-gain factors, or an array (cycles, batch) that may change between periods
    (a trim code stepping), in which case the integrator voltages carry over unchanged across a change.
    dac_error adds a sequence (cycles, batch) to the DAC level of each period. edge_error is the
    timing error of each DAC edge in units of T and adds (v[n] - v[n-1]) times that error.
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise DesignError(f"cycle count must be a positive whole number, got {cycles!r}")
    if substeps < 1:
        raise DesignError("at least one sub-step per period is needed for the peaks")
    gain = np.asarray(gain, dtype=float)
    batch = _batch_size(gain, start, dac_error, edge_error, cycles)
    if gain.ndim < 2:
        gain = np.broadcast_to(gain, (batch,))[None, :]
    else:
        gain = np.broadcast_to(gain, (cycles, batch))
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
        raise DesignError("loop-gain factors must be positive and finite")

    # Propagators for every distinct loop-gain factor
    frequency = tone_bin / record
    table = {}
    for factor in np.unique(gain):
        table[float(factor)] = _period_matrices(loop.scaled(float(factor)), frequency, substeps)
    any_entry = next(iter(table.values()))
    index = any_entry["index"]
    size = len(index)

    # Initial state
    state = np.zeros((batch, size))
    state[:, index["s"]] = np.sin(phase) * amplitude
    state[:, index["q"]] = np.cos(phase) * amplitude
    if start is not None:
        start = np.asarray(start, dtype=float)
        state[:, index["x1"]] = start[:, 0]
        state[:, index["x2"]] = start[:, 1]
        for inner, out in (("y1", "x1"), ("p1", "x1"), ("y2", "x2"), ("p2", "x2")):
            if inner in index:
                state[:, index[inner]] = state[:, index[out]]

    decisions = np.empty((cycles, batch))
    x1 = np.empty((cycles, batch)) if keep_states else None
    x2 = np.empty((cycles, batch)) if keep_states else None
    peak1 = np.zeros(batch)
    peak2 = np.zeros(batch)
    outputs = [index["x1"], index["x2"]]
    previous = np.full(batch, loop.levels[-1] if len(loop.levels) == 2 else 0.0)
    previous = quantize(previous, loop.levels)
    level_old = previous.copy()
    fixed = gain.shape[0] == 1
    per_column = not fixed or len(table) > 1
    matrices = _stack(table, gain[0]) if per_column else any_entry

    for cycle in range(cycles):
        if not fixed and (cycle == 0 or np.any(gain[cycle] != gain[cycle - 1])):
            matrices = _stack(table, gain[cycle])

        # Decide on the sampled integrator 2
        decision = quantize(loop.quantizer_gain * state[:, index["x2"]], loop.levels)
        decisions[cycle] = decision
        if keep_states:
            x1[cycle] = state[:, outputs[0]]
            x2[cycle] = state[:, outputs[1]]

        # Form this period's DAC level
        level = decision.copy()
        if edge_error is not None:
            level = level + (decision - previous) * edge_error[cycle]
        if dac_error is not None:
            level = level + dac_error[cycle]
        previous = decision

        # Track the extremes inside the period
        if cycle >= peaks_from:
            inner = _apply(matrices["sub_state"], state, per_column)
            inner += _apply_input(matrices["sub_old"], level_old, per_column)
            inner += _apply_input(matrices["sub_new"], level, per_column)
            inner = np.abs(inner.reshape(batch, substeps, size)[:, :, outputs]).max(axis=1)
            inner = np.maximum(inner, np.abs(state[:, outputs]))
            peak1 = np.maximum(peak1, inner[:, 0])
            peak2 = np.maximum(peak2, inner[:, 1])

        # Advance one period, the old level first while the decision travels
        state = (_apply(matrices["state"], state, per_column)
                 + _apply_input(matrices["old"], level_old, per_column)
                 + _apply_input(matrices["new"], level, per_column))
        level_old = level

    if not np.all(np.isfinite(state)):
        raise DesignError("the loop diverged: an integrator state is no longer finite")
    return Run(decisions=decisions, x1=x1, x2=x2, peak1=peak1, peak2=peak2, peak_cycles=cycles - peaks_from)


def _batch_size(gain, start, dac_error, edge_error, cycles):
    sizes = set()
    if gain.ndim == 1:
        sizes.add(gain.shape[0])
    if gain.ndim == 2:
        if gain.shape[0] != cycles:
            raise DesignError(f"a loop-gain sequence needs {cycles} rows, got {gain.shape[0]}")
        sizes.add(gain.shape[1])
    if start is not None:
        start = np.asarray(start)
        if start.ndim != 2 or start.shape[1] != 2:
            raise DesignError("starting states must be an array of shape (batch, 2)")
        sizes.add(start.shape[0])
    for name, sequence in (("dac_error", dac_error), ("edge_error", edge_error)):
        if sequence is not None:
            sequence = np.asarray(sequence)
            if sequence.ndim != 2 or sequence.shape[0] < cycles:
                raise DesignError(f"{name} must be an array of shape (cycles, batch)")
            if not np.all(np.isfinite(sequence)):
                raise DesignError(f"{name} holds a value that is not finite")
            sizes.add(sequence.shape[1])
    sizes.discard(1)
    if len(sizes) > 1:
        raise DesignError(f"batch sizes disagree: {sorted(sizes)}")
    return sizes.pop() if sizes else 1


def _period_matrices(loop, frequency, substeps):
    a, b, index = state_matrices(loop, frequency)

    # Split the period at the decision delay
    before_state, before_input = propagators(a, b, loop.delay) if loop.delay else (np.eye(len(index)), 0 * b)
    after_state, after_input = propagators(a, b, 1 - loop.delay)
    dac = np.array([1.0, 1.0])
    state = after_state @ before_state
    old = (after_state @ before_input) @ dac
    new = after_input @ dac

    # Sub-steps for the extremes inside the period
    sub_state, sub_old, sub_new = [], [], []
    for step in range(1, substeps + 1):
        span = step / (substeps + 1)
        if span <= loop.delay:
            phi, gamma = propagators(a, b, span)
            sub_state.append(phi)
            sub_old.append(gamma @ dac)
            sub_new.append(np.zeros(len(index)))
        else:
            phi, gamma = propagators(a, b, span - loop.delay)
            sub_state.append(phi @ before_state)
            sub_old.append((phi @ before_input) @ dac)
            sub_new.append(gamma @ dac)
    return {"index": index, "state": state, "old": old, "new": new,
            "sub_state": np.vstack(sub_state), "sub_old": np.concatenate(sub_old),
            "sub_new": np.concatenate(sub_new)}


def _stack(table, factors):
    entries = [table[float(factor)] for factor in factors]
    return {key: np.stack([entry[key] for entry in entries]) for key in entries[0] if key != "index"}


def _apply(matrix, state, per_column):
    if per_column:
        return np.einsum("bij,bj->bi", matrix, state)
    return state @ matrix.T


def _apply_input(vector, level, per_column):
    if per_column:
        return vector * level[:, None]
    return np.outer(level, vector)
