# SG13G2 technology package

import math

import numpy as np

from giaprimlib import DesignError
from giaprimlib.kits.base import Kit, rect, snap_up
from giaprimlib.kits.sg13g2.rules import rule

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}


class Sg13g2(Kit):
    name = "sg13g2"
    pdk = "ihp-sg13g2"
    devices = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
    size_unit = "u"

    layers = {
        ("Activ", "drawing"): (1, 0),
        ("GatPoly", "drawing"): (5, 0),
        ("Cont", "drawing"): (6, 0),
        ("nSD", "drawing"): (7, 0),
        ("pSD", "drawing"): (14, 0),
        ("NWell", "drawing"): (31, 0),
        ("Metal1", "drawing"): (8, 0),
        ("Metal1", "pin"): (8, 2),
        ("Metal1", "label"): (8, 25),
        ("Via1", "drawing"): (19, 0),
        ("Metal2", "drawing"): (10, 0),
        ("Metal2", "pin"): (10, 2),
        ("Metal2", "label"): (10, 25),
        ("Via2", "drawing"): (29, 0),
        ("Metal3", "drawing"): (30, 0),
        ("Metal3", "pin"): (30, 2),
        ("Metal3", "label"): (30, 25),
        ("Via3", "drawing"): (49, 0),
        ("Metal4", "drawing"): (50, 0),
        ("Metal4", "pin"): (50, 2),
        ("Metal4", "label"): (50, 25),
        ("Via4", "drawing"): (66, 0),
        ("Metal5", "drawing"): (67, 0),
        ("Metal5", "pin"): (67, 2),
        ("Metal5", "label"): (67, 25),
        ("MIM", "drawing"): (36, 0),
        ("Vmim", "drawing"): (129, 0),
        ("TopVia1", "drawing"): (125, 0),
        ("TopMetal1", "drawing"): (126, 0),
        ("TopMetal1", "pin"): (126, 2),
        ("TopMetal1", "label"): (126, 25),
        ("SalBlock", "drawing"): (28, 0),
        ("EXTBlock", "drawing"): (111, 0),
        ("PolyRes", "drawing"): (128, 0),
        ("boundary", "drawing"): (189, 0),
        ("text", "drawing"): (63, 0),
    }

    mim_model = "cap_cmim"

    # Element letters of the CDL view, as the kit's KLayout LVS reader takes them
    cdl_elements = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rhigh": "R", "cap_cmim": "C"}

    # MIM array layers: plate and top metal, the buses and joins of each plate and the plate cut
    mim_layers = {"mim": "MIM", "plate": "Metal5", "top": "TopMetal1", "plate_cut": "Vmim", "landing": "Metal4",
                  "track": "Metal3", "top_join": "Metal5"}
    metal_stack = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

    strip_layer = "Metal1"
    rail_layer = "Metal2"
    body_layer = "Metal1"
    well_layer = "NWell"
    metals = (*METALS, "Metal5", "TopMetal1")
    mos_layers = {"diff": "Activ", "poly": "GatPoly", "contact": "Cont"}
    ring_layers = ("Activ", "Metal1")
    check_layers = {"diff": "Activ", "tap": "Activ", "poly": "GatPoly",
                    "stack": ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                              "Metal5", "TopVia1", "TopMetal1"),
                    "mim": ("MIM", "Vmim", "TopMetal1"), "plate": "Metal5"}

    def __init__(self):
        self.mfg_grid = round(rule("grid"))
        self.min_length = rule("Gat.a")
        self.width_step = 10
        self.contact = rule("Cnt.a")
        self.cut = self.contact
        self.tap_margin = rule("Cnt.c")
        # One contact column across the finger sets the template's narrowest finger
        self.min_width = self.contact + 2 * rule("Cnt.c")
        self.well_margin = rule("NW.c")
        self.widths = {"Metal1": rule("M1.a"), "Metal2": rule("Mn.a"), "Metal3": rule("Mn.a"), "Metal4": rule("Mn.a")}
        self.rail_pitch = snap_up(rule("Mn.a") + rule("Mn.b"), 10)
        # Between the instances of a block, and between two n-wells on one net (NW.b) or on two (NW.b1)
        self.block_gap = 600
        self.block_well_gap = max(self.block_gap, snap_up(rule("NW.b"), 10))
        self.block_well_split = snap_up(rule("NW.b1"), 10)
        # The ring's implant reaches inward, so content keeps pSD.b from it
        self.block_clearance = snap_up(rule("pSD.b") + rule("pSD.c1"), 10)

    # MOS row geometry

    def mos_geometry(self, kind, w, l, nf):
        if kind not in ("n", "p"):
            raise DesignError(f"device type must be 'n' or 'p', got {kind!r}")
        self.check_size(w, l, nf)
        cont = self.contact
        gap = cont + 2 * rule("Cnt.f")
        head = max(l, cont + 2 * rule("Cnt.d"))

        # Keep a gate pad clear of the strip metal beside it, corner to corner
        pitch = snap_up(max(l + gap, head + rule("Gat.b"), 2 * (cont + rule("M1.b"))), 2 * self.width_step)
        first = cont // 2 + rule("Cnt.c")
        end = first + (pitch - l) // 2
        length = 2 * end + nf * l + (nf - 1) * (pitch - l)
        strips = [first + index * pitch for index in range(nf + 1)]
        gates = [end + index * pitch + l // 2 for index in range(nf)]

        # Contact column inside each strip
        edge = rule("Cnt.c")
        step = cont + rule("Cnt.b")
        count = max(1, (w - 2 * edge + rule("Cnt.b")) // step)
        span = count * step - rule("Cnt.b")
        bottom = (w - span) // 2
        bottom -= bottom % self.mfg_grid
        contacts = [bottom + index * step for index in range(count)]

        cap = rule("M1.c1")
        head_bottom = w + rule("Cnt.e")
        return {
            "pitch": pitch, "length": length, "strips": strips, "gates": gates, "end": end,
            "contacts": contacts, "head": head,
            "strip_span": (contacts[0] - cap, contacts[-1] + cont + cap),
            "head_contact": head_bottom,
            "head_poly": head_bottom - rule("Cnt.d"),
            "pad": (head_bottom - cap, head_bottom + cont + cap),
            "poly": (-rule("Gat.c"), head_bottom + cont + rule("Cnt.d")),
        }

    def mos_extras(self, kind, w, geo):
        if kind == "n":
            return {}
        implant, well, length = rule("pSD.i"), self.well_margin, geo["length"]
        return {"implant": rect("pSD", -implant, -implant, length + implant, w + implant),
                "nwell": rect("NWell", -well, -well, length + well, w + well)}

    # Tap strip

    def tap_height(self, kind="p"):
        # An n-well tap narrower than NBL.a is refused by the kit's deck
        if kind == "n":
            return rule("NBL.a")
        return self.contact + 2 * rule("Cnt.c")

    def tap_shapes(self, kind, length, margin, height):
        """Activ with its implant or well, and Conts to Metal1, along x."""
        shapes = [("tap", "Activ", 0, 0, length, height)]
        if kind == "p":
            implant = rule("pSD.c1")
            shapes.append(("implant", "pSD", -implant, -implant, length + implant, height + implant))
        else:
            well = rule("NW.e")
            shapes.append(("nwell", "NWell", -well, -well, length + well, height + well))
        half = self.contact // 2
        middle = height // 2
        for index, a in enumerate(self.contact_row(length, margin, self.contact, rule("Cnt.b"))):
            shapes.append((f"cont_{index}", "Cont", a, middle - half, a + self.contact, middle + half))
        cover = rule("Cnt.c")
        shapes.append(("metal", "Metal1", 0, middle - half - cover, length, middle + half + cover))
        return shapes

    # Vias, centred on the grid point

    def via_template(self, lower):
        """The via from a metal to the next, with each metal's end cap along its own track direction."""
        if lower not in CUTS:
            raise DesignError(f"no via above {lower} on sg13g2")
        upper = METALS[METALS.index(lower) + 1]
        cut = CUTS[lower]
        size = rule("V1.a") if cut == "Via1" else rule("Vn.a")
        enclose = {"Metal1": (rule("V1.c"), rule("V1.c1"))}
        below = enclose.get(lower, (rule("Vn.c"), rule("Vn.c1")))
        above = (rule("Vn.c"), rule("Vn.c1"))
        half = size // 2

        def pad(layer, side, cap):
            # Metal1 and Metal3 run vertically, Metal2 and Metal4 horizontally
            if METALS.index(layer) % 2 == 0:
                return rect(layer, -half - side, -half - cap, half + side, half + cap)
            return rect(layer, -half - cap, -half - side, half + cap, half + side)

        def draw(params):
            elements = {"cut": rect(cut, -half, -half, half, half),
                        "lower": pad(lower, *below), "upper": pad(upper, *above)}
            return elements, {}, np.array([[-half, -half], [half, half]])

        return self.template(f"via_{lower}", lambda params: np.array([[-half, -half], [half, half]]), draw)

    def metal_rules(self, layer):
        """Width, space and area (nm, nm2) of a routing metal."""
        if layer == "Metal1":
            return rule("M1.a"), rule("M1.b"), rule("M1.d") * 1000
        if layer == "TopMetal1":
            return rule("TM1.a"), rule("TM1.b"), 0
        return rule("Mn.a"), rule("Mn.e"), rule("Mn.d") * 1000

    def cut_rules(self, lower, upper):
        """Cut layer, size, space and the enclosures by the lower and upper metal (nm) between two metals."""
        stack = self.metal_stack
        if lower not in stack or stack.index(upper) != stack.index(lower) + 1:
            raise DesignError(f"no cut between {lower} and {upper} on sg13g2")
        if upper == "TopMetal1":
            return "TopVia1", rule("TV1.a"), rule("TV1.b"), rule("TV1.c"), rule("TV1.d")
        if lower == "Metal1":
            return "Via1", rule("V1.a"), rule("V1.b"), rule("V1.c1"), rule("Vn.c1")
        return f"Via{stack.index(upper)}", rule("Vn.a"), rule("Vn.b"), rule("Vn.c1"), rule("Vn.c1")

    def cut_short(self, lower, upper):
        """The smaller enclosures (nm) of a cut between two metals, by the lower and the upper metal."""
        self.cut_rules(lower, upper)
        if upper == "TopMetal1":
            return rule("TV1.c"), rule("TV1.d")
        if lower == "Metal1":
            return rule("V1.c"), rule("Vn.c")
        return rule("Vn.c"), rule("Vn.c")

    def mim_rules(self):
        """MIM unit numbers (nm): least side, plate enclosure, plate cut size, space and enclosure by the MIM,
        and the space that separates two plates."""
        # A side of MIM.a alone gives 1.2996 um2, under MIM.f
        side = max(rule("Mim.a"), snap_up(math.ceil((rule("Mim.f") * 1000) ** 0.5), self.mfg_grid))

        # The kit's own MIM spaces its plate cuts at twice TV1.b
        # Plates are wider than 10 um, so two of them keep the wide-metal space; the kit states no
        # space from a Metal5 cut to the MIM, so that cut keeps to the plate's own enclosure band
        return {"side": side, "plate_enclosure": rule("Mim.c"), "cut": rule("TV1.a"),
                "cut_space": 2 * rule("TV1.b"), "cut_enclosure": rule("Mim.d"), "top_enclosure": rule("TV1.d"),
                "plate_space": rule("Mn.f"), "mim_space": rule("Mim.b"), "top_to_mim": rule("Mim.e"),
                # The kit's deck holds TM1.a to TM1.d only: no wider space beside wide TopMetal1
                "plate_via_clear": 0, "top_via_clear": rule("Mim.e"), "dummy_width": rule("Mim.a"),
                "wide_space": 0}

    # Unit resistor: rhigh at its least width, one contact in each head because Rhi.d holds every head
    # contact at exactly its distance from the SalBlock
    res_model = "rhigh"

    @property
    def res_width(self):
        return rule("Rhi.a")

    def res_rules(self):
        """Strip pitch, head length and the least body length (nm) of the unit resistor."""
        head = rule("Cnt.d") + self.contact + rule("Rhi.d")
        pitch = snap_up(self.res_width + max(rule("Sal.b"), rule("Gat.b"), 2 * rule("Sal.d")), 10)
        return {"pitch": max(pitch, 1000), "head": head, "least": rule("Rhi.f")}

    def res_unit(self, length):
        """Shapes of one strip centred on x = 0 from y = 0, and its two head pads (bottom, top)."""
        head = self.res_rules()["head"]
        half = self.res_width // 2
        cut = self.contact // 2
        top = 2 * head + length
        shapes = [rect("GatPoly", -half, 0, half, top), rect("PolyRes", -half, head, half, head + length)]
        pads = []
        for start, sign in ((0, 1), (top, -1)):
            first = start + sign * rule("Cnt.d")
            places = [first]
            for place in places:
                low = min(place, place + sign * self.contact)
                shapes.append(rect("Cont", -cut, low, cut, low + self.contact))
            ends = sorted((start + sign * (rule("Cnt.d") - rule("M1.c1")),
                           places[-1] + sign * (self.contact + rule("M1.c1"))))
            pad = rect("Metal1", -cut, ends[0], cut, ends[1])
            shapes.append(pad)
            pads.append(pad)
        return shapes, pads

    def res_cover(self, x0, y0, x1, y1):
        head = self.res_rules()["head"]
        margin = max(rule("Rhi.c"), rule("EXTB.a"))
        shapes = [rect(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin) for layer in ("pSD", "nSD", "EXTBlock")]
        shapes.append(rect("SalBlock", x0 - rule("Sal.c"), y0 + head, x1 + rule("Sal.c"), y1 - head))
        return shapes

    def res_size(self, length):
        return f"w={self.res_width / 1000:g}u l={length / 1000:g}u"

    def strap(self, x, rail, top):
        """The strips are Metal1 already, so a strip needs no strap."""
        return []

    def metal_grid(self, name, lower, xs, ys):
        """Tracks of a metal and the one above it, joined by their via; odd metals run vertically."""
        if lower not in CUTS:
            raise DesignError(f"no routing grid above {lower} on sg13g2")
        upper = METALS[METALS.index(lower) + 1]
        via = self.via_template(lower)
        cap = (rule("V1.a") if lower == "Metal1" else rule("Vn.a")) // 2 + rule("Vn.c1")
        first, second = (lower, self.widths[lower], cap), (upper, self.widths[upper], cap)
        vertical, horizontal = (first, second) if METALS.index(lower) % 2 == 0 else (second, first)
        return self.routing_grid(name, xs, ys, vertical, horizontal, via)

    def lower_grid(self, name, xs, ys):
        """Metal1 vertical and Metal2 horizontal tracks, joined by Via1."""
        return self.metal_grid(name, "Metal1", xs, ys)


KIT = Sg13g2()
