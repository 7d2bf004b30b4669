# Block floorplanner

import math
import random
from dataclasses import dataclass, field

from giaprimlib import DesignError

LEFT, RIGHT = 0, 1


@dataclass(frozen=True)
class Pin:
    """A pin of a shape: its net and its box (x0, y0, x1, y1) from the shape's lower-left corner.

    On an opaque part a pin leaves sideways when reach names the edge ("left" or "right") that it can run
    straight to, and otherwise through a slot above the part (up) or below it.
    """
    net: str
    box: tuple
    up: bool = False
    reach: str = None


@dataclass(frozen=True)
class Shape:
    """One way to draw a part: its size and its pins, with a label that the block gives it."""
    width: int
    height: int
    pins: tuple
    label: str = ""


@dataclass(frozen=True)
class Part:
    """A primitive instance. A row is a MOS row whose pins are horizontal rails; well names the net of the
    n-well at its edges; no branch may pass over an opaque part, nor another net's branch over a matched one."""
    name: str
    shapes: tuple
    row: bool = False
    well: str = None
    opaque: bool = False
    matched: bool = False


@dataclass(frozen=True)
class Rules:
    """Distances in nm, taken from the kit by the block."""
    grid: int
    gap: int
    well_gap: int
    well_split: int
    clearance: int
    slot_pitch: int
    slot_margin: int
    trunk_pitch: int
    trunk_least: int
    channel_margin: int
    span_margin: int
    escape_pitch: int
    escape_margin: int
    bar_clear: int
    bar_pad: int
    bar_space: int


@dataclass
class Placement:
    part: Part
    shape: int
    side: int
    x: int
    y: int
    direct: bool
    above: int = 0
    below: int = 0
    turns: list = None

    @property
    def drawn(self):
        return self.part.shapes[self.shape]

    @property
    def box(self):
        return (self.x, self.y, self.x + self.drawn.width, self.y + self.drawn.height)

    @property
    def reserved(self):
        """The box with the slot bands of an opaque part."""
        x0, y0, x1, y1 = self.box
        return (x0, y0 - self.below, x1, y1 + self.above)


@dataclass
class Link:
    """How one pin reaches its trunk. A direct link runs along the pin's own rail at y. Any other link turns
    at x onto a branch at y that runs to the trunk: a line drops a trunk-metal leg to it, a bar runs on along
    its own layer, or leaves sideways when it reaches the part's edge."""
    part: str
    pin: Pin
    direct: bool
    x: int
    y: int
    side: int = LEFT


@dataclass
class Floorplan:
    """Placements by part, links, trunks by net as (x, low, high), the channel's x span and the ring's inner
    box; a port's trunk runs to the ring's edge that edges names."""
    placements: dict
    links: list
    trunks: dict
    channel: tuple
    ring: tuple
    used: int
    edges: dict = field(default_factory=dict)
    arrangement: tuple = field(default=())

    @property
    def area(self):
        x0, y0, x1, y1 = self.ring
        return (x1 - x0) * (y1 - y0)

    @property
    def utilization(self):
        return self.used / self.area


def check(parts, nets):
    if not parts:
        raise DesignError("a floorplan needs at least one instance")
    if len(set(nets)) != len(nets):
        raise DesignError("the channel names a net twice")
    names = set()
    for index, part in enumerate(parts):
        if part is None or not getattr(part, "shapes", None):
            raise DesignError(f"instance {index} is missing or has no drawn shape")
        if part.name in names:
            raise DesignError(f"instance {part.name} is given twice")
        names.add(part.name)
        for shape in part.shapes:
            for label, value in (("width", shape.width), ("height", shape.height)):
                if isinstance(value, bool) or not isinstance(value, int):
                    raise DesignError(f"instance {part.name} has a {label} of {value!r}, not a whole number of nm")
                if value <= 0:
                    raise DesignError(f"instance {part.name} has a zero or negative {label} of {value} nm")
            for pin in shape.pins:
                if pin.net not in nets:
                    raise DesignError(f"instance {part.name} brings net {pin.net} to the channel, "
                                      "which does not hold it")
                x0, y0, x1, y1 = pin.box
                if x0 > x1 or y0 > y1 or x0 < 0 or y0 < 0 or x1 > shape.width or y1 > shape.height:
                    raise DesignError(f"a pin of net {pin.net} of instance {part.name} lies outside its shape")
                if pin.reach not in (None, "left", "right"):
                    raise DesignError(f"pin {pin.net} of instance {part.name} reaches {pin.reach!r}, "
                                      "not 'left' or 'right'")
                if pin.reach:
                    # No other pin may stand between a sideways pin and its edge
                    for other in shape.pins:
                        beside = other.box[2] <= x0 if pin.reach == "left" else other.box[0] >= x1
                        if other is not pin and beside and other.box[1] < y1 and y0 < other.box[3]:
                            raise DesignError(f"pin {pin.net} of instance {part.name} cannot reach its "
                                              f"{pin.reach} edge past pin {other.net}")


