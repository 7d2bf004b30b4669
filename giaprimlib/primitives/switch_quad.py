# Switch quad

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import VirtualInstance

from giaprimlib import DesignError
from giaprimlib.kits.base import rect
from giaprimlib.layout.export import extent
from giaprimlib.primitives import row

PORTS = ("A", "B", "X", "Y", "P", "N", "PB", "NB", "VB", "VP")

# Strips of one period: P joins A to X and B to Y, N joins A to Y and B to X
PERIOD = ((0, "A"), (1, "Y"), (0, "B"), (1, "X"))

# With every rail below the row the two paths of P differ by at least two rail pitches of strip wiring,
# and this order keeps it to that
RAILS = ["A", "B", "X", "Y"]

# Space (nm) between the PMOS rails and the NMOS rails, which the joining lines cross
RAIL_GAP = 1000

# Gates and body of each row
ROWS = {"n": (("P", "N"), "VB"), "p": (("PB", "NB"), "VP")}


def finger_plan(fingers, phases=("P", "N")):
    """Gates and strips of a chain X-P-A-N-Y-P-B-N-X, repeated, with one dummy at each end."""
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise DesignError(f"fingers per switch must be a positive whole number, got {fingers!r}")
    gates = [None]
    strips = ["X", "X"]
    for _ in range(fingers):
        for phase, right in PERIOD:
            gates.append((phases[phase], phases[phase]))
            strips.append(right)
    gates.append(None)
    strips.append("X")
    return gates, strips


def generate(kit, kind="n", w=1000, l=150, fingers=1, name="switchquad"):
    """One row of the quad: NMOS switched by P and N, or PMOS switched by PB and NB."""
    phases, body = ROWS[kind]
    gates, strips = finger_plan(fingers, phases)
    return row.generate(kit, name, kind, w, l, gates, strips, RAILS, list(phases), body_net=body, strap=False)


def devices(kit, kind="n", w=1000, l=150, fingers=1):
    """Each finger of one row as (name, drain, gate, source, body, model, size)."""
    phases, body = ROWS[kind]
    gates, strips = finger_plan(fingers, phases)
    kit.check_size(w, l, len(gates))
    size = f"W={w / 1000:g}{kit.size_unit} L={l / 1000:g}{kit.size_unit}"
    prefix = "X" if kind == "n" else "XM"
    return [(prefix + device[0][1:], *device[1:], kit.devices[kind], size)
            for device in row.devices(gates, strips, body_net=body)]


def complementary(kit, w=1000, l=150, fingers=1, name="switchquad", pmos_ratio=2):
    """NMOS row over a mirrored PMOS row, whose strip rails face each other and are joined one metal up."""
    upper = generate(kit, "n", w, l, fingers, f"{name}_n")
    lower = generate(kit, "p", pmos_ratio * w, l, fingers, f"{name}_p")

    # Mirror the PMOS row below the NMOS rails
    low_n, _ = extent(upper)
    low_p, _ = extent(lower)
    shift = int(low_n[1]) - RAIL_GAP + int(low_p[1])
    shift -= shift % kit.mfg_grid
    design = Design(name=name)
    for key, item in upper.elements.items():
        if key not in upper.pins:
            design.append(item)
    elements = {key: item for key, item in lower.elements.items() if key not in lower.pins}
    design.append(VirtualInstance(xy=np.array([0, shift]), libname="giaprimlib", cellname=f"{name}_p",
                                  native_elements=elements, transform="MX", name="pmos"))
    for pin in upper.pins.values():
        design.append(pin)
    for net, pin in lower.pins.items():
        xy = pin.xy.copy()
        xy[:, 1] = shift - xy[:, 1]
        pin.xy = np.sort(xy, axis=0)
        if net in ("PB", "NB", "VP"):
            design.append(pin)

    # Join each strip net of the two rows one metal above the rails; the pads are long along the rails so
    # that they keep the space to the next rail
    stack = kit.metal_stack
    above = stack[stack.index(kit.rail_layer) + 1]
    cut, size, _, rail_long, line_long = kit.cut_rules(kit.rail_layer, above)
    rail_short, line_short = kit.cut_short(kit.rail_layer, above)
    half = size // 2
    width = max(size + 2 * line_short, kit.metal_rules(above)[0])
    for net in RAILS:
        top = upper.pins[net].xy
        bottom = lower.pins[net].xy
        x = int(min(top[:, 0])) + size + rail_long
        ends = (int(top[:, 1].mean()), int(bottom[:, 1].mean()))
        for y in ends:
            design.append(rect(cut, x - half, y - half, x + half, y + half))
            design.append(rect(kit.rail_layer, x - half - rail_long, y - half - rail_short,
                               x + half + rail_long, y + half + rail_short))
        design.append(rect(above, x - width // 2, min(ends) - half - line_long, x + width // 2,
                           max(ends) + half + line_long))
    return design


def schematic(kit, w=1000, l=150, fingers=1, pmos_ratio=2):
    """The complementary quad, each device line carrying its own model and size."""
    found = devices(kit, "n", w, l, fingers) + devices(kit, "p", pmos_ratio * w, l, fingers)
    return {"ports": PORTS, "model": "", "size": "", "devices": found}
