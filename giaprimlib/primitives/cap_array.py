# Unit-capacitor array

import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import rect, snap_up
from giaprimlib.layout.vias import stack_reach, via_cut, via_stack
from giaprimlib.primitives import guardring

DUMMY = "DUM"
COMMON = "TOP"


def ports(names, common=False):
    if common:
        return (COMMON, *(f"BOT_{name}" for name in names), "B")
    return (*(f"TOP_{name}" for name in names), *(f"BOT_{name}" for name in names), "B")


def check(kit, caps, side, common=False):
    if not caps or any(not isinstance(units, (int, np.integer)) or isinstance(units, bool) or units < 1
                       for _, units in caps):
        raise DesignError(f"every capacitor needs a positive whole number of units, got {caps!r}")
    kit.check_length("unit side", side, kit.mim_rules()["side"], what="MIM size ")
    odd = [name for name, units in caps if units % 2]
    if len(odd) > 2:
        raise DesignError(f"{', '.join(odd)} all have odd unit counts, and at most two odd capacitors can share "
                          "the centre, so the array cannot be common-centroid")
    if not common and odd:
        raise DesignError(f"{', '.join(odd)} has an odd unit count, and a capacitor with both plates of its own "
                          "takes whole rows in mirrored pairs")


def spacing(kit):
    """Least distances (nm) between MIM edges: within one plate, between plates, between rows.

    The plate reaches further under each unit than its enclosure where the kit keeps the plate's cut
    to the landing metal clear of the MIM, and a row gap starts from that reach.
    """
    rules = kit.mim_rules()
    layers = kit.mim_layers
    enclosure = rules["plate_enclosure"]
    _, size, _, _, above = kit.cut_rules(layers["landing"], layers["plate"])
    clear = max(rules["plate_via_clear"], enclosure - size - above)
    reach = max(enclosure, clear + size + above)
    return {"same": rules["mim_space"], "group": 2 * enclosure + rules["plate_space"],
            "row": reach + rules["plate_space"] + enclosure, "reach": reach, "clear": clear}


