# Trim search and code stepping

import numpy as np

from giaprimlib import DesignError


def replica_flag(code, target, error=0.0):
    """RCFLAG, high while the replica code is too low.

    target is the continuous integrator code at which R C equals its design value, and error an
    offset in steps (comparator offset, replica mismatch). The replica's fixed part is half a step
    small, so at code m the replica holds what the integrator array holds at m - 0.5.
    """
    return code - 0.5 < target + error


def search(flag, bits=5):
    """Binary search from the top bit, keeping each bit while the flag says the code is too low."""
    if bits < 1:
        raise DesignError(f"a trim search needs at least one bit, got {bits}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if flag(trial):
            code = trial
    return code


def code_steps(start, end, cycles, first=0, every=64):
    """Codes per period while the integrators' code walks from start to end one step at a time."""
    if every < 1 or first < 0 or cycles < 1:
        raise DesignError("code stepping needs a positive interval and cycle count and a first cycle of zero or more")
    codes = np.full(cycles, start, dtype=int)
    direction = 1 if end >= start else -1
    code = start
    for cycle in range(first, cycles, every):
        if code == end:
            break
        code += direction
        codes[cycle:] = code
    return codes
