# Matched transistor row

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib.kits.base import rect


def generate(kit, name, kind, w, l, gates, strips, below, above, body_net="B", strap=True):
    """A row of fingers with its rails and body tap.

    gates holds (label, net) for each finger or None for a dummy, strips the net of each strip.
    The strip rails run below the row in the order of below, the first being the source, and
    the gate rails above it in the order of above. Dummies are tied to the body tap, whose port is
    body_net. With strap, the strips of the first strip rail are strapped in rail metal.
    """
    design = Design(name=name)
    mos = kit.mos_template().generate(name="row", params={"type": kind, "w": w, "l": l, "nf": len(gates)})
    design.append(mos)
    geo = kit.mos_geometry(kind, w, l, len(gates))
    pitch = kit.rail_pitch

    # Track positions
    middle = w // 2
    pad = (geo["pad"][0] + geo["pad"][1]) // 2
    low = geo["strip_span"][0] - pitch
    rails = {net: low - index * pitch for index, net in enumerate(below)}
    high = geo["pad"][1] + pitch
    rails.update({net: high + index * pitch for index, net in enumerate(above)})
    body = "p" if kind == "n" else "n"
    tap_height = kit.tap_height(body)
    tap_bottom = high + len(above) * pitch + pitch // 2 - tap_height // 2
    tap_middle = tap_bottom + tap_height // 2
    xs = sorted(geo["strips"] + geo["gates"])
    ys = sorted({middle, pad, tap_middle, *rails.values()})
    grid = kit.lower_grid(name, xs, ys)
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
        if strap and net == below[0]:
            for shape in kit.strap(x, rails[net], geo["strip_span"][1]):
                design.append(shape)

    # Gates up to their rails, dummies up to the tap
    for x, gate in zip(geo["gates"], gates):
        if gate is None:
            design.route(grid=grid, mn=[[column[x], row[pad]], [column[x], row[tap_middle]]])
            continue
        connect(x, pad, gate[1])
        used.setdefault(gate[1], []).append(x)

    # Rails and their pins; a rail with one via spans the gates beside it to keep its metal area
    for net, places in used.items():
        first, last = column[min(places)], column[max(places)]
        if first == last:
            first, last = max(first - 1, 0), min(last + 1, len(xs) - 1)
        wire = design.route(grid=grid, mn=[[first, row[rails[net]]], [last, row[rails[net]]]])
        xy = wire.xy + np.array([[-wire.hextension, -wire.vextension], [wire.hextension, wire.vextension]])
        design.append(Pin(xy=xy, layer=[kit.rail_layer, "pin"], netname=net, name=net))

    # Body tap along the top
    tap = kit.tap_template().generate(name="tap", params={"type": body, "length": geo["length"]})
    design.place(inst=tap, grid=kit.placement_grid(), mn=[0, tap_bottom // kit.mfg_grid])
    design.append(Pin(xy=tap.pins["B"].xy, layer=[kit.body_layer, "pin"], netname=body_net, name=body_net))
    if kind == "p":
        well = kit.well_margin
        design.append(rect(kit.well_layer, -well, -well, geo["length"] + well, tap_bottom + tap_height + well))
    return design


def devices(gates, strips, body_net="B"):
    """Each finger as (name, drain, gate, source, body), the dummies shorted to the body."""
    found = []
    for index, gate in enumerate(gates):
        left, right = strips[index], strips[index + 1]
        if gate is None:
            found.append((f"XD_{index}", left, body_net, right, body_net))
        else:
            found.append((f"X{gate[0]}_{index}", left, gate[1], right, body_net))
    return found
