# Differential pair

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import rect

PORTS = ("D1", "D2", "G1", "G2", "S", "B")


def finger_plan(fingers):
    """Gate and strip nets of an ABBA row of two-finger units, with one dummy at each end."""
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 4 or fingers % 4:
        raise DesignError(f"fingers per device must be a positive multiple of 4 for ABBA, got {fingers!r}")
    units = "ABBA" * (fingers // 4)
    gates = ["dummy"] + [unit for unit in units for _ in range(2)] + ["dummy"]
    strips = ["S", "S"]
    for unit in units:
        strips += [f"D{unit}", "S"]
    strips.append("S")
    return gates, strips


def generate(kit, kind="n", w=2000, l=1000, fingers=4, name="diffpair"):
    gates, strips = finger_plan(fingers)
    design = Design(name=name)
    mos = kit.mos_template().generate(name="row", params={"type": kind, "w": w, "l": l, "nf": len(gates)})
    design.append(mos)
    geo = kit.mos_geometry(kind, w, l, len(gates))
    pitch = kit.rail_pitch

    # Track positions
    middle = w // 2
    pad = (geo["pad"][0] + geo["pad"][1]) // 2
    low = geo["strip_span"][0] - pitch
    rails = {"S": low, "DA": low - pitch, "DB": low - 2 * pitch}
    high = geo["pad"][1] + pitch
    rails.update({"GA": high, "GB": high + pitch})
    body = "p" if kind == "n" else "n"
    tap_height = kit.tap_height(body)
    tap_bottom = high + 2 * pitch + pitch // 2 - tap_height // 2
    tap_middle = tap_bottom + tap_height // 2
    xs = sorted(geo["strips"] + geo["gates"])
    ys = sorted({middle, pad, tap_middle, *rails.values()})
    grid = kit.lower_grid("diffpair", xs, ys)
    column = {x: index for index, x in enumerate(xs)}
    row = {y: index for index, y in enumerate(ys)}

    def connect(x, start, rail):
        design.route(grid=grid, mn=[[column[x], row[start]], [column[x], row[rails[rail]]]])
        design.via(grid=grid, mn=[column[x], row[rails[rail]]])

    # Sources and drains down to their rails, sources strapped in rail metal
    used = {}
    for x, net in zip(geo["strips"], strips):
        connect(x, middle, net)
        used.setdefault(net, []).append(x)
        if net == "S":
            for shape in kit.strap(x, rails["S"], geo["strip_span"][1]):
                design.append(shape)

    # Gates up to their rails, dummies up to the tap
    for x, net in zip(geo["gates"], gates):
        if net == "dummy":
            design.route(grid=grid, mn=[[column[x], row[pad]], [column[x], row[tap_middle]]])
            continue
        connect(x, pad, f"G{net}")
        used.setdefault(f"G{net}", []).append(x)

    # Rails and their pins
    port = {"S": "S", "DA": "D1", "DB": "D2", "GA": "G1", "GB": "G2"}
    for rail, xs_used in used.items():
        wire = design.route(grid=grid, mn=[[column[min(xs_used)], row[rails[rail]]],
                                          [column[max(xs_used)], row[rails[rail]]]])
        xy = wire.xy + np.array([[-wire.hextension, -wire.vextension], [wire.hextension, wire.vextension]])
        design.append(Pin(xy=xy, layer=[kit.rail_layer, "pin"], netname=port[rail], name=port[rail]))

    # Body tap along the top
    tap = kit.tap_template().generate(name="tap", params={"type": body, "length": geo["length"]})
    design.place(inst=tap, grid=kit.placement_grid(), mn=[0, tap_bottom // kit.mfg_grid])
    design.append(Pin(xy=tap.pins["B"].xy, layer=[kit.body_layer, "pin"], netname="B", name="B"))
    if kind == "p":
        well = kit.well_margin
        design.append(rect(kit.well_layer, -well, -well, geo["length"] + well, tap_bottom + tap_height + well))
    return design


def schematic(kit, kind="n", w=2000, l=1000, fingers=4):
    """Devices of the row, finger by finger, as (name, drain, gate, source, body) with the dummies shorted."""
    gates, strips = finger_plan(fingers)
    nets = {"S": "S", "DA": "D1", "DB": "D2"}
    devices = []
    for index, gate in enumerate(gates):
        left, right = nets[strips[index]], nets[strips[index + 1]]
        if gate == "dummy":
            devices.append((f"XD{index}", left, "B", right, "B"))
        else:
            devices.append((f"X{gate}{index}", left, "G1" if gate == "A" else "G2", right, "B"))
    return {"ports": PORTS, "model": kit.devices[kind], "w": w, "l": l, "devices": devices}
