# Differential pair

import numpy as np

from giaprimlib import DesignError
from giaprimlib.primitives import row

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
HALVES = {"A": ("D1", "G1"), "B": ("D2", "G2")}


def finger_plan(fingers):
    """Gates and strip nets of an ABBA row of two-finger units, with one dummy at each end."""
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 4 or fingers % 4:
        raise DesignError(f"fingers per device must be a positive multiple of 4 for ABBA, got {fingers!r}")
    units = "ABBA" * (fingers // 4)
    gates = [None] + [(unit, HALVES[unit][1]) for unit in units for _ in range(2)] + [None]
    strips = ["S", "S"]
    for unit in units:
        strips += [HALVES[unit][0], "S"]
    strips.append("S")
    return gates, strips


def generate(kit, kind="n", w=2000, l=1000, fingers=4, name="diffpair"):
    gates, strips = finger_plan(fingers)
    return row.generate(kit, name, kind, w, l, gates, strips, ["S", "D1", "D2"], ["G1", "G2"])


def schematic(kit, kind="n", w=2000, l=1000, fingers=4):
    gates, strips = finger_plan(fingers)
    kit.check_size(w, l, len(gates))
    return {"ports": PORTS, "model": kit.devices[kind], "w": w, "l": l, "devices": row.devices(gates, strips)}
