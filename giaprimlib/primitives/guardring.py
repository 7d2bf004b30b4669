# Guard ring

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import rect

PORTS = ("B",)


def generate(kit, kind="p", width=10000, height=10000, name="guardring", design=None):
    """A closed ring of taps around a width by height region whose lower-left corner is the origin."""
    for label, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
            raise DesignError(f"ring {label} must be a positive whole number of nm, got {value!r}")
        if value % kit.mfg_grid:
            raise DesignError(f"ring {label} {value} nm is off the {kit.mfg_grid} nm grid")
    if kind not in ("p", "n"):
        raise DesignError(f"ring type must be 'p' (substrate) or 'n' (well), got {kind!r}")
    design = design if design is not None else Design(name=name)
    tap = kit.tap_template()
    side = kit.tap_height(kind)
    outer_width, outer_height = width + 2 * side, height + 2 * side

    # Horizontal sides run the full width, vertical sides keep their contacts clear of the corners
    corner_margin = side + kit.cut + 2 * kit.mfg_grid * 10
    sides = [
        ("bottom", "x", outer_width, None, (-side, -side)),
        ("top", "x", outer_width, None, (-side, height)),
        ("left", "y", outer_height, corner_margin, (-side, -side)),
        ("right", "y", outer_height, corner_margin, (width, -side)),
    ]
    for label, axis, length, margin, origin in sides:
        params = {"type": kind, "axis": axis, "length": length}
        if margin is not None:
            params["margin"] = margin
        instance = tap.generate(name=f"ring_{label}", params=params)
        instance.xy = np.array(origin)
        design.append(instance)
    if kind == "n":
        well = kit.well_margin
        design.append(rect(kit.well_layer, -side - well, -side - well, width + side + well, height + side + well))
    bottom = design.elements["ring_bottom"].pins["B"].xy
    design.append(Pin(xy=bottom, layer=[kit.body_layer, "pin"], netname="B", name="B"))
    return design


def schematic(kit, **_):
    return {"ports": PORTS}
