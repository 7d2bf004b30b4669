# Unit-resistor array

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import rect

DUMMY = "DUM"


def check(kit, resistors, length, strips=None):
    if not resistors:
        raise DesignError("a resistor array needs at least one resistor")
    for name, units, _, _ in resistors:
        if isinstance(units, bool) or not isinstance(units, (int, np.integer)) or units < 1:
            raise DesignError(f"resistor {name} needs a positive whole number of units, got {units!r}")
    kit.check_length("unit length", length, kit.res_rules()["least"])
    needed = sum(units for _, units, _, _ in resistors)
    if strips is not None and needed > strips:
        raise DesignError(f"the resistors need {needed} strips and the array holds {strips}")
    odd = [name for name, units, _, _ in resistors if units % 2]
    if len(odd) > 2:
        raise DesignError(f"{', '.join(odd)} all have odd unit counts, and at most two can share the centre")


def order(resistors):
    """Resistor of each strip, left to right, mirrored about the centre, with a dummy at each end."""
    counts = {name: units for name, units, _, _ in resistors}
    total = sum(counts.values())
    places = [None] * total
    pairs = [(index, total - 1 - index) for index in range(total // 2)]
    pairs.sort(key=lambda pair: abs(pair[0] - (total - 1) / 2))
    middle = [total // 2] if total % 2 else []

    # Odd resistors take the middle strip, or share the innermost pair
    odd = [name for name, _, _, _ in resistors if counts[name] % 2]
    left = dict(counts)
    if middle and odd:
        places[middle[0]] = odd.pop(0)
        left[places[middle[0]]] -= 1
    if odd:
        first, second = pairs.pop(0)
        places[first] = odd[0]
        left[odd[0]] -= 1
        if len(odd) > 1:
            places[second] = odd[1]
            left[odd[1]] -= 1
        else:
            pairs.append((second, second))

    # Spread the pairs from the centre out by each resistor's remaining share
    wanted = {name: left[name] // 2 for name in counts}
    remaining = dict(wanted)
    for pair in pairs:
        choices = [name for name, _, _, _ in resistors if remaining[name]]
        if not choices:
            break
        name = max(choices, key=lambda name: (remaining[name] / wanted[name], wanted[name]))
        for place in set(pair):
            places[place] = name
        remaining[name] -= 1
    return [DUMMY, *places, DUMMY]


def heads(resistors, strips):
    """Net of the bottom and top head of each strip: every resistor runs as a serpentine from its first node."""
    nets = [(DUMMY, DUMMY) for _ in strips]
    for name, units, first, last in resistors:
        nodes = [first] + [f"{name}_{index}" for index in range(1, units)] + [last]
        columns = [column for column, owner in enumerate(strips) if owner == name]
        for step, column in enumerate(columns):
            low, high = nodes[step], nodes[step + 1]
            nets[column] = (low, high) if step % 2 == 0 else (high, low)
    return nets


def tracks(spans):
    """Rows for the spans (net, first, last) so that spans in one row keep a column apart."""
    rows = []
    placed = {}
    for net, first, last in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, row in enumerate(rows):
            if row[-1] < first - 1:
                row.append(last)
                placed[net] = index
                break
        else:
            rows.append([last])
            placed[net] = len(rows) - 1
    return placed, len(rows)


def generate(kit, resistors, length, name="resarray", strips=None):
    """The resistors (name, units, first node, last node) as series strips; strips caps the strip count."""
    check(kit, resistors, length, strips)
    strips = order(resistors)
    nets = heads(resistors, strips)
    ports = {node for _, _, first, last in resistors for node in (first, last)}
    rules = kit.res_rules()
    pitch = kit.rail_pitch
    design = Design(name=name)

    # Strips, two grid columns per strip so that a lone port has room for its track
    shapes = []
    xs = []
    head_centres = None
    for column in range(len(strips)):
        x = column * rules["pitch"]
        unit, pads = kit.res_unit(length)
        top = max(int(shape.xy[1][1]) for shape in unit)
        for shape in unit:
            shape.xy = shape.xy + np.array([x, 0])
            shapes.append(shape)
        head_centres = [int((pad.xy[0][1] + pad.xy[1][1]) // 2) for pad in pads]
        xs += [x, x + rules["pitch"] // 2]
    xs = [-rules["pitch"] // 2] + xs
    shapes += kit.res_cover(-kit.res_width // 2, 0, (len(strips) - 1) * rules["pitch"] + kit.res_width // 2, top)

    # Spans of every net on each side
    spans = {0: {}, 1: {}}
    for column, pair in enumerate(nets):
        for side in (0, 1):
            if pair[side] != DUMMY:
                spans[side].setdefault(pair[side], []).append(column)
    rows = {}
    for side in (0, 1):
        wide = [(net, 2 * min(columns), 2 * max(columns)) for net, columns in spans[side].items()]
        rows[side], _ = tracks([(net, first - 1 if first == last else first, last + 1 if first == last else last)
                                    for net, first, last in wide])
    below = {net: -pitch * (index + 2) for net, index in rows[0].items()}
    above = {net: top + pitch * (index + 2) for net, index in rows[1].items()}
    tie = min(below.values(), default=-pitch) - 2 * pitch
    top_tie = max(above.values(), default=top + pitch) + 2 * pitch
    ys = sorted({*head_centres, *below.values(), *above.values(), tie, top_tie})
    grid = kit.lower_grid(name, xs, ys)
    column_of = {x: index for index, x in enumerate(xs)}
    row_of = {y: index for index, y in enumerate(ys)}

    def vertical(x, start, end):
        design.route(grid=grid, mn=[[column_of[x], row_of[start]], [column_of[x], row_of[end]]])

    # Heads down and up to their tracks
    for column, (low, high) in enumerate(nets):
        x = column * rules["pitch"]
        if low == DUMMY:
            # Each head to its own tie; strip metal over an xhigh_po body stalls Magic's GDS reader
            for start, end in ((head_centres[0], tie), (head_centres[1], top_tie)):
                vertical(x, start, end)
                if kit.body_layer != kit.strip_layer:
                    design.via(grid=grid, mn=[column_of[x], row_of[end]])
            continue
        vertical(x, head_centres[0], below[low])
        design.via(grid=grid, mn=[column_of[x], row_of[below[low]]])
        vertical(x, head_centres[1], above[high])
        design.via(grid=grid, mn=[column_of[x], row_of[above[high]]])

    # Tracks, with a pin on each resistor's end nodes
    for side, places in ((0, below), (1, above)):
        for net, y in places.items():
            columns = spans[side][net]
            first, last = 2 * min(columns) + 1, 2 * max(columns) + 1
            if first == last:
                first, last = first - 1, last + 1
            wire = design.route(grid=grid, mn=[[first, row_of[y]], [last, row_of[y]]])
            if net in ports:
                # A node at both ends of the strips gets a pin on each side
                xy = wire.xy + np.array([[-wire.hextension, -wire.vextension], [wire.hextension, wire.vextension]])
                pin_name = net if net not in design.pins else f"{net}_{side}"
                design.append(Pin(xy=xy, layer=[kit.rail_layer, "pin"], netname=net, name=pin_name))

    # Dummies shorted over their strips and tied to the body metal below the array
    right = (len(strips) - 1) * rules["pitch"]
    half = kit.metal_rules(kit.body_layer)[0]
    body = rect(kit.body_layer, -rules["pitch"], tie - 2 * half, right + rules["pitch"], tie + 2 * half)
    shapes.append(body)
    shapes.append(rect(kit.body_layer, -rules["pitch"], top_tie - 2 * half, right + rules["pitch"], top_tie + 2 * half))
    for x in (-rules["pitch"], right + rules["pitch"] - 4 * half):
        shapes.append(rect(kit.body_layer, x, tie - 2 * half, x + 4 * half, top_tie + 2 * half))
    for shape in shapes:
        design.append(shape)
    design.append(Pin(xy=body.xy.copy(), layer=[kit.body_layer, "pin"], netname="B", name="B"))
    return design


def schematic(kit, resistors, length):
    check(kit, resistors, length)
    strips = order(resistors)
    nets = heads(resistors, strips)
    devices = []
    for column, (low, high) in enumerate(nets):
        owner = strips[column]
        if owner == DUMMY:
            devices.append((f"XRD_{column}", "B", "B", "B"))
        else:
            devices.append((f"XR{owner}_{column}", low, high, "B"))
    ports = []
    for _, _, first, last in resistors:
        ports += [node for node in (first, last) if node not in ports]
    return {"ports": (*ports, "B"), "model": kit.res_model, "size": kit.res_size(length), "devices": devices}
