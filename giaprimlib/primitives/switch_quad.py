# Switch quad

import numpy as np

from giaprimlib import DesignError
from giaprimlib.primitives import row

PORTS = ("A", "B", "X", "Y", "P", "N", "VB")

# Strips of one period: P joins A to X and B to Y, N joins A to Y and B to X
PERIOD = (("P", "X", "A"), ("N", "A", "Y"), ("P", "Y", "B"), ("N", "B", "X"))

# With every rail below the row the two paths of P differ by at least two rail pitches of strip wiring,
# and this order keeps it to that
RAILS = ["A", "B", "X", "Y"]


def finger_plan(fingers):
    """Gates and strips of a chain X-P-A-N-Y-P-B-N-X, repeated, with one dummy at each end."""
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise DesignError(f"fingers per switch must be a positive whole number, got {fingers!r}")
    gates = [None]
    strips = ["X", "X"]
    for _ in range(fingers):
        for phase, _, right in PERIOD:
            gates.append((phase, phase))
            strips.append(right)
    gates.append(None)
    strips.append("X")
    return gates, strips


def generate(kit, kind="n", w=1000, l=150, fingers=1, name="switchquad"):
    gates, strips = finger_plan(fingers)
    return row.generate(kit, name, kind, w, l, gates, strips, RAILS, ["P", "N"], body_net="VB",
                        strap=False)


def schematic(kit, kind="n", w=1000, l=150, fingers=1):
    gates, strips = finger_plan(fingers)
    kit.check_size(w, l, len(gates))
    devices = row.devices(gates, strips, body_net="VB")
    return {"ports": PORTS, "model": kit.devices[kind], "w": w, "l": l, "devices": devices}