def shape(caps, common):
    """Rows and columns of the unit grid."""
    total = sum(units for _, units in caps)
    odd = sum(units % 2 for _, units in caps)
    if not common:
        # Whole rows per capacitor, so each row carries one top plate
        halves = math.gcd(*[units // 2 for _, units in caps])
        columns = max(divisor for divisor in range(1, halves + 1)
                      if halves % divisor == 0 and divisor <= math.ceil(math.sqrt(total)))
        return total // columns, columns
    best = None
    for rows in range(1, total + 1):
        # A lone odd capacitor takes the centre place, which needs odd rows and columns
        if (odd == 1) != (rows % 2 == 1):
            continue
        columns = math.ceil(total / rows)
        if odd == 1 and columns % 2 == 0:
            columns += 1
        if not 1 <= columns / rows <= 2.5:
            continue
        key = (rows * columns - total, columns - rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def placement(caps, common=False):
    """Unit grid, bottom row first, of capacitor names, fillers as dummies at row ends.

    Each unit is mirrored through the array's centre. The lower half is filled along a snake from
    the centre row outward, smallest capacitor first, so that each capacitor runs in few pieces and
    shares its plate along each.
    """
    rows, columns = shape(caps, common)
    grid = [[None] * columns for _ in range(rows)]

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    # Lower half in snake order from the centre row out
    order = []
    middle = rows // 2
    if rows % 2:
        order += [(middle, column) for column in range(columns // 2 - 1, -1, -1)]
    forward = True
    for row in range(middle - 1, -1, -1):
        line = [(row, column) for column in range(columns)]
        order += line if forward else line[::-1]
        forward = not forward

    # Odd units take the centre place or share the innermost pair
    remaining = dict(caps)
    odd = [name for name, units in caps if units % 2]
    if rows % 2 and columns % 2:
        grid[middle][columns // 2] = odd[0]
        remaining[odd[0]] -= 1
    elif odd:
        inner = (middle - 1, (columns - 1) // 2)
        order.remove(inner)
        grid[inner[0]][inner[1]] = odd[0]
        other = mirror(*inner)
        grid[other[0]][other[1]] = odd[1] if len(odd) > 1 else DUMMY
        for name in odd:
            remaining[name] -= 1

    # Fill pairs, smallest capacitor nearest the centre, fillers at the outer end
    names = [name for name, _ in caps]
    if common:
        names.sort(key=lambda name: remaining[name])
    places = iter(order)
    for name in names:
        for _ in range(remaining[name] // 2):
            row, column = next(places)
            grid[row][column] = name
            other = mirror(row, column)
            grid[other[0]][other[1]] = name
    for row, column in places:
        grid[row][column] = DUMMY
        other = mirror(row, column)
        grid[other[0]][other[1]] = DUMMY
    for line in grid:
        active = [index for index, name in enumerate(line) if name != DUMMY]
        if any(line[index] == DUMMY for index in range(active[0], active[-1] + 1)):
            raise DesignError("a filler unit fell inside a row, where its plates cannot reach the dummy edge")
    return grid


def cut_row(kit, length, size, space, margin):
    """Starts of a centred row of cuts along a length, at least margin from both ends."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    span = count * (size + space) - space
    start = (length - span) // 2
    start -= start % kit.mfg_grid
    return [start + index * (size + space) for index in range(count)]


class Array:
    """Drawing of one unit-capacitor array; every length in nm."""

    def __init__(self, kit, caps, side, common, pitch):
        check(kit, caps, side, common)
        self.kit, self.caps, self.side, self.common = kit, caps, side, common
        self.rules = rules = kit.mim_rules()
        self.layers = kit.mim_layers
        self.step = 2 * kit.mfg_grid
        self.gaps = spacing(kit)
        least = side + self.gaps["same"]
        if pitch is not None and pitch < least:
            raise DesignError(f"unit pitch {pitch} nm is under the {kit.name} least of {least} nm "
                              f"(MIM side {side} nm and MIM spacing {self.gaps['same']} nm)")
        self.same = self.gaps["same"] if pitch is None else pitch - side
        self.grid = placement(caps, common)
        self.nets = [name for name, _ in caps]
        self.enclosure = rules["plate_enclosure"]
        self.width = snap_up(rules["dummy_width"], self.step)
        self.shapes = []
        self.pins = []

        # Cuts on a unit and the top-metal pad over them
        self.cut = rules["cut"]
        self.unit_cuts = self.cuts(side)
        self.pad = (self.unit_cuts[0] - rules["top_enclosure"], self.unit_cuts[-1] + self.cut + rules["top_enclosure"])

        # Ties of the side pieces sit one cut row under the top, clear of the strip above
        self.tie_y = self.unit_cuts[-2 if len(self.unit_cuts) > 2 else -1] + self.cut // 2
        top_width, self.top_space, _ = kit.metal_rules(self.layers["top"])
        self.top_width = snap_up(top_width, self.step)
        self.top_via = kit.cut_rules(self.layers["top_join"], self.layers["top"])
        self.tie_pad = snap_up(max(self.top_width, self.top_via[1] + 2 * self.top_via[4]), self.step)

    def cuts(self, length):
        return cut_row(self.kit, length, self.cut, self.rules["cut_space"], self.rules["cut_enclosure"])

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append(rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def gap(self, left, right):
        return self.same if left == right else self.gaps["group"]

    # Units, plates and the top plates

    def place(self):
        side = self.side
        lines = []
        for line in self.grid:
            offsets = [0]
            for left, right in zip(line, line[1:]):
                offsets.append(offsets[-1] + side + self.gap(left, right))
            lines.append(offsets)
        span = max(offsets[-1] + side for offsets in lines)
        self.row_pitch = side + self.gaps["row"]
        self.units = []
        for row, line in enumerate(self.grid):
            shift = (span - lines[row][-1] - side) // 2
            shift -= shift % self.kit.mfg_grid
            self.units.append([(net, shift + lines[row][column], row * self.row_pitch)
                               for column, net in enumerate(line)])

        # Side pieces of the dummy edge at each row end, strips above and below
        self.pieces = []
        for line in self.units:
            y0 = line[0][2]
            left = line[0][1] - self.gap(line[0][0], DUMMY) - self.width
            right = line[-1][1] + side + self.gap(line[-1][0], DUMMY)
            self.pieces.append(((left, y0), (right, y0)))
        self.low_x = min(left[0] for left, _ in self.pieces)
        self.high_x = max(right[0] for _, right in self.pieces) + self.width
        self.top_y = (len(self.units) - 1) * self.row_pitch + side + self.gaps["group"]
        self.bottom_y = -self.gaps["row"] - self.width

    def draw_units(self):
        layers, side, enclosure, reach = self.layers, self.side, self.enclosure, self.gaps["reach"]
        for row, line in enumerate(self.units):
            # One plate per run of one net; fillers share the side piece's plate
            start = 0
            for index in range(1, len(line) + 1):
                if index < len(line) and line[index][0] == line[start][0]:
                    continue
                x0, x1 = line[start][1] - enclosure, line[index - 1][1] + side + enclosure
                if line[start][0] == DUMMY and start == 0:
                    x0 = self.pieces[row][0][0] - enclosure
                if line[start][0] == DUMMY and index == len(line):
                    x1 = self.pieces[row][1][0] + self.width + enclosure
                y0 = line[0][2]
                self.add(layers["plate"], x0, y0 - reach, x1, y0 + side + enclosure)
                start = index

            # MIM, cuts and pad
            for net, x0, y0 in line:
                self.add(layers["mim"], x0, y0, x0 + side, y0 + side)
                for a in self.unit_cuts:
                    for b in self.unit_cuts:
                        self.add(layers["plate_cut"], x0 + a, y0 + b, x0 + a + self.cut, y0 + b + self.cut)
                self.add(layers["top"], x0 + self.pad[0], y0 + self.pad[0], x0 + self.pad[1], y0 + self.pad[1])

            # Join the pads of one net along the row
            for (left, x_left, y0), (right, x_right, _) in zip(line, line[1:]):
                if left == right or (self.common and DUMMY not in (left, right)):
                    self.join(x_left + self.pad[1], x_right + self.pad[0], y0)

    def join(self, x_left, x_right, y0):
        """Top metal between two pads: whole where the gap is under the metal's spacing, or too short for a bar
        whose middle keeps the wide-metal space from the parts of it that count to each pad, else a bar along
        the top."""
        pad, width = self.pad, self.top_width
        if x_right - x_left < max(self.top_space, 3 * self.rules["wide_space"]):
            self.add(self.layers["top"], x_left, y0 + pad[0], x_right, y0 + pad[1])
        else:
            self.add(self.layers["top"], x_left, y0 + pad[1] - width, x_right, y0 + pad[1])

    def mesh(self):
        """Links of the common top plate between rows, where a unit overlaps one below it."""
        margin = max(self.top_space, self.rules["top_to_mim"])
        width, pad, side = self.top_width, self.pad, self.side
        for lower, upper in zip(self.units, self.units[1:]):
            for net, x0, y0 in upper:
                if net == DUMMY:
                    continue
                best = None
                for other, x1, y1 in lower:
                    a, b = max(x0, x1) + margin, min(x0, x1) + side - margin
                    if other != DUMMY and b - a >= width and (best is None or b - a > best[1] - best[0]):
                        best = (a, b, y1)
                if best:
                    middle = (best[0] + best[1]) // 2
                    middle -= middle % self.kit.mfg_grid
                    self.add(self.layers["top"], middle - width // 2, best[2] + pad[1] - width, middle + width // 2,
                             y0 + pad[0] + width)

    # Bottom plates down to their tracks

    def buses(self):
        kit, layers, side = self.kit, self.layers, self.side
        plate_cut = kit.cut_rules(layers["landing"], layers["plate"])
        size, space = plate_cut[1], plate_cut[2]
        short = kit.cut_short(layers["landing"], layers["plate"])[0]
        vias = cut_row(kit, side, size, space, 0)
        track_cut = kit.cut_rules(layers["track"], layers["landing"])
        track_short = kit.cut_short(layers["track"], layers["landing"])
        track_width, track_space, _ = kit.metal_rules(layers["track"])
        # A track holds its cuts with the longer enclosure on both sides, because some kits ask for it on two adjacent edges
        self.track_width = snap_up(max(track_width, track_cut[1] + 2 * track_cut[3]), self.step)
        self.track_pitch = snap_up(self.track_width + track_space, self.step)
        landing_width = kit.metal_rules(layers["landing"])[0]
        stub = snap_up(max(landing_width, track_cut[1] + 2 * track_short[1]), self.step)

        # Tracks sit low in the row, clear of the ties in its top band
        first = self.track_pitch
        self.slots = {net: first + index * self.track_pitch for index, net in enumerate(self.nets)}
        band = self.tie_y - max(stack_reach(kit, layers["plate"], kit.body_layer), self.tie_pad // 2) - track_space
        if first + len(self.nets) * self.track_pitch > band:
            raise DesignError(f"{len(self.nets)} tracks do not fit under the tie band of a {side} nm unit")
        self.tracks = {}
        for line in self.units:
            for net, x0, y0 in line:
                if net == DUMMY:
                    continue
                band = y0 - self.gaps["clear"] - size
                for a in vias:
                    self.add(plate_cut[0], x0 + a, band, x0 + a + size, band + size)
                self.add(layers["landing"], x0 + vias[0] - plate_cut[3], band - short,
                         x0 + vias[-1] + size + plate_cut[3], band + size + short)
                middle = x0 + side // 2
                middle -= middle % self.kit.mfg_grid
                slot = y0 + self.slots[net]
                self.add(layers["landing"], middle - stub // 2, band - short, middle + stub // 2,
                         slot + track_cut[1] // 2 + track_cut[4])
                via_cut(kit, layers["track"], layers["landing"], middle, slot, self.shapes, pads=False)
                self.tracks.setdefault((net, slot), []).append(middle)

    # Dummy edge with its ties

    def tie_side(self, x, y0, outward):
        """A side piece, its cuts in the row's top band, and a stack out to the body metal."""
        kit, layers, rules = self.kit, self.layers, self.rules
        side, width, enclosure, cut = self.side, self.width, self.enclosure, self.cut
        self.add(layers["mim"], x, y0, x + width, y0 + side)
        self.add(layers["plate"], x - enclosure, y0 - self.gaps["reach"], x + width + enclosure, y0 + side + enclosure)
        across = self.cuts(width)
        cy = y0 + self.tie_y
        for a in across:
            self.add(layers["plate_cut"], x + a, cy - cut // 2, x + a + cut, cy + cut // 2)

        # Top plate over to a cut onto the plate, then the plate down to the body metal
        edge = x if outward < 0 else x + width
        top_via = self.top_via
        vx = edge + outward * (rules["top_via_clear"] + top_via[1] // 2)
        reach = stack_reach(kit, layers["plate"], kit.body_layer)
        px = vx + outward * (top_via[1] // 2 + top_via[3] + reach + self.kit.mfg_grid * 2)
        inner = x + across[-1] + cut + rules["top_enclosure"] if outward < 0 else x + across[0] - rules["top_enclosure"]
        self.add(layers["top"], inner, cy - self.tie_pad // 2, vx + outward * (self.tie_pad // 2), cy + self.tie_pad // 2)
        via_cut(kit, layers["top_join"], layers["top"], vx, cy, self.shapes, pads=False)
        via_stack(kit, layers["plate"], kit.body_layer, px, cy, self.shapes)
        half = max(self.tie_pad // 2, reach) + top_via[3]
        self.add(layers["plate"], edge, cy - half, px + outward * reach, cy + half)
        outer = max(px + outward * reach, vx + outward * (self.tie_pad // 2), key=lambda value: outward * value)
        return px, cy, outer

    def tie_strip(self, y, outward):
        """A strip above or below the rows, its cuts along its length, and stacks out to the body metal."""
        kit, layers, rules = self.kit, self.layers, self.rules
        width, enclosure, cut = self.width, self.enclosure, self.cut
        x0, x1 = self.low_x, self.high_x
        self.add(layers["mim"], x0, y, x1, y + width)
        along, across = self.cuts(x1 - x0), self.cuts(width)
        for a in along:
            for b in across:
                self.add(layers["plate_cut"], x0 + a, y + b, x0 + a + cut, y + b + cut)
        # The pad grows outward to the top metal's width, keeping its inner edge where the cuts put it
        inner = y + across[-1] + cut + rules["top_enclosure"] if outward < 0 else y + across[0] - rules["top_enclosure"]
        outer = y + across[0] - rules["top_enclosure"] if outward < 0 else y + across[-1] + cut + rules["top_enclosure"]
        outer = inner + outward * max(abs(outer - inner), self.top_width)
        self.add(layers["top"], x0 + along[0] - rules["top_enclosure"], inner, x0 + along[-1] + cut + rules["top_enclosure"],
                 outer)

        # Three ties along the strip
        edge = y if outward < 0 else y + width
        top_via = self.top_via
        vy = edge + outward * (rules["top_via_clear"] + top_via[1] // 2)
        reach = stack_reach(kit, layers["plate"], kit.body_layer)
        py = vy + outward * (top_via[1] // 2 + top_via[3] + reach + kit.mfg_grid * 2)
        points = []
        for x in (x0 + self.tie_pad, (x0 + x1) // 2 // kit.mfg_grid * kit.mfg_grid, x1 - self.tie_pad):
            self.add(layers["top"], x - self.tie_pad // 2, inner, x + self.tie_pad // 2, vy + outward * (self.tie_pad // 2))
            via_cut(kit, layers["top_join"], layers["top"], x, vy, self.shapes, pads=False)
            via_stack(kit, layers["plate"], kit.body_layer, x, py, self.shapes)
            points.append((x, py))
        far = py + outward * (reach + top_via[3])
        self.add(layers["plate"], x0 - enclosure, y - enclosure if outward > 0 else far,
                 x1 + enclosure, far if outward > 0 else y + width + enclosure)
        return points

    def edge(self):
        """The dummy edge, and fillers joined to their side piece."""
        self.ties = {"left": [], "right": [], "top": [], "bottom": []}
        self.outer = {"left": [], "right": []}
        for row, ((left, y0), (right, _)) in enumerate(self.pieces):
            for name, x, outward in (("left", left, -1), ("right", right, 1)):
                px, cy, outer = self.tie_side(x, y0, outward)
                self.ties[name].append((px, cy))
                self.outer[name].append(outer)
            line = self.units[row]
            cy = y0 + self.tie_y
            for end, piece in ((line[0], left), (line[-1], right)):
                if end[0] == DUMMY:
                    self.add(self.layers["top"], end[1] + self.side // 2, cy - self.tie_pad // 2,
                             piece + self.width // 2, cy + self.tie_pad // 2)
        self.ties["top"] = self.tie_strip(self.top_y, 1)
        self.ties["bottom"] = self.tie_strip(self.bottom_y, -1)

    # Joins and pins

    def joins(self):
        kit, layers, side = self.kit, self.layers, self.side
        top_layer = layers["top"] if self.common else layers["top_join"]
        space = max(kit.metal_rules(layers["top"])[1], kit.metal_rules(top_layer)[1])
        inside = min(self.outer["left"])
        outside = max(self.outer["right"])

        # Top plates leave each row at its left end over the side piece's free lower part
        if self.common:
            names = [COMMON]
            width = self.top_width
        else:
            names = self.nets
            width = snap_up(max(kit.metal_rules(layers["top_join"])[0], self.top_via[1] + 2 * self.top_via[3]),
                            self.step)
        # A join in the plate metal keeps the plate spacing from every MIM
        limit = min(x for (x, _), _ in self.pieces) - self.rules["plate_enclosure"] - self.rules["plate_space"]
        start = min(inside - space, limit if not self.common else inside - space)
        pitch = max(width, self.tie_pad) + space
        lines = {name: start - index * pitch - max(width, self.tie_pad) // 2 for index, name in enumerate(names)}
        exits = {name: [] for name in names}
        for line in self.units:
            net, x0, y0 = line[0]
            if net == DUMMY:
                continue
            name = COMMON if self.common else net
            x_line = lines[name]
            bottom = y0 + self.pad[0]
            self.add(layers["top"], x_line - self.tie_pad // 2, bottom, x0 + self.pad[0] + self.top_width,
                     bottom + self.tie_pad)
            exits[name].append(bottom + self.tie_pad // 2)
            if not self.common:
                via_cut(kit, layers["top_join"], layers["top"], x_line, bottom + self.tie_pad // 2, self.shapes,
                        pads=False)
        for name, ys in exits.items():
            layer = layers["top"] if self.common else layers["top_join"]
            x = lines[name]
            half = max(width, self.tie_pad) // 2
            self.add(layer, x - half, min(ys) - self.tie_pad // 2, x + half, max(ys) + self.tie_pad // 2)
            self.pins.append((name if self.common else f"TOP_{name}", layer, x - half, min(ys) - self.tie_pad // 2,
                              x + half, max(ys) + self.tie_pad // 2))

        # Tracks run right to one join of each bottom plate
        track_cut = kit.cut_rules(layers["track"], layers["landing"])
        join_width = snap_up(max(kit.metal_rules(layers["landing"])[0], track_cut[1] + 2 * track_cut[3]), self.step)
        space = kit.metal_rules(layers["landing"])[1]
        join_pitch = join_width + space
        least = snap_up(math.ceil(kit.metal_rules(layers["landing"])[2] / join_width), self.step)
        right_lines = {net: outside + space + index * join_pitch + join_width // 2 for index, net in enumerate(self.nets)}
        slots = {}
        for (net, slot), places in self.tracks.items():
            x = right_lines[net]
            half = self.track_width // 2
            self.add(layers["track"], min(places) - track_cut[1] // 2 - track_cut[3], slot - half,
                     x + track_cut[1] // 2 + track_cut[3], slot + half)
            via_cut(kit, layers["track"], layers["landing"], x, slot, self.shapes, pads=False)
            slots.setdefault(net, []).append(slot)
        for net, ys in slots.items():
            x = right_lines[net]
            top = max(track_cut[1] // 2 + track_cut[4], (least - (max(ys) - min(ys))) // 2)
            self.add(layers["landing"], x - join_width // 2, min(ys) - top, x + join_width // 2, max(ys) + top)
            self.pins.append((f"BOT_{net}", layers["landing"], x - join_width // 2, min(ys) - top, x + join_width // 2,
                              max(ys) + top))

    def ring(self, design):
        """A substrate guard ring at the body metal's spacing around everything, strapped to every tie."""
        kit = self.kit
        body = kit.body_layer
        reach = stack_reach(kit, self.layers["plate"], body)
        boxes = np.array([shape.xy for shape in self.shapes])
        low, high = boxes[:, 0, :].min(axis=0), boxes[:, 1, :].max(axis=0)
        clearance = snap_up(kit.metal_rules(body)[1], self.step)
        offset = clearance - low
        offset -= offset % kit.mfg_grid
        for shape in self.shapes:
            shape.xy = shape.xy + offset
        self.pins = [(net, layer, x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1])
                     for net, layer, x0, y0, x1, y1 in self.pins]
        width = snap_up(int(high[0] - low[0]) + 2 * clearance, self.step)
        height = snap_up(int(high[1] - low[1]) + 2 * clearance, self.step)
        guardring.generate(kit, "p", width, height, design=design)

        # Straps from each tie into the middle of the ring's metal
        middle = kit.tap_height("p") // 2
        for x, y in self.ties["left"]:
            self.add(body, -middle, y + offset[1] - reach, x + offset[0], y + offset[1] + reach)
        for x, y in self.ties["right"]:
            self.add(body, x + offset[0], y + offset[1] - reach, width + middle, y + offset[1] + reach)
        for x, y in self.ties["top"]:
            self.add(body, x + offset[0] - reach, y + offset[1], x + offset[0] + reach, height + middle)
        for x, y in self.ties["bottom"]:
            self.add(body, x + offset[0] - reach, -middle, x + offset[0] + reach, y + offset[1])

    def design(self, name):
        self.place()
        self.draw_units()
        if self.common:
            self.mesh()
        self.buses()
        self.edge()
        self.joins()
        design = Design(name=name)
        self.ring(design)
        for shape in self.shapes:
            design.append(shape)
        for net, layer, x0, y0, x1, y1 in self.pins:
            design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net, name=net))
        return design


def generate(kit, caps, side, name="caparray", common=False, pitch=None):
    """Units at the MIM spacing within one plate and at the plate spacing between plates, with the
    bottom plates' buses under the units.

    With common, every top plate is one net (TOP) meshed in the top metal, and each capacitor's
    bottom plate is its own net. Otherwise each capacitor has both plates of its own.
    """
    return Array(kit, caps, side, common, pitch).design(name)


def schematic(kit, caps, side, common=False):
    array = Array(kit, caps, side, common, None)
    array.place()
    devices, sizes, counter = [], {}, {}
    unit = kit.size_unit

    def dummy(w, l):
        counter[DUMMY] = counter.get(DUMMY, 0) + 1
        name = f"XCD_{counter[DUMMY]}"
        devices.append((name, "B", "B"))
        sizes[name] = f"W={w / 1000:g}{unit} L={l / 1000:g}{unit}"

    for line in array.units:
        for net, _, _ in line:
            if net == DUMMY:
                dummy(side, side)
                continue
            counter[net] = counter.get(net, 0) + 1
            top = COMMON if common else f"TOP_{net}"
            devices.append((f"XC{net}_{counter[net]}", top, f"BOT_{net}"))
    for _ in array.pieces:
        dummy(array.width, side)
        dummy(array.width, side)
    for _ in range(2):
        dummy(array.high_x - array.low_x, array.width)
    return {"ports": ports(array.nets, common), "model": kit.mim_model, "w": side, "l": side, "devices": devices,
            "sizes": sizes}
