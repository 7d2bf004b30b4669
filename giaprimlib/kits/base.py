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
    cut = None
    metals = ()
    ring_layers = ()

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
