# GDS exporter on klayout.db

import numpy as np
import klayout.db as kdb
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance
from laygo2.util.transform import Mt

from giaprimlib import DesignError


def _box(xy):
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(x0), int(y0), int(x1), int(y1))


def _rect_xy(item):
    xy = np.sort(np.asarray(item.xy), axis=0)
    grow = np.array([[-item.hextension, -item.vextension], [item.hextension, item.vextension]])
    return xy + grow


def flatten(elements, offset=np.array([0, 0]), matrix=np.eye(2, dtype=int)):
    """Yield (layer, purpose, xy) of every drawn shape, with instance transforms applied."""
    for item in elements:
        if isinstance(item, VirtualInstance):
            shape = (1, 1) if item.shape is None else tuple(int(n) for n in item.shape)
            pitch = np.zeros(2, dtype=int) if item.pitch is None else np.asarray(item.pitch)
            local = Mt(item.transform)
            for index in np.ndindex(shape):
                origin = np.asarray(item.xy) + local @ (pitch * np.array(index))
                yield from flatten(item.native_elements.values(), offset + matrix @ origin, matrix @ local)
        elif isinstance(item, Instance):
            raise DesignError(f"instance {item.name} refers to cell {item.cellname}, which giaprimlib does not draw")
        elif isinstance(item, Rect):
            # A mirrored or turned instance gives its corners in either order
            xy = _rect_xy(item)
            yield item.layer[0], item.layer[1], np.sort(offset + (matrix @ xy.T).T, axis=0)
        elif isinstance(item, (Pin, Text)):
            continue
        else:
            raise DesignError(f"the exporter cannot write {type(item).__name__}")


def extent(design):
    """Lower-left and upper-right corners (nm) of every drawn shape of a design."""
    boxes = np.array([xy for _, _, xy in flatten(design.elements.values())])
    return boxes[:, 0, :].min(axis=0), boxes[:, 1, :].max(axis=0)


def write_gds(design, kit, path, cellname=None):
    """Write a laygo2 design flat into one top cell, with pins and labels on the kit's layers."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cellname or design.cellname or design.name)
    indices = {}

    def index(name, purpose):
        key = (name, purpose)
        if key not in indices:
            number, datatype = kit.layer(name, purpose)
            indices[key] = layout.layer(number, datatype)
        return indices[key]

    for name, purpose, xy in flatten(design.elements.values()):
        top.shapes(index(name, purpose)).insert(_box(xy))
    for pin in design.pins.values():
        metal = pin.layer[0]
        box = _box(pin.xy)
        top.shapes(index(metal, "pin")).insert(box)
        top.shapes(index(metal, "drawing")).insert(box)
        top.shapes(index(metal, "label")).insert(kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y)))
    for text in design.texts.values():
        x, y = np.asarray(text.xy).reshape(-1)[:2]
        top.shapes(index(*text.layer)).insert(kdb.Text(text.text, kdb.Trans(int(x), int(y))))
    layout.write(str(path))
    return layout
