# Written cells for the layout tests

import klayout.db as kdb

from giaprimlib.cells import catalogue
from giaprimlib.layout.export import write_gds

# Resistor body markers; the poly under them is the body, not a conductor
RES_MARKERS = {"sky130": "polyres", "sg13g2": "PolyRes"}


def written(tmp_path, kit, name):
    """The cell written to GDS by the exporter and read back."""
    layout, _ = catalogue(kit)[name]
    path = tmp_path / f"{kit.name}_{name}.gds"
    write_gds(layout(kit), kit, path, cellname=name)
    result = kdb.Layout()
    result.read(str(path))
    return result


def merged(layout, kit, layer):
    """Merged shapes of one drawing layer of the top cell."""
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(layer)))).merged()


class Nets:
    """Nets of the drawn cell, named by the pin labels of its top cell."""

    def __init__(self, layout, kit):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
        names = kit.check_layers
        made = {}

        def drawn(name):
            if name not in made:
                index = layout.find_layer(*kit.layer(name))
                made[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
            return made[name]

        # Conductors below the first metal
        poly = drawn(names["poly"])
        marker = drawn(RES_MARKERS[kit.name])
        active = drawn(names["diff"]) + drawn(names["tap"])
        self.poly = poly - marker
        self.active = active - poly
        self.l2n.register(self.poly, "poly_conductor")
        self.l2n.register(self.active, "active_conductor")

        # Metal stack; a cut on the MIM joins the MIM to the top metal only
        stack = [drawn(name) for name in names["stack"]]
        mim_name, mim_cut_name, top_name = names["mim"]
        self.mim = drawn(mim_name)
        mim_cut = drawn(mim_cut_name)
        on_mim = mim_cut & self.mim
        self.l2n.register(on_mim, "cut_on_mim")
        if mim_cut_name in names["stack"]:
            index = names["stack"].index(mim_cut_name)
            stack[index] = stack[index] - self.mim
            self.l2n.register(stack[index], "cut_off_mim")
        self.layers = dict(zip(names["stack"], stack))
        for region in (self.poly, self.active, self.mim, on_mim, *stack):
            self.l2n.connect(region)
        for region in (self.poly, self.active):
            self.l2n.connect(region, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(self.mim, on_mim)
        self.l2n.connect(on_mim, self.layers[top_name])

        # Pin labels name the nets
        for name in names["stack"]:
            if (name, "label") in kit.layers:
                index = layout.find_layer(*kit.layer(name, "label"))
                if index is not None:
                    self.l2n.connect(self.layers[name], self.l2n.make_text_layer(index, f"{name}_label"))
        self.l2n.extract_netlist()

    def net(self, region, point):
        """The net under a point of a region, or None where the region has no shape."""
        return self.l2n.probe_net(region, point)

    def name(self, region, point):
        """Label of the net under a point of a region, or None when the net has none."""
        net = self.net(region, point)
        return net.name if net is not None and net.name else None
