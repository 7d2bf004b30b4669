# Cells built for each kit

import json
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import VirtualInstance

from giaprimlib import DesignError
from giaprimlib.blocks import ota
from giaprimlib.kits.base import rect
from giaprimlib.layout.export import extent
from giaprimlib.primitives import cap_array, diffpair, guardring, mirror, res_array, switch_quad

# Sizes in nm, the same on both kits; fingers are per device
DIFFPAIR_SIZES = {
    "diffpair_s": {"kind": "n", "w": 1000, "l": 500, "fingers": 4},
    "diffpair_m": {"kind": "n", "w": 2000, "l": 1000, "fingers": 4},
    "diffpair_l": {"kind": "n", "w": 4000, "l": 1000, "fingers": 8},
}
GUARDRING_SIZES = {
    "guardring_s": {"kind": "p", "width": 5000, "height": 5000},
    "guardring_m": {"kind": "p", "width": 15000, "height": 8000},
    "guardring_l": {"kind": "p", "width": 30000, "height": 15000},
}
MIRROR_SIZES = {
    "mirror_s": {"kind": "n", "w": 1000, "l": 1000, "ratio": (1, 1), "fingers": 4},
    "mirror_m": {"kind": "n", "w": 2000, "l": 1000, "ratio": (1, 4), "fingers": 2},
    "mirror_l": {"kind": "p", "w": 1000, "l": 4000, "ratio": (1, 1, 1, 1, 1), "fingers": 4},
}
# NMOS widths; each PMOS is twice as wide
SWITCHQUAD_SIZES = {
    "switchquad_s": {"w": 1000, "l": 150, "fingers": 1},
    "switchquad_m": {"w": 2000, "l": 150, "fingers": 2},
    "switchquad_l": {"w": 4000, "l": 150, "fingers": 4},
}
# Unit length (nm) of the sizing's unit resistor, and the resistors of each array as (name, units, ends)
RES_LENGTHS = {"sky130": 13585, "sg13g2": 15345}
RESARRAY_SIZES = {
    "resarray_s": [("A", 4, "A1", "A2"), ("B", 4, "B1", "B2")],
    "resarray_m": [("RP", 5, "P1", "P2"), ("RN", 5, "N1", "N2")],
    "resarray_l": [("ARM", 40, "IN", "T"), ("SER", 13, "T", "OUT"), ("SH", 1, "T", "VCM")],
}
# Unit side (nm) of C1's unit on each kit, and the capacitors of each array by units
CAP_SIDES = {"sky130": 6000, "sg13g2": 11450}
CAPARRAY_SIZES = {
    "caparray_s": [("A", 4), ("B", 4)],
    "caparray_m": [("C0", None), ("C1", 1), ("C2", 2), ("C4", 4), ("C8", 8), ("C16", 16)],
    "caparray_l": [("A", 32), ("B", 32)],
}
# Arrays whose top plates are one net, the integrator capacitor's plate at the OTA output
COMMON_PLATE = ("caparray_m",)
# Fixed units of C1 ahead of the trim groups, from the sizing
CAP_BASE = {"sky130": 22, "sg13g2": 17}
RING_CLEARANCE = 600
# Blocks drawn from the sizing
BLOCKS = ("ota1", "ota2")
ROOT = Path(__file__).resolve().parents[1]


def in_ring(kit, name, pair, kind, body="B"):
    """The content inside a guard ring of its body's type, its body tap strapped to the ring."""
    low, high = extent(pair)
    grid = kit.mfg_grid
    offset = RING_CLEARANCE - low
    offset -= offset % grid
    width = int(high[0] - low[0]) + 2 * RING_CLEARANCE
    height = int(high[1] - low[1]) + 2 * RING_CLEARANCE
    width += -width % grid
    height += -height % grid

    design = Design(name=name)
    ring = "p" if kind == "n" else "n"
    guardring.generate(kit, ring, width, height, design=design)
    del design.elements["B"]
    design.pins.pop("B", None)
    elements = {key: item for key, item in pair.elements.items() if key not in pair.pins}
    design.append(VirtualInstance(xy=np.array(offset), libname="giaprimlib", cellname=f"{name}_pair",
                                  native_elements=elements, unit_size=high - low, name="pair"))
    for pin in pair.pins.values():
        pin.xy = pin.xy + offset
        design.append(pin)

    # Strap the body tap to the top of the ring
    body = pair.pins[body].xy
    x0 = int(body[0][0]) + 200
    top = height + kit.tap_height(ring) // 2
    design.append(rect(kit.body_layer, x0, int(body[0][1]), x0 + 400, top))
    design.append(rect(kit.body_layer, int(body[1][0]) - 600, int(body[0][1]), int(body[1][0]) - 200, top))
    return design


