# SKY130 technology package

import numpy as np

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
        ("via3", "drawing"): (70, 44),
        ("met4", "drawing"): (71, 20),
        ("met4", "pin"): (71, 16),
        ("met4", "label"): (71, 5),
        ("capm", "drawing"): (89, 44),
        ("polyres", "drawing"): (66, 13),
        ("urpm", "drawing"): (79, 20),
        ("boundary", "drawing"): (235, 4),
        ("text", "drawing"): (83, 44),
    }

    mim_model = "sky130_fd_pr__cap_mim_m3_1"

    # MIM array layers: plate and top metal, the buses and joins of each plate and the plate cut
    mim_layers = {"mim": "capm", "plate": "met3", "top": "met4", "plate_cut": "via3", "landing": "met2",
                  "track": "met1", "top_join": "met3"}
    metal_stack = ("met1", "met2", "met3", "met4")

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
    metals = ("li1", "met1", "met2", "met3", "met4")
    mos_layers = {"diff": "diff", "poly": "poly", "contact": "licon"}
    ring_layers = ("tap", "li1", "met1")
    check_layers = {"diff": "diff", "tap": "tap", "poly": "poly",
                    "stack": ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"),
                    "mim": ("capm", "via3", "met4"), "plate": "met3"}

    def __init__(self):
        self.licon = rule("licon.size")
        self.mcon = rule("mcon.size")
        self.via_cut = rule("via.size")
        self.cut = self.mcon
        self.contact = self.licon
        self.tap_margin = rule("licon.7")
        # Between the instances of a block: two resistor arrays side by side keep urpm.2, their markers lying
        # about 0.22 um inside their outlines; two n-wells keep nwell.2a whatever their nets
        self.block_gap = 600
        self.block_well_gap = snap_up(rule("nwell.2a"), 10)
        self.block_well_split = self.block_well_gap
        # The ring's implant reaches inward, so content keeps psdm.1 from it
        self.block_clearance = snap_up(rule("psdm.1") + rule("nsd.5a"), 10)

    # MOS row geometry

    def mos_geometry(self, kind, w, l, nf):
        if kind not in ("n", "p"):
            raise DesignError(f"device type must be 'n' or 'p', got {kind!r}")
        self.check_size(w, l, nf)
        gap = self.licon + 2 * rule("licon.11")
        head = max(l, self.licon + 2 * rule("licon.8"))
        # Keep a gate pad clear of the li1 strip beside it, corner to corner
        pitch = snap_up(max(l + gap, head + rule("poly.2"), 2 * (self.licon + rule("li.3"))), 2 * self.mfg_grid)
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

        head_bottom = w + (rule("licon.14") if kind == "n" else rule("licon.9+psdm.5a"))
        return {
            "pitch": pitch, "length": length, "strips": strips, "gates": gates, "end": end,
            "contacts": contacts, "head": head,
            "strip_span": (contacts[0] - rule("li.5"), contacts[-1] + self.licon + rule("li.5")),
            "head_contact": head_bottom,
            "head_poly": head_bottom - rule("licon.8a"),
            "pad": (head_bottom - rule("li.5") - self.mfg_grid, head_bottom + self.licon + rule("li.5") + self.mfg_grid),
            "poly": (-rule("poly.8"), head_bottom + self.licon + rule("licon.8a")),
        }

    def mos_extras(self, kind, w, geo):
        half = self.licon // 2
        length = geo["length"]
        implant = rule("nsd.5a")
        shapes = {"implant": rect("nsdm" if kind == "n" else "psdm", -implant, -implant, length + implant, w + implant)}
        if kind == "p":
            well = rule("diff/tap.8")
            shapes["nwell"] = rect("nwell", -well, -well, length + well, w + well)
        npc = rule("licon.15")
        shapes["npc"] = rect("npc", geo["gates"][0] - half - npc, geo["head_contact"] - npc,
                             geo["gates"][-1] + half + npc, geo["head_contact"] + self.licon + npc)
        return shapes

    # Tap strip

    def tap_height(self, kind="p"):
        return self.licon + 2 * 85

    def tap_shapes(self, kind, length, margin, height):
        """Tap, implant, well, licons to li1 and mcons to met1, along x."""
        enclosure = rule("nsd.5a")
        half = self.licon // 2
        middle = height // 2
        shapes = [("tap", "tap", 0, 0, length, height),
                  ("implant", "psdm" if kind == "p" else "nsdm", -enclosure, -enclosure, length + enclosure,
                   height + enclosure)]
        if kind == "n":
            well = rule("diff/tap.8")
            shapes.append(("nwell", "nwell", -well, -well, length + well, height + well))
        for index, a in enumerate(self.contact_row(length, margin, self.licon, rule("licon.2"))):
            shapes.append((f"licon_{index}", "licon", a, middle - half, a + self.licon, middle + half))
        for index, a in enumerate(self.contact_row(length, margin, self.mcon, rule("ct.2"))):
            shapes.append((f"mcon_{index}", "mcon", a, middle - half, a + self.mcon, middle + half))
        shapes.append(("li1", "li1", 0, middle - half, length, middle + half))
        shapes.append(("metal", "met1", 0, middle - half - rule("m1.4"), length, middle + half + rule("m1.4")))
        return shapes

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

    def metal_rules(self, layer):
        """Width, space and area (nm, nm2) of a routing metal."""
        return {"met1": (rule("m1.1"), rule("m1.2"), 83000), "met2": (rule("m2.1"), rule("m2.2"), rule("met2.6")),
                "met3": (rule("m3.1"), rule("m3.2"), rule("met3.6")),
                "met4": (rule("m4.1"), rule("m4.2"), rule("met4.4a"))}[layer]

    def cut_rules(self, lower, upper):
        """Cut layer, size, space and the enclosures by the lower and upper metal (nm) between two metals."""
        table = {("met1", "met2"): ("via", rule("via.1a_a"), rule("via.2"), rule("via.5a"), rule("m2.5")),
                 ("met2", "met3"): ("via2", rule("via2.1a_a"), rule("via2.2"), rule("via2.5"), rule("m3.4")),
                 ("met3", "met4"): ("via3", rule("via3.1_a"), rule("via3.2"), rule("via3.5"), rule("m4.3"))}
        if (lower, upper) not in table:
            raise DesignError(f"no cut between {lower} and {upper} on sky130")
        return table[(lower, upper)]

    def cut_short(self, lower, upper):
        """The smaller enclosures (nm) of a cut between two metals, by the lower and the upper metal."""
        table = {("met1", "met2"): (rule("via.4a"), rule("m2.4")), ("met2", "met3"): (rule("via2.4"), rule("m3.4")),
                 ("met3", "met4"): (rule("via3.4"), rule("m4.3"))}
        if (lower, upper) not in table:
            raise DesignError(f"no cut between {lower} and {upper} on sky130")
        return table[(lower, upper)]

    def mim_rules(self):
        """MIM unit numbers (nm): least side, plate enclosure, plate cut size, space and enclosure by the MIM,
        and the space that separates two plates."""
        # Magic states the via2 and via3 spaces to the MIM less the cut's own enclosure
        return {"side": rule("capm.1"), "plate_enclosure": rule("capm.3"), "cut": rule("via3.1_a"),
                "cut_space": rule("via3.2"), "cut_enclosure": rule("capm.4"), "top_enclosure": rule("via3.5"),
                "plate_space": rule("capm.2b"), "mim_space": rule("capm.2a"), "top_to_mim": 0,
                "plate_via_clear": rule("capm.8-via2.4") + rule("via2.4"), "top_via_clear": rule("capm.5"),
                "dummy_width": rule("capm.1"), "wide_space": rule("m4.5ab")}

    # Unit resistor: xhigh_po at its narrowest model width, heads contacted to li1
    res_model = "sky130_fd_pr__res_xhigh_po_0p35"
    res_width = 350

    def res_rules(self):
        """Strip pitch, head length and the least body length (nm) of the unit resistor."""
        pitch = snap_up(max(self.res_width + rule("poly.2"), self.res_width + rule("li.3"), 2 * self.li1_width + 2 * rule("li.3")), 10)
        return {"pitch": max(pitch, 600), "head": rule("licon.1c+li.5"), "least": rule("poly.2")}

    def res_unit(self, length):
        """Shapes of one strip centred on x = 0 from y = 0, and its two head pads (bottom, top).

        The model's length runs to the head contacts, li.5 into each head, so the body between the
        heads is that much shorter.
        """
        head = rule("licon.1c+li.5")
        half = self.res_width // 2
        edge = rule("li.5")
        cut, along = rule("licon.1b+2*li.5") - 2 * edge, head - 2 * edge
        body = length - 2 * edge
        top = 2 * head + body
        shapes = [rect("poly", -half, 0, half, top),
                  rect("polyres", -half, head - edge, half, head + body + edge)]
        pads = []
        for start in (0, head + body):
            shapes.append(rect("licon", -cut // 2, start + edge, cut // 2, start + edge + along))
            pad = rect("li1", -half, start, half, start + head)
            shapes.append(pad)
            pads.append(pad)
        return shapes, pads

    def res_cover(self, x0, y0, x1, y1):
        margin = rule("rpm.3")
        return [rect(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin) for layer in ("urpm", "psdm", "npc")]

    def res_size(self, length):
        return f"L={length / 1000:g}"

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