def snap(value, grid):
    return -(-value // grid) * grid


def spacing(rules, first, second):
    if first.well and second.well:
        return rules.well_gap if first.well == second.well else rules.well_split
    return rules.gap


def is_bar(pin):
    x0, y0, x1, y1 = pin.box
    return y1 - y0 > x1 - x0


def sideways(placement, pin):
    """Whether a pin of an opaque part leaves it by the edge that faces the channel."""
    return pin.reach == ("right" if placement.side == LEFT else "left")


def upper(drawn, pin):
    return pin.box[1] + pin.box[3] > drawn.height


def between(placement, other):
    """Whether another part lies between a part and the channel, which is at x = 0 before the right side moves."""
    if placement.side != other.side or other is placement:
        return False
    if placement.side == LEFT:
        return other.x >= placement.x + placement.drawn.width
    return other.x + other.drawn.width <= placement.x


class Planner:
    """Places the parts of one arrangement and plans its escapes, branches and trunks."""

    def __init__(self, parts, nets, rules, ring_net=None, ports=()):
        self.parts, self.nets, self.rules = parts, list(nets), rules
        self.ring_net, self.ports = ring_net, set(ports)

    def legs(self, placement):
        """Turning x of every pin that is not direct, as (pin, x), or None when they do not fit.

        A bar keeps its centre. A line takes the place nearest the channel that keeps clear of the bars and of
        the legs before it. Each half of the part keeps its branches to itself, so a leg in the other half is
        in the way only when the two pins stand close enough for their legs to meet.
        """
        rules = self.rules
        drawn = placement.drawn
        chosen = []
        bars = []
        for pin in drawn.pins:
            if is_bar(pin):
                x0, _, x1, _ = pin.box
                centre = (x0 + x1) // 2
                centre -= centre % rules.grid
                bars.append((x0, x1))
                chosen.append((pin, centre))
        legs = []
        window = rules.escape_pitch + rules.trunk_least
        lines = sorted((pin for pin in drawn.pins if not is_bar(pin)),
                       key=lambda pin: (pin.box[2] - pin.box[0], pin.box[1], pin.net))
        for pin in lines:
            low = snap(pin.box[0] + rules.escape_margin, rules.grid)
            high = (pin.box[2] - rules.escape_margin) // rules.grid * rules.grid
            half = upper(drawn, pin)
            level = (pin.box[1] + pin.box[3]) // 2
            blocked = [(x0 - rules.bar_clear, x1 + rules.bar_clear) for x0, x1 in bars]
            blocked += [(x - rules.escape_pitch, x + rules.escape_pitch) for x, other, side in legs
                        if side == half or abs(other - level) < window]
            candidates = {low, high}
            for a, b in blocked:
                candidates.add(a // rules.grid * rules.grid)
                candidates.add(snap(b, rules.grid))
            free = [x for x in candidates if low <= x <= high and all(x <= a or x >= b for a, b in blocked)]
            if not free:
                return None
            x = max(free) if placement.side == LEFT else min(free)
            legs.append((x, level, half))
            chosen.append((pin, x))
        return chosen

    def slots(self, placement, pins):
        """Slot count above and below an opaque part for the pins that cannot leave it sideways."""
        above = sum(1 for pin, _ in pins if pin.up and not sideways(placement, pin))
        below = sum(1 for pin, _ in pins if not pin.up and not sideways(placement, pin))
        return above, below

    def band(self, count):
        if not count:
            return 0
        return snap(2 * self.rules.slot_margin + (count - 1) * self.rules.slot_pitch, self.rules.grid)

    def side(self, shelves, side):
        """Place the shelves of one side; returns the placements by shelf and column, or None.

        Columns run outward from the channel's edge, and each column's stack rests on what is already placed
        near it, every part of the stack kept its own spacing from every part placed before, so a short part
        leaves room above it for the next shelf.
        """
        rules = self.rules
        found = []
        placed = []
        for shelf in shelves:
            columns = []
            for position, column in enumerate(shelf):
                stack = []
                for index, shape in column:
                    part = self.parts[index]
                    direct = side == LEFT and position == 0 and part.row
                    placement = Placement(part, shape, side, 0, 0, direct)
                    if not direct:
                        placement.turns = self.legs(placement)
                        if placement.turns is None:
                            return None
                        if part.opaque:
                            counts = self.slots(placement, placement.turns)
                            placement.above, placement.below = (self.band(count) for count in counts)
                    stack.append(placement)
                columns.append(stack)

            x = 0
            last = None
            for stack in columns:
                width = max(placement.drawn.width for placement in stack)
                if last is not None:
                    x += max(spacing(rules, a.part, b.part) for a in last for b in stack)

                # Offsets of the stack's parts over its floor
                offsets = []
                top = 0
                below = None
                for placement in stack:
                    if below is not None:
                        top += spacing(rules, below, placement.part)
                    offsets.append(top + placement.below)
                    top += placement.below + placement.drawn.height + placement.above
                    below = placement.part

                # The floor clears every part placed near any part of the stack
                floor = 0
                for placement, offset in zip(stack, offsets):
                    x0, x1 = x, x + placement.drawn.width
                    for other in placed:
                        ox0 = -other.x - other.drawn.width if side == LEFT else other.x
                        need = spacing(rules, other.part, placement.part)
                        if ox0 < x1 + need and x0 < ox0 + other.drawn.width + need:
                            floor = max(floor, other.y + other.drawn.height + other.above + need
                                        - offset + placement.below)
                for placement, offset in zip(stack, offsets):
                    placement.y = floor + offset
                    placement.x = -x - placement.drawn.width if side == LEFT else x
                x += width
                last = stack
            placed += [placement for stack in columns for placement in stack]
            found.append(columns)
        return found

    def branches(self, sides):
        """Branch y of every pin that is not direct, every one at its own height. Returns links or None."""
        rules = self.rules
        requests = []
        fixed = []
        for side, shelves in enumerate(sides):
            every = [placement for columns in shelves for stack in columns for placement in stack]
            for placement in every:
                if placement.direct:
                    continue
                x0, y0, x1, y1 = placement.box
                obstacles = [other for other in every if between(placement, other)
                             and (other.part.opaque or other.part.matched)]
                turns = placement.turns
                if placement.part.opaque:
                    # Slots above and below, nearest the channel nearest the part
                    for up in (True, False):
                        group = [(pin, x) for pin, x in turns if pin.up == up and not sideways(placement, pin)]
                        group.sort(key=lambda item: -item[1] if side == LEFT else item[1])
                        for number, (pin, x) in enumerate(group):
                            if up:
                                y = y1 + rules.slot_margin + number * rules.slot_pitch
                            else:
                                y = y0 - rules.slot_margin - number * rules.slot_pitch
                            fixed.append((placement, pin, x, y, obstacles))
                    turns = [(pin, x) for pin, x in turns if sideways(placement, pin)]
                middle = (y0 + y1) // 2
                for pin, x in turns:
                    if is_bar(pin) and placement.part.opaque:
                        low, high = pin.box[1] + y0 + rules.slot_margin, pin.box[3] + y0 - rules.slot_margin
                    elif upper(placement.drawn, pin):
                        low, high = middle + rules.slot_pitch // 2, y1 - rules.slot_margin
                    else:
                        low, high = y0 + rules.slot_margin, middle - rules.slot_pitch // 2
                    requests.append((placement, pin, x, low, high, obstacles))

        def blocked(y, obstacles):
            """The top of an obstacle that y would cross, or None."""
            for other in obstacles:
                _, bottom, _, top = other.reserved
                if bottom - rules.slot_margin < y < top + rules.slot_margin:
                    return top + rules.slot_margin
            return None

        used = []
        links = []
        for placement, pin, x, y, obstacles in fixed:
            if blocked(y, obstacles) is not None or any(abs(y - other) < rules.slot_pitch for other in used):
                return None
            used.append(y)
            links.append(Link(placement.part.name, pin, False, placement.x + x, y, placement.side))

        # Earliest end first, each at the lowest free height
        requests.sort(key=lambda item: (item[4], item[3], item[0].part.name, item[1].net))
        for placement, pin, x, low, high, obstacles in requests:
            y = snap(low, rules.grid)
            moved = True
            while moved and y <= high:
                moved = False
                for other in used:
                    if abs(y - other) < rules.slot_pitch:
                        y = snap(other + rules.slot_pitch, rules.grid)
                        moved = True
                over = blocked(y, obstacles)
                if over is not None:
                    y = snap(over, rules.grid)
                    moved = True
            if y > high:
                return None
            used.append(y)
            links.append(Link(placement.part.name, pin, False, placement.x + x, y, placement.side))
        return links

    def build(self, arrangement):
        rules = self.rules
        sides = [self.side(arrangement[side], side) for side in (LEFT, RIGHT)]
        if sides[LEFT] is None or sides[RIGHT] is None:
            return None
        placements = [placement for shelves in sides for columns in shelves for stack in columns
                      for placement in stack]
        links = self.branches(sides)
        if links is None:
            return None
        for placement in placements:
            if placement.direct:
                for pin in placement.drawn.pins:
                    links.append(Link(placement.part.name, pin, True, placement.x + pin.box[2],
                                      placement.y + (pin.box[1] + pin.box[3]) // 2))

        # Spans of the trunks, at least a least length
        spans = {}
        for link in links:
            spans.setdefault(link.pin.net, []).append(link.y)
        for net in self.nets:
            if net not in spans:
                raise DesignError(f"net {net} of the channel reaches no instance")
        ordered = {}
        for net in self.nets:
            low, high = min(spans[net]), max(spans[net])
            if high - low < rules.trunk_least:
                middle = (low + high) // 2
                low, high = middle - rules.trunk_least // 2, middle + rules.trunk_least // 2
            ordered[net] = (low, high)

        # The ring's edges, then every port's trunk runs to the nearer one and the ring's net to the bottom
        inner = [net for net in self.nets if net not in self.ports and net != self.ring_net]
        bottom = min([placement.reserved[1] for placement in placements]
                     + [link.y - rules.slot_margin for link in links if not link.direct]
                     + [ordered[net][0] for net in inner]) - rules.clearance
        top = max([placement.reserved[3] for placement in placements]
                  + [link.y + rules.slot_margin for link in links if not link.direct]
                  + [ordered[net][1] for net in inner]) + rules.clearance
        edges = {}
        for net in self.nets:
            low, high = ordered[net]
            if net == self.ring_net or (net in self.ports and low - bottom <= top - high):
                ordered[net], edges[net] = (bottom, high), "bottom"
            elif net in self.ports:
                ordered[net], edges[net] = (low, top), "top"

        # Trunks share a track where their spans keep apart
        ends = []
        track = {}
        for low, high, net in sorted((low, high, net) for net, (low, high) in ordered.items()):
            for index, end in enumerate(ends):
                if end + rules.span_margin <= low:
                    ends[index] = high
                    track[net] = index
                    break
            else:
                track[net] = len(ends)
                ends.append(high)
        width = 2 * rules.channel_margin + (len(ends) - 1) * rules.trunk_pitch
        trunks = {net: (rules.channel_margin + track[net] * rules.trunk_pitch, *ordered[net]) for net in self.nets}

        # The right side starts past the channel
        for placement in placements:
            if placement.side == RIGHT:
                placement.x += width
        for link in links:
            if link.side == RIGHT:
                link.x += width

        x0 = min([0] + [placement.x for placement in placements])
        x1 = max([width] + [placement.x + placement.drawn.width for placement in placements])
        ring = (x0 - rules.clearance, bottom, x1 + rules.clearance, top)
        used = sum(placement.drawn.width * placement.drawn.height for placement in placements)
        return Floorplan({placement.part.name: placement for placement in placements}, links, trunks, (0, width),
                         ring, used, edges, arrangement)


def violations(found, rules):
    """Faults of a floorplan against its rules, read from its placements, links and trunks alone."""
    faults = []
    places = list(found.placements.values())
    rx0, ry0, rx1, ry1 = found.ring
    channel0, channel1 = found.channel

    # Parts inside the ring and apart
    for place in places:
        x0, y0, x1, y1 = place.reserved
        if x0 < rx0 + rules.clearance or x1 > rx1 - rules.clearance or y0 < ry0 + rules.clearance \
                or y1 > ry1 - rules.clearance:
            faults.append(f"{place.part.name} is closer to the ring than {rules.clearance} nm")
        if (place.side == LEFT and x1 > channel0) or (place.side == RIGHT and x0 < channel1):
            faults.append(f"{place.part.name} reaches into the channel")
    for number, first in enumerate(places):
        for second in places[number + 1:]:
            need = spacing(rules, first.part, second.part)
            a, b = first.reserved, second.reserved
            if max(a[0], b[0]) - min(a[2], b[2]) < need and max(a[1], b[1]) - min(a[3], b[3]) < need:
                faults.append(f"{first.part.name} and {second.part.name} are closer than {need} nm")

    # Every pin has one link; a direct row has nothing between it and the channel
    count = {}
    for link in found.links:
        count[(link.part, link.pin)] = count.get((link.part, link.pin), 0) + 1
    for place in places:
        for pin in place.drawn.pins:
            if count.get((place.part.name, pin), 0) != 1:
                faults.append(f"pin {pin.net} of {place.part.name} has {count.get((place.part.name, pin), 0)} links")
        if place.direct:
            x0, y0, x1, y1 = place.box
            if place.side != LEFT or not place.part.row:
                faults.append(f"{place.part.name} runs its rails straight in but is no row on the left")
            for other in places:
                ox0, oy0, ox1, oy1 = other.reserved
                if other is not place and ox1 > x1 and ox0 < channel0 and oy0 < y1 and y0 < oy1:
                    faults.append(f"{other.part.name} stands between the rails of {place.part.name} and the channel")

    # Branches at their own heights, over no opaque part and over no matched part of another net
    branches = [link for link in found.links if not link.direct]
    for number, first in enumerate(branches):
        for second in branches[number + 1:]:
            if abs(first.y - second.y) < rules.slot_pitch:
                faults.append(f"branches of {first.part} {first.pin.net} and {second.part} {second.pin.net} are "
                              f"closer than {rules.slot_pitch} nm")
    for link in branches:
        own = found.placements[link.part]
        trunk = found.trunks[link.pin.net][0]
        low, high = sorted((link.x, trunk))
        for other in places:
            if other is own or not (other.part.opaque or other.part.matched):
                continue
            ox0, oy0, ox1, oy1 = other.reserved
            if ox0 < high and low < ox1 and oy0 - rules.slot_margin < link.y < oy1 + rules.slot_margin:
                faults.append(f"the branch of {link.part} {link.pin.net} crosses {other.part.name}")
        x0, y0, x1, y1 = own.box
        if own.part.opaque and not sideways(own, link.pin) and y0 <= link.y <= y1:
            faults.append(f"the slot of {link.part} {link.pin.net} lies inside the part")

    # Legs of one part apart where they could meet
    reach = rules.escape_pitch // 2 + rules.trunk_least // 2
    legs = [link for link in branches if not found.placements[link.part].part.opaque
            and not is_bar(link.pin)]
    for number, first in enumerate(legs):
        for second in legs[number + 1:]:
            if first.part != second.part or abs(first.x - second.x) >= rules.escape_pitch:
                continue
            place = found.placements[first.part]
            spans = []
            for link in (first, second):
                level = place.y + (link.pin.box[1] + link.pin.box[3]) // 2
                spans.append((min(level, link.y) - reach, max(level, link.y) + reach))
            if spans[0][0] < spans[1][1] and spans[1][0] < spans[0][1]:
                faults.append(f"the legs of {first.part} {first.pin.net} and {second.pin.net} meet")

    # Trunks inside the channel, those on one track apart
    nets = list(found.trunks.items())
    for net, (x, low, high) in nets:
        if not channel0 + rules.channel_margin <= x <= channel1 - rules.channel_margin:
            faults.append(f"the trunk of {net} lies outside the channel")
    for number, (net, (x, low, high)) in enumerate(nets):
        for other, (ox, olow, ohigh) in nets[number + 1:]:
            if x == ox and low < ohigh + rules.span_margin and olow < high + rules.span_margin:
                faults.append(f"the trunks of {net} and {other} share a track without room")
    return faults


def copy(arrangement):
    return tuple([[list(column) for column in shelf] for shelf in side] for side in arrangement)


def first(parts):
    """Each row its own shelf on the left, and the rest in one column on the right."""
    rows = [[[(index, 0)]] for index, part in enumerate(parts) if part.row]
    others = [[[(index, 0)]] for index, part in enumerate(parts) if not part.row]
    return (rows, others)


def rows_in_order(parts, arrangement):
    """Rows lie only on the left side, in their given order by shelf, column and place in the column."""
    order = []
    for number, side in enumerate(arrangement):
        for shelf in side:
            for column in shelf:
                for index, _ in column:
                    if parts[index].row:
                        if number != LEFT:
                            return False
                        order.append(index)
    return order == sorted(order)


def remove(arrangement, index):
    for side in arrangement:
        for shelf in side:
            for column in shelf:
                column[:] = [item for item in column if item[0] != index]
            shelf[:] = [column for column in shelf if column]
        side[:] = [shelf for shelf in side if shelf]


def insert(arrangement, item, rng, side=None):
    """Put a part at a random place: a new shelf, a new column of a shelf, or on a column's stack."""
    side = arrangement[rng.randrange(2) if side is None else side]
    choice = rng.random()
    if not side or choice < 0.25:
        side.insert(rng.randrange(len(side) + 1), [[item]])
        return
    shelf = rng.choice(side)
    if choice < 0.6:
        shelf.insert(rng.randrange(1, len(shelf) + 1) if len(shelf) else 0, [item])
    else:
        column = rng.choice(shelf)
        column.insert(rng.randrange(len(column) + 1), item)


def neighbour(parts, arrangement, rng):
    """A copy of an arrangement with one part moved or redrawn, or None when a row would leave its order."""
    changed = copy(arrangement)
    rows = [index for index, part in enumerate(parts) if part.row]
    others = [index for index, part in enumerate(parts) if not part.row]
    if rows and (not others or rng.random() < 0.4):
        index = rng.choice(rows)
        remove(changed, index)
        insert(changed, (index, 0), rng, side=LEFT)
    else:
        index = rng.choice(others)
        remove(changed, index)
        insert(changed, (index, rng.randrange(len(parts[index].shapes))), rng)
    return changed if rows_in_order(parts, changed) else None


def plan(parts, nets, rules, ring_net=None, ports=(), restarts=8, steps=3000, seed=1):
    """The arrangement with the smallest ring, found by a fixed number of annealing steps from fixed seeds.

    Rows stay on the left side in their given order; a row in the innermost column of its shelf runs its
    rails straight to the channel. The other parts go anywhere, in any of their shapes. The result is checked
    against the rules before it is returned.
    """
    parts = list(parts)
    check(parts, nets)
    for net in ([ring_net] if ring_net is not None else []) + list(ports):
        if net not in nets:
            raise DesignError(f"the port or ring net {net} is not in the channel")

    # The search sees the other parts in an order of their own, so the given order does not matter
    rows = [part for part in parts if part.row]
    others = sorted((part for part in parts if not part.row),
                    key=lambda part: (-max(shape.width * shape.height for shape in part.shapes), part.name))
    parts = rows + others
    planner = Planner(parts, nets, rules, ring_net, ports)

    # A part that is not a row must fit its escapes in one of its shapes
    for part in others:
        if all(planner.legs(Placement(part, index, side, 0, 0, False)) is None
               for index in range(len(part.shapes)) for side in (LEFT, RIGHT)):
            raise DesignError(f"instance {part.name} has no shape with room for the escapes of its pins")

    def cost(arrangement):
        found = planner.build(arrangement)
        return (math.inf, None) if found is None else (found.area, found)

    best = cost(first(parts))
    rng = random.Random(seed)
    for restart in range(restarts):
        # Every other run starts from the rest of the parts strewn at random
        current = best
        if restart % 2 or current[1] is None:
            trial = first(parts)
            for index in range(len(rows), len(parts)):
                remove(trial, index)
                insert(trial, (index, rng.randrange(len(parts[index].shapes))), rng)
            strewn = cost(trial)
            current = strewn if strewn[1] is not None else best
            if current[1] is None:
                continue
        scale = current[0] * 0.02
        for step in range(steps):
            arrangement = neighbour(parts, current[1].arrangement, rng)
            if arrangement is None:
                continue
            trial = cost(arrangement)
            if trial[1] is None:
                continue
            heat = scale * (1 - step / steps)
            if trial[0] <= current[0] or (heat > 0 and rng.random() < math.exp((current[0] - trial[0]) / heat)):
                current = trial
            if trial[0] < best[0]:
                best = trial
    if best[1] is None:
        raise DesignError("no arrangement of the instances leaves room for their escapes")
    faults = violations(best[1], rules)
    if faults:
        raise DesignError(f"the floorplan breaks its rules: {'; '.join(faults[:3])}")
    return best[1]
