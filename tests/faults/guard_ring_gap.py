# Deliberate test bug: cuts a gap across one side of a guard ring in a built GDS.
# The layout check must then say "guard ring open".

import sys

import klayout.db as kdb

from giaprimlib.kits import load_kit

# Wider than one contact pitch on both kits
GAP = 400


def ring_boxes(layout, kit):
    """Outer and inner bounding boxes of the closed tap ring of the top cell."""
    cell = layout.top_cell()
    taps = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer(kit.ring_layers[0]))))
    rings = [polygon for polygon in taps.merged().each() if polygon.holes() >= 1]
    if len(rings) != 1:
        raise SystemExit(f"guard_ring_gap: expected one closed ring, found {len(rings)}")
    inner = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
    return rings[0].bbox(), inner


def cut(layout, box, layers=None):
    """Remove every shape of the given layers (all when None) inside box from the top cell."""
    cell = layout.top_cell()
    hole = kdb.Region(box)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if layers is not None and (info.layer, info.datatype) not in layers:
            continue
        region = kdb.Region(cell.shapes(index)) - hole
        texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
        for text in texts:
            cell.shapes(index).insert(text)


def bottom_gap(outer, inner):
    """A box across the ring's bottom side, from below its implants up to its inner edge."""
    middle = outer.center().x
    return kdb.Box(middle - GAP // 2, outer.bottom - 1000, middle + GAP // 2, inner.bottom)


def main(argv):
    kit_name, path = argv
    kit = load_kit(kit_name)
    layout = kdb.Layout()
    layout.read(path)
    cut(layout, bottom_gap(*ring_boxes(layout, kit)))
    layout.write(path)
    print(f"guard_ring_gap: cut {GAP} nm out of the bottom side of the ring in {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