def catalogue(kit):
    """Layout generator and schematic of every cell, by name."""
    cells = {}
    for name, size in DIFFPAIR_SIZES.items():
        cells[name] = (lambda k, n=name, s=size: diffpair.generate(k, name=n, **s),
                       lambda k, s=size: diffpair.schematic(k, **s))
    for name, size in GUARDRING_SIZES.items():
        cells[name] = (lambda k, n=name, s=size: guardring.generate(k, name=n, **s),
                       lambda k: guardring.schematic(k))
    for size, values in DIFFPAIR_SIZES.items():
        name = f"{size}_ring"
        cells[name] = (lambda k, n=name, v=values: in_ring(k, n, diffpair.generate(k, name=f"{n}_pair", **v), v["kind"]),
                       lambda k, v=values: diffpair.schematic(k, **v))
    for size, values in MIRROR_SIZES.items():
        name = f"{size}_ring"
        cells[name] = (lambda k, n=name, v=values: in_ring(k, n, mirror.generate(k, name=f"{n}_row", **v), v["kind"]),
                       lambda k, v=values: mirror.schematic(k, **v))
    for name, values in SWITCHQUAD_SIZES.items():
        cells[name] = (lambda k, n=name, v=values: in_ring(k, n, switch_quad.complementary(k, name=f"{n}_rows", **v),
                                                           "n", body="VB"),
                       lambda k, v=values: switch_quad.schematic(k, **v))
    for name, values in RESARRAY_SIZES.items():
        cells[name] = (lambda k, n=name, v=values: in_ring(k, n, res_array.generate(k, v, RES_LENGTHS[k.name],
                                                                                     name=f"{n}_array"), "n"),
                       lambda k, v=values: res_array.schematic(k, v, RES_LENGTHS[k.name]))
    for name in CAPARRAY_SIZES:
        common = name in COMMON_PLATE
        cells[name] = (lambda k, n=name, c=common: cap_array.generate(k, capacitors(k, n), CAP_SIDES[k.name], name=n,
                                                                      common=c),
                       lambda k, n=name, c=common: cap_array.schematic(k, capacitors(k, n), CAP_SIDES[k.name], common=c))
    for name in BLOCKS:
        cells[name] = (lambda k, n=name: ota.generate(k, n, block_sizing(k)[n], RES_LENGTHS[k.name]),
                       lambda k, n=name: {"ports": list(ota.PORTS),
                                          "text": ota.schematic(k, n, block_sizing(k)[n], RES_LENGTHS[k.name]),
                                          "cdl": lambda: ota.schematic(k, n, block_sizing(k)[n], RES_LENGTHS[k.name],
                                                                       cdl=True)})
    return cells


def sizing(kit, root=ROOT):
    """The kit's sizing, which make writes before it draws the blocks."""
    path = Path(root) / "build" / kit.name / "sizing.json"
    if not path.is_file():
        raise DesignError(f"{path} is missing: run the sizing (make) before drawing the blocks")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not valid JSON: {error}") from None


def block_sizing(kit):
    return sizing(kit)["ota"]


def capacitors(kit, name):
    """Capacitors of an array as (name, units), the base of C1 taken from the kit."""
    return [(cap, CAP_BASE[kit.name] if units is None else units) for cap, units in CAPARRAY_SIZES[name]]


def signed_off(kit):
    """Cells in the signoff lists; a lone ring holds no device, so it is signed off around a pair."""
    return [name for name in catalogue(kit) if not name.startswith("guardring")]


def drawn_density(kit, name):
    """Drawn area of a cap array over the MIM area of its active units."""
    layout, _ = catalogue(kit)[name]
    low, high = extent(layout(kit))
    units = sum(count for _, count in capacitors(kit, name))
    return float((high[0] - low[0]) * (high[1] - low[1]) / (units * CAP_SIDES[kit.name] ** 2))
