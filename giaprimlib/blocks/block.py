# Block drawn from primitive instances

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text, VirtualInstance
from laygo2.util.transform import Mt

from giaprimlib import DesignError
from giaprimlib.blocks import floorplan
from giaprimlib.kits.base import rect, snap_up
from giaprimlib.layout.export import extent
from giaprimlib.layout.vias import pad, via_cut, via_stack
from giaprimlib.primitives import guardring

MATCHED = "matched"


@dataclass
class Instance:
    """A primitive instance of a block: its drawings by label (R0, R90, or a shape of the primitive) with the
    transform that each takes, and the block net of each of its ports. well names the net of its n-well, and
    a matched row carries the mark of the layout check, which keeps other nets' branches off it."""
    name: str
    cell: str
    drawings: list
    nets: dict
    row: bool = False
    well: str = None
    opaque: bool = False
    mark: tuple = None
    up: dict = field(default_factory=dict)
    reach: dict = field(default_factory=dict)


class Router:
    """Spacings and drawing of the trunks, legs and branches on one kit; lengths in nm.

    A trunk-metal line covers the cuts on it where it is wide enough for their enclosure, and then gets no
    pad of its own, so that neighbouring trunks and legs can stand at the metal's own pitch.
    """

    def __init__(self, kit):
        self.kit = kit
        stack = kit.metal_stack
        self.rail = kit.rail_layer
        self.trunk = stack[stack.index(self.rail) + 1]
        self.branch = stack[stack.index(self.trunk) + 1]
        self.grid = kit.mfg_grid
        step = 2 * kit.mfg_grid
        cut = kit.cut_rules(self.rail, self.trunk)
        trunk_width, trunk_space, trunk_area = kit.metal_rules(self.trunk)
        self.trunk_width = snap_up(max(trunk_width, cut[1] + 2 * max(cut[3], cut[4])), step)
        upper = kit.cut_rules(self.trunk, self.branch)
        self.covers = self.trunk_width >= upper[1] + 2 * upper[3]
        branch_space = kit.metal_rules(self.branch)[1]
        self.branch_pad = pad(kit, self.branch)
        leg = self.trunk_width // 2 if self.covers else max(pad(kit, self.trunk), self.trunk_width // 2)
        widest = max(pad(kit, layer) for layer in stack[:stack.index(self.branch) + 1])
        space = max(trunk_space, branch_space)
        self.rules = floorplan.Rules(
            grid=kit.mfg_grid,
            gap=kit.block_gap,
            well_gap=kit.block_well_gap,
            well_split=kit.block_well_split,
            clearance=kit.block_clearance,
            slot_pitch=snap_up(2 * self.branch_pad + branch_space, step),
            slot_margin=snap_up(widest + space, step),
            trunk_pitch=snap_up(leg + trunk_space + self.trunk_width // 2, step),
            trunk_least=snap_up(trunk_area // self.trunk_width + 1, step),
            channel_margin=snap_up(leg + trunk_space + self.trunk_width // 2, step),
            span_margin=snap_up(2 * leg + trunk_space, step),
            escape_pitch=snap_up(2 * leg + trunk_space, step),
            escape_margin=snap_up(max(leg, pad(kit, self.rail)), kit.mfg_grid),
            bar_clear=snap_up(self.branch_pad + space, kit.mfg_grid),
            bar_pad=self.branch_pad,
            bar_space=space)

    def add(self, design, layer, x0, y0, x1, y1):
        design.append(rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def stack(self, design, first, second, x, y, bare=None):
        if first != second:
            via_stack(self.kit, first, second, x, y, design, bare=bare)

    def rail_cut(self, design, x, y):
        """A cut from the rail up to the trunk metal at (x, y), on a rail pad; returns the pad's half width."""
        _, size, _, below, _ = self.kit.cut_rules(self.rail, self.trunk)
        short = self.kit.cut_short(self.rail, self.trunk)[0]
        half = size // 2 + below
        self.add(design, self.rail, x - half, y - size // 2 - short, x + half, y + size // 2 + short)
        via_cut(self.kit, self.rail, self.trunk, x, y, design, pads=False)
        return half

    def onto_trunk(self, design, layer, x, y):
        """Cuts from a line on its layer to a trunk-metal line that covers them at (x, y)."""
        if layer == self.rail:
            self.rail_cut(design, x, y)
        elif layer != self.trunk:
            self.stack(design, layer, self.trunk, x, y, bare=self.trunk)

    def to_branch(self, design, x, y):
        """Cuts from a trunk-metal line up to the branch metal at (x, y)."""
        self.stack(design, self.trunk, self.branch, x, y, bare=self.trunk if self.covers else None)

    def link(self, design, link, placement, trunk_x, layer):
        """Draw one pin's way to its trunk."""
        x0, y0, x1, y1 = (value + offset for value, offset in
                          zip(link.pin.box, (placement.x, placement.y, placement.x, placement.y)))
        half = self.trunk_width // 2
        if link.direct:
            # A rail runs on along its own track to the trunk
            if layer == self.rail:
                reach = self.rail_cut(design, trunk_x, link.y)
                self.add(design, layer, x1 - self.grid, y0, trunk_x + reach, y1)
            else:
                self.add(design, layer, x1 - self.grid, y0, trunk_x, y1)
                self.onto_trunk(design, layer, trunk_x, link.y)
            return

        x, y = link.x, link.y
        if placement.part.opaque:
            if not floorplan.sideways(placement, link.pin):
                # A bar runs on along its own layer to its slot
                end = y1 if link.pin.up else y0
                self.add(design, layer, x0, end, x1, y)
            self.stack(design, layer, self.branch, x, y)
        else:
            # A trunk-metal leg from the pin to the branch, over the part
            start = min(max(y, y0 + half), y1 - half)
            if y1 - y0 <= x1 - x0:
                start = (y0 + y1) // 2
            start -= start % self.grid
            self.onto_trunk(design, layer, x, start)
            low, high = min(start, y) - half, max(start, y) + half
            short = self.rules.trunk_least - (high - low)
            if short > 0:
                low, high = low - snap_up(short // 2, self.grid), high + snap_up(short // 2, self.grid)
            self.add(design, self.trunk, x - half, low, x + half, high)
            self.to_branch(design, x, y)

        # Branch to the trunk
        self.add(design, self.branch, x, y - self.branch_pad, trunk_x, y + self.branch_pad)
        self.to_branch(design, trunk_x, y)


def drawing(instance, label, design, transform):
    """One way to draw an instance as a floorplan shape, with its pins on block nets."""
    low, high = extent(design)
    matrix = Mt(transform)
    corners = np.array([matrix @ np.array(point) for point in ((low[0], low[1]), (high[0], low[1]),
                                                               (low[0], high[1]), (high[0], high[1]))])
    origin = corners.min(axis=0)
    size = corners.max(axis=0) - origin
    pins = []
    layers = {}
    for pin in design.pins.values():
        port = pin.netname
        if port not in instance.nets:
            raise DesignError(f"{instance.cell} has a port {port} that the block does not connect")
        box = np.array([matrix @ point for point in np.asarray(pin.xy)]) - origin
        (px0, py0), (px1, py1) = box.min(axis=0), box.max(axis=0)
        shaped = floorplan.Pin(instance.nets[port], (int(px0), int(py0), int(px1), int(py1)),
                               instance.up.get(port, False), instance.reach.get(port))
        pins.append(shaped)
        layers[shaped] = pin.layer[0]
    return floorplan.Shape(int(size[0]), int(size[1]), tuple(pins), label), (design, transform, origin, layers)


def assemble(kit, name, instances, ports, ring_net="VSS"):
    """Place the instances with the floorplanner, route them through one trunk channel, and close the block
    in a substrate ring on the ring's net. Each port's trunk runs to the ring's edge and is its pin. Returns
    the design, with its floorplan kept on it."""
    router = Router(kit)
    parts = []
    views = {}
    for instance in instances:
        shapes = []
        for label, design, transform in instance.drawings:
            shape, view = drawing(instance, label, design, transform)
            shapes.append(shape)
            views[(instance.name, len(shapes) - 1)] = view
        parts.append(floorplan.Part(instance.name, tuple(shapes), instance.row, instance.well, instance.opaque,
                                    instance.mark is not None))
    nets = sorted({pin.net for part in parts for shape in part.shapes for pin in shape.pins})
    missing = [port for port in ports if port not in nets]
    if missing:
        raise DesignError(f"{name} has no instance on port {', '.join(missing)}")
    plan = floorplan.plan(parts, nets, router.rules, ring_net=ring_net, ports=ports)

    # Instances, with a mark of each box for the utilization and of each matched row for the layout check
    design = Design(name=name)
    by_name = {instance.name: instance for instance in instances}
    for part, placement in plan.placements.items():
        child, transform, origin, _ = views[(part, placement.shape)]
        offset = np.array([placement.x, placement.y]) - origin
        elements = {key: item for key, item in child.elements.items() if key not in child.pins}
        design.append(VirtualInstance(xy=offset.astype(int), libname="giaprimlib", cellname=by_name[part].cell,
                                      native_elements=elements, transform=transform, name=by_name[part].cell))
        design.append(rect("boundary", *placement.box))
        if by_name[part].mark is not None:
            point = Mt(transform) @ np.array(by_name[part].mark) + offset
            design.append(Text(xy=point.astype(int), layer=["text", "drawing"], text=MATCHED))

    # Escapes and rails to the trunks, then the trunks with the ports' pins
    for link in plan.links:
        placement = plan.placements[link.part]
        layers = views[(link.part, placement.shape)][3]
        router.link(design, link, placement, plan.trunks[link.pin.net][0], layers[link.pin])
    half = router.trunk_width // 2
    for net, (x, low, high) in plan.trunks.items():
        router.add(design, router.trunk, x - half, low - half, x + half, high + half)
        if net in ports:
            design.append(Pin(xy=np.array([[x - half, low - half], [x + half, high + half]]),
                              layer=[router.trunk, "pin"], netname=net, name=net))
    return ring(kit, design, plan, router, ring_net)


def ring(kit, design, plan, router, ring_net):
    """The block in a substrate ring around the floorplan's ring box, joined to the ring net's trunk."""
    x0, y0, x1, y1 = plan.ring
    width, height = x1 - x0, y1 - y0
    closed = Design(name=design.name)
    closed.append(VirtualInstance(xy=np.array([-x0, -y0]), libname="giaprimlib", cellname=f"{design.name}_core",
                                  native_elements={key: item for key, item in design.elements.items()
                                                   if key not in design.pins and key not in design.texts},
                                  name="core"))
    for pin in design.pins.values():
        pin.xy = pin.xy - np.array([x0, y0])
        closed.append(pin)
    for text in design.texts.values():
        closed.append(Text(xy=np.asarray(text.xy) - np.array([x0, y0]), layer=text.layer, text=text.text))
    guardring.generate(kit, "p", width, height, design=closed)
    del closed.elements["B"]
    closed.pins.pop("B", None)

    # Join the ring to its net's trunk at the ring's bottom side
    x = plan.trunks[ring_net][0] - x0
    middle = -kit.tap_height("p") // 2
    half = router.trunk_width // 2
    router.add(closed, router.trunk, x - half, middle - half, x + half, plan.trunks[ring_net][1] - y0)
    router.onto_trunk(closed, kit.body_layer, x, middle)
    closed.floorplan = plan
    return closed
