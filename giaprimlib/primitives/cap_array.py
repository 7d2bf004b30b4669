# Unit-capacitor array

import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import rect, snap_up

DUMMY = "DUM"


def ports(names):
    return (*(f"TOP_{name}" for name in names), *(f"BOT_{name}" for name in names), "B")


def check(kit, caps, side):
    if not caps or any(not isinstance(units, (int, np.integer)) or isinstance(units, bool) or units < 1
                       for _, units in caps):
        raise DesignError(f"every capacitor needs a positive whole number of units, got {caps!r}")
    kit.check_length("unit side", side, kit.mim_rules()["side"], what="MIM size ")
    odd = [name for name, units in caps if units % 2]
    if len(odd) > 2:
        raise DesignError(f"{', '.join(odd)} all have odd unit counts, and at most two odd capacitors can share "
                          "the centre, so the array cannot be common-centroid")


def placement(caps):
    """Unit grid (rows, columns) of capacitor names, dummies included, with a ring of dummies around it."""
    total = sum(units for _, units in caps)
    columns = math.ceil(math.sqrt(total))
    rows = math.ceil(total / columns)
    rows += rows % 2
    grid = [[DUMMY] * columns for _ in range(rows)]

    # Pair each place with its mirror through the centre, nearest pairs first
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = [((row, column), (rows - 1 - row, columns - 1 - column))
             for row in range(rows // 2) for column in range(columns)]
    pairs.sort(key=lambda pair: (abs(pair[0][0] - centre[0]) ** 2 + abs(pair[0][1] - centre[1]) ** 2, pair))

    # Odd capacitors share the innermost pair
    remaining = {name: units for name, units in caps}
    odd = [name for name, units in caps if units % 2]
    if odd:
        first, second = pairs.pop(0)
        for place, name in zip((first, second), odd):
            grid[place[0]][place[1]] = name
            remaining[name] -= 1

    # Spread the pairs so that each capacitor keeps its share from the centre out
    wanted = {name: remaining[name] // 2 for name, _ in caps}
    left = dict(wanted)
    for pair in pairs:
        choices = [name for name, _ in caps if left[name]]
        if not choices:
            break
        name = max(choices, key=lambda name: (left[name] / wanted[name], wanted[name]))
        for row, column in pair:
            grid[row][column] = name
        left[name] -= 1

    # Wrap the grid in a ring of dummies
    width = columns + 2
    return [[DUMMY] * width] + [[DUMMY, *line, DUMMY] for line in grid] + [[DUMMY] * width]


def via_cut(kit, first, second, x, y, shapes, pads=True):
    """A cut between two metals centred at (x, y), with square pads on both."""
    stack = kit.metal_stack
    lower, upper = sorted((first, second), key=stack.index)
    cut, size, _, below, above = kit.cut_rules(lower, upper)
    half = size // 2
    shapes.append(rect(cut, x - half, y - half, x + half, y + half))
    if pads:
        for layer, enclosure in ((lower, below), (upper, above)):
            width, _, area = kit.metal_rules(layer)
            reach = max(half + enclosure, width // 2, snap_up(math.ceil(math.sqrt(area) / 2), kit.mfg_grid))
            shapes.append(rect(layer, x - reach, y - reach, x + reach, y + reach))


def generate(kit, caps, side, name="caparray"):
    check(kit, caps, side)
    rules = kit.mim_rules()
    layers = kit.mim_layers
    grid_step = 2 * kit.mfg_grid
    grid = placement(caps)
    nets = [cap for cap, _ in caps] + [DUMMY]

    # Dummy buses at both edges of every channel shield the capacitor buses from the plates
    slots = [DUMMY, *nets[:-1], DUMMY]
    first = {net: slots.index(net) for net in nets}
    design = Design(name=name)
    shapes = []

    # Unit geometry, from the plate's lower left corner
    enclosure = rules["plate_enclosure"]
    plate = side + 2 * enclosure
    cut, cut_space = rules["cut"], rules["cut_space"]
    count = max(1, (side - 2 * rules["cut_enclosure"] + cut_space) // (cut + cut_space))
    span = count * (cut + cut_space) - cut_space
    start = enclosure + (side - span) // 2
    start -= start % kit.mfg_grid
    cuts = [start + index * (cut + cut_space) for index in range(count)]
    pad = (cuts[0] - rules["top_enclosure"], cuts[-1] + cut + rules["top_enclosure"])

    # Stub widths and offsets from the column centre
    top_width, top_space, _ = kit.metal_rules(layers["top"])
    top_cut = kit.cut_rules(*sorted((layers["top_bus"], layers["top"]), key=kit.metal_stack.index))
    top_stub = snap_up(max(top_width, top_cut[1] + 2 * top_cut[4]), grid_step)
    top_offset = snap_up((top_stub + top_space) // 2 + 1, kit.mfg_grid)
    plate_width = kit.metal_rules(layers["plate"])[0]
    plate_cut = kit.cut_rules(*sorted((layers["plate"], layers["bottom_bus"]), key=kit.metal_stack.index))
    plate_stub = snap_up(max(plate_width, plate_cut[1] + 2 * max(plate_cut[3], plate_cut[4])), grid_step)
    plate_offset = snap_up((plate_stub + rules["plate_space"]) // 2 + 1, kit.mfg_grid)
    if plate // 2 < max(top_offset + top_stub // 2, plate_offset + plate_stub // 2):
        raise DesignError(f"unit side {side} nm leaves no room for both plate stubs of a unit")

    # Buses of the channels, one per net
    def bus(layer, other):
        width, space, _ = kit.metal_rules(layer)
        cut_info = kit.cut_rules(*sorted((layer, other), key=kit.metal_stack.index))
        enclosure = cut_info[3] if kit.metal_stack.index(layer) < kit.metal_stack.index(other) else cut_info[4]
        width = snap_up(max(width, cut_info[1] + 2 * enclosure), grid_step)
        return width, width + space

    top_bus, top_pitch = bus(layers["top_bus"], layers["top"])
    bottom_bus, bottom_pitch = bus(layers["bottom_bus"], layers["plate"])
    top_margin = snap_up(max(rules["bus_to_plate"], top_space, rules["top_to_mim"]), grid_step)
    bottom_margin = snap_up(max(rules["plate_space"], kit.metal_rules(layers["bottom_bus"])[1]), grid_step)
    top_channel = 2 * top_margin + len(slots) * top_pitch
    bottom_channel = 2 * bottom_margin + len(slots) * bottom_pitch
    column_pitch = plate + snap_up(max(rules["plate_space"], top_space - 2 * pad[0]), grid_step)

    # Rows in mirrored pairs: the top channel inside a pair, the bottom channels between pairs
    rows = len(grid)
    bottoms = []
    y = bottom_channel
    for index in range(rows):
        bottoms.append(y)
        y += plate + (top_channel if index % 2 == 0 else bottom_channel)
    columns = len(grid[0])
    right = (columns - 1) * column_pitch + plate

    # Units with their stubs and cuts
    top_over = top_cut[1] // 2 + top_cut[4]
    plate_over = plate_cut[1] // 2 + max(plate_cut[3], plate_cut[4])
    top_rows, bottom_rows = {}, {}
    for row in range(rows):
        upper = row % 2 == 1
        y0 = bottoms[row]
        # Bus tracks of the channels beside this row, each stub carried past its farthest cut
        if not upper:
            top_y = [y0 + plate + top_margin + (index + 0.5) * top_pitch for index in range(len(slots))]
            bottom_y = [y0 - bottom_channel + bottom_margin + (index + 0.5) * bottom_pitch for index in range(len(slots))]
            top_reach = (y0 + pad[0], max(y0 + plate + top_channel - top_margin, int(top_y[-1]) + top_over))
            bottom_reach = (min(y0 - bottom_channel + bottom_margin, int(bottom_y[0]) - plate_over), y0)
        else:
            top_y = [y0 - top_channel + top_margin + (index + 0.5) * top_pitch for index in range(len(slots))]
            bottom_y = [y0 + plate + bottom_margin + (index + 0.5) * bottom_pitch for index in range(len(slots))]
            top_reach = (min(y0 - top_channel + top_margin, int(top_y[0]) - top_over), y0 + pad[1])
            bottom_reach = (y0 + plate, max(y0 + plate + bottom_channel - bottom_margin, int(bottom_y[-1]) + plate_over))
        top_rows[row] = top_y
        bottom_rows[row] = bottom_y
        sign = 1 if not upper else -1
        for column in range(columns):
            net = grid[row][column]
            x0 = column * column_pitch
            middle = x0 + plate // 2
            shapes.append(rect(layers["plate"], x0, y0, x0 + plate, y0 + plate))
            shapes.append(rect(layers["mim"], x0 + enclosure, y0 + enclosure, x0 + enclosure + side,
                               y0 + enclosure + side))
            for a in cuts:
                for b in cuts:
                    shapes.append(rect(layers["plate_cut"], x0 + a, y0 + b, x0 + a + cut, y0 + b + cut))
            shapes.append(rect(layers["top"], x0 + pad[0], y0 + pad[0], x0 + pad[1], y0 + pad[1]))

            # Top stub into the top channel, plate stub into the bottom channel
            tx = middle - sign * top_offset
            shapes.append(rect(layers["top"], tx - top_stub // 2, top_reach[0], tx + top_stub // 2, top_reach[1]))
            via_cut(kit, layers["top"], layers["top_bus"], tx, int(top_y[first[net]]), shapes, pads=False)
            bx = middle + sign * plate_offset
            shapes.append(rect(layers["plate"], bx - plate_stub // 2, bottom_reach[0], bx + plate_stub // 2,
                               bottom_reach[1]))
            via_cut(kit, layers["plate"], layers["bottom_bus"], bx, int(bottom_y[first[net]]), shapes, pads=False)

    # Joins: top buses to the left, bottom buses to the right
    join_margin = snap_up(max(rules["plate_space"], top_space, rules["bus_to_plate"], rules["top_to_mim"]), grid_step)
    top_join_width, top_join_space, _ = kit.metal_rules(layers["top_join"])
    top_join_width = snap_up(max(top_join_width, top_cut[1] + 2 * top_cut[4]), grid_step)
    bottom_join_width, bottom_join_space, _ = kit.metal_rules(layers["bottom_join"])
    join_cut = kit.cut_rules(*sorted((layers["bottom_join"], layers["bottom_bus"]), key=kit.metal_stack.index))
    bottom_join_width = snap_up(max(bottom_join_width, join_cut[1] + 2 * join_cut[3]), grid_step)
    lines = {}
    for index, net in enumerate(nets):
        lx = -join_margin - index * (top_join_width + top_join_space) - top_join_width // 2
        rx = right + join_margin + index * (bottom_join_width + bottom_join_space) + bottom_join_width // 2
        lines[net] = (lx, rx)

    low_top = min(min(ys) for ys in top_rows.values())
    low_bottom = min(min(ys) for ys in bottom_rows.values())
    foot = min(low_top, low_bottom) - 2 * bottom_pitch
    top_line_over = max(top_bus // 2, top_over)
    bottom_line_over = max(bottom_bus // 2, join_cut[1] // 2 + join_cut[3])
    for net in nets:
        lx, rx = lines[net]
        top_ys = sorted({int(ys[index]) for ys in top_rows.values() for index, slot in enumerate(slots) if slot == net})
        bottom_ys = sorted({int(ys[index]) for ys in bottom_rows.values()
                            for index, slot in enumerate(slots) if slot == net})
        for y in top_ys:
            shapes.append(rect(layers["top_bus"], lx - top_join_width // 2, y - top_bus // 2, right,
                               y + top_bus // 2))
            via_cut(kit, layers["top_bus"], layers["top_join"], lx, y, shapes, pads=False)
        for y in bottom_ys:
            shapes.append(rect(layers["bottom_bus"], 0, y - bottom_bus // 2, rx + bottom_join_width // 2,
                               y + bottom_bus // 2))
            via_cut(kit, layers["bottom_bus"], layers["bottom_join"], rx, y, shapes, pads=False)
        # The dummy lines run on down to the foot, where they are tied to the body metal
        top_low = foot if net == DUMMY else top_ys[0] - top_line_over
        bottom_low = foot if net == DUMMY else bottom_ys[0] - bottom_line_over
        top_line = rect(layers["top_join"], lx - top_join_width // 2, top_low,
                        lx + top_join_width // 2, top_ys[-1] + top_line_over)
        bottom_line = rect(layers["bottom_join"], rx - bottom_join_width // 2, bottom_low,
                           rx + bottom_join_width // 2, bottom_ys[-1] + bottom_line_over)
        shapes += [top_line, bottom_line]
        if net != DUMMY:
            for prefix, line, layer in (("TOP", top_line, layers["top_join"]), ("BOT", bottom_line, layers["bottom_join"])):
                design.append(Pin(xy=line.xy.copy(), layer=[layer, "pin"], netname=f"{prefix}_{net}",
                                  name=f"{prefix}_{net}"))

    # Tie the dummies down to the body metal at the foot of both dummy lines
    lx, rx = lines[DUMMY]
    body = kit.body_layer
    for x, layer in ((lx, layers["top_join"]), (rx, layers["bottom_join"])):
        stack = kit.metal_stack
        for lower, upper in zip(stack[stack.index(body):stack.index(layer)], stack[stack.index(body) + 1:]):
            via_cut(kit, lower, upper, x, foot, shapes)
    strap_low = foot - 1000
    shapes.append(rect(body, lx - 500, strap_low, lx + 500, foot + 500))
    shapes.append(rect(body, rx - 500, strap_low, rx + 500, foot + 500))
    tie = rect(body, lx - 500, strap_low, rx + 500, strap_low + 1000)
    shapes.append(tie)
    design.append(Pin(xy=tie.xy.copy(), layer=[body, "pin"], netname="B", name="B"))

    for shape in shapes:
        design.append(shape)
    return design


def schematic(kit, caps, side):
    check(kit, caps, side)
    grid = placement(caps)
    devices = []
    counter = {}
    for line in grid:
        for net in line:
            counter[net] = counter.get(net, 0) + 1
            if net == DUMMY:
                devices.append((f"XCD_{counter[net]}", "B", "B"))
            else:
                devices.append((f"XC{net}_{counter[net]}", f"TOP_{net}", f"BOT_{net}"))
    return {"ports": ports([name for name, _ in caps]), "model": kit.mim_model, "w": side, "l": side,
            "devices": devices}
