# Fully differential two-stage Miller OTA

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text, VirtualInstance

from giaprimlib import DesignError
from giaprimlib.kits.base import rect, snap_up
from giaprimlib.layout.export import extent
from giaprimlib.layout.vias import stack_reach, via_cut, via_stack
from giaprimlib.netlist.render import render
from giaprimlib.primitives import cap_array, diffpair, guardring, mirror, res_array

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS")

ROW_GAP = 1000
WELL_GAP = 2500
COLUMN_GAP = 2000
RING_CLEARANCE = 1000


def nm(value_um):
    return int(round(value_um * 1000))


def rows(ota):
    """Each row as (name, primitive, kind, device size, options, port to net)."""
    devices = ota["devices"]
    for name in ("M1A", "MR", "MSA", "MLA", "MQA", "MPA"):
        if name not in devices:
            raise DesignError(f"the OTA sizing has no device {name}")
    return [
        ("bias", mirror, "n", devices["MR"], {"ratio": (1, 1, 1), "fingers": 2, "order": (1, 0, 2), "dummies": False},
         {"DR": "IBIAS", "D1": "T", "D2": "TC", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
        ("sinks", diffpair, "n", devices["MSA"], {"fingers": devices["MSA"]["fingers"], "dummies": False},
         {"D1": "OUTP", "D2": "OUTN", "G1": "IBIAS", "G2": "IBIAS", "S": "VSS", "B": "VSS"}),
        ("pair", diffpair, "n", devices["M1A"], {"fingers": devices["M1A"]["fingers"], "dummies": True},
         {"D1": "XA", "D2": "XB", "G1": "INP", "G2": "INN", "S": "T", "B": "VSS"}),
        ("cmfb", diffpair, "n", devices["MQA"], {"fingers": devices["MQA"]["fingers"], "dummies": False},
         {"D1": "NC", "D2": "VDD", "G1": "CM", "G2": "VCM", "S": "TC", "B": "VSS"}),
        ("loads", mirror, "p", devices["MLA"], {"ratio": (1, 1, 1), "fingers": 2, "order": (1, 0, 2), "dummies": False},
         {"DR": "NC", "D1": "XA", "D2": "XB", "G": "NC", "S": "VDD", "B": "VDD"}),
        ("stage2", diffpair, "p", devices["MPA"], {"fingers": devices["MPA"]["fingers"], "dummies": False},
         {"D1": "OUTP", "D2": "OUTN", "G1": "XA", "G2": "XB", "S": "VDD", "B": "VDD"}),
    ]


def capacitors(ota):
    return [("A", ota["miller_units"]), ("B", ota["miller_units"])]


CAP_NETS = {"TOP_A": "XA", "TOP_B": "XB", "BOT_A": "ZA", "BOT_B": "ZB", "B": "VSS"}
RES_NETS = {**{net: net for net in ("ZA", "ZB", "OUTP", "OUTN", "CM")}, "B": "VSS"}


def resistors(ota):
    """Sense resistors from each output to CM, in units of the modulator's resistor."""
    sense = ota["sense_units"]
    return [("RSA", sense, "OUTP", "CM"), ("RSB", sense, "OUTN", "CM")]


def zero_resistors(ota):
    """Nulling resistors from each compensation plate to its output, one strip each of the zero length."""
    return [("RZA", 1, "ZA", "OUTP"), ("RZB", 1, "ZB", "OUTN")]


def children(kit, name, ota, unit_length):
    """Each primitive instance as (instance, cell, schematic, port to net)."""
    found = []
    for row, module, kind, size, options, nets in rows(ota):
        circuit = module.schematic(kit, kind=kind, w=nm(size["w_um"]), l=nm(size["l_um"]), **options)
        found.append((f"X{row}", f"{name}_{row}", circuit, nets))
    caps = cap_array.schematic(kit, capacitors(ota), nm(ota["miller_side_um"]))
    found.append(("Xcomp", f"{name}_comp", caps, CAP_NETS))
    found.append(("Xres", f"{name}_res", res_array.schematic(kit, resistors(ota), unit_length), RES_NETS))
    found.append(("Xzero", f"{name}_zero", res_array.schematic(kit, zero_resistors(ota), nm(ota["zero_length_um"])),
                  RES_NETS))
    return found


def schematic(kit, name, ota, unit_length, cdl=False):
    """Netlist text: a subcircuit of each primitive instance, then the OTA of their instances."""
    parts = []
    lines = []
    for instance, cell, circuit, nets in children(kit, name, ota, unit_length):
        parts.append(render(cell, kit, circuit, cdl=cdl).rstrip("\n"))
        lines.append((instance, *(nets[port] for port in circuit["ports"]), cell))
    block = render(name, kit, {"ports": PORTS, "children": lines})
    return "\n".join(parts) + "\n" + block


class Layout:
    """Placement and routing of one OTA; lengths in nm."""

    def __init__(self, kit, name, ota, unit_length):
        self.kit, self.name, self.ota = kit, name, ota
        self.unit_length = unit_length
        self.design = Design(name=name)
        self.pins = {}
        stack = kit.metal_stack
        self.rail = kit.rail_layer
        self.trunk = stack[stack.index(self.rail) + 1]
        self.branch = stack[stack.index(self.trunk) + 1]
        self.step = 2 * kit.mfg_grid

    def add(self, layer, x0, y0, x1, y1):
        self.design.append(rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, child, offset, cell, nets):
        """Put a child design at an offset and keep its pins under the block's net names."""
        elements = {key: item for key, item in child.elements.items() if key not in child.pins}
        self.design.append(VirtualInstance(xy=np.array(offset), libname="giaprimlib", cellname=cell,
                                           native_elements=elements, name=cell))
        for pin in child.pins.values():
            port = pin.netname
            if port not in nets:
                raise DesignError(f"{cell} has a port {port} that the OTA does not connect")
            xy = np.sort(pin.xy + np.array(offset), axis=0)
            self.pins.setdefault(nets[port], []).append((pin.layer[0], xy, cell, port))

    def build(self):
        kit = self.kit

        # Stack the rows, NMOS below PMOS
        y = 0
        width = 0
        for row, module, kind, size, options, nets in rows(self.ota):
            child = module.generate(kit, kind=kind, w=nm(size["w_um"]), l=nm(size["l_um"]), name=f"{self.name}_{row}",
                                    **options)
            low, high = extent(child)
            if row == "loads":
                y += WELL_GAP - ROW_GAP
            offset = (-int(low[0]), y - int(low[1]))
            self.place(child, offset, f"{self.name}_{row}", nets)
            if options.get("dummies"):
                # Mark the matched row for the layout check
                fingers = len(module.finger_plan(options["fingers"], True)[0]) if module is diffpair else None
                length = kit.mos_geometry(kind, nm(size["w_um"]), nm(size["l_um"]), fingers)["length"]
                self.design.append(Text(xy=np.array([offset[0] + length // 2, offset[1] + nm(size["w_um"]) // 2]),
                                        layer=["text", "drawing"], text="matched"))
            y += int(high[1] - low[1]) + ROW_GAP
            width = max(width, int(high[0] - low[0]))

        # Trunks in a channel right of the rows
        nets = sorted({net for net in self.pins} | {"ZA", "ZB", "CM", "OUTP", "OUTN"})
        self.trunk_width, trunk_space, _ = kit.metal_rules(self.trunk)
        cut = kit.cut_rules(self.rail, self.trunk)
        self.trunk_width = snap_up(max(self.trunk_width, cut[1] + 2 * max(cut[3], cut[4])), self.step)
        self.reach = stack_reach(kit, self.trunk, self.branch)
        pitch = snap_up(max(self.trunk_width, 2 * self.reach) + max(trunk_space, kit.metal_rules(self.branch)[1]),
                        self.step)
        self.pitch = pitch
        channel = width + COLUMN_GAP
        self.trunks = {net: channel + index * pitch for index, net in enumerate(nets)}
        column = channel + len(nets) * pitch + COLUMN_GAP

        # Arrays in a column right of the channel, the nulling resistors under the sense resistors under the
        # capacitors, with room for the escapes of their pins between them and around them
        room = 8 * pitch + COLUMN_GAP
        self.boxes = {}
        bottom = room
        for cell, child, nets in (
                (f"{self.name}_zero", res_array.generate(kit, zero_resistors(self.ota), nm(self.ota["zero_length_um"]),
                                                         name=f"{self.name}_zero"), RES_NETS),
                (f"{self.name}_res", res_array.generate(kit, resistors(self.ota), self.unit_length,
                                                        name=f"{self.name}_res"), RES_NETS),
                (f"{self.name}_comp", cap_array.generate(kit, capacitors(self.ota), nm(self.ota["miller_side_um"]),
                                                         name=f"{self.name}_comp"), CAP_NETS)):
            low, high = extent(child)
            offset = (column - int(low[0]), bottom - int(low[1]))
            self.place(child, offset, cell, nets)
            self.boxes[cell] = (offset[0] + int(low[0]), offset[1] + int(low[1]),
                                offset[0] + int(high[0]), offset[1] + int(high[1]))
            bottom = self.boxes[cell][3] + 2 * room
        self.route()
        self.ring()
        return self.design

    def route(self):
        """One vertical trunk a net. Row pins run on along their own layer to it; an array pin escapes up or
        down past its array to a slot of its own and reaches the trunk by a branch one metal up."""
        kit = self.kit
        spans = {}
        escapes = {}
        for net, pins in self.pins.items():
            x = self.trunks[net]
            for layer, xy, cell, port in pins:
                (x0, y0), (x1, y1) = xy.astype(int)
                y = (y0 + y1) // 2
                y -= y % kit.mfg_grid
                if cell in self.boxes:
                    box = self.boxes[cell]
                    if "_comp" in cell:
                        up = port.endswith("_A")
                    else:
                        up = y > (box[1] + box[3]) // 2
                    escapes.setdefault((cell, up), []).append([None, net, layer, xy, box])
                    continue
                if layer == self.rail:
                    # A rail runs on past the trunk, with a pad that holds the cut
                    self.add(layer, x1 - kit.mfg_grid, y0, x + self.rail_cut(x, y), y1)
                else:
                    self.add(layer, x1 - kit.mfg_grid, y0, x, y1)
                    via_stack(kit, layer, self.trunk, x, y, self.design)
                spans.setdefault(net, []).append(y)

        # Escape each line where it lies, and each bar at the leftmost place a pitch clear of every other escape
        clear = self.trunk_width // 2 + self.reach + kit.metal_rules(self.trunk)[1]
        for found in escapes.values():
            taken = []
            for item in sorted(found, key=lambda item: (item[3][1][0] - item[3][0][0]) >= (item[3][1][1] - item[3][0][1])
                               and item[3][1][0] - item[3][0][0]):
                (x0, y0), (x1, y1) = item[3].astype(int)
                if x1 - x0 < y1 - y0:
                    px = (x0 + x1) // 2
                else:
                    px = x0 + self.reach + kit.mfg_grid * 2
                    while any(abs(px - other) < clear for other in taken) and px < x1 - self.reach:
                        px += kit.mfg_grid * 10
                    if any(abs(px - other) < clear for other in taken):
                        raise DesignError(f"no place along the {item[1]} bar of the array leaves its escape clear")
                px -= px % kit.mfg_grid
                taken.append(px)
                item[0] = px

        # Slots from the array outward, the leftmost pin nearest, so no branch crosses an escape
        for (cell, up), found in escapes.items():
            found.sort(key=lambda item: item[0])
            for index, (px, net, layer, xy, box) in enumerate(found):
                (x0, y0), (x1, y1) = xy.astype(int)
                edge = box[3] if up else box[1]
                slot = edge + (1 if up else -1) * (COLUMN_GAP // 2 + index * self.pitch)
                slot -= slot % kit.mfg_grid
                vertical = x1 - x0 < y1 - y0
                if vertical:
                    # A join line of the capacitor array runs on along its own layer
                    self.add(layer, x0, min(y0, slot), x1, max(y1, slot))
                    lower, upper = sorted((layer, self.branch), key=self.order)
                    if lower != upper:
                        via_stack(kit, lower, upper, px, slot, self.design)
                else:
                    # A rail of the resistor array escapes in the trunk metal
                    py = (y0 + y1) // 2
                    py -= py % kit.mfg_grid
                    if layer == self.rail:
                        self.rail_cut(px, py)
                    else:
                        via_stack(kit, layer, self.trunk, px, py, self.design)
                    half = self.trunk_width // 2
                    self.add(self.trunk, px - half, min(py, slot) - half, px + half, max(py, slot) + half)
                    via_stack(kit, self.trunk, self.branch, px, slot, self.design)
                x = self.trunks[net]
                self.add(self.branch, x, slot - self.reach, px, slot + self.reach)
                via_stack(kit, self.trunk, self.branch, x, slot, self.design)
                spans.setdefault(net, []).append(slot)

        least = snap_up(kit.metal_rules(self.trunk)[2] // self.trunk_width + 1, self.step)
        for net, ys in spans.items():
            x = self.trunks[net]
            half = self.trunk_width // 2
            low, high = min(ys) - half, max(ys) + half
            if high - low < least:
                low, high = (low + high) // 2 - least // 2, (low + high) // 2 + least // 2
            self.add(self.trunk, x - half, low, x + half, high)
            if net in PORTS:
                self.design.append(Pin(xy=np.array([[x - half, low], [x + half, high]]), layer=[self.trunk, "pin"],
                                       netname=net, name=net))

    def order(self, layer):
        return self.kit.metal_stack.index(layer)

    def rail_cut(self, x, y):
        """A cut from the rail up to the trunk metal at (x, y), on a rail pad; returns the pad's half width."""
        _, size, _, below, _ = self.kit.cut_rules(self.rail, self.trunk)
        short = self.kit.cut_short(self.rail, self.trunk)[0]
        half = size // 2 + below
        self.add(self.rail, x - half, y - size // 2 - short, x + half, y + size // 2 + short)
        via_cut(self.kit, self.rail, self.trunk, x, y, self.design, pads=False)
        return half

    def ring(self):
        low, high = extent(self.design)
        offset = RING_CLEARANCE - low
        offset -= offset % self.kit.mfg_grid
        width = int(high[0] - low[0]) + 2 * RING_CLEARANCE
        height = int(high[1] - low[1]) + 2 * RING_CLEARANCE
        width += -width % self.kit.mfg_grid
        height += -height % self.kit.mfg_grid
        moved = Design(name=self.name)
        moved.append(VirtualInstance(xy=np.array(offset), libname="giaprimlib", cellname=f"{self.name}_core",
                                     native_elements={key: item for key, item in self.design.elements.items()
                                                      if key not in self.design.pins
                                                      and key not in self.design.texts}, name="core"))
        for pin in self.design.pins.values():
            pin.xy = pin.xy + offset
            moved.append(pin)
        for text in self.design.texts.values():
            moved.append(Text(xy=np.asarray(text.xy) + offset, layer=text.layer, text=text.text))
        guardring.generate(self.kit, "p", width, height, design=moved)
        del moved.elements["B"]
        moved.pins.pop("B", None)

        # Join the ring to the VSS trunk at the ring's bottom side
        x = self.trunks["VSS"] + int(offset[0])
        vss = [item for item in moved.pins.values() if item.netname == "VSS"][0].xy
        middle = -self.kit.tap_height("p") // 2
        self.design = moved
        self.add(self.trunk, x - self.trunk_width // 2, middle, x + self.trunk_width // 2, int(vss[0][1]) + self.kit.mfg_grid)
        via_stack(self.kit, self.kit.body_layer, self.trunk, x, middle, moved)
        return moved


def generate(kit, name, ota, unit_length):
    layout = Layout(kit, name, ota, unit_length)
    layout.build()
    return layout.design
