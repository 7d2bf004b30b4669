# Guard-ring and dummy check

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from giaprimlib import DesignError
from giaprimlib.kits import load_kit

# Cell families and what each must hold; in a block only the rows marked with this text need dummies
NEEDS_ROW = ("diffpair", "mirror", "switchquad")
NEEDS_RING = ("guardring", "caparray", "resarray", "switchquad", "ota")
NEEDS_UNITS = ("caparray",)
MATCHED = "matched"
# Blocks placed by the floorplanner and the least share of their ring that their instances must cover
LEAST_UTILIZATION = {"ota": 0.6}
# An instance carries a ring of its own when its tap runs within this reach (nm) of its outline along more
# than half of at least this many sides; a row's body tap runs along one side only
RING_REACH = 1000
RING_SIDES = 3


class LayoutFault(Exception):
    """A layout that fails the check, with the plain message to print."""


def needs(cell):
    row = cell.startswith(NEEDS_ROW)
    ring = cell.startswith(NEEDS_RING) or cell.endswith("_ring")
    return row, ring, cell.startswith(NEEDS_UNITS)


def least_utilization(cell):
    return next((floor for family, floor in LEAST_UTILIZATION.items() if cell.startswith(family)), None)


def inside(polygon):
    """A point that lies inside the polygon."""
    piece = polygon.decompose_convex()[0]
    return piece.bbox().center()


