# SKY130 technology package

import numpy as np
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits.base import Kit, rect, snap_up
from giaprimlib.kits.sky130.rules import rule


class Sky130(Kit):
    name = "sky130"
    pdk = "sky130"
    mfg_grid = 5
    min_width = 420
    min_length = 150
    width_step = 5
    devices = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

    layers = {
        ("nwell", "drawing"): (64, 20),
        ("diff", "drawing"): (65, 20),
        ("tap", "drawing"): (65, 44),
        ("poly", "drawing"): (66, 20),
        ("licon", "drawing"): (66, 44),
        ("npc", "drawing"): (95, 20),
        ("nsdm", "drawing"): (93, 44),
        ("psdm", "drawing"): (94, 20),
        ("li1", "drawing"): (67, 20),
        ("li1", "pin"): (67, 16),
        ("li1", "label"): (67, 5),
        ("mcon", "drawing"): (67, 44),
        ("met1", "drawing"): (68, 20),
        ("met1", "pin"): (68, 16),
        ("met1", "label"): (68, 5),
        ("via", "drawing"): (68, 44),
        ("met2", "drawing"): (69, 20),
        ("met2", "pin"): (69, 16),
        ("met2", "label"): (69, 5),
        ("via2", "drawing"): (69, 44),
        ("met3", "drawing"): (70, 20),
        ("met3", "pin"): (70, 16),
        ("met3", "label"): (70, 5),
        ("boundary", "drawing"): (235, 4),
    }

    # Routing widths and the pitch of horizontal met1 tracks
    li1_width = 170
    met1_width = 230
    met1_pitch = 400
    met2_width = 200

    strip_layer = "li1"
    rail_layer = "met1"
    body_layer = "met1"
    well_layer = "nwell"
    well_margin = 180
    rail_pitch = met1_pitch
    metals = ("li1", "met1", "met2", "met3")
    ring_layers = ("tap", "li1", "met1")

    def __init__(self):
        self.licon = rule("licon.size")
        self.mcon = rule("mcon.size")
        self.via_cut = rule("via.size")
        self.cut = self.mcon

    # MOS row geometry

    def mos_geometry(self, kind, w, l, nf):
        if kind not in ("n", "p"):
            raise DesignError(f"device type must be 'n' or 'p', got {kind!r}")
        self.check_size(w, l, nf)
        gap = self.licon + 2 * rule("licon.11")
        head = max(l, self.licon + 2 * rule("licon.8"))
        pitch = snap_up(max(l + gap, head + rule("poly.2")), 2 * self.mfg_grid)
        if (pitch - l) % 10:
            pitch += self.mfg_grid
        first = self.licon // 2 + rule("licon.5a") + self.mfg_grid
        end = first + (pitch - l) // 2
        length = 2 * end + nf * l + (nf - 1) * (pitch - l)
        strips = [first + index * pitch for index in range(nf + 1)]
        gates = [end + index * pitch + l // 2 for index in range(nf)]

        # Contact column inside each strip
        edge = rule("licon.5c")
        step = self.licon + rule("licon.2")
        count = max(1, (w - 2 * edge + rule("licon.2")) // step)
        span = count * step - rule("licon.2")
        bottom = (w - span) // 2
        bottom -= bottom % self.mfg_grid
        contacts = [bottom + index * step for index in range(count)]

        head_bottom = w + rule("licon.14")
        return {
            "pitch": pitch, "length": length, "strips": strips, "gates": gates, "end": end,
            "contacts": contacts, "head": head,
            "strip_span": (contacts[0] - rule("li.5"), contacts[-1] + self.licon + rule("li.5")),
            "head_licon": head_bottom,
            "pad": (head_bottom - rule("li.5") - self.mfg_grid, head_bottom + self.licon + rule("li.5") + self.mfg_grid),
            "poly": (-rule("poly.8"), head_bottom + self.licon + rule("licon.8a")),
        }

    def mos_template(self):
        def draw(params):
            kind, w, l, nf = params["type"], params["w"], params["l"], params["nf"]
            geo = self.mos_geometry(kind, w, l, nf)
            half = self.licon // 2
            elements = {}
            pins = {}
            elements["diff"] = rect("diff", 0, 0, geo["length"], w)
            implant = "nsdm" if kind == "n" else "psdm"
            enclosure = rule("nsd.5a")
            elements["implant"] = rect(implant, -enclosure, -enclosure, geo["length"] + enclosure, w + enclosure)
            if kind == "p":
                well = rule("diff/tap.8")
                elements["nwell"] = rect("nwell", -well, -well, geo["length"] + well, w + well)

            # Source and drain strips
            for index, x in enumerate(geo["strips"]):
                for number, y in enumerate(geo["contacts"]):
                    elements[f"licon_s{index}_{number}"] = rect("licon", x - half, y, x + half, y + self.licon)
                strip = rect("li1", x - half, geo["strip_span"][0], x + half, geo["strip_span"][1])
                elements[f"li_s{index}"] = strip
                pins[f"S{index}"] = Pin(xy=strip.xy.copy(), layer=["li1", "drawing"], netname=f"S{index}")

            # Gates with their contact heads
            poly_bottom, poly_top = geo["poly"]
            head_half = geo["head"] // 2
            for index, x in enumerate(geo["gates"]):
                elements[f"poly_{index}"] = rect("poly", x - l // 2, poly_bottom, x + l // 2, poly_top)
                elements[f"head_{index}"] = rect("poly", x - head_half, geo["head_licon"] - rule("licon.8a"),
                                                 x + head_half, poly_top)
                elements[f"licon_g{index}"] = rect("licon", x - half, geo["head_licon"], x + half,
                                                   geo["head_licon"] + self.licon)
                pad = rect("li1", x - half, geo["pad"][0], x + half, geo["pad"][1])
                elements[f"li_g{index}"] = pad
                pins[f"G{index}"] = Pin(xy=pad.xy.copy(), layer=["li1", "drawing"], netname=f"G{index}")
            npc = rule("licon.15")
            elements["npc"] = rect("npc", geo["gates"][0] - half - npc, geo["head_licon"] - npc,
                                   geo["gates"][-1] + half + npc, geo["head_licon"] + self.licon + npc)
            return elements, pins, self.mos_bbox(params)

        return self.template("mos", self.mos_bbox, draw)

    def mos_bbox(self, params):
        geo = self.mos_geometry(params["type"], params["w"], params["l"], params["nf"])
        return np.array([[0, geo["poly"][0]], [geo["length"], geo["poly"][1]]])

    # Tap strip

    def tap_height(self, kind="p"):
        return self.licon + 2 * 85

    def tap_template(self):
        """A strip of substrate ('p') or n-well ('n') tap along x or y, contacted through li1 to met1."""
        def geometry(params):
            length, margin = params["length"], params.get("margin", rule("licon.7"))
            if length < 2 * margin + self.licon:
                raise DesignError(f"tap strip of {length} nm is too short for one contact")
            return length, margin

        def draw(params):
            kind, axis = params["type"], params.get("axis", "x")
            length, margin = geometry(params)
            height = self.tap_height(kind)
            elements = {}

            def place(key, layer, a0, b0, a1, b1):
                if axis == "x":
                    elements[key] = rect(layer, a0, b0, a1, b1)
                else:
                    elements[key] = rect(layer, b0, a0, b1, a1)
                return elements[key]

            enclosure = rule("nsd.5a")
            place("tap", "tap", 0, 0, length, height)
            place("implant", "psdm" if kind == "p" else "nsdm", -enclosure, -enclosure, length + enclosure, height + enclosure)
            if kind == "n":
                well = rule("diff/tap.8")
                place("nwell", "nwell", -well, -well, length + well, height + well)
            half = self.licon // 2
            middle = height // 2
            step = self.licon + rule("licon.2")
            count = (length - 2 * margin + rule("licon.2")) // step
            start = (length - (count * step - rule("licon.2"))) // 2
            start -= start % self.mfg_grid
            for index in range(count):
                a = start + index * step
                place(f"licon_{index}", "licon", a, middle - half, a + self.licon, middle + half)
            step = self.mcon + rule("ct.2")
            count = (length - 2 * margin + rule("ct.2")) // step
            start = (length - (count * step - rule("ct.2"))) // 2
            start -= start % self.mfg_grid
            for index in range(count):
                a = start + index * step
                place(f"mcon_{index}", "mcon", a, middle - half, a + self.mcon, middle + half)
            place("li1", "li1", 0, middle - half, length, middle + half)
            metal = place("met1", "met1", 0, middle - half - rule("m1.4"), length, middle + half + rule("m1.4"))
            pins = {"B": Pin(xy=metal.xy.copy(), layer=["met1", "drawing"], netname="B")}
            return elements, pins, bbox(params)

        def bbox(params):
            length, _ = geometry(params)
            height = self.tap_height(params["type"])
            if params.get("axis", "x") == "x":
                return np.array([[0, 0], [length, height]])
            return np.array([[0, 0], [height, length]])

        return self.template("tap", bbox, draw)

    # Vias, centred on the grid point

    def via_template(self, lower):
        if lower == "li1":
            cut, size, below, above = "mcon", self.mcon, (rule("ct.4"), rule("ct.4")), (rule("m1.4"), rule("m1.5"))
            layers = ("li1", "met1")
        elif lower == "met1":
            cut, size, below, above = "via", self.via_cut, (rule("via.4a"), rule("via.5a")), (rule("m2.4"), rule("m2.5"))
            layers = ("met1", "met2")
        else:
            raise DesignError(f"no via above {lower} on sky130")
        half = size // 2

        def draw(params):
            orient = (params or {}).get("orient", "x")
            elements = {"cut": rect(cut, -half, -half, half, half)}
            for key, layer, (small, large) in (("lower", layers[0], below), ("upper", layers[1], above)):
                dx, dy = (large, small) if orient == "x" else (small, large)
                elements[key] = rect(layer, -half - dx, -half - dy, half + dx, half + dy)
            return elements, {}, np.array([[-half, -half], [half, half]])

        return self.template(f"via_{lower}", lambda params: np.array([[-half, -half], [half, half]]), draw)

    def strap(self, x, rail, top):
        """met1 over a li1 strip from its rail via at y = rail up to top, with mcons along it."""
        half = self.mcon // 2
        step = self.mcon + rule("ct.2")
        start = rail + half + rule("ct.2")
        count = max(0, (top - start - self.mcon) // step + 1)
        shapes = [rect("mcon", x - half, start + index * step, x + half, start + index * step + self.mcon)
                  for index in range(count)]
        end = max(start + (count - 1) * step + self.mcon + rule("m1.5"), rail + half + rule("m1.5"))
        shapes.append(rect("met1", x - half - rule("m1.4"), rail - half - rule("m1.5"), x + half + rule("m1.4"), end))
        return shapes

    def lower_grid(self, name, xs, ys):
        """li1 vertical and met1 horizontal tracks, joined by mcon."""
        return self.routing_grid(name, xs, ys, ("li1", self.li1_width, self.mcon // 2),
                                 ("met1", self.met1_width, self.mcon // 2 + rule("m1.5")), self.via_template("li1"))


KIT = Sky130()
