# Kit description shared by the technology packages

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.grid.core import CircularMapping, CircularMappingArray
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from giaprimlib import DesignError


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])


def snap_up(value, grid):
    return -(-int(value) // grid) * grid


class Kit:
    """Layer map, grids and device templates of one PDK, in integer nanometres."""

    name = None
    mfg_grid = None
    layers = {}
    devices = {}
    min_width = None
    min_length = None
    width_step = None
    size_unit = ""

    # Layer roles: the strip metal over contacts, the rail metal, the tap metal and the well
    strip_layer = None
    rail_layer = None
    body_layer = None
    well_layer = None
    well_margin = None
    rail_pitch = None
    block_gap = None
    block_well_gap = None
    block_well_split = None
    block_clearance = None
    cut = None
    contact = None
    tap_margin = None
    mos_layers = {}
    metals = ()
    ring_layers = ()
    check_layers = {}

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise DesignError(f"{self.name} has no layer {name}/{purpose}") from None

    def check_size(self, w, l, nf):
        for label, value in (("finger width", w), ("length", l), ("finger count", nf)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise DesignError(f"{label} must be a whole number (nm for sizes), got {value!r}")
        if w < self.min_width:
            raise DesignError(f"finger width {w} nm is under the {self.name} minimum of {self.min_width} nm")
        if l < self.min_length:
            raise DesignError(f"length {l} nm is under the {self.name} minimum of {self.min_length} nm")
        if w % self.width_step or l % self.width_step:
            raise DesignError(f"finger width and length must be multiples of {self.width_step} nm on {self.name}")
        if nf < 1:
            raise DesignError(f"finger count must be at least 1, got {nf}")

    def placement_grid(self):
        """Instances are placed on the manufacturing grid."""
        grid = OneDimGrid(name="mfg", scope=[0, self.mfg_grid], elements=np.array([0]))
        return PlacementGrid(name="placement", vgrid=grid, hgrid=grid)

    def contact_row(self, length, margin, size, space):
        """Starts of a centred row of cuts along a strip of the given length."""
        step = size + space
        count = (length - 2 * margin + space) // step
        start = (length - (count * step - space)) // 2
        start -= start % self.mfg_grid
        return [start + index * step for index in range(count)]

    # MOS row

    def mos_template(self):
        """A row of nf fingers: diffusion, contacted strips in the strip metal and gates with contact heads."""
        def draw(params):
            kind, w, l, nf = params["type"], params["w"], params["l"], params["nf"]
            geo = self.mos_geometry(kind, w, l, nf)
            names = self.mos_layers
            half = self.contact // 2
            elements = {"diff": rect(names["diff"], 0, 0, geo["length"], w)}
            elements.update(self.mos_extras(kind, w, geo))
            pins = {}

            # Source and drain strips
            for index, x in enumerate(geo["strips"]):
                for number, y in enumerate(geo["contacts"]):
                    elements[f"contact_s{index}_{number}"] = rect(names["contact"], x - half, y, x + half,
                                                                  y + self.contact)
                strip = rect(self.strip_layer, x - half, geo["strip_span"][0], x + half, geo["strip_span"][1])
                elements[f"strip_{index}"] = strip
                pins[f"S{index}"] = Pin(xy=strip.xy.copy(), layer=[self.strip_layer, "drawing"], netname=f"S{index}")

            # Gates with their contact heads
            poly_bottom, poly_top = geo["poly"]
            head_half = geo["head"] // 2
            for index, x in enumerate(geo["gates"]):
                elements[f"poly_{index}"] = rect(names["poly"], x - l // 2, poly_bottom, x + l // 2, poly_top)
                elements[f"head_{index}"] = rect(names["poly"], x - head_half, geo["head_poly"], x + head_half, poly_top)
                elements[f"contact_g{index}"] = rect(names["contact"], x - half, geo["head_contact"], x + half,
                                                     geo["head_contact"] + self.contact)
                pad = rect(self.strip_layer, x - half, geo["pad"][0], x + half, geo["pad"][1])
                elements[f"pad_{index}"] = pad
                pins[f"G{index}"] = Pin(xy=pad.xy.copy(), layer=[self.strip_layer, "drawing"], netname=f"G{index}")
            return elements, pins, self.mos_bbox(params)

        return self.template("mos", self.mos_bbox, draw)

    def mos_bbox(self, params):
        geo = self.mos_geometry(params["type"], params["w"], params["l"], params["nf"])
        return np.array([[0, geo["poly"][0]], [geo["length"], geo["poly"][1]]])

    # Tap strip

    def tap_template(self):
        """A strip of substrate ('p') or n-well ('n') tap along x or y, contacted up to the body metal."""
        def geometry(params):
            length, margin = params["length"], params.get("margin", self.tap_margin)
            if length < 2 * margin + self.contact:
                raise DesignError(f"tap strip of {length} nm is too short for one contact")
            return length, margin

        def draw(params):
            kind, axis = params["type"], params.get("axis", "x")
            length, margin = geometry(params)
            elements = {}
            for key, layer, a0, b0, a1, b1 in self.tap_shapes(kind, length, margin, self.tap_height(kind)):
                elements[key] = rect(layer, a0, b0, a1, b1) if axis == "x" else rect(layer, b0, a0, b1, a1)
            metal = elements["metal"]
            pins = {"B": Pin(xy=metal.xy.copy(), layer=[self.body_layer, "drawing"], netname="B")}
            return elements, pins, bbox(params)

        def bbox(params):
            length, _ = geometry(params)
            height = self.tap_height(params["type"])
            if params.get("axis", "x") == "x":
                return np.array([[0, 0], [length, height]])
            return np.array([[0, 0], [height, length]])

        return self.template("tap", bbox, draw)

    def check_length(self, label, value, least, what=""):
        """A drawn length in nm: whole, at least least, and on the manufacturing grid."""
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise DesignError(f"{label} must be a whole number of nm, got {value!r}")
        if value < least:
            raise DesignError(f"{label} {value} nm is under the {self.name} minimum {what}of {least} nm")
        if value % self.mfg_grid:
            raise DesignError(f"{label} {value} nm is off the {self.mfg_grid} nm grid")

    def template(self, name, bbox, generate):
        """Wrap a drawing function as a laygo2 template."""
        def generate_instance(name=None, shape=None, pitch=None, transform="R0", params=None):
            elements, pins, box = generate(params)
            return VirtualInstance(xy=np.array([0, 0]), libname="giaprimlib", cellname=name or "unit",
                                   native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                                   unit_size=box[1] - box[0], pins=pins, name=name, params=params)

        def pins_only(params):
            return generate(params)[1]

        return UserDefinedTemplate(bbox_func=bbox, pins_func=pins_only, generate_func=generate_instance, name=name)

    def routing_grid(self, name, xs, ys, vertical, horizontal, via):
        """A routing grid over explicit track positions (nm), vertical and horizontal layers given as (layer, width, extension)."""
        span = 10 ** 9
        vgrid = OneDimGrid(name=f"{name}_x", scope=[0, span], elements=np.array(sorted(xs)))
        hgrid = OneDimGrid(name=f"{name}_y", scope=[0, span], elements=np.array(sorted(ys)))
        nx, ny = len(xs), len(ys)
        vlayer = CircularMapping(elements=np.array([[vertical[0], "drawing"]] * nx), dtype=object)
        hlayer = CircularMapping(elements=np.array([[horizontal[0], "drawing"]] * ny), dtype=object)
        pin_vlayer = CircularMapping(elements=np.array([[vertical[0], "pin"]] * nx), dtype=object)
        pin_hlayer = CircularMapping(elements=np.array([[horizontal[0], "pin"]] * ny), dtype=object)
        viamap = CircularMappingArray(elements=np.array([[via] * ny] * nx, dtype=object), dtype=object)
        return RoutingGrid(
            name=name, vgrid=vgrid, hgrid=hgrid,
            vwidth=CircularMapping(elements=np.array([vertical[1]] * nx)),
            hwidth=CircularMapping(elements=np.array([horizontal[1]] * ny)),
            vextension=CircularMapping(elements=np.array([vertical[2]] * nx)),
            hextension=CircularMapping(elements=np.array([horizontal[2]] * ny)),
            vlayer=vlayer, hlayer=hlayer, pin_vlayer=pin_vlayer, pin_hlayer=pin_hlayer,
            viamap=viamap, primary_grid="vertical",
            vextension0=CircularMapping(elements=np.array([vertical[2]] * nx)),
            hextension0=CircularMapping(elements=np.array([horizontal[2]] * ny)),
        )