class Cell:
    def __init__(self, layout, cell, kit):
        self.name = cell.name
        self.layout = layout
        self.kit = kit
        self.cell = cell
        names = kit.check_layers
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in {names["diff"], names["tap"], names["poly"], *names["stack"], *names["mim"], *kit.ring_layers}:
            index = layout.find_layer(*kit.layer(name))
            self.regions[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)

        # Device rows cross poly, taps do not
        diffusion = self.regions[names["diff"]]
        poly = self.regions[names["poly"]]
        self.rows = diffusion.interacting(poly)
        self.taps = self.regions[names["tap"]].not_interacting(poly)
        self.sd = self.rows - poly
        self.l2n.register(self.rows, "rows")
        self.l2n.register(self.taps, "taps")
        self.l2n.register(self.sd, "sd")

        # A cut on the MIM joins the MIM to the top metal, not the metal under it
        mim, mim_cut, top = (self.regions[name] for name in names["mim"])
        on_mim = mim_cut & mim
        self.l2n.register(on_mim, "on_mim")
        stack = [self.regions[name] for name in names["stack"]]
        if names["mim"][1] in names["stack"]:
            index = names["stack"].index(names["mim"][1])
            stack[index] = stack[index] - mim
            self.l2n.register(stack[index], "off_mim")
        self.l2n.connect(mim)
        self.l2n.connect(on_mim)
        self.l2n.connect(mim, on_mim)
        self.l2n.connect(on_mim, top)

        # Join the layers as the masks do
        for region in (poly, self.sd, self.taps, *stack):
            self.l2n.connect(region)
        for region in (poly, self.sd, self.taps):
            self.l2n.connect(region, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self.tap_nets = {self.net(self.taps, inside(polygon)) for polygon in self.taps.merged().each()}

    def net(self, region, point):
        found = self.l2n.probe_net(region, point)
        return None if found is None else found.cluster_id

    def rings(self, own):
        """Closed tap rings, or a fault when a ring is open or missing.

        The cell's own ring is looked for when own is set, and a ring of its own inside every instance outline
        that carries one, so the cell must hold at least as many closed rings as these add up to. Each closed
        ring must be contacted and closed in every ring metal on the tap's net.
        """
        closed = [polygon for polygon in self.taps.merged().each() if polygon.holes() >= 1]
        unclaimed = list(closed)
        if own:
            unclaimed.remove(self.own_ring(closed))
        for outline in self.ringed():
            box = outline.bbox()
            centre = box.center()
            found = [polygon for polygon in unclaimed if polygon.bbox().inside(box)
                     and kdb.Polygon(list(polygon.each_point_hole(0))).inside(centre)]
            if not found:
                raise LayoutFault(f"{self.name}: guard ring open in {self.kit.ring_layers[0]} around the instance "
                                  f"at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f})")
            unclaimed.remove(found[0])
        for polygon in closed:
            self.ring_metals(polygon)
        return len(closed)

    def own_ring(self, closed):
        """The closed ring around the cell's content."""
        everything = self.cell.bbox()
        if self.rows.is_empty():
            target = kdb.Box(everything.center(), everything.center())
        else:
            target = self.rows.bbox()
        candidates = [polygon for polygon in self.taps.merged().each() if polygon.bbox().contains(target.p1)
                      and polygon.bbox().contains(target.p2)]
        if not candidates:
            raise LayoutFault(f"{self.name}: no guard ring found around the cell's content")
        around = [polygon for polygon in candidates if polygon in closed]
        if not around:
            raise LayoutFault(f"{self.name}: guard ring open in {self.kit.ring_layers[0]}")
        return around[0]

    def ring_metals(self, polygon):
        """A closed tap ring must be contacted and closed in every ring metal on the tap's net."""
        band = kdb.Region(polygon)
        contacts = self.regions[self.kit.check_layers["stack"][0]] & band
        if contacts.is_empty():
            raise LayoutFault(f"{self.name}: guard ring open, no contact on its tap")
        tap_net = self.net(self.taps, inside(polygon))
        for metal in self.kit.ring_layers[1:]:
            loops = [piece for piece in (self.regions[metal] & band).merged().each() if piece.holes() >= 1]
            if not loops:
                raise LayoutFault(f"{self.name}: guard ring open in {metal}")
            if self.net(self.regions[metal], inside(loops[0])) != tap_net:
                raise LayoutFault(f"{self.name}: guard ring open, its {metal} is not on the tap's net")

    def outlines(self):
        index = self.layout.find_layer(*self.kit.layer("boundary"))
        return kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))

    def ring_sides(self, box):
        """Sides of an outline along which the tap, within reach of the side, runs for more than half its length."""
        reach = min(RING_REACH, box.width() // 2, box.height() // 2)
        strips = [(kdb.Box(box.left, box.bottom, box.right, box.bottom + reach), True),
                  (kdb.Box(box.left, box.top - reach, box.right, box.top), True),
                  (kdb.Box(box.left, box.bottom, box.left + reach, box.top), False),
                  (kdb.Box(box.right - reach, box.bottom, box.right, box.top), False)]
        sides = 0
        for strip, across in strips:
            # Stretch each tap piece over the strip's depth, so the merged area over that depth is the length run
            spans = kdb.Region()
            for piece in (self.taps & kdb.Region(strip)).each():
                part = piece.bbox()
                spans.insert(kdb.Box(part.left, strip.bottom, part.right, strip.top) if across
                             else kdb.Box(strip.left, part.bottom, strip.right, part.top))
            run = spans.merged().area() / reach
            sides += 2 * run > (strip.width() if across else strip.height())
        return sides

    def ringed(self):
        """Instance outlines that carry a ring of their own."""
        return [outline for outline in self.outlines().each() if self.ring_sides(outline.bbox()) >= RING_SIDES]

    def utilization(self):
        """Area of the instance outlines over the area inside the ring that holds them, in um2.

        Each outline must be the extent of the shapes that lie wholly inside it, so that an outline drawn
        larger than its instance cannot raise the figure.
        """
        index = self.layout.find_layer(*self.kit.layer("boundary"))
        outlines = self.outlines()
        if outlines.is_empty():
            raise LayoutFault(f"{self.name}: no instance outlines on the boundary layer")
        drawn = kdb.Region()
        drawn.merged_semantics = False
        skipped = {index, self.layout.find_layer(*self.kit.layer("text"))}
        for layer in self.layout.layer_indexes():
            if layer not in skipped:
                drawn.insert(self.cell.begin_shapes_rec(layer))
        for outline in outlines.each():
            content = drawn.inside(kdb.Region(outline)).bbox()
            if content != outline.bbox():
                box = outline.bbox()
                raise LayoutFault(f"{self.name}: the outline at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) "
                                  "is not the extent of the instance inside it")
        around = outlines.bbox()
        holes = []
        for polygon in self.taps.merged().each():
            for number in range(polygon.holes()):
                hole = kdb.Polygon(list(polygon.each_point_hole(number)))
                if hole.bbox().contains(around.p1) and hole.bbox().contains(around.p2):
                    holes.append(hole)
        if not holes:
            raise LayoutFault(f"{self.name}: no closed ring holds the instance outlines")
        inside = max(holes, key=lambda hole: hole.area())
        used = (outlines & kdb.Region(inside)).area()
        return used / 1e6, inside.area() / 1e6

    def marks(self):
        """Points of the texts that mark matched rows."""
        index = self.layout.find_layer(*self.kit.layer("text"))
        if index is None:
            return []
        shapes = self.cell.begin_shapes_rec(index)
        found = []
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == MATCHED:
                found.append(shapes.trans() * kdb.Point(shape.text_pos.x, shape.text_pos.y))
            shapes.next()
        return found

    def dummies(self, every):
        """Every matched row ends in a dummy at each end, gate on a tap's net and both sides on one net.

        With every, all rows are matched; otherwise a row is matched when a mark lies on it, and a mark
        on no row is a fault.
        """
        poly = self.regions[self.kit.check_layers["poly"]]
        rows = list(self.rows.merged().each())
        if not every:
            marks = self.marks()
            for mark in marks:
                if not any(row.inside(mark) for row in rows):
                    raise LayoutFault(f"{self.name}: the matched row marked at ({mark.x / 1000:.3f}, "
                                      f"{mark.y / 1000:.3f}) does not exist")
            rows = [row for row in rows if any(row.inside(mark) for mark in marks)]
        for number, row in enumerate(rows, 1):
            gates = list((poly & kdb.Region(row)).merged().each())
            along_x = row.bbox().width() >= row.bbox().height()
            gates.sort(key=lambda gate: gate.bbox().center().x if along_x else gate.bbox().center().y)
            if len(gates) < 3:
                raise LayoutFault(f"{self.name}: dummy missing, row {number} has {len(gates)} gates")
            for side, gate in (("left", gates[0]), ("right", gates[-1])):
                box = gate.bbox()
                centre = box.center()
                if along_x:
                    before, after = kdb.Point(box.left - 10, centre.y), kdb.Point(box.right + 10, centre.y)
                else:
                    before, after = kdb.Point(centre.x, box.bottom - 10), kdb.Point(centre.x, box.top + 10)
                gate_net = self.net(poly, centre)
                first, second = self.net(self.sd, before), self.net(self.sd, after)
                if gate_net not in self.tap_nets or first is None or first != second:
                    raise LayoutFault(f"{self.name}: dummy missing at the {side} end of row {number}")
        return len(rows)

    def units(self):
        """Every active unit faces a tied-off dummy on each side, along its whole edge."""
        names = self.kit.check_layers
        boxes = [polygon.bbox() for polygon in self.regions[names["mim"][0]].merged().each()]
        if not boxes:
            raise LayoutFault(f"{self.name}: no unit array found")

        # Tied-off MIMs are dummies; the unit is the commonest size of the rest, and any other size is a dummy
        # whose tie is broken
        dummies, active = [], []
        for box in boxes:
            point = box.center()
            top = self.net(self.regions[names["mim"][0]], point)
            plate = self.net(self.regions[names["plate"]], point)
            (dummies if top in self.tap_nets and plate in self.tap_nets else active).append(box)
        if not active:
            raise LayoutFault(f"{self.name}: no unit array found")
        unit = Counter((box.width(), box.height()) for box in active).most_common(1)[0][0]
        for box in active:
            if (box.width(), box.height()) != unit:
                point = box.center()
                raise LayoutFault(f"{self.name}: dummy edge broken, the piece at ({point.x / 1000:.3f}, "
                                  f"{point.y / 1000:.3f}) is not tied off")

        # Look past each unit on all four sides for a dummy that covers its whole edge
        sides = {"left": lambda dummy, box: dummy.right <= box.left and dummy.bottom <= box.bottom and dummy.top >= box.top,
                 "right": lambda dummy, box: dummy.left >= box.right and dummy.bottom <= box.bottom and dummy.top >= box.top,
                 "below": lambda dummy, box: dummy.top <= box.bottom and dummy.left <= box.left and dummy.right >= box.right,
                 "above": lambda dummy, box: dummy.bottom >= box.top and dummy.left <= box.left and dummy.right >= box.right}
        for box in active:
            for side, faces in sides.items():
                if not any(faces(dummy, box) for dummy in dummies):
                    point = box.center()
                    raise LayoutFault(f"{self.name}: dummy edge broken, no dummy {side} the unit at "
                                      f"({point.x / 1000:.3f}, {point.y / 1000:.3f})")
        return len(dummies)


def check_file(kit, path):
    """Messages for one GDS: one line per top cell, and whether every cell passed."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: cannot read, no such file"], False
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: cannot read, {str(error).splitlines()[0]}"], False
    tops = list(layout.top_cells())
    if not tops or all(cell.bbox().empty() for cell in tops):
        return [f"{path}: holds no shapes"], False
    lines, passed = [], True
    for cell in tops:
        row_needed, ring_needed, units_needed = needs(cell.name)
        try:
            found = Cell(layout, cell, kit)
            rows = found.dummies(row_needed)
            if row_needed and rows == 0:
                raise LayoutFault(f"{cell.name}: no matched row found")
            rings = found.rings(ring_needed)
            units = found.units() if units_needed else 0
            text = f"{cell.name}: ok, {rows} rows with dummies, {rings} closed rings"
            text += f", {units} dummies around the array" if units_needed else ""
            floor = least_utilization(cell.name)
            if floor is not None:
                used, inside = found.utilization()
                if used / inside < floor:
                    raise LayoutFault(f"{cell.name}: utilization {used / inside:.3f} is under {floor}, "
                                      f"{used:.1f} of {inside:.1f} um2 inside the ring")
                text += f", utilization {used / inside:.3f}"
            lines.append(text)
        except LayoutFault as fault:
            lines.append(str(fault))
            passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.verify.check")
    parser.add_argument("kit")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
    except DesignError as error:
        print(f"layout check: {error}")
        return 2
    failed = 0
    for path in args.gds:
        lines, passed = check_file(kit, path)
        for line in lines:
            print(f"layout check: {line}")
        failed += not passed
    print(f"layout check: {len(args.gds) - failed} of {len(args.gds)} files passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
