# Differential pair

import numpy as np

from giaprimlib import DesignError
from giaprimlib.primitives import row

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
HALVES = {"A": ("D1", "G1"), "B": ("D2", "G2")}


def finger_plan(fingers, dummies=True):
    """Gates and strip nets of an ABBA row of two-finger units, with one dummy at each end.

    One finger per device gives the pair D1 A S B D2, and two give one two-finger unit of each (AB),
    for devices that need no common centroid. The dummies, when asked for, sit between an end strip
    and a strip of the same net.
    """
    if fingers == 1 and not isinstance(fingers, bool):
        gates = [("A", "G1"), ("B", "G2")]
        strips = ["D1", "S", "D2"]
        if dummies:
            gates, strips = [None, *gates, None], ["D1", *strips, "D2"]
        return gates, strips
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 2 or \
            (fingers != 2 and fingers % 4):
        raise DesignError(f"fingers per device must be 1, 2 or a positive multiple of 4 for ABBA, got {fingers!r}")
    units = "AB" if fingers == 2 else "ABBA" * (fingers // 4)
    gates = [(unit, HALVES[unit][1]) for unit in units for _ in range(2)]
    strips = ["S"]
    for unit in units:
        strips += [HALVES[unit][0], "S"]
    if dummies:
        gates, strips = [None, *gates, None], ["S", *strips, "S"]
    return gates, strips


def generate(kit, kind="n", w=2000, l=1000, fingers=4, name="diffpair", dummies=True):
    gates, strips = finger_plan(fingers, dummies)
    return row.generate(kit, name, kind, w, l, gates, strips, ["S", "D1", "D2"], ["G1", "G2"])


def schematic(kit, kind="n", w=2000, l=1000, fingers=4, dummies=True):
    gates, strips = finger_plan(fingers, dummies)
    kit.check_size(w, l, len(gates))
    return {"ports": PORTS, "model": kit.devices[kind], "w": w, "l": l, "devices": row.devices(gates, strips)}
