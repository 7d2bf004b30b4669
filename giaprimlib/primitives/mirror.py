# Common-centroid current mirror

import numpy as np

from giaprimlib import DesignError
from giaprimlib.primitives import row


def names(ratio):
    """Drain nets of the devices: the reference first, then the outputs."""
    return ["DR"] + [f"D{index}" for index in range(1, len(ratio))]


def unit_plan(ratio, fingers):
    """Two-finger units of each device, laid out as a palindrome so that every centroid is the row's centre."""
    if not isinstance(ratio, (list, tuple)) or len(ratio) < 2:
        raise DesignError(f"a mirror needs a reference and at least one output, got ratio {ratio!r}")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise DesignError(f"ratio terms must be positive whole numbers, got {':'.join(map(str, ratio))}")
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)):
        raise DesignError(f"finger count must be a whole number, got {fingers!r}")

    # A palindrome holds at most one device with an odd unit count
    odd = sum(value % 2 for value in ratio)
    need = 2 if odd <= 1 else 4
    label = ":".join(str(value) for value in ratio)
    if fingers < need:
        raise DesignError(f"finger count {fingers} of the reference is under the {need} that ratio {label} needs")
    if fingers % need:
        raise DesignError(f"finger count {fingers} of the reference must be a multiple of {need} for ratio {label}")
    counts = [value * fingers // 2 for value in ratio]

    # Spread each device's half evenly over the half row
    places = []
    for device, count in enumerate(counts):
        share = count // 2
        places += [((step + 0.5) / share, -device, device) for step in range(share)]
    half = [device for _, _, device in sorted(places)]
    middle = [device for device, count in enumerate(counts) if count % 2]
    return half + middle + half[::-1]


def finger_plan(ratio, fingers, order=None, dummies=True):
    """Gates and strips of the row; order, when given, is the device of each two-finger unit from left to right.

    A given order keeps no common centroid, for bias copies that need none, so its ratio is whatever
    the order holds.
    """
    drains = names(ratio)
    if order is None:
        units = unit_plan(ratio, fingers)
    else:
        units = list(order)
        if any(device not in range(len(ratio)) for device in units) or \
                any(units.count(device) != value for device, value in enumerate(ratio)):
            raise DesignError(f"unit order {units} does not hold ratio {':'.join(map(str, ratio))} in two-finger units")
    gates = []
    strips = ["S"]
    for device in units:
        label = "R" if device == 0 else f"O{device}"
        gates += [(label, "G"), (label, "G")]
        strips += [drains[device], "S"]
    if dummies:
        gates, strips = [None, *gates, None], ["S", *strips, "S"]
    return gates, strips


def generate(kit, kind="n", w=2000, l=1000, ratio=(1, 4), fingers=2, name="mirror", order=None, dummies=True):
    gates, strips = finger_plan(ratio, fingers, order, dummies)
    return row.generate(kit, name, kind, w, l, gates, strips, ["S", *names(ratio)], ["G"])


def schematic(kit, kind="n", w=2000, l=1000, ratio=(1, 4), fingers=2, order=None, dummies=True):
    gates, strips = finger_plan(ratio, fingers, order, dummies)
    kit.check_size(w, l, len(gates))
    ports = (*names(ratio), "G", "S", "B")
    return {"ports": ports, "model": kit.devices[kind], "w": w, "l": l, "devices": row.devices(gates, strips)}
